twinsar controller output delay against the other channel's frame edge: both channels, five words

* The controller's bridge and d_cosim delays together are output_delay, split evenly. Conversions 1 and 4 are the
* victims: each decides bit 5 at 0.5 LSB on the rising edge that starts the other channel's next frame, where
* that channel's DAC last held a code near full scale (501 before conversion 1's decision, 503 before 4's).
.param t_pd = 300n
.include benches/macro.inc
.param bridge_delay = {output_delay/2}
.param cosim_delay = {output_delay/2}
.param lsb = {0.8/512}
.param sweep_0 = {245.5*lsb}
.param sweep_1 = {96.5*lsb}
.param sweep_2 = {-248.5*lsb}
.param sweep_3 = {247.5*lsb}
.param sweep_4 = {-96.5*lsb}
.param sweep_5 = {63.5*lsb}
.param t_end = {t_pd + (59.25 + 6*4 + 13)*tclk}
.func step(l) {t_pd + (58.75 + 6*l)*tclk + 1n}

* INPUT LEVELS
* codes 501, 352, 7, 503, 159, 319. The common mode ramps with VDD and the differential input from zero, so
* neither input rises more than 0.3 V above VDD while it ramps.
vincm cm_src 0 pwl(0 0 200n {vcm})
vdiff vdiff 0 pwl(0 0 200n {sweep_0}
+ {step(1)} {sweep_0} {step(1)+200p} {sweep_1}
+ {step(2)} {sweep_1} {step(2)+200p} {sweep_2}
+ {step(3)} {sweep_2} {step(3)+200p} {sweep_3}
+ {step(4)} {sweep_3} {step(4)+200p} {sweep_4}
+ {step(5)} {sweep_4} {step(5)+200p} {sweep_5})
einp vinp_src cm_src vdiff 0 0.5
einn vinn_src cm_src vdiff 0 -0.5

.save v(vinp) v(vinn) v(xcore.xchannel0.samp) v(xcore.xchannel1.samp) v(dvalid) v(dch)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
+ v(xcore.xchannel0.topp) v(xcore.xchannel0.topn) v(xcore.xchannel1.topp) v(xcore.xchannel1.topn)
.tran 100p {t_end} 0 400p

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
wrdata words.txt vinp vinn samp0 samp1 dvalid dch dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 topp0 topn0 topp1 topn1
.endc
.end
