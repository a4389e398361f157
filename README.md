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
| VINP, VINN | input | differential input, each side 0.4 to 0.8 V, common mode 0.6 V +- 25 mV |
| VREFP, VREFN | input | 0.8 V and 0.4 V references; VREFP also holds the top plates while tracking. Apply them with VDD or after it, never more than 0.3 V above VDD, or the p+ sources on VREFP forward-bias their n-wells |
| VCM | input | 0.6 V for the input driver's common mode; no switch inside the macro touches it |
| CLK | input | 60 MHz; may keep running in power-down |
| PD | input | 1 puts the macro to sleep; it must be 1 while VDD ramps, since it is the controller's only reset |
| DOUT[8:0] | output | offset-binary word, first decision in bit 8 |
| DVALID, DCH | output | one-cycle strobe every 6 cycles, and the channel the word came from |
| READY | output | rises when channel 0's first frame starts, 60 cycles after PD falls |

Each channel samples on the falling clock edge 2.5 cycles into its frame and makes nine decisions on the rising
edges 3 to 11; its word leaves on edge 12 with DVALID. Channel 1 runs six cycles behind channel 0.

## Results

The sampler and the comparator are drawn (doc/sampler_layout.png, doc/comparator_layout.png, each from
`make layout-plots`), and every bench simulates their extracted netlists, capacitance only. The cdac, bias,
clkgate and clkbuf are still simulated from the schematic with estimated wire loads. Only the sndr and
offset_spur rows are from the real-number model. The figures are those of `.ci/run` on a clean clone of commit f5176f5 with an empty HOME (2026-12-20),
which ended SIGNOFF PASS for sampler.toml and comparator.toml and SIGNOFF OPEN for twinsar.toml. Only SIGNOFF
PASS signs a configuration off: the rows and parts of twinsar.toml not built yet stand in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | from | state |
|---|---|---|---|---|---|---|
| sndr (model) | at least 50 dB | 53.90 to 54.10 | 54.02 to 54.18 | 53.56 to 53.61 | model bench, 3 mismatch samples a corner | met (not yet from a CI run) |
| thd_sampled | at most -60 dBc | -84.1 | -78.7 | -84.2 | extracted sampler and comparator | met |
| comp_delay | at most 6 ns | 0.47 | 0.94 | 0.33 | extracted comparator | met, also in comparator.toml |
| comp_offset, sigma of 30 samples at tt | at most 4 mV | 2.22 | | | extracted comparator | met |
| wake_error | at most 2 LSB | 0 | 1 | 0 | top bench, drawn cells extracted | met |
| power, at tt | at most 0.9 mW | 0.131 | | | top bench | met (VDD 0.124, VREFP 0.005, VREFN 0.002 mW) |
| pd_current, at ff_hot | at most 10 uA | | | 1.91 | pd bench | met |
| function_tt and function | at most 2 LSB | 0 | 1 | 0 | top bench | met, 16 words each |
| bias_startup | at most 500 ns | 61.7 | 69.0 | 56.0 | bias bench, schematic | met |
| model_match | at most 1 LSB | 0 | | | top post, by hand on a copy of the tt top run | met (not yet from a CI run) |
| logic_bench | no failure | 0 | | | logic bench (Icarus, model with an ideal converter's parameters) | met: 1,753 words over 193 wakes |
| logic_reset | no unknown output | 0 | | | reset test (Icarus, registers starting unknown) | met |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 1.057, 0.087 | | | stock OpenROAD flow, worst of its slow and fast corners, 5 % derate | met |
| flow_violations | none | 0 | | | the same flow: routing DRC and antenna | met |
| preamp_noise (stretch, an estimate from .noise) | at most 0.3 mV | 0.170 | 0.147 | 0.189 | extracted comparator | met |
| offset_spur (stretch, model) | at most -70 dBFS | -89.4 | -82.9 | -85.4 | model bench, after equalization, worst of 3 samples | met (not yet from a CI run) |

The sndr and offset_spur figures are not from that CI run: they are the nine runs of `signoff sim
signoff/twinsar.toml model -j 2` on the model's branch (2026-12-20), three mismatch samples at each corner.
Each run fits the model at its corner and sample from short runs of the circuit (the sampler and comparator
extracted), then runs 8192 words of the -1 dBFS sine through the model and the real controller in Icarus;
the equalizer reads its offsets and gains from the first 4096 words and the FFT measures the second 4096. THD
reads -72.3 to -80.9 dBc. Before equalization the SNDR is 37.1 to 53.9 dB and the fs/2 spur -38.2 to -67.7
dBFS, set by the comparators' offsets. The planted fault cdac_bit2_unit (one half-unit where bit 2's
group of four belongs) moves sndr to 46.1 and 46.4 dB at tt on samples 1 and 2 (53.9 and 54.1 dB clean), with every up2 step read
1.5 LSB short by the fit: a scratch copy with the patch applied, `signoff sim ... model --corner tt --samples 2`.
On the typical whole-circuit run the model, fitted there, gives all 16 words of the transistors
(model_diff_lsb = 0): the top post run by hand on that run's folder, copied.

The measured record of the model at tt, sample 1, after equalization (doc/model_spectrum_tt.png, drawn by
`python3 -m twinsar.plot_model` from the model_words.txt of that nine-run `signoff sim`):

![model spectrum](doc/model_spectrum_tt.png)

At ss_cold the first word after power-down release came out one code high (432 for an input 0.5 LSB below the
431/432 transition at bit 4), and the same level converted 1.4 us later gave 431: both rows hold at 1 LSB
against their 2 LSB limits. Every other word of the three runs equals its ideal code.

The logic rows are from `signoff sim signoff/twinsar.toml logic` on commit 95e8c2e and the flow rows from
`signoff sim signoff/twinsar.toml flow` on commit 8f35ba1 (the flow's files are the same in both), not from the CI run. The logic bench drives the real-number model, with an ideal converter's
parameters, through every code, eight levels at and beyond full scale and beside zero, and 192 power-down pulses raised at each
of the 12 frame positions and released at 16 clock phases. The routed controller (doc/ctrl_layout.png, from
`make flow-plot`) is 170 x 170 um with its power rings, 9,322 um2 of cells at 52 % utilization. The same flow
estimates its power at 0.450 mW at the typical corner with the tool's default activity, 72 % of it inside the
flip-flops: this is reported apart from the analog power row.

The project's own rows, from the same run:

| row | limit | worst | where |
|---|---|---|---|
| words, samp_in_decisions | 16 words, no samp glitch | 16, 0 | every corner |
| comp_polarity (decisions at held top-plate CM 0.78 to 0.91 V) | no wrong decision | 0 | every corner |
| hold_after_switches, hold_before_switches | at least 0 ps | 656, 920 ps | ff_hot |
| top_plate_first | at least 150 ps | 830 ps | ff_hot (also 731 ps in sampler.toml's own timing bench) |
| dac_weights | at most 0.5 LSB | 0.004 LSB | ss_cold |
| dac_settling | at most 6 ns | 5.03 ns | ss_cold |
| skew, 3 sigma about the mean of 30 samples at ss_cold | within 20 ps | -18.9 ps (sigma 5.9 ps) | ss_cold |
| power_converting | 14 words in the power window | 14 | tt |

The top plates sit at 0.810 to 0.884 V during decisions (top bench, every corner), inside the 0.78 to 0.91 V
that the comparator bench covers. Each block's shortest bench also ran at twelve crossed corners outside CI
(doc/crossed-corners.md).

Budget items of the SNDR row, referred to the input; the model bench prints its own at each corner and sample
(comparator noise 0.158 to 0.227 mV and kT/C 0.076 to 0.105 mV, both estimates, over the runs above):

| item | measured | run |
|---|---|---|
| quantization | 0.451 mV rms | LSB / sqrt(12) |
| comparator noise | 0.224 mV rms | preamp_noise at ff_hot, the worst corner (0.189 mV), an estimate from .noise, divided by the sampler bench's a there (0.844) |
| sampler distortion | 0.029 mV rms (-78.7 dBc at ss_cold) | sampler bench, worst corner |
| kT/C | 0.091 mV rms | 1.2 pF a side at 85 C, computed |
| top-plate attenuation a | 0.844 to 0.884 | sampler bench gain_a; the parasitic, about 189 fF a side at tt, misses its 0.15 pF budget |

The whole staircase at tt, as words against their sampled inputs (doc/top_staircase_tt.png, drawn by
`python3 -m twinsar.plot_top` from the words.txt of a top run at tt on the schematic before the cells were
drawn; its words equal those of the CI run):

![staircase](doc/top_staircase_tt.png)

## Benches

CPU minutes are those of each run in the CI run on a clean clone of commit 4f31dd6 (one thread a run; 8 cores),
whose figures equal those above but for the dac bench, whose clock start changed after it.

| bench | rows | runs | CPU minutes a run |
|---|---|---|---|
| top | function_tt, function, wake_error, power, words, samp_in_decisions, power_converting | 3 | 37.0, 40.6, 30.6 (tt, ss_cold, ff_hot) |
| sampler | thd_sampled, hold_after_switches, hold_before_switches, top_plate_first | 3 | 7.5 to 8.1 |
| skew | skew | 30 at ss_cold | 0.8 to 1.5 (36.4 in all) |
| comp_offset | comp_offset | 30 at tt | 0.3 to 0.4 (11.1 in all) |
| dac | dac_weights, dac_settling | 3, and 3 for the planted fault | 3.6 to 4.1 |
| pd | pd_current | 1 | 7.5 |
| comparator | comp_delay, comp_polarity | 3, and 3 in comparator.toml | 1.0 to 1.1 |
| sampler_timing (sampler.toml) | top_plate_first and the two gaps, drawn sampler alone | 3 | 0.4 to 0.5 |
| bias | bias_startup | 3 | 0.3 |
| preamp_noise | preamp_noise | 3 | under 0.1 |
| logic | logic_bench, logic_reset | 1 | under 0.1 (signoff sim on commit 95e8c2e, not CI) |
| flow | flow_setup_slack, flow_hold_slack, flow_violations | 1 | 2.0 (signoff sim on commit 8f35ba1, not CI) |
| model (its own signoff sim run, not CI) | sndr, offset_spur | 9, and 9 for the planted fault | about 2.2 (19.7 for the nine), of which the fits 1.8 to 2.4 |

CI time: the `.ci/run` of commit f5176f5 took 3050 s on 8 cores and 220 CPU minutes (commit 4f31dd6: 2957 s and
217 minutes), over the 30 minutes and 150 CPU minutes planned. On a 2-core machine that is about 110 minutes of
wall time, close to the 120 minutes that CI has. The three top runs alone take 108 CPU minutes and set the wall time; the attempts to shorten them are in
the design notes, and signoff/pending keeps the miss.

## Running it

`signoff`, the project's sign-off command, must be on the PATH; the project needs it and does not ship it.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, which lists what is not met or not built yet.

| command | what it does |
|---|---|
| `make top` | builds the co-simulated controller and runs the whole circuit at typical (wake-up, 16 stepped conversions, power) |
| `make layout` | draws the sampler and the comparator into build/gds/ with the kit's PCells |
| `make check` | runs the Python tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |
| `make model` | fits and runs the real-number model at typical, two mismatch samples (sndr and offset_spur) |
| `make crossed` | runs each block's shortest bench at the crossed corners (outside CI; doc/crossed-corners.md) |
| `make logic` | the controller's reset test and its logic bench around the model, in Icarus |
| `make flow` | the stock OpenROAD flow on the controller into build/flow/, then its slack, violations and power |
| `make pd-pulse`, `make delay-sweep` | whole-circuit runs outside CI: a PD pulse in mid-conversion at ss_cold, and the controller's output delay swept at tt |

`.ci/run` installs the Python packages (pytest, numpy) and calls `make check`, then prints its wall and CPU
time. It expects ngspice 45 with vlnggen, Verilator, Icarus Verilog (the model), KLayout's Python module, the IHP SG13G2 kit under
$PDK_ROOT and `signoff` as installed on the project's machines.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one leaf cell a file (sampler, cdac, comparator, bias, clkgate, clkbuf) and the levels above (channel, twinsar_core) |
| layout/ | the klayout.db scripts that draw the sampler and the comparator, and the plot script |
| rtl/ | the controller and its co-simulation wrapper |
| flow/ | the controller's flow script, its ORFS configuration, SDC and report script |
| benches/ | ngspice decks, one a row, their includes and post scripts |
| twinsar/ | Python measurement code: FFT metrics, word decoding, the staircase levels, DAC weights |
| runs/ | configurations of the runs outside CI (crossed corners, PD pulse, delay sweep) |
| signoff/ | the sign-off configurations (twinsar, and the drawn sampler and comparator), the locked limits copies and the pending list |
| doc/ | design review record, review status, design notes, plots |
| tests/ | pytest cases; tests/cases holds the inputs the project wrote, tests/faults the planted faults |
