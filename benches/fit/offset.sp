fit: both channels' comparator offsets by bisection, and decision time at every step's input size

* Each step is one short decision from a fresh operating point (latch in reset, preamp settled, bias
* running), both comparators at once on one bias cell; the run keeps its mismatch draw across alterparam
* and reset. Top plates at 0.85 V, the middle of the 0.81 to 0.88 V that the top bench shows in decisions.
.param cm_in=0.85 vdiff0=0 vdiff1=0

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vpd pd 0 0
xbias pd vbn vdd 0 bias

* HOLD SWITCHES
* 1.2 pF top plates released 1 ns before the clock edge, so kickback acts on a held node
vopen open_source 0 pwl(0 0 0.5n 0 0.7n {vdd})
ropen open_source open 50
xmp_open1 openb open vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic inverter
xmn_open1 openb open 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_open2 gate openb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.84p ad=1.84p ps=8.92u pd=8.92u ; drives 4 x 30 fF of switch gate
xmn_open2 gate openb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.92p ad=0.92p ps=4.92u pd=4.92u

vinp0_source inp0_source 0 {cm_in+vdiff0/2}
vinn0_source inn0_source 0 {cm_in-vdiff0/2}
rinp0_source inp0_source inp0_drive 50
rinn0_source inn0_source inn0_drive 50
xmp_holdp0 inp0_drive gate inp0 vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.4p ad=3.8p ps=24.4u pd=20.8u ; 330 ohm at ss_cold: 0.5 ns on 1.2 pF
xmp_holdn0 inn0_drive gate inn0 vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.4p ad=3.8p ps=24.4u pd=20.8u
xctop_p0 inp0 0 cap_cmim w=28u l=28u ; 1.2 pF top plate
xctop_n0 inn0 0 cap_cmim w=28u l=28u

vinp1_source inp1_source 0 {cm_in+vdiff1/2}
vinn1_source inn1_source 0 {cm_in-vdiff1/2}
rinp1_source inp1_source inp1_drive 50
rinn1_source inn1_source inn1_drive 50
xmp_holdp1 inp1_drive gate inp1 vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.4p ad=3.8p ps=24.4u pd=20.8u ; as channel 0's
xmp_holdn1 inn1_drive gate inn1 vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.4p ad=3.8p ps=24.4u pd=20.8u
xctop_p1 inp1 0 cap_cmim w=28u l=28u
xctop_n1 inn1 0 cap_cmim w=28u l=28u

* CLOCK AND COMPARATORS
vclk clk_source 0 pwl(0 0 1.5n 0 1.7n {vdd})
rclk clk_source clk 50
xcomparator0 inp0 inn0 clk outp0 outn0 vbn vdd 0 comparator
cload_p0 outp0 0 10f
cload_n0 outn0 0 10f
xcomparator1 inp1 inn1 clk outp1 outn1 vbn vdd 0 comparator
cload_p1 outp1 0 10f
cload_n1 outn1 0 10f

.csparam half={vdd/2}
.options method=gear reltol=1e-4
.save v(clk) v(outp0) v(outn0) v(outp1) v(outn1) v(xcomparator0.sb_p) v(xcomparator0.sb_n) v(xcomparator1.sb_p) v(xcomparator1.sb_n)
* Maximum step 10 ps, half the time points of the former 5 ps (tstep, the default): a decision time lies within
* 1 ps of a 2 ps run's, an offset within about 0.01 mV of a 5 ps run's; 20 ps moved decision times by 3 to 13 ps.
.tran 5p 6n 0 10p

.control
* offset = the differential input at which the decision flips; 10 halvings of +-25 mV end at 0.05 mV.
* Decision time: clock at half VDD to the first active-low set output of the StrongARM at half VDD.
set low0 = -25e-3
set high0 = 25e-3
set low1 = -25e-3
set high1 = 25e-3
let step = 0
repeat 10
  let middle0 = ($low0 + $high0) / 2
  let middle1 = ($low1 + $high1) / 2
  set middle0 = "$&middle0"
  set middle1 = "$&middle1"
  alterparam vdiff0 = $middle0
  alterparam vdiff1 = $middle1
  reset
  run
  meas tran clock_edge when v(clk)=$&half rise=1
  let difference0 = v(outp0) - v(outn0)
  let difference1 = v(outp1) - v(outn1)
  meas tran decision0 find difference0 at=5.5n
  meas tran decision1 find difference1 at=5.5n
  let setp0 = 1
  let setn0 = 1
  let setp1 = 1
  let setn1 = 1
  meas tran setp0 when v(xcomparator0.sb_p)=$&half fall=1 > /dev/null
  meas tran setn0 when v(xcomparator0.sb_n)=$&half fall=1 > /dev/null
  meas tran setp1 when v(xcomparator1.sb_p)=$&half fall=1 > /dev/null
  meas tran setn1 when v(xcomparator1.sb_n)=$&half fall=1 > /dev/null
  let delay0 = (setp0 + setn0 - abs(setp0 - setn0)) / 2 - clock_edge
  let delay1 = (setp1 + setn1 - abs(setp1 - setn1)) / 2 - clock_edge
  echo "fit_step $&step $middle0 $&decision0 $&delay0 $middle1 $&decision1 $&delay1"
  if decision0 > 0
    set high0 = $middle0
  else
    set low0 = $middle0
  end
  if decision1 > 0
    set high1 = $middle1
  else
    set low1 = $middle1
  end
  let step = step + 1
end
* An offset beyond the +-25 mV bracket leaves one end untouched: the fit stops on this line.
if ($low0 = -25e-3) | ($high0 = 25e-3) | ($low1 = -25e-3) | ($high1 = 25e-3)
  echo "fit_offset_outside_bracket $low0 $high0 $low1 $high1"
end
let offset0 = ($low0 + $high0) / 2
let offset1 = ($low1 + $high1) / 2
echo "fit_offset $&offset0 $&offset1"
.endc
.end
