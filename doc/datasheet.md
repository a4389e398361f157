# twinsar datasheet

twinsar is a two-channel, time-interleaved, 9-bit SAR ADC hard macro on IHP SG13G2, built from sg13_lv
devices only. It converts a 0.8 Vpp differential input at 10 MS/s aggregate from a 60 MHz clock, for the pixel
readout of a line-scan image sensor. Each channel converts in 12 clock cycles (5 MS/s), and the two channels run
six cycles apart, so a word leaves every six cycles with a channel tag. The macro has a power-down pin and
a defined wake-up of 60 cycles, so the sensor can put it to sleep between lines.

Each channel samples on the bottom plates of a split-half capacitor DAC. A PMOS switch holds the top plates at
VREFP while bootstrapped transmission gates track the input. The top-plate switch opens first, so the sampled
charge is fixed before the input switches' signal-dependent injection can reach it. A preamplifier with rppd
loads and a StrongARM latch decide on the held top plates, and one synthesised controller sequences both
channels. The two channels' offset and gain differ, so the host aligns them with the equalizer in
twinsar/equalize.py (mean and mean absolute value of each channel, to channel 0's).

We give every figure with its source: the real-number model (fitted from short transistor runs at the same
corner), transistors from the schematic, or the extracted layout of the drawn cells (the sampler and the
comparator, capacitance only). Unless a line names another run, figures are from `.ci/run` on a clean clone of
commit ffebed0 pinned to two cores, with an empty HOME (2026-12-21), which ended SIGNOFF PASS on every
configuration.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | analog supply, 1.08 to 1.32 V |
| VINP, VINN | input | differential input, each side 0.4 to 0.8 V, common mode 0.6 V +- 25 mV; never more than 0.3 V above VDD, also while VDD ramps, or the input switches' p+ sources forward-bias their n-wells |
| VREFP, VREFN | input | 0.8 V and 0.4 V references; VREFP also holds the top plates while tracking |
| VCM | input | 0.6 V for the input driver's common mode; no switch inside the macro touches it |
| CLK | input | 60 MHz; may keep running in power-down |
| PD | input | 1 puts the macro to sleep and resets the controller |
| DOUT[8:0] | output | offset-binary word, first decision in bit 8 |
| DVALID | output | one-cycle strobe with each word, every 6 cycles |
| DCH | output | channel of the word on DOUT (0 or 1) |
| READY | output | rises when channel 0's first read frame starts, 60 cycles after PD falls |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| junction temperature | -40 | 27 | 85 | C |
| VREFP | | 0.8 | | V |
| VREFN | | 0.4 | | V |
| input common mode | 0.575 | 0.6 | 0.625 | V |
| input, differential | -0.4 | | 0.4 | V |
| CLK frequency | | 60 | | MHz |

The benches drive the macro as a board would: the clock and the inputs through 50 ohm with 200 ps edges, each
reference through 50 ohm with no decoupling inside the macro, and VDD through 1 ohm.

**Supply order.** PD must be 1 while VDD ramps, because it is the controller's only reset. Apply VREFP and
VREFN with VDD or after it, never more than 0.3 V above VDD, or the p+ sources on VREFP forward-bias their
n-wells. The same holds for VINP and VINN, whose input switches have their p+ on the pins: an input driver
that comes up before VDD must hold the inputs within 0.3 V of it. The whole-circuit benches ramp VDD, both
references and the inputs' common mode together over 200 ns and release PD 100 ns later.

## Electrical characteristics

Min and max are over the three corners tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors at
their worst) and ff_hot (ff, 1.32 V, 85 C, at their best); typ is tt. The model's rows take three fixed-seed
mismatch samples at each corner, and their typ is the median of the three at tt.

| parameter | condition | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| resolution | | | 9 | | bit | design |
| sample rate, both channels together | CLK 60 MHz | | 10 | | MS/s | design |
| conversion, each channel | | | 12 | | cycles | design |
| SNDR after equalization | -1 dBFS at 2005/4096 x 10 MHz (4.895 MHz) | 53.29 | 53.62 | 54.04 | dB | model, 9 runs |
| ENOB after equalization | same | 8.56 | 8.62 | 8.69 | bit | model |
| SFDR after equalization | same | 72.7 | 76.4 | 76.7 | dB | model |
| THD | same | -79.9 | -75.6 | -70.2 | dBc | model |
| fs/2 offset spur after equalization | same | -101.8 | | -84.0 | dBFS | model |
| SNDR before equalization | same | 41.9 | | 50.5 | dB | model |
| sampled THD, one channel loaded by its cdac | 64 samples at 63/128 x 10 MHz | -83.4 | -83.3 | -77.5 | dBc | extracted sampler and comparator |
| top-plate gain a, Ctotal / (Ctotal + Cparasitic) | | 0.844 | 0.864 | 0.884 | | extracted sampler and comparator |
| comparator decision time, clock edge to SR output | 0.8 mV, held top-plate CM 0.78 to 0.91 V | 0.34 | 0.48 | 0.95 | ns | extracted comparator |
| comparator offset, sigma | 30 mismatch samples at tt | | 2.27 | | mV | extracted comparator |
| comparator offset at the macro input | 9 model fits | -4.1 | | 0.6 | mV | model fit, extracted comparator |
| preamplifier noise at its input, an estimate | .noise, latch in reset | 0.175 | 0.200 | 0.220 | mV rms | extracted comparator |
| DAC weight error | every up and dn control, against the array's full scale | | 0.0009 | 0.0023 | LSB | schematic cdac, extracted load |
| DAC settling to 0.25 LSB | slowest control | 2.21 | 3.29 | 5.11 | ns | schematic cdac, extracted load |
| channel skew | 30 mismatch samples at ss_cold | -12.9 (mean - 3 sigma) | -0.4 (mean) | 12.0 (mean + 3 sigma) | ps | extracted sampler, the clock path and its loads; under 0.12 ps of numerical error a sample |
| code error, 16 stepped conversions | whole circuit | 1 | 1 | 1 | LSB | whole circuit |
| first word after PD release, from its steady code | 60 cycles after PD falls | 0 | 0 | 0 | LSB | whole circuit |
| model against the whole circuit | the 16 stepped conversions | 1 | 1 | 1 | LSB | model and whole circuit |
| other channel's disturbance at a decision, additive part | crosstalk bench, both channels, 228.5 and 255.5 LSB | | 0.111 | 0.111 | LSB | whole circuit |
| analog power, VDD and references | converting, 10 MS/s | | 0.132 | | mW | whole circuit |
| controller power, an estimate | the tool's default activity | | 0.45 | | mW | routed controller |
| power-down supply current | CLK running | | | 2.02 | uA | macro, at ff_hot |
| bias settling to 1 % | from VDD final and from PD falling | 55.6 | 61.2 | 68.4 | ns | schematic |
| controller setup and hold slack | slow and fast Liberty corners, 5 % derate | 0.080 (hold) | | 0.925 (setup) | ns | routed controller |

**One channel beside the other.** Each channel decides while the other channel tracks, samples, holds and
moves its DAC, through the shared 50 ohm references. The sampler's hold rises 1.13 ns after its sampling edge at
ss_cold, and the comparator's preamplifier forgets that kick within the 7 ns before the other channel's next
decision: the additive disturbance is at most 0.111 LSB at any decision in the crosstalk bench, against 0.25 LSB.
Before that repair the same bench read 1.96 LSB at ss_cold, and a sine near Nyquist through the whole circuit
gave 49.6 dB against 55.3 dB for an ideal quantizer of its own samples, below the model's 54 dB. On the mended
circuit, outside CI, that sine lost 0.39 dB at tt and 0.34 dB at ff_hot against the ideal quantizer (55.51
against 55.91 dB, 54.75 against 55.09 dB); at ss_cold it stopped with 'timestep too small' at 3.17 us, so the
model's SNDR at ss_cold is not yet confirmed on the transistors (design notes). The power-down current is judged at ff_hot alone, where leakage is highest, and the analog power at
tt alone.
Each row is the one of the same name in the README's results table, with the same limit.

## Frame timing

Edges are counted in each channel's own frame; channel 1's frame starts six cycles after channel 0's.

| edge | event |
|---|---|
| rising 0 | the controller raises track |
| falling 0.5 | samp rises and tracking starts; the DAC returns to mid |
| rising 2 | the controller drops track |
| falling 2.5 | samp falls: the sampling instant. The top-plate switch opens, the input switches follow at least 150 ps later, then hold rises |
| rising 3 to 11 | nine comparator decisions |
| falling 3.5 to 10.5 | the controller reads each decision and moves the DAC, which settles in 6 ns |
| rising 12 | DOUT, DVALID and DCH change (the next frame's rising 0) |

DOUT changes only on the rising edge that raises DVALID and holds each word for six cycles. It is offset
binary: code 256 is the first code above zero differential input, and one LSB is 1.5625 mV.

## Power-down and wake-up

With PD at 1 the bias cell and its start-up branch are off, the clock gate at the pin parks the internal
clock low, the controller is held in reset with every DAC control at 0, and the sampler holds. Only leakage
flows, with CLK running or not. PD is asynchronous. Its release passes a two-flop synchronizer. Each channel
then converts one frame that is never read (channel 0 from the 48th rising edge after PD falls, channel 1 from
the 54th), because the top plates float through power-down and a first track that recharges them would disturb
the other channel's decisions. Channel 0's first read frame starts on the 60th rising edge after PD falls, when
READY rises. The first word leaves 12 cycles later, and words then follow every six cycles, alternating from channel 0. The bias settles within 1 %
in 69 ns, far inside the 1 us wait. Raising PD stops the conversion in progress at once; its word is
never strobed.

## SNDR budget

The budget refers every noise item to the input. The model adds the measured items at every sample and
decision, so its SNDR is the sum of all of them, the distortion and the DAC's step errors included.

| item | plan, mV rms | measured, mV rms | from |
|---|---|---|---|
| quantization | 0.451 | 0.451 | LSB / sqrt(12) |
| comparator noise | 0.315 | 0.184 to 0.268 | model bench, .noise estimate over a at each corner |
| sampler distortion | 0.25 (-60 dBc) | 0.034 (-77.5 dBc at ss_cold) | sampler bench on the extracted sampler |
| references, settling and capacitor mismatch | 0.20 and 0.10 | DAC step errors of 0.05 to 0.17 LSB | model fits, every up and dn step read near balance |
| kT/C | 0.09 | 0.076 to 0.105 | model bench, array capacitance over a, an estimate |
| skew | 0.08 (20 ps) | 0.023 (5.9 ps, worst model fit) | model fit; the skew bench's 3 sigma is 12.9 ps |
| all of them | 0.655 (51.7 dB) | 0.546 (53.29 dB) | model, ff_hot sample 1, the worst run |

The skew of a fit is one sample's, while the skew bench gives the spread over 30 samples. A skew of 20 ps would
add 0.078 mV rms, so the worst corner would still keep about 3 dB of margin.

## Plots

The model's equalized spectrum at the worst corner, from the CI run's model record (`python3 -m
twinsar.plot_model`):

![model spectrum](model_spectrum_worst.png)

The whole-circuit staircase at tt, on the drawn sampler and comparator, from the words.txt of the CI run's top run at tt
(`python3 -m twinsar.plot_top`):

![staircase](top_staircase_tt.png)

The drawn sampler and comparator (`make layout-plots`), and the routed controller (`make flow-plot`):

![sampler](sampler_layout.png)
![comparator](comparator_layout.png)
![controller](ctrl_layout.png)
