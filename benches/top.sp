twinsar whole circuit at one corner: wake-up, 16 stepped conversions, analog power

* PD falls a quarter period before a rising clock edge, and the first frame starts 60 cycles later. Level l
* (benches/levels.inc, made by twinsar/levels.py) is applied a quarter period after the rising edge that starts
* conversion l, three cycles after the previous sampling edge and before tracking begins.
.param t_pd = 300n
.include benches/macro.inc
.include benches/levels.inc
.param t_end = {t_pd + 163*tclk}
.func step(l) {t_pd + (59.5 + 6*l)*tclk}

* INPUT STAIRCASE
vinp vinp_src 0 pwl(0 {vcm+level_0/2}
+ {step(1)} {vcm+level_0/2} {step(1)+200p} {vcm+level_1/2}
+ {step(2)} {vcm+level_1/2} {step(2)+200p} {vcm+level_2/2}
+ {step(3)} {vcm+level_2/2} {step(3)+200p} {vcm+level_3/2}
+ {step(4)} {vcm+level_3/2} {step(4)+200p} {vcm+level_4/2}
+ {step(5)} {vcm+level_4/2} {step(5)+200p} {vcm+level_5/2}
+ {step(6)} {vcm+level_5/2} {step(6)+200p} {vcm+level_6/2}
+ {step(7)} {vcm+level_6/2} {step(7)+200p} {vcm+level_7/2}
+ {step(8)} {vcm+level_7/2} {step(8)+200p} {vcm+level_8/2}
+ {step(9)} {vcm+level_8/2} {step(9)+200p} {vcm+level_9/2}
+ {step(10)} {vcm+level_9/2} {step(10)+200p} {vcm+level_10/2}
+ {step(11)} {vcm+level_10/2} {step(11)+200p} {vcm+level_11/2}
+ {step(12)} {vcm+level_11/2} {step(12)+200p} {vcm+level_12/2}
+ {step(13)} {vcm+level_12/2} {step(13)+200p} {vcm+level_13/2}
+ {step(14)} {vcm+level_13/2} {step(14)+200p} {vcm+level_14/2}
+ {step(15)} {vcm+level_14/2} {step(15)+200p} {vcm+level_15/2})
vinn vinn_src 0 pwl(0 {vcm-level_0/2}
+ {step(1)} {vcm-level_0/2} {step(1)+200p} {vcm-level_1/2}
+ {step(2)} {vcm-level_1/2} {step(2)+200p} {vcm-level_2/2}
+ {step(3)} {vcm-level_2/2} {step(3)+200p} {vcm-level_3/2}
+ {step(4)} {vcm-level_3/2} {step(4)+200p} {vcm-level_4/2}
+ {step(5)} {vcm-level_4/2} {step(5)+200p} {vcm-level_5/2}
+ {step(6)} {vcm-level_5/2} {step(6)+200p} {vcm-level_6/2}
+ {step(7)} {vcm-level_6/2} {step(7)+200p} {vcm-level_7/2}
+ {step(8)} {vcm-level_7/2} {step(8)+200p} {vcm-level_8/2}
+ {step(9)} {vcm-level_8/2} {step(9)+200p} {vcm-level_9/2}
+ {step(10)} {vcm-level_9/2} {step(10)+200p} {vcm-level_10/2}
+ {step(11)} {vcm-level_10/2} {step(11)+200p} {vcm-level_11/2}
+ {step(12)} {vcm-level_11/2} {step(12)+200p} {vcm-level_12/2}
+ {step(13)} {vcm-level_12/2} {step(13)+200p} {vcm-level_13/2}
+ {step(14)} {vcm-level_13/2} {step(14)+200p} {vcm-level_14/2}
+ {step(15)} {vcm-level_14/2} {step(15)+200p} {vcm-level_15/2})

.save v(vinp) v(vinn) v(xcore.xchannel0.samp) v(xcore.xchannel1.samp) v(dvalid) v(dch)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xcore.xchannel0.topp) v(xcore.xchannel0.topn) v(xcore.xchannel1.topp) v(xcore.xchannel1.topn)
+ v(vdd) v(vrefp) v(vrefn) i(vsupply) i(vvrefp) i(vvrefn)
* A 1 ns maximum step gave the 400 ps step's codes at tt, ss_cold and ff_hot in three quarters of its time
.tran 100p {t_end} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
let samp0 = v(xcore.xchannel0.samp)
let samp1 = v(xcore.xchannel1.samp)
let topp0 = v(xcore.xchannel0.topp)
let topn0 = v(xcore.xchannel0.topn)
let topp1 = v(xcore.xchannel1.topp)
let topn1 = v(xcore.xchannel1.topn)

* Power delivered at the macro's pins
let p_vdd = -v(vdd)*i(vsupply)
let p_vrefp = -v(vrefp)*i(vvrefp)
let p_vrefn = -v(vrefn)*i(vvrefn)
wrdata words.txt vinp vinn samp0 samp1 dvalid dch dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 topp0 topn0 topp1 topn1 p_vdd p_vrefp p_vrefn
.endc
.end
