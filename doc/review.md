# Review status

The plan's design review and its second round are recorded, case by case, in the design review of the plan. This table gives each finding's state today and the run that shows it. Figures are from the schematic with estimated wire loads, from `.ci/run` on a clean clone of commit
29b230a unless the row names another run.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | samp must not follow the clock during the decisions | top bench: 16 correct words and `samp_glitches = 0` (row samp_in_decisions) | closed: 16 correct words and no samp glitch at tt, ss_cold and ff_hot (top bench in `.ci/run` on commit 29b230a) |
| R2 | plain TGs fail at ss_cold | sampler bench at every corner (thd_sampled); Ron(vin) sweep at ss_cold in the design notes | closed: sampler bench THD -83.6, -76.9 and -81.7 dBc at tt, ss_cold and ff_hot (same run); Ron 182 to 197 ohm over 0.4 to 0.8 V at ss_cold |
| R3 | no switch passes 0.6 V at ss_cold | top bench at every corner (function) | closed: 0 LSB at every corner (function, same run) |
| R4 | clock gating in power-down | pd bench with CLK running (pd_current, `clk_int_mv`); wake bench | closed: 1.90 uA at ff_hot with CLK running, clk_int stays below 0.2 mV (pd bench) |
| R5 | hold has one owner, break-before-make both ways | sampler bench: rows hold_after_switches, hold_before_switches, top_plate_first | closed: gaps 380 to 760 ps at the three corners, measured at the input switches' gates and the DAC's rail-switch gates (sampler bench) |
| R6 | bias start-up against the power-down clamp | bias bench: settle from VDD final and from PD falling, every corner; pd bench at ff_hot | closed: 54.9 to 67.5 ns from both events (bias bench, every corner); power-down current as R4 |
| R7 | latch input common mode at ss_cold | comparator bench at top-plate CM 0.78 and 0.80 V; comp_offset | closed: 0.90 ns at ss_cold, latch input CM 0.845 V; offset sigma 2.16 mV over 30 samples at tt. The tail Vdsat budget line (80 mV) is missed at 90 mV, listed in signoff/pending |
| R8 | reset and wake-up | every whole-circuit bench starts with PD high; wake bench | closed for the benches: each starts with PD high; wake bench 0 LSB at tt. The logic bench and reset test are not built yet |
| R9 | SNDR budget | sndr (model) and preamp_noise; the measured budget items are in the README | open: the model is not built; measured items are in the README's budget table |
| R10 | CI time | `.ci/run` prints its wall time | open: CI prints its wall time; the whole-circuit benches take 20 to 26 CPU minutes each, so CI is over the 30 minutes planned |
| S1 | two bottom-plate nets a bit | 18 nets and TGs a side in sampler and cdac; top bench (function_tt) | fixed: 18 bottom-plate nets and TGs a side; 16 correct words at tt (function_tt) |
| S2 | noise missing from the model fit | sndr (model) | not built yet: the rule is listed in signoff/pending (review_s2_model_noise) for the sndr command |
| S3 | THD read from raw top plates measures the preamp | sampler bench applies each sample's code; a raw-reading run kept as a note | fixed: the sampler bench applies each code; a raw reading at tt gave -72.1 against -83.6 dBc (design notes) |
