.subckt sampler_side vin
+ bl8 bl7 bl6 bl5 bl4 bl3 bl2 bl1 bl0 bh8 bh7 bh6 bh5 bh4 bh3 bh2 bh1 bh0
+ top vrefp gtop en enb vdd vss

* TOP-PLATE SWITCH
xmptop top gtop vrefp vdd sg13_lv_pmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u ; 53 ohm at ss_cold (Vsg 0.8 V, 6.4 kohm um): 64 ps of tau on 1.2 pF

* BOOTSTRAP
xcboot boot bottom cap_cmim w=23u l=23u ; 0.8 pF: Vgs = VDD x 0.8 / (0.8 + 0.1 gate line)
xmpcharge boot gate vdd boot sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharges boot to VDD in hold; well on boot, off in track
xmpconnect gate pgate boot boot sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; boot onto the gate line: 100 fF in about 0.2 ns
xmnfollow pgate gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds pgate at vin once the gate is up
xmnstart pgate en bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; starts the turn-on from bottom at 0 V
xmprelease pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parks pgate at VDD in hold
xmninput vin gate bottom vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; carries bottom to vin: 0.8 pF in about 0.4 ns
xmnground bottom enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; bottom to 0 V in hold
xmncascode gate vdd discharge vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; keeps the discharge device below VDD; 3 um with it
xmndischarge discharge enb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; gate line below 0.4 V before hold reaches the cdac rails at ff_hot

* INPUT SWITCHES
* 3/64 um a half-unit: 1.6 kohm um at Vgs 0.95 V, ss_cold, is 70 ohm for 1.2 pF; the PMOS takes over near 0.8 V
xmnl8 vin gate bl8 vss sg13_lv_nmos w=0.15u l=0.42u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 half-unit, minimum width, L for equal RC
xmpl8 vin enb bl8 vdd sg13_lv_pmos w=0.15u l=0.42u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnl7 vin gate bl7 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 128 half-units
xmpl7 vin enb bl7 vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmnl6 vin gate bl6 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 64 half-units
xmpl6 vin enb bl6 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnl5 vin gate bl5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 32 half-units
xmpl5 vin enb bl5 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnl4 vin gate bl4 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 16 half-units
xmpl4 vin enb bl4 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmnl3 vin gate bl3 vss sg13_lv_nmos w=0.38u l=0.13u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u ; 8 half-units
xmpl3 vin enb bl3 vdd sg13_lv_pmos w=0.38u l=0.13u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
xmnl2 vin gate bl2 vss sg13_lv_nmos w=0.19u l=0.13u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u ; 4 half-units
xmpl2 vin enb bl2 vdd sg13_lv_pmos w=0.19u l=0.13u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
xmnl1 vin gate bl1 vss sg13_lv_nmos w=0.15u l=0.21u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 2 half-units, minimum width, L for equal RC
xmpl1 vin enb bl1 vdd sg13_lv_pmos w=0.15u l=0.21u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnl0 vin gate bl0 vss sg13_lv_nmos w=0.15u l=0.42u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 half-unit, minimum width, L for equal RC
xmpl0 vin enb bl0 vdd sg13_lv_pmos w=0.15u l=0.42u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnh8 vin gate bh8 vss sg13_lv_nmos w=0.15u l=0.42u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 half-unit, minimum width, L for equal RC
xmph8 vin enb bh8 vdd sg13_lv_pmos w=0.15u l=0.42u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnh7 vin gate bh7 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; 128 half-units
xmph7 vin enb bh7 vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xmnh6 vin gate bh6 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 64 half-units
xmph6 vin enb bh6 vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnh5 vin gate bh5 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 32 half-units
xmph5 vin enb bh5 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnh4 vin gate bh4 vss sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u ; 16 half-units
xmph4 vin enb bh4 vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u
xmnh3 vin gate bh3 vss sg13_lv_nmos w=0.38u l=0.13u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u ; 8 half-units
xmph3 vin enb bh3 vdd sg13_lv_pmos w=0.38u l=0.13u ng=1 as=0.1292p ad=0.1292p ps=1.44u pd=1.44u
xmnh2 vin gate bh2 vss sg13_lv_nmos w=0.19u l=0.13u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u ; 4 half-units
xmph2 vin enb bh2 vdd sg13_lv_pmos w=0.19u l=0.13u ng=1 as=0.0646p ad=0.0646p ps=1.06u pd=1.06u
xmnh1 vin gate bh1 vss sg13_lv_nmos w=0.15u l=0.21u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 2 half-units, minimum width, L for equal RC
xmph1 vin enb bh1 vdd sg13_lv_pmos w=0.15u l=0.21u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmnh0 vin gate bh0 vss sg13_lv_nmos w=0.15u l=0.42u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; 1 half-unit, minimum width, L for equal RC
xmph0 vin enb bh0 vdd sg13_lv_pmos w=0.15u l=0.42u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends sampler_side

.subckt sampler vinp vinn
+ bplp8 bplp7 bplp6 bplp5 bplp4 bplp3 bplp2 bplp1 bplp0
+ bphp8 bphp7 bphp6 bphp5 bphp4 bphp3 bphp2 bphp1 bphp0
+ bpln8 bpln7 bpln6 bpln5 bpln4 bpln3 bpln2 bpln1 bpln0
+ bphn8 bphn7 bphn6 bphn5 bphn4 bphn3 bphn2 bphn1 bphn0
+ topp topn vrefp samp hold vdd vss

* SIDES
xsidep vinp bplp8 bplp7 bplp6 bplp5 bplp4 bplp3 bplp2 bplp1 bplp0 bphp8 bphp7 bphp6 bphp5 bphp4 bphp3 bphp2 bphp1 bphp0 topp vrefp gtop en enb vdd vss sampler_side
xsiden vinn bpln8 bpln7 bpln6 bpln5 bpln4 bpln3 bpln2 bpln1 bpln0 bphn8 bphn7 bphn6 bphn5 bphn4 bphn3 bphn2 bphn1 bphn0 topn vrefp gtop en enb vdd vss sampler_side

* SAMP INPUT
xmpsamp sampb samp vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=2 as=1.632p ad=0.912p ps=10.96u pd=5.56u ; first stage of the sampling edge: its Vt mismatch is channel skew
xmnsamp sampb samp vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u ; half the PMOS
xmptrack track sampb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; fast edge into the gtop driver, for skew
xmntrack track sampb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; sets the sampling edge: sigma(Vt) 3.8 mV, fast track fall into the gtop driver

* TOP-PLATE GATE
* Opens both top-plate switches first, so the sampled charge is fixed before the input switches move.
xmpgtop gtop track vdd vdd sg13_lv_pmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u ; 450 fF of switch gates in about 120 ps; 12 not 16 um keeps the sampling instant where the faster track edge put it
xmngtop gtop track vss vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* INPUT SWITCH DELAY
xmpdelay1 delay1 sampb vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; L 0.5 um: the top-plate switch opens first; load on sampb as timed for skew
xmndelay1 delay1 sampb vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* HOLD DELAY
xmpholddelay1 holddelay1 hold vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; covers the cdac switches' turn-off
xmnholddelay1 holddelay1 hold vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpholddelay2 holddelay2 holddelay1 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnholddelay2 holddelay2 holddelay1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpholddelay3 holddelay3 holddelay2 vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; three stages: hold falls first at ff_hot
xmnholddelay3 holddelay3 holddelay2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INPUT SWITCH ENABLE
* requestb rises as soon as samp falls; it falls once samp is high and hold has been low for the delay.
* en and enb are a non-overlapping pair: en falls before enb rises, and enb falls before en rises.
xmprequest_a requestb delay1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast rise: opens the switches
xmprequest_b requestb holddelay3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnrequest_a requestb delay1 request_x vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, twice the inverter's NMOS
xmnrequest_b request_x holddelay3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpenable_a enable_x requestb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; rise after enb falls, not timed
xmpenable_b enableraw enb enable_x vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnenable_a enableraw requestb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast fall into the enable pair
xmnenable_b enableraw enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpenable1 enablerawb enableraw vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; drives en and the disable gate
xmnenable1 enablerawb enableraw vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpenable2 en enablerawb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; pgate devices of both sides
xmnenable2 en enablerawb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdisable_a disablerawb requestb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; enb falls first on the way to track
xmpdisable_b disablerawb enablerawb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmndisable_a disablerawb requestb disable_x vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; series pair into the 12 um enb driver
xmndisable_b disable_x enablerawb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmpdisable2 enb disablerawb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; input-switch PMOS gates, 130 fF, and 77 fF of wire
xmndisable2 enb disablerawb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HOLD
* hold rises with enb's drive; the cdac's own rail drivers then cover the gate line's discharge.
xmphold_a hold_x track vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; load on track as timed for skew
xmphold_b holdraw disablerawb hold_x vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; output side of the stack: faster rise
xmnhold_a holdraw track vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnhold_b holdraw disablerawb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmphold1 holdrawb holdraw vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnhold1 holdrawb holdraw vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmphold2 hold holdrawb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; cdac hold input and wire
xmnhold2 hold holdrawb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sampler
