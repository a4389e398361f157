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
commit e93eb34 with an empty HOME (2026-12-20).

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
mismatch samples at each corner.

| parameter | condition | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| resolution | | | 9 | | bit | design |
| sample rate, both channels together | CLK 60 MHz | | 10 | | MS/s | design |
| conversion, each channel | | | 12 | | cycles | design |
| SNDR after equalization | -1 dBFS at 2005/4096 x 10 MHz (4.895 MHz) | 53.56 | 53.97 | 54.18 | dB | model, 9 runs |
| ENOB after equalization | same | 8.60 | 8.67 | 8.71 | bit | model |
| SFDR after equalization | same | 73.1 | 75.8 | 78.0 | dB | model |
| THD | same | -80.9 | -75.7 | -72.3 | dBc | model |
| fs/2 offset spur after equalization | same | -117.4 | | -82.9 | dBFS | model |
| SNDR before equalization | same | 37.1 | | 53.9 | dB | model |
| sampled THD, one channel loaded by its cdac | 64 samples at 63/128 x 10 MHz | -84.2 | -84.1 | -78.7 | dBc | extracted sampler and comparator |
| top-plate gain a, Ctotal / (Ctotal + Cparasitic) | | 0.844 | 0.864 | 0.884 | | extracted sampler and comparator |
| comparator decision time, clock edge to SR output | 0.8 mV, held top-plate CM 0.78 to 0.91 V | 0.33 | 0.47 | 0.94 | ns | extracted comparator |
| comparator offset, sigma | 30 mismatch samples at tt | | 2.22 | | mV | extracted comparator |
| comparator offset at the macro input | 9 model fits | -4.0 | | 4.1 | mV | model fit, extracted comparator |
| preamplifier noise at its input, an estimate | .noise, latch in reset | 0.147 | 0.170 | 0.189 | mV rms | extracted comparator |
| DAC weight error | every up and dn control, against the array's full scale | | 0.0006 | 0.004 | LSB | schematic cdac, extracted load |
| DAC settling to 0.25 LSB | slowest control | 2.40 | 4.16 | 5.06 | ns | schematic cdac, extracted load |
| channel skew | 30 mismatch samples at ss_cold | -18.9 (mean - 3 sigma) | -1.2 (mean) | 16.5 (mean + 3 sigma) | ps | extracted sampler |
| code error, 16 stepped conversions | whole circuit | 0 | 0 | 1 | LSB | whole circuit |
| first word after PD release, from its steady code | 60 cycles after PD falls | 0 | 0 | 1 | LSB | whole circuit |
| model against the whole circuit | the 16 stepped conversions | 0 | 0 | 1 | LSB | model and whole circuit |
| analog power, VDD and references | converting, 10 MS/s | | 0.131 | | mW | whole circuit |
| controller power, an estimate | the tool's default activity | | 0.45 | | mW | routed controller |
| power-down supply current | CLK running | | | 1.91 | uA | macro, at ff_hot |
| bias settling to 1 % | from VDD final and from PD falling | 56.0 | 61.7 | 69.0 | ns | schematic |
| controller setup and hold slack | slow and fast Liberty corners, 5 % derate | 0.087 (hold) | | 1.057 (setup) | ns | routed controller |

The figures are those of the landed macro's clean-clone CI run (commit e93eb34). There, at ss_cold, the first word
after PD release read one code above its steady code (432 against 431); each channel now converts one unread frame
after release, which makes the first read frame a steady one (design notes).

**Known limitation.** At ss_cold channel 0's hold, 3.5 ns after its sampling edge, disturbs the 50 ohm references
while channel 1 settles for its bit-2 decision, and the comparator's preamplifier still remembers it at the
decision: -1.96 LSB at the input in the crosstalk bench (0.094 LSB at tt, 0.153 at ff_hot), against the 0.25 LSB
that the project allows. Near fs/2 this makes channel 1 read up to 2 LSB too large in magnitude above about
230 mV, which the model, fitted on single-channel runs, does not show. The repair is open (README). The power-down
current is judged at ff_hot alone, where leakage is highest, and the analog power at tt alone.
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
| comparator noise | 0.315 | 0.156 to 0.227 | model bench, .noise estimate over a at each corner |
| sampler distortion | 0.25 (-60 dBc) | 0.029 (-78.7 dBc at ss_cold) | sampler bench on the extracted sampler |
| references, settling and capacitor mismatch | 0.20 and 0.10 | DAC step errors of 0.04 to 0.18 LSB | model fits, every up and dn step read near balance |
| kT/C | 0.09 | 0.075 to 0.105 | model bench, array capacitance over a, an estimate |
| skew | 0.08 (20 ps) | 0.025 (6.4 ps, worst model fit) | model fit; the skew bench's 3 sigma is 18.9 ps |
| all of them | 0.655 (51.7 dB) | 0.529 (53.56 dB) | model, ff_hot sample 1, the worst run |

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
