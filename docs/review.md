# Review status

The plan's design review and its second round are recorded, case by case, in the design review of the plan
(doc/design_review.rst). This table gives each finding's state today and the run that shows it. Runs are
`signoff sim signoff/twinsar.toml BENCH --corner C` on the schematic with estimated wire loads, unless the
row says otherwise.

| id | finding | shown by | status |
|---|---|---|---|
| R1 | samp must not follow the clock during the decisions | top bench: 16 correct words and `samp_glitches = 0` (row samp_in_decisions) | R1_STATUS |
| R2 | plain TGs fail at ss_cold | sampler bench at every corner (thd_sampled); Ron(vin) sweep at ss_cold in the design notes | R2_STATUS |
| R3 | no switch passes 0.6 V at ss_cold | top bench at every corner (function) | R3_STATUS |
| R4 | clock gating in power-down | pd bench with CLK running (pd_current, `clk_int_mv`); wake bench | R4_STATUS |
| R5 | hold has one owner, break-before-make both ways | sampler bench: rows hold_after_switches, hold_before_switches, top_plate_first | R5_STATUS |
| R6 | bias start-up against the power-down clamp | bias bench: settle from VDD final and from PD falling, every corner; pd bench at ff_hot | R6_STATUS |
| R7 | latch input common mode at ss_cold | comparator bench at top-plate CM 0.78 and 0.80 V; comp_offset | R7_STATUS |
| R8 | reset and wake-up | every whole-circuit bench starts with PD high; wake bench | R8_STATUS |
| R9 | SNDR budget | sndr (model) and preamp_noise; the measured budget items are in the README | R9_STATUS |
| R10 | CI time | `.ci/run` prints its wall time | R10_STATUS |
| S1 | two bottom-plate nets a bit | 18 nets and TGs a side in sampler and cdac; top bench (function_tt) | S1_STATUS |
| S2 | noise missing from the model fit | sndr (model) | S2_STATUS |
| S3 | THD read from raw top plates measures the preamp | sampler bench applies each sample's code; a raw-reading run kept as a note | S3_STATUS |
