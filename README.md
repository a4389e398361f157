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

The sampler and the comparator are drawn (doc/sampler_layout.png, doc/comparator_layout.png), and every bench
simulates their extracted netlists, capacitance only. The cdac, bias, clkgate and clkbuf are simulated from the
schematic with estimated wire loads. The model's rows come from the real-number model, fitted at the same corner
and mismatch sample from short runs of those same netlists. The table below gives the figures of `.ci/run` on a
clean clone of the landed commit e93eb34 with an empty HOME (2026-12-20), which ended SIGNOFF PASS for all three
configurations (twinsar.toml, sampler.toml and comparator.toml). The work after it (the wake frames, the moving
input in the top bench, the crosstalk bench and the faults aimed at single runs) has no clean-clone CI figure
yet: its own runs are listed after the table, each with the run that made it. Only SIGNOFF PASS signs a
configuration off. signoff/pending lists what is still open, including the crosstalk row, which is unmet.
doc/datasheet.md gives the same figures as a datasheet.

| row | limit | tt | ss_cold | ff_hot | from | state |
|---|---|---|---|---|---|---|
| sndr, worst of 3 mismatch samples | at least 50 dB | 53.90 | 54.02 | 53.56 | model | met |
| thd_sampled | at most -60 dBc | -84.1 | -78.7 | -84.2 | extracted sampler and comparator | met |
| comp_delay | at most 6 ns | 0.47 | 0.94 | 0.33 | extracted comparator | met, also in comparator.toml |
| comp_offset, sigma of 30 samples | at most 4 mV | 2.22 | | | extracted comparator | met |
| wake_error | at most 2 LSB | 0 | 1 | 0 | whole circuit | met |
| power | at most 0.9 mW | 0.131 | | | whole circuit | met (VDD 0.124, VREFP 0.005, VREFN 0.002 mW) |
| pd_current | at most 10 uA | | | 1.91 | pd bench, macro | met |
| function_tt and function | at most 2 LSB | 0 | 1 | 0 | whole circuit, 16 words | met, 16 words each |
| bias_startup | at most 500 ns | 61.7 | 69.0 | 56.0 | bias bench, schematic | met |
| model_match (tt), model_match_corners | at most 1 LSB | 0 | 1 | 0 | model against the whole circuit | met |
| logic_bench | no failure | 0 | | | Icarus, model with an ideal converter's parameters | met: 1,753 words over 193 wakes |
| logic_reset | no unknown output | 0 | | | Icarus, registers starting unknown | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 1.057, 0.087 | | | stock OpenROAD flow, worst of slow and fast corners, 5 % derate | met |
| flow_violations | none | 0 | | | the same flow: routing DRC and antennas | met |
| preamp_noise (stretch, an estimate from .noise) | at most 0.3 mV | 0.170 | 0.147 | 0.189 | extracted comparator | met |
| offset_spur (stretch), worst of 3 samples | at most -70 dBFS | -89.4 | -82.9 | -85.4 | model, after equalization | met |

The model bench fits the model at its corner and sample, then runs 8192 words of a -1 dBFS sine at
2005/4096 x 10 MHz through the model and the real controller in Icarus. The equalizer reads each channel's
offset and gain on the first 4096 words and corrects the second 4096, which the FFT measures (an equalizer read
on the record it corrects would cancel the fs/2 spur exactly). Before equalization the SNDR is 37.1 to 53.9 dB
and the fs/2 spur -38.2 to -67.7 dBFS, set by the comparators' offsets (-4.0 to 4.1 mV at the input). The
comparator noise (0.16 to 0.23 mV) and kT/C (0.075 to 0.105 mV) at the input are estimates, from .noise and
from the array's capacitance. The model's equalized spectrum at ff_hot, the worst corner, is in the datasheet.

The top bench's post fits the model at its own corner, runs it on the 16 words' sampled inputs with their slopes
and its noise terms at zero (the transient has none), and prints the worst code difference. Each level lies on a
piece of the specification's sine at its sampling instant (2.96 to 10.96 V/us, the sign alternating), and that
instant is the top-plate switch's gate edge less the channel's tracking lag, read from bit 7's bottom plates.

Each channel now converts one frame that is never read after PD falls, because the top plates float through
power-down and a first track that recharged them disturbed the other channel's decision (432 for 431 at ss_cold
in the landed macro). The review's finding on a sine at ss_cold is not repaired: channel 0's hold, 3.5 ns after
its sampling edge, pulls VREFP down by 54 mV through its 50 ohm while channel 1's DAC settles for its bit-2
decision, and the comparator's preamplifier, a 2 ns pole at ss_cold, still remembers it at the decision 4.8 ns
later. The crosstalk bench reads -1.96 LSB there, against 0.25 for its row, which stands in signoff/pending. A
comparator clock 5 ns later cured it in that bench (0.14 LSB) but made the whole-circuit runs stop or crawl, so
it was not kept; the design notes hold the probes and the three attempts.

The logic bench drives the model, with an ideal converter's parameters, through every code, eight levels at
and beyond full scale and beside zero, and 192 power-down pulses raised at each of the 12 frame positions and
released at 16 clock phases. The routed controller (doc/ctrl_layout.png, from `make flow-plot`) is 170 x 170 um
with its power rings, 9,322 um2 of cells at 52 % utilization. The flow estimates its power at 0.450 mW at the
typical corner with the tool's default activity, 72 % of it in the flip-flops. This is reported apart from the
analog power row, which counts VDD and the references.

The project's own rows, from the same run:

| row | limit | worst | where |
|---|---|---|---|
| words, samp_in_decisions | 16 words, no samp glitch | 16, 0 | every corner |
| comp_polarity (decisions at held top-plate CM 0.78 to 0.91 V) | no wrong decision | 0 | every corner |
| hold_after_switches, hold_before_switches | at least 0 ps | 656, 920 ps | ff_hot |
| top_plate_first | at least 150 ps | 830 ps | ff_hot (also in sampler.toml's own timing bench) |
| dac_weights | at most 0.5 LSB | 0.004 LSB | ss_cold |
| dac_settling | at most 6 ns | 5.06 ns | ss_cold |
| skew, 3 sigma about the mean of 30 samples | within 20 ps | -18.9 ps (sigma 5.9 ps) | ss_cold |
| power_converting | 14 words in the power window | 14 | tt |

The top plates sit at 0.810 to 0.884 V during decisions (top bench, every corner), inside the 0.78 to 0.91 V that the
comparator bench covers. Each block's shortest bench also ran at twelve crossed corners outside CI
(doc/crossed-corners.md).

Runs of this work, each a `signoff sim` of one bench on the final circuit unless named otherwise:

| figure | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|
| crosstalk (row crosstalk, at most 0.25 LSB) | 0.094 | 1.958 | 0.153 | crosstalk bench, each corner |
| sndr_nominal (project row, at least 50 dB) | 53.99 | | | model bench at tt without mismatch |
| sndr, 3 mismatch samples | 53.83 to 54.08 | | | model bench at tt |
| top bench, moving input: words, code error, wake error, model difference (LSB) | 16, 1, 0, 1 | 16, 2, 0, 2 | 16, 1, 0, 1 | top bench at each corner, final deck (the deck before it, with the inputs ramping beside VDD, gave the same at tt and ff_hot and stopped at 151 ns at ss_cold) |

The four planted faults were each caught in that run: a missing Via1 in the comparator's layout (LVS in
comparator.toml), bit 3's capacitors wired to bit 2's net (dac_weights), one half-unit where bit 2's group of
four belongs in the cdac (sndr, through the model's fit), and a wake count that ends one edge late in the
controller (logic_bench). The cdac faults now aim at the project rows dac_weights_typical and sndr_nominal, which
run once, and the wake-count fault makes the frames start one edge late; in the clean-clone run of commit 8392205
(which failed on its top bench, see below) all three of twinsar.toml's faults and the comparator's layout fault
were caught.

## Benches

CPU minutes are those of each run in the same CI run (one thread a run, 8 cores).

| bench | rows | runs | minutes a run |
|---|---|---|---|
| top | function_tt, function, wake_error, power, model_match, model_match_corners, words, samp_in_decisions, power_converting | 3 | 28.5, 30.6, 24.2 (tt, ss_cold, ff_hot), each with its post's model fit of about 3 |
| model | sndr, offset_spur | 9, and 9 for the planted fault | 2.8 to 3.5 (the fits about 2.5 of it) |
| skew | skew | 30 at ss_cold | 0.6 to 1.3 (25.3 in all) |
| sampler | thd_sampled, hold_after_switches, hold_before_switches, top_plate_first | 3 | 4.8 to 5.2 |
| comp_offset | comp_offset | 30 at tt | 0.2 to 0.3 (8.1 in all) |
| dac | dac_weights, dac_settling | 3, and 3 for the planted fault | 1.2 to 1.5 |
| pd | pd_current | 1 | 2.1 |
| flow | flow_setup_slack, flow_hold_slack, flow_violations | 1 | 2.0 (eight threads) |
| comparator | comp_delay, comp_polarity | 3, and 3 in comparator.toml | 0.6 to 1.1 |
| sampler_timing (sampler.toml) | top_plate_first and the two gaps, drawn sampler alone | 3 | 0.5 to 0.6 |
| bias | bias_startup | 3 | 0.2 to 0.3 |
| preamp_noise, logic | preamp_noise; logic_bench, logic_reset | 3; 1 | under 0.1 |

A run's minutes are its wall time in that CI run, from its folder's file times; each simulation is one thread,
so they stand for its CPU time under CI's load. signoff runs the planted faults after the rows, 13 minutes
in that run, most of it the model's nine runs for cdac_bit2_unit.

CI time: the landed macro's `.ci/run` took 3001 s on 8 cores and 201 CPU minutes (12078 s, commit e93eb34). The
bar is now 160 CPU minutes, so that CI lands on a 2-core machine, and the specification's aim is 30 minutes; both
are missed and stand in signoff/pending. The planted cdac faults now aim at rows that run once, which saves about
26 CPU minutes, and the crosstalk bench adds three runs. The one clean-clone run of this work (commit 8392205, an
empty HOME, beside other simulations held at low priority) took 4494 s and 353 CPU minutes and failed: with a
comparator clock 5 ns after the clock edge, since reverted, its top bench timed out at tt and ff_hot and stopped at
ss_cold. No clean-clone figure of the final commit was taken in this work. The attempts to shorten the runs are in
the design notes.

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
