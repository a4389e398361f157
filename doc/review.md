# Review status

The design review of the plan (R1 to R10), its second round (S1 to S3) and the review of the first whole circuit
(T1 to T7) are recorded case by case in the design review record, with the reviews of the built macro (U1 to U7) and of
its first repairs (W1 to W7). This table gives each finding's state today and the run that shows it. Unless a row
names another run, figures before U1 are from `.ci/run` on a clean clone of commit e93eb34 with an empty HOME, and
from U1 on from the clean clone of commit 8a3e934 (2026-12-21, SIGNOFF PASS on every configuration), where the sampler and the comparator are simulated from their extracted layouts
(capacitance only) and the other cells from the schematic with estimated wire loads.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | samp must not follow the clock during the decisions | top bench: 16 words and `samp_glitches = 0` (row samp_in_decisions) | closed: 16 words and no samp glitch at tt, ss_cold and ff_hot |
| R2 | plain TGs fail at ss_cold | sampler bench at every corner (thd_sampled); Ron(vin) sweep at ss_cold in the design notes | closed: THD -83.4 to -77.5 dBc over the three corners on the extracted sampler (commit e2ca7bd); Ron 182 to 197 ohm over 0.4 to 0.8 V at ss_cold (schematic) |
| R3 | no switch passes 0.6 V at ss_cold | top bench at every corner (function) | closed: at most 1 LSB from the ideal code at every corner (limit 2) |
| R4 | clock gating in power-down | pd bench with CLK running (pd_current) | closed: 1.91 uA at ff_hot with CLK running |
| R5 | hold has one owner, break-before-make both ways | sampler bench rows hold_after_switches, hold_before_switches, top_plate_first; sampler_timing in the drawn sampler's own configuration | closed: hold rises 150 to 430 ps after the switches are off and falls 690 to 939 ps before they turn on; the switches open 314 to 630 ps after the top-plate switch (commit e2ca7bd, after the hold path's re-timing, W6) |
| R6 | bias start-up against the power-down clamp | bias bench at every corner; pd bench at ff_hot | closed: 56.0 to 69.0 ns from both events (bias bench, every corner) |
| R7 | latch input common mode at ss_cold | comparator bench over held top-plate CM 0.78 to 0.90 V; comp_offset | closed: 0.95 ns at ss_cold on the extracted comparator, no wrong decision; offset sigma 2.27 mV over 30 samples at tt (commit e2ca7bd). The tail Vdsat budget line (80 mV) is missed at 90 mV, listed in signoff/pending |
| R8 | reset and wake-up | top bench starts with PD high; PD-pulse run; logic bench and Icarus reset test | closed: wake_error at most 1 LSB at every corner; logic bench 0 failures over 193 wakes with PD raised at every frame position and released at 16 clock phases; reset test 0 unknown outputs |
| R9 | SNDR budget | sndr (model bench, 3 mismatch samples a corner) and preamp_noise | closed in the model: worst SNDR 53.29 dB (ff_hot, commit e2ca7bd) against 50, not yet confirmed on the transistors at ss_cold (W1); the datasheet gives the budget with each item measured |
| R10 | CI time | `.ci/run` prints its wall and CPU time | open: see T7 |
| S1 | two bottom-plate nets a bit | 18 nets and TGs a side in sampler and cdac; top bench | fixed: 16 words within 1 LSB at every corner |
| S2 | noise missing from the model fit | sndr (model) | closed: the model bench runs .noise at its corner, fits comparator delay from the offset search's decision times, and adds seeded comparator noise at every decision and kT/C at every sample, each printed as an estimate |
| S3 | THD read from raw top plates measures the preamp | sampler bench applies each sample's code | fixed: the sampler bench applies each code; a raw reading at tt gave -72.1 against -83.6 dBc on the schematic (design notes) |
| T1 | the DAC returned to mid on the other channel's decision edge | controller: up/dn registers clear on the falling edge while track is high; top bench levels 3 and 6 give the victim 0.5 LSB at that decision; `make delay-sweep` | closed: exact codes for both victims at every corner; the delay sweep at tt (schematic, before the clock path was resized) kept both victims right at 0, 0.1, 0.2 and 0.3 ns, with a 0.28 mV top-plate move at the other channel's frame edge |
| T2 | the staircase left bits unexercised | level table with its rules checked by tests/test_levels.py; dac bench rows dac_weights and dac_settling | closed: every up and dn bit switches both ways; worst weight error 0.004 LSB and slowest settling 5.06 ns (ss_cold, 200 ps maximum step); the planted bit-3 wiring fault reads 2.0 LSB and is caught |
| T3 | skew was read at samp, at tt, on three samples | skew bench, 30 samples at ss_cold on the extracted sampler | closed: mean plus and minus 3 sigma -12.9 to +12.0 ps over 30 samples at ss_cold (two-core clean clone of commit ffebed0, sigma 4.1 ps; -18.6 to 19.0 on commit e2ca7bd with up to 8 ps of numerical error a sample); the bench now carries the clock path and its loads, with time points forced at both sampling edges, and the shared clock node's share of a sample's skew is under 0.12 ps |
| T4 | comparator benches missed the held top-plate CM | top bench prints it; comparator and offset benches held through transistor switches | closed: decisions see 0.810 to 0.884 V in the whole circuit; the comparator bench covers 0.784 to 0.909 V |
| T5 | references at their final value while VDD ramps | macro bench ramps them with VDD over 200 ns; pins table | closed: the README's pins table states the order |
| T6 | wake-up only from power-up | `make pd-pulse` at tt, ss_cold and ff_hot on the drawn netlist; logic bench | reopened by U3: the PD pulse on the drawn netlist ran at ss_cold only (below); the logic bench raises PD at each of the 12 frame positions and releases it at 16 clock phases, 0 failures |
| T7 | seven whole-circuit transients in CI | one top bench a corner; `.ci/run` prints wall and CPU time | open: CI took 8261 s and 270 CPU minutes pinned to two cores on commit ffebed0; the top bench takes 32 to 35 minutes a corner with its post's fit (README, signoff/pending) |
| U1 | the first word after PD release read one code high at ss_cold | scratch deck of four conversions after release at ss_cold, with probes (design notes); top bench at every corner (wake_error) | fixed: each channel converts one unread frame first; in the scratch deck the first read frame equals the steady frame to the printed digit (reference charge, VREFP, vbn, residue) and the words are exact. Top bench: wake error 0 LSB at tt, ss_cold and ff_hot (top bench, `signoff sim` at each corner, final deck) |
| U2 | inputs above VDD while it ramps | every whole-circuit bench; README and datasheet pins tables | closed: the top bench holds its inputs at 0 V until VDD is up, the other whole-circuit benches ramp them with VDD, and the pins tables bound VINP and VINN to VDD + 0.3 V |
| U3 | the wake from a PD pulse on the drawn netlist | `make pd-pulse`: a short pulse in mid-conversion and a long power-down with the top plates preset far from VREFP, at tt, ss_cold and ff_hot | open: ss_cold only, in the wake-up work's own runs (short pulse 0 LSB on the first form of the fix, long power-down 0 LSB on the final controller); tt and ff_hot were started and stopped for lack of time |
| U4 | the model met the transistors only on held levels | top bench with each level on a piece of the specification's sine at its measured sampling instant | closed: 16 words at every corner, code error 1 LSB and wake error 0 at tt, ss_cold and ff_hot (limit 2); the model differs by 1 LSB at every corner (model_match and model_match_corners, limit 1) |
| U7 | the whole circuit lost 5.7 dB against an ideal quantizer on a sine at ss_cold | crosstalk bench and its row at every corner, both channels; `make sine` | repaired at its cause, not yet proved on a sine: the drawn sampler's hold rises 1.13 ns after samp at ss_cold (3.1 ns before) and the preamplifier's pole is 0.92 ns with 6.3 fF limiting capacitors; the crosstalk row reads 0.111, 0.069 and 0.038 LSB at tt, ss_cold and ff_hot (two-core clean clone of commit ffebed0, limit 0.25, aim 0.12); the sine outside CI lost 0.39 and 0.34 dB at tt and ff_hot and stopped at ss_cold (W7), which the next issue carries |
| V1 | CI does not land on a 2-core machine | `.ci/run` prints its wall and CPU time | open: the clean clone of commit ffebed0 pinned to two cores (`taskset -c 0,1 bash .ci/run`) ended SIGNOFF PASS on every configuration in 8261 s and 270 CPU minutes, against 120 minutes and 160 CPU minutes; the crosstalk bench at reltol=1e-4 takes 69 of them (signoff/pending, README) |
| W1 | sndr at ss_cold shown as met while the transistors disagreed there | README and datasheet; crosstalk row; `make sine` at ss_cold | open until the sine runs at ss_cold: the crosstalk row is met at every corner; on the mended circuit the sine lost 0.39 dB at tt and 0.34 dB at ff_hot against the ideal quantizer and stopped at ss_cold with 'timestep too small' (W7), and the README and datasheet say that the model's sndr at ss_cold is not yet confirmed on the transistors |
| W2 | the crosstalk bench judged one channel at one level and read a gain change as error | crosstalk bench: both channels, 228.5 and 255.5 LSB, the additive part parted from the gain change at bits 4, 3, 1 and 0; `make sine` rows | closed for the bench: the row judges the additive part of both channels (worst 0.111 LSB, gain changes under 2 %); the sine rows in runs/outside.toml are the next work |
| W3 | sampling instants were estimates | top post measures each channel's instant from the charge it holds; the deck's apertures from those runs; levels placed 0.5 LSB plus slope x 50 ps from their thresholds; the sine post reads at the same instants | closed: instants measured in every top run (apertures 300 to 414 ps, 108 to 243 ps before the gate edge); the deck's input delays come from the measured timing error (221, 327 and 131 ps), the slope is read while the channel tracks, and the levels lie 0.05 LSB further out; the margin left after a 50 ps instant error is 0.550, 0.551 and 0.540 LSB at tt, ss_cold and ff_hot (top bench, `signoff sim` at each corner on commit 8f78f06, and the same in the two-core clean clone of commit ffebed0); model_match_corners met at every corner |
| W4 | PD never raised in the wake states | logic bench from edge 3 to 71; `make pd-pulse` at three corners | open: the next work |
| W5 | U7 parked with its levers untried; model_match_corners parked | the two levers tried on the drawn cells; the rows met again | closed: both levers tried (hold edge 3.1 to 1.13 ns, preamplifier pole 1.30 to 0.92 ns at ss_cold, four capacitor values compared); crosstalk and model_match_corners met at every corner and out of signoff/pending |
| W6 | the drawn sampler's hold rose 3.10 ns after samp at ss_cold | sampler_timing's hold_delay row in sampler.toml; crosstalk row | closed: hold_delay 1125 ps at ss_cold (limit 1700), every gap kept (top_plate_first 314 ps, hold after the switches 150 ps, before them 690 ps at ff_hot); the pole's choice and its runs in the design notes |
| W7 | a long whole-circuit sine at ss_cold stopped with 'timestep too small' | every whole-circuit run to its end; `make sine` at three corners | open: the stiff event is found, not yet mended. In a scratch copy of the crosstalk bench at reltol=1e-3 at ff_hot, saving every node from 917 ns, channel 1's latch regenerated with a time constant of about 20 ps; the step grew to about 1.5 of it, where Gear's system for the cross-coupled pair is singular, the Newton step gave NaN, and every retry started from that iterate (the PSP models through OSDI limit no voltage) down to the minimum step. track0, which every stop names, is only the first free node. The crosstalk bench stays at reltol=1e-4; windows of 1e-4 around each comparator clock ran through at every corner in 15 to 16 CPU minutes but moved the row's figure by up to 0.024 LSB (design notes); `make sine` is the next work |
