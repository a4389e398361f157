sampler timing bench: four track and hold cycles of the sampler with the cdac and comparator as load
.options method=gear reltol=1e-3
.csparam vdd_half={vdd / 2}

* SUPPLY AND REFERENCES
vsupply vddsource 0 pwl(0 0 2n {vdd})
rsupply vddsource vdd 1
vrefpsource vrefpsource 0 pwl(0 0 2n {vrefp})
rrefp vrefpsource vrefp 50
vrefnsource vrefnsource 0 pwl(0 0 2n {vrefn})
rrefn vrefnsource vrefn 50

* INPUT
* a quarter period between samples: they fall on the top, middle and bottom of the -1 dBFS range
vinpsource inpsource 0 sin(0.6 0.17825 1.25meg 0 0 12.15)
rinp inpsource vinp 50
vinnsource innsource 0 sin(0.6 0.17825 1.25meg 0 0 192.15)
rinn innsource vinn 50

* SAMP
* the frame of one channel: 33 ns of tracking every 200 ns, after 140 ns for the comparator bias
vsamp sampsource 0 pulse(0 {vdd} 139.9n 0.2n 0.2n 32.8n 200n)
rsamp sampsource samp 50

* DAC CONTROLS AT MID
vcontrol controlsource 0 0
rup7 controlsource up7 50
rup6 controlsource up6 50
rup5 controlsource up5 50
rup4 controlsource up4 50
rup3 controlsource up3 50
rup2 controlsource up2 50
rup1 controlsource up1 50
rup0 controlsource up0 50
rdn7 controlsource dn7 50
rdn6 controlsource dn6 50
rdn5 controlsource dn5 50
rdn4 controlsource dn4 50
rdn3 controlsource dn3 50
rdn2 controlsource dn2 50
rdn1 controlsource dn1 50
rdn0 controlsource dn0 50

* CHANNEL
xsampler vinp vinn
+ bplp8 bplp7 bplp6 bplp5 bplp4 bplp3 bplp2 bplp1 bplp0
+ bphp8 bphp7 bphp6 bphp5 bphp4 bphp3 bphp2 bphp1 bphp0
+ bpln8 bpln7 bpln6 bpln5 bpln4 bpln3 bpln2 bpln1 bpln0
+ bphn8 bphn7 bphn6 bphn5 bphn4 bphn3 bphn2 bphn1 bphn0
+ topp topn vrefp samp hold vdd 0 sampler
xcdac topp topn
+ bplp8 bplp7 bplp6 bplp5 bplp4 bplp3 bplp2 bplp1 bplp0
+ bphp8 bphp7 bphp6 bphp5 bphp4 bphp3 bphp2 bphp1 bphp0
+ bpln8 bpln7 bpln6 bpln5 bpln4 bpln3 bpln2 bpln1 bpln0
+ bphn8 bphn7 bphn6 bphn5 bphn4 bphn3 bphn2 bphn1 bphn0
+ up7 up6 up5 up4 up3 up2 up1 up0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ hold vrefp vrefn vdd 0 cdac

* COMPARATOR LOAD, in reset as between decisions
vpd pdsource 0 0
rpd pdsource pd 50
xbias pd vbn vdd 0 bias
vcclk cclksource 0 0
rcclk cclksource cclk 50
xcomparator topn topp cclk cmp cmpb vbn vdd 0 comparator
ccmp cmp 0 10f
ccmpb cmpb 0 10f

.include spice/sampler.spice
.include spice/cdac.spice
.include spice/comparator.spice
.include spice/bias.spice

.tran 5n 810n uic

.control
save v(samp) v(hold) v(xcdac.holdn) v(xcdac.holdp) v(xsampler.gtop) v(xsampler.enb) v(xsampler.xsidep.gate) v(xsampler.xsiden.gate)
run
let samples = 4
let period = 200e-9
let first = 173e-9

* GAPS AT EACH EDGE OF SAMP
* An input switch counts as off while its NMOS gate is below 0.4 V and its PMOS gate above 0.8 V;
* the DAC's rails count as on once their NMOS gate passes VREFN or their PMOS gate falls past VREFP.
let rise_gap = vector(samples)
let fall_gap = vector(samples)
let top_gap = vector(samples)
let hold_delay = vector(samples)
let port_delay = vector(samples)
let index = 0
while index < samples
  let instant = first + index * period
  let start = instant - 33e-9
  let readout = instant + 35e-9
  let edge = instant - 1e-9
* samp falls: top-plate switch, then input switches, then hold
  let openp = 1
  let openn = 1
  let openpmos = 1
  let topopen = 1
  meas tran openp when v(xsampler.xsidep.gate)=0.4 fall=1 from=$&edge to=$&readout > /dev/null
  meas tran openn when v(xsampler.xsiden.gate)=0.4 fall=1 from=$&edge to=$&readout > /dev/null
  meas tran openpmos when v(xsampler.enb)=0.8 rise=1 from=$&edge to=$&readout > /dev/null
  meas tran topopen when v(xsampler.gtop)=$&vdd_half rise=1 from=$&edge to=$&readout > /dev/null
  let railn = -1
  let railp = -1
  meas tran railn when v(xcdac.holdn)=0.4 rise=1 from=$&edge to=$&readout > /dev/null
  meas tran railp when v(xcdac.holdp)=0.8 fall=1 from=$&edge to=$&readout > /dev/null
  let holdrise = (railn + railp - abs(railn - railp)) / 2
  let latest = (openp + openn + abs(openp - openn)) / 2
  let latest = (latest + openpmos + abs(latest - openpmos)) / 2
  let rise_gap[index] = holdrise - latest
  let top_gap[index] = openpmos - topopen
  let sampfall = 1
  meas tran sampfall when v(samp)=$&vdd_half fall=1 from=$&edge to=$&readout > /dev/null
  let hold_delay[index] = holdrise - sampfall
* the sampler's own hold port, both edges at VDD/2
  let holdport = 1
  meas tran holdport when v(hold)=$&vdd_half rise=1 from=$&edge to=$&readout > /dev/null
  let port_delay[index] = holdport - sampfall
* samp rises: hold falls, then input switches on
  let from = start - 2e-9
  let closep = -1
  let closen = -1
  let closepmos = -1
  meas tran closep when v(xsampler.xsidep.gate)=0.4 rise=1 from=$&from to=$&instant > /dev/null
  meas tran closen when v(xsampler.xsiden.gate)=0.4 rise=1 from=$&from to=$&instant > /dev/null
  meas tran closepmos when v(xsampler.enb)=0.8 fall=1 from=$&from to=$&instant > /dev/null
  let railn = 1
  let railp = 1
  meas tran railn when v(xcdac.holdn)=0.4 fall=1 from=$&from to=$&instant > /dev/null
  meas tran railp when v(xcdac.holdp)=0.8 rise=1 from=$&from to=$&instant > /dev/null
  let holdfall = (railn + railp + abs(railn - railp)) / 2
  let earliest = (closep + closen - abs(closep - closen)) / 2
  let earliest = (earliest + closepmos - abs(earliest - closepmos)) / 2
  let fall_gap[index] = earliest - holdfall
  let index = index + 1
end

let bbm_rise_ps = vecmin(rise_gap) * 1e12
let bbm_fall_ps = vecmin(fall_gap) * 1e12
let top_to_switch_ps = vecmin(top_gap) * 1e12
let hold_delay_ps = vecmax(hold_delay) * 1e12
let samp_to_hold_ps = vecmax(port_delay) * 1e12
print bbm_rise_ps bbm_fall_ps top_to_switch_ps hold_delay_ps samp_to_hold_ps
.endc
.end
