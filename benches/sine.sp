twinsar whole circuit on a coherent sine near Nyquist: 32 words against an ideal quantizer and the model

* 15 cycles in 32 words at 10 MS/s (4.6875 MHz) at -1 dBFS; each channel's 16 words hold 15 cycles too, so
* both channels' records are coherent. 32 words keep a corner within about an hour and a half of CPU. The
* common mode ramps with VDD and the sine starts once the ramp ends.
.param t_pd = 300n
.include benches/macro.inc
.param f_in = {15/32*10e6}
.param a_side = {0.4*pow(10, -1/20)/2}
.param t_end = {t_pd + 260*tclk}

* INPUT
vincm cm_src 0 pwl(0 0 200n {vcm})
vinp vinp_src cm_src sin(0 {a_side} {f_in} 200n)
vinn vinn_src cm_src sin(0 {-a_side} {f_in} 200n)

* PROBES
* the CLK pin, the reference pins, both channels' top-plate switch gates, hold, top plates and comparator clocks, and the
* shared bias line
.save v(vinp) v(vinn) v(clk) v(xcore.xchannel0.samp) v(xcore.xchannel1.samp) v(dvalid) v(dch)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xcore.xchannel0.topp) v(xcore.xchannel0.topn) v(xcore.xchannel1.topp) v(xcore.xchannel1.topn)
+ v(xcore.xchannel0.hold) v(xcore.xchannel1.hold) v(xcore.xchannel0.cclk) v(xcore.xchannel1.cclk)
+ v(xcore.xchannel0.xsampler.gtop) v(xcore.xchannel1.xsampler.gtop)
+ v(xcore.vbn) v(vdd) v(vrefp) v(vrefn) i(vvrefp) i(vvrefn)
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
let hold0 = v(xcore.xchannel0.hold)
let hold1 = v(xcore.xchannel1.hold)
let cclk0 = v(xcore.xchannel0.cclk)
let cclk1 = v(xcore.xchannel1.cclk)
let vbn = v(xcore.vbn)
let gtop0 = v(xcore.xchannel0.xsampler.gtop)
let gtop1 = v(xcore.xchannel1.xsampler.gtop)
let i_vrefp = -i(vvrefp)
let i_vrefn = -i(vvrefn)
wrdata words.txt vinp vinn clk samp0 samp1 dvalid dch dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ gtop0 gtop1 topp0 topn0 topp1 topn1 hold0 hold1 cclk0 cclk1 vbn vrefp vrefn i_vrefp i_vrefn
.endc
.end
