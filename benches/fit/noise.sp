fit: comparator input-referred noise by .noise, and the capacitance of one array half-unit

* An estimate: ngspice has no periodic noise analysis and its devices are silent in a transient, so the
* preamplifier is analysed by .noise at its operating point with clk low, the top plates at 0.85 V.
* Band 1 kHz to 5 GHz, as the preamp_noise bench; its output is referred to the input by the
* low-frequency differential gain. The half-unit's capacitance sizes the kT/C term.
.param cm_in=0.85

* SUPPLY, BIAS, COMPARATOR
vsupply vdd 0 {vdd}
vpd pd 0 0
xbias pd vbn vdd 0 bias
vin_p inp 0 dc {cm_in} ac 1
vin_n inn 0 dc {cm_in}
vclk clk 0 0
xcomparator inp inn clk outp outn vbn vdd 0 comparator
cload_p outp 0 10f
cload_n outn 0 10f

* ARRAY HALF-UNIT
* 1.2 x 1.2 um, as every unit of the cdac
vunit unit 0 dc 0 ac 1
xcunit unit 0 cap_cmim w=1.2u l=1.2u

.control
op
ac dec 10 1k 5g
let gain = mag(v(xcomparator.pre_p) - v(xcomparator.pre_n))
let gain_dc = gain[0]
set gain_dc = "$&gain_dc"
let unit_c = mag(i(vunit)) / (2 * pi * frequency)
meas ac cunit find unit_c at=1meg

noise v(xcomparator.pre_p, xcomparator.pre_n) vin_p dec 20 1k 5g
setplot noise1
let psd = onoise_spectrum * onoise_spectrum
let power = integ(psd)
let vn_out = sqrt(power[length(power) - 1])
let vn = vn_out / $gain_dc
echo "fit_noise $&vn $gain_dc"
echo "fit_unit_capacitance $&ac1.cunit"
.endc
.end
