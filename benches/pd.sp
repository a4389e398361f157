twinsar power-down current with the clock running

* PD stays high through the whole run; the supply current is averaged over 15 whole clock cycles after the first
* microsecond.
.param t_pd = 3u
.include benches/macro.inc
.param t_from = 1u
.param t_to = {t_from + 15*tclk}
.csparam t_from = {t_from}
.csparam t_to = {t_to}

* INPUT
* Both inputs ramp with VDD, so neither rises more than 0.3 V above it while it ramps.
vinp vinp_src 0 pwl(0 0 200n {vcm + 0.1})
vinn vinn_src 0 pwl(0 0 200n {vcm - 0.1})

.save v(vdd) i(vsupply) i(vvrefp) i(vvrefn) v(clk_int)
.tran 100p {t_to} 0 1n

.control
run
meas tran idd_avg avg i(vsupply) from=$&t_from to=$&t_to
meas tran irefp_avg avg i(vvrefp) from=$&t_from to=$&t_to
meas tran irefn_avg avg i(vvrefn) from=$&t_from to=$&t_to
meas tran clk_int_max max v(clk_int) from=$&t_from to=$&t_to
let idd_ua = abs(idd_avg)*1e6
let irefp_ua = abs(irefp_avg)*1e6
let irefn_ua = abs(irefn_avg)*1e6
let clk_int_mv = clk_int_max*1e3
echo "idd_ua = $&idd_ua"
echo "irefp_ua = $&irefp_ua"
echo "irefn_ua = $&irefn_ua"
echo "clk_int_mv = $&clk_int_mv"
.endc
.end
