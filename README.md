# twinsar

twinsar is a two-channel time-interleaved 9-bit SAR ADC hard macro on IHP SG13G2, built from sg13_lv devices
for the pixel readout of a line-scan image sensor. It converts a 0.8 Vpp differential input at 10 MS/s
aggregate (two channels at 5 MS/s, six clock cycles apart) from a 60 MHz clock, runs from 1.08 to 1.32 V over
-40 to 85 C, and has a power-down pin with a defined wake-up. Each channel samples on the bottom plates of a
split-half capacitor DAC: a PMOS switch holds the top plates at VREFP while bootstrapped transmission gates
track the input, and the top-plate switch opens first, so the sampled charge is fixed before the input
switches' signal-dependent injection can reach it.

```
 VINP,VINN ──┬──► sampler0 ─hold─► cdac0 ─► comparator0 ─┐ cmp0        ┌───────────────────┐
             └──► sampler1 ─hold─► cdac1 ─► comparator1 ─┤ cmp1        │ twinsar_ctrl (SV) │─► DOUT[8:0]
 VREFP 0.8 ─ top plates + DAC     ▲ up/dn[7:0] per channel └───────────►│ SAR, interleave,  │─► DVALID, DCH
 VREFN 0.4 ─ DAC                  └────────────────────────────────────│ wake-up           │─► READY
 CLK ─► clkbuf (clock gate with PD) ─► clk_int ─► clkgate0/1 ─► samp, cclk └─────────────────┘
 PD ──► bias (beta multiplier, start-up) ─► vbn ─► preamp tails        ▲ clk_int, pd; ▼ track, cmp_en
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.08 to 1.32 V |
| VINP, VINN | input | differential input, each side 0.4 to 0.8 V, common mode 0.6 V +- 25 mV; never more than 0.3 V above VDD, also while VDD ramps, or the input switches' p+ sources forward-bias their n-wells |
| VREFP, VREFN | input | 0.8 V and 0.4 V references; VREFP also holds the top plates while tracking. Apply them with VDD or after it, never more than 0.3 V above VDD, or the p+ sources on VREFP forward-bias their n-wells |
| VCM | input | 0.6 V for the input driver's common mode; no switch inside the macro touches it |
| CLK | input | 60 MHz; may keep running in power-down |
| PD | input | 1 puts the macro to sleep; it must be 1 while VDD ramps, since it is the controller's only reset |
| DOUT[8:0] | output | offset-binary word, first decision in bit 8 |
| DVALID, DCH | output | one-cycle strobe every 6 cycles, and the channel the word came from |
| READY | output | rises when channel 0's first read frame starts, 60 cycles after PD falls |

Each channel samples on the falling clock edge 2.5 cycles into its frame and makes nine decisions on the rising
edges 3 to 11; its word leaves on edge 12 with DVALID. Channel 1 runs six cycles behind channel 0. After PD falls
each channel converts one frame that is never read (channel 0 from edge 48, channel 1 from edge 54), so that every
frame that is read follows a conversion of its own channel.

## Results

Every analog cell is simulated as transistors. The sampler and the comparator are drawn (doc/sampler_layout.png,
doc/comparator_layout.png), and every bench simulates their extracted netlists, capacitance only. The cdac, bias,
clkgate and clkbuf are simulated from the schematic with estimated wire loads. The model's rows come from the
real-number model, fitted at the same corner and mismatch sample from short runs of those same netlists.

The table gives the figures of `.ci/run` on a clean clone of commit ffebed0 pinned to two cores (`taskset -c
0,1`) with an empty HOME (2026-12-21), which ended SIGNOFF PASS for all three configurations (twinsar.toml,
sampler.toml and comparator.toml). Its figures equal those of the clean clone of commit 8a3e934, the run before
it, in every row but sndr at ss_cold (53.81 against 53.78 dB: the fit's offset deck now takes a 10 ps step) and
skew (the bench cut to the clock path). The documents' own commits after ffebed0 change no source, bench or
configuration. Only SIGNOFF PASS signs a configuration off; signoff/pending lists what is still open.
doc/datasheet.md gives the same figures as a datasheet.

| row | limit | tt | ss_cold | ff_hot | from | state |
|---|---|---|---|---|---|---|
| sndr, worst of 3 mismatch samples | at least 50 dB | 53.60 | 53.81 | 53.29 | model | met; see the note on ss_cold below |
| thd_sampled | at most -60 dBc | -83.3 | -77.5 | -83.4 | extracted sampler and comparator | met |
| comp_delay | at most 6 ns | 0.48 | 0.95 | 0.34 | extracted comparator | met, also in comparator.toml |
| comp_offset, sigma of 30 samples | at most 4 mV | 2.27 | | | extracted comparator | met |
| wake_error | at most 2 LSB | 0 | 0 | 0 | whole circuit | met |
| power | at most 0.9 mW | 0.132 | | | whole circuit | met |
| pd_current | at most 10 uA | | | 2.02 | pd bench, macro | met |
| function_tt and function | at most 2 LSB | 1 | 1 | 1 | whole circuit, 16 words | met, 16 words each |
| bias_startup | at most 500 ns | 61.2 | 68.4 | 55.6 | bias bench, schematic | met |
| model_match (tt), model_match_corners | at most 1 LSB | 1 | 1 | 1 | model against the whole circuit | met |
| crosstalk, worst additive part of either channel | at most 0.25 LSB | 0.111 | 0.069 | 0.038 | crosstalk bench, whole circuit | met |
| logic_bench | no failure | 0 | | | Icarus, model with an ideal converter's parameters | met |
| logic_reset | no unknown output | 0 | | | Icarus, registers starting unknown | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 0.925, 0.080 | | | stock OpenROAD flow, worst of slow and fast corners, 5 % derate | met |
| flow_violations | none | 0 | | | the same flow: routing DRC and antennas | met |
| preamp_noise (stretch, an estimate from .noise) | at most 0.3 mV | 0.200 | 0.175 | 0.220 | extracted comparator | met |
| offset_spur (stretch), worst of 3 samples | at most -70 dBFS | -84.0 | -92.8 | -86.3 | model, after equalization | met |

**sndr at ss_cold.** Before the repair below, a coherent sine near Nyquist through the whole circuit at ss_cold
gave 49.6 dB against 55.3 dB for an ideal quantizer of its own sampled inputs, while the model, fitted on
single-channel runs, gave 54.0 dB: there the transistors disagreed with the model's row. The crosstalk row that
stands for that mechanism is now met at every corner, and the model agrees with the whole circuit within 1 LSB at
every corner on the moving input. The sine through the mended circuit, outside CI, lost 0.39 dB at tt and 0.34 dB
at ff_hot against the ideal quantizer (55.51 against 55.91 dB, and 54.75 against 55.09 dB), with the model within 0
and 1 LSB of every word; at ss_cold it stopped with 'timestep too small' at 3.17 us (the stiff event, W7), so the
model's sndr at ss_cold is not yet confirmed on the transistors (`signoff sim runs/outside.toml sine` on commit
3d9c130's circuit, design notes).

The model bench fits the model at its corner and sample, then runs 8192 words of a -1 dBFS sine at
2005/4096 x 10 MHz through the model and the real controller in Icarus. The equalizer reads each channel's
offset and gain on the first 4096 words and corrects the second 4096, which the FFT measures (an equalizer read
on the record it corrects would cancel the fs/2 spur exactly). Before equalization the SNDR is 41.9 to 50.5 dB
and the fs/2 spur -53.97 to -43.27 dBFS, set by the comparators' offsets (-4.1 to 0.6 mV at the input). The
comparator noise (0.22 mV at tt) and kT/C (0.09 mV at tt) at the input are estimates, from .noise and from the
array's capacitance.

**One channel beside the other.** Each channel decides while the other tracks, samples, holds and moves its DAC,
and both share the undecoupled 50 ohm references. The drawn sampler's hold used to rise 3.1 ns after samp fell at
ss_cold, so its kick on VREFP landed 5 ns before the other channel's bit-2 decision, and the preamplifier's 1.3 ns
output pole still held it there (1.96 LSB). The sampler's path from samp to hold was re-timed on its extracted
netlist: hold now rises 1.13 ns after samp at ss_cold (row hold_delay in sampler.toml, at most 1.7 ns). The
preamplifier's limiting capacitors went from 20 fF to 6.3 fF, a 0.92 ns pole at ss_cold (a scratch ac deck on
the extracted comparator), chosen on the crosstalk bench against every event of the other channel: without them
the pole passed more of the top plates' own late tail (0.20 LSB at ss_cold), and larger ones kept more of the
hold (the bench's runs at reltol=1e-3, design notes). The crosstalk bench converts two
levels on each channel (228.5 and 255.5 LSB of opposite signs) once alone and once beside the other channel on
a full-scale input, and parts the error at each decision into an additive disturbance and a change of the
preamplifier's gain, using the two levels' residues of opposite sign. The design notes hold the candidates and
their runs.

**Sampling instants.** The top post measures each channel's sampling instant from the run itself: the delay
before the top-plate gate edge at which the input pins line up with the charge held before the first decision.
In that run the apertures (CLK pin to instant) were 303 and 300 ps at tt, 414 and 413 ps at ss_cold and 205 and
208 ps at ff_hot, 108 to 242 ps before the gate's VDD/2 crossing. Each level lies on a piece of the
specification's sine at its instant (slopes up to 11 V/us) and is placed 0.05 LSB beyond 0.5 LSB plus its slope
times 50 ps from its decision's threshold; the slope is the pins' over the nanosecond before the instant, while
the channel tracks. The deck delays its input by 221, 327 and 131 ps at tt, ss_cold and ff_hot, taken from that
run's timing error. With those values the smallest margin left after a 50 ps instant error was 0.550, 0.551 and
0.540 LSB at tt, ss_cold and ff_hot (the same in `signoff sim` of the top bench on commit 8f78f06, design notes). The sine
bench's post reads its inputs at instants measured the same way.

Each channel converts one frame that is never read after PD falls, because the top plates float through
power-down and a first track that recharged them disturbed the other channel's decision. The logic bench drives
the model, with an ideal converter's parameters, through every code, eight levels at and beyond full scale and
beside zero, and 192 power-down pulses raised at each of the 12 frame positions and released at 16 clock phases.
The routed controller (doc/ctrl_layout.png, from `make flow-plot`) is 170 x 170 um with its power rings. The flow
estimates its power at about 0.45 mW at the typical corner with the tool's default activity, reported apart from
the analog power row, which counts VDD and the references.

The project's own rows, from the same run:

| row | limit | worst | where |
|---|---|---|---|
| words, samp_in_decisions | 16 words, no samp glitch | 16, 0 | every corner |
| comp_polarity (decisions at held top-plate CM 0.78 to 0.91 V) | no wrong decision | 0 | every corner |
| hold_after_switches, hold_before_switches | at least 0 ps | 150, 690 ps | ff_hot |
| top_plate_first | at least 150 ps | 314 ps | ff_hot (also in sampler.toml's own timing bench) |
| hold_delay (sampler.toml) | at most 1700 ps | 1125 ps | ss_cold, drawn sampler alone |
| dac_weights | at most 0.5 LSB | 0.0023 LSB | ss_cold |
| dac_settling | at most 6 ns | 5.11 ns | ss_cold |
| skew, 3 sigma about the mean of 30 samples | within 20 ps | -12.9 to +12.0 ps | ss_cold |
| power_converting | 14 words in the power window | 14 | tt |

The skew bench carries the clock path (clkbuf, both clock gates, both drawn samplers up to the top-plate
switch gate) and what that path sees of the rest (each comparator as its input and clock capacitance, the cdac as
one capacitor a bottom-plate net), with time points forced every 10 ps at both sampling edges: the shared clock
node's share of each sample's skew, which once reached 8 ps of numerical error, is now under 0.12 ps. Removing
the comparators and the bias cell changed the mismatch draws, so its samples are new ones (design notes).

The four planted faults were each caught in that run: a missing Via1 in the comparator's layout (LVS in
comparator.toml), bit 3's capacitors wired to bit 2's net (dac_weights_typical, 2.00 LSB), one half-unit where
bit 2's group of four belongs in the cdac (sndr_nominal, 46.19 dB), and a wake count that ends one edge late in
the controller (logic_bench, 8,463 errors).

## Benches

Minutes are each run's wall time in the clean clone of commit ffebed0 pinned to two cores (`taskset -c 0,1
bash .ci/run`, two runs at once, one thread each), from its folder's file times, so they stand for its CPU time.

| bench | rows | runs | minutes a run |
|---|---|---|---|
| top | function_tt, function, wake_error, power, model_match, model_match_corners, words, samp_in_decisions, power_converting | 3 | 31.9, 34.0 and 34.5 at tt, ss_cold and ff_hot, with its post's model fit |
| crosstalk | crosstalk | 3 | 23.4, 24.1 and 21.9 at tt, ss_cold and ff_hot, reltol=1e-4 |
| model | sndr, offset_spur, sndr_nominal | 10, and 1 for the planted fault | 2.9 to 3.8 (34.4 in all) |
| sampler | thd_sampled, hold_after_switches, hold_before_switches, top_plate_first | 3 | 5.9 to 7.3 |
| skew | skew | 30 at ss_cold | 0.5 to 0.7 (17.6 in all) |
| dac | dac_weights, dac_weights_typical, dac_settling | 3, and 1 for the planted fault | 2.2 to 2.8 |
| comp_offset | comp_offset | 30 at tt | 0.1 to 0.2 (5.1 in all) |
| pd | pd_current | 1 | 3.5 |
| flow | flow_setup_slack, flow_hold_slack, flow_violations | 1 | 2.8 |
| comparator | comp_delay, comp_polarity | 3, and 3 in comparator.toml | 0.7 to 0.9; 1.9 to 2.6 in comparator.toml |
| sampler_timing (sampler.toml) | top_plate_first, the two gaps, hold_delay, drawn sampler alone | 3 | 1.0 to 1.7 |
| bias, preamp_noise, logic | bias_startup; preamp_noise; logic_bench, logic_reset | 3; 3; 1 | under 0.5 |

CI time: that clone ended SIGNOFF PASS on every configuration in 8261 s (138 minutes) and 270 CPU minutes. The
bars are 160 CPU minutes and 120 minutes of wall time on two cores, and the specification's aim is 30 minutes; all
three are missed and stand in signoff/pending. The landed macro's two-core clone took 186 CPU minutes: since then
the crosstalk bench judges both channels at two levels each at reltol=1e-4 (about 69 minutes against 16), while
the skew bench (17.6 against 38) and the offset bench (5.1 against 9) were cut. The attempts are in the design
notes.

## Running it

`signoff`, the project's sign-off command, must be on the PATH; the project needs it and does not ship it.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, which lists what is not met or not built yet.

| command | what it does |
|---|---|
| `make top` | builds the co-simulated controller and runs the whole circuit at typical (wake-up, 16 conversions of a moving input, power) |
| `make layout` | draws the sampler and the comparator into build/gds/ with the kit's PCells |
| `make check` | runs the Python tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make model` | fits and runs the real-number model at typical, two mismatch samples (sndr and offset_spur) |
| `make crossed` | runs each block's shortest bench at the crossed corners (outside CI; doc/crossed-corners.md) |
| `make logic` | the controller's reset test and its logic bench around the model, in Icarus |
| `make flow` | the stock OpenROAD flow on the controller into build/flow/, then its slack, violations and power |
| `make sine` | whole circuit outside CI on a coherent sine near Nyquist (32 words) at tt, ss_cold and ff_hot, against an ideal quantizer of its own sampled inputs and the model fitted at the corner |
| `make pd-pulse`, `make delay-sweep` | whole-circuit runs outside CI: a PD pulse in mid-conversion and a wake after a long power-down at tt, ss_cold and ff_hot, and the controller's output delay swept at tt |

`.ci/run` installs the Python packages (pytest, numpy) and calls `make check`, then prints its wall and CPU
time. It expects ngspice 45 with vlnggen, Verilator, Icarus Verilog (the model and the logic bench), KLayout's Python
module, Yosys and OpenROAD-flow-scripts at $FLOW_HOME, the IHP SG13G2 kit under $PDK_ROOT and `signoff` as
installed on the project's machines. The model's fit needs numpy alone, so scipy is not installed.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one leaf cell a file (sampler, cdac, comparator, bias, clkgate, clkbuf) and the levels above (channel, twinsar_core) |
| layout/ | the klayout.db scripts that draw the sampler and the comparator, and the plot script |
| rtl/ | the controller and its co-simulation wrapper |
| flow/ | the controller's flow script, its ORFS configuration, SDC and report script |
| benches/ | ngspice decks, one a row, their includes and post scripts |
| model/ | the real-number SystemVerilog model of both channels, around the controller |
| twinsar/ | Python: FFT metrics, word decoding, the staircase levels, DAC weights, the model's fit and bench, the equalizer, plots |
| runs/ | configurations of the runs outside CI (crossed corners, PD pulse, delay sweep) |
| signoff/ | the sign-off configurations (twinsar, and the drawn sampler and comparator), the locked limits copies and the pending list |
| doc/ | datasheet, design review record, review status, design notes, plots |
| tests/ | pytest cases; tests/cases holds the inputs the project wrote, tests/faults the planted faults |
