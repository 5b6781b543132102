Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the requirements and the plan. The first table holds the nine findings of that review. A second reading of the plan gave five more cases, in the second table, and the review of the post-cursor tap gave two more, in the third. A review of the slice as built gave findings 12 to 20, and a reading of the plan's changes after it findings 21 to 25, in the last two tables. Each row names the run or test that covers it, or the pending row that stays open until it does. Bench figures are from ``signoff sim signoff/julswingslice.toml BENCH --corner CORNER`` on the schematic, gathered by ``make blocks`` in ``doc/blocks.md``. ``signoff run`` runs only the benches that rows of the specification use, so the block benches' design targets are recorded there and not held in CI. The logic bench cases are named as ``benches/logic/logic.py`` prints them (``case_NAME``); they come from ``signoff sim signoff/julswingslice.toml logic`` on the RTL around the model with synthetic parameters, and every case passed in that run.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - An untrimmed ZQ comparator of about 21 mV sigma sets pull-up 11% off pull-down and the pad eye ratio near 0.80. The replica had no step select.
     - high
     - Searches with the comparator inputs in both orders, the geometric mean of the two codes (see case R5), a ``step`` input on ``zq_replica``, and a 2% mismatch budget.
     - The logic bench's case ``zq_geometric_mean`` (see R5) checks the swap and the mean. The ``offset`` bench runs the mismatch loop on the transistor replica and prints the worst pull-up to pull-down mismatch of 16 seeds (``offset.zq_mismatch_pct``; 0.80% at ss, ``doc/notes/zq_replica-mismatch-loop.md``). The driver bench prints the pull-up to pull-down mismatch at the ZQ codes it uses (``driver.pupd_mismatch_pct``).
   * - 2
     - ZQ trimmed only the transistor part and could not absorb a 20% resistor spread. A transistor-heavy leg reads 56 to 59 ohm small-signal at the middle level.
     - high
     - Whole-finger trim of 7 bits from 0.45x to 2x in 1.6% steps, each finger's resistor about 75% of the finger.
     - The driver bench prints each leg's large-signal and small-signal resistance at the middle level and the on-chip output resistance of the code-7 stage at three levels (``driver.zout_*_ohm``). The ``impedance`` bench measures the whole stage at 8 codes, 3 levels and every tap after calibration and prints the ZQ codes it used (``impedance.zout_min_ohm``, ``impedance.zout_max_ohm``; 49.9 to 52.6 ohm over the three corners).
   * - 3
     - Quantisation and model error eat the 20% selection guard.
     - high
     - Count one ladder code fewer than seen open, use the ladder step at the lowest supply, and hold the model to 10%.
     -      - The logic bench's case ``selection_boundary``: a synthetic eye of exactly 35 ladder steps at the rule's step is selected, one of 34 steps is not and the next code is taken. The planted fault ``sequencer_selection_row`` (the row without the 20%) fails this case, the normal one and ``inner_thresholds``. The lane prints ``model_height_error_pct`` and ``model_width_error_pct`` at every corner: 0.34% and 9.2% at tt, 0.29% and 6.7% at ss, 3.31% and 9.0% at ff, inside the 10% target (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21, schematic, selected code 5 at tap 3).
   * - 4
     - A delay code jump gives a runt or swallows an edge, and the receive FIFO slips by 1/8 word.
     - high
     - Taps switch only while both are low, ``clock_divider`` has a reset, and the sequencer resets divider, ``rx_gearbox`` and FIFO after each delay change (see cases R1 and R3).
     - Circuit part: the delay line retimes its code on its own output (``strobe`` bench) and the receive bench checks the divider reset (``receive.reset_ok``). Logic part: the logic bench's case ``slip_on_delay``, where the model's divider swallows a ck pulse after every delay change. The slipped edge falls while the sequencer holds the divider in reset, and bring-up loads the same codes as without the slip. The ``delay`` bench runs the moves on the transistor line at every corner, on ck and ckb: a start from rest, one-tap moves both ways at every fine code, every coarse boundary crossed both ways, far jumps from code 120 at four phases of the strobe (the half-period jump of case R1 among them), late writes and a jump to code 127. The logic sends the coarse code in Gray code, and the line steps its own coarse tap one tap every second strobe period toward it (finding 14). No move gives a runt, loses an edge or adds one at any corner (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21, schematic).
   * - 5
     - 200 ps of delay range sees no eye period when the scan starts inside a wide eye.
     - medium
     - max(1 + W, 2 - W) UI of range, 250 ps at ff, 16 coarse taps of 8 loads.
     - The ``strobe`` bench prints ``range_ps`` at every corner (``doc/blocks.md``): 401.8, 657.2 and 257.6 ps at tt, ss and ff (``signoff sim`` of the strobe bench, 2026-12-21, schematic). The logic bench's case ``start_inside_eye`` starts the delay sweep inside a 0.91 UI and a 0.55 UI eye and finds both centres. The ``delay`` bench holds the rows from the steady delay of all 128 codes on ck and ckb: ``range_ps`` is 397.6, 643.9 and 256.9 ps at tt, ss and ff, the largest step of ck or ckb 3.93, 6.49 and 2.63 ps, and no step goes back (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21, schematic).
   * - 6
     - At 0.665 V with 4.8% echo and 2% FEXT, no code clears 72 mV, and the ladder stopped inside the code-8 eyes.
     - high
     - FEXT at most 1% per aggressor with the spacing stated, source within 2.5%, ladders of 0.1 to 0.5 and 0.5 to 0.9 VDD, slicer ranges to match.
     -      - Channel bench ``fext_a1_pct``, ``fext_a2_pct`` (0.79% at worst, ff) and ``echo_pct``, the ladder bench's end points (``doc/blocks.md``), and the lane's eye heights at every corner. At ss the lane's smaller eye at the slicer is 114.3 mV and 0.600 UI at the selected code 5 with tap 3 (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21).
   * - 7
     - Demuxes clocked from one divider output sample inside their latch's transition.
     - high
     - Master-slave divider with quadrature outputs, each demux pair clocked by the output that moves on the opposite strobe edge.
     - ``receive.latch_to_demux_min_ps`` at every corner (``doc/blocks.md``).
   * - 8
     - Nothing holds the model's sampling point to the transistors'.
     - medium
     - The model takes each slicer's sampling instant from a block bench, and the lane prints the eye centre against the codes it used.
     -      - The model bench measures each slicer's sampling instant and aperture at the corner (``model.upper_sample_ps``, ``model.lower_sample_ps``), and the lane runs on the delay and ladder codes that the logic found on that model and prints ``strobe_offset_ui``, ``upper_centre_error_mv`` and ``lower_centre_error_mv`` at every corner. In the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21 the strobe sat -0.126 UI (tt), -0.134 UI (ss) and -0.086 UI (ff) from the transistor eye's centre, outside the 0.1 UI design target at tt and ss, and the thresholds within 7.8 mV of the eye centres, with no symbol error in 84 at any corner.
   * - 9
     - A 120 CPU-minute CI exceeds 60 minutes on two cores.
     - medium
     - A 50 CPU-minute ceiling counting the faults' reruns.
     - ``make check`` prints the CPU minutes of the whole sign-off run, recorded in the README. In the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21 the sign-off run took 179.6 CPU minutes, and the whole of CI 37.5 minutes on 8 cores. The lane and mirror decks take 20 to 23 CPU minutes a corner and the block measurements 7 to 10, the delay bench 12 to 13 and the offset bench 18.5 with as much again for its fault (``doc/notes/ci-run-time.md``). The ceiling is not met.

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ff a jump from tap 15 to tap 7 spans half a strobe period, the two taps are never both low, and the line stays on the old tap while the logic believes it is centred.
     - high
     - Every delay move is one coarse tap at a time, including restarts and the final load (``doc/logic.md``).
     - The logic bench's case ``delay_one_tap``: the synthetic delay table puts the centred code half a strobe period from where the sweep leaves the line, the model refuses a coarse move whose taps are never both low, every move is one coarse tap (bench monitor), and the line ends on the loaded code. The ``delay`` bench jumps from code 120 to 56, half a strobe period at ff, on the transistor line at every corner; the line walks the jump one coarse tap every second strobe period, and neither ck nor ckb gives a runt or loses an edge (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21, schematic). Before the line stepped its own tap, each such jump at ff left ck low for 45 to 49 ps.
   * - R2
     - After the final delay load the receive path has no symbol alignment for user data, so every demapped word can be wrong while PRBS passes.
     - high
     - Align on PRBS with a symbol slip ahead of ``pam3_demap``, hold it for user data, then assert done (``doc/logic.md``).
     - The logic bench's case ``user_alignment``: 300 counter words sent through ``tx_word`` after done are received equal and in order, with no code error.
   * - R3
     - Resetting only the FIFO's write side leaves the pointers inconsistent, so full is never flagged and a word can be read while it changes.
     - high
     - Reset both sides at each delay change and release the read side after the write side (``doc/logic.md``).
     - The logic bench's case ``fifo_reset``: occupancy never above the depth of eight at any write across every delay change of a bring-up (at most 5), and no ``fifo_fault``.
   * - R4
     - With the series resistor at the package ball the echo meets 73.33 ohm until the package round trip has passed.
     - high
     - The 23.33 ohm resistor sits at the die end of the package trace, inside ``channel``.
     - Channel bench ``echo_pct``: 0.70% at tt with the fix, 2.98% with the resistor at the ball (``doc/notes/channel-resistor-at-ball.md``), against the 2.5% budget.
   * - R5
     - The arithmetic mean of the swapped ZQ codes leaves a comparator offset of 45 mV as 3.7% of pull-up to pull-down mismatch.
     - high
     - Take the geometric mean, which cancels the offset exactly, and fail the mismatch run above 2% (``doc/logic.md``).
     - The logic bench's case ``zq_geometric_mean``: a comparator offset of +40 mV and of -40 mV leaves the loaded codes 0.2% apart on the synthetic leg table, against the 2% budget. The mismatch loop on the transistor replica is in the ``offset`` bench (``offset.zq_mismatch_pct``).

Review of the post-cursor tap
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - With t = 2 the linear estimate at ss is 0.65 UI wide. Less the 0.22 UI that the first lane's transistors lost and one delay code counted short, 0.43 UI is left against the 0.48 UI of the selection rule, so no code clears and done is never asserted.
     - high
     - Width is budgeted at ss beside height and the default tap is 3. When no code clears at the default tap, the sequencer scans codes 6 to 8 again at t = 2 before it reports, and it still loads code 8 with its centred settings so the link can be run.
     -      - The logic bench's case ``second_pass``: a synthetic channel where no code clears at t = 3 and code 6 clears at t = 2, done in 322 us. The lane prints its eye against the linear estimate of the same symbols with the tap (``linear_eye_height_mv``, ``eye_width_loss_ui``). With the static serialiser (``model.tx_serialiser_spread_ps`` 0.20 to 0.30 ps, against 15.7 and 24.6 ps before) and the tap, the bring-up selects code 5 at tap 3 on its first pass at every corner, and at ss the lane reads 114.3 mV and 0.600 UI against the estimate's 114.7 mV and 0.664 UI (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21). The driver bench prints the transmitter's skews at every corner: main to tap within 0.8 ps, half A to half B within 2.5 ps, segment to segment 1.9 to 2.8 ps against the 3 ps target (``signoff sim`` of the driver bench, 2026-12-20 and 21, ``doc/notes/predriver-segment-delay.md``).
   * - 11
     - At code 7 with t = 2 the mean product of legs pulled up and down rises from 94 to 126, which adds 0.65 mW of leg current.
     - low
     - The energy budget carries 0.08 pJ/bit for the tap.
     - The energy bench at full swing with the default tap (code 8, tap 3) reads 0.337 pJ/bit at tt (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21), against 0.273 pJ/bit at tap 0 on 2026-12-19.

Review of the built slice at the corners
----------------------------------------

The slice was reviewed as built, at transistor level, from its netlists, benches, measurements, logic and the logs of a clean sign-off run. The transmit side showed no serious fault. Findings 16 to 18 concern the logic's path through the kit's stock flow, which ``flow/`` now runs (``doc/logic.md``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - The strobe step row read ck alone. At ss the ckb table stepped 8.39 to 8.69 ps at four coarse boundaries while the row read 6.53 ps, and ckb clocks half of the slicers.
     - high
     - The ``delay`` bench's ``max_step_ps`` and ``nonmonotonic_steps`` are the worse of ck and ckb, and the line's fine stage was mended so that ckb's fine range matches ck's (see the note Strobe delay line: coarse stepping inside the line).
     - ``delay.max_step_ps`` over ck and ckb: 3.93, 6.49 and 2.63 ps at tt, ss and ff, with no step back (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21, schematic).
   * - 13
     - Residual slicer offset 8.59 mV against 8 mV: the binary trim's carry steps reached 9.9 mV with unit mismatch, the search kept the first code past the crossing, and the calibration path sat about 2.5 mV from the data path.
     - high
     - A sign, a coarse bank of 13 and a fine bank of 8 equal units, each with its own switch and drain node, searched coarse then fine; the logic decodes the trim register into 22 registered unit lines a slicer.
     - ``offset.residual_mv`` 5.59 mV over 64 slicers of 16 seeds at tt (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21, schematic). The planted fault ``slicer_trim_weight`` draws the first fine unit of the upper slicer at a coarse unit's three fins and fails the row (16.43 mV in the same run's fault check).
   * - 14
     - Far delay jumps gave runts through a phase race between the new tap's rise and the old tap's fall, at any corner, and the half-period jump at ff left a 53.6 ps low pulse.
     - high
     - The line steps its own coarse tap one tap every second strobe period toward the written code through a Gray up/down register, and a ``reset`` input from the divider reset loads the written code and sets the phase of its stepping.
     - ``delay.runts``, ``delay.lost_edges`` and ``delay.added_edges`` are 0 on ck and ckb at tt, ss and ff over one-tap moves both ways, every coarse boundary both ways, far jumps 120 to 56 and 120 to 88 and back at four phases of the strobe, late writes, a jump to code 127 and a start from rest (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21, schematic). ``strobe_delay_runts`` has no pending entry.
   * - 15
     - With doubled wire loads at ss the delay table stepped back by 2.1 ps at every second coarse boundary, so the wire-load rerun had no figures at ss.
     - medium
     - The odd coarse codes' late read was mended at its cause (the block window is cleared on late alone), and the fine range lies between the coarse step less 6 ps and the coarse step.
     - ``make wire-loads`` at all three corners, ``doc/wire_loads.md`` (2026-12-21: no symbol error at tt, ss or ff at 0.3 fF, code 5 at tap 3 at every corner).
   * - 16
     - The receive word clock is divided from ``ck2_i`` inside the logic and also feeds logic, so the flow's clock-tree step crashed, and ``zq_clk`` is assigned from the word clock inside the logic, so the word clock got no tree.
     - high
     - Every clock enters the logic as a port, the FIFO's write side runs on ``ck2_i`` with an enable, and the ZQ comparator's clock comes from the slice side.
     - The flow built a clock tree for each of ``clk_word``, ``clk_2g`` and ``ck2_i`` and routed the logic with no violation, with setup met by 18.19 ps and hold by 25.94 ps over the slow and fast corners (``make flow`` on commit ffd95d1, 2026-12-21). The ``flow`` bench prints the three rows in every sign-off run.
   * - 17
     - The PRBS checker's slip search is 16 compare-selects in series in one 2 ns cycle.
     - high
     - A tree of pairwise minima, the lower slip winning ties, with a pipeline stage.
     - The word clock's worst setup slack after routing was 501.33 ps at the slow corner (``make flow`` on commit b23d635, 2026-12-21). The ``ck2_i`` paths of the receive side that missed in that run were mended, and setup is met by 18.19 ps over both corners (``make flow`` on commit ffd95d1, ``doc/notes/flow-receive-word-setup.md``). The logic bench's cases report as before.
   * - 18
     - The word-clock to 2 GHz handover in ``tx_gearbox`` relies on unbalanced trees, and a ``d_dn`` output misses the serialiser's latch by 3.3 ps.
     - high
     - The word is taken on the second ck0 edge, and the SDC holds both interface budgets.
     - After routing, ``clk_2g``'s worst setup slack was 29.57 ps at the slow corner, on the ``d_dn[2]`` output, and hold was met at both corners, 22.71 ps at worst (``make flow`` on commit b23d635, 2026-12-21). On commit ffd95d1 setup is met by 18.19 ps and hold by 25.94 ps over both corners.
   * - 19
     - The pending list left out the datasheet, the power budget block by block and the circuit fault that must move a row of the model, so the open verdict understated what was open.
     - medium
     - Each is listed until built.
     - ``signoff/pending`` lists ``datasheet``, ``budget-power`` and ``fault-model-row``, printed by CI.
   * - 20
     - Three row figures could not fail: ``symbols_compared`` was the window's length, and ``impedance.points`` counted what was configured.
     - medium
     - Each counts what was measured.
     - ``tests/test_lane_measure.py`` (a short stream and a missing decision lower ``symbols_compared``), ``tests/test_zq.py`` (an unmeasured point lowers ``impedance.points``) and ``tests/test_offset.py`` (a trim that ends at its range's end is not counted in ``slicers_trimmed``).

Review of the plan changes after the corners
--------------------------------------------

The changed plan (slicer trim, the line's own stepping, the logic's clocks, energy, and the mismatch and delay benches) was read against the requirements. Five serious faults were found and are fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - The residual was budgeted as half a step, but a noiseless slicer gives counts of 0 or 128 on both sides of the crossing, so the search keeps the first code past it: 1.5 x 4 + 2.5 = 8.5 mV at a 4 mV unit. A 31-unit bank of 4 mV at ss also reaches only about 55 mV at ff.
     - high
     - A whole step is budgeted, with units of at most 3.3 mV and a range of 90 mV at every corner.
     - ``slicer_offset`` (5.59 mV), and the slicer bench at every corner (``signoff sim`` of the slicer bench, 2026-12-21, schematic): the range reaches +121.3 to +127.0 and -91.4 to -98.6 mV on the upper slicer and +92.8 to +117.2 and -122.7 to -133.8 mV on the lower one, and the largest fine unit is 3.13, 3.32 and 3.32 mV at tt, ss and ff (upper at ff, lower at ss), 0.02 mV over the 3.3 mV target after three recorded attempts (the note Slicers: trim range below 90 mV).
   * - 22
     - The product's 8 settle and 16 count words on transistor slicers with the transistor ladder cost about 30 CPU minutes a seed.
     - high
     - One-period words and the ladder's Thevenin equivalent, checked against the transistor ladder in the bench; the product's words around the model in the logic bench; one seed at the product's words as a make target.
     - The offset bench's CPU (18.5 CPU minutes in the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21, against the 10 it may take; 869 s when run beside other work) and its check of the Thevenin ladder against the transistor ladder (0.0004 mV, against 0.1 mV), the logic bench's case ``trim_mismatch``, and ``make offset-product-words`` (seed 8: 3.47 mV on the slicers before their present sizes, recorded in the note Offset bench: the search between Icarus and the transistor slicers).
   * - 23
     - A fine range that overlaps the coarse step reverses every boundary, and no change of the fine range fixed both the +13.7 and -2.1 ps steps at ss with doubled loads.
     - high
     - The fine range lies between the coarse step less 6 ps and the coarse step, and the odd-code error was mended at its cause.
     - The ``delay`` bench at every corner (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21) and ``make wire-loads`` at ss (2026-12-21: no symbol error at tt, ss or ff at 0.3 fF, code 5 at tap 3 at every corner).
   * - 24
     - The line's stepping register had no reset, so a deck from rest could walk 15 taps while the lane already compares, and the phase of its stepping was unset.
     - high
     - A ``reset`` input, driven by the divider reset, loads the written coarse code and sets the phase.
     - The lane's 84 symbols at every corner (the sign-off run of ``.ci/run`` on commit b740811, 2026-12-21) and the ``delay`` bench's start from rest.
   * - 25
     - A setup multicycle of 2 alone moves the hold check to the next ck0 edge, 500 ps of hold to repair at ff.
     - high
     - Multicycle 2 for setup and 1 for hold.
     - Hold met at both corners after routing, 25.94 ps at worst (``make flow`` on commit ffd95d1, 2026-12-21). The fault ``flow_handover_hold``, the setup multicycle without the hold one, read -220.08 ps of hold at the fast corner (``signoff sim`` of the ``flow`` bench on a patched copy, 2026-12-21).
   * - 26
     - ckb stepped back 0.65 ps at 31/32 at tt: the slave node was the select line.
     - medium
     - Selects from inverters; a stronger fine leg.
     - ``delay.held_boundary_step_min_ps`` 1.51, 2.75, 0.29 ps (``signoff sim``, 2026-12-22, schematic).
