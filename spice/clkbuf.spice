.subckt clkbuf clk_in pd clk_int vdd vss
* PD INVERTER
xmp_pd pd_b pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; static path, near minimum
xmn_pd pd_b pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; static path, near minimum

* SET AND RESET GATES
* set = NOR(clk_in, pd, en) and reset = NOR(clk_in, pd_b, en_b) fire only while clk_in is low
* and en differs from pd_b. The latch is therefore transparent while CLK is low, and neither
* gate toggles once en has settled, in power-down or running. clk_in sits next to the output
* so that the PMOS stack above it stays idle.
xmp_set1 set_1 pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 3-stack flips the latch in < 0.3 ns
xmp_set2 set_2 en set_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
xmp_set3 set clk_in set_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
xmn_set1 set pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; parallel pull-down, minimum
xmn_set2 set en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xmn_set3 set clk_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above

xmp_reset1 reset_1 pd_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as the set gate
xmp_reset2 reset_2 en_b reset_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
xmp_reset3 reset clk_in reset_2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
xmn_reset1 reset pd_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xmn_reset2 reset en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above
xmn_reset3 reset clk_in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as above

* ENABLE LATCH
* NOR pair: en = NOR(reset, en_b), en_b = NOR(set, en)
xmp_en1 en_1 reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2-stack against 0.3u pull-downs
xmp_en2 en en_b en_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as above
xmn_en1 en reset vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
xmn_en2 en en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

xmp_enb1 en_b_1 set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as en
xmp_enb2 en_b en en_b_1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as en
xmn_enb1 en_b set vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as en
xmn_enb2 en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as en

* CLOCK GATE
* NAND(en, clk_in) with en next to the output, so that in power-down clk_in reaches only the
* node between the two NMOS devices, which stays at ground
xmp_gate1 gate_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the 18u buffer in ~50 ps
xmp_gate2 gate_b clk_in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as above
xmn_gate1 gate_b en gate_1 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2-stack, 1u effective
xmn_gate2 gate_1 clk_in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; as above

* BUFFER
xmp_buf clk_int gate_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u ; two channels' matched clock inputs, about 120 fF: a fast edge keeps their mismatch small
xmn_buf clk_int gate_b vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; equal edges

* WIRE LOAD
* estimate: 200 um of route to both clock gates and the controller, 0.1 fF/um
cwire clk_int vss 20f
.ends
