.subckt channel vinp vinn vrefp vrefn clk track cmp_en
+ up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ cmp vbn vdd vss

* SAMPLING SWITCHES
xsampler vinp vinn
+ bplp8 bplp7 bplp6 bplp5 bplp4 bplp3 bplp2 bplp1 bplp0 bphp8 bphp7 bphp6 bphp5 bphp4 bphp3 bphp2
+ bphp1 bphp0 bpln8 bpln7 bpln6 bpln5 bpln4 bpln3 bpln2 bpln1 bpln0 bphn8 bphn7 bphn6 bphn5 bphn4
+ bphn3 bphn2 bphn1 bphn0
+ topp topn vrefp samp hold vdd vss sampler

* SPLIT-HALF ARRAY
xcdac topp topn
+ bplp8 bplp7 bplp6 bplp5 bplp4 bplp3 bplp2 bplp1 bplp0 bphp8 bphp7 bphp6 bphp5 bphp4 bphp3 bphp2
+ bphp1 bphp0 bpln8 bpln7 bpln6 bpln5 bpln4 bpln3 bpln2 bpln1 bpln0 bphn8 bphn7 bphn6 bphn5 bphn4
+ bphn3 bphn2 bphn1 bphn0
+ up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ hold vrefp vrefn vdd vss cdac

* DECISION
* A one raises topp, so the residue reaches the comparator with topn on its plus input.
xcomparator topn topp cclk cmp cmpb vbn vdd vss comparator

* CLOCKS
xclkgate clk track cmp_en samp cclk vdd vss clkgate
.ends channel
