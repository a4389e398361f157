twinsar channel-to-channel skew: both channels' top-plate switch gate edges, six cycles apart

* The clock path alone, as the macro wires it: the clock buffer, both channels' clock gates and both samplers
* (the drawn sampler runs from its extraction), with the loads that the path sees. The row times the sampling
* edge from CLK through clk_int, samp, sampb and track to gtop; each channel's gtop edge is measured, and the
* skew is channel 1's edge less channel 0's less six clock periods.
* The clock-path instances come first, so that each sample's mismatch draws on the path do not depend on the
* loads placed after them.
* The bench starts from its operating point with VDD up and PD low: the clock buffer's enable latch, both clock
* gates' latches (transparent while CLK is low) and the samplers' hold logic each have one DC solution there,
* so no supply ramp and no power-down phase are needed. Edges are counted from 0 at tclk/4. Channel 0 tracks
* from edge 0 and samples on falling edge 1.5; channel 1, six cycles later as in the macro, tracks from edge 6
* and samples on falling edge 7.5, on the same clk_int node. One cycle of tracking in place of the macro's two:
* the sampler settles within about 2 ns of samp rising (hold delay 1.1 ns at ss_cold, tau 0.3 ns).
.param tclk = {1/60e6}
.func edge(n) {tclk/4 + n*tclk + 0.3n}
.param t_end = {tclk/4 + 7.5*tclk + 2n}

* SUPPLY AND REFERENCE
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 1
vvrefp vrefp_src 0 {vrefp}
rvrefp vrefp_src vrefp 50

* INPUT
vinp vinp_src 0 {vcm}
rvinp vinp_src vinp 50
vinn vinn_src 0 {vcm}
rvinn vinn_src vinn 50

* CLOCK AND POWER-DOWN
vclk clk_src 0 pulse(0 {vdd} {tclk/4} 200p 200p {tclk/2-200p} {tclk})
rclk clk_src clk 50
vpd pd 0 0

* CONTROLLER OUTPUTS
vtrack0 track0_src 0 pwl(0 0 {edge(0)} 0 {edge(0)+150p} {vdd} {edge(1)} {vdd} {edge(1)+150p} 0)
rtrack0 track0_src track0 1k
vtrack1 track1_src 0 pwl(0 0 {edge(6)} 0 {edge(6)+150p} {vdd} {edge(7)} {vdd} {edge(7)+150p} 0)
rtrack1 track1_src track1 1k
vcmp_en cmp_en_src 0 0
rcmp_en0 cmp_en_src cmp_en0 1k
rcmp_en1 cmp_en_src cmp_en1 1k

* CLOCK PATH
xclkbuf clk pd clk_int vdd 0 clkbuf
xclkgate0 clk_int track0 cmp_en0 samp0 cclk0 vdd 0 clkgate
xsampler0 vinp vinn
+ bplp8_0 bplp7_0 bplp6_0 bplp5_0 bplp4_0 bplp3_0 bplp2_0 bplp1_0 bplp0_0 bphp8_0 bphp7_0 bphp6_0 bphp5_0 bphp4_0 bphp3_0 bphp2_0 bphp1_0 bphp0_0
+ bpln8_0 bpln7_0 bpln6_0 bpln5_0 bpln4_0 bpln3_0 bpln2_0 bpln1_0 bpln0_0 bphn8_0 bphn7_0 bphn6_0 bphn5_0 bphn4_0 bphn3_0 bphn2_0 bphn1_0 bphn0_0
+ topp0 topn0 vrefp samp0 hold0 vdd 0 sampler
xclkgate1 clk_int track1 cmp_en1 samp1 cclk1 vdd 0 clkgate
xsampler1 vinp vinn
+ bplp8_1 bplp7_1 bplp6_1 bplp5_1 bplp4_1 bplp3_1 bplp2_1 bplp1_1 bplp0_1 bphp8_1 bphp7_1 bphp6_1 bphp5_1 bphp4_1 bphp3_1 bphp2_1 bphp1_1 bphp0_1
+ bpln8_1 bpln7_1 bpln6_1 bpln5_1 bpln4_1 bpln3_1 bpln2_1 bpln1_1 bpln0_1 bphn8_1 bphn7_1 bphn6_1 bphn5_1 bphn4_1 bphn3_1 bphn2_1 bphn1_1 bphn0_1
+ topp1 topn1 vrefp samp1 hold1 vdd 0 sampler

* LOADS
* CDAC ARRAY: while the top-plate switches open, hold is low and every cdac switch and rail is off, so the
* sampler sees the array alone: each bottom-plate net is one capacitor of its units' area to its top plate, as
* the kit's cmim_core model gives it at the corner (no series 55 mohm, no internal node, no unit mismatch:
* neither reaches gtop), with the top-plate wire estimate. hold drives the cdac's first hold inverter.
.subckt cdac_array topp topn
+ bplp8 bplp7 bplp6 bplp5 bplp4 bplp3 bplp2 bplp1 bplp0 bphp8 bphp7 bphp6 bphp5 bphp4 bphp3 bphp2 bphp1 bphp0
+ bpln8 bpln7 bpln6 bpln5 bpln4 bpln3 bpln2 bpln1 bpln0 bphn8 bphn7 bphn6 bphn5 bphn4 bphn3 bphn2 bphn1 bphn0
+ hold vdd vss
cbplp8 topp bplp8 cmim_core w=1.2 l=1.2 ; 1 half-unit
cbplp7 topp bplp7 cmim_core w=1.2 l=153.6 ; 128 half-units
cbplp6 topp bplp6 cmim_core w=1.2 l=76.8 ; 64 half-units
cbplp5 topp bplp5 cmim_core w=1.2 l=38.4 ; 32 half-units
cbplp4 topp bplp4 cmim_core w=1.2 l=19.2 ; 16 half-units
cbplp3 topp bplp3 cmim_core w=1.2 l=9.6 ; 8 half-units
cbplp2 topp bplp2 cmim_core w=1.2 l=4.8 ; 4 half-units
cbplp1 topp bplp1 cmim_core w=1.2 l=2.4 ; 2 half-units
cbplp0 topp bplp0 cmim_core w=1.2 l=1.2 ; 1 half-unit
cbphp8 topp bphp8 cmim_core w=1.2 l=1.2 ; 1 half-unit
cbphp7 topp bphp7 cmim_core w=1.2 l=153.6 ; 128 half-units
cbphp6 topp bphp6 cmim_core w=1.2 l=76.8 ; 64 half-units
cbphp5 topp bphp5 cmim_core w=1.2 l=38.4 ; 32 half-units
cbphp4 topp bphp4 cmim_core w=1.2 l=19.2 ; 16 half-units
cbphp3 topp bphp3 cmim_core w=1.2 l=9.6 ; 8 half-units
cbphp2 topp bphp2 cmim_core w=1.2 l=4.8 ; 4 half-units
cbphp1 topp bphp1 cmim_core w=1.2 l=2.4 ; 2 half-units
cbphp0 topp bphp0 cmim_core w=1.2 l=1.2 ; 1 half-unit
cbpln8 topn bpln8 cmim_core w=1.2 l=1.2 ; 1 half-unit
cbpln7 topn bpln7 cmim_core w=1.2 l=153.6 ; 128 half-units
cbpln6 topn bpln6 cmim_core w=1.2 l=76.8 ; 64 half-units
cbpln5 topn bpln5 cmim_core w=1.2 l=38.4 ; 32 half-units
cbpln4 topn bpln4 cmim_core w=1.2 l=19.2 ; 16 half-units
cbpln3 topn bpln3 cmim_core w=1.2 l=9.6 ; 8 half-units
cbpln2 topn bpln2 cmim_core w=1.2 l=4.8 ; 4 half-units
cbpln1 topn bpln1 cmim_core w=1.2 l=2.4 ; 2 half-units
cbpln0 topn bpln0 cmim_core w=1.2 l=1.2 ; 1 half-unit
cbphn8 topn bphn8 cmim_core w=1.2 l=1.2 ; 1 half-unit
cbphn7 topn bphn7 cmim_core w=1.2 l=153.6 ; 128 half-units
cbphn6 topn bphn6 cmim_core w=1.2 l=76.8 ; 64 half-units
cbphn5 topn bphn5 cmim_core w=1.2 l=38.4 ; 32 half-units
cbphn4 topn bphn4 cmim_core w=1.2 l=19.2 ; 16 half-units
cbphn3 topn bphn3 cmim_core w=1.2 l=9.6 ; 8 half-units
cbphn2 topn bphn2 cmim_core w=1.2 l=4.8 ; 4 half-units
cbphn1 topn bphn1 cmim_core w=1.2 l=2.4 ; 2 half-units
cbphn0 topn bphn0 cmim_core w=1.2 l=1.2 ; 1 half-unit
cwiretopp topp vss 50f
cwiretopn topn vss 50f
xmphold1 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the cdac's
xmnhold1 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the cdac's
.ends cdac_array

xarray0 topp0 topn0
+ bplp8_0 bplp7_0 bplp6_0 bplp5_0 bplp4_0 bplp3_0 bplp2_0 bplp1_0 bplp0_0 bphp8_0 bphp7_0 bphp6_0 bphp5_0 bphp4_0 bphp3_0 bphp2_0 bphp1_0 bphp0_0
+ bpln8_0 bpln7_0 bpln6_0 bpln5_0 bpln4_0 bpln3_0 bpln2_0 bpln1_0 bpln0_0 bphn8_0 bphn7_0 bphn6_0 bphn5_0 bphn4_0 bphn3_0 bphn2_0 bphn1_0 bphn0_0
+ hold0 vdd 0 cdac_array
xarray1 topp1 topn1
+ bplp8_1 bplp7_1 bplp6_1 bplp5_1 bplp4_1 bplp3_1 bplp2_1 bplp1_1 bplp0_1 bphp8_1 bphp7_1 bphp6_1 bphp5_1 bphp4_1 bphp3_1 bphp2_1 bphp1_1 bphp0_1
+ bpln8_1 bpln7_1 bpln6_1 bpln5_1 bpln4_1 bpln3_1 bpln2_1 bpln1_1 bpln0_1 bphn8_1 bphn7_1 bphn6_1 bphn5_1 bphn4_1 bphn3_1 bphn2_1 bphn1_1 bphn0_1
+ hold1 vdd 0 cdac_array

* COMPARATORS
* In reset (cmp_en low, so cclk stays low) a comparator loads the path only through its inputs, on the top
* plates, and its clock input, on the clock gate's cclk. Both are measured on the extracted comparator at
* ss_cold, in reset, inputs at VREFP and biased by the bias cell (AC, 50 MHz to 5 GHz): 24.8 to 27.7 fF an
* input with both inputs driven together, as the gtop edge drives the two top plates, and 9.5 to 9.7 fF on clk.
* The bias cell feeds the comparators alone, so it leaves with them.
ccmpinp0 topn0 0 26f
ccmpinn0 topp0 0 26f
ccmpclk0 cclk0 0 9.7f
ccmpinp1 topn1 0 26f
ccmpinn1 topp1 0 26f
ccmpclk1 cclk1 0 9.7f

.csparam vhalf = {vdd/2}
.csparam tclk = {tclk}
.csparam t_from0 = {edge(1)}
.csparam t_from1 = {edge(7)}
* TIME POINTS AT THE SAMPLING EDGES
* The skew is a difference of two edges 100 ns apart, each found between time points. With the time step left to
* reltol alone, the clk_int term (clk_ps below) read up to 1.1 ps at reltol=1e-4 and the paths up to 2 ps off at
* 1e-3, from where the points fell on each edge (design notes). These two sources connect to nothing: their
* corners put a time point every 10 ps over the 0.9 ns from each sampling clock edge to past gtop, so both edges
* are resolved alike. With them, reltol=1e-3 gives the 1e-4 paths within 0.5 ps and clk_ps under 0.12 ps.
vpoints0 points0 0 pwl(0p 0 10p 1m 20p 0 30p 1m 40p 0 50p 1m 60p 0 70p 1m 80p 0 90p 1m 100p 0 110p 1m 120p 0
+ 130p 1m 140p 0 150p 1m 160p 0 170p 1m 180p 0 190p 1m 200p 0 210p 1m 220p 0 230p 1m 240p 0 250p 1m
+ 260p 0 270p 1m 280p 0 290p 1m 300p 0 310p 1m 320p 0 330p 1m 340p 0 350p 1m 360p 0 370p 1m 380p 0
+ 390p 1m 400p 0 410p 1m 420p 0 430p 1m 440p 0 450p 1m 460p 0 470p 1m 480p 0 490p 1m 500p 0 510p 1m
+ 520p 0 530p 1m 540p 0 550p 1m 560p 0 570p 1m 580p 0 590p 1m 600p 0 610p 1m 620p 0 630p 1m 640p 0
+ 650p 1m 660p 0 670p 1m 680p 0 690p 1m 700p 0 710p 1m 720p 0 730p 1m 740p 0 750p 1m 760p 0 770p 1m
+ 780p 0 790p 1m 800p 0 810p 1m 820p 0 830p 1m 840p 0 850p 1m 860p 0 870p 1m 880p 0 890p 1m 900p 0) td={tclk/4+1.5*tclk}
rpoints0 points0 0 1k
vpoints1 points1 0 pwl(0p 0 10p 1m 20p 0 30p 1m 40p 0 50p 1m 60p 0 70p 1m 80p 0 90p 1m 100p 0 110p 1m 120p 0
+ 130p 1m 140p 0 150p 1m 160p 0 170p 1m 180p 0 190p 1m 200p 0 210p 1m 220p 0 230p 1m 240p 0 250p 1m
+ 260p 0 270p 1m 280p 0 290p 1m 300p 0 310p 1m 320p 0 330p 1m 340p 0 350p 1m 360p 0 370p 1m 380p 0
+ 390p 1m 400p 0 410p 1m 420p 0 430p 1m 440p 0 450p 1m 460p 0 470p 1m 480p 0 490p 1m 500p 0 510p 1m
+ 520p 0 530p 1m 540p 0 550p 1m 560p 0 570p 1m 580p 0 590p 1m 600p 0 610p 1m 620p 0 630p 1m 640p 0
+ 650p 1m 660p 0 670p 1m 680p 0 690p 1m 700p 0 710p 1m 720p 0 730p 1m 740p 0 750p 1m 760p 0 770p 1m
+ 780p 0 790p 1m 800p 0 810p 1m 820p 0 830p 1m 840p 0 850p 1m 860p 0 870p 1m 880p 0 890p 1m 900p 0) td={tclk/4+7.5*tclk}
rpoints1 points1 0 1k

* The trapezoidal rule with a 1 ns maximum step took about a third fewer iterations than gear with 200 ps for the
* same figure within 0.3 ps. clk_ps prints the clk_int term itself: both clock gates load clk_int at both edges,
* so the circuit holds it near zero and it reads the bench's own numerical error.
.options method=trap reltol=1e-3
.save v(xsampler0.gtop) v(xsampler1.gtop) v(clk_int)
.tran 50p {t_end} 0 1n

.control
run
meas tran gate0 when v(xsampler0.gtop)=$&vhalf rise=1 td=$&t_from0
meas tran gate1 when v(xsampler1.gtop)=$&vhalf rise=1 td=$&t_from1
meas tran clk0 when v(clk_int)=$&vhalf fall=1 td=$&t_from0
meas tran clk1 when v(clk_int)=$&vhalf fall=1 td=$&t_from1
let skew_ps = (gate1 - gate0 - 6*tclk)*1e12
let clk_ps = (clk1 - clk0 - 6*tclk)*1e12
let gate0_ns = gate0*1e9
let gate1_ns = gate1*1e9
print gate0_ns gate1_ns skew_ps clk_ps
rusage time
.endc
.end
