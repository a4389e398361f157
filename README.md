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
| VREFP, VREFN | input | 0.8 V and 0.4 V references; VREFP also holds the top plates while tracking |
| VCM | input | 0.6 V for the input driver's common mode; no switch inside the macro touches it |
| CLK | input | 60 MHz; may keep running in power-down |
| PD | input | 1 puts the macro to sleep; it must be 1 while VDD ramps, since it is the controller's only reset |
| DOUT[8:0] | output | offset-binary word, first decision in bit 8 |
| DVALID, DCH | output | one-cycle strobe every 6 cycles, and the channel the word came from |
| READY | output | rises when channel 0's first frame starts, 60 cycles after PD falls |

Each channel samples on the falling clock edge 2.5 cycles into its frame and makes nine decisions on the rising
edges 3 to 11; its word leaves on edge 12 with DVALID. Channel 1 runs six cycles behind channel 0.

## Results

Figures come from the schematic with estimated wire loads; nothing is drawn yet, and no figure is from the
model. They are the figures of `.ci/run` on a clean clone of commit 29b230a with an empty HOME (2026-12-19),
except power: that run's power deck stopped on a control-language error (fixed since), and the power
figure is from `signoff sim signoff/twinsar.toml power --corner tt` on the fixed deck. Only SIGNOFF PASS signs a configuration off, and this one is open: the
rows and parts not built yet stand in signoff/pending.

| row | limit | tt | ss_cold | ff_hot | state |
|---|---|---|---|---|---|
| sndr (model) | at least 50 dB | | | | not built: the model and its fits |
| thd_sampled | at most -60 dBc | -83.6 | -76.9 | -81.7 | met |
| comp_delay | at most 6 ns | 0.45 | 0.90 | 0.32 | met |
| comp_offset, sigma of 30 samples at tt | at most 4 mV | 2.16 | | | met |
| wake_error | at most 2 LSB | 0 | 0 | 0 | met |
| power, at tt | at most 0.9 mW | 0.123 | | | met (VDD 0.113, VREFP 0.007, VREFN 0.003 mW) |
| pd_current, at ff_hot | at most 10 uA | | | 1.90 | met |
| function_tt and function | at most 2 LSB | 0 | 0 | 0 | met, 16 words each |
| bias_startup | at most 500 ns | 60.4 | 67.5 | 54.9 | met |
| model_match | at most 1 LSB | | | | not built: the model |
| logic_bench, logic_reset, flow rows | | | | | not built: the controller's bench, reset test and flow |
| preamp_noise (stretch, an estimate from .noise) | at most 0.3 mV | 0.181 | 0.156 | 0.203 | met |
| offset_spur (stretch, model) | at most -70 dBFS | | | | not built |

The project's own rows, from the same run: every run gave its 16 words (words), samp never rose during the
decisions (samp_in_decisions), the comparator made no decision of the wrong sign (comp_polarity), hold rose
380 to 760 ps after the input switches were off and fell 380 to 415 ps before they turned on, measured at the
DAC's rail-switch gates (hold_after_switches, hold_before_switches), and the input switches opened 670 to
1060 ps after the top-plate switch (top_plate_first, at least 150 ps).

Budget items of the SNDR row measured so far, referred to the input (the model that sums them is not built):

| item | measured | run |
|---|---|---|
| quantization | 0.451 mV rms | LSB / sqrt(12) |
| comparator noise | 0.237 mV rms | preamp_noise at ff_hot, an estimate from .noise, divided by the sampler bench's a |
| sampler distortion | 0.036 mV rms (-76.9 dBc at ss_cold) | sampler bench, worst corner |
| kT/C | 0.091 mV rms | 1.2 pF a side at 85 C, computed |
| top-plate attenuation a | 0.856 to 0.895 | sampler bench gain_a; the parasitic misses its 0.15 pF budget |

The whole staircase run at tt, as words against their sampled inputs (doc/top_staircase_tt.png, drawn by
`python3 -m twinsar.plot_top` from the words.txt of that run):

![staircase](doc/top_staircase_tt.png)

CI time: that `.ci/run` took 2164 s on 8 cores (2068 s on a clean clone of commit 9e4a53a, whose verdict was SIGNOFF OPEN), over the 30 minutes planned, because each whole-circuit bench
takes 20 to 26 CPU minutes; signoff/pending keeps the miss.

## Running it

`signoff`, the project's sign-off command, must be on the PATH; the project needs it and does not ship it.
Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in signoff/pending, which lists what is not met or not built yet.

| command | what it does |
|---|---|
| `make top` | builds the co-simulated controller and runs the whole circuit at typical (16 stepped conversions) |
| `make check` | runs the Python tests, then `signoff run` on every configuration in signoff/, then prints signoff/pending |

`.ci/run` installs the Python packages (pytest, numpy) and calls `make check`. It expects ngspice 45
with vlnggen, Verilator, the IHP SG13G2 kit under $PDK_ROOT and `signoff` as installed on the project's machines.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one leaf cell a file (sampler, cdac, comparator, bias, clkgate, clkbuf) and the levels above (channel, twinsar_core) |
| rtl/ | the controller and its co-simulation wrapper |
| benches/ | ngspice decks, one a row, their includes and post scripts |
| twinsar/ | Python measurement code: FFT metrics, word decoding |
| signoff/ | the sign-off configuration, the locked limits copy and the pending list |
| doc/ | design review record, review status, design notes, plots |
| tests/ | pytest cases; tests/cases holds the inputs the project wrote |
