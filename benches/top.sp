twinsar whole circuit at one corner: wake-up, 16 stepped conversions, analog power

* PD falls a quarter period before a rising clock edge, and the first frame starts 60 cycles later. Each level
* (benches/levels.inc, made by twinsar/levels.py) is the differential input at its conversion's sampling instant,
* where the input passes through it on a piece of the specification's sine with that sine's slope, the sign
* alternating from conversion to conversion.
.param t_pd = 300n
.include benches/macro.inc
.param t_end = {t_pd + 163*tclk}

* SAMPLING INSTANT
* The post measures each channel's sampling instant in the run itself: the delay before the top-plate gate edge
* at which the input pins line up with the charge held on the top plates before the first decision. It prints
* the apertures (CLK pin's falling edge to that instant) and each level's margin there. The pins lag the source by
* its 50 ohm into the tracking channel's switches and plates, so the source is delayed by the aperture less that
* lag, and each level passes through its value at the pins at the instant. Values at tt, ss_cold and ff_hot: 221,
* 327 and 131 ps. In the clean-clone CI run of commit 8a3e934 (234, 347 and 143 ps here) each word's input at its
* channel's measured instant lay off its level by its slope times -13.1, -20.3 and -11.8 ps (fitted over the 16
* words, at most 0.013 LSB left): the apertures measured there (303/300, 414/413 and 205/208 ps for channel 0/1)
* were earlier than those of the runs that the values came from. The corner's supply tells the corners apart.
.param aperture = {vdd < 1.14 ? 327e-12 : (vdd > 1.26 ? 131e-12 : 221e-12)}
.include benches/levels.inc
.include benches/top_input.inc

* INPUT
* Both inputs stay at 0 V while VDD ramps and reach the common mode and the first level over the next 100 ns, so
* neither rises above VDD. With the inputs ramping beside VDD the run stopped with 'timestep too small' at
* 151 ns at ss_cold.
vincm cm_src 0 pwl(0 0 200n 0 300n {vcm})
einp vinp_src cm_src vdiff 0 0.5
einn vinn_src cm_src vdiff 0 -0.5

.save v(vinp) v(vinn) v(clk) v(xcore.xchannel0.samp) v(xcore.xchannel1.samp) v(dvalid) v(dch)
+ v(xcore.xchannel0.xsampler.gtop) v(xcore.xchannel1.xsampler.gtop)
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
let gtop0 = v(xcore.xchannel0.xsampler.gtop)
let gtop1 = v(xcore.xchannel1.xsampler.gtop)
let topp0 = v(xcore.xchannel0.topp)
let topn0 = v(xcore.xchannel0.topn)
let topp1 = v(xcore.xchannel1.topp)
let topn1 = v(xcore.xchannel1.topn)

* Power delivered at the macro's pins
let p_vdd = -v(vdd)*i(vsupply)
let p_vrefp = -v(vrefp)*i(vvrefp)
let p_vrefn = -v(vrefn)*i(vvrefn)
wrdata words.txt vinp vinn clk samp0 samp1 gtop0 gtop1 dvalid dch dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 topp0 topn0 topp1 topn1 p_vdd p_vrefp p_vrefn
.endc
.end
