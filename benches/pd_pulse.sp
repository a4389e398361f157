twinsar power-down pulse in mid-conversion and a second wake-up, whole circuit

* After the first release both channels convert; PD rises while channel 0 decides conversion 4 and channel 1
* conversion 3, stays high for 30 cycles and falls while CLK is high, half a period from the first release's
* phase. The first frame after each release starts at its rising edge 60. After the second release the levels
* of the first two conversions recur as conversions 2 and 3, for the wake-up error.
.param t_pd = 300n
.include benches/macro.inc
.include benches/levels.inc
.param t_rise = {t_pd + 87.55*tclk}
.param t_pd2 = {t_pd + 118.5*tclk}
.param t_pd_again = {t_rise}
.param t_pd_release = {t_pd2}
.param t_end = {t_pd2 + 91.25*tclk}
.func step1(l) {t_pd + (58.75 + 6*l)*tclk + 1n}
.func step2(l) {t_pd2 + (59.25 + 6*l)*tclk + 1n}

* INPUT LEVELS
* Each input starts at 0 V and reaches its level as VDD's ramp ends, so it never stands above VDD.
* conversions 0 to 4: levels [0, 1, 2, 3, 4]; after the second release: levels [5, 6, 5, 6]
vinp vinp_src 0 pwl(0 0 200n {vcm+level_0/2}
+ {step1(1)} {vcm+level_0/2} {step1(1)+200p} {vcm+level_1/2}
+ {step1(2)} {vcm+level_1/2} {step1(2)+200p} {vcm+level_2/2}
+ {step1(3)} {vcm+level_2/2} {step1(3)+200p} {vcm+level_3/2}
+ {step1(4)} {vcm+level_3/2} {step1(4)+200p} {vcm+level_4/2}
+ {t_rise} {vcm+level_4/2} {t_rise+200p} {vcm+level_5/2}
+ {step2(1)} {vcm+level_5/2} {step2(1)+200p} {vcm+level_6/2}
+ {step2(2)} {vcm+level_6/2} {step2(2)+200p} {vcm+level_5/2}
+ {step2(3)} {vcm+level_5/2} {step2(3)+200p} {vcm+level_6/2})
vinn vinn_src 0 pwl(0 0 200n {vcm-level_0/2}
+ {step1(1)} {vcm-level_0/2} {step1(1)+200p} {vcm-level_1/2}
+ {step1(2)} {vcm-level_1/2} {step1(2)+200p} {vcm-level_2/2}
+ {step1(3)} {vcm-level_2/2} {step1(3)+200p} {vcm-level_3/2}
+ {step1(4)} {vcm-level_3/2} {step1(4)+200p} {vcm-level_4/2}
+ {t_rise} {vcm-level_4/2} {t_rise+200p} {vcm-level_5/2}
+ {step2(1)} {vcm-level_5/2} {step2(1)+200p} {vcm-level_6/2}
+ {step2(2)} {vcm-level_6/2} {step2(2)+200p} {vcm-level_5/2}
+ {step2(3)} {vcm-level_5/2} {step2(3)+200p} {vcm-level_6/2})

.save v(vinp) v(vinn) v(xcore.xchannel0.samp) v(xcore.xchannel1.samp) v(dvalid) v(dch) v(ready) v(pd)
+ v(dout8) v(dout7) v(dout6) v(dout5) v(dout4) v(dout3) v(dout2) v(dout1) v(dout0)
* A 1 ns maximum step gave the 400 ps step's codes in the top bench at tt, ss_cold and ff_hot
.tran 100p {t_end} 0 1n

.control
run
set wr_singlescale
set wr_vecnames
let samp0 = v(xcore.xchannel0.samp)
let samp1 = v(xcore.xchannel1.samp)
wrdata words.txt vinp vinn samp0 samp1 dvalid dch dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 ready pd
.endc
.end
