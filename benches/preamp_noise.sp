preamplifier input-referred noise, latch in reset

* This is an estimate. ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the preamplifier is analysed by .noise at its operating point with clk low.
* Band: 1 kHz (the first bin of a 4096-sample record at 5 MS/s) to 5 GHz, 1/(2*Tint) for the
* StrongARM's shortest integration window (about 0.1 ns at ff_hot). The preamp output pole,
* 170 MHz at ss_cold and 250 MHz at ff_hot, sets the bandwidth well inside that limit.
.param cm_in=0.79

* SUPPLY, BIAS, COMPARATOR
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias pd vbn vdd 0 bias
vin_p inp 0 dc {cm_in} ac 1
vin_n inn 0 dc {cm_in}
vclk clk 0 0
xdut inp inn clk outp outn vbn vdd 0 comparator
cload_p outp 0 10f
cload_n outn 0 10f

* RPPD NOISE CHECK
* two equal rppd in a divider against two ideal 10 kohm resistors: the ratio of noise power per
* ohm must be 1 when the kit's resistor makes thermal noise
vcheck_kit kit_in 0 dc 0.1 ac 1
xr_check_top kit_in kit_out 0 rppd w=1u l=100u b=0
xr_check_bottom kit_out 0 0 rppd w=1u l=100u b=0
vcheck_ideal ideal_in 0 dc 0.1 ac 1
r_check_top ideal_in ideal_out 10k
r_check_bottom ideal_out 0 10k

.control
op
let current = -i(vcheck_kit)
let r_top = (v(kit_in) - v(kit_out)) / current
let r_bottom = v(kit_out) / current
let r_parallel = r_top * r_bottom / (r_top + r_bottom)
set r_parallel = "$&r_parallel"

* differential gain at low frequency
ac dec 10 1k 5g
let gain = mag(v(xdut.pre_p) - v(xdut.pre_n))
let gain_dc = gain[0]
set gain_dc = "$&gain_dc"

* output noise integrated over the band, referred to the input by the low-frequency gain
noise v(xdut.pre_p, xdut.pre_n) vin_p dec 20 1k 5g
setplot noise1
let psd = onoise_spectrum * onoise_spectrum
let power = integ(psd)
let vn_out = sqrt(power[length(power) - 1])
let vn_mv = vn_out / $gain_dc * 1e3
let preamp_gain = $gain_dc
set vn_mv = "$&vn_mv"

* kit resistor against ideal ones at 1 MHz
noise v(kit_out) vcheck_kit lin 2 1meg 2meg
setplot noise3
let kit_density = onoise_spectrum[0] * onoise_spectrum[0] / $r_parallel
set kit_density = "$&kit_density"
noise v(ideal_out) vcheck_ideal lin 2 1meg 2meg
setplot noise5
let ideal_density = onoise_spectrum[0] * onoise_spectrum[0] / 5k
let rppd_noise_ratio = $kit_density / ideal_density
let vn_mv = $vn_mv
let preamp_gain = $gain_dc
print vn_mv preamp_gain rppd_noise_ratio
.endc
.end
