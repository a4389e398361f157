twinsar DAC weights and settling: each up and dn control stepped alone through the cdac's drivers

* One channel (sampler, cdac, comparator, clock gate) and the bias cell. The channel samples a differential
* level of 64 LSB, whose held top plates check the sampler, then samples mid scale. From there each control
* rises alone, 0.3 ns after a falling clock edge as the controller's bridges would drive it, which leaves the
* comparator's input as far from balance as a SAR's first step can: its settling is read there. Half a cycle
* later the other kind's lower bits join it (up7 with dn6 to dn0), which brings the top plates back to about
* 1 LSB from balance, where the comparator decides: its weight is read there, since the comparator's input
* capacitance changes with a large differential and the SAR never decides on one.
.include spice/channel.spice
.param tclk = {1/60e6}
.param lsb = {0.8/512}
.param sampled_lsb = 64
.func on(i) {tclk/4 + (12.5 + 1.5*i)*tclk + 0.3n}
.param t_end = {on(15) + tclk + 0.5n}

* SUPPLY AND REFERENCES
* The references ramp with VDD and stay below it.
vsupply vdd_src 0 pwl(0 0 50n {vdd})
rsupply vdd_src vdd 1
vvrefp vrefp_src 0 pwl(0 0 50n {vrefp})
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 pwl(0 0 50n {vrefn})
rvrefn vrefn_src vrefn 50

* INPUT
* 64 LSB until the first sample, then mid scale
.func edge(n) {tclk/4 + n*tclk + 0.3n}
vinp vinp_src 0 pwl(0 {vcm + sampled_lsb*lsb/2} {edge(7)} {vcm + sampled_lsb*lsb/2} {edge(7)+200p} {vcm})
rvinp vinp_src vinp 50
vinn vinn_src 0 pwl(0 {vcm - sampled_lsb*lsb/2} {edge(7)} {vcm - sampled_lsb*lsb/2} {edge(7)+200p} {vcm})
rvinn vinn_src vinn 50

* CLOCK, TRACK AND POWER-DOWN
* track is high from rising edge 4 to 6 and from 8 to 10 (edges counted from 0), so samp falls on falling
* edges 6.5 (113 ns) and 10.5 (179 ns).
* The clock starts on rising edge 3, after the supply ramp, as the macro's clock buffer holds clk_int low in
* power-down. Clocked through the ramp, the clock gate let a 0.8 ns samp pulse out at fs and ff, -40 C, 1.32 V.
vclk clk_src 0 pulse(0 {vdd} {tclk/4 + 3*tclk} 200p 200p {tclk/2-200p} {tclk})
rclk clk_src clk 50
vtrack track_src 0 pwl(0 0 {edge(4)} 0 {edge(4)+150p} {vdd} {edge(6)} {vdd} {edge(6)+150p} 0
+ {edge(8)} 0 {edge(8)+150p} {vdd} {edge(10)} {vdd} {edge(10)+150p} 0)
rtrack track_src track 1k
vcmp_en cmp_en_src 0 0
rcmp_en cmp_en_src cmp_en 1k
vpd pd_src 0 pwl(0 0 50n {vdd} 60n {vdd} 60.2n 0)
rpd pd_src pd 50

* CONTROLS
vup7 up7_src 0 pwl(0 0
+ {on(0)} 0 {on(0)+150p} {vdd} {on(0)+tclk} {vdd} {on(0)+tclk+150p} 0)
rup7 up7_src up7 1k
vup6 up6_src 0 pwl(0 0
+ {on(1)} 0 {on(1)+150p} {vdd} {on(1)+tclk} {vdd} {on(1)+tclk+150p} 0
+ {on(8)+tclk/2} 0 {on(8)+tclk/2+150p} {vdd} {on(8)+tclk} {vdd} {on(8)+tclk+150p} 0)
rup6 up6_src up6 1k
vup5 up5_src 0 pwl(0 0
+ {on(2)} 0 {on(2)+150p} {vdd} {on(2)+tclk} {vdd} {on(2)+tclk+150p} 0
+ {on(8)+tclk/2} 0 {on(8)+tclk/2+150p} {vdd} {on(8)+tclk} {vdd} {on(8)+tclk+150p} 0
+ {on(9)+tclk/2} 0 {on(9)+tclk/2+150p} {vdd} {on(9)+tclk} {vdd} {on(9)+tclk+150p} 0)
rup5 up5_src up5 1k
vup4 up4_src 0 pwl(0 0
+ {on(3)} 0 {on(3)+150p} {vdd} {on(3)+tclk} {vdd} {on(3)+tclk+150p} 0
+ {on(8)+tclk/2} 0 {on(8)+tclk/2+150p} {vdd} {on(8)+tclk} {vdd} {on(8)+tclk+150p} 0
+ {on(9)+tclk/2} 0 {on(9)+tclk/2+150p} {vdd} {on(9)+tclk} {vdd} {on(9)+tclk+150p} 0
+ {on(10)+tclk/2} 0 {on(10)+tclk/2+150p} {vdd} {on(10)+tclk} {vdd} {on(10)+tclk+150p} 0)
rup4 up4_src up4 1k
vup3 up3_src 0 pwl(0 0
+ {on(4)} 0 {on(4)+150p} {vdd} {on(4)+tclk} {vdd} {on(4)+tclk+150p} 0
+ {on(8)+tclk/2} 0 {on(8)+tclk/2+150p} {vdd} {on(8)+tclk} {vdd} {on(8)+tclk+150p} 0
+ {on(9)+tclk/2} 0 {on(9)+tclk/2+150p} {vdd} {on(9)+tclk} {vdd} {on(9)+tclk+150p} 0
+ {on(10)+tclk/2} 0 {on(10)+tclk/2+150p} {vdd} {on(10)+tclk} {vdd} {on(10)+tclk+150p} 0
+ {on(11)+tclk/2} 0 {on(11)+tclk/2+150p} {vdd} {on(11)+tclk} {vdd} {on(11)+tclk+150p} 0)
rup3 up3_src up3 1k
vup2 up2_src 0 pwl(0 0
+ {on(5)} 0 {on(5)+150p} {vdd} {on(5)+tclk} {vdd} {on(5)+tclk+150p} 0
+ {on(8)+tclk/2} 0 {on(8)+tclk/2+150p} {vdd} {on(8)+tclk} {vdd} {on(8)+tclk+150p} 0
+ {on(9)+tclk/2} 0 {on(9)+tclk/2+150p} {vdd} {on(9)+tclk} {vdd} {on(9)+tclk+150p} 0
+ {on(10)+tclk/2} 0 {on(10)+tclk/2+150p} {vdd} {on(10)+tclk} {vdd} {on(10)+tclk+150p} 0
+ {on(11)+tclk/2} 0 {on(11)+tclk/2+150p} {vdd} {on(11)+tclk} {vdd} {on(11)+tclk+150p} 0
+ {on(12)+tclk/2} 0 {on(12)+tclk/2+150p} {vdd} {on(12)+tclk} {vdd} {on(12)+tclk+150p} 0)
rup2 up2_src up2 1k
vup1 up1_src 0 pwl(0 0
+ {on(6)} 0 {on(6)+150p} {vdd} {on(6)+tclk} {vdd} {on(6)+tclk+150p} 0
+ {on(8)+tclk/2} 0 {on(8)+tclk/2+150p} {vdd} {on(8)+tclk} {vdd} {on(8)+tclk+150p} 0
+ {on(9)+tclk/2} 0 {on(9)+tclk/2+150p} {vdd} {on(9)+tclk} {vdd} {on(9)+tclk+150p} 0
+ {on(10)+tclk/2} 0 {on(10)+tclk/2+150p} {vdd} {on(10)+tclk} {vdd} {on(10)+tclk+150p} 0
+ {on(11)+tclk/2} 0 {on(11)+tclk/2+150p} {vdd} {on(11)+tclk} {vdd} {on(11)+tclk+150p} 0
+ {on(12)+tclk/2} 0 {on(12)+tclk/2+150p} {vdd} {on(12)+tclk} {vdd} {on(12)+tclk+150p} 0
+ {on(13)+tclk/2} 0 {on(13)+tclk/2+150p} {vdd} {on(13)+tclk} {vdd} {on(13)+tclk+150p} 0)
rup1 up1_src up1 1k
vup0 up0_src 0 pwl(0 0
+ {on(7)} 0 {on(7)+150p} {vdd} {on(7)+tclk} {vdd} {on(7)+tclk+150p} 0
+ {on(8)+tclk/2} 0 {on(8)+tclk/2+150p} {vdd} {on(8)+tclk} {vdd} {on(8)+tclk+150p} 0
+ {on(9)+tclk/2} 0 {on(9)+tclk/2+150p} {vdd} {on(9)+tclk} {vdd} {on(9)+tclk+150p} 0
+ {on(10)+tclk/2} 0 {on(10)+tclk/2+150p} {vdd} {on(10)+tclk} {vdd} {on(10)+tclk+150p} 0
+ {on(11)+tclk/2} 0 {on(11)+tclk/2+150p} {vdd} {on(11)+tclk} {vdd} {on(11)+tclk+150p} 0
+ {on(12)+tclk/2} 0 {on(12)+tclk/2+150p} {vdd} {on(12)+tclk} {vdd} {on(12)+tclk+150p} 0
+ {on(13)+tclk/2} 0 {on(13)+tclk/2+150p} {vdd} {on(13)+tclk} {vdd} {on(13)+tclk+150p} 0
+ {on(14)+tclk/2} 0 {on(14)+tclk/2+150p} {vdd} {on(14)+tclk} {vdd} {on(14)+tclk+150p} 0)
rup0 up0_src up0 1k
vdn7 dn7_src 0 pwl(0 0
+ {on(8)} 0 {on(8)+150p} {vdd} {on(8)+tclk} {vdd} {on(8)+tclk+150p} 0)
rdn7 dn7_src dn7 1k
vdn6 dn6_src 0 pwl(0 0
+ {on(0)+tclk/2} 0 {on(0)+tclk/2+150p} {vdd} {on(0)+tclk} {vdd} {on(0)+tclk+150p} 0
+ {on(9)} 0 {on(9)+150p} {vdd} {on(9)+tclk} {vdd} {on(9)+tclk+150p} 0)
rdn6 dn6_src dn6 1k
vdn5 dn5_src 0 pwl(0 0
+ {on(0)+tclk/2} 0 {on(0)+tclk/2+150p} {vdd} {on(0)+tclk} {vdd} {on(0)+tclk+150p} 0
+ {on(1)+tclk/2} 0 {on(1)+tclk/2+150p} {vdd} {on(1)+tclk} {vdd} {on(1)+tclk+150p} 0
+ {on(10)} 0 {on(10)+150p} {vdd} {on(10)+tclk} {vdd} {on(10)+tclk+150p} 0)
rdn5 dn5_src dn5 1k
vdn4 dn4_src 0 pwl(0 0
+ {on(0)+tclk/2} 0 {on(0)+tclk/2+150p} {vdd} {on(0)+tclk} {vdd} {on(0)+tclk+150p} 0
+ {on(1)+tclk/2} 0 {on(1)+tclk/2+150p} {vdd} {on(1)+tclk} {vdd} {on(1)+tclk+150p} 0
+ {on(2)+tclk/2} 0 {on(2)+tclk/2+150p} {vdd} {on(2)+tclk} {vdd} {on(2)+tclk+150p} 0
+ {on(11)} 0 {on(11)+150p} {vdd} {on(11)+tclk} {vdd} {on(11)+tclk+150p} 0)
rdn4 dn4_src dn4 1k
vdn3 dn3_src 0 pwl(0 0
+ {on(0)+tclk/2} 0 {on(0)+tclk/2+150p} {vdd} {on(0)+tclk} {vdd} {on(0)+tclk+150p} 0
+ {on(1)+tclk/2} 0 {on(1)+tclk/2+150p} {vdd} {on(1)+tclk} {vdd} {on(1)+tclk+150p} 0
+ {on(2)+tclk/2} 0 {on(2)+tclk/2+150p} {vdd} {on(2)+tclk} {vdd} {on(2)+tclk+150p} 0
+ {on(3)+tclk/2} 0 {on(3)+tclk/2+150p} {vdd} {on(3)+tclk} {vdd} {on(3)+tclk+150p} 0
+ {on(12)} 0 {on(12)+150p} {vdd} {on(12)+tclk} {vdd} {on(12)+tclk+150p} 0)
rdn3 dn3_src dn3 1k
vdn2 dn2_src 0 pwl(0 0
+ {on(0)+tclk/2} 0 {on(0)+tclk/2+150p} {vdd} {on(0)+tclk} {vdd} {on(0)+tclk+150p} 0
+ {on(1)+tclk/2} 0 {on(1)+tclk/2+150p} {vdd} {on(1)+tclk} {vdd} {on(1)+tclk+150p} 0
+ {on(2)+tclk/2} 0 {on(2)+tclk/2+150p} {vdd} {on(2)+tclk} {vdd} {on(2)+tclk+150p} 0
+ {on(3)+tclk/2} 0 {on(3)+tclk/2+150p} {vdd} {on(3)+tclk} {vdd} {on(3)+tclk+150p} 0
+ {on(4)+tclk/2} 0 {on(4)+tclk/2+150p} {vdd} {on(4)+tclk} {vdd} {on(4)+tclk+150p} 0
+ {on(13)} 0 {on(13)+150p} {vdd} {on(13)+tclk} {vdd} {on(13)+tclk+150p} 0)
rdn2 dn2_src dn2 1k
vdn1 dn1_src 0 pwl(0 0
+ {on(0)+tclk/2} 0 {on(0)+tclk/2+150p} {vdd} {on(0)+tclk} {vdd} {on(0)+tclk+150p} 0
+ {on(1)+tclk/2} 0 {on(1)+tclk/2+150p} {vdd} {on(1)+tclk} {vdd} {on(1)+tclk+150p} 0
+ {on(2)+tclk/2} 0 {on(2)+tclk/2+150p} {vdd} {on(2)+tclk} {vdd} {on(2)+tclk+150p} 0
+ {on(3)+tclk/2} 0 {on(3)+tclk/2+150p} {vdd} {on(3)+tclk} {vdd} {on(3)+tclk+150p} 0
+ {on(4)+tclk/2} 0 {on(4)+tclk/2+150p} {vdd} {on(4)+tclk} {vdd} {on(4)+tclk+150p} 0
+ {on(5)+tclk/2} 0 {on(5)+tclk/2+150p} {vdd} {on(5)+tclk} {vdd} {on(5)+tclk+150p} 0
+ {on(14)} 0 {on(14)+150p} {vdd} {on(14)+tclk} {vdd} {on(14)+tclk+150p} 0)
rdn1 dn1_src dn1 1k
vdn0 dn0_src 0 pwl(0 0
+ {on(0)+tclk/2} 0 {on(0)+tclk/2+150p} {vdd} {on(0)+tclk} {vdd} {on(0)+tclk+150p} 0
+ {on(1)+tclk/2} 0 {on(1)+tclk/2+150p} {vdd} {on(1)+tclk} {vdd} {on(1)+tclk+150p} 0
+ {on(2)+tclk/2} 0 {on(2)+tclk/2+150p} {vdd} {on(2)+tclk} {vdd} {on(2)+tclk+150p} 0
+ {on(3)+tclk/2} 0 {on(3)+tclk/2+150p} {vdd} {on(3)+tclk} {vdd} {on(3)+tclk+150p} 0
+ {on(4)+tclk/2} 0 {on(4)+tclk/2+150p} {vdd} {on(4)+tclk} {vdd} {on(4)+tclk+150p} 0
+ {on(5)+tclk/2} 0 {on(5)+tclk/2+150p} {vdd} {on(5)+tclk} {vdd} {on(5)+tclk+150p} 0
+ {on(6)+tclk/2} 0 {on(6)+tclk/2+150p} {vdd} {on(6)+tclk} {vdd} {on(6)+tclk+150p} 0
+ {on(15)} 0 {on(15)+150p} {vdd} {on(15)+tclk} {vdd} {on(15)+tclk+150p} 0)
rdn0 dn0_src dn0 1k

* CHANNEL AND BIAS
xbias pd vbn vdd 0 bias
xchannel vinp vinn vrefp vrefn clk track cmp_en
+ up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cmp vbn vdd 0 channel
ccmp cmp 0 10f

.options method=gear reltol=1e-3
.save v(xchannel.topp) v(xchannel.topn) v(xchannel.samp) v(up7) v(up6) v(up5) v(up4) v(up3) v(up2) v(up1) v(up0)
+ v(dn7) v(dn6) v(dn5) v(dn4) v(dn3) v(dn2) v(dn1) v(dn0)
* A 200 ps maximum step gave the 100 ps step's weights and a settling time 0.03 ns longer at ss_cold, in half the time
.tran 50p {t_end} 0 200p

.control
run
set wr_singlescale
set wr_vecnames
let topp = v(xchannel.topp)
let topn = v(xchannel.topn)
let samp = v(xchannel.samp)
wrdata dac.txt topp topn samp up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
.endc
.end
