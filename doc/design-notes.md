# Design notes

Each entry is a design failure met while building the macro: what failed, its cause, the fix, and the run
that showed it. Runs are `signoff sim signoff/twinsar.toml BENCH --corner C` unless a scratch deck is named;
figures are from the schematic with estimated wire loads unless the entry says extracted.

## Comparator

- **The latch decided positive for every input.** outp stayed high for both signs of a 0.8 mV input. The NAND
  SR latch loaded the StrongARM outputs unequally depending on its stored state, which was worth more than
  3.6 mV at the latch input, and a 4 um clocked tail left only about 0.1 ns to integrate. We put identical
  two-inverter buffers between the StrongARM and the SR latch and cut the clocked tail to 2 um.
  Run: comparator bench at tt, every delay measure empty before the fix, 0.45 ns and no wrong decision after.
- **Preamp gain 4.46 against 5.5 planned.** The hand calculation left out the pair's output resistance (about
  78 kohm) in parallel with the 20 kohm load. The load went to 29.6 kohm at the final current, gain 5.3.
  Run: a debug copy of the comparator bench at tt (3.57 mV out for 0.8 mV in).
- **Static current 43.9 uA at ff_hot against the 40 uA budget.** The PTAT-over-R bias gives 1.5 times its
  typical current there. The typical tail current went down to 25 uA, giving 38.0 uA at ff_hot.
  Run: comparator bench at ff_hot.
- **Tail Vdsat 90 mV at ss_cold against the 80 mV budget (open).** The model's saturation voltage bottoms out
  at about 87 mV in weak inversion at -40 C; widening the tail from 48 to 128 um moved it only from 89.7 to
  87.3 mV. The tail keeps 0.39 V of Vds, about 0.3 V more than it needs, so we left the budget line unmet.
  Run: a scratch vdss sweep at ss_cold.
- **Bench traps.** Measure vectors were lost after `reset` (ngspice plot scoping), so the offset search keeps
  its values in `set` variables. A transient with no maximum step ran past 3 minutes, so the comparator bench
  keeps a 20 ps maximum step. An `.op` left the SR latch metastable at about 100 uA, so every bench starts
  from a transient.

## Bias

- **The first start-up branch drew 0.71 uA at ff_hot and still injected at ss_cold.** Its pull-up (0.15/10)
  was too strong against a sense device in weak inversion at ss_cold: the ss_cold tail current fell from 22.1
  to 19.3 uA once the start-up was replaced (the old start-up node itself was not probed). The kick node is now
  precharged high in power-down with its series switch open, and the always-on pull-up is 40 um long
  (0.18 uA at ff_hot). Runs: bias bench at ss_cold; an operating-point deck at ff_hot.
- **Power-down leakage 1.97 uA at ff_hot for the bias cell and two comparators.** The weak-inversion tail and
  K device at L = 0.5 um leak 0.5 to 0.7 uA each at Vgs = 0 (L = 1 um was worse, 1.84 against 0.68 uA).
  L = 0.3 um at the same W/L brought the total to 0.82 uA. Runs: bias bench at ff_hot and a scratch leakage sweep.

## Clock cells and controller

- **Output bits scrambled in the co-simulation.** With one 48-bit output vector, track0 rose 13.5 cycles after
  READY and the first frame started on edge 85 instead of 60. The d_cosim shim of ngspice tests each output
  bit with a 32-bit mask, so bits 32 to 47 alias onto lower bits. The wrapper now has one input vector and
  three output vectors of at most 32 bits; Verilator orders them by storage size, then by declaration, and the
  cosim make rule checks that order. Runs: a short clock-and-controller scratch deck at tt, and a digital-only deck.
- **Icarus would not elaborate the controller.** A per-channel loop with a variable index into packed 2-D
  arrays was refused; a generate loop per channel replaced it. Run: `iverilog -g2012`.
- **Verilator read a comment as a pragma.** A comment starting with the tool's name raised BADVLTPRAGMA and
  was reworded. Run: `verilator --lint-only -Wall`.
- **A long clock-and-controller run never finished.** `.tran 5p 6.3u` took its maximum step from the 5 ps
  print step; an explicit 100 ps maximum step made it finish in about 7 minutes. Run: scratch deck at tt.

## Sampler and DAC

- **Tracking tau 0.331 to 0.340 ns at ss_cold, over the 0.3 ns budget.** The first cut had switches of 1/32 um a
  half-unit, an 80 um top-plate switch and a 0.6 pF bootstrap capacitor. Switches of 3/64 um a half-unit, a 120 um
  top-plate switch and a 0.8 pF bootstrap capacitor gave 0.256 to 0.262 ns for bit 7 over 0.4 to 0.8 V (6 ps of
  variation). Run: a scratch tracking deck (10 mV step, 50 ohm source, DAC load) at ss_cold.
- **Ron(vin) of a bootstrapped bit-7 half switch at ss_cold** (the review's Ron sweep): 182, 191, 197, 194 and
  184 ohm at 0.4, 0.5, 0.6, 0.7 and 0.8 V, with the bootstrapped Vgs at 0.996, 0.990 and 0.981 V at 0.4, 0.6 and
  0.8 V. A plain gate would be in weak inversion at 0.6 V there. Run: a scratch Ron deck at ss_cold.
- **A DAC step of 6 mV instead of 0.18 V, with VREFP pulled to 1.17 V.** The switch junction areas were written
  as `0.34u*w/1u`, a million times too large. Fixed to `0.34u*w`. Run: a short scratch DAC deck at tt.
- **The operating point failed** with gmin and source stepping, with the top plates floating. The sampler bench
  now starts with a power-up transient with samp low for 40 ns. Run: a scratch function deck at tt.
- **Trapezoidal integration stopped with 'timestep too small' at up7 during power-up.** Gear integration is kept.
  Run: a profile deck at tt.
- **The sampler bench took 19.5 CPU minutes at reltol 1e-4**, about 940 Newton iterations a cycle, mostly when hold
  rises (36 bottom plates slew onto 50 ohm references) and at the start of tracking. reltol 1e-3 (THD -89.0 against
  -88.3 dBc at tt) and one driver a code input cut it to 8.4 to 9.3 minutes, still over the 4 minutes planned.
  trtol 20 was slower and itl4 changed nothing: the rejected points are truncation-error rejections.
  Run: sampler bench and a profile deck at tt.

## Whole circuit

- **The first whole-circuit run at tt did not finish in 60 minutes.** The macro had about 1,320 PSP transistors,
  832 of them in the DAC's interlocked switch drivers (26 devices for each code input), and loading the
  transistor models took about 17 ms a Newton iteration. We moved the hold gating from every switch to one
  pair of rail switches a side: the terminating pair's bottom plates are the side's VREFN and VREFP rails,
  which open while hold is low, and each half is then an inverter between its side's rails (10 devices for
  each code input). That cut the macro to about 815 transistors. With reltol 1e-3 and a 1 ns maximum step the
  run finished in 26 CPU minutes with all 16 codes exact (code_error_lsb = 0). Runs: the top bench at tt with
  reltol 1e-4 (stopped at 60 minutes) and a scratch copy of it with the new DAC at reltol 1e-3 (1554 s).
- **reltol 1e-3 with trtol restored to 7 stopped with 'timestep too small'** at 35 ns. ngspice lowers trtol to 1
  when XSPICE devices are present, and raising it back (`set xtrtol=7`) did not pay at reltol 1e-4 either
  (67 against 71 ns of simulated time a minute). The benches keep the default. Runs: scratch copies of the top
  bench at tt.
- **A whole-circuit run takes about 26 CPU minutes, against 10 planned (open).** Between decisions a conversion
  cycle costs about 14 s: both comparators regenerate, the controller's bridges switch the DAC drivers, and every
  transistor is evaluated at each of the short steps those events need. We have not yet found the next factor.
- **Reading THD from the raw held top plates (second review, S3).** With the comparator and its bias as the load
  and every code left at zero, the held top-plate differential read back through a gives -72.1 dBc at tt; the
  sampler bench, which applies each sample's SAR code first and reads only the small residue, gives -83.6 dBc
  on the same circuit. The 11.5 dB is the comparator input pair's nonlinear capacitance under the 0.16 V swing,
  as the review predicted, though with this pair (12/0.7 um) it does not reach the -60 dBc limit. The bench keeps
  the code-applied reading. Runs: a scratch copy of the sampler bench with zero codes at tt (raw_thd_dbc = -72.09),
  and the sampler bench at tt (thd_dbc = -83.55).
- **The DAC gain read failed once the comparator loaded the sampler bench.** The up7 calibration step at 15 ns fell
  inside the bias cell's 60 ns start-up, while the comparator's input capacitance was still moving the floating
  top plates, so the settling measure found nothing. The bench schedule moved 100 ns later (calibration at
  115 ns, first sample at 173 ns), and the generator rewrote the codes. Run: sampler bench at tt.
- **Top-plate parasitic 168 fF a side against the 0.15 pF budget (open).** The sampler bench reads a = 0.878 at tt
  (0.895 at ss_cold, 0.856 at ff_hot). About 80 fF of it is the comparator's input pair in differential mode and
  50 fF the wiring estimate. It scales input-referred comparator noise and offset by 1/a; the budget line is
  left unmet until the layout gives the wiring. Run: sampler bench at every corner (gain_a).
- **A whole-circuit bench stopped with 'timestep too small' at 34 ns**, while VDD ramps with PD high, with a 1 ns
  maximum step (wake bench at tt). A 400 ps maximum step passes the ramp; the 200 ns ramp that later let the top
  bench take a 1 ns step (below) was not tried then. Runs: wake bench at tt, and scratch copies of it cut at
  120 ns.
- **The power bench's converting check would have voided its run.** It waited for the twentieth DVALID, which
  falls after the end of the run. It now counts the eighteenth, inside the averaging window, and prints
  words_in_window, held by the project's power_converting row. Found by reading the deck after the first full run
  had started.
- **The power bench then stopped on 'words_in_window: no such variable'.** The check was written as
  `(strobe18 < t_to)`, and ngspice's control language reads `<` as an input redirection, so the `let` failed.
  It is `lt` now. Run: the power bench at tt in `.ci/run` on a clean clone of commit 29b230a (its measures
  before the failure read 0.113 mW from VDD, 0.007 mW from VREFP and 0.003 mW into VREFN).

## Macro bench and review repairs

The runs below are `signoff sim` on the schematic with estimated wire loads unless they say extracted; their
folders were scratch folders under build/.

- **The macro bench stopped in 1 s with 'Undefined parameter [cosim_delay]'.** The new delay parameters had been
  written next to an `.options` line that lives in the macro include, not in the controller include. They now
  open the controller include. Run: top at tt, first start.
- **The power window now counts 14 words, not 18.** With wake-up, staircase and power in one run, power is
  averaged from channel 1's first to its last sampling edge, seven whole frames of each channel (84 cycles), and
  the power_converting row asks that all 14 words of that window arrive. The old power bench had its own
  120-cycle window. Run: top at tt (words_in_window = 14, power 0.120 mW).
- **The first DAC bench read 5.7 ns of settling.** Stepping dn7 after a 64 LSB sample left the comparator input
  192 LSB from balance, a state no SAR conversion visits, and the preamp took a slow tail from there. Steps now
  start from a mid-scale sample. Run: dac at tt, first form.
- **A DAC weight read alone, far from balance, gave 0.76 LSB at ss_cold,** which would have failed the 0.5 LSB row.
  The comparator's input capacitance changes under a large differential, but the SAR only decides near balance.
  Each weight is now read near balance, with the other kind's lower bits brought in half a cycle later:
  0.0013 LSB at ss_cold. Runs: dac at ss_cold before and after.
- **The DAC bench took 4.7 CPU minutes at reltol 1e-4 with a 20 ps step.** reltol 1e-3 and 1.5-cycle slots give
  the same weights within 0.002 LSB and settling within 0.05 ns in about 1.8 minutes. Runs: dac at tt, both forms.
- **The skew bench took 2.3 to 2.6 CPU minutes a sample with the full cdac.** Each cap_cmim brings an internal node,
  4096 in all, plus about 350 cdac transistors. While the top-plate switches open every cdac switch is off, so the
  bench carries the array as one kit capacitor a bottom-plate net: 36 s a sample on the schematic, and a nominal
  skew of 4.12 ps against 3.82 ps with the full cdac. Runs: skew at ss_cold, both forms, no mismatch.
- **Skew samples stopped with 'timestep too small'.** A 10 ns supply ramp stopped one sample on vdd at 9.57 ns, and
  two others stopped while a comparator regenerated on a zero residue. The ramp is 20 ns, and the comparators stay
  in reset, alike in both channels. Runs: skew, 30 samples at ss_cold, first two starts.
- **Channel skew 3 sigma 46.8 ps on the schematic and 71.7 ps on the drawn sampler, against 20 ps.** A stage-by-stage
  run put the sigma at 7.5 ps at samp (clock gate) and 15.2 ps at the top-plate gate on the schematic; the drawn
  wiring slows the small stages' edges and raised it to 22.3 ps. The small devices on the sampling edge's path
  decide it: the clock gate's clock inverter, track latch and samp driver (1 to 2 um), and the sampler's samp
  inverter (0.6/0.3 um) and track inverter (2/1 um). Those stages grew three to eight times (clock inverter
  6/3 um, latch stack and samp driver 8/4 um, sampler input 4.8/2.4 um and 8/4 um), and the clock buffer's output
  stage went from 4/2 to 12/6 um to keep clk_int's edge fast under the larger load. Sigma fell to 5.9 ps, mean
  plus and minus 3 sigma -18.9 to 16.5 ps. Runs: skew, 30 samples at ss_cold on the extracted sampler, before
  (sigma 22.3 ps) and after; the stage-by-stage run on 12 samples of the schematic.
- **A 1 ns maximum step in the skew bench moved single samples by up to 13 ps** and stopped two of 30 samples in the
  supply ramp, for 1.2 times less CPU. The bench keeps 200 ps. Run: skew, 30 samples at ss_cold, extracted sampler.
- **Whole-circuit run time, attempts at the simulator settings.** The top bench at the default 400 ps maximum step
  took 27.9, 30.4 and 25.6 CPU minutes at tt, ss_cold and ff_hot on the schematic, and 35.3, 43.1 and 28.6 minutes
  with the drawn sampler (the earlier staircase). A 1 ns maximum step, with the supply and references ramped
  over 200 ns so that the ramp no longer stops the run, gave every word of the 400 ps run at all three corners
  (431 80 7 352 128 503 159 255 256 384 319 192 501 10 431 80) in 20.9, 23.5 and 18.7 minutes on the schematic,
  1.3 to 1.4 times faster; the top bench keeps it. A 2 ns maximum step gave the same words at tt and ff_hot but
  took longer (24.6 and 21.7 minutes), and was stopped at ss_cold. Runs: top at each corner in scratch copies.
- **The dac bench refused its record at fs_cold_high and ff_cold_high** (crossed corners): with the clock running
  through the supply ramp, the clock gate let a 0.8 ns samp pulse out at 28.7 ns, and the post script found three
  tracks before the first control. In the macro the clock buffer holds clk_int low in power-down, so the bench's
  clock now starts on rising edge 3, after the ramp; its figures at tt, ss_cold and ff_hot moved by at most
  0.08 ns of settling. Runs: `signoff run runs/crossed.toml` before and after, and dac at the three corners.
- **The first word after wake-up at ss_cold came out one code high on the drawn cells.** Level 0 puts bit 4 of
  channel 0 at 0.5 LSB below its threshold; the first conversion after PD release gave 432 where the same level
  1.4 us later gave 431, so wake_error and code_error read 1 LSB (limit 2). The same level gave 431 both times on
  the schematic at ss_cold with either maximum step, and the drawn sampler alone gave exact codes on the earlier
  staircase.
  We have not yet found which of the extracted comparator, the resized clock path or the settings moves that
  decision. Run: `.ci/run` on a clean clone of commit 4f31dd6 (top at ss_cold).
- **CI took 2957 s and 217 CPU minutes on 8 cores, against 30 minutes and 150 CPU minutes (open).** The three top
  runs on the drawn cells took 37.0, 40.6 and 30.6 CPU minutes (tt, ss_cold, ff_hot), the skew bench's 30 samples
  36.4, the sampler bench 23.5, the dac bench 11.8 and its planted fault about 11 more, comp_offset 11.1 and the pd
  bench 7.5. One whole-circuit run a corner replaced the seven of the first cut (206 of its 224 CPU minutes), and
  the 1 ns step took a quarter off each top run, but the drawn cells' fingers and coupling capacitors added about
  as much back. Run: that CI run. The CI run of commit f5176f5, with the dac bench's clock mended, took 3050 s and
  220 CPU minutes.
- **CI time, second round of attempts, with the model, logic and flow added.**
  - `chgtol=1e-13` on the drawn cells ran the top bench 1.9 times faster at tt and ff_hot, but it moved a word at
    tt (code_error 1 LSB against 0) and stopped at ss_cold with 'timestep too small' at 1.405 us, 1.3 ns after a
    rising edge while the comparators regenerate. Not adopted. Runs: top at each corner in a scratch copy.
  - A 400 ps maximum step in the skew bench moved single samples by 2 to 8 ps, stopped one of four samples in the
    supply ramp and saved no time. Not adopted. Run: skew at ss_cold, 4 samples, 200 and 400 ps.
  - A 200 ps maximum step in the dac bench gave the same weights (worst 0.004 LSB) and 5.061 ns of settling at
    ss_cold against 5.03 ns at 100 ps, in half the time. Adopted. Run: dac at ss_cold in a scratch copy.
  - The pd bench now averages 15 whole clock cycles after the first microsecond with a 1 ns step, in place of
    60 cycles at 400 ps: 1.91 uA at ff_hot as before. Run: pd at ff_hot.
  - `make check` runs the three configurations side by side, so that the drawn cells' configurations no longer
    wait for the whole circuit.
  - With the model, logic and flow added, CI took 3001 s and 201 CPU minutes (clean clone of commit e93eb34),
    against 30 minutes and 200 CPU minutes. The top runs took 24 to 31 minutes with their posts' fits, the
    model's nine runs 28.5 and the planted sndr fault's nine as many again, after the rows. Both bars stay open.

## Drawn comparator

- **TopMetal1 notches at the capacitor top-plate tabs (DRC TM1.b, 4 errors).** The TopMetal1 tab from each
  noise-limit capacitor's top plate to its via island was 1.64 um tall against a 2.1 um island, which left notches
  narrower than 1.64 um. The tab is now as tall as the island. Run: `signoff run signoff/comparator.toml --only drc,lvs`
  on the first draw, clean after the fix.
- **The layout added -0.2 mV of offset.** The extracted nominal offset was -0.22 mV against -0.02 mV on the
  schematic. Removing the extracted capacitors group by group gave +0.02 mV with no wiring capacitors, -0.12 mV
  without the preamp output capacitors and -0.07 mV without the StrongARM output capacitors. The tail bar lay next to
  the pre_p drain bar only (pre_p to tail 1.18 fF against 0.68 fF for pre_n), the pre_p strap was 2 um longer than
  pre_n's, and both set inputs' vias sat next to the outn line. The tail bar now lies midway between the drain bars,
  the straps are equal, and outp and outn run on either side of the input row: -0.07 mV nominal, with 9.28 and
  9.26 fF on pre_p and pre_n. Run: comp_offset at tt with no mismatch, on the extracted cell through a scratch
  configuration.
- **The common-centroid form changed the netlist, not the sizes.** The input pair is one ten-finger device in the
  order D AA BBBB AA D, so each side is ng=4 with a shorted dummy at each end; each rppd load is four 28.3 um
  segments in series, interleaved B A A B A B B A, whose shorter length makes up for the extra contact heads; the
  clocked tail has two fingers. Totals are unchanged. Run: LVS match in `signoff run signoff/comparator.toml`.
- **The preamplifier's output pole remembered the other channel's hold (crosstalk 1.96 LSB at ss_cold).** The drawn
  preamplifier's pole was 1.30 ns at ss_cold, 1.06 at tt and 0.87 at ff_hot (ac from inp to pre_p - pre_n with the
  latch in reset, extracted cell, scratch deck): 29.6 kohm loads on 20 fF limiting MIMs, 7.8 fF of wiring, the pair's
  drains and the latch gates. Channel 0's hold kicks channel 1's held top plates by about -20 mV, which recovers over 1 to 2 ns,
  5 to 7 ns before the decision, and the top plates then carry a slower positive tail (+0.06 to +0.11 LSB at the
  decision). Channel 0's track start and DAC return fall on the falling edge 8.2 ns before a decision, its DAC
  moves on the same edges as channel 1's own. How much of each event a pole keeps was read by filtering the top-plate
  error of one crosstalk run (frame b or c less frame a) through a single pole and splitting it at the event times
  (scratch script; a single pole reads 20 to 45 % less than the bench, whose preamplifier lags more). At ss_cold
  with the re-timed sampler (hold 7.1 ns before the bit-2 decision), in LSB at the input:

  | pole at ss_cold | hold | track start and DAC return | DAC moves | bench, bit 2 |
  |---|---|---|---|---|
  | 1.30 ns, 20 fF MIMs (as drawn) | -0.25 to -0.28 | +0.05 | -0.01 | -0.27, -0.24 (reltol 1e-4) |
  | 1.04 ns, 10 fF MIMs | about -0.05 | +0.03 | +0.01 | -0.04, -0.02 (reltol 1e-4) |
  | 0.92 ns, 6 fF MIMs | about 0 | +0.03 | +0.01 | +0.03, +0.05 (reltol 1e-4) |
  | 0.70 ns, no MIMs (chosen) | +0.10 to +0.13 | +0.02 to +0.05 | +0.01 | +0.18, +0.20 |
  | about 0.45 ns, no MIMs, loads x0.75, tail x1.33 | +0.12 to +0.15 | +0.02 to +0.05 | +0.01 | not built |

  A faster pole trades the hold's memory for the top plates' own positive tail, which it passes whole; below about
  0.7 ns nothing more is gained, and the tail and loads cannot be rescaled because the preamplifier already draws
  37.5 uA at ff_hot against 40. A pole near 0.9 ns cancels the two at ss_cold (bit 2 within 0.05 LSB), but that
  rests on the ratio of two unrelated settling tails, and today's bench also counts bit 4's gain change, which a
  slower pole keeps longer: its worst judged decision at ss_cold was 0.292 for 1.30 ns, 0.302 for 1.04 ns, 0.287 for
  0.92 ns and 0.208 for 0.70 ns, each at bit 4 of frame b. The 0.92 ns candidate's run with the bench's own
  reltol=1e-3 stopped at 538 ns, so in CI its row would not be measured. Chosen: no limiting MIMs, which meets the
  row at every corner as CI runs it. Once the bench judges the additive part alone, the 6 fF MIMs (bit 2 at +0.03
  to +0.05 against +0.18 to +0.20) are the better pole, if that bench runs through at every corner. The limiting
  MIMs are gone: the pole is 0.70 ns at ss_cold, 0.59 at tt and 0.51 at ff_hot, gain 5.18 to 5.26, I*R unchanged.
  The crosstalk bench (worst judged decision, LSB; figures are the bench's, which also count a change of the
  preamplifier's gain):

  | sampler | comparator | tt | ss_cold | ff_hot |
  |---|---|---|---|---|
  | schematic | 20 fF MIMs | 0.135 | 0.430 | 0.089 |
  | schematic | no MIMs | 0.030 | 0.237 | 0.010 (reltol 1e-4; stopped at 538 ns with 1e-3) |
  | drawn, hold 3.1 ns after samp | 20 fF MIMs | | 1.958 | |
  | drawn, hold 3.1 ns after samp | no MIMs | | 0.617 | |
  | drawn, hold 1.14 ns after samp | 20 fF MIMs | | 0.292 (reltol 1e-4; stopped at 722 ns with 1e-3) | |
  | drawn, hold 1.14 ns after samp | no MIMs | 0.045 | 0.208 | 0.039 |

  What is left at ss_cold is bit 2 at +0.18 to +0.20 (the top plates' tail, read through the pole) and bit 4 at
  -0.21 to -0.24 in frame b, where channel 0's track start kicks vbn by -5 mV and leaves -1.1 mV at the decision:
  the tail current, and with it the gain, falls about 2 %, read on an 11.3 LSB residue. The top plates carry -0.01
  LSB at bit 4, so that part changes the gain, not the decision. The other rows: preamp noise 0.227, 0.201 and
  0.247 mV at tt, ss_cold and ff_hot (0.147 to 0.189 with the MIMs); comparator delay 0.49, 0.96 and 0.35 ns with
  no wrong decision; static current 24.3, 14.2 and 37.5 uA. Runs: `signoff sim signoff/twinsar.toml crosstalk
  --corner C` and a scratch copy of twinsar.toml without the sampler's [[cell]] entry for the schematic sampler;
  preamp_noise and comparator at three corners; the ac pole deck at three corners; comp_offset at tt, 30 samples:
  2.18 mV (2.22 before); `signoff run signoff/comparator.toml`: SIGNOFF PASS, comp_delay 0.964 ns, the planted
  drain-via fault caught by LVS. The bias cell's load is unchanged (the tail and vbn wiring are as drawn).
- **The crosstalk bench stops with 'timestep too small' on some cells and corners, whatever the pole.** Three
  runs here stopped, each naming track0, 0.3 to 0.8 ns after a rising clock edge while the comparators regenerate: the 6 fF candidate at ss_cold
  (538 ns), the schematic sampler with no MIMs at ff_hot (538 ns), and the 20 fF MIMs with the re-timed sampler at
  ss_cold (722 ns). A scratch copy of the deck with reltol=1e-4 ran the last two through. The stiff event at
  regeneration (known.md) is not the pole's; the bench as CI runs it (drawn cells, reltol=1e-3) ran at all three
  corners with the chosen comparator and the re-timed sampler.
- **On the bench that parts the additive error from the gain change, no limiting MIM left 0.20 LSB at ss_cold;
  6.3 fF MIMs are back.** With no MIMs (pole 0.70 ns at ss_cold) the worst additive figure was 0.204 at ss_cold,
  all at bit 2, where the fast pole passes the top plates' late positive tail. Candidates on the drawn sampler
  (hold 1.14 ns after samp) and comparator, square cap_cmim on each preamplifier output drawn as at first (inner
  edges at +-1.0 um, the TopMetal1 tab now over the whole top plate, since a 2 um MIM's own plate is 1.26 um wide,
  under TM1.a), each run through to its end with the bench's own reltol=1e-3. Worst additive part, channel 0 /
  channel 1, LSB (worst gain change, %):

  | MIMs | ss_cold | tt | ff_hot | worst |
  |---|---|---|---|---|
  | none | 0.204 / 0.197 (0.51 / 1.70) | 0.055 / 0.062 (0.27 / 0.71) | 0.036 / 0.025 (0.41 / 1.76) | 0.204 |
  | 6.3 fF, 2.0 um (chosen) | 0.104 / 0.094 (0.74 / 1.14) | 0.132 / 0.129 (0.34 / 1.44) | 0.041 / 0.040 (0.91 / 1.47) | 0.132 |
  | 8.3 fF, 2.3 um | 0.057 / 0.055 (0.64 / 1.04) | 0.143 / 0.140 (0.54 / 1.34) | 0.046 / 0.048 (0.34 / 1.50) | 0.143 |
  | 10.6 fF, 2.6 um | 0.085 / 0.096 (0.59 / 1.40) | not run | not run | |

  Every worst is bit 2, judged whole (residues +0.5 and +3.5 LSB). At ss_cold the MIMs trade the hold's memory
  against the top plates' tail: bit 2 of the 228.5 and 255.5 LSB victims read +0.10 and +0.03 with 6.3 fF, +0.06
  and -0.02 with 8.3 fF, +0.01 and -0.09 with 10.6 fF. At tt the same MIMs double bit 2 (+0.10 to +0.14 against
  +0.06 with none) while the top plates read -0.02 to -0.03 there: the added error is the preamplifier's memory of
  an earlier event, which one was not parted. Bits 1 and 0 stay within 0.05 LSB and the gain change
  within 1.8 % for every candidate. Chosen: 6.3 fF, the lowest worst over the three corners (0.132 at tt against
  0.143 for 8.3 fF and 0.204 for none); the aim of 0.12 LSB is not reached by any candidate here. The 6 fF
  candidate that had stopped at 538 ns on the older bench ran through at every corner. With it, at tt, ss_cold and
  ff_hot: pole 0.76, 0.92 and 0.64 ns, gain 5.27, 5.20 and 5.26, I*R 0.23 V at ss_cold; preamp noise 0.200, 0.175
  and 0.220 mV (0.227, 0.201 and 0.247 with none); comparator delay 0.48, 0.95 and 0.34 ns with no wrong decision;
  static current 24.3, 14.2 and 37.5 uA; comp_offset at tt 2.27 mV sigma over 30 samples (2.18 with none).
  `signoff run signoff/comparator.toml`: SIGNOFF PASS, comp_delay 0.948 ns, the drain-via fault caught by LVS (its
  patch applies unchanged). Runs: crosstalk by `signoff sim` of scratch copies of twinsar.toml naming each
  candidate's layout (the layout script with its MIM_SIDE) and schematic, at each corner (build/h5/xt_dSIDE_CORNER;
  10.6 fF only on a first draw with the older tab, which broke TM1.a at 2.0 um, build/h5/xt_m2.6_ss_cold; the 6.3 fF
  one within 0.002 LSB of the clean one); none from build/h3/xtc_CORNER; each candidate's DRC and LVS clean in a
  scratch comparator configuration; preamp_noise, comparator and the ac pole deck at three corners
  (build/h5/noise_CORNER, comp_CORNER, pole_CORNER); comp_offset at tt, 30 samples (build/h5/offset_tt).

## Drawn sampler

- **NBL.a, 4 errors.** The DRC deck grows a buried layer under wide wells, and with the ntap1's own nBuLay this left
  a jog narrower than 1 um in the bootstrap well. One nBuLay rectangle now covers both, and the bootstrap well sits
  2.4 um from the supply well (NBL.d asks 2.2 um). Run: first DRC of the drawn sampler.
- **M1.d, M2.d, M3.d and M4.d, 536 errors.** The 0.15 to 0.19 um source and drain strips with a via pad, and the
  Metal2 to Metal4 pads inside stacked vias, are under each layer's minimum area. Each now gets a pad of its own
  (0.29 x 0.4 um on Metal1, 0.29 x 0.57 um on Metal2 and Metal3, 0.29 x 0.6 um on Metal4). LVS matched on the first
  run. Run: the same DRC.
- **The first extraction tripled the timing gaps.** At tt the top-plate-first gap went from 781 to 2167 ps and the
  break-before-make gaps from 529 and 413 to 1025 and 1387 ps. The channel had one Metal3 track a logic net, 33 in
  all, with 14 um drops: 181 fF on enb (10 fF estimated) and 46 fF on each bootstrapped gate line (10 fF
  estimated). Side nets now run next to the devices that use them and logic nets share tracks, 12 in all: enb
  77 fF, gate lines 23 fF. Run: sampler_timing at tt on the extracted cell.
- **hold rose 4.4 ns after samp at ss_cold, against 2.6 ns on the schematic.** The drawn wiring about doubles the load
  of each L = 0.5 um delay stage, which left the DAC less of the 8.3 ns before the first decision. The input-switch
  delay lost two of its four stages. Hold now rises 3.68 ns after samp at ss_cold, and the top-plate-first gap is
  731 ps at ff_hot, its smallest. Placing the top-plate gate driver in netlist order had split the enable nets and
  cost another 0.26 ns; the stages are now placed in signal order. Runs: sampler_timing at every corner, and the
  whole circuit with the drawn sampler at tt, ss_cold and ff_hot (16 words, 0 LSB).
- **Top-plate wiring 17.5 fF a side (open).** Most of it is Metal1 coupling between the interleaved strips of the
  120 um top-plate switch, 12.9 fF of it to VREFP, so it scales with the switch. The attenuation a falls from 0.878
  on the schematic to 0.865 at tt (sampler bench on the extracted cell); the top-plate parasitic budget line stays
  open.
- **hold rose 3.12 ns after samp at ss_cold (extracted), against 1.68 ns on the schematic (W6).** The path from samp
  to hold had 17 stages, four of them L = 0.5 um delays (the second input-switch delay and the two after enb, each
  about 0.3 ns on its drawn wire), and a non-overlap chain of eight small stages between the delay and enb; the
  gaps were 1666 ps (top plate first), 1291 and 1305 ps at ss_cold, 833, 657 and 922 ps at ff_hot. Fix, with the
  sampling edge samp, sampb, track, gtop and the first delay on sampb unchanged: requestb is a NAND of that delay and
  the hold delay, so the second delay and the request inverter go; enb is a NAND of requestb and en's predriver
  (en still falls before enb rises, and enb falls before en rises); hold takes that NAND's output instead of enb
  through two L = 0.5 um stages, since the cdac's own rail drivers cover the gate line's discharge; the hold delay
  loses its fourth stage; the gate line's discharge pair goes from 2 to 3 um and the enb path is sized up. Hold
  now rises 1150 ps after samp at ss_cold, 756 at tt, 558 at ff_hot; the gaps at ff_hot are 333, 151 and 706 ps.
  With hold fed from the NAND but the discharge pair at 2 um, the hold gap at ff_hot was 65 ps; fed from enb
  through an inverter, 181 ps and 1433 ps at ss_cold. A row (hold_delay, at most 1700 ps at ss_cold) now holds
  samp to the hold port on the drawn cell. The first placement ran the new disablerawb wire beside track (3.4 fF)
  and put track at 17.7 fF and sampb at 13.0 fF against 15.1 and 11.2 before; with the hold stages placed first
  they are 12.8 and 12.5 fF. The sampler bench's THD is -83.8, -78.7 and -84.3 dBc at tt, ss_cold and ff_hot
  (-84.1, -78.7 and -84.2 before), and the crosstalk bench at ss_cold, with the drawn comparator, reads 0.245 LSB
  against 1.96 (limit 0.25, aim 0.12): the worst is bit 2's decision (-0.245 and -0.227 LSB in the two frames)
  with at most 0.076 LSB on the top plates, so the preamplifier's memory of the hold edge is what remains. Runs: sampler_timing at tt, ss_cold and
  ff_hot on the extracted cell; signoff run signoff/sampler.toml (SIGNOFF PASS); the sampler and crosstalk benches
  of twinsar.toml.
- **Skew at ss_cold, 30 samples: 3 sigma from -18.6 to +23.4 ps (limit +-20, open), after the hold path's re-timing.**
  Mean +2.4 ps, sigma 7.0 ps; before it, -18.9 ps. The sampling edge did not move: samp to gtop is 260 ps at ss_cold
  against 261 before (extracted, nominal), sampb and track carry 12.5 and 12.8 fF of wiring against 11.2 and 15.1,
  and the devices of samp, track and gtop are unchanged. The extracted sampler has fewer devices, and channel 0's
  sampler is instantiated before channel 1's clkgate and sampler, so their fixed-seed mismatch draws are new ones:
  with --seed 2 the same circuit gives -17.7 to +19.5 ps (sigma 6.2, met). The row sits at the edge of its limit
  for any draw; the clock path's matching needs its own margin. Runs: `signoff sim signoff/twinsar.toml skew
  --corner ss_cold --samples 30` with seeds 1 and 2.
- **Skew margin: which stages set it, and the resizing.** One device at a time, a 10 mV threshold shift (a source in
  series with its gate) on channel 0's nominal ss_cold deck, times the kit's sigma(Vt) (3.9 mV um for NMOS, 2.2 for
  PMOS, over sqrt(WL)), gave per channel: sampler track NMOS (4 um) 1.20 ps, clock gate samp NMOS (4 um) 0.74, sampler
  samp PMOS 0.61, latch NMOS pair 0.54 and 0.49, latch output PMOS 0.43, sampler gtop PMOS 0.43, clock inverter PMOS
  0.40; a 2 nm length shift (the kit's per-instance sigma) 0.4 to 0.7 ps on each driver of the edge. These add to
  about 2.4 ps a channel, about half the measured spread; the rest was not placed. The NMOS of the edge carry twice
  the PMOS sigma(Vt) at equal width, so they grew: track NMOS 4 -> 8 um (two fingers), clock gate samp NMOS, and both
  latch stack NMOS 4 -> 8 um. With the inverter and latch output PMOS also widened (8 and 6 um) the sampling instant
  moved 52 ps early at ss_cold (30 to 39 ps at ff_hot and tt); the two PMOS stay at 6 and 4 um, and the gtop PMOS went
  from 16 to 12 um (3 fingers): its 1.8 mV sigma(Vt) costs little, and the slower gtop stage puts the instant back.
  CLK to gtop (CLK's falling midpoint to gtop at VDD/2, nominal): tt 444.6 -> 436.8 ps, ss_cold 661.0 -> 652.6, ff_hot
  324.8 -> 314.9. Skew at ss_cold, 30 samples, default seed: 3 sigma -14.4 to +12.2 ps (mean -1.1, sigma 4.44; before
  -18.6 to +23.4, sigma 7.0); --seed 2: -19.5 to +19.3 ps (mean -0.1, sigma 6.47; before -17.7 to +19.5, sigma 6.2),
  met but without margin: the second draw does not confirm the first, and the row still needs margin. Sampler
  configuration: SIGNOFF PASS (top_plate_first 314 ps, hold_after 150.2, hold_before 701.3, hold_delay 1125.2 ps).
  Runs: the one-at-a-time decks at ss_cold; `signoff sim signoff/twinsar.toml skew` with --samples 0 at tt, ss_cold
  and ff_hot before and after, and with --samples 30 at ss_cold, seeds 1 and 2; `signoff run signoff/sampler.toml -j
  2`. With every PMOS widened as well (instant 52 ps early) the first 14 default-seed samples gave sigma 4.6 ps, no
  better.
- **The skew bench's own error at reltol 1e-3 is up to 8 ps a sample.** Per-stage crossings of both channels in four
  of the largest samples (re-timed sampling edge, seed 2 samples 4, 6 and 8, default-seed sample 4) put 5.5 to 7.7 ps
  of each skew on the shared clk_int node itself: its falling edge six cycles later sits that far off six periods, and
  it carries through both paths. At reltol 1e-4 that term falls to 0.3 and 0.5 ps, and samples 6 and 8 read +5.5 and
  -4.2 ps against +12.6 and -11.4 (66 s against 121 s a sample); a 10 mV shift on one device of a nominal deck had
  likewise moved clk_int by 7.5 ps. The bench is unchanged: the row's figure is read as it stands, and a tighter bench
  is a decision for the row, not for this fix. Runs: the per-stage copies of samples 20004, 20006, 20008 (seed 2) and
  4 (seed 1) at reltol 1e-3, and of 20006 and 20008 at 1e-4; the 20 ps maximum-step copies were stopped unfinished.
- **The skew bench cut to the clock path, with time points forced at its two sampling edges.** CI's 30 skew runs
  took about 31 CPU minutes at reltol 1e-3 and would take twice that at 1e-4. The bench now carries the clock
  buffer, both clock gates and both drawn samplers (extracted), and in place of the rest what the path sees of it:
  each cdac bottom-plate net is one capacitor of the kit's cmim_core model (no 55 mohm and internal node a unit),
  the comparators in reset are 26 fF on each top plate and 9.7 fF on cclk (measured by AC on the extracted
  comparator in reset at ss_cold, inputs at VREFP: 24.8 to 27.7 fF an input driven in common mode and 9.5 to 9.7 fF
  on clk, 50 MHz to 5 GHz), and the bias cell, which feeds only the comparators, leaves. It starts from its
  operating point with VDD up and PD low (one DC solution for every latch), tracks one cycle in place of two, and
  keeps channel 1's sampling edge six cycles after channel 0's on the shared clk_int: 131 ns in place of 198. The
  clock-path instances come first, so a sample's mismatch draws on the path do not depend on the loads; CI's draws
  are therefore new ones.
  - Attempts, by the cost of one sample (sample 2; ngspice on a copy of the signoff-written deck, two cycles of
    tracking, reltol 1e-4): gear with a 200 ps maximum step 8548 Newton iterations (1933 accepted and 582
    rejected time points), gear with 1 ns 7503, the trapezoidal rule with 1 ns 5555, at -2.46, -2.15 and -2.32 ps.
    Every clock half-cycle costs 40 to 80 time points even when only the clock moves, so the span and the edges,
    not the idle stretches, set the time. The bench keeps trap with a 1 ns step.
  - Reference: the present bench at reltol 1e-4 with its instances reordered so that the clock path draws first
    (the same circuit; without the reordering no sample of the two benches would share a draw). Samples 1 to 10,
    reference / cut at 1e-4 / cut at 1e-3 / cut at 1e-3 with the forced time points, in ps: -1.36 / -0.45 / +0.23
    / -0.42, -2.69 / -2.35 / -2.05 / -2.12, +5.83 / +5.12 / +5.18 / +5.12, -4.98 / -4.97 / -4.81 / -4.78, -4.19 /
    -4.23 / -2.22 / -4.20, -1.62 / -0.49 / -0.17 / -0.69, -7.62 / -7.50 / -8.08 / -7.61, -0.17 / -0.22 / -1.13 /
    +0.05, +1.79 / +1.24 / +1.28 / +1.41, +7.93 / +8.18 / +8.73 / +8.26. Analysis CPU a sample 127.5, 36.5, 19.7
    and 30.9 s (1275, 365, 197 and 309 s for the ten). At 3e-4 (trap, 1 ns, no forced points) 27.7 s, and sample
    5 put -3.65 ps on clk_int (-6.09 against -4.19): not adopted.
  - Per-stage crossings (clk_int, samp, sampler track, gtop; ngspice on copies of the signoff-written decks)
    place the larger differences on the reference's own clk_int term, which the circuit holds near zero since
    both clock gates load clk_int at both edges: sample 1, reference clk_int -0.92 ps and paths -0.44 against the
    cut bench's (1e-4) +0.05 and -0.50; sample 6, -1.05 and -0.57 against +0.06 and -0.55; sample 21 -8.08
    (clk_int +0.11) against -8.28 (+0.03); sample 23 -7.36 (+0.21) against -7.68 (+0.09); sample 22 +3.53 (+1.03,
    paths +2.50) against +1.57 (-1.08, paths +2.65). So the paths agreed within 0.15 ps on every sample
    decomposed, but at 1e-4 either bench could still put about 1 ps on clk_int in a sample. On sample 22 the cut
    bench read clk_ps -0.85 with trap and a 200 ps step, and -0.33 with gear and 1 ns.
  - Cause: each edge is found between time points, and where the points fall on the two edges 100 ns apart
    differs. Forced time points every 5 ps over 1.1 ns at each sampling edge (a PWL source connected to nothing)
    put sample 22 at +2.61 ps with clk_ps +0.03 at 1e-4, and at +2.77 (+0.05) at 1e-3, where sample 5 read -4.17
    against -2.22 without them. A PULSE source with a pulse count for the same points did not force them (steps
    of 40 to 88 ps in the window, sample 5 -6.14). Points every 10 ps over 0.9 ns from each sampling clock edge at
    1e-3 read sample 22 +2.77 and sample 5 -4.20: the bench keeps these, at reltol 1e-3. On samples 1 to 10 (above)
    it lies within 0.94 ps of the reference, within 0.27 ps of the 1e-4 bench's paths, and clk_ps is 0.01 to
    0.08 ps.
  - 30 samples at ss_cold with the cut bench at 1e-4 without forced points: 3 sigma -13.03 to +11.86 ps (mean
    -0.59, sigma 4.15; values -8.28 to +8.18), clk_ps -1.08 to +0.23; analysis CPU 1222.6 s, 20.4 minutes (26.6
    to 51.8 s a run on this shared machine), plus about 4.6 s a run of parsing.
  - 30 samples at ss_cold with the bench as committed: 3 sigma -12.87 to +12.02 ps (mean -0.43, sigma 4.15; values
    -8.02 to +8.26), clk_ps -0.01 to +0.11; analysis CPU 810.4 s, 13.5 minutes (21.8 to 36.0 s a run on this shared
    machine), plus about 4.6 s a run of parsing; against about 31 minutes for the present bench at 1e-3 in CI and
    the aim of about 12. Its paths (skew less clk_ps) lie within 0.51 ps of the 1e-4 run's on all 30 samples, and
    it reads samples 21, 22 and 23 at -8.02, +2.77 and -7.47 against the reference's -8.08, +3.53 (paths +2.50) and
    -7.36: within 1 ps of the reference on all 13 samples compared (largest 0.94 ps, sample 1, where the
    reference's own clk_int term is -0.92).
  Runs (uncommitted benches on commit 021679a, then commit fb5d01d for the 1e-4 form; scratch copies in build/cfg):
  `signoff sim build/cfg/ref.toml skew --corner ss_cold --samples 10 -j 1` (reference), the same with
  build/cfg/trap.toml (1e-4, no clk_ps), r3.toml (3e-4), r10.toml (1e-3) and comb.toml (1e-3 with the forced
  points); `signoff sim signoff/twinsar.toml skew --corner ss_cold --samples 30 -j 2 --out build/x/skew30` (1e-4)
  and `--out build/x/skew30c` (as committed); the AC deck for the comparator loads and the per-stage and
  forced-point copies in /tmp/wt-skew2.

## Controller bench, reset test and flow

- **Every check of the logic bench failed as unknown while the outputs were 0.** Icarus 13 returns 1 for
  `$isunknown` of a concatenation of known signals. The bench tests each output alone. Run: the logic bench
  against a scratch stand-in of the model's interface (24,510 failures before, 0 after).
- **The controller stayed unknown with PD high from time 0.** A variable's initial value raises no edge, so the
  synchronizer's asynchronous set never fired in simulation. The bench holds PD unknown for 1 ns, as a supply
  ramp would, then raises it. Run: the same scratch bench.
- **Global placement took 258 CPU seconds on 387 cells.** OpenMP threads spun while they waited. flow/run.sh
  sets OMP_WAIT_POLICY=passive, and the whole flow fell from 6.9 to 2.6 CPU minutes with the same layout and
  slack. Runs: flow/run.sh twice (setup slack 1.057 ns, hold slack 0.087 ns, no violations, both times).

- **The flow stopped at its floorplan in the first CI run with the model and flow.** `make check` now runs the
  three configurations side by side under `make -j 3 -k -O`, and the job server and its flags reached the stock
  flow's own make through signoff: it reported no rule for 2_1_floorplan.sdc and stopped. `make -j3 -k -O flow`
  gave the same stop. The Makefile now starts signoff without the make variables, and flow/run.sh clears them
  too. Runs: `.ci/run` on a clean clone of commit 486a2a0 (flow rows unmeasured), then `make -j3 -k -O flow`
  before and after (setup 1.057 ns, hold 0.087 ns, no violation).

## Real-number model and its fits

The runs below are the model bench, `signoff sim signoff/twinsar.toml model`, on the drawn sampler and
comparator extracted, or its decks run alone on a scratch folder with the top bench's netlist where the entry
says so.

- **Every word of the first model run was 0 after the first few.** The uniform draw converted `$random` through
  `$itor($unsigned(...))`, which Icarus took as signed: half the draws were negative, their logarithm NaN, and
  a noise term of zero times NaN made every decision NaN. The draw is now a 32-bit unsigned vector made real.
  Run: the model's Icarus bench with the ideal params file (54.81 dB after the fix, 54.94 dB expected).
- **The controller never left reset in the model's bench.** PD was declared high, which gives no edge, so
  the controller's asynchronous reset never fired and every register stayed unknown. The bench now raises PD
  1 ns after time 0, as a supply ramp with PD high would, and a watchdog ends a run whose words do not come.
  Run: the model's Icarus bench.
- **The first coherent fit run took 151 CPU seconds at ss_cold** with 9 coded samples a channel, against 3 CPU
  minutes for every fit of a corner. Each track and hold of the extracted sampler costs about 7 CPU seconds
  whatever its length; the run now takes 4 samples a channel, channel 1 half a period after channel 0, 8
  phases of one cycle in all, in 71 CPU seconds. Run: the front deck alone at ss_cold, nominal.
- **The DAC steps read 4 ns after the mid-scale sample split wrong:** up0 0.25 LSB and dn0 1.42 LSB of top
  plate, their sum right. The held top plates still moved after hold rose. The steps now start 16 ns after
  the sample: 0.87 and 0.84 LSB, with 0.38 mV of drift over the 136 ns of steps, taken out linearly. Run:
  the front deck alone at ss_cold, nominal, both forms.
- **The offset spur read -359 dBFS after equalization.** An equalizer that reads its means from the record it
  corrects sets the two channels' means equal exactly, and with them the fs/2 bin. The bench now runs 8192
  words, reads the equalizer on the first 4096 and measures the second: -84.3 dBFS (and -60.9 dBFS
  before equalization) at ss_cold, sample 1. Run: model at ss_cold, and the model alone on that run's params.
- **sndr read 48.8 dB at ss_cold, sample 3: the DAC steps were read before they settled.** The slots ran back
  to back, so one edge released a combination and closed the next (dn7 with up6 to up0 after up7 with dn6 to
  dn0: every control at once), and 3 ns before a read the top plates still moved by up to 12 mV. Channel 1's
  gain read 0.914 against 0.866 for channel 0, bit 3's up and dn steps 0.9 LSB apart, and the fitted HD3
  -53 dBc. Each slot now closes its own control, brings the other kind's lower bits in 8 ns later, as the dac
  bench does, reads at 20 ns and releases them all 8 ns before the next slot. On the same sample a bit's up
  and dn steps then agree within 0.1 LSB, the gains read 0.871 and 0.868 and the fitted HD3 -85 dBc, for
  93 CPU seconds of front run at ss_cold. Runs: model, all 9 runs; the front deck alone on sample 3's header.
- **The fitted sampled distortion read -70 dBc at ss_cold, sample 1, against -78.7 dBc in the sampler bench.**
  It came from the unsettled steps above: a step read wrong puts an error on every coded sample whose code uses
  it, and eight coded samples and the mid-scale sample carry seven coefficients (each channel's offset and gain,
  a shared x^2, x^3 and sampling delay), so the x^3 term took it. With settled steps the fitted HD3 reads -83 to
  -89 dBc over the nine runs and the model's THD -72.3 to -80.9 dBc. Run: model, all 9 runs, before and after.
- **The planted cdac fault went uncaught in the first CI run: one fit stopped.** In the patched copy the front
  deck stopped with 'timestep too small' on vinp at 0.8 ns at ss_cold, sample 2, so sndr had no value there and
  the fault did not count as caught. The inputs sat at 0.6 V from time zero while VDD ramped from zero in 2 ns,
  forward-biasing the input switches' wells. The inputs' common mode now ramps with the supply. Runs: `.ci/run`
  on a clean clone of commit 486a2a0; the patched copy at ss_cold, samples 1 and 2, after the change (46.07 and
  46.19 dB, caught); the clean model, all 9 runs, after the change.

## One channel beside the other, and the wake-up

Runs here are on the extracted sampler and comparator and the other cells' schematics, at the corner named.

- **Channel 0's hold moved channel 1's bit-2 decision at ss_cold.** A crosstalk bench (benches/crosstalk.sp)
  drives both channels' controls from pwl sources through 1 kohm, so that channel 1 converts a -1 dBFS input
  three times: once with channel 0 holding still, and twice while channel 0 tracks, samples, holds and moves
  its DAC on a full-scale input of each sign, six cycles behind as the controller runs it. Channel 0's hold
  rose 3.5 ns after its sampling edge, which is also the falling edge on which channel 1's DAC moves for bit 2.
  VREFP fell 53.6 mV and VREFN rose 10.7 mV through their 50 ohm, and channel 1's held top-plate differential
  jumped -30.6 mV. The top plates recovered with channel 0's bottom plates (about 1 ns; its PMOS switches to
  VREFP run near saturation), so only 0.1 LSB was left on them at the comparator clock, 4.6 ns after the hold.
  The preamplifier's output pole is about 2 ns at ss_cold (29.6 kohm on its 20 fF limiting capacitor, the latch
  pair and wiring): it still held +59 mV a nanosecond after the jump and 8 mV at the clock. Referred to the
  input through the preamplifier's gain this is -1.96 LSB at the bit-2 decision, -1.94 for the other sign of
  channel 0's input, which are the wrong bit-2 decisions of channel 1 that the review found on a sine.
  Run: `signoff sim` of the crosstalk bench at ss_cold with the clock gate as it was (scratch configuration).
- **On-chip decoupling of the references made it worse.** The integral of a reference's error over time is
  its 50 ohm times the charge that channel 0 draws at hold (about 0.24 pC from VREFP, whatever the input), and
  a capacitor on the pin only spreads that integral towards the decision. 10 pF of cap_cmim on each reference
  in each cdac gave -3.4 LSB at bit 2 against -1.2 LSB without, both read on the top plates through a 1 ns
  filter before the preamplifier was probed. Doubling every cdac switch gave -0.43 LSB on the same filter: the
  error comes earlier but not early enough, and every switch would load its bottom plate more.
  Run: the crosstalk bench at ss_cold on scratch copies of the cdac.
- **A later comparator clock cured it in the crosstalk bench, but the whole circuit would not simulate with it
  (third attempt, not kept).** The clock gate delayed clk through ten inverters of 1 um length and gated the
  comparator clock with both clk and the delayed clock, so that cclk rose 5.1 ns after clk at ss_cold (4.7 at
  tt, 4.6 at ff_hot) and still fell with clk. A decision then came 8.6 ns after the other channel's hold, and the
  crosstalk row read 0.139 LSB at ss_cold and 0.042 at tt against 0.25; the model took each channel's fitted
  clock delay (cclk_delay, kept in the model and the fit). With the clock 0.9 ns after clk the bit-2 error was
  still -1.28 LSB. But seven of eleven crosstalk runs with the delayed clock stopped with 'timestep too small'
  0.1 to 0.5 ns after a comparator clock, naming track0: a comparator that regenerated right after a CLK edge had
  always started from the short step that follows a source's breakpoint, and 5 ns later the step had grown.
  Wire estimates of 10 fF on the clock gate's track and cmp_en inputs, a 0.5 ns maximum step and rshunt = 1e12
  did not help; a pulse source driving only its own resistor, with breakpoints 4.2 to 5.4 ns after each rising
  edge, carried the crosstalk bench through at tt, ss_cold and ff_hot in scratch runs. In the clean-clone CI run
  of commit 8392205 (run beside other simulations at low priority) the top bench then took more than 60 CPU
  minutes at tt and ff_hot and timed out, stopped with 'timestep too small' at 2.14 us at ss_cold, and the
  crosstalk bench stopped at ff_hot. The clock gate went back to its landed form, and the crosstalk row stays
  unmet and pending at 1.96 LSB with these three attempts. Still open: a fix that keeps each regeneration right
  after a clock edge and still leaves no memory of the hold in the preamplifier at the decision (a hold edge
  nearer the sampling edge in the drawn sampler, or a faster preamplifier pole).
  Runs: the crosstalk bench at each corner, each variant; the clock gate alone at three corners; `.ci/run` on
  a clean clone of commit 8392205 (4494 s, failed).
- **Input steps coupled onto the held top plates.** With the delayed clock one frame of the crosstalk bench read
  +1 LSB at bit 2. An input step of 0.36 V in 200 ps, a quarter period after a rising edge where the staircase
  benches put theirs, now came 1.2 ns before the comparator clock and coupled through the open input switches
  onto both channels' top plates (+7.9 and -6.7 mV). The crosstalk bench, the PD-pulse decks and the delay
  sweep now change their inputs 1 ns after a falling edge, clear of any comparator clock, and the top bench's
  moving input joins its sine pieces with ramps over four periods. Run: the crosstalk bench at ss_cold with both channels' top plates,
  clocks and controls probed.
- **The first word after PD release read one code high at ss_cold (432 for 431).** Through power-down the top
  plates float, so each channel's first track recharged them to VREFP, and channel 1's first track starts on
  the falling edge on which channel 0's DAC moves for bit 4, 8.3 ns before that decision. A scratch deck of
  four conversions after release (inputs within the supplies, top plates at 0.6 V) gave, against a steady
  frame: 0.525 against 0.114 pC from VREFP, VREFP down to 752 against 771 mV, 0.96 against 0.57 mA peak, vbn
  kicked +13 against -5 mV with 1.63 against -0.30 mV left at the decision, and channel 0's residue 34 uV off.
  The top bench's start, with its plates at 0 and 0.23 V, made the same step larger and flipped bit 4. A first
  fix, both channels tracking once on edges 30 to 32 of the wake count, still left the first read frame unlike
  a steady one: after a track alone the DAC sits at mid, and the first frame drew 0.116 against 0.063 pC from
  VREFN. Fix: each channel converts one frame that is never read (channel 0 from edge 48, channel 1 from
  edge 54), so every frame that is read follows a conversion of its own channel; READY stays at edge 60 and
  the first word at edge 72. The first read frame then equals the steady frame to the printed digit (0.1152
  against 0.1149 pC from VREFP, 0.0627 pC from VREFN, VREFP 771.45 mV, vbn -0.297 mV, residue -0.634 mV), and
  the words are 431 80 431 431 431 80. Runs: the scratch deck at ss_cold with the old, the first and the final
  controller; `make logic` and `make flow` on the final one.
- **Inputs above VDD while it ramped.** The top, pd, PD-pulse and delay-sweep benches drove VINP at up to
  0.74 V from time zero while VDD ramped from zero over 200 ns, forward-biasing the input switches' p+ into
  their n-wells until about 81 ns. Each whole-circuit bench now ramps the inputs' common mode with VDD from
  zero, and the differential input starts from zero. Run: pd at ff_hot, 2.03 uA after the change. The top bench
  with its moving input then stopped with 'timestep too small' at 151 ns at ss_cold, inside the ramp, so it now
  holds both inputs at 0 V until VDD is up and brings them to the common mode and the first level over the next
  100 ns; it then ran through at ss_cold (16 words, code error 2, wake error 0, model difference 2, the last
  pending). Runs: top at ss_cold, both forms.
- **A moving input read at the top-plate gate edge was 1 to 2 codes off against its slope.** The top bench's
  levels now lie on pieces of the specification's sine (slopes 2.96 to 10.96 V/us, the sign alternating).
  Read at the gate edge (gtop through VDD/2) every word but two missed by 1 or 2 codes at tt, always against
  its slope: the sampled charge is fixed on bottom plates that lag the pins by the input switches' time
  constant. The sampling instant is now the gate edge less each channel's tracking lag, read from bit 7's
  bottom plates, and the deck's aperture (CLK pin to that instant) comes from the skew bench and the fit's
  sample delay. Then at tt: code error 1, model difference 1, wake error 0, every input within 0.11 LSB of its
  level at its instant. The one-code misses are words 7 and 8 at the 255/256 transition (+-0.3 LSB): a lag of
  about 140 ps reads every word right, and bit 7's bottom plates understate it by about 45 ps, so a better
  measure of the lag stays open. Run: top at tt, before and after (clock gate as it was).
- **The sampling instants were estimates, and the lag from bit 7's bottom plates missed them.** The top post read
  each word at the top-plate gate edge (gtop through VDD/2) less a lag fitted from bit 7's bottom plates, and the
  deck delayed its input by an aperture built from the skew bench and the fit (254, 396 and 169 ps at tt, ss_cold
  and ff_hot); at ss_cold that reading gave 593 to 598 ps, the levels lay up to 0.89 LSB off and the code error
  read 2. Cause: bit 7's plates are not the charge that is kept, and the top-plate PMOS turns off before its gate
  reaches VDD/2. Fix: each run measures its own instants from the charge that it holds. Before the first
  decision each word's top-plate differential is the input at the sampling instant times the array's gain plus an
  offset; for each channel the post (twinsar/words.py, sampling_delays) tries delays before the gate edge in 1 ps
  steps and keeps the one whose straight line through the 8 words leaves the least residual. The top and sine
  posts read every input there by the same code. Measured on the drawn sampler (hold edge 1.14 ns at ss_cold)
  and comparator, apertures of channel 0 and 1: 322 and 325 ps at tt (127.6 and 124.4 ps before the gate edge,
  residual 0.23 LSB rms), 447 and 445 ps at ss_cold (227 and 229 ps, 0.42 LSB), 220 and 224 ps at ff_hot (108
  and 104 ps, 0.03 LSB); the deck's estimates were 70, 50 and 52 ps early. The tt figure agrees with the lag of
  about 140 ps that read every word right in the earlier note. The deck now holds 323, 446 and 222 ps.
  Runs: top at tt, ss_cold and ff_hot, `signoff sim`, on the merged drawn sampler (build/h3/top_CORNER).
- **Levels 0.2 LSB from their thresholds read one code off with an instant 45 ps out.** Each level now names
  the decision that it puts near balance, and its residue there is at least 0.5 LSB plus its slope times 50 ps
  (0.6 to 0.85 LSB; twinsar/levels.py, MARGIN_LSB and INSTANT_ERROR, checked by tests/test_levels.py); the post
  prints each level's margin at the measured instant and what is left after 50 ps. On the runs above, with the
  old apertures in the deck: smallest margin 0.63, 0.58 and 0.62 LSB at tt, ss_cold and ff_hot, and 0.44,
  0.27 and 0.30 LSB after 50 ps, short of 0.5 by the aperture error itself; with the measured apertures in the
  deck the margins come back to their design (not rerun).
- **With the measured apertures in the deck, the levels lay 0.6 LSB nearer their thresholds.** The first top
  runs with the measured apertures (323, 446 and 222 ps) printed smallest margins of 0.28, 0.22 and 0.33 LSB at
  tt, ss_cold and ff_hot, against 0.63, 0.58 and 0.62 with the old estimates, and every input at its instant lay
  0.57 to 0.68 LSB short of its level. Cause: the instant is measured on the input pins, but the deck delays the
  source, and the pins lag the source by its 50 ohm into the tracking channel's switches and plates. A straight
  line through each run's 16 words (level less the pins' value, against the slope) gives the lag: 75, 82 and
  65 ps, within 0.08, 0.01 and 0.25 LSB at every word (the most at ff_hot, on the words near a sine piece's peak).
  Fix: the deck delays the source by the measured aperture less that lag (242, 355 and 153 ps), then by 8, 8 and
  10 ps less once the sampling edge's drivers were widened for skew (234, 347 and 143 ps). All rows of the top
  bench were met in those runs (code error 0, 0 and 1, wake error 0, model difference 1, 0 and 0 LSB).
  Runs: top at tt, ss_cold and ff_hot, `signoff sim`, on the re-timed sampler and the comparator without limiting
  capacitors (build/int/top_CORNER).
- **The crosstalk bench judged channel 1 alone, at one level, and read a gain change as error.** It compared
  channel 1's preamplifier output at +228.5 LSB with a frame of the same code without channel 0, so a change of
  the preamplifier's gain read in proportion to the residue (bit 4 decides on -11.5 LSB), and channel 0 and the
  larger DAC imbalance at 255.5 LSB were never judged. Fix: each channel converts two victims (channel 0 +228.5
  and +255.5 LSB, channel 1 -228.5 and -255.5 LSB) once alone, back to back, and once with the other channel
  six cycles away on either side on full-scale inputs of the opposite sign (twinsar/crosstalk.py). The two
  victims share bits 8 to 5, so at bits 4, 3, 1 and 0 their residues take both signs on nearly the same DAC:
  the line through their two errors gives the additive part and the gain change apart. At bit 2 (0.5 and 3.5
  LSB, one sign) and bit 5 (4.5 LSB, no partner within 16 LSB) a line would extrapolate, so the larger whole
  error is judged there. Results on the drawn sampler with its 1.14 ns hold and the comparator before its
  faster pole (additive worst, channel 0 / channel 1): 0.135 / 0.129 LSB at tt, 0.353 / 0.370 LSB at ss_cold,
  0.095 / 0.098 LSB at ff_hot, every worst at bit 2 and at the 255.5 LSB victim (0.227 / 0.240 LSB at 228.5);
  gain changes 0.07 to 0.5 % at bits 4 and 3, so at this circuit the earlier figure was not a gain artefact. The
  bench now runs 88 clock edges after its start-up against 40 and took about 11 CPU minutes at ss_cold against 5.4.
  With the comparator's faster preamplifier merged as well: 0.055 / 0.062 LSB at tt, 0.204 / 0.197 LSB at
  ss_cold, 0.036 / 0.025 LSB at ff_hot, the worst again at bit 2; at tt channel 0's bit 4 read -0.048 and +0.026
  LSB whole at its two victims, 0.27 % of gain and -0.017 LSB additive.
  Runs: crosstalk at tt, ss_cold and ff_hot, `signoff sim`, on the merged drawn sampler (build/h3/xt_CORNER)
  and on the merged sampler and comparator (build/h3/xtc_CORNER).
- **The crosstalk bench stopped at ff_hot in the clean-clone CI run.** With the sampling edge resized for skew and
  the 6.3 fF limiting capacitors, the bench as CI runs it (reltol=1e-3) stopped with 'timestep too small' at
  921 ns at ff_hot, 0.3 ns after rising edge 33 while channel 1 decided its bit 2, naming track0 as the three
  earlier stops did; tt and ss_cold ran through (0.151 and 0.109 LSB). It now runs at reltol=1e-4, which the
  pole study had used to carry the same stops through and which known.md names for SG13G2 stops; the stiff event at
  regeneration is still not found. At reltol=1e-4 the bench read 0.111, 0.069 and 0.038 LSB at tt, ss_cold and
  ff_hot, against 0.151 and 0.109 at 1e-3 at tt and ss_cold, so at 1e-3 the figure itself carried up to 0.04 LSB of
  numerical error; each run took 23 to 24 minutes against 9. Runs: `.ci/run` on a clean clone of commit e2ca7bd
  (2589 s, 275 CPU minutes, twinsar.toml failed on that item alone); the clean clone of commit 8a3e934.
- **The stiff event at regeneration is the StrongARM latch outrunning the step control; the crosstalk bench
  stays at reltol=1e-4.** A scratch copy of the bench at reltol=1e-3 stopped at ff_hot as CI's
  had (921.222 ns, step 1.25e-21 s, 'trouble with node track0'; 376 CPU s to the stop). A copy saving every node
  from 917 ns with `set ngdebug` showed what happens: the last accepted steps were 27 and 29 ps, 0.26 ns after
  rising edge 33, while channel 1's latch regenerated with a time constant of about 20 ps (set_p - set_n grew 4.3
  times in 27 ps and 3.8 times in the next 29 ps); the step then failed with NaN and every retry failed with NaN
  from 29 ps down to the minimum step (1e-20 s, one eighth of it reported). With Gear's second order the Jacobian
  of the cross-coupled pair, about 1.5 C/dt - gm, is singular near a step of 1.5 time constants: the step control
  judges each node's charge against its whole charge (floored at chgtol), not against the small differential that
  grows, so it let the step reach that point. The Newton step then went to NaN (the PSP models, loaded through OSDI, limit no
  voltage; which instance gave the first NaN was not found), and ngspice's OSDI load reads its start from the last iterate (CKTrhsOld) where the
  built-in models predict from their accepted history, so no shorter step could recover. track0 is only the first
  free node of the node list (after the sources' own nodes) and names every such stop. Runs: build/xt2/repro_ff
  and build/xt2/all_ff (scratch copies of the deck at reltol=1e-3, `signoff sim ... --corner ff_hot`).
  The 0.04 LSB that reltol=1e-3 moved the figure is truncation error, not Newton tolerance: at tt, reltol=1e-3
  with trtol=1 read 0.107 LSB (1558 CPU s) and reltol=1e-4 with trtol=70 read 0.153 (902 CPU s), against 0.111 at
  1e-4 and 0.151 at 1e-3. It is made after the falling edge before a judged decision: comparing CI's 1e-3 and
  1e-4 runs at tt, channel 0's preamplifier differential in the 228.5 LSB victim's bit-2 frame parts by 1 to 3 mV
  from the DAC move and the other channel's hold on (1414 ns) to the decision, and at the decision the
  preamplifier is still recovering at 1 to 2 mV/ns, while the top plates agree within 0.03 mV.
  Windows of reltol=1e-4 on a reltol=1e-3 run, set by the bench's own control block (`stop when time gt T`,
  `option reltol=...`, `delete all`, `resume`; ngspice rereads the option at each resume, and a resume after the
  transient's end starts the run again, so no stop may lie beyond t_end), carry the regeneration through but do
  not give the 1e-4 figures. Not adopted; the bench stays at reltol=1e-4 (23 to 24 CPU minutes a corner).
  - Windows from 0.3 ns before every comparator clock edge to 2.5 ns after it, and from the falling edge before
    each judged decision (69 windows, 560 of the 1769 ns): ran through at every corner, 15.4, 16.1 and 15.6 CPU
    minutes; 0.088, 0.065 and 0.021 LSB (tt, ss_cold, ff_hot) against 0.111, 0.069 and 0.038 at 1e-4.
  - The same with each frame's whole judged span in one window, from the falling edge before its first judged
    decision (33 windows, 759 ns): ran through, 15.0, 15.5 and 15.0 CPU minutes; 0.087, 0.092 and 0.021 LSB. At
    ss_cold channel 1's bit 4, where the window opens, read +0.092 against -0.002 at 1e-4.
  Runs: `signoff sim signoff/twinsar.toml crosstalk --corner CORNER --out build/xt2/win_CORNER` and
  `build/xt2/ext_CORNER` on uncommitted forms of twinsar/crosstalk.py (tight_windows, tolerance_control), this
  machine shared with other runs; CPU read from ps.
  The figure is only reproducible to about 0.02 to 0.05 LSB a decision between settings that each look converged:
  at tt the bit-2 figure of channel 0's 228.5 LSB victim read 0.026 LSB at 1e-4 and 0.087 with trtol=1 at 1e-3,
  while the row's worst figures of those two runs agree within 0.004. A reference tighter than 1e-4 (trtol=1 at
  1e-4, or 1e-5) would say which is right; not run. The top and sine benches' stops fit the same event, though
  no run here shows it: they stop 0.8 to 1.6 ns after rising edges at ss_cold while a comparator regenerates, and
  the top bench (reltol=1e-3; ngspice sets trtol=1 with its XSPICE controller) ran through at its default
  settings but stopped with chgtol raised to 1e-13 or 3e-14, which lifts the step control's charge floor above
  the latch nodes' own charge (about 1e-14 C) and lets the step grow through regeneration. Its stop at ff_hot
  0.9 ns after a falling edge would be another latch (clock gate or clock buffer) and is not explained.
  Tried and not kept: trtol=1 at reltol=1e-3 (right figure, 26 CPU minutes at tt); reltol=1e-4 with trtol=70
  (wrong figure); reltol=3e-4 (ended by hand at 11 CPU minutes at tt, over the budget, no figure); reltol=1e-4
  with trtol=70 and trtol=7 in the regeneration windows alone (ended by hand at ff_hot after 8.5 CPU minutes and
  30 of 75 windows, over the budget); trtol=1 at reltol=1e-3 at ff_hot (ended by hand at 11 CPU minutes, no
  figure). Runs: build/xt2/tr1_tt, r4t70_tt, r3e4_tt, cand1_ff_hot, tr1_ff_hot (scratch copies of the deck).
- **The top bench's levels lost margin to the resized sampling edge.** In the clean-clone run of commit e2ca7bd the
  measured apertures were 303, 414 and 205 to 208 ps at tt, ss_cold and ff_hot, 13 to 23 ps earlier than the runs
  the deck's values came from: the narrower gtop driver crosses VDD/2 later, so the instant lies further before
  the gate edge (242 against 228 ps at ss_cold). The inputs at their instants lay 0.10 to 0.15 LSB from their
  levels, and the smallest margin left after a 50 ps instant error was 0.43, 0.39 and 0.35 LSB against the 0.5 the
  levels are designed for; every row was met (code error 1, model difference 1 LSB at every corner). Open in
  signoff/pending (top_level_margin): the deck's apertures want these values, and the levels a margin above the
  pins' residual error near a sine piece's peak.
- **CI time.** The planted cdac faults now aim at rows that run once: sndr_nominal, the model's SNDR at tt
  without mismatch (46.16 dB with the fault, 53.98 dB without), and dac_weights_typical (2.00 LSB with the
  fault). Tried and not kept: shorter slots in the fit's front deck (197 against 183 CPU s, the steps moved
  0.04 LSB), chgtol = 1e-13 in the front deck ('timestep too small' at tt, the gain moved 0.9 % at ss_cold),
  a 1 ns maximum step in the skew bench (20 % faster, but five samples' skew moved by up to 13 ps).
  Runs: model at tt on the patched and clean copies; the dac bench at tt on the patched copy; the skew bench
  at ss_cold, five samples each way.
- **The top bench's levels lost margin to the resized sampling edge (mended).** Two causes. First, each word's
  input at its channel's measured instant lay off its level by its slope times -13.1, -20.3 and -11.8 ps at tt,
  ss_cold and ff_hot in the clean-clone run of commit 8a3e934 (a fit over the 16 words, a timing term, a gain and an
  offset, left at most 0.013 LSB): the deck's apertures were that much late, so the deck now delays its input by
  221, 327 and 131 ps against 234, 347 and 143. Second, the slope that the post charged against the margin was the
  pins' own 0.5 ns either side of the instant, which carries the sampler's kick at the instant through the source's
  50 ohm: +7.9 V/us at ff_hot for level 2, whose input moves at +2.9 (the nanosecond before the instant gives +2.7).
  That kick moves with the instant, so it is no part of an instant error; the slope is now read over the nanosecond
  before the instant, while the channel tracks. The levels also moved 0.05 LSB further from their thresholds
  (PLACEMENT_LSB in twinsar/levels.py) for the channels' 3.5 ps apart and what the fit left; no code changed. The
  top bench at tt, ss_cold and ff_hot then read margins of at least 0.648, 0.638 and 0.634 LSB and 0.550, 0.551 and
  0.540 LSB after a 50 ps instant error (against 0.5), apertures 303/300, 414/413 and 205/208 ps, code error 1,
  wake error 0 and model difference 1 LSB at every corner. Run: `signoff sim signoff/twinsar.toml top --corner
  tt,ss_cold,ff_hot -j 3` on the working copy of this change (build/x/top3).

## Cost of the model's fits and of the offset bench

Runs here: `signoff sim signoff/twinsar.toml model --corner C --samples 2` and `... comp_offset --corner tt
--samples 5` on the drawn sampler and comparator extracted, once on a scratch copy of commit 021679a (before) and
once on the work tree (after), and the fit's decks alone on those runs' headers and netlists (scratch copies with
`rusage all`). The machine was shared throughout (load 6 to 9.5 on 8 cores), so a CPU figure moves by 10 to 30 %
from run to run; before and after were run side by side where both are given. The scratch copy's runs are in
/tmp/fitcost/base/build/x/ (model_tt_b, model_ss, co_tt), the work tree's in build/x/ (model_tt_f, model_ss with
the skew deck's 500 ps step below, co_tt3); the offset deck's comments were edited while model_tt_f ran, nothing that it simulates.

- **Profile of one model run at tt, sample 1, before:** the fit's decks printed offset 46.6, noise 0.5, skew 29.6
  and front 164.6 CPU seconds; Icarus compiled in 0.04 s and ran the 8192 words in 8.5 s; Python (the fit's
  arithmetic, the equalizer and the FFT) about 1 s. ngspice's start-up, kit loading, parsing and subcircuit
  expansion came to 0.6 s in the offset deck, 3.1 s in the skew deck and 6.6 s in the front deck (the 4096 cap_cmim
  units, each with its own mismatch parameter); the rest is the transient, and in it matrix loading (the PSP
  devices) 85 % of the analysis time. The offset deck's ten decisions each took 1220 time points of 6 ns: with no
  maximum step the deck's tstep of 5 ps was its maximum step, whatever the circuit did. The front deck took 2960
  time points (515 rejected) and 11504 iterations; its points gather at the events, 50 to 85 at each track start and
  each sample and code, with steps of 20 to 60 ps through the sampler's tracking edge, so its truncation error
  follows the circuit's own dynamics there.
- **The offset deck now runs with a 10 ps maximum step:** 621 time points a decision against 1220, 24 against 60 CPU
  s alone on tt sample 1's netlist, and 18.8 and 30.1 against 32.0 and 51.4 CPU s in side-by-side model runs
  (samples 1 and 2). Offsets read the same bisection step at tt (samples 1, 2 and nominal); at ss_cold sample 1 the
  same, at ss_cold sample 2 both comparators one 0.049 mV step apart (-2.026 against -1.978 mV, and -0.024 against
  +0.024 mV): a finer bisection (0.4 uV) put the shift at 0.011 and 0.009 mV, each offset lying near a step's
  boundary. The decision time at 1 mV moved by up to 2.7 ps and tau by up to 0.8 ps (tt) and 2.3 ps (ss_cold, tau
  118 ps); against a 2 ps step the 10 ps run's decision times lie within 1.0 ps. Gains, DAC steps, skew, sampled
  offset and distortion are unchanged (other decks); sndr 53.753, 53.604 and 53.801 dB at tt (samples 1, 2, nominal)
  and 54.043 dB at ss_cold sample 1, unchanged to the printed 0.001 dB; at ss_cold sample 2 53.808 against 53.779 dB
  (at ss_cold the offset deck was rerun on the old run's netlist and header, its offsets and decision times put into
  that run's params, and the model rerun at the run's seed, which gave the old words exactly). The deck now also
  stops the fit when an offset lies outside its +-25 mV bracket (an end that the bisection never moved), which it
  printed before as an offset of about 25 mV. Tried and not kept: 50 ps (197 points, offsets the same but decision
  times 5 to 60 ps shorter), 20 ps (decision times 3 to 13 ps apart), and a 50 ps step with a marker source whose
  corners every 10 ps were to hold the step through the regeneration (1016 points: each breakpoint cut the step and
  reset the integration order; slower, and an offset moved one step).
- **comp_offset now runs with a 10 ps maximum step, 9 halvings of +-12.5 mV** (the same 0.049 mV grid as 10 halvings
  of +-25 mV, one decision fewer) **and a 3.9 ns run read at its end** (against 5 ns read at 4.5 ns: a latch 1 uV
  from its offset settles within about 0.6 ns of the clock edge at tt and 1.8 ns at ss_cold), and prints an error
  and no figure when the offset lies outside the bracket (tried with a +-0.5 mV bracket on sample 1: signoff's error
  check reads the line). Per sample, the five tt samples' decks run side by side, old and new: 18.1 CPU s before and
  10.2 after (22.5 and 13.1 in an earlier pair, with the 5 ns run). Offsets, the same in each form: samples 1, 2, 3
  and 5 identical, sample 4 -0.122 against -0.073 mV, one grid step (0.049 mV): a finer bisection on it put the
  step's own shift at 0.013 mV (-0.0978 against -0.0843 mV), across the boundary at -0.0977 mV; a 2 ps step gave
  -0.073 mV, as 5 ps. Tried and not kept: 50 ps (samples 2 and 4 moved by one and two grid steps). The +-12.5 mV
  bracket is 5.4 sigma of the 30 samples' 2.3 mV at tt; an offset beyond it now fails the run rather than reading a
  wrong figure.
- **Tried and not kept in the skew deck: a 500 ps maximum step (against 200 ps).** At tt and at ss_cold sample 1 the
  gate edges read the same to 0.1 ps and the deck took 622 against 842 points (13 to 20 % less CPU), but at ss_cold
  sample 2 it stopped with 'timestep too small' on vdd at 88.4 ns, at the comparator clock's edge.
- **Tried and not kept in the front deck:** trtol = 10 (2590 against 2960 points, 8 % less CPU at tt, but the DAC
  steps moved 0.019 LSB, the fitted sampling delay 7.8 ps and the fitted x^3 term 16 %); maxord = 3 with gear gave
  the same time points to the last (no effect). The front deck's cost is not cut here; with shorter slots and chgtol
  = 1e-13 (above) every setting tried moved a figure or stopped.
- **Per model run at tt after these changes,** side by side with the old code on the same machine load (samples 1, 2
  and nominal, one worker each): 600 against 653 CPU s for the three runs with their extraction, about 200 against
  218 a run; the fit's decks printed 162, 208 and 205 CPU s against 190, 228 and 213, the offset deck 18.8, 30.1 and
  32.6 against 32.0, 51.4 and 43.2; Icarus adds 8.5 s and Python about 1 s. About 14 such runs in CI (9 sndr,
  sndr_nominal, its planted fault's rerun, the top post at 3 corners) save about 4 to 6 CPU minutes, and
  comp_offset's 30 samples about 4 to 4.7. Open: the front deck is about 70 % of a model run (124 to 151 CPU s).
- **CI time: a looser step control through the wake-up's idle cycles (attempt, not kept).** The top bench with
  `set xtrtol=7` from 320 ns to 1050 ns (after the supply ramp and PD release, before either channel's first frame,
  where no comparator regenerates) and the default restored after, by stops in its control block: tt and ff_hot
  gave the default deck's figures to the printed digit (codes, apertures, margins, power, model difference); ss_cold
  stopped with 'timestep too small' at 2.172 us, a microsecond after the default was restored. The stiff event at
  regeneration (W7) sits near the edge of convergence at ss_cold even at the default settings, so any change of the
  path that leads to a decision can tip it; a setting for the whole-circuit run waits for that event's repair.
  Run: a scratch copy of the top deck (build/x/top_xtr.sp) through a scratch copy of twinsar.toml, `signoff sim
  ... top --corner tt,ss_cold,ff_hot` on commit 3d9c130's circuit (build/x/topxtr).
- **CI time: the crosstalk bench with trapezoidal integration at reltol=1e-3 (attempt, not kept).** ff_hot ran
  through in 7.2 minutes (wall time on a machine running five simulations on six cores) and read 0.034 LSB
  against 0.038 at gear and reltol=1e-4; tt stopped with 'timestep too small' at 581 ns, naming track0 as the gear
  runs at 1e-3 did: the regenerating latch's step limit (W7) holds for the trapezoidal rule as well. Run: a scratch
  copy of the deck (build/x/xt_trap.sp) through a scratch copy of twinsar.toml, `signoff sim ... crosstalk --corner
  tt,ff_hot` on commit 3d9c130's circuit (build/x/xttrap).
- **The sine bench on the mended circuit, outside CI (first runs).** `signoff sim runs/outside.toml sine --corner
  ss_cold,tt,ff_hot -j 3` on commit 3d9c130's circuit (drawn sampler and comparator, build/x/sine): at tt SINAD
  55.51 dB against 55.91 dB for an ideal quantizer of the same sampled inputs (0.39 dB lost), SFDR 62.5 dB, the
  model within 0 LSB of every word; at ff_hot 54.75 against 55.09 dB (0.34 dB lost), the model within 1 LSB; at
  ss_cold the run stopped with 'timestep too small' at 3.17 us (W7), so the sine at ss_cold is still unproved.
- **The crosstalk bench at reltol=1e-3 with chgtol=1e-16 (attempt for CI's time, not kept; a lead for W7).** The
  step control's charge floor (chgtol, 1e-14 C by default) lies above a latch node's own charge, so nothing limits
  the step while a latch regenerates (the stiff event, W7). With the floor at 1e-16 C the bench ran to its end at
  every corner, ff_hot included, where reltol=1e-3 alone had stopped: 0.080, 0.091 and 0.037 LSB at tt, ss_cold and
  ff_hot against 0.111, 0.069 and 0.038 at reltol=1e-4, in 1412, 1491 and 1364 s of wall time on six cores shared
  by up to six runs, no faster than reltol=1e-4. Not kept for CI; for the whole-circuit sine at ss_cold (W7) it is
  the first candidate. Run: a scratch copy of the deck (build/x/xt_chg.sp) through a scratch copy of twinsar.toml,
  `signoff sim ... crosstalk --corner tt,ff_hot,ss_cold -j 3` on commit 3d9c130's circuit (build/x/xtchg).
- **The sine at ss_cold with chgtol=1e-16 (started, not finished).** A scratch copy of the sine deck with the
  charge floor at 1e-16 C (build/x/sine_chg.sp, `signoff sim` at ss_cold on commit 3d9c130's circuit) ran for 88
  minutes without stopping and was ended by hand at the end of the session, so it gave no figure and says nothing
  yet about W7; the next issue's sine work takes it up.
- **The first two-core clean clone failed on a time-out, not a figure.** Pinned to two cores (`taskset -c 0,1
  bash .ci/run` on commit ac332eb), comparator.toml's comparator bench at tt had not finished within its 3
  minutes: the three configurations run side by side, so six runs shared two cores while the drawn cells' DRC
  ran, and a run of about one CPU minute waited behind them. Fix: `patience = 3` in the three configurations, so
  every time-out is tripled; no limit changed. The rerun on commit ffebed0 ended SIGNOFF PASS on every
  configuration in 8261 s and 270 CPU minutes.
- **The skew bench's one cycle of tracking, checked against two.** The cut skew bench tracks each channel for one
  cycle where the macro tracks for two. A scratch copy tracking two cycles (track from edge 0 to 2 and 6 to 8,
  build/x/skew2cyc.sp) against the bench, samples 1 to 6 at ss_cold at the default seed: -0.64 against -0.42,
  -2.32 against -2.12, +5.08 against +5.12, -4.97 against -4.78, -4.32 against -4.20 and -0.75 against -0.69 ps,
  at most 0.22 ps apart, so one cycle is kept. Runs: `signoff sim` of the skew bench and of the scratch copy,
  `--corner ss_cold --samples 6` (build/x/sk1, build/x/sk2), on commit b455a4d.
