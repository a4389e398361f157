sampler bench: 64 samples of a -1 dBFS sine, each read as DAC code plus held residual
* Each sample's SAR code (from the ideal input at its sampling instant) is applied through the
* cdac's own drivers after hold rises; the small top-plate differential left after settling is
* the residual, and the sampled input is level + residual / a. a = Ctotal / (Ctotal + Cparasitic)
* is taken from the top-plate step of up7 alone before the first track (its ideal step is 0.2 V).
* reltol 1e-3 halves the run time; at tt it moved THD by 0.7 dB (-89.0 against -88.3 dBc at 1e-4)
.options method=gear reltol=1e-3
.csparam vdd_half={vdd / 2}
.include benches/sampler_codes.inc

* SUPPLY AND REFERENCES
vsupply vddsource 0 pwl(0 0 2n {vdd})
rsupply vddsource vdd 1
vrefpsource vrefpsource 0 pwl(0 0 2n {vrefp})
rrefp vrefpsource vrefp 50
vrefnsource vrefnsource 0 pwl(0 0 2n {vrefn})
rrefn vrefnsource vrefn 50

* INPUT
vinpsource inpsource 0 sin(0.6 0.17825 4.921875meg 0 0 {phase_degrees})
rinp inpsource vinp 50
vinnsource innsource 0 sin(0.6 0.17825 4.921875meg 0 0 {phase_degrees + 180})
rinn innsource vinn 50

* SAMP
* samp rises at 140 ns and falls at 173 ns, then every 200 ns. The first 100 ns let the comparator's
* bias start, since its input pair loads the top plates while the DAC's gain is read.
vsamp sampsource 0 pulse(0 {vdd} 139.9n 0.2n 0.2n 32.8n 200n)
rsamp sampsource samp 50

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
* COMPARATOR LOAD
* The comparator and its bias load the top plates, held in reset (clk low) as between decisions.
vpd pdsource 0 0
rpd pdsource pd 50
xbias pd vbn vdd 0 bias
vcclk cclksource 0 0
rcclk cclksource cclk 50
xcomparator topn topp cclk cmp cmpb vbn vdd 0 comparator
ccmp cmp 0 10f
ccmpb cmpb 0 10f

* Power-up from zero with samp low: the sampler holds and the halves settle on the references
* before the first track.
.tran 5n 12810n uic

.control
save v(topp) v(topn) v(up7) v(hold) v(xcdac.holdn) v(xcdac.holdp) v(xsampler.gtop) v(xsampler.enb) v(xsampler.xsidep.gate) v(xsampler.xsiden.gate)
run
let topdifference = v(topp) - v(topn)
let samples = 64
let period = 200e-9
let first = 173e-9

* GAIN a
meas tran before find topdifference at=114n > /dev/null
meas tran after find topdifference at=129n > /dev/null
let a = (after - before) / 0.2

* CDAC SETTLING
* the same up7 step: last time the differential is more than 0.25 LSB (a x 0.39 mV) from its final value
let settle_error = abs(topdifference - after) / a
let settled = 1
let stepped = -1
meas tran stepped when v(up7)=$&vdd_half rise=1 from=110n to=129n > /dev/null
meas tran settled when settle_error=0.39e-3 cross=last from=110n to=129n > /dev/null
let cdac_settle_ns = (settled - stepped) * 1e9

* RESIDUALS AND BREAK-BEFORE-MAKE GAPS
* An input switch counts as off while its NMOS gate is below 0.4 V and its PMOS gate above 0.8 V,
* so that no input or bottom-plate level gives it a positive Vgs. The DAC's reference rails are held
* to the same rule at their own switches' gates: NMOS below VREFN, PMOS above VREFP.
let residual = vector(samples)
let rise_gap = vector(samples)
let fall_gap = vector(samples)
let top_gap = vector(samples)
let index = 0
while index < samples
  let instant = first + index * period
  let start = instant - 33e-9
  let readout = instant + 35e-9
  let edge = instant - 1e-9
  let value = 1
  meas tran value find topdifference at=$&readout > /dev/null
  let residual[index] = -value
* samp falls: switches off, then hold rises
  let openp = 1
  let openn = 1
  let openpmos = 1
  let holdrise = -1
  let topopen = 1
  meas tran openp when v(xsampler.xsidep.gate)=0.4 fall=1 from=$&edge to=$&readout > /dev/null
  meas tran openn when v(xsampler.xsiden.gate)=0.4 fall=1 from=$&edge to=$&readout > /dev/null
  meas tran openpmos when v(xsampler.enb)=0.8 rise=1 from=$&edge to=$&readout > /dev/null
  let railn = -1
  let railp = -1
  meas tran railn when v(xcdac.holdn)=0.4 rise=1 from=$&edge to=$&readout > /dev/null
  meas tran railp when v(xcdac.holdp)=0.8 fall=1 from=$&edge to=$&readout > /dev/null
  let holdrise = (railn + railp - abs(railn - railp)) / 2
  meas tran topopen when v(xsampler.gtop)=$&vdd_half rise=1 from=$&edge to=$&readout > /dev/null
  let latest = (openp + openn + abs(openp - openn)) / 2
  let latest = (latest + openpmos + abs(latest - openpmos)) / 2
  let rise_gap[index] = holdrise - latest
  let top_gap[index] = openpmos - topopen
* samp rises: hold falls, then switches on
  let from = start - 2e-9
  let closep = -1
  let closen = -1
  let closepmos = -1
  let holdfall = 1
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
let gain_a = a
print bbm_rise_ps bbm_fall_ps top_to_switch_ps gain_a cdac_settle_ns

* RECORD FOR THE POST SCRIPT
set curplot = new
let sample = vector(64)
let residual_volts = tran1.residual
let gain = tran1.a + 0 * sample
set wr_singlescale
wrdata sampler_residual.txt residual_volts gain
.endc
.end
