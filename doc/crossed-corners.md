# Crossed corners

The locked configuration judges the macro at tt, ss_cold and ff_hot, where process, supply and temperature
move together. Here each block's shortest bench runs once at corners that cross them: the skewed processes sf
and fs at both ends of temperature and supply, slow process hot and fast process cold, and the resistors and
capacitors against the transistors (slow transistors with bcs passives, fast transistors with wcs passives).
These corners stay out of CI. They live in their own configuration, `runs/crossed.toml`, and run with

    make crossed OUT=build/signoff/macro-crossed JOBS=4

which is `signoff run runs/crossed.toml --out build/signoff/macro-crossed -j 4`. The run took 36 CPU minutes
(9 minutes on 4 cores). All figures are from the schematic with estimated wire loads and no mismatch.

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
| bias | bias, `settle_ns` | at most 500 ns | 65.9 ns | ss_hot_low | 57.0 ns | met |
| comparator | comparator, `delay_ns` (0.8 mV) | at most 6 ns | 0.913 ns | ss_cold_rc_bcs | 0.290 ns | met |
| comparator | comparator, `wrong_decisions` | 0 | 0 | every corner | 0 | met |
| cdac | dac, `weight_error_lsb` | at most 0.5 LSB | 0.0023 LSB | sf_hot_low | 0.0001 LSB | met |
| cdac | dac, `settle_ns` (to 0.25 LSB) | at most 6 ns | 4.71 ns | fs_cold_low | 1.51 ns | met |
| sampler | dac, `sample_error_lsb` | at most 1 LSB | 0.354 LSB | sf_cold_high | 0.006 LSB | met |
| clkbuf, clkgate, sampler | skew, `skew_ps` (no mismatch) | within 20 ps | -4.68 ps | ss_hot_low | 0.01 ps | met |

Figures at each corner:

| corner | bias settle (ns) | comparator delay (ns) | DAC weight error (LSB) | DAC settle (ns) | sampled level error (LSB) | skew (ps) |
|---|---|---|---|---|---|---|
| sf_cold_low | 63.1 | 0.633 | 0.0000 | 3.92 | 0.171 | 0.01 |
| sf_cold_high | 57.8 | 0.354 | 0.0000 | 1.79 | 0.354 | -0.02 |
| sf_hot_low | 64.3 | 0.617 | 0.0023 | 1.51 | 0.192 | -0.03 |
| sf_hot_high | 59.2 | 0.379 | 0.0000 | 2.90 | 0.017 | 0.03 |
| fs_cold_low | 62.7 | 0.622 | 0.0000 | 4.71 | 0.188 | 0.03 |
| fs_cold_high | 57.1 | 0.348 | 0.0000 | 2.60 | 0.332 | 0.02 |
| fs_hot_low | 64.5 | 0.609 | 0.0000 | 2.05 | 0.006 | 0.04 |
| fs_hot_high | 58.6 | 0.374 | 0.0000 | 2.15 | 0.107 | -0.04 |
| ss_hot_low | 65.9 | 0.788 | 0.0000 | 2.33 | 0.162 | -4.68 |
| ff_cold_high | 57.0 | 0.290 | 0.0000 | 3.80 | 0.294 | -0.04 |
| ss_cold_rc_bcs | 61.0 | 0.913 | 0.0000 | 3.94 | 0.300 | -0.17 |
| ff_hot_rc_wcs | 61.1 | 0.318 | 0.0000 | 2.23 | 0.165 | -0.05 |

No block stopped working and no row was missed at a crossed corner, so no case was added to the locked
configuration. The slowest DAC settling (4.71 ns at fs_cold_low) is closest to its 6 ns budget: there the
PMOS switches to VREFP are slow and cold at 1.08 V. The -4.68 ps systematic skew at ss_hot_low is the only
corner where the two sampling edges differ by more than 0.2 ps without mismatch; the skew row at ss_cold with
mismatch is the binding one.

## Whole circuit outside CI

Two whole-circuit runs use `runs/outside.toml`:

| run | command | corner | result | CPU minutes |
|---|---|---|---|---|
| PD pulse in mid-conversion, second release | `make pd-pulse` | ss_cold | 9 words, each equal to its ideal code; first words after the second release 0 LSB from their repeats | 29.8 |
| controller output delay 0, 0.1, 0.2, 0.3 ns | `make delay-sweep` | tt | both victims right at every delay; victim top-plate move 0.28 mV on the other channel's frame edge | 53.1 for four |
