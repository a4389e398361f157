comparator decision time from held 1.2 pF top plates, 0.8 mV differential, top-plate CM 0.78 to 0.90 V

.include spice/bias.spice

.param vdiff=0.8m
.param period=16.667n t0=250n thold=1n

* SUPPLY, PD, BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd pd_source pd 50
xbias pd vbn vdd 0 bias

* TOP-PLATE LEVELS
* decision k at t0 + k*period; k = 0 is a warm-up at the lowest level, then each common mode gets
* a positive and a negative decision, so every decision toggles the SR latch
* the hold switch's charge lifts the plates by 7 to 9 mV over these source levels
.param cm1=0.776 cm2=0.816 cm3=0.856 cm4=0.896
.param dh={vdiff/2}
.param tc0={t0+0.5*period} tc1={t0+1.5*period} tc2={t0+2.5*period} tc3={t0+3.5*period}
.param tc4={t0+4.5*period} tc5={t0+5.5*period} tc6={t0+6.5*period} tc7={t0+7.5*period}
vinp_source inp_source 0 pwl(0 {cm1-dh} {tc0} {cm1-dh} {tc0+0.2n} {cm1+dh}
+ {tc1} {cm1+dh} {tc1+0.2n} {cm1-dh} {tc2} {cm1-dh} {tc2+0.2n} {cm2+dh}
+ {tc3} {cm2+dh} {tc3+0.2n} {cm2-dh} {tc4} {cm2-dh} {tc4+0.2n} {cm3+dh}
+ {tc5} {cm3+dh} {tc5+0.2n} {cm3-dh} {tc6} {cm3-dh} {tc6+0.2n} {cm4+dh}
+ {tc7} {cm4+dh} {tc7+0.2n} {cm4-dh})
vinn_source inn_source 0 pwl(0 {cm1+dh} {tc0} {cm1+dh} {tc0+0.2n} {cm1-dh}
+ {tc1} {cm1-dh} {tc1+0.2n} {cm1+dh} {tc2} {cm1+dh} {tc2+0.2n} {cm2-dh}
+ {tc3} {cm2-dh} {tc3+0.2n} {cm2+dh} {tc4} {cm2+dh} {tc4+0.2n} {cm3-dh}
+ {tc5} {cm3-dh} {tc5+0.2n} {cm3+dh} {tc6} {cm3+dh} {tc6+0.2n} {cm4-dh}
+ {tc7} {cm4-dh} {tc7+0.2n} {cm4+dh})
rinp_source inp_source inp_drive 50
rinn_source inn_source inn_drive 50

* HOLD SWITCHES
* PMOS like the sampler's top-plate switch, closed while clk is low, open thold before each rising
* edge; open is high, through two inverters to the switch gates
vopen open_source 0 pulse(0 {vdd} {t0-thold} 0.2n 0.2n {0.5*period+0.3n+thold-0.2n} {period} 9)
ropen open_source open 50
xmp_open1 openb open vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic inverter
xmn_open1 openb open 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_open2 gate openb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.84p ad=1.84p ps=8.92u pd=8.92u ; drives 2 x 30 fF of switch gate
xmn_open2 gate openb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.92p ad=0.92p ps=4.92u pd=4.92u
xmp_holdp inp_drive gate inp vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.4p ad=3.8p ps=24.4u pd=20.8u ; 330 ohm at ss_cold: 0.5 ns on 1.2 pF
xmp_holdn inn_drive gate inn vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.4p ad=3.8p ps=24.4u pd=20.8u
xctop_p inp 0 cap_cmim w=28u l=28u ; 1.2 pF top plate
xctop_n inn 0 cap_cmim w=28u l=28u

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {t0-0.1n} 0.2n 0.2n {0.5*period-0.2n} {period} 9)
rclk clk_source clk 50

* COMPARATOR UNDER TEST AND THE SECOND ONE ON VBN
vmeas_comp vdd vdd_comp 0
xdut inp inn clk outp outn vbn vdd_comp 0 comparator
cload_p outp 0 10f
cload_n outn 0 10f
rinp_other inp_drive inp_other 50
rinn_other inn_drive inn_other 50
vclk_other clk_other 0 0
xother inp_other inn_other clk_other outp_other outn_other vbn vdd 0 comparator
cload_other_p outp_other 0 10f
cload_other_n outn_other 0 10f

.options method=gear reltol=1e-4
.save v(vdd_source) v(clk) v(outp) v(outn) v(inp) v(inn) i(vmeas_comp) i(vclk) v(xdut.pre_p) v(xdut.pre_n)
.tran 5p {t0+9*period} 0 20p

.control
run
meas tran vdd_level find v(vdd_source) at=10n
let half = vdd_level / 2
let t0 = 250n
let period = 16.667n

* DELAYS
* clock edge to SR output; odd decisions raise outp, even ones drop it
let tk = t0 + period - 1n
meas tran delay1 trig v(clk) val=$&half rise=1 td=$&tk targ v(outp) val=$&half rise=1 td=$&tk
let tk = t0 + 2 * period - 1n
meas tran delay2 trig v(clk) val=$&half rise=1 td=$&tk targ v(outp) val=$&half fall=1 td=$&tk
let tk = t0 + 3 * period - 1n
meas tran delay3 trig v(clk) val=$&half rise=1 td=$&tk targ v(outp) val=$&half rise=1 td=$&tk
let tk = t0 + 4 * period - 1n
meas tran delay4 trig v(clk) val=$&half rise=1 td=$&tk targ v(outp) val=$&half fall=1 td=$&tk
let tk = t0 + 5 * period - 1n
meas tran delay5 trig v(clk) val=$&half rise=1 td=$&tk targ v(outp) val=$&half rise=1 td=$&tk
let tk = t0 + 6 * period - 1n
meas tran delay6 trig v(clk) val=$&half rise=1 td=$&tk targ v(outp) val=$&half fall=1 td=$&tk
let tk = t0 + 7 * period - 1n
meas tran delay7 trig v(clk) val=$&half rise=1 td=$&tk targ v(outp) val=$&half rise=1 td=$&tk
let tk = t0 + 8 * period - 1n
meas tran delay8 trig v(clk) val=$&half rise=1 td=$&tk targ v(outp) val=$&half fall=1 td=$&tk
let delay_078_ns = max(delay1, delay2) * 1e9
let delay_082_ns = max(delay3, delay4) * 1e9
let delay_086_ns = max(delay5, delay6) * 1e9
let delay_090_ns = max(delay7, delay8) * 1e9
let delay_ns = max(max(delay_078_ns, delay_082_ns), max(delay_086_ns, delay_090_ns))

* HELD COMMON MODE
* top plates at the clock edge of the first and last measured decisions
let cm_held = (v(inp) + v(inn)) / 2
let tk = t0 + period - 0.2n
meas tran cm_first find cm_held at=$&tk
let tk = t0 + 8 * period - 0.2n
meas tran cm_last find cm_held at=$&tk
let top_plate_cm_low_v = cm_first
let top_plate_cm_high_v = cm_last

* POLARITY
* decisions read at the end of clk high and held at the end of clk low
let wrong = 0
let k = 0
let outp_read = 0
let outn_read = 0
let outp_held = 0
repeat 9
  let expect = (k % 2 eq 1)
  let tread = t0 + k * period + 0.5 * period - 0.3n
  let theld = t0 + (k + 1) * period - 1.2n
  unlet outp_read outn_read outp_held
  meas tran outp_read find v(outp) at=$&tread
  meas tran outn_read find v(outn) at=$&tread
  meas tran outp_held find v(outp) at=$&theld
  if ((outp_read > half) ne expect) | ((outn_read > half) eq expect)
    let wrong = wrong + 1
  end
  if ((outp_held > half) ne expect)
    let wrong = wrong + 1
  end
  let k = k + 1
end
let wrong_decisions = wrong

* CURRENTS AND CLOCK LOAD
* static current with clk low before the clock starts; clk pin charge of one rising edge
let tr1 = t0 + period - 1n
let tq = tr1 + 3n
let tend = t0 + 8 * period
meas tran istatic avg i(vmeas_comp) from=180n to=240n
meas tran iclock avg i(vmeas_comp) from=$&t0 to=$&tend
meas tran qclk integ i(vclk) from=$&tr1 to=$&tq
meas tran pre_cm avg v(xdut.pre_p) from=180n to=240n
let idd_static_ua = istatic * 1e6
let idd_clocked_ua = iclock * 1e6
let clk_load_ff = -qclk / vdd_level * 1e15
let latch_cm_v = pre_cm
print delay_ns wrong_decisions
print delay_078_ns delay_082_ns delay_086_ns delay_090_ns top_plate_cm_low_v top_plate_cm_high_v
print idd_static_ua idd_clocked_ua clk_load_ff latch_cm_v
.endc
.end
