twinsar analog power: ten frames of each channel converting a -1 dBFS sine at 10 MS/s

.param t_pd = 300n
.include benches/macro.inc
.param t_from = {t_pd + 60*tclk}
.param t_to = {t_from + 120*tclk}
.param t_end = {t_to + 2*tclk}
.param fin = {63/128*10e6}
.param amplitude = {0.8*10**(-1/20)/2/2}

* INPUT
vinp vinp_src 0 sin({vcm} {amplitude} {fin})
vinn vinn_src 0 sin({vcm} {-amplitude} {fin})

.csparam t_from = {t_from}
.csparam t_to = {t_to}

.save v(vdd) v(vrefp) v(vrefn) i(vsupply) i(vvrefp) i(vvrefn) v(dvalid)
.tran 100p {t_end} 0 400p

.control
run

* Power delivered at the macro's pins. A reference that sinks current still costs its buffer that power, so
* each term counts by its magnitude.
let p_vdd = -v(vdd)*i(vsupply)
let p_vrefp = -v(vrefp)*i(vvrefp)
let p_vrefn = -v(vrefn)*i(vvrefn)
meas tran p_vdd_avg avg p_vdd from=$&t_from to=$&t_to
meas tran p_vrefp_avg avg p_vrefp from=$&t_from to=$&t_to
meas tran p_vrefn_avg avg p_vrefn from=$&t_from to=$&t_to

* The window must hold eighteen words (nine a channel), or the macro was not converting.
meas tran strobe18 when v(dvalid)=0.5 rise=18
let words_in_window = 18*(strobe18 lt t_to)
let vdd_mw = p_vdd_avg*1e3
let vrefp_mw = abs(p_vrefp_avg)*1e3
let vrefn_mw = abs(p_vrefn_avg)*1e3
let power_mw = vdd_mw + vrefp_mw + vrefn_mw
echo "words_in_window = $&words_in_window"
echo "vdd_mw = $&vdd_mw"
echo "vrefp_mw = $&vrefp_mw"
echo "vrefn_mw = $&vrefn_mw"
echo "power_mw = $&power_mw"
.endc
.end
