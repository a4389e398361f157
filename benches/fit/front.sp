fit: both channels' DAC steps near balance, top-plate gain, and sampled distortion from a short coherent run

* Both channels' sampler, cdac and comparator (in reset, as between decisions) on one bias cell. front.inc,
* written by the fit, holds the samp, control and input sources and the read times:
* 1. both channels sample mid scale (first track), and the bias settles;
* 2. every control is stepped near balance, each bit with the other kind's lower bits (up7 with dn6 to
*    dn0, about +1 LSB), so the comparator's input capacitance sits where the SAR decides; the lower bits
*    join 8 ns after the bit, as in the dac bench, and the step is read settled 20 ns after the bit's edge;
* 3. a coherent sine of 4 samples a channel, channel 1 half a sample period after channel 0 (8 phases of
*    one cycle in all), each sample brought near balance by its ideal SAR code through the cdac's drivers,
*    its residue read before the next track. A track and hold costs about 7 CPU seconds at ss_cold, so the
*    run is this short to keep every fit of a corner within its 3 CPU minutes.
.include front.inc

* SUPPLY AND REFERENCES
vsupply vdd_source 0 pwl(0 0 2n {vdd})
rsupply vdd_source vdd 1
vrefp_source vrefp_source 0 pwl(0 0 2n {vrefp})
rrefp vrefp_source vrefp 50
vrefn_source vrefn_source 0 pwl(0 0 2n {vrefn})
rrefn vrefn_source vrefn 50

* BIAS AND COMPARATOR CLOCK
vpd pd_source 0 0
rpd pd_source pd 50
xbias pd vbn vdd 0 bias
vcclk cclk_source 0 0
rcclk cclk_source cclk 50

* CHANNEL 0
xsampler0 vinp vinn
+ bplp8_0 bplp7_0 bplp6_0 bplp5_0 bplp4_0 bplp3_0 bplp2_0 bplp1_0 bplp0_0 bphp8_0 bphp7_0 bphp6_0 bphp5_0 bphp4_0 bphp3_0 bphp2_0 bphp1_0 bphp0_0
+ bpln8_0 bpln7_0 bpln6_0 bpln5_0 bpln4_0 bpln3_0 bpln2_0 bpln1_0 bpln0_0 bphn8_0 bphn7_0 bphn6_0 bphn5_0 bphn4_0 bphn3_0 bphn2_0 bphn1_0 bphn0_0
+ topp0 topn0 vrefp samp0 hold0 vdd 0 sampler
xcdac0 topp0 topn0
+ bplp8_0 bplp7_0 bplp6_0 bplp5_0 bplp4_0 bplp3_0 bplp2_0 bplp1_0 bplp0_0 bphp8_0 bphp7_0 bphp6_0 bphp5_0 bphp4_0 bphp3_0 bphp2_0 bphp1_0 bphp0_0
+ bpln8_0 bpln7_0 bpln6_0 bpln5_0 bpln4_0 bpln3_0 bpln2_0 bpln1_0 bpln0_0 bphn8_0 bphn7_0 bphn6_0 bphn5_0 bphn4_0 bphn3_0 bphn2_0 bphn1_0 bphn0_0
+ up0_7 up0_6 up0_5 up0_4 up0_3 up0_2 up0_1 up0_0 dn0_7 dn0_6 dn0_5 dn0_4 dn0_3 dn0_2 dn0_1 dn0_0
+ hold0 vrefp vrefn vdd 0 cdac
xcomparator0 topn0 topp0 cclk cmp0 cmpb0 vbn vdd 0 comparator
ccmp0 cmp0 0 10f
ccmpb0 cmpb0 0 10f

* CHANNEL 1
xsampler1 vinp vinn
+ bplp8_1 bplp7_1 bplp6_1 bplp5_1 bplp4_1 bplp3_1 bplp2_1 bplp1_1 bplp0_1 bphp8_1 bphp7_1 bphp6_1 bphp5_1 bphp4_1 bphp3_1 bphp2_1 bphp1_1 bphp0_1
+ bpln8_1 bpln7_1 bpln6_1 bpln5_1 bpln4_1 bpln3_1 bpln2_1 bpln1_1 bpln0_1 bphn8_1 bphn7_1 bphn6_1 bphn5_1 bphn4_1 bphn3_1 bphn2_1 bphn1_1 bphn0_1
+ topp1 topn1 vrefp samp1 hold1 vdd 0 sampler
xcdac1 topp1 topn1
+ bplp8_1 bplp7_1 bplp6_1 bplp5_1 bplp4_1 bplp3_1 bplp2_1 bplp1_1 bplp0_1 bphp8_1 bphp7_1 bphp6_1 bphp5_1 bphp4_1 bphp3_1 bphp2_1 bphp1_1 bphp0_1
+ bpln8_1 bpln7_1 bpln6_1 bpln5_1 bpln4_1 bpln3_1 bpln2_1 bpln1_1 bpln0_1 bphn8_1 bphn7_1 bphn6_1 bphn5_1 bphn4_1 bphn3_1 bphn2_1 bphn1_1 bphn0_1
+ up1_7 up1_6 up1_5 up1_4 up1_3 up1_2 up1_1 up1_0 dn1_7 dn1_6 dn1_5 dn1_4 dn1_3 dn1_2 dn1_1 dn1_0
+ hold1 vrefp vrefn vdd 0 cdac
xcomparator1 topn1 topp1 cclk cmp1 cmpb1 vbn vdd 0 comparator
ccmp1 cmp1 0 10f
ccmpb1 cmpb1 0 10f

* Power-up from zero with samp low, as the sampler bench: the halves settle on the references first.
.options method=gear reltol=1e-3
.tran 5n {t_end} uic

.control
save v(topp0) v(topn0) v(topp1) v(topn1)
run
set wr_singlescale
set wr_vecnames
let top0 = v(topp0) - v(topn0)
let top1 = v(topp1) - v(topn1)
wrdata front.txt top0 top1
echo "fit_front_done"
.endc
.end
