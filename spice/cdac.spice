.subckt cdac_units16 top bottom
* each unit its own instance, so each draws its own mismatch
xc0 top bottom cap_cmim w=1.2u l=1.2u
xc1 top bottom cap_cmim w=1.2u l=1.2u
xc2 top bottom cap_cmim w=1.2u l=1.2u
xc3 top bottom cap_cmim w=1.2u l=1.2u
xc4 top bottom cap_cmim w=1.2u l=1.2u
xc5 top bottom cap_cmim w=1.2u l=1.2u
xc6 top bottom cap_cmim w=1.2u l=1.2u
xc7 top bottom cap_cmim w=1.2u l=1.2u
xc8 top bottom cap_cmim w=1.2u l=1.2u
xc9 top bottom cap_cmim w=1.2u l=1.2u
xc10 top bottom cap_cmim w=1.2u l=1.2u
xc11 top bottom cap_cmim w=1.2u l=1.2u
xc12 top bottom cap_cmim w=1.2u l=1.2u
xc13 top bottom cap_cmim w=1.2u l=1.2u
xc14 top bottom cap_cmim w=1.2u l=1.2u
xc15 top bottom cap_cmim w=1.2u l=1.2u
.ends cdac_units16

.subckt cdac_units4 top bottom
xc0 top bottom cap_cmim w=1.2u l=1.2u
xc1 top bottom cap_cmim w=1.2u l=1.2u
xc2 top bottom cap_cmim w=1.2u l=1.2u
xc3 top bottom cap_cmim w=1.2u l=1.2u
.ends cdac_units4

.subckt cdac_pair lower upper move lowerp lowern upperp uppern vdd vss wn=0.15u wp=0.15u
* Each half is an inverter between its own side's reference rails: the lower half rests on VREFN and moves to
* VREFP, the upper half the reverse. The rails, not these switches, open while the sampler tracks.

* DRIVER
xmpmoveb moveb move vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; one gate load on the bridge
xmnmoveb moveb move vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; half the PMOS for a mid-rail trip
xmpmovei movei moveb vdd vdd sg13_lv_pmos w={max(0.6u,wn+wp)} l=0.13u ng=1 as={0.34u*max(0.6u,wn+wp)} ad={0.34u*max(0.6u,wn+wp)} ps={2*(max(0.6u,wn+wp)+0.34u)} pd={2*(max(0.6u,wn+wp)+0.34u)} ; the upper half's gates, edge about 50 ps
xmnmovei movei moveb vss vss sg13_lv_nmos w={max(0.3u,(wn+wp)/2)} l=0.13u ng=1 as={0.34u*max(0.3u,(wn+wp)/2)} ad={0.34u*max(0.3u,(wn+wp)/2)} ps={2*(max(0.3u,(wn+wp)/2)+0.34u)} pd={2*(max(0.3u,(wn+wp)/2)+0.34u)} ; half the PMOS, equal edges
xmpmovel movel movei vdd vdd sg13_lv_pmos w={max(0.6u,wn+wp)} l=0.13u ng=1 as={0.34u*max(0.6u,wn+wp)} ad={0.34u*max(0.6u,wn+wp)} ps={2*(max(0.6u,wn+wp)+0.34u)} pd={2*(max(0.6u,wn+wp)+0.34u)} ; the lower half's gates, one stage behind
xmnmovel movel movei vss vss sg13_lv_nmos w={max(0.3u,(wn+wp)/2)} l=0.13u ng=1 as={0.34u*max(0.3u,(wn+wp)/2)} ad={0.34u*max(0.3u,(wn+wp)/2)} ps={2*(max(0.3u,(wn+wp)/2)+0.34u)} pd={2*(max(0.3u,(wn+wp)/2)+0.34u)} ; half the PMOS, equal edges

* REFERENCE SWITCHES
xmnlower lower movel lowern vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; to VREFN: wn from the caller, 3/64 um a half-unit
xmplower lower movel lowerp vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; to VREFP: wp from the caller, 1/32 um a half-unit
xmpupper upper movei upperp vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={0.34u*wp} ad={0.34u*wp} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} ; to VREFP, as xmplower
xmnupper upper movei uppern vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={0.34u*wn} ad={0.34u*wn} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} ; to VREFN, as xmnlower
.ends cdac_pair

.subckt cdac topp topn
+ bplp8 bplp7 bplp6 bplp5 bplp4 bplp3 bplp2 bplp1 bplp0
+ bphp8 bphp7 bphp6 bphp5 bphp4 bphp3 bphp2 bphp1 bphp0
+ bpln8 bpln7 bpln6 bpln5 bpln4 bpln3 bpln2 bpln1 bpln0
+ bphn8 bphn7 bphn6 bphn5 bphn4 bphn3 bphn2 bphn1 bphn0
+ up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ hold vrefp vrefn vdd vss

* ARRAY
* 1.2 x 1.2 um half-units, 2.35 fF each (1.5 fF/um2 and 40 aF/um of edge); 512 a side, 1.2 pF
xclp8_0 topp bplp8 cap_cmim w=1.2u l=1.2u
xchp8_0 topp bphp8 cap_cmim w=1.2u l=1.2u
xclp7_0 topp bplp7 cdac_units16
xclp7_1 topp bplp7 cdac_units16
xclp7_2 topp bplp7 cdac_units16
xclp7_3 topp bplp7 cdac_units16
xclp7_4 topp bplp7 cdac_units16
xclp7_5 topp bplp7 cdac_units16
xclp7_6 topp bplp7 cdac_units16
xclp7_7 topp bplp7 cdac_units16
xchp7_0 topp bphp7 cdac_units16
xchp7_1 topp bphp7 cdac_units16
xchp7_2 topp bphp7 cdac_units16
xchp7_3 topp bphp7 cdac_units16
xchp7_4 topp bphp7 cdac_units16
xchp7_5 topp bphp7 cdac_units16
xchp7_6 topp bphp7 cdac_units16
xchp7_7 topp bphp7 cdac_units16
xclp6_0 topp bplp6 cdac_units16
xclp6_1 topp bplp6 cdac_units16
xclp6_2 topp bplp6 cdac_units16
xclp6_3 topp bplp6 cdac_units16
xchp6_0 topp bphp6 cdac_units16
xchp6_1 topp bphp6 cdac_units16
xchp6_2 topp bphp6 cdac_units16
xchp6_3 topp bphp6 cdac_units16
xclp5_0 topp bplp5 cdac_units16
xclp5_1 topp bplp5 cdac_units16
xchp5_0 topp bphp5 cdac_units16
xchp5_1 topp bphp5 cdac_units16
xclp4_0 topp bplp4 cdac_units16
xchp4_0 topp bphp4 cdac_units16
xclp3_0 topp bplp3 cdac_units4
xclp3_1 topp bplp3 cdac_units4
xchp3_0 topp bphp3 cdac_units4
xchp3_1 topp bphp3 cdac_units4
xclp2_0 topp bplp2 cdac_units4
xchp2_0 topp bphp2 cdac_units4
xclp1_0 topp bplp1 cap_cmim w=1.2u l=1.2u
xclp1_1 topp bplp1 cap_cmim w=1.2u l=1.2u
xchp1_0 topp bphp1 cap_cmim w=1.2u l=1.2u
xchp1_1 topp bphp1 cap_cmim w=1.2u l=1.2u
xclp0_0 topp bplp0 cap_cmim w=1.2u l=1.2u
xchp0_0 topp bphp0 cap_cmim w=1.2u l=1.2u
xcln8_0 topn bpln8 cap_cmim w=1.2u l=1.2u
xchn8_0 topn bphn8 cap_cmim w=1.2u l=1.2u
xcln7_0 topn bpln7 cdac_units16
xcln7_1 topn bpln7 cdac_units16
xcln7_2 topn bpln7 cdac_units16
xcln7_3 topn bpln7 cdac_units16
xcln7_4 topn bpln7 cdac_units16
xcln7_5 topn bpln7 cdac_units16
xcln7_6 topn bpln7 cdac_units16
xcln7_7 topn bpln7 cdac_units16
xchn7_0 topn bphn7 cdac_units16
xchn7_1 topn bphn7 cdac_units16
xchn7_2 topn bphn7 cdac_units16
xchn7_3 topn bphn7 cdac_units16
xchn7_4 topn bphn7 cdac_units16
xchn7_5 topn bphn7 cdac_units16
xchn7_6 topn bphn7 cdac_units16
xchn7_7 topn bphn7 cdac_units16
xcln6_0 topn bpln6 cdac_units16
xcln6_1 topn bpln6 cdac_units16
xcln6_2 topn bpln6 cdac_units16
xcln6_3 topn bpln6 cdac_units16
xchn6_0 topn bphn6 cdac_units16
xchn6_1 topn bphn6 cdac_units16
xchn6_2 topn bphn6 cdac_units16
xchn6_3 topn bphn6 cdac_units16
xcln5_0 topn bpln5 cdac_units16
xcln5_1 topn bpln5 cdac_units16
xchn5_0 topn bphn5 cdac_units16
xchn5_1 topn bphn5 cdac_units16
xcln4_0 topn bpln4 cdac_units16
xchn4_0 topn bphn4 cdac_units16
xcln3_0 topn bpln3 cdac_units4
xcln3_1 topn bpln3 cdac_units4
xchn3_0 topn bphn3 cdac_units4
xchn3_1 topn bphn3 cdac_units4
xcln2_0 topn bpln2 cdac_units4
xchn2_0 topn bphn2 cdac_units4
xcln1_0 topn bpln1 cap_cmim w=1.2u l=1.2u
xcln1_1 topn bpln1 cap_cmim w=1.2u l=1.2u
xchn1_0 topn bphn1 cap_cmim w=1.2u l=1.2u
xchn1_1 topn bphn1 cap_cmim w=1.2u l=1.2u
xcln0_0 topn bpln0 cap_cmim w=1.2u l=1.2u
xchn0_0 topn bphn0 cap_cmim w=1.2u l=1.2u
cwiretopp topp vss 50f ; wire estimate, top plate across 512 units
cwiretopn topn vss 50f ; wire estimate, top plate across 512 units

* HOLD BUFFERS
xmphold1 holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one gate load on the sampler's hold
xmnhold1 holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; half the PMOS
xmpholdn holdn holdb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=3.4p ad=3.0p ps=22.7u pd=17.5u ; 120 um of NMOS rail gates, 0.15 pF in about 60 ps
xmnholdn holdn holdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.7p ad=1.5p ps=18.7u pd=8.8u ; half the PMOS
xmpholds holds holdb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; predriver of the PMOS rail gates
xmnholds holds holdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; half the PMOS
xmpholdp holdp holds vdd vdd sg13_lv_pmos w=24u l=0.13u ng=6 as=5.1p ad=4.6p ps=32.7u pd=26.3u ; 200 um of PMOS rail gates, 0.25 pF in about 70 ps
xmnholdp holdp holds vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.7p ad=2.3p ps=17.5u pd=13.1u ; half the PMOS

* REFERENCE RAILS
* The terminating pair sits on the rails, so bplX8 and bphX8 are the VREFN and VREFP rails of side X. They
* open while hold is low: every switch below may then conduct without touching a reference, and one pair of
* rail switches a side carries hold's break-before-make.
xmnrailp bplp8 holdn vrefn vss sg13_lv_nmos w=60u l=0.13u ng=12 as=12.2p ad=11.4p ps=71.4u pd=64.6u ; 50 ohm at VREFN and ss_cold (3 kohm um)
xmprailp bphp8 holdp vrefp vdd sg13_lv_pmos w=100u l=0.13u ng=20 as=19.8p ad=19.0p ps=117u pd=108u ; 64 ohm at VREFP and ss_cold (6.4 kohm um)
xmnrailn bpln8 holdn vrefn vss sg13_lv_nmos w=60u l=0.13u ng=12 as=12.2p ad=11.4p ps=71.4u pd=64.6u ; as the P side
xmprailn bphn8 holdp vrefp vdd sg13_lv_pmos w=100u l=0.13u ng=20 as=19.8p ad=19.0p ps=117u pd=108u ; as the P side
cwirerailp bplp8 vss 30f ; wire estimate, rail along the P side's switches
cwirerailp2 bphp8 vss 30f ; wire estimate
cwirerailn bpln8 vss 30f ; wire estimate, rail along the N side's switches
cwirerailn2 bphn8 vss 30f ; wire estimate

* SWITCHES
* NMOS 3/64 um a half-unit: 3 kohm um at VREFN and ss_cold gives 0.46 ns on every bit;
* PMOS 1/32 um a half-unit: 6.4 kohm um at VREFP, 0.5 ns. up moves the P side's lower half and the N side's
* upper half; dn the other two.
xup7 bplp7 bphn7 up7 bphp8 bplp8 bphn8 bpln8 vdd vss cdac_pair wn=6u wp=4u ; 128 half-units
xdn7 bpln7 bphp7 dn7 bphn8 bpln8 bphp8 bplp8 vdd vss cdac_pair wn=6u wp=4u
xup6 bplp6 bphn6 up6 bphp8 bplp8 bphn8 bpln8 vdd vss cdac_pair wn=3u wp=2u ; 64 half-units
xdn6 bpln6 bphp6 dn6 bphn8 bpln8 bphp8 bplp8 vdd vss cdac_pair wn=3u wp=2u
xup5 bplp5 bphn5 up5 bphp8 bplp8 bphn8 bpln8 vdd vss cdac_pair wn=1.5u wp=1u ; 32 half-units
xdn5 bpln5 bphp5 dn5 bphn8 bpln8 bphp8 bplp8 vdd vss cdac_pair wn=1.5u wp=1u
xup4 bplp4 bphn4 up4 bphp8 bplp8 bphn8 bpln8 vdd vss cdac_pair wn=0.75u wp=0.5u ; 16 half-units
xdn4 bpln4 bphp4 dn4 bphn8 bpln8 bphp8 bplp8 vdd vss cdac_pair wn=0.75u wp=0.5u
xup3 bplp3 bphn3 up3 bphp8 bplp8 bphn8 bpln8 vdd vss cdac_pair wn=0.38u wp=0.25u ; 8 half-units
xdn3 bpln3 bphp3 dn3 bphn8 bpln8 bphp8 bplp8 vdd vss cdac_pair wn=0.38u wp=0.25u
xup2 bplp2 bphn2 up2 bphp8 bplp8 bphn8 bpln8 vdd vss cdac_pair wn=0.19u wp=0.15u ; 4 half-units
xdn2 bpln2 bphp2 dn2 bphn8 bpln8 bphp8 bplp8 vdd vss cdac_pair wn=0.19u wp=0.15u
xup1 bplp1 bphn1 up1 bphp8 bplp8 bphn8 bpln8 vdd vss cdac_pair wn=0.15u wp=0.15u ; 2 half-units
xdn1 bpln1 bphp1 dn1 bphn8 bpln8 bphp8 bplp8 vdd vss cdac_pair wn=0.15u wp=0.15u
xup0 bplp0 bphn0 up0 bphp8 bplp8 bphn8 bpln8 vdd vss cdac_pair wn=0.15u wp=0.15u ; 1 half-unit
xdn0 bpln0 bphp0 dn0 bphn8 bpln8 bphp8 bplp8 vdd vss cdac_pair wn=0.15u wp=0.15u
.ends cdac
