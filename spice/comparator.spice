.subckt comparator inp inn clk outp outn vbn vdd vss

* PREAMPLIFIER
* 25 uA tail at tt, PTAT from the bias cell; gain 5.3 at every corner, I*R 0.24 V at ss_cold
* output pole 0.92 ns at ss_cold, 0.64 at ff_hot, from the loads on the limiting MIMs, the latch gates and the
* wiring: slow enough to damp what the top plates carry late, fast enough to forget the other channel's hold
xmn_tail tail vbn vss vss sg13_lv_nmos w=28.8u l=0.3u ng=8 as=6.55p ad=5.47p ps=39.6u pd=31.8u ; 6 bias units, 8.5x the branch current at its higher Vds; weak inversion for a low Vdsat
* input pair drawn as one row D AA BBBB AA D of 3 um fingers, common centroid, drains on inner strips only
xmn_inp pre_n inp tail vss sg13_lv_nmos w=12u l=0.7u ng=4 as=2.28p ad=2.28p ps=13.5u pd=13.5u ; W*L 8.4 um2 for offset, gm/Id about 25 at ss_cold
xmn_inn pre_p inn tail vss sg13_lv_nmos w=12u l=0.7u ng=4 as=2.28p ad=2.28p ps=13.5u pd=13.5u ; matched to xmn_inp
xmn_dummy tail vss tail vss sg13_lv_nmos w=6u l=0.7u ng=2 as=2.04p ad=2.04p ps=8.2u pd=8.2u ; end fingers of the pair row, shorted
xc_limn pre_n vss cap_cmim w=2u l=2u ; 6.3 fF: least crosstalk at the worst corner of 0, 6.3 and 8.3 fF (0.13 LSB at tt, bench at reltol 1e-3)
xc_limp pre_p vss cap_cmim w=2u l=2u ; matched to xc_limn
* loads drawn as four series segments each, interdigitated B A A B A B B A; 35 ohm of head resistance a segment
xr_loadn1 vdd loadn1 vss rppd w=1u l=28.3u b=0 ; 4 x 7.4 kohm, 29.6 kohm in all: gain 5.3 with the pair's 80 kohm ro
xr_loadn2 loadn1 loadn2 vss rppd w=1u l=28.3u b=0
xr_loadn3 loadn2 loadn3 vss rppd w=1u l=28.3u b=0
xr_loadn4 loadn3 pre_n vss rppd w=1u l=28.3u b=0
xr_loadp1 vdd loadp1 vss rppd w=1u l=28.3u b=0 ; matched to xr_loadn
xr_loadp2 loadp1 loadp2 vss rppd w=1u l=28.3u b=0
xr_loadp3 loadp2 loadp3 vss rppd w=1u l=28.3u b=0
xr_loadp4 loadp3 pre_p vss rppd w=1u l=28.3u b=0

* STRONGARM LATCH
* clk low resets the four nodes to VDD; set_p falls first when inp > inn
xmn_clk ltail clk vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two fingers about the axis; slow enough to integrate the input before regeneration
xmn_latp dp pre_p ltail vss sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; W*L 1 um2, its offset divided by the preamp gain
xmn_latn dn pre_n ltail vss sg13_lv_nmos w=4u l=0.25u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matched to xmn_latp
xmn_crossp set_p set_n dp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; regeneration
xmn_crossn set_n set_p dn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xmn_crossp
xmp_crossp set_p set_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the losing side at VDD
xmp_crossn set_n set_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to xmp_crossp
xmp_rstp set_p clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; reset within the 8 ns low phase
xmp_rstn set_n clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xmp_rstp
xmp_rstdp dp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; no memory in the pair drains
xmp_rstdn dn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xmp_rstdp

* OUTPUT BUFFERS
* identical loads on set_p and set_n whatever the SR latch holds; the NAND inputs alone load them unequally
xmp_bufp1 setb_p set_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small load on the latch
xmn_bufp1 setb_p set_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the PMOS for a mid-rail trip
xmp_bufn1 setb_n set_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xmp_bufp1
xmn_bufn1 setb_n set_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matched to xmn_bufp1
xmp_bufp2 sb_p setb_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; active-low set for the NAND latch
xmn_bufp2 sb_p setb_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast falling set edge
xmp_bufn2 sb_n setb_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xmp_bufp2
xmn_bufn2 sb_n setb_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to xmn_bufp2

* SR LATCH
* NAND pair, active-low inputs: holds the decision while the StrongARM resets; the n side mirrors the p side
xmp_setp outp sb_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives 10 fF
xmp_fbp outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; holds the state
xmn_setp outp sb_p midp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series pull 10 fF down in about 50 ps
xmn_fbp midp outn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same as xmn_setp
xmp_setn outn sb_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp_fbn outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_setn outn sb_n midn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn_fbn midn outp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends
