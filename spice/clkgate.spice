.subckt clkgate clk track cmp_en samp cclk vdd vss
* LOCAL CLOCK INVERSE
xmp_clk clk_b clk vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; first stage of the sampling edge, sigma(Vt) 2.5 mV; not wider: it would speed the sampling instant
xmn_clk clk_b clk vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; equal edges with the 6u PMOS

* TRACK LATCH
* Transparent while clk is low. The clocked devices sit next to the storage node, so the
* falling clock edge alone times samp; track itself has been steady for half a cycle.
xmp_tin track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input driver, 1 kohm source
xmn_tin track_b track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input driver
xmp_tl1 track_p track_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 2-stack, large for delay matching
xmp_tl2 track_l clk track_p vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; as above
xmn_tl2 track_l clk_b track_n vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; sets the samp falling edge: sigma(Vt) 3.8 mV
xmn_tl1 track_n track_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; as above
xmp_tlb track_lb track_l vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; drives samp buffer and keeper, sigma(Vt) 3.0 mV; not wider: it would speed the sampling instant
xmn_tlb track_lb track_l vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as above
xmp_tk1 track_kp track_lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper, only holds while clk is high
xmp_tk2 track_l clk_b track_kp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as above
xmn_tk2 track_l clk track_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xmn_tk1 track_kn track_lb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above

* SAMP DRIVER
xmp_samp samp track_lb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; route and the sampler's 7 um input, sized for matching
xmn_samp samp track_lb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; times the sampling edge: sigma(Vt) 3.8 mV, fast samp fall

* COMPARATOR ENABLE LATCH
* Same latch as for track
xmp_ein cmp_en_b cmp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; input driver, 1 kohm source
xmn_ein cmp_en_b cmp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input driver
xmp_el1 cmp_en_p cmp_en_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal to the track latch
xmp_el2 cmp_en_l clk cmp_en_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as above
xmn_el2 cmp_en_l clk_b cmp_en_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
xmn_el1 cmp_en_n cmp_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
xmp_elb cmp_en_lb cmp_en_l vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives keeper only
xmn_elb cmp_en_lb cmp_en_l vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as above
xmp_ek1 cmp_en_kp cmp_en_lb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; keeper
xmp_ek2 cmp_en_l clk_b cmp_en_kp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as above
xmn_ek2 cmp_en_l clk cmp_en_kn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xmn_ek1 cmp_en_kn cmp_en_lb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above

* COMPARATOR CLOCK GATE
* NAND(clk, cmp_en_l) with clk next to the output, the late input
xmp_cg1 cclk_b clk vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the 6u buffer in ~40 ps
xmp_cg2 cclk_b cmp_en_l vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as above
xmn_cg2 cclk_b clk cclk_n vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 2-stack, 0.75u effective
xmn_cg1 cclk_n cmp_en_l vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; as above

* CCLK DRIVER
xmp_cclk cclk cclk_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 45 fF in ~60 ps
xmn_cclk cclk cclk_b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; as above

* WIRE LOAD
* estimates: samp runs about 100 um to the sampler's input buffer, cclk about 50 um to the comparator
cwire_samp samp vss 10f
cwire_cclk cclk vss 5f
.ends
