Design review of the plan
=========================

The plan was reviewed twice before circuit work, by reading and hand calculation only. Each row gives the
failing case, its severity, the fix taken into the plan, and the run that covers it. The status of each
row today, with the run that shows it, is kept in the review status notes.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - ``samp = track OR clk`` follows the clock once track is low, so the top plates and TGs reconnect on
       every clock-high half of the decisions and every code is wrong
     - fatal
     - clock-gate latches transparent while clk is low; track and cmp_en change only on rising edges
     - top bench: 16 words and the samp_in_decisions row
   * - R2
     - at ss, -40 C, 1.08 V a plain TG is in weak inversion at 0.6 V, giving a Ron spread over 10:1 and
       about -55 dBc THD
     - binding row
     - bootstrapped NMOS gate in every input TG, PMOS kept
     - sampler bench at every corner; Ron(vin) sweep at ss_cold in the design notes
   * - R3
     - a TG to VCM stalls the bottom plates short of 0.6 V at ss_cold
     - fatal at ss_cold
     - split capacitor halves: mid level from one half on VREFP and one on VREFN
     - top bench at every corner (function)
   * - R4
     - ``NAND(CLK, PD)`` runs the clock in sleep and stops it awake; an asynchronous PD cuts runt edges
     - binding row
     - clock gate at the pin with PD_b latched while CLK is low
     - pd bench with CLK running; wake bench
   * - R5
     - hold driven by both the controller and the sampler puts a bottom plate on the input and a reference
       at once for about 1 ns
     - binding row
     - hold made only in the sampler, with break-before-make both ways
     - sampler bench: bbm gap rows
   * - R6
     - the start-up branch fights the power-down clamp; settling timed from the start of the VDD ramp
     - binding row
     - pd opens the start-up branch and clamps both gate lines; settle timed from VDD final and from PD
     - pd_current at ff_hot; bias_startup at every corner
   * - R7
     - at ss_cold a high preamp gain drops the latch input common mode below what its pair needs
     - binding row
     - preamp I*R at most 0.3 V, tail Vdsat at most 80 mV, pair area at least 8 um2
     - comparator bench at top-plate CM 0.78 and 0.80 V; comp_offset
   * - R8
     - PD release at any phase can leave flops out of reset; power-up with PD low never resets
     - fatal
     - reset by PD through a two-flop synchronizer; PD high while VDD ramps; benches start with PD high
     - top bench (wake_error); logic bench (logic_bench) and Icarus reset test (logic_reset)
   * - R9
     - the SNDR budget mixed reference points and had 1.1 dB of margin, not 1.8
     - binding row
     - every item referred to the input, top-plate parasitic at most 0.15 pF, budget redone
     - sndr (model bench); preamp_noise
   * - R10
     - CI estimated at 40 to 70 minutes
     - CI
     - three mismatch samples a corner for the model rows, cheap fits, minutes set from runs
     - CI prints its wall time

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - each CDAC bit has two halves that sit on different references during hold, but the plan gave
       them one bottom-plate net and one TG, which shorts VREFP to VREFN (or needs switches that cannot
       pass 0.6 V at ss_cold)
     - fatal
     - each half has its own bottom-plate net and bootstrapped TG, 18 a side including the terminating pair
     - top bench (function_tt, function)
   * - S2
     - the model's SNDR fit has no comparator noise, kT/C or comparator delay, so the binding row can pass
       with comparator noise that would miss 50 dB
     - binding row
     - the sndr command runs .noise at its corner, fits comparator delay, and adds random comparator noise
       at each decision and kT/C at each sample, labelled as an estimate
     - sndr (model bench: .noise at its corner, delay fit, noise at every decision and sample)
   * - S3
     - reading THD from the raw held top plates measures the preamp's nonlinear input capacitance under a
       0.16 V swing, not the sampled charge
     - binding row
     - the sampler bench applies each sample's final SAR code before reading the small remaining
       top-plate difference, and refers code plus residue to the input
     - sampler bench (thd_sampled)

Review of the first whole circuit
---------------------------------

Held on the first cut once every transistor row was met on the schematic at three corners, by reading the
netlists, benches and controller, with three short scratch simulations at ss_cold and the first clean CI run's
figures and times.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - a channel's DAC returned to mid through ``up & !track`` on rising edge 0 of its frame, where the other
       channel decides bit 5; the shared references dip by about 8.6 mV and only the fixed bridge delays kept
       the victim's decision right
     - binding row
     - the up/dn registers clear on the falling edge while track is high; no gating by track remains
     - top bench levels 3 and 6 (victim residue 0.5 LSB at that decision); delay sweep 0 to 0.3 ns
   * - T2
     - the old staircase never switched up2, up1, up0 or dn3, so a dead LSB section, swapped low bits or a
       weight error up to 2.5 LSB passed
     - binding row
     - levels that switch every bit both ways with residues below 2 LSB, some within 0.25 LSB of the major
       transitions; a DAC weight bench
     - top bench; dac bench rows dac_weights and dac_settling
   * - T3
     - channel skew was read at samp from three samples at tt, not at the top-plate gate at ss_cold
     - binding row
     - a skew bench at the top-plate gates through clkbuf, clkgate and sampler, 30 samples at ss_cold
     - skew bench row skew (3 sigma within 20 ps)
   * - T4
     - the held top plates sit at 0.80 to 0.87 V during decisions, but the comparator benches ran 0.78 and
       0.80 V only
     - binding row
     - comparator and offset benches over the measured range, inputs held by transistor switches
     - top bench prints the range; comparator bench (comp_delay, comp_polarity)
   * - T5
     - the references sat at their final values while VDD ramped, forward-biasing the p+ sources on VREFP
     - reliability
     - the references ramp with VDD; the pins table states the order
     - README pins table; macro bench
   * - T6
     - wake-up was shown only from power-up, never after a PD pulse in mid-conversion
     - binding row
     - a whole-circuit PD-pulse run at ss_cold outside CI; PD at every clock phase in the logic bench
     - make pd-pulse; logic bench (PD raised at every frame position, released at 16 clock phases)
   * - T7
     - seven whole-circuit transients made CI about 230 CPU minutes, about two hours on a 2-core machine
     - CI
     - one whole-circuit bench a corner gives function, wake-up, power and the top-plate range; CI prints its
       wall and CPU time
     - .ci/run output

Review of the built macro
-------------------------

Held on the macro with every row met and the sampler and comparator drawn, by reading the cells, benches,
model and flow, with short scratch runs and a sine through the whole circuit that the project did not have.
Findings U5 and U6 (the controller's own supply and power, the clock-gate latches' setup and hold) belong to the
work that draws the remaining cells and are not repaired here.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - at ss_cold the first word after PD release read one code high: the top plates float through power-down,
       and channel 1's first track recharged them from VREFP 8.3 ns before channel 0's bit-4 decision
     - binding row
     - each channel converts one frame that is never read before its first read frame, so every read frame
       follows a conversion of its own channel
     - top bench at every corner (wake_error); a design note with the probes
   * - U2
     - the whole-circuit benches drove VINP up to 0.74 V from t = 0 while VDD ramped from 0, forward-biasing the
       input switches' p+ into their n-wells
     - reliability
     - every whole-circuit bench ramps the inputs' common mode with VDD; the pins tables bound VINP and VINN
     - macro benches; README and datasheet pins tables
   * - U3
     - the wake from a PD pulse had run once, at ss_cold, on the schematic; after a long power-down the top
       plates float
     - binding row
     - PD raised mid-conversion and released, short and long (top plates preset far from VREFP), on the drawn
       netlist at every corner
     - make pd-pulse at tt, ss_cold and ff_hot
   * - U4
     - the model was compared with the transistors on 16 held levels only
     - model
     - the top bench's levels pass through their values at the sampling instants on pieces of the
       specification's sine, the slope's sign alternating
     - top bench at every corner (function, wake_error, model_match)
   * - U7
     - on a sine near Nyquist at ss_cold the whole circuit lost 5.7 dB against an ideal quantizer of its own
       samples: channel 0's hold, 3.5 ns after its sampling edge, moved channel 1's bit-2 decision through the
       50 ohm references and the comparator preamplifier's 2 ns memory
     - binding row
     - the drawn sampler's hold edge moved from 3.1 to 1.15 ns after samp at ss_cold, and the preamplifier's
       output pole chosen against every event of the other channel (0.92 ns at ss_cold); a later comparator
       clock had cured the bench but stopped the whole-circuit runs, and was not kept
     - crosstalk bench at every corner, both channels (row crosstalk); make sine at three corners
   * - V1
     - CI took 201 CPU minutes and would not land on a 2-core machine within 120 minutes
     - CI
     - planted faults aimed at rows that run once; attempts on the fit and the skew bench recorded
     - .ci/run output

Review of the first repairs
---------------------------

Held on the first repairs of U1 to U7, with the crosstalk row still unmet, by reading the changed cells, benches,
posts, controller and notes, by a clean-clone CI run, and by scratch runs of the crosstalk bench at ss_cold with
each drawn cell swapped for its schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 15

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - the README and datasheet showed sndr at ss_cold as met (model) while a sine through the transistors
       gave 49.6 dB there and the model missed the circuit by 2 LSB
     - documents
     - U7 repaired at its cause (W6); until the sine is rerun on the mended circuit, the tables that show sndr at
       ss_cold say so
     - crosstalk row at every corner; make sine at ss_cold
   * - W2
     - the crosstalk bench judged channel 1 alone at one level and read a change of the preamplifier's gain as
       error
     - binding row
     - both channels judged at two levels each, the additive disturbance parted from the gain change by
       residues of both signs at the same decision; the sine bench gets rows in runs/outside.toml
     - crosstalk bench at every corner; make sine
   * - W3
     - the sampling instants were estimates, up to 200 ps off at ss_cold, so levels near their thresholds
       could read false errors or hide real ones
     - binding row
     - each whole-circuit run measures its instants from the charge it holds; the deck takes measured apertures;
       every level lies at least 0.5 LSB plus its slope times 50 ps from its threshold; the sine post reads at
       the same instants
     - top bench at every corner (model_match_corners); sine bench
   * - W4
     - the logic bench never raised PD in the wake count, the unread frames or before the first word
     - logic
     - PD raised on every edge from 3 to 71 at 16 phases; make pd-pulse at three corners
     - logic bench; make pd-pulse
   * - W5
     - U7 was parked under the three-attempts rule with its two named levers untried, and model_match_corners,
       once met, was parked in pending
     - binding row
     - the levers tried on the drawn cells (W6); a row once met leaves pending only by being met again
     - crosstalk row and model_match_corners at every corner
   * - W6
     - the drawn sampler's hold rose 3.10 ns after samp at ss_cold against 1.68 ns on its schematic, and the
       preamplifier's memory of that earlier-moved kick was 1.96 LSB at a decision
     - binding row
     - the sampler's hold path re-timed on its extracted netlist and held by a row on the drawn cell; the
       preamplifier's pole chosen on the drawn comparator against every event of the other channel
     - sampler_timing's hold_delay row; crosstalk row at every corner
   * - W7
     - a 64-word sine through the whole circuit stopped with 'timestep too small' at ss_cold while a comparator
       regenerated; both channels erred
     - CI
     - every whole-circuit run reaches its end; channel 0 judged as a victim (W2); instants measured (W3)
     - make sine at three corners; crosstalk row for both channels
