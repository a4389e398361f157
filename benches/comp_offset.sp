comparator input-referred offset by bisection at the highest top-plate CM, one mismatch sample

* Each step is one short decision from a fresh operating point (latch in reset, preamp settled,
* bias loop running); the run keeps its mismatch draw across alterparam and reset.
.include spice/bias.spice

* the hold switch's charge lifts the plates by about 8 mV, to 0.90 V
.param cm_in=0.896 vdiff=0

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 1
vpd pd 0 0
xbias pd vbn vdd 0 bias

* HOLD SWITCHES
* 1.2 pF top plates, released 1 ns before the clock edge so that kickback acts on a held node;
* open is high, through two inverters to the PMOS switch gates
vinp_source inp_source 0 {cm_in+vdiff/2}
vinn_source inn_source 0 {cm_in-vdiff/2}
rinp_source inp_source inp_drive 50
rinn_source inn_source inn_drive 50
vopen open_source 0 pwl(0 0 0.5n 0 0.7n {vdd})
ropen open_source open 50
xmp_open1 openb open vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic inverter
xmn_open1 openb open 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_open2 gate openb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.84p ad=1.84p ps=8.92u pd=8.92u ; drives 2 x 30 fF of switch gate
xmn_open2 gate openb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=0.92p ad=0.92p ps=4.92u pd=4.92u
xmp_holdp inp_drive gate inp vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.4p ad=3.8p ps=24.4u pd=20.8u ; 330 ohm at ss_cold: 0.5 ns on 1.2 pF
xmp_holdn inn_drive gate inn vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=4.4p ad=3.8p ps=24.4u pd=20.8u
xctop_p inp 0 cap_cmim w=28u l=28u ; 1.2 pF top plate
xctop_n inn 0 cap_cmim w=28u l=28u

* CLOCK AND COMPARATOR
vclk clk_source 0 pwl(0 0 1.5n 0 1.7n {vdd})
rclk clk_source clk 50
xdut inp inn clk outp outn vbn vdd 0 comparator
cload_p outp 0 10f
cload_n outn 0 10f

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(vbn) v(inp) v(inn)
* Maximum step 10 ps, half the time points of the former 5 ps (tstep, the default): an offset within about
* 0.01 mV of a 5 ps run's; 50 ps moved two of five samples by one and two 0.049 mV steps of the bisection.
* The decision is read 2.3 ns after the clock edge and the run ends there: decided in 0.34 ns at tt and 0.95 ns at
* ss_cold for 0.8 mV (datasheet), with the fitted tau of 34 and 118 ps a latch 1 uV from its offset settles
* within about 0.6 and 1.8 ns.
.tran 5p 3.9n 0 10p

.control
* offset = the differential input at which the decision flips; 9 halvings of +-12.5 mV end at 0.05 mV, on the
* grid of the former 10 halvings of +-25 mV (5.4 sigma of the 30 samples' 2.3 mV at tt), one decision fewer
set low = -12.5e-3
set high = 12.5e-3
repeat 9
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vdiff = $middle
  reset
  run
  let difference = v(outp) - v(outn)
  meas tran decision find difference at=3.9n
  if decision > 0
    set high = $middle
  else
    set low = $middle
  end
end
* An offset beyond the bracket leaves one end untouched: the bench then prints an error and no figure.
if ($low = -12.5e-3) | ($high = 12.5e-3)
  echo "Error: the offset lies outside the bisection's bracket of +-12.5 mV (low $low, high $high)"
  quit
end
let offset_mv = ($low + $high) / 2 * 1e3
let cm_held = (v(inp) + v(inn)) / 2
meas tran cm_edge find cm_held at=1.6n
let top_plate_cm_v = cm_edge
print offset_mv top_plate_cm_v
.endc
.end
