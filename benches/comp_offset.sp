comparator input-referred offset by bisection, one mismatch sample

* Each step is one short decision from a fresh operating point (latch in reset, preamp settled,
* bias loop running); the run keeps its mismatch draw across alterparam and reset.
.param cm_in=0.79 vdiff=0

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vpd pd 0 0
xbias pd vbn vdd 0 bias

* HELD INPUT SOURCE
* 1.2 pF top plates, released 1 ns before the clock edge so that kickback acts on a held node
vinp_source inp_source 0 {cm_in+vdiff/2}
vinn_source inn_source 0 {cm_in-vdiff/2}
rinp_source inp_source inp_drive 50
rinn_source inn_source inn_drive 50
vhold hold 0 pwl(0 1 0.5n 1 0.6n 0)
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e13
sinp inp_drive inp hold 0 hold_switch
sinn inn_drive inn hold 0 hold_switch
ctop_p inp 0 1.2p
ctop_n inn 0 1.2p

* CLOCK AND COMPARATOR
vclk clk_source 0 pwl(0 0 1.5n 0 1.7n {vdd})
rclk clk_source clk 50
xdut inp inn clk outp outn vbn vdd 0 comparator
cload_p outp 0 10f
cload_n outn 0 10f

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(vbn)
.tran 5p 5n

.control
* offset = the differential input at which the decision flips; 10 halvings of +-25 mV end at 0.05 mV
set low = -25e-3
set high = 25e-3
repeat 10
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vdiff = $middle
  reset
  run
  let difference = v(outp) - v(outn)
  meas tran decision find difference at=4.5n
  if decision > 0
    set high = $middle
  else
    set low = $middle
  end
end
let offset_mv = ($low + $high) / 2 * 1e3
print offset_mv
.endc
.end
