# Crossed corners

The locked configuration judges the macro at tt, ss_cold and ff_hot, where process, supply and temperature
move together. Here each block's shortest bench runs once at corners that cross them: the skewed processes sf
and fs at both ends of temperature and supply, slow process hot and fast process cold, and the resistors and
capacitors against the transistors (slow transistors with bcs passives, fast transistors with wcs passives).
These corners stay out of CI. They live in their own configuration, `runs/crossed.toml`, and run with

    make crossed OUT=build/signoff/macro-crossed JOBS=4

which is `signoff run runs/crossed.toml --out build/signoff/macro-crossed -j 4`. The figures below are from
`signoff run runs/crossed.toml --only spec -j 3` on commit 8bf136e, after the clock path was sized for channel
skew and the dac bench's clock was held low through its supply ramp (801 s on 3 cores). All
figures are from the schematic with estimated wire loads and no mismatch: this configuration lists no layout.

## Corners

| corner | process | VDD (V) | temperature (C) | resistors, capacitors |
|---|---|---|---|---|
| sf_cold_low, sf_cold_high | sf | 1.08, 1.32 | -40 | typical |
| sf_hot_low, sf_hot_high | sf | 1.08, 1.32 | 85 | typical |
| fs_cold_low, fs_cold_high | fs | 1.08, 1.32 | -40 | typical |
| fs_hot_low, fs_hot_high | fs | 1.08, 1.32 | 85 | typical |
| ss_hot_low | ss | 1.08 | 85 | typical |
| ff_cold_high | ff | 1.32 | -40 | typical |
| ss_cold_rc_bcs | ss | 1.08 | -40 | bcs |
| ff_hot_rc_wcs | ff | 1.32 | 85 | wcs |

## Results

Each bench is the one that the locked configuration runs, except the sampler: its own bench takes 7 CPU
minutes a corner, so the dac bench stands for it. That bench tracks a 64 LSB differential input through the
sampler and reads the held top plates through the array's own attenuation (`dac.sample_error_lsb`).

| block | bench, figure | limit | worst | where | best | verdict |
|---|---|---|---|---|---|---|
| bias | bias, `settle_ns` | at most 500 ns | 65.7 ns | ss_hot_low | 57.0 ns | met |
| comparator | comparator, `delay_ns` (0.8 mV) | at most 6 ns | 0.921 ns | ss_cold_rc_bcs | 0.294 ns | met |
| comparator | comparator, `wrong_decisions` | 0 | 0 | every corner | 0 | met |
| cdac | dac, `weight_error_lsb` | at most 0.5 LSB | 0.0026 LSB | sf_hot_low | 0.0001 LSB | met |
| cdac | dac, `settle_ns` (to 0.25 LSB) | at most 6 ns | 4.51 ns | fs_cold_low | 1.80 ns | met |
| sampler | dac, `sample_error_lsb` | at most 1 LSB | 0.368 LSB | sf_cold_high | 0.037 LSB | met |
| clkbuf, clkgate, sampler | skew, `skew_ps` (no mismatch) | within 20 ps | 1.31 ps | fs_cold_high | 0.00 ps | met |

Figures at each corner:

| corner | bias settle (ns) | comparator delay (ns) | DAC weight error (LSB) | DAC settle (ns) | sampled level error (LSB) | skew (ps) |
|---|---|---|---|---|---|---|
| sf_cold_low | 63.1 | 0.643 | 0.0002 | 3.22 | 0.118 | 0.05 |
| sf_cold_high | 57.7 | 0.359 | 0.0003 | 1.80 | 0.368 | -0.04 |
| sf_hot_low | 64.2 | 0.661 | 0.0026 | 2.37 | 0.286 | -0.03 |
| sf_hot_high | 59.1 | 0.390 | 0.0002 | 2.80 | 0.084 | 0.04 |
| fs_cold_low | 62.7 | 0.628 | 0.0001 | 4.51 | 0.185 | -0.04 |
| fs_cold_high | 57.1 | 0.352 | 0.0002 | 2.61 | 0.332 | 1.31 |
| fs_hot_low | 64.2 | 0.686 | 0.0005 | 2.08 | 0.037 | 0.00 |
| fs_hot_high | 58.6 | 0.384 | 0.0001 | 2.15 | 0.065 | 0.01 |
| ss_hot_low | 65.7 | 0.818 | 0.0001 | 2.34 | 0.179 | -0.96 |
| ff_cold_high | 57.0 | 0.294 | 0.0002 | 3.19 | 0.328 | -0.01 |
| ss_cold_rc_bcs | 61.0 | 0.921 | 0.0001 | 3.85 | 0.254 | 0.04 |
| ff_hot_rc_wcs | 60.9 | 0.331 | 0.0002 | 2.22 | 0.154 | -0.01 |

No block stopped working and no row was missed at a crossed corner, so no case was added to the locked
configuration. One run of the bench failed before the mend: with the clock running through the supply ramp, the
dac bench's clock gate let a 0.8 ns samp pulse out at fs_cold_high and ff_cold_high, and its post script refused
the record. In the macro the clock buffer holds clk_int low in power-down, so the bench now starts its clock on
rising edge 3, after the ramp. The slowest DAC settling (4.51 ns at fs_cold_low) is closest to its 6 ns budget:
there the PMOS switches to VREFP are slow and cold at 1.08 V.

## Whole circuit outside CI

Two whole-circuit runs use `runs/outside.toml`:

| run | command | corner | result | CPU minutes |
|---|---|---|---|---|
| PD pulse in mid-conversion, second release (before the clock path was resized) | `make pd-pulse` | ss_cold | 9 words, each equal to its ideal code; first words after the second release 0 LSB from their repeats | 29.8 |
| controller output delay 0, 0.1, 0.2, 0.3 ns (before the clock path was resized) | `make delay-sweep` | tt | both victims right at every delay; victim top-plate move 0.28 mV on the other channel's frame edge | 53.1 for four |
