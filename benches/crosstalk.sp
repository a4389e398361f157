twinsar crosstalk: each channel decides while the other tracks, samples, holds and moves its DAC

* The controller's outputs come from pwl sources through 1 kohm (benches/crosstalk.inc, made by
* twinsar/crosstalk.py), so that each victim frame differs from its reference frame only in what the other
* channel does. Its post reads both channels' top plates and preamplifiers at every decision against their
* frames without the other channel.
.include spice/twinsar_core.spice
.param tclk = {1/60e6}
.include benches/crosstalk.inc

* SUPPLY AND REFERENCES
* The references ramp with VDD and stay below it; 50 ohm each, no decoupling outside the macro.
vsupply vdd_src 0 pwl(0 0 200n {vdd})
rsupply vdd_src vdd 1
vvrefp vrefp_src 0 pwl(0 0 200n {vrefp})
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 pwl(0 0 200n {vrefn})
rvrefn vrefn_src vrefn 50

* INPUT
rvinp vinp_src vinp 50
rvinn vinn_src vinn 50

* CLOCK AND POWER-DOWN
vclk clk_src 0 pulse(0 {vdd} {tclk/4} 200p 200p {tclk/2-200p} {tclk})
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 200n {vdd} 220n {vdd} 220.2n 0)
rpd pd_src pd 50

* MACRO
xcore vinp vinn vrefp vrefn clk pd clk_int
+ track0 track1 cmp_en0 cmp_en1
+ up0_7 up0_6 up0_5 up0_4 up0_3 up0_2 up0_1 up0_0 dn0_7 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0
+ up1_7 up1_6 up1_5 up1_4 up1_3 up1_2 up1_1 up1_0 dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
+ cmp0 cmp1 vdd 0 twinsar_core
* the controller's input bridges
ccmp0 cmp0 0 5f
ccmp1 cmp1 0 5f

* reltol=1e-4: at 1e-3 the run stopped with 'timestep too small' at ff_hot while the comparators regenerated
.options method=gear reltol=1e-4
.save v(xcore.xchannel0.topp) v(xcore.xchannel0.topn) v(xcore.xchannel0.cclk)
+ v(xcore.xchannel1.topp) v(xcore.xchannel1.topn) v(xcore.xchannel1.cclk)
+ v(xcore.xchannel0.xcomparator.pre_p) v(xcore.xchannel0.xcomparator.pre_n)
+ v(xcore.xchannel1.xcomparator.pre_p) v(xcore.xchannel1.xcomparator.pre_n)
+ v(xcore.xchannel0.hold) v(xcore.xchannel1.hold) v(vrefp) v(vrefn) v(xcore.vbn)
.tran 100p {t_end} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
let topp0 = v(xcore.xchannel0.topp)
let topn0 = v(xcore.xchannel0.topn)
let cclk0 = v(xcore.xchannel0.cclk)
let prep0 = v(xcore.xchannel0.xcomparator.pre_p)
let pren0 = v(xcore.xchannel0.xcomparator.pre_n)
let topp1 = v(xcore.xchannel1.topp)
let topn1 = v(xcore.xchannel1.topn)
let cclk1 = v(xcore.xchannel1.cclk)
let prep1 = v(xcore.xchannel1.xcomparator.pre_p)
let pren1 = v(xcore.xchannel1.xcomparator.pre_n)
let hold0 = v(xcore.xchannel0.hold)
let hold1 = v(xcore.xchannel1.hold)
let vbn = v(xcore.vbn)
wrdata crosstalk.txt topp0 topn0 prep0 pren0 cclk0 topp1 topn1 prep1 pren1 cclk1 hold0 hold1 vrefp vrefn vbn
.endc
.end
