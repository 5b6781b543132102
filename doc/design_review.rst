Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and read only the requirements and the plan. The first table holds the nine findings of that review. A second reading of the plan gave five more cases, in the second table, and the review of the post-cursor tap gave two more, in the third. Each row names the run or test that covers it, or the pending row that stays open until it does. Bench figures are from ``signoff sim signoff/julswingslice.toml BENCH --corner CORNER`` on the schematic, gathered by ``make blocks`` in ``doc/blocks.md``. ``signoff run`` runs only the benches that rows of the specification use, so the block benches' design targets are recorded there and not held in CI. The logic bench cases are named as ``benches/logic/logic.py`` prints them (``case_NAME``); they come from ``signoff sim signoff/julswingslice.toml logic`` on the RTL around the model with synthetic parameters, and every case passed in that run.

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
     -      - The logic bench's case ``selection_boundary``: a synthetic eye of exactly 35 ladder steps at the rule's step is selected, one of 34 steps is not and the next code is taken. The planted fault ``sequencer_selection_row`` (the row without the 20%) fails this case, the normal one and ``inner_thresholds``. The lane prints ``model_height_error_pct`` and ``model_width_error_pct`` at every corner: 0.46% and 6.4% at tt, 0.21% and 3.8% at ss, 2.70% and 7.6% at ff, inside the 10% target (the sign-off run of ``.ci/run`` on 2026-12-20, schematic, selected code 5 at tap 3).
   * - 4
     - A delay code jump gives a runt or swallows an edge, and the receive FIFO slips by 1/8 word.
     - high
     - Taps switch only while both are low, ``clock_divider`` has a reset, and the sequencer resets divider, ``rx_gearbox`` and FIFO after each delay change (see cases R1 and R3).
     - Circuit part: the delay line retimes its code on its own output (``strobe`` bench) and the receive bench checks the divider reset (``receive.reset_ok``). Logic part: the logic bench's case ``slip_on_delay``, where the model's divider swallows a ck pulse after every delay change. The slipped edge falls while the sequencer holds the divider in reset, and bring-up loads the same codes as without the slip. The ``delay`` bench runs the moves on the transistor line at every corner (one-tap moves both ways at every fine code, every coarse boundary crossed both ways, 0 to 127 and back) and prints ``runts`` and ``lost_edges``. It also writes four codes shortly before pick falls, where a binary code could be taken by some bits a cycle after the others. The logic therefore sends the coarse code in Gray code, and the line takes it into a register of its own and decodes it a period before its code register takes it. No move loses an edge at any corner, and the only runts are those of the jumps that the sequencer never makes, 127 to 0 and 0 to 127 at tt (``delay`` bench, 2026-12-21, schematic; see the note Strobe delay line: slow corner).
   * - 5
     - 200 ps of delay range sees no eye period when the scan starts inside a wide eye.
     - medium
     - max(1 + W, 2 - W) UI of range, 250 ps at ff, 16 coarse taps of 8 loads.
     - The ``strobe`` bench prints ``range_ps`` at every corner (``doc/blocks.md``): 260 ps at ff. The logic bench's case ``start_inside_eye`` starts the delay sweep inside a 0.91 UI and a 0.55 UI eye and finds both centres. The ``delay`` bench holds the rows from the steady delay of all 128 codes: ``range_ps`` is 400 ps at tt, 656 ps at ss and 256 ps at ff, the largest step 4.3, 6.6 and 3.3 ps, and no step goes back.
   * - 6
     - At 0.665 V with 4.8% echo and 2% FEXT, no code clears 72 mV, and the ladder stopped inside the code-8 eyes.
     - high
     - FEXT at most 1% per aggressor with the spacing stated, source within 2.5%, ladders of 0.1 to 0.5 and 0.5 to 0.9 VDD, slicer ranges to match.
     -      - Channel bench ``fext_a1_pct``, ``fext_a2_pct`` (0.79% at worst, ff) and ``echo_pct``, the ladder bench's end points (``doc/blocks.md``), and the lane's eye heights at every corner. At ss the lane's smaller eye at the slicer is 115.1 mV and 0.632 UI at the selected code 5 with tap 3 (the sign-off run of ``.ci/run`` on 2026-12-20).
   * - 7
     - Demuxes clocked from one divider output sample inside their latch's transition.
     - high
     - Master-slave divider with quadrature outputs, each demux pair clocked by the output that moves on the opposite strobe edge.
     - ``receive.latch_to_demux_min_ps`` at every corner (``doc/blocks.md``).
   * - 8
     - Nothing holds the model's sampling point to the transistors'.
     - medium
     - The model takes each slicer's sampling instant from a block bench, and the lane prints the eye centre against the codes it used.
     -      - The model bench measures each slicer's sampling instant and aperture at the corner (``model.upper_sample_ps``, ``model.lower_sample_ps``), and the lane runs on the delay and ladder codes that the logic found on that model and prints ``strobe_offset_ui``, ``upper_centre_error_mv`` and ``lower_centre_error_mv`` at every corner. In the sign-off run of ``.ci/run`` on 2026-12-20 the strobe sat -0.081 UI (tt), -0.080 UI (ss) and -0.061 UI (ff) from the transistor eye's centre and the thresholds within 8 mV of the eye centres, with no symbol error in 84 at any corner.
   * - 9
     - A 120 CPU-minute CI exceeds 60 minutes on two cores.
     - medium
     - A 50 CPU-minute ceiling counting the faults' reruns.
     - ``make check`` prints the CPU minutes of the whole sign-off run, recorded in the README. In the run of 2026-12-20 the sign-off run took 167.4 CPU minutes, and the whole of CI 37.6 minutes on 8 cores. The lanes take about 20 CPU minutes a corner, the delay bench 17 to 18 and the offset bench 17.6 with as much again for its fault. The ceiling is not met.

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
     - The logic bench's case ``delay_one_tap``: the synthetic delay table puts the centred code half a strobe period from where the sweep leaves the line, the model refuses a coarse move whose taps are never both low, every move is one coarse tap (bench monitor), and the line ends on the loaded code. The ``delay`` bench jumps from code 120 to 56 and back twice on the transistor line at every corner. At ff, where the two taps are never both low, each jump leaves ck low for 45 to 49 ps, under the 50 ps runt threshold, and loses no edge.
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
     -      - The logic bench's case ``second_pass``: a synthetic channel where no code clears at t = 3 and code 6 clears at t = 2, done in 322 us. The lane prints its eye against the linear estimate of the same symbols with the tap (``linear_eye_height_mv``, ``eye_width_loss_ui``). With the static serialiser (``model.tx_serialiser_spread_ps`` 0.20 to 0.30 ps, against 15.7 and 24.6 ps before) and the tap, the bring-up selects tap 3 on its first pass at every corner (code 5 at tt and ss, code 6 at ff), and at ss the lane reads 115.1 mV and 0.640 UI against the estimate's 114.7 mV and 0.672 UI (the sign-off run of ``.ci/run`` on commit 586346f, 2026-12-21). The driver bench prints the transmitter's skews at every corner: main to tap within 0.8 ps, half A to half B within 2.5 ps, segment to segment 1.9 to 2.8 ps against the 3 ps target (``signoff sim`` of the driver bench, 2026-12-20 and 21, ``doc/notes/predriver-segment-delay.md``).
   * - 11
     - At code 7 with t = 2 the mean product of legs pulled up and down rises from 94 to 126, which adds 0.65 mW of leg current.
     - low
     - The energy budget carries 0.08 pJ/bit for the tap.
     - The energy bench at full swing with the default tap (code 8, tap 3) reads 0.333 pJ/bit at tt (the sign-off run of ``.ci/run`` on 2026-12-20), against 0.273 pJ/bit at tap 0 on 2026-12-19.
