Design review
=============

The plan was reviewed before any circuit was drawn. Each finding below is a
case that fails in the plan as first written, with the fix that the design
carries now and the run that shows it. A run named "pending" is listed in
``signoff/pending`` until it is met.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The reference switch matched the top-plate switch, but the reference side
       holds about 0.74 pF against 2.4 pF on the top plate. Equal injected
       charge then gives unequal steps, 7 to 11 LSB at ff_hot and trim 16.
     - serious
     - The reference switch is 2.4 um against 8 um for the top-plate switch,
       in the ratio of the two capacitances, on the same buffered phase.
     - ``levels_hg``, ``levels_lg`` (front-end offset at trim 16) and the
       ``frontend_offset`` row at every corner; ``convert`` at tt and ff_hot.
   * - R2
     - The bit cycle was budgeted longer than the 29 ns from the trial edge to
       the latch edge. At ss_cold an input of 256.4 LSB lost bit 8 and read 255.
     - serious
     - DAC and preamplifier time constants each below 2.5 ns at ss_cold, as one
       cascade. The bit 9 vref switch is about 1 kohm against 0.57 pF, and the
       preamplifier tail is 20 uA.
     - ``convert`` at every corner with inputs 0.4 LSB past vref/4, vref/2 and
       3 vref/4, and the ``settling`` row (see case S2 below).
   * - R3
     - The range register was also dout[10], so the flag changed 14.5 cycles
       before the code, with no strobe.
     - serious
     - An output register loads the range bit and the code on one rising edge,
       and ``valid`` is high for the following cycle.
     - ``tests/logic/tb_sar_logic.sv`` (alternating HG and LG frames, dout
       checked between strobes) and ``convert``, which reads dout only while
       valid is high.
   * - R4
     - The model's offset came from the core alone and missed the sampler's
       charge injection, 2.7 to 4.4 LSB against the 2 LSB model rows.
     - serious
     - The offset against trim code is taken from a front-end run (sampler,
       capdac and core with static DAC codes).
     - ``levels_hg`` and ``levels_lg`` print the front-end offset. The model
       is not built yet (pending).
   * - R5
     - A step of 1.54 mV at 85 C and a search that sees offset only through
       codes left about 0.8 % of samples above 1.2 mV.
     - serious
     - The trim step is set by a copy of vref across an rhigh resistor, which
       tracks the bias resistor, so the step holds over temperature. The search
       decides between the two bracketing codes by repeated conversions.
     - ``offset`` at every corner; ``tests/test_trim.py`` with an ambiguous
       pair of codes in both orders.
   * - R6
     - A trim search on transistors plus six levels was 11 to 18 whole-circuit
       frames, over the 10 minute bench limit.
     - serious
     - The trim word is found on the model, seeded with the front end's
       offset table (six front-end offset searches), and one whole-circuit
       transient converts the pedestal and six levels.
     - ``make frame-time`` and the record in ``doc/cpu_time.rst``.
   * - R7
     - Minimum-length transmission gates leave a dead band around mid-rail at
       ss_cold and 1.08 V.
     - serious
     - The bit switches use L = 0.5 um, the path mux devices L = 0.3 um in
       fingers of 5 um or less, and the top-plate switch is an 8 um NMOS at
       L = 0.5 um.
     - ``benches/sampler_ron.sp`` sweeps the on-resistance over 0 to 0.8 V
       (mux_on_resistance 1.49 kohm at ss_cold,
       ``doc/failures/mux-on-resistance.rst``), and ``convert`` at ss_cold.
   * - R8
     - Tracking returns up to 1.8 pC to vcm. A 10 pF decap left vcm about
       100 mV high at the sampling instant and pushed the preamplifier tail out
       of saturation.
     - serious
     - vcm carries 50 pF of MIM, which holds the step near 36 mV.
     - ``convert`` prints ``vcm_err_mv`` and ``tail_vds_mv`` with alternating
       full-scale inputs.
   * - R9
     - The 1.14 um MIM unit was below the minimum area.
     - minor
     - The unit is 1.15 x 1.15 um (1.3225 um2).
     - The unit's size is set in ``cells/capdac.spice``. Kit DRC on a drawn
       unit is pending with the drawn DAC.
   * - R10
     - A wide off TG in the HG mux leaked 0.2 to 0.5 uA into the LG path at
       ff_hot with vin_hg at vdda.
     - minor
     - Each path is a T-switch whose middle node is held at vss when off.
     - ``levels_lg``, which holds vin_hg at vdda.
   * - R11
     - The latch budget of 20 ns at 0.2 mV contradicted the 8 ns stretch row.
     - minor
     - The latch is sized for 8 ns at 0.4 mV at ss_cold.
     - ``latch`` at ss_cold.
   * - S1
     - Production trims once at 27 C and 1.2 V, but an offset bench that
       searches again at each corner hides a step that drifts with
       temperature. A 4.2 mV core trimmed to -0.4 mV at 27 C leaves -1.3 mV at
       85 C with a PTAT step.
     - serious
     - The trim current is vref across an rhigh resistor, so the step is flat.
       The offset bench finds each sample's word at 27 C and 1.2 V and holds it
       at the corner.
     - ``offset`` at every corner on the extracted core
       (``doc/failures/trim-ff-hot.rst`` for the first miss at ff_hot).
   * - S2
     - Inputs 0.4 LSB past vref/4, vref/2 and 3 vref/4 cannot fail on
       incomplete settling. A DAC still 5 LSB short when bit 8 is decided
       returns 255 for every input from 256 to 260, an error that never
       exceeds the 3 LSB of the convert row.
     - serious
     - ``convert`` measures the preamplifier output over the last 5 ns before
       each latch edge and refers its drift to the input, over the decisions
       taken with the preamplifier in its linear range (within 20 mV at the
       input), where a bit can flip. For a single pole of up to 7 ns the drift
       bounds what is still to settle. A first version also counted decisions
       with the output compressed at 650 mV and read 0.19 mV at tt; the linear
       decisions of the same run drift 0.049 mV.
     - The project's ``settling`` row (at most 0.1 mV) at every corner.

Review of the first landed circuit
----------------------------------

The landed circuit was read cell by cell and its block benches were run again
at every corner. The change that followed (the logic co-simulated in the
whole-circuit benches, a stability row, command benches through the netlist)
was reviewed in the same way.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The clean-clone CI run took 77 minutes on 8 cores, most of it in the
       logic's transistors (323 CPU s per simulated us at ``.tran 0.1n``).
     - serious
     - The whole-circuit benches co-simulate the synthesised gate-level
       netlist in Icarus through d_cosim, with kit cells as transistors at its
       pins. The power bench keeps the logic as transistors.
     - ``make frame-time`` (``doc/cpu_time.rst``), the six convert frames in
       both logic views (``doc/logic_views.rst``) and the CI time in the README
       (82 minutes in the run of 3852a1f, ``doc/failures/ci-time.rst``).
   * - C2
     - Comparator decisions were set by the solver: at ``reltol=1e-3`` a
       1.2 mV band of wrong decisions, at ``1e-4`` one wrong decision 0.25 mV
       past the flip.
     - serious
     - Every deck that takes decisions runs at ``reltol=1e-5`` with gear
       integration, and was rerun once at a tenfold tighter reltol.
     - ``doc/convergence.rst``, with the planted +-3 mV run of the offset
       bench.
   * - C3
     - A fixed 0.02 ns step would have put a levels bench at 27 to 52 minutes
       at ss_cold.
     - serious
     - Convergence comes from the error control at ``reltol=1e-5`` with a
       1 ns maximum step in the whole-circuit decks.
     - ``make frame-time`` and the CI time in the README.
   * - C4
     - The levels and front-end command benches included cells/*.spice
       directly, so a drawn block's extraction never reached them.
     - serious
     - Each command bench lists every block that it simulates in its ``cell``
       key and includes only the netlist that signoff writes and the levels
       above the leaf cells.
     - ``signoff/slaqo.toml`` (``cell`` of levels_hg, levels_lg and frontend)
       and their run folders, whose netlist holds the extracted comparator.
   * - C5
     - The trim DAC's reference amplifier is a feedback loop with no shown
       phase margin.
     - serious
     - Its output and the unit gates are two pins of the drawn core, joined
       at the top level, so the bench can break the loop on the extraction.
     - ``stability`` (row loop_stability) at every corner: 66.6, 63.4 and
       70.5 degrees at tt, ss_cold and ff_hot on the extracted core.
   * - C6
     - The clocked trim step at the carry from 15 to 16 was 1.5 to 2.8 mV at
       ff_hot, 6 of 20 samples outside 1.2 mV after trim.
     - serious
     - One drain node and one switch pair per trim unit, NMOS switches in
       deep triode, and the latch pair kept at 4 um
       (``doc/failures/trim-ff-hot.rst``).
     - ``offset`` at every corner on the extracted core.
   * - C7
     - The sampler on-resistance deck read a 60 um mux higher than a 20 um
       one.
     - minor
     - The deck was checked against kit resistors of known value and now
       uses the difference of two probes. The mux moved to narrow fingers
       (``doc/failures/mux-on-resistance.rst``).
     - ``sampler_ron`` at every corner (mux_on_resistance 1.49 kohm at
       ss_cold).
   * - C8
     - The co-simulated logic has zero cell delays, passes no zero-width
       glitch, and its bridges load nothing.
     - minor
     - Every analog-facing output comes from a flip-flop or the clock-gate
       cell (a test on the synthesised netlist). Each input is loaded by the
       kit cell that it drives, as transistors. The power deck, with the
       logic as transistors, was run at ss_cold and ff_hot. Logic timing is
       left to the flow, which comes with the model.
     - ``tests/test_logic_drivers.py`` and ``doc/logic_views.rst``.
   * - C9
     - No whole-circuit run covers mismatch.
     - minor
     - ``make levels-mismatch`` converts the pedestal and six levels after
       trim on five mismatch samples at ss_cold and ff_hot, outside CI.
     - Not run whole yet: its 20 levels runs take about 20 CPU minutes each.
       Its first part, levels_hg at ss_cold, found that the front end drew
       other mismatch than the whole circuit
       (``doc/failures/levels-mismatch-order.rst``). The run is listed in
       ``signoff/pending``.

Review of the corners-and-core landing
--------------------------------------

The landed circuit with its drawn core, model and trim search was read again
bench by bench, with the memory of the comparator traced on the schematic and
the trim search and model run on synthetic channels. Cases D6, D7, D9, D10 and
D12 to D15 are taken in the next change of the drawn core and the logic, and
each of them is listed in ``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The trip point after a held 1 sat 0.09 to 0.31 mV above the one after a
       held 0, because the NOR set-reset latch loaded the side of its low
       output more.
     - serious
     - Matched inverters on oa and ob ahead of a NAND set-reset latch, drawn
       and signed off (``doc/failures/comparator-memory.rst``). The model
       moves its threshold by half the measured gap with the held decision.
     - The ``decision_memory`` row (``offset.memory_mv``, within 0.05 mV,
       20 samples at every corner on the extraction, searched to 0.004 mV),
       and ``dnl`` with the memory in the model.
   * - D2
     - At ff, 85 C and 1.08 V the first trials of a full-scale input took the
       top plate near 0 V, where the off top-plate switch leaked 99 nA, a
       droop of 2.2 mV.
     - serious
     - vcm at 2/5 of vdda and the top-plate and reference switches at the
       minimum length, whose threshold is highest
       (``doc/failures/hold-droop.rst``).
     - The ``hold_droop`` row at every corner and ``hold_droop_low_supply`` at
       ff_hot and 1.08 V (within 0.39 mV), the ``tail_headroom`` row (at least
       100 mV), and the near full-scale conversions of ``make crossings``.
   * - D3
     - The trim search stopped at 12 conversions whatever its vote said, so
       trim_conversions could not fail.
     - serious
     - A walk from the code read at word 16, then a fixed five-vote majority,
       with no cap on the count (``doc/failures/trim-count-cap.rst``).
     - ``trim_conversions`` and ``tests/test_trim.py``, which shows a search
       that needs 14 and 16 conversions printing them.
   * - D4
     - Code density with noise gave a code that a light bit 9 leaves out of
       the transfer one to seven hits.
     - serious
     - DNL and missing codes from the model's noise-free transfer, every
       transition found by bisection to 1/128 LSB after either held decision
       (``doc/failures/dnl-code-density.rst``). A planted bit 9 one unit
       short.
     - ``dnl``, ``missing_codes``, and the ``dnl_nominal`` and
       ``missing_codes_nominal`` rows at which both DAC faults are aimed.
   * - D5
     - The levels benches searched their trim word at the corner.
     - serious
     - The trim word is searched at 27 C and 1.2 V on the same sample and
       process, then the levels are converted at the corner.
     - ``levels_hg`` and ``levels_lg``.
   * - D6
     - No bench measures the matching of the drawn core.
     - serious
     - ``layout/matching.py`` extracts the drawn core with the kit's KLayout
       deck, groups the devices by their nets and prints the centroid
       distance of the input quad, the loads, each trim bit and the
       reference units, and the largest mirrored coupling difference of the
       sign-off extraction.
     - ``quad_centroid``, ``load_centroid``, ``trim_centroid`` and
       ``mirror_coupling`` in the comparator configuration, and the planted
       ``quad_slip`` fault, which must fail ``quad_centroid``.
   * - D7
     - The layout script has grown into a general router.
     - serious
     - ``layout/comparator.py`` was written again with fixed coordinates and
       tracks, each row's left half mirrored with its nets swapped, and no
       search (``doc/failures/layout-fixed-coordinates.rst``). It has 566
       lines, against the 300 to 400 asked for, because of the new
       amplifier, the one-row unit array and a clash check of its own.
     - The matching rows of D6.
   * - D8
     - CI took 95 minutes on 8 cores.
     - serious
     - The longest rows first, the DAC faults on the nominal sample, one trip
       point a table word in the offset bench.
     - The CI time in the README and ``doc/failures/ci-time.rst``.
   * - D9
     - The trim reference amplifier's input device is in triode at 1.08 V.
     - minor
     - The trim current is vref/4 across a quarter of the resistor, forced by
       a PMOS-input amplifier through an NMOS follower into eight
       diode-connected units (``doc/failures/trim-amplifier-headroom.rst``).
     - ``loop_stability`` at every corner, and the stability and offset
       benches at the three crossings (``doc/crossings.rst``).
   * - D10
     - The noise estimate counts the bench's source resistors and misses the
       sampled kT/C.
     - minor
     - The core's inputs sit on the capdac array and the reference capacitor
       in hold, biased through noiseless resistors, and the kT/C of both
       measured capacitances is a share of ``input_mv``. The model draws it
       once a sample (``doc/failures/noise-estimate-sources.rst``).
     - ``comparator_noise``, ``sndr``, and the model's sampling-noise tests.
   * - D11
     - Slips in the parameter writer passed every test.
     - minor
     - Known-answer tests for the input share, both sides of a carry, the
       sign of the trim offset and the end codes.
     - ``tests/test_params.py`` and ``tests/test_dnl.py``.
   * - D12
     - A start pulse during a frame is lost.
     - minor
     - One request is held and starts the frame after the current one
       (``doc/failures/start-during-frame.rst``).
     - The logic bench, a one-cycle start at every cycle of a frame, on RTL
       and gates, and a planted lost-start bug that it must catch.
   * - D13
     - The reset is called asynchronous but timed as synchronous.
     - minor
     - Asynchronous assertion, release through two flip-flops
       (``doc/failures/reset-release.rst``).
     - The logic and reset benches, a release at eight phases of the clock,
       and a planted one-stage synchroniser that they must catch.
   * - D14
     - The flow routes another netlist, at nominal RC.
     - minor
     - The flow routes the netlist that the benches simulate, checks its
       cells against it, and times the slow corner at the kit's maximum and
       the fast at its minimum RC ratios (``doc/failures/flow-netlist.rst``).
     - ``flow_setup``, ``flow_hold``, ``flow_drc`` and ``tests/test_flow.py``.
   * - D15
     - No substrate tie sits near the pair and loads.
     - minor
     - A substrate tie ring around the quad (1.7 to 2.4 um away) and another
       around the loads (1.0 to 2.3 um), and the quad's well tapped at both
       ends.
     - DRC and LVS of the comparator configuration.
