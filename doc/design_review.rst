Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each row below is a failing case that they worked
through by hand, its severity, the fix now in the design (or the reason there is
none), and the test or run that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ff_hot in the high range, fixed IREF, hot mobility and low
       res_high_po take 3.8 to 5 dB off every gm times R product, so a design
       of 11.3 dB at tt reads 6 to 7.5 dB.
     - high
     - Gain budgeted at the worst corner, about 16 dB at tt. The Gm sits close
       to 1/Rs, so Gm times R follows a resistor ratio.
     - conversion_gain_high at ss_cold and ff_hot
   * - R2
     - At tt in the high range, the load PMOS at L = 0.15 um has ro near
       1.8 kOhm, so a load R of 0.8 kOhm becomes 0.55 kOhm and 3.2 dB is lost.
     - high
     - R_eff is R in parallel with ro in the budget, with R near 2 kOhm.
     - load bench prints r_eff_ohm; conversion rows
   * - R3
     - A substrate-body NMOS follower into 375 ohm gives 0.68 to 0.71, not 0.8,
       because of body effect.
     - medium
     - A_buf budgeted at 0.70.
     - conversion rows
   * - R4
     - At ss_cold a Gm device at gm/Id near 6 needs 0.25 to 0.3 V of VDS and
       the stack no longer fits in 1.62 V. Held at 0.15 V it enters triode and
       loses about 4 dB.
     - high
     - Gm devices at gm/Id of 15 to 20, gain set by Rs, headroom counted with
       the x-node dip and the IF swing.
     - make headroom, recorded in the design log; conversion_gain_high at
       ss_cold
   * - R5
     - At ss_cold, LO followers near 0.5 V leave the pair's loads 0.07 V of
       drop, so the switch gates see about 0.09 V and the quad barely switches.
     - high
     - Followers biased low, pair drop of at least 0.25 V, switches sized to
       steer with 0.1 V, at least 0.3 V differential at the gates.
     - conversion bench prints lo_gate_vpp; conversion_gain_high
   * - R6
     - With 16 mismatch samples, VDD ripple on the balun's resistor loads
       reaches the tail-less Gm as common mode, and mismatch of R and the
       switches turns 3 % of it differential, for 24 to 29 dB of rejection.
     - high
     - High-pass near 200 MHz between balun and Gm, large interdigitated R,
       full LO swing.
     - supply_rejection, 16 samples
   * - R7
     - 60 pF of Cex puts the load pole at 10.3 to 11.8 MHz, and the area given
       covered one side only.
     - medium
     - About 70 pF a side, 70000 um2 of MIM for the pair.
     - load bench prints pole_mhz
   * - R8
     - Mismatch of the two quad tails switched at the LO gives -13 to -21 dBc
       of LO feedthrough against -40 dBc.
     - stretch
     - Long Gm and bleed devices, a pole near 200 MHz at the IF nodes and after
       the followers.
     - lo_feedthrough (stretch), 8 samples
   * - R9
     - The load's channel noise next to R, with the folded front end, gives an
       estimated 16.3 to 17.5 dB SSB noise figure against 15 dB.
     - stretch
     - Raise the front-end gain against R where headroom allows. The figure is
       reported as an estimate.
     - noise_figure (stretch)

Second review
-------------

A second reading of the plan against the specification found two cases, both
in the real-number model, before it was built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's supply-to-output coefficient has no source. The planned
       block runs never drive VDD, and a VDD tone on the nominal netlist gives
       almost no differential ripple, because both halves are identical. The
       model would show near-perfect rejection where a mixer that just meets
       30 dB passes 0.63 mV for a 20 mV tone, and no row would notice.
     - high
     - Take the coefficient from VDD-driven runs and size it from the supply
       row's worst mismatch sample. Built as a bound: the matched netlist's
       differential ripple plus 1 % of its common-mode ripple at the IF pins,
       from an .ac of VDD with the quad balanced, because mismatch samples
       exist only at tt (case L5).
     - model bench, which prints supply_gain_high and supply_gain_low at every
       corner; the design log compares them with the supply bench and with a
       transient with the LO switching
   * - M2
     - The model's compression curve would come from a DC sweep of the Gm
       half, which clips only at 0.6 mA. Each switch pair carries 0.3 mA once
       the bleed sources take their half, so in the high range the pair cuts
       off near -18.6 dBm at the input, at least 6 dB earlier, and near
       -15.5 dBm in the low range.
     - high
     - Fit the curve from large-signal runs that include the balun, bleed
       sources, quad, load and buffer, and check it against a whole-chain
       input level sweep in both ranges.
     - model bench, which fits the curve to its own whole-chain transient at
       three levels in both ranges; make compression (whole-chain sweep),
       compared with the model in the design log

Review of the first landing
---------------------------

The first landing was reviewed against the drawing that release two would
make. Each case below names the run or test that shows its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The core's Cex and Csh units were 70.5 um on a side. The kit's MIM
       generator draws at most 30 um, and the periphery rules bound a MIM's
       aspect ratio and area (capm.6, capm.12) with values that neither deck
       of signoff checks.
     - high
     - Every MIM of the core is a 30 um unit, each its own instance: 50 units
       of 1.82 pF a side for Cex and 16 a side for Csh, with the two sides'
       Cex in one common-centroid array. The other blocks' MIM above 30 um
       are listed in the design log for when they are drawn. The bias bank's
       2 pF caps and the RF balun's coupling cap became two 22.2 um units
       each when those blocks were drawn (release five, part two).
     - drc and lvs of signoff/core.toml; the load rows at ss_cold and ff_hot
       in the design log
   * - L2
     - Every resistor of the IP used a width that the kit's generator does
       not offer, and Magic reports a length that differs from the drawn one.
     - high
     - Every res_high_po of the IP is at 0.35, 0.69, 1.41, 2.85 or 5.73 um
       with its length solved for the same resistance at tt (Rdeg was then
       lowered on purpose, see L3). One resistor of each width was extracted
       first. LVS matches when Magic's generator is given the schematic's l.
     - lvs of signoff/core.toml; the block benches before and after, in the
       design log
   * - L3
     - The gain step was 5.12 dB at ff_hot against a 4.5 dB floor, and the
       drawn Csh arrays add bottom-plate capacitance behind Rsh, which takes
       gain from the high range only.
     - medium
     - Rdeg lowered to 165 ohm a half, for a schematic step of 5.7 to 6.3 dB.
       No shape below third metal lies under any MIM unit, which the layout
       script asserts.
     - gain_step on the extracted core at every corner
   * - L4
     - The extracted core and the model bench could take CI past 2.5
       CPU-hours, 75 minutes or more on 2 cores.
     - high
     - One extracted conversion run was timed before the rest of the work
       (177 s against 98 s on the schematic). CI prints its summed CPU time,
       which the design log records with the wall time.
     - CI's CPU time record in the design log
   * - L5
     - A command bench can't pick the worst mismatch sample at ss_cold and
       ff_hot, because samples exist only at the typical corner.
     - high (model)
     - The model bench states its method in model/characterise.py. The supply
       coefficient is a bound, the matched netlist's differential ripple plus
       1 % of the common-mode ripple at the IF pins, where 0.8 % covers the
       supply row's worst of 16 samples at tt.
     - model bench at every corner; the design log compares its coefficient
       with the supply bench
   * - L6
     - A schematic slip in the drawn core no longer reaches the extracted
       netlist, and small slips elsewhere move no row.
     - high (fault)
     - quad_cross now patches ip/core.spice and layout/core.py alike, so the
       slip reaches the extraction and LVS still matches.
       sink_replica_width types the RF balun's sink replica ten times too
       wide, so the common-gate device runs at a tenth of its current. The
       balun stays a schematic, s11_high catches it at every corner, and the
       design log records how far it moves the model.
     - the quad_cross and sink_replica_width faults of
       signoff/ingmix.toml
   * - L7
     - A MIM may not straddle nwell, diff, tap, poly, li or met1 (capm.10),
       and neither deck of signoff checks it.
     - medium
     - The arrays sit beside the devices. layout/core.py refuses to write a
       layout with any nwell, diff, tap, poly, li, met1 or met2 shape that
       touches a MIM unit. The core's area is in the README.
     - make layout; core.area_um2
   * - L8
     - The block benches ran through a hand copy of the corner table and
       could not see a drawn block.
     - low
     - The block benches are [[bench]] entries of signoff/ingmix.toml that no
       row reads, run with signoff sim. scripts/corner_header.sh is removed.
     - make blocks; the core_load row of signoff/core.toml

Review of releases two and three
--------------------------------

Releases two and three were reviewed after they landed, from the drawn core's
GDS and extraction, from every netlist and bench, and by driving the model on
cases that its sign-off never compared. Release four answers each case.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Both load rows rested the quad balanced. With the LO running the
       extracted core peaked 1.05 dB at ss_cold, and 1.29 dB with the quad held
       switched.
     - high
     - Both benches read the higher of an .ac with the quad held switched and
       a transient with the LO running and 5 uA test tones on the 4 MHz grid,
       in both ranges. The IF pole caps shrink to 0.075 pF, and a pole behind
       the followers takes the LO roll-off they gave up. The rows are judged
       with a budget of 60 fF a side of route and plate capacitance carried in
       ip/if_buffer.spice.
     - load_stability and core_load_stability at tt, ss_cold and ff_hot;
       lo_feedthrough on 8 samples
   * - D2
     - The noise estimate implied 15.85 dB of conversion gain at tt against a
       measured 14.82 dB and left out three sources that raise it.
     - medium
     - The deck's own transient gives the gain. Image, the sidebands of 3, 5
       and 7 LO with weights (2/(n pi))^2 and a tail bound, the switches and
       LO chain while both conduct, and the gate resistance are added, and
       each term is printed.
     - noise at three corners; the design log compares the old and new
       estimate term by term
   * - D3
     - The model's supply coefficient held a typed 1 % of the common mode.
     - high (model)
     - The matched coefficient of each range comes from a window of the model
       bench's chain transient with the LO switching. Mismatch is a documented
       input, supply_imbalance, that defaults to zero.
     - model bench at every corner; the design log compares it with the
       supply bench at tt
   * - D4
     - A RANGE change put a 7 to 24 mV step on the model's IF.
     - high (model)
     - Both ranges' filters run every step and RANGE selects the output.
     - make model-test, the mean IF within one IF period of a change at eight
       phases in both directions; the planted bug model_idle_range
   * - D5
     - A driver at 0 V DC on RF_IN gave no IF from the model.
     - medium (model)
     - RF_IN is high-passed inside the model as the bench's DC block does, and
       rf_dc_v is gone.
     - make model-test at 0 V and 0.5 V DC; the planted bug model_dc_coupled
   * - D6
     - The model's IIP3 was 0.66 to 0.95 dB optimistic, and no fit could fail.
     - medium (model)
     - c3 is fitted to a two-tone window of the chain and c5 carries the
       compression windows. IIP3 is judged at -24 dBm a tone, which no fit
       reads. Each fit has a stated bound that fails the bench.
     - model_iip3 row of signoff/ingmix.toml, at most 1 dB at every corner
   * - D7
     - The model accepted zero, negative and underflowing figures.
     - low (model)
     - The parameter reader refuses them and bounds c3, c5 and if_cm_v.
     - tests/test_model.py
   * - D8
     - Every trunk-to-track via3 was one cut, carrying up to 64 % of its limit.
     - medium (layout)
     - Every via2 to via4 outside a MIM plate has two cuts or more, trunk
       vias are 2 by 2, and layout/devices.py refuses a lone cut.
     - make layout; tests/test_layout.py; cut counts in the design log
   * - D9
     - The core's pins sit inside its boundary, so the joined cell would run
       LO past the IF.
     - medium (layout)
     - Not in this release. The ports move to the cell edge with a LEF when
       the blocks are joined, and the row is in signoff/pending.
     - lef check of the joined cell, to come
   * - D10
     - The Csh arrays, the quad and the loads had no tap ring.
     - low (layout)
     - Closed p-tap rings tied to VSS around the quad, the loads and each Csh
       array.
     - drc and lvs of signoff/core.toml
   * - D11
     - The quad's gate fingers were contacted at one end only, about 306 ohm
       a switch, and no bench saw it.
     - low (noise)
     - Every gate finger of 5 um or more is contacted at both ends, about
       95 ohm a switch as drawn, and the noise estimate counts that
       resistance.
     - noise; lvs of signoff/core.toml
   * - D12
     - The datasheet's compression point held at tt only.
     - low (doc)
     - make compression interpolates the input 1 dB point of each range, and
       the datasheet gives it at three corners.
     - make compression at tt, ss_cold and ff_hot, recorded
   * - D13
     - CI's CPU was 2.15 to 2.29 CPU-hours against 2.5.
     - medium (budget)
     - The transients step at 20 ps, and conversion and supply settle for
       250 ns, each checked against its 10 ps run at tt and on two samples.
       Each bench has a CPU budget in the design log.
     - CI's CPU sum in the design log

Review of the plan for releases four to seven
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The benches in operation, the noise deck's gain transient and the
       model's two-tone runs add about 0.54 CPU-hours.
     - high
     - The steps were validated first (D13), and each new bench was timed.
     - CI's CPU sum, 2.0 CPU-hours or less
   * - P2
     - Once the balun is drawn, sink_replica_width patches only its schematic.
     - high (fault)
     - Each layout script reads its sizes from its schematic, and
       sink_replica_width and cg_load_length carry build = "make layout", so
       both slips reach the drawn balun (release five, part two). The
       degenerated CG sink of release five keeps sink_replica_width's S11 at
       -10.5 dB at tt against -8 dB, so it stays a listed miss in
       signoff/pending, and cg_load_length is the fault that moves the model.
     - faults of signoff/ingmix.toml in the CI run of commit 2705118; the
       moved model figures in the design log
   * - P3
     - Every lever that raises the RF current at the quad costs IIP3.
     - high
     - Release five cuts noise at fixed gain first. This release gives the
       upper-bound estimate that it works against.
     - noise and iip3_low at three corners, to come
   * - P4
     - A cubic fitted to two tones compresses too much at -12 dBm.
     - medium (model)
     - The fifth-order term c5 carries the large-signal shape, and IIP3 is
       judged at a level that no fit reads.
     - model bench's IIP3 error and fit residuals at three corners
   * - P5
     - The joined cell adds IF-node capacitance, and smaller pole caps cost
       LO feedthrough.
     - medium
     - A budget of 60 fF a side for the route and the coupling caps' top
       plates, whose bottom plates now face the follower gates. The LO is
       rolled off behind the followers as well.
     - load_stability in operation with the budget; lo_feedthrough on 8
       samples

Review of release four
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The noise estimate counted the core's degeneration resistors and range
       switch at 44 MHz with the IF side and left them out at 932 and
       844 MHz, and its front-end terms took the ideal switching gain, about
       1 dB above the measured one.
     - medium (noise)
     - The estimate finds the degeneration by its nets from s_p and s_n in
       the run's own netlist and counts it with the front end. The front
       end's signal and image terms are referred by their ratio to the
       source's noise in the same held run, the image through the reference
       resistor's transfer. The harmonic, transition and gate-resistance
       terms stay bounds, and the deck says so.
     - tests/test_noise.py (known answer, misclassified degeneration, bad
       netlists); noise at three corners before and after, in the design log
   * - F2
     - The noise map that the plan gave release five was wrong in weight:
       the front end made 55 % of the noise factor above one and the active
       loads most of the IF side.
     - high (noise)
     - Three recorded attempts, each with its map by term and by block at
       three corners. The CG sink is degenerated, the CS carries 3 mA, a
       resistor from VDD bleeds the quad's sources and another bleeds most of
       the switch current into the IF nodes, so the loads run at a third of
       their gm. noise_figure still misses 15 dB at ff_hot and stays pending
       with its best figure.
     - noise at three corners, attempts in the design log; signoff/pending
   * - F3
     - The low-range IIP3 at ss_cold moved from -6.15 to -6.37 dBm without a
       recorded cause.
     - low
     - Each move of a margin is recorded with its cause. The balanced CS and
       CG gains and a stronger IF buffer bring it back above -6.15 dBm. The
       two-tone bench takes the range as a parameter, and the high range's
       IIP3 is recorded at three corners.
     - twotone at three corners; make twotone-high at three corners
   * - F4
     - The README described the drawn core's load fingers and output tracks
       as the plan drew them, not as the GDS has them, and its results mixed
       three runs.
     - low (doc)
     - The README describes the GDS as drawn, and every figure of its results
       table comes from one named run.
     - the README's table against the named run

Review of release five's documents
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The LO feedthrough claim held on the run's 8 samples only, and the IF
       common mode was stale.
     - low (doc)
     - Both documents limit the claim to those samples, and the datasheet
       gives the model bench's level.
     - the named runs
