twinsar wake-up: the first conversion of each channel after power-down release against its fourth

* PD is high for 1 us and falls a quarter period before a rising clock edge. The input is a DC level at the
* centre of code 371.
.param t_pd = 1u
.include benches/macro.inc
.param t_end = {t_pd + 118*tclk}
.param vhalf = {(371 - 255.5)*0.8/512/2}

* INPUT
vinp vinp_src 0 {vcm + vhalf}
vinn vinn_src 0 {vcm - vhalf}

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
