* Whole-macro surroundings shared by the whole-circuit benches. A deck sets t_pd (PD release), t_end and its
* own input drivers on vinp_src and vinn_src, then includes this file.
.include spice/twinsar_core.spice
.param tclk = {1/60e6}
* A deck that sets up_at_start = 1 (and a short t_ramp) after this file starts with VDD, the references and PD
* already up.
.param up_at_start = 0
.param t_ramp = 200n

* SUPPLY
* VDD ramps over 200 ns while PD is high, through the 1 ohm of the supply. A 50 ns ramp stopped with 'timestep
* too small' once the benches took a 1 ns maximum step.
vsupply vdd_src 0 pwl(0 {up_at_start*vdd} {t_ramp} {vdd})
rsupply vdd_src vdd 1

* REFERENCES
* They ramp with VDD and stay below it, so no p+ source on VREFP forward-biases its n-well.
vvrefp vrefp_src 0 pwl(0 {up_at_start*vrefp} {t_ramp} {vrefp})
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 pwl(0 {up_at_start*vrefn} {t_ramp} {vrefn})
rvrefn vrefn_src vrefn 50

* INPUT
rvinp vinp_src vinp 50
rvinn vinn_src vinn 50

* CLOCK AND POWER-DOWN
vclk clk_src 0 pulse(0 {vdd} {tclk/4} 200p 200p {tclk/2-200p} {tclk})
rclk clk_src clk 50
* A second pulse lies past the end of the run unless a deck sets t_pd_again and t_pd_release after this file.
.param t_pd_again = 1
.param t_pd_release = 2
vpd pd_src 0 pwl(0 {up_at_start*vdd} {t_ramp} {vdd} {t_pd} {vdd} {t_pd+200p} 0 {t_pd_again} 0 {t_pd_again+200p} {vdd}
+ {t_pd_release} {vdd} {t_pd_release+200p} 0)
rpd pd_src pd 50

* MACRO
xcore vinp vinn vrefp vrefn clk pd clk_int
+ track0 track1 cmp_en0 cmp_en1
+ up0_7 up0_6 up0_5 up0_4 up0_3 up0_2 up0_1 up0_0 dn0_7 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0
+ up1_7 up1_6 up1_5 up1_4 up1_3 up1_2 up1_1 up1_0 dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
+ cmp0 cmp1 vdd 0 twinsar_core
.include benches/ctrl_cosim.inc

.options method=gear reltol=1e-3
