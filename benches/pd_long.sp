twinsar wake-up after a long power-down, whole circuit

* The run starts in power-down with VDD and the references up. The top plates, which float through power-down,
* start far from VREFP, as leakage leaves them after microseconds: channel 0's both at 1.08 V (the lowest VDD),
* channel 1's at 0 and 0.23 V, where the top bench's ramp once left them. Channel 1's plates recharging to VREFP
* is the largest draw from VREFP that a first track can make. PD falls a quarter period before a rising clock
* edge; the first frame starts at rising edge 60. Conversions 0 and 1 take levels 0 and 1 (channel 0's bit 4 and channel 1's first track on
* the same falling edge, each 0.5 LSB from a transition), and conversions 2 and 3 the same levels again.
.param t_pd = {2/60e6}
.include benches/macro.inc
.include benches/levels.inc
.param up_at_start = 1
.param t_ramp = 10n
.param t_end = {t_pd + 91.25*tclk}
.func step(l) {t_pd + (58.75 + 6*l)*tclk + 1n}

* TOP PLATES AFTER A LONG POWER-DOWN
.ic v(xcore.xchannel0.topp)=1.08 v(xcore.xchannel0.topn)=1.08 v(xcore.xchannel1.topp)=0 v(xcore.xchannel1.topn)=0.23

* INPUT LEVELS
vinp vinp_src 0 pwl(0 {vcm+level_0/2}
+ {step(1)} {vcm+level_0/2} {step(1)+200p} {vcm+level_1/2}
+ {step(2)} {vcm+level_1/2} {step(2)+200p} {vcm+level_0/2}
+ {step(3)} {vcm+level_0/2} {step(3)+200p} {vcm+level_1/2})
vinn vinn_src 0 pwl(0 {vcm-level_0/2}
+ {step(1)} {vcm-level_0/2} {step(1)+200p} {vcm-level_1/2}
+ {step(2)} {vcm-level_1/2} {step(2)+200p} {vcm-level_0/2}
+ {step(3)} {vcm-level_0/2} {step(3)+200p} {vcm-level_1/2})

.save v(vinp) v(vinn) v(xcore.xchannel0.samp) v(xcore.xchannel1.samp) v(dvalid) v(dch) v(ready) v(pd)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xcore.xchannel0.topp) v(xcore.xchannel0.topn) v(xcore.xchannel1.topp) v(xcore.xchannel1.topn)
* A 1 ns maximum step gave the 400 ps step's codes in the top bench at tt, ss_cold and ff_hot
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
wrdata words.txt vinp vinn samp0 samp1 dvalid dch dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready pd topp0 topn0 topp1 topn1
.endc
.end
