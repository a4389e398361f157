comparator decision time from a held 1.2 pF source, 0.8 mV differential

.param cm_in=0.78 vdiff=0.8m
.param period=16.667n t0=250n thold=1n

* SUPPLY, PD, BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vpd pd_source 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
rpd pd_source pd 50
xbias pd vbn vdd 0 bias

* HELD INPUT SOURCE
* the top plates are 1.2 pF each; the bench switches stand for the CDAC, which holds them while the
* comparator decides: they recharge while clk is low and open thold before clk rises
* decisions: cycle 0 negative, 1 positive, 2 negative, 3 positive
.param vp={cm_in+vdiff/2} vn={cm_in-vdiff/2}
vinp_source inp_source 0 pwl(0 {vn} {t0+0.5*period} {vn} {t0+0.5*period+0.2n} {vp}
+ {t0+1.5*period} {vp} {t0+1.5*period+0.2n} {vn} {t0+2.5*period} {vn} {t0+2.5*period+0.2n} {vp})
vinn_source inn_source 0 pwl(0 {vp} {t0+0.5*period} {vp} {t0+0.5*period+0.2n} {vn}
+ {t0+1.5*period} {vn} {t0+1.5*period+0.2n} {vp} {t0+2.5*period} {vp} {t0+2.5*period+0.2n} {vn})
rinp_source inp_source inp_drive 50
rinn_source inn_source inn_drive 50
vhold hold 0 pwl(0 1 {t0-thold} 1 {t0-thold+0.1n} 0
+ {t0+0.5*period+0.3n} 0 {t0+0.5*period+0.4n} 1 {t0+period-thold} 1 {t0+period-thold+0.1n} 0
+ {t0+1.5*period+0.3n} 0 {t0+1.5*period+0.4n} 1 {t0+2*period-thold} 1 {t0+2*period-thold+0.1n} 0
+ {t0+2.5*period+0.3n} 0 {t0+2.5*period+0.4n} 1 {t0+3*period-thold} 1 {t0+3*period-thold+0.1n} 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
sinp inp_drive inp hold 0 hold_switch
sinn inn_drive inn hold 0 hold_switch
ctop_p inp 0 1.2p
ctop_n inn 0 1.2p

* CLOCK
vclk clk_source 0 pulse(0 {vdd} {t0-0.1n} 0.2n 0.2n {0.5*period-0.2n} {period} 4)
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
.tran 5p {t0+4*period} 0 20p

.control
* CM 0.78 V
run
meas tran vdd_level find v(vdd_source) at=10n
let half = vdd_level / 2
let t0 = 250n
let period = 16.667n
let tr1 = t0 + period - 1n
let tr2 = t0 + 2 * period - 1n
let tr3 = t0 + 3 * period - 1n
meas tran rise1 trig v(clk) val=$&half rise=1 td=$&tr1 targ v(outp) val=$&half rise=1 td=$&tr1
meas tran fall2 trig v(clk) val=$&half rise=1 td=$&tr2 targ v(outp) val=$&half fall=1 td=$&tr2
meas tran rise3 trig v(clk) val=$&half rise=1 td=$&tr3 targ v(outp) val=$&half rise=1 td=$&tr3
let delay = max(max(rise1, fall2), rise3)

* decisions read at the end of clk high and held at the end of clk low
let wrong = 0
let k = 0
let outp_read = 0
let outn_read = 0
let outp_held = 0
repeat 4
  let expect = (k % 2 eq 1)
  let tread = t0 + k * period + 0.5 * period - 0.3n
  let theld = t0 + (k + 1) * period - 0.3n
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
set delay_078 = "$&delay"
set wrong_078 = "$&wrong"

* static current with clk low before the clock starts; clk pin charge of one rising edge
let tq = tr1 + 3n
meas tran istatic avg i(vmeas_comp) from=180n to=240n
meas tran iclock avg i(vmeas_comp) from=$&t0 to=$&tr3
meas tran qclk integ i(vclk) from=$&tr1 to=$&tq
meas tran pre_cm avg v(xdut.pre_p) from=180n to=240n
set idd_static_ua = "$&istatic"
set idd_clocked_ua = "$&iclock"
set clk_charge = "$&qclk"
set latch_cm = "$&pre_cm"

* CM 0.80 V
alterparam cm_in=0.80
reset
run
meas tran vdd_level find v(vdd_source) at=10n
let half = vdd_level / 2
let t0 = 250n
let period = 16.667n
let tr1 = t0 + period - 1n
let tr2 = t0 + 2 * period - 1n
let tr3 = t0 + 3 * period - 1n
meas tran rise1 trig v(clk) val=$&half rise=1 td=$&tr1 targ v(outp) val=$&half rise=1 td=$&tr1
meas tran fall2 trig v(clk) val=$&half rise=1 td=$&tr2 targ v(outp) val=$&half fall=1 td=$&tr2
meas tran rise3 trig v(clk) val=$&half rise=1 td=$&tr3 targ v(outp) val=$&half rise=1 td=$&tr3
let delay = max(max(rise1, fall2), rise3)

* decisions read at the end of clk high and held at the end of clk low
let wrong = 0
let k = 0
let outp_read = 0
let outn_read = 0
let outp_held = 0
repeat 4
  let expect = (k % 2 eq 1)
  let tread = t0 + k * period + 0.5 * period - 0.3n
  let theld = t0 + (k + 1) * period - 0.3n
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

let delay_ns = max($delay_078, delay) * 1e9
let wrong_decisions = $wrong_078 + wrong
let idd_static_ua = $idd_static_ua * 1e6
let idd_clocked_ua = $idd_clocked_ua * 1e6
let clk_load_ff = -$clk_charge / vdd_level * 1e15
let latch_cm_v = $latch_cm
print delay_ns wrong_decisions
print idd_static_ua idd_clocked_ua clk_load_ff latch_cm_v
.endc
.end
