bias start-up: supply ramp with PD high, PD release, PD pulse

* SUPPLY AND PD
* VDD ramps in 1 us with PD high (PD follows VDD), PD falls as VDD reaches its final value,
* then a 1 us PD pulse from 3 us
.param tramp=1u tpd_rise=3u tpd_fall=4u tend=6u
vsupply vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 1
vpd pd_source 0 pwl(0 0 {tramp} {vdd} {tramp+0.2n} 0 {tpd_rise} 0 {tpd_rise+0.2n} {vdd} {tpd_fall} {vdd} {tpd_fall+0.2n} 0)
rpd pd_source pd 50

* BIAS CELL
vmeas_bias vdd vdd_bias 0
xbias pd vbn vdd_bias 0 bias

* TWO COMPARATORS ON VBN, LATCHES IN RESET
* their supply current is the preamp tail current, the reference as delivered
vin_cm in_source 0 0.79
rinp0 in_source inp0 50
rinn0 in_source inn0 50
rinp1 in_source inp1 50
rinn1 in_source inn1 50
vclk clk_source 0 0
rclk clk_source clk 50
vmeas_comp0 vdd vdd_comp0 0
vmeas_comp1 vdd vdd_comp1 0
xcomp0 inp0 inn0 clk outp0 outn0 vbn vdd_comp0 0 comparator
xcomp1 inp1 inn1 clk outp1 outn1 vbn vdd_comp1 0 comparator
cout0p outp0 0 10f
cout0n outn0 0 10f
cout1p outp1 0 10f
cout1n outn1 0 10f

.options method=gear reltol=1e-4
.save i(vmeas_bias) i(vmeas_comp0) i(vmeas_comp1) i(vsupply) v(vbn) v(pd)
.tran 1n {tend}

.control
run

* settling after the supply ramp and PD release, to the level held before the pulse
meas tran final_supply avg i(vmeas_comp0) from=2.8u to=3u
let error_supply = abs(i(vmeas_comp0) - final_supply) / final_supply
meas tran last_supply when error_supply=0.01 cross=last from=1u to=3u
let settle_supply_ns = (last_supply - 1u) * 1e9

* settling after the PD pulse
meas tran final_pd avg i(vmeas_comp0) from=5.8u to=6u
let error_pd = abs(i(vmeas_comp0) - final_pd) / final_pd
meas tran last_pd when error_pd=0.01 cross=last from=4u to=6u
let settle_pd_ns = (last_pd - 4u) * 1e9

let settle_ns = max(settle_supply_ns, settle_pd_ns)
print settle_supply_ns settle_pd_ns settle_ns

* currents
meas tran ibias avg i(vmeas_bias) from=2.8u to=3u
meas tran itail avg i(vmeas_comp0) from=2.8u to=3u
meas tran ipd_total avg i(vsupply) from=3.8u to=4u
meas tran vbn_on avg v(vbn) from=2.8u to=3u
let bias_ua = ibias * 1e6
let tail_ua = itail * 1e6
meas tran ipd_bias avg i(vmeas_bias) from=3.8u to=4u
meas tran ipd_comp avg i(vmeas_comp0) from=3.8u to=4u
let pd_leak_ua = -ipd_total * 1e6
let pd_bias_ua = ipd_bias * 1e6
let pd_comp_ua = ipd_comp * 1e6
print bias_ua tail_ua pd_leak_ua pd_bias_ua pd_comp_ua vbn_on
.endc
.end
