fit: channel skew from both channels' top-plate switch gate edges at one sampling edge, and the comparator
* clock delay of each clock gate

* The clock buffer, both channels' clock gates, samplers and comparators (in reset), and the bias cell, as
* in the skew bench, but both channels track from rising edge 2 to 3 and sample on the same falling edge
* 3.5: the two clock paths race from one clk_int edge, and the run is a third as long. cmp_en rises on edge 4,
* so that each clock gate's comparator clock rises once, after rising edge 5 of clk_int. Edges are counted
* from 0 at tclk/4; VDD ramps in 20 ns with PD high, and PD falls before edge 2.
.param tclk = {1/60e6}
.func edge(n) {tclk/4 + n*tclk + 0.3n}
.param t_end = {tclk/4 + 5*tclk + 8n}

* CDAC ARRAY
* The cdac's array lumped a bottom-plate net, with its top-plate wire estimates and its first hold inverter
.subckt cdac_array topp topn
+ bplp8 bplp7 bplp6 bplp5 bplp4 bplp3 bplp2 bplp1 bplp0 bphp8 bphp7 bphp6 bphp5 bphp4 bphp3 bphp2 bphp1 bphp0
+ bpln8 bpln7 bpln6 bpln5 bpln4 bpln3 bpln2 bpln1 bpln0 bphn8 bphn7 bphn6 bphn5 bphn4 bphn3 bphn2 bphn1 bphn0
+ hold vdd vss
xcbplp8 topp bplp8 cap_cmim w=1.2u l=1.2u ; 1 half-unit
xcbplp7 topp bplp7 cap_cmim w=1.2u l=153.6u ; 128 half-units
xcbplp6 topp bplp6 cap_cmim w=1.2u l=76.8u ; 64 half-units
xcbplp5 topp bplp5 cap_cmim w=1.2u l=38.4u ; 32 half-units
xcbplp4 topp bplp4 cap_cmim w=1.2u l=19.2u ; 16 half-units
xcbplp3 topp bplp3 cap_cmim w=1.2u l=9.6u ; 8 half-units
xcbplp2 topp bplp2 cap_cmim w=1.2u l=4.8u ; 4 half-units
xcbplp1 topp bplp1 cap_cmim w=1.2u l=2.4u ; 2 half-units
xcbplp0 topp bplp0 cap_cmim w=1.2u l=1.2u ; 1 half-unit
xcbphp8 topp bphp8 cap_cmim w=1.2u l=1.2u ; 1 half-unit
xcbphp7 topp bphp7 cap_cmim w=1.2u l=153.6u ; 128 half-units
xcbphp6 topp bphp6 cap_cmim w=1.2u l=76.8u ; 64 half-units
xcbphp5 topp bphp5 cap_cmim w=1.2u l=38.4u ; 32 half-units
xcbphp4 topp bphp4 cap_cmim w=1.2u l=19.2u ; 16 half-units
xcbphp3 topp bphp3 cap_cmim w=1.2u l=9.6u ; 8 half-units
xcbphp2 topp bphp2 cap_cmim w=1.2u l=4.8u ; 4 half-units
xcbphp1 topp bphp1 cap_cmim w=1.2u l=2.4u ; 2 half-units
xcbphp0 topp bphp0 cap_cmim w=1.2u l=1.2u ; 1 half-unit
xcbpln8 topn bpln8 cap_cmim w=1.2u l=1.2u ; 1 half-unit
xcbpln7 topn bpln7 cap_cmim w=1.2u l=153.6u ; 128 half-units
xcbpln6 topn bpln6 cap_cmim w=1.2u l=76.8u ; 64 half-units
xcbpln5 topn bpln5 cap_cmim w=1.2u l=38.4u ; 32 half-units
xcbpln4 topn bpln4 cap_cmim w=1.2u l=19.2u ; 16 half-units
xcbpln3 topn bpln3 cap_cmim w=1.2u l=9.6u ; 8 half-units
xcbpln2 topn bpln2 cap_cmim w=1.2u l=4.8u ; 4 half-units
xcbpln1 topn bpln1 cap_cmim w=1.2u l=2.4u ; 2 half-units
xcbpln0 topn bpln0 cap_cmim w=1.2u l=1.2u ; 1 half-unit
xcbphn8 topn bphn8 cap_cmim w=1.2u l=1.2u ; 1 half-unit
xcbphn7 topn bphn7 cap_cmim w=1.2u l=153.6u ; 128 half-units
xcbphn6 topn bphn6 cap_cmim w=1.2u l=76.8u ; 64 half-units
xcbphn5 topn bphn5 cap_cmim w=1.2u l=38.4u ; 32 half-units
xcbphn4 topn bphn4 cap_cmim w=1.2u l=19.2u ; 16 half-units
xcbphn3 topn bphn3 cap_cmim w=1.2u l=9.6u ; 8 half-units
xcbphn2 topn bphn2 cap_cmim w=1.2u l=4.8u ; 4 half-units
xcbphn1 topn bphn1 cap_cmim w=1.2u l=2.4u ; 2 half-units
xcbphn0 topn bphn0 cap_cmim w=1.2u l=1.2u ; 1 half-unit
cwiretopp topp vss 50f
cwiretopn topn vss 50f
xmphold1 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the cdac's
xmnhold1 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the cdac's
.ends cdac_array

* SUPPLY AND REFERENCES
vsupply vdd_src 0 pwl(0 0 20n {vdd})
rsupply vdd_src vdd 1
vvrefp vrefp_src 0 pwl(0 0 20n {vrefp})
rvrefp vrefp_src vrefp 50
vvrefn vrefn_src 0 pwl(0 0 20n {vrefn})
rvrefn vrefn_src vrefn 50

* INPUT
vinp vinp_src 0 {vcm}
rvinp vinp_src vinp 50
vinn vinn_src 0 {vcm}
rvinn vinn_src vinn 50

* CLOCK AND POWER-DOWN
vclk clk_src 0 pulse(0 {vdd} {tclk/4} 200p 200p {tclk/2-200p} {tclk})
rclk clk_src clk 50
vpd pd_src 0 pwl(0 0 20n {vdd} 22n {vdd} 22.2n 0)
rpd pd_src pd 50

* CONTROLLER OUTPUTS
vtrack track_src 0 pwl(0 0 {edge(2)} 0 {edge(2)+150p} {vdd} {edge(3)} {vdd} {edge(3)+150p} 0)
rtrack0 track_src track0 1k
rtrack1 track_src track1 1k
vcmp_en cmp_en_src 0 pwl(0 0 {edge(4)} 0 {edge(4)+150p} {vdd})
rcmp_en0 cmp_en_src cmp_en0 1k
rcmp_en1 cmp_en_src cmp_en1 1k

* CLOCK PATH AND CHANNELS
* While the top-plate switches open, hold is low and every cdac switch and rail is off, so the sampler's load
* is the cdac's array: here each bottom-plate net has one kit capacitor of its units' area. The full cdac
* would add 4096 nodes to each run for no change at this edge.
xclkbuf clk pd clk_int vdd 0 clkbuf
xbias pd vbn vdd 0 bias
xclkgate0 clk_int track0 cmp_en0 samp0 cclk0 vdd 0 clkgate
xsampler0 vinp vinn
+ bplp8_0 bplp7_0 bplp6_0 bplp5_0 bplp4_0 bplp3_0 bplp2_0 bplp1_0 bplp0_0 bphp8_0 bphp7_0 bphp6_0 bphp5_0 bphp4_0 bphp3_0 bphp2_0 bphp1_0 bphp0_0
+ bpln8_0 bpln7_0 bpln6_0 bpln5_0 bpln4_0 bpln3_0 bpln2_0 bpln1_0 bpln0_0 bphn8_0 bphn7_0 bphn6_0 bphn5_0 bphn4_0 bphn3_0 bphn2_0 bphn1_0 bphn0_0
+ topp0 topn0 vrefp samp0 hold0 vdd 0 sampler
xarray0 topp0 topn0
+ bplp8_0 bplp7_0 bplp6_0 bplp5_0 bplp4_0 bplp3_0 bplp2_0 bplp1_0 bplp0_0 bphp8_0 bphp7_0 bphp6_0 bphp5_0 bphp4_0 bphp3_0 bphp2_0 bphp1_0 bphp0_0
+ bpln8_0 bpln7_0 bpln6_0 bpln5_0 bpln4_0 bpln3_0 bpln2_0 bpln1_0 bpln0_0 bphn8_0 bphn7_0 bphn6_0 bphn5_0 bphn4_0 bphn3_0 bphn2_0 bphn1_0 bphn0_0
+ hold0 vdd 0 cdac_array
xcomparator0 topn0 topp0 cclk0 cmp0 cmpb0 vbn vdd 0 comparator
ccmp0 cmp0 0 10f

xclkgate1 clk_int track1 cmp_en1 samp1 cclk1 vdd 0 clkgate
xsampler1 vinp vinn
+ bplp8_1 bplp7_1 bplp6_1 bplp5_1 bplp4_1 bplp3_1 bplp2_1 bplp1_1 bplp0_1 bphp8_1 bphp7_1 bphp6_1 bphp5_1 bphp4_1 bphp3_1 bphp2_1 bphp1_1 bphp0_1
+ bpln8_1 bpln7_1 bpln6_1 bpln5_1 bpln4_1 bpln3_1 bpln2_1 bpln1_1 bpln0_1 bphn8_1 bphn7_1 bphn6_1 bphn5_1 bphn4_1 bphn3_1 bphn2_1 bphn1_1 bphn0_1
+ topp1 topn1 vrefp samp1 hold1 vdd 0 sampler
xarray1 topp1 topn1
+ bplp8_1 bplp7_1 bplp6_1 bplp5_1 bplp4_1 bplp3_1 bplp2_1 bplp1_1 bplp0_1 bphp8_1 bphp7_1 bphp6_1 bphp5_1 bphp4_1 bphp3_1 bphp2_1 bphp1_1 bphp0_1
+ bpln8_1 bpln7_1 bpln6_1 bpln5_1 bpln4_1 bpln3_1 bpln2_1 bpln1_1 bpln0_1 bphn8_1 bphn7_1 bphn6_1 bphn5_1 bphn4_1 bphn3_1 bphn2_1 bphn1_1 bphn0_1
+ hold1 vdd 0 cdac_array
xcomparator1 topn1 topp1 cclk1 cmp1 cmpb1 vbn vdd 0 comparator
ccmp1 cmp1 0 10f

.csparam vhalf = {vdd/2}
.csparam before_fifth = {tclk/4 + 5*tclk - 2n}
.options method=gear reltol=1e-3
.save v(xsampler0.gtop) v(xsampler1.gtop) v(clk_int) v(cclk0) v(cclk1)
.tran 50p {t_end} 0 200p

.control
run
meas tran gate0 when v(xsampler0.gtop)=$&vhalf rise=1 td=50n
meas tran gate1 when v(xsampler1.gtop)=$&vhalf rise=1 td=50n
echo "fit_gates $&gate0 $&gate1"
meas tran clock5 when v(clk_int)=$&vhalf rise=1 td=$&before_fifth
meas tran cclk0 when v(cclk0)=$&vhalf rise=1
meas tran cclk1 when v(cclk1)=$&vhalf rise=1
echo "fit_cclk $&clock5 $&cclk0 $&cclk1"
.endc
.end
