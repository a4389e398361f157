twinsar whole circuit at one corner: 16 stepped conversions on both channels

* The staircase holds conversion l at code 16 + 32 l, at the centre of its step. Each level starts one cycle
* before its frame would and three after the previous sampling edge, so a cycle of wake-up uncertainty is harmless.
.param t_pd = 300n
.include benches/macro.inc
.param t_end = {t_pd + 166*tclk}
.func level(l) {(16 + 32*l - 255.5)*0.8/512/2}
.func step(l) {t_pd + (59.5 + 6*l)*tclk}

* INPUT STAIRCASE
vinp vinp_src 0 pwl(0 {vcm+level(0)}
+ {step(1)} {vcm+level(0)} {step(1)+200p} {vcm+level(1)}
+ {step(2)} {vcm+level(1)} {step(2)+200p} {vcm+level(2)}
+ {step(3)} {vcm+level(2)} {step(3)+200p} {vcm+level(3)}
+ {step(4)} {vcm+level(3)} {step(4)+200p} {vcm+level(4)}
+ {step(5)} {vcm+level(4)} {step(5)+200p} {vcm+level(5)}
+ {step(6)} {vcm+level(5)} {step(6)+200p} {vcm+level(6)}
+ {step(7)} {vcm+level(6)} {step(7)+200p} {vcm+level(7)}
+ {step(8)} {vcm+level(7)} {step(8)+200p} {vcm+level(8)}
+ {step(9)} {vcm+level(8)} {step(9)+200p} {vcm+level(9)}
+ {step(10)} {vcm+level(9)} {step(10)+200p} {vcm+level(10)}
+ {step(11)} {vcm+level(10)} {step(11)+200p} {vcm+level(11)}
+ {step(12)} {vcm+level(11)} {step(12)+200p} {vcm+level(12)}
+ {step(13)} {vcm+level(12)} {step(13)+200p} {vcm+level(13)}
+ {step(14)} {vcm+level(13)} {step(14)+200p} {vcm+level(14)}
+ {step(15)} {vcm+level(14)} {step(15)+200p} {vcm+level(15)})
vinn vinn_src 0 pwl(0 {vcm-level(0)}
+ {step(1)} {vcm-level(0)} {step(1)+200p} {vcm-level(1)}
+ {step(2)} {vcm-level(1)} {step(2)+200p} {vcm-level(2)}
+ {step(3)} {vcm-level(2)} {step(3)+200p} {vcm-level(3)}
+ {step(4)} {vcm-level(3)} {step(4)+200p} {vcm-level(4)}
+ {step(5)} {vcm-level(4)} {step(5)+200p} {vcm-level(5)}
+ {step(6)} {vcm-level(5)} {step(6)+200p} {vcm-level(6)}
+ {step(7)} {vcm-level(6)} {step(7)+200p} {vcm-level(7)}
+ {step(8)} {vcm-level(7)} {step(8)+200p} {vcm-level(8)}
+ {step(9)} {vcm-level(8)} {step(9)+200p} {vcm-level(9)}
+ {step(10)} {vcm-level(9)} {step(10)+200p} {vcm-level(10)}
+ {step(11)} {vcm-level(10)} {step(11)+200p} {vcm-level(11)}
+ {step(12)} {vcm-level(11)} {step(12)+200p} {vcm-level(12)}
+ {step(13)} {vcm-level(12)} {step(13)+200p} {vcm-level(13)}
+ {step(14)} {vcm-level(13)} {step(14)+200p} {vcm-level(14)}
+ {step(15)} {vcm-level(14)} {step(15)+200p} {vcm-level(15)})

.save v(vinp) v(vinn) v(xcore.xchannel0.samp) v(xcore.xchannel1.samp) v(dvalid) v(dch)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
.tran 100p {t_end} 0 400p

.control
run
set wr_singlescale
set wr_vecnames
let samp0 = v(xcore.xchannel0.samp)
let samp1 = v(xcore.xchannel1.samp)
wrdata words.txt vinp vinn samp0 samp1 dvalid dch dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
