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

## Results

RESULTS_TABLE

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
| doc/, docs/ | design review, review status, design notes |
| tests/ | pytest cases; tests/cases holds the inputs the project wrote |
