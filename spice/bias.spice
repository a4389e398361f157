.subckt bias pd vbn vdd vss

* PD BUFFER
xmp_pdb pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic inverter
xmn_pdb pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmp_pdi pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the clamps
xmn_pdi pdi pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BETA MULTIPLIER
* weak inversion, I = n*UT*ln(4)/R: about 3 uA a branch at tt, PTAT over R, so the preamp gain holds over corners
xmn_ref vbn vbn vss vss sg13_lv_nmos w=4.8u l=0.3u ng=2 as=1.63p ad=0.912p ps=11u pd=5.56u ; unit of the tail mirror, W/L 16 for weak inversion; L 0.3 leaks least in power-down
xmn_deg vbp vbn src vss sg13_lv_nmos w=19.2u l=0.3u ng=4 as=5.09p ad=3.65p ps=30.9u pd=20.7u ; K = 4 units, ln(K) = 1.39
xr_deg src vss vss rppd w=1u l=96u b=0 ; 25 kohm for 3 uA a branch at tt, wide for matching
xmp_dio vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; long L against supply pull
xmp_out vbn vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; matched to xmp_dio

* POWER-DOWN CLAMPS
xmp_clamp vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; PMOS gate line to VDD
xmn_clamp vbn pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; vbn to VSS, tails off

* START-UP
* kick is held high in power-down with the branch open, so the loop gets its push the moment pd falls;
* once vbn is up the sense device holds kick low against a weak pull-up
xmp_kick_pd kick pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; precharges kick in power-down
xmp_kick kick vss vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up, below 0.2 uA at ff_hot
xmn_sense kick vbn vss vss sg13_lv_nmos w=1.2u l=0.3u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 1/4 of xmn_ref, wins over the pull-up once running
xmn_inject vbp kick sw vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls vbp down to start the loop
xmn_switch sw pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series switch, open in power-down

* WIRE LOAD
cwire_vbn vbn vss 10f ; estimate: vbn routed to two comparators, about 50 um of Metal2
.ends
