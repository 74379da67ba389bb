Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by reading and arithmetic, and every finding below changed the plan.
A second reading of the plan added cases C1 to C5, the review of the first transistor lane
added L1 to L6, and the review of the trained lane added M1 to M15, of which M1, M2, M4, M8,
M10, M11, M12, M13 (in part), M14 and M15 are covered here. The review of the cheaper sign-off run added N1 to N7, and reading ``ck_odd`` by code added D1. P1 is a change made
for the CPU time of CI rather than a review finding.
The last column names the test or run that
covers each case, and says so plainly where that test is not built yet. Open cases are also rows
of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 64 delay codes cannot give 140 ps at ff with steps of at most 4 ps at ss, because steps
       grow by the ss/ff delay ratio. Ideal fine-load capacitors drift against device-loaded
       coarse stages and break monotonicity.
     - blocking
     - 7-bit code (16 coarse stages, 8 fine steps), fine loads from FinFET gates, at least
       185 ps at ff and at most 3 ps a step at ss.
     - ``strobe`` bench, rows ``delay_range``, ``delay_step`` and ``delay_monotonic`` at every
       corner, boundary steps printed.
   * - R2
     - An unterminated strobe pad and an untrimmed receiver give 5.6 % duty error at one sigma,
       so each ADC samples 7 to 22 ps off its centre.
     - blocking
     - ``odt`` on the strobe pad, receiver referenced to the strobe's own filtered mean, 4-bit
       receiver trim and 3-bit ``ck_odd`` skew trained from separate even and odd windows.
     - ``duty`` bench, row ``strobe_duty`` (worst over seeds 1 to 8 after trim and skew, every
       corner). The sequencer's skew and trim search is in ``pam_train``, and ``prbs`` holds the
       lane with the trained codes at tt, ss and ff.
   * - R3
     - A PMOS-input StrongARM resets its outputs low, which forces a NAND SR latch to 11 in every
       reset, and sampling on the opposite edge leaves about 50 ps at ss.
     - blocking
     - NOR SR latch, sampled on the comparator's own edge one period later.
     - ``strongarm`` bench, row ``comparator_settle`` (every corner), and the lane.
   * - R4
     - A capacitive trim of about 78 mV needs as much capacitance as the node itself and halves
       the comparator's speed at full trim.
     - major
     - Input pair of parallel unit devices, trim of about 4 sigma, decision time checked at
       full trim.
     - ``strongarm`` bench, rows ``comparator_trim_range``, ``comparator_trim_step`` and
       ``comparator_settle`` (settling at trim +31 and -31). ``offset`` bench at ss (seeds 1 to 8,
       112 comparators, trims found by ``pam_core`` in Icarus), rows ``offset_after_trim`` and
       ``offset_samples``.
   * - R5
     - ngspice draws random values in netlist order, so the same comparator gets different
       offsets in the ADC bench and in the lane.
     - blocking
     - Each device's ``delvtrand`` comes from a hash of the seed and its hierarchical instance
       name.
     - ``tests/test_mismatch.py``, and ``eye_agreement`` at every corner, where the lane's
       comparators carry the draws that the characterisation trained on.
   * - R6
     - At the match point each millivolt of ZQ comparator offset is 0.57 % of impedance, so an
       untrimmed comparator breaks 10 % in a quarter to a half of parts.
     - major
     - One ZQ comparator for both searches, trimmed first.
     - ``impedance`` bench with seed 1 at every corner (trim, pull-up and pull-down searched by
       the logic's ZQ states on the characterised replica), rows ``driver_impedance_*``,
       ``termination_*`` and ``return_loss``.
   * - R7
     - Gearbox inputs launched together on ``ck_tx[0]`` change inside d0's open window and
       corrupt 4 symbols in 16.
     - major
     - ``ser4to1`` relaunches d0 and d1 on ``ck_tx[2]``, and the lane feeds the serialisers
       from kit flip-flops on ``ck_tx[0]``.
     - ``ser4to1`` bench (kit flip-flops on ck0, every input toggling), row ``ser4to1_handoff`` at
       every corner, and the lane.
   * - R8
     - Every search ends in a fixed number of steps, so an open or shorted ``zq`` or a missing
       strobe still reports done.
     - major
     - Spare codes at each end, FAIL on a range end or a window under four codes, PRBS check
       needing lock and 64 words.
     - FAIL cases of the cocotb tests on a test stand-in of the lane (open and shorted ZQ, no
       strobe, short window), and the ``logic`` bench around the link model of tt (open and
       shorted ``zq``, no strobe, a channel too lossy to train), row ``logic_bench``.
   * - R9
     - With the register block gated, idle can never be left, and an enable from the word clock
       cuts runt pulses into the 4 GHz clocks.
     - major
     - Registers and wake on the free-running word clock, kit ICG cells on the datapath,
       clock-buffer enable resynchronised to the strobe.
     - ``benches/clock_buffers_tb.sp`` toggles the enable at several phases. The logic bench's
       idle case is not built yet.
   * - R10
     - The lane costs 15 to 30 minutes a corner rather than 5.
     - major
     - Time a slice first, stop 2 ns after the last symbol, aim faults at short benches.
     - The lane bench prints its CPU seconds per bit, and the README records it with the CI
       time.
   * - R11
     - A 40 mV eye leaves too little after trim residuals. Partial post-cursor weights do not
       scale. A skewed neighbour adds 19 mV of far-end crosstalk.
     - minor
     - 50 mV eye budget, FIR off or 3/15, neighbour launched on the victim's clock.
     - The neighbour is another DQ through an identical driver (see M11). ``model_ber`` at ss,
       the worst eye printed by ``link``, and the skew sweep of ``make skew``.
   * - C1
     - The strobe carries no word mark, so ``rx_gearbox`` may group 16 symbols from any of the
       eight strobe cycles of a word. The PRBS checker locks at any offset, so every row passes
       while ``word_rx`` holds parts of two sent words.
     - major
     - An alignment state in training and wake that sends a marker word and picks one of 16
       symbol offsets, with ``word_rx`` compared against ``word_tx`` from every offset.
     - ``word_align`` in ``pam_core`` and its cocotb test over all 16 offsets on the test
       stand-in. The transistor lane counts its errors against the bits sent after one alignment
       offset, so a slipped symbol counts. Training on the model of every corner (``link`` and
       ``lane`` benches) aligns words before its PRBS check.
   * - C2
     - Stepping the delay code on a running strobe (63 to 64 changes all coarse bits) can pass a
       runt or extra clock pulse into logic timed for 250 ps and slip the FIFO pointers.
     - major
     - Close the ``clock_buffers`` enable around every delay or skew change, then reset the
       gearbox counter and both FIFO pointers before counting errors.
     - The sequencer closes ``ck_en`` around every delay and skew change and resets the
       gearbox after it (cocotb tests on the test stand-in). The enable's whole-pulse gating is
       in ``benches/clock_buffers_tb.sp``. The cocotb harness counts delay or skew changes with
       the enable open (``ck_en_violations``), 0 in training on the model at every corner.
   * - C3
     - With a trim of about four sigma of offset, a data comparator far from zero offset has
       too little trim left to find both edges of its eye in the vertical sweep.
     - major
     - Size the comparator so that four sigma plus half the widest eye plus the centring shift
       fits the trim range, and test adaptation with comparators at four sigma.
     - The comparator has twelve pair units a side and a trim of 59.6, 63.6 and 54.4 mV at tt,
       ss and ff (schematic, ``strongarm`` in the CI run of commit 33a1018) against the project's
       row ``comparator_trim_range`` of 52.6 mV (four times its own 5.75 mV sigma, half the widest
       eye of 39.2 mV and 10 mV of centring). The logic bench's case shifts every data comparator
       by four sigma on top of its drawn offset and ends in done, with the centred thresholds
       2.81 mV from the nominal case's (``logic_bench`` on the tt model of that CI run, logic of
       commit 27c0cbb), and a planted centring slip fails it.
   * - C4
     - The routed ``rx_gearbox`` sees the comparator edge after a clock tree. If the tree takes
       longer than the comparator's clock-to-SR delay at ff, one code mixes two symbols, while
       the lane's capture flip-flops, placed on the comparator clock, pass.
     - major
     - Constrain the SR inputs with minimum and maximum delays from the comparator benches at
       each corner, and put the routed tree delay in front of the lane's capture flip-flops.
     - ``rtl/rx_capture.json`` holds the window (capture flip-flops on the comparator clock net,
       0 to 5 ps of wire, Liberty setup and hold of each corner). The lane reads every SR output
       at both ends of it, and the ``strongarm`` bench's rows ``comparator_capture_hold`` and
       ``comparator_capture_setup`` hold the comparator to it. The flow's routed tree delay is not
       built yet (pending ``case-gearbox-tree-delay``).
   * - C5
     - PRBS7 holds at most 127 of the 256 four-symbol sequences and never four 00 symbols in a
       row, so the error-rate estimate can miss the worst skin-effect tails.
     - major
     - Estimate the error rate over at least 100,000 symbols of PRBS31 with an independent
       neighbour, and centre the thresholds on PRBS15 or PRBS31 too.
     - ``link`` bench: the estimate runs over 131,000 symbols of PRBS31 with an independent
       neighbour (``model_ber``, not met at ss, see ``doc/failures.md``). ``prbs_gen`` offers
       PRBS15 and PRBS31.
   * - L1
     - The comparators decide about 20 ps after their clock edge, so the hand-set code that put
       the edge at the eye centre put the decisions at 0.73 UI, where the tt eye is 7.5 mV.
     - blocking
     - Measure the comparator's aperture delay, measure every eye and every decision check at
       the aperture, and move the delay code.
     - The lane measures the aperture at its corner with the ``strongarm`` bench's method and
       prints each comparator's disagreements with the input at its aperture. ``prbs_typical``.
       Unit tests of the aperture and the disagreement count.
   * - L2
     - At ss the decision took 140 ps at full trim against a clock-high time of about 120 ps,
       and the latch keeps the last bit when the decision is late.
     - blocking
     - One-stage SR drive with a keeper, nine input units a side, smaller integration
       capacitance, stronger clock inverter.
     - ``strongarm`` bench, row ``comparator_settle`` at every corner (T0 and T6, trim +31 and
       -31, 2 mV overdrive). The bench takes about 6 CPU minutes a corner.
   * - L3
     - Single-device pair and mirror in ``strobe_rx`` gave 12.2 % duty sigma at ss against a
       trim that spans 41 to 63 %.
     - blocking
     - Pair and mirror from 16 unit devices a side, finer trim.
     - ``duty`` bench, row ``strobe_duty`` (seeds 1 to 8, every corner).
   * - L4
     - Serialiser outputs crossed 8.8 to 31.4 ps into their slot at ss, and the pad's crossings
       spread 31 ps.
     - major
     - Decoded windows with transmission-gate branches, matched main and post predrivers.
     - ``driver`` bench, row ``tx_crossing_spread`` (at most 10 ps, every corner). The link model
       takes every transition's crossing delay and edge shape from a transient of serialisers and
       driver at its corner (``model/tx.py``).
   * - L5
     - Block figures were printed but never judged, and the driver bench sampled at a fixed time.
     - major
     - Block figures that guard a finding are rows of the project's configuration, simulated on
       the netlists that ``make netlists`` prepares. ``make bench B=NAME CORNER=ss`` runs one.
     - Rows in ``signoff/blocks/``: comparator settle, trim range and step, capture setup and
       hold, driver crossing spread and level error (sampled at the measured delay plus half a
       UI), serialiser handoff and idle level, strobe duty, channel loss tangent.
   * - L6
     - The lane took 6.9 CPU s a simulated bit, half of it in 38 kit flip-flops.
     - major
     - Flip-flops replaced by timed sources and pin loads, 2 ps maximum step, shorter tail.
     - The lane prints ``cpu_s_per_bit``. The serialiser handoff stays covered by the ``ser4to1``
       bench with kit flip-flops.
   * - M1
     - The error-rate estimate built its transmitter from the codes that the characterisation
       found, while training and the lane use the codes the logic trained (up to 3.7 mV apart at
       ss), and it dropped the ``fir`` code.
     - blocking
     - The estimate, the training model and the lane's eye comparison take the driver's levels at
       the trained codes and FIR setting from one function (``model.link.Driver``).
     - ``tests/test_model_lane.py::test_estimate_builds_its_driver_at_the_trained_codes`` on a
       corner whose trained codes differ from the characterised ones, and ``model_ber``.
   * - M2
     - The trim shift came from one curve pooled over T0, T2, T3, T4 and T6, so the data
       comparators T1 and T5, whose centring trims decide the estimate, had no trim point of
       their own.
     - major
     - T1, T3 and T5 of both ADCs get their own curve, measured at codes -12, -6, 6 and 12 in
       the characterisation's threshold run. The training model and the estimate use it.
     - ``tests/test_model_stages.py::test_unequal_own_steps_give_unequal_thresholds_in_both_orders``
       and ``test_garbled_own_trim_curves_fail``, ``model_ber``.
   * - M4
     - On 3-bit codes the FFE cannot equalise. A code's lowest bit only tells on which side of
       its level's mean a sample lies, so the LMS error's sign is that bit whatever the taps. With
       ``|c-1| + |c1|`` at most 2 an outer correction is at most 14 against the 16 that moves a
       decision, but the FFE itself took ±2 on each tap, so a written pair such as (2, 2) could
       still move decisions.
     - major
     - The FFE and the sign-sign LMS stay as specified. ``pam_ffe`` holds each outer tap to ±2,
       clips a pair whose magnitudes add to more than 2 to ±1 each, and holds c0 to 15 or more,
       so it never moves a decision at any register setting. Every figure after the FFE equals
       the comparators' own decisions, and the transmit FIR carries the equalisation (M13).
       ``eldwell.rtl.ffe_decide`` and ``model.ber.check_taps`` apply the same bound.
     - cocotb ``ffe_tests.ffe_never_moves_a_decision``: every code between every pair of codes 0
       and 7, and 40 random words, at 15 tap settings from the LMS's reach to far past the bound.
       With the joint bound removed it fails, as do ``ffe_known_answers`` and
       ``ffe_matches_reference``.
   * - M15 (logic)
     - The split post slices need the symbol before the previous one, which the six slice lanes
       and the 1-bit ``fir`` register cannot carry.
     - major
     - ``pam_map`` drives nine lanes (m1 to m3, p1 to p3 on the previous symbol, q1 to q3 on the
       symbol before it, across the word boundary from the previous word), and ``tx_gearbox``
       launches them as 36 bits at 2 GHz. ``fir`` is 2 bits and resets to 2: 0 off, 1 the 3/15
       FIR (p and q both on the previous symbol), 2 the split FIR. Code 3 has no driver setting,
       so a write of 3 is ignored and ``fir`` keeps its setting.
     - ``tests/test_rtl.py`` checks every post slice of the TX RTL's stream at fir 0, 1 and 2
       against its own reference. cocotb ``training_tests.fir_register_ignores_code_3``. The
       ``logic`` bench trains with fir 2.
   * - M8
     - At ss, 0.665 V and 0 °C the comparator at T6 with the trim at full scale settled within
       about 1 ps of its clock's fall (-0.07 ps with the 8-bit trim), because the kit's slow
       FinFETs carry less current cold than hot at this supply.
     - major
     - 28-fin tail, set and clear inverters that trip low, lvt latch pull-downs, and q driven
       from the latch through two inverters, which also give the capture flip-flop its hold at
       the fast crossings.
     - ``strongarm`` bench at ss repeats the settle case at 0 °C, row
       ``comparator_settle_cold`` (at least 10 ps). ``make crossed`` runs every block bench at
       four crossed corners (``doc/corners.md``).
   * - M10
     - The impedance bench measured the driver after a calibration that ended in FAIL, at its
       reset codes, against rows that say "after calibration".
     - major
     - The bench exits with an error and prints no impedance unless ZQ calibration ended in done.
     - ``tests/test_impedance.py::test_bench_fails_when_calibration_ends_in_fail``, and the
       impedance rows at every corner.
   * - M11
     - The neighbour was launched at the victim's clock edge through 50 ohm with 20 ps ramps, so
       it led the victim's pad by the driver's delay (76 ps at ss). That is neither another DQ
       of the byte nor its worst case.
     - major
     - The neighbour is another of our DQs: its own symbols through the same FIR into an
       identical driver's impedance, edges of our driver and each transition crossing when
       our driver would, plus a skew, into a pad and the odt's impedance. ``link`` trains and
       estimates at the worst skew within the byte's ±15 ps, and the lane trains and runs its
       transistor transient at the worst skew that a short search on its own corner's model finds.
     - ``link`` prints ``skew_ps`` and ``ber_log10`` there at every corner (``model_ber`` at ss).
       ``make skew CORNER=ss`` writes the estimate against skew over ±0.5 UI to
       ``doc/skew_ss.md``. Model tests of the neighbour's timing, amplitude and edge shape, and of
       the worst-skew choice in both orders.
   * - M12
     - The reference centring chose its phase by the widest eye over 8,192 symbols, worth 1.3
       decades against the lowest estimate over the whole pattern at ss.
     - minor
     - The reference centring searches on a short pattern and then refines delay, skew, receiver
       trim and data thresholds by the estimate over all 131,072 symbols.
     - ``link`` prints ``ber_log10_ideal`` beside ``ber_log10`` and each data threshold's
       distance from its eye centre (``centre_error_*_mv``) at every corner.
       ``tests/test_model_lane.py::test_refinement_trims_a_data_threshold_back_to_its_eye_centre``.
   * - M15
     - Characterising every pair of 64 driver states is a pattern of 362 symbols and about 27 CPU
       minutes a corner, run seven times a sign-off. The 4.5 kΩ leg groups cannot scale the main
       slice's fins by 1/6.
     - major
     - Each post slice is a 900 Ω group on the previous symbol and a 4.5 kΩ group on the one
       before it (fir 2), on the same codes. The 4.5 kΩ legs are whole fins, the three smallest
       single fins, and each resistor takes the rest of its leg at tt. Both post predrivers keep
       the main first stage. The DC deck steps all 64 states in one transient. The model times
       every transition by its main slices and 900 Ω groups from the existing pattern and takes
       the 4.5 kΩ groups as level terms from the 64 DC states. Nine ``ser4to1`` (m1 to m3, p1
       to p3, q1 to q3, in that order along the decoder routes) share one ``tx_phases`` with
       devices nine times those of the one-serialiser decoder and routes of nine RC sections.
     - Serialisers: ``ser4to1`` bench with all nine serialisers on their own route taps, each
       with its own kit flip-flops and driver input, rows ``ser4to1_handoff``,
       ``ser4to1_symbols``, ``ser4to1_idle`` and ``ser4to1_window_gap`` at every corner,
       ``tests/test_tx_handoff.py``. Driver: ``driver`` bench at every corner: rows ``tx_level_error`` (against
       (4a + (5/6)(3 - p) + (1/6)(3 - pp))/15), ``tx_crossing_spread`` and ``tx_transitions`` with
       fir 2, and printed ``post1_weight_error_pct``, ``post2_weight_error_pct`` (with the worst
       over the other inputs) and the post gates against the main gate (``gate_post_*_ps``,
       ``gate_second_*_ps``). ``impedance`` rows ``driver_impedance_low`` and
       ``driver_impedance_high`` over all 64 states. ``make tx-model CORNER=ss`` compares the
       model's transmitter with the transistor run (``doc/tx_model_ss.md``).
       ``tests/test_driver_bench.py``, ``tests/test_impedance.py``.
   * - M13
     - The error-rate budget of the three-tap FIR was stated with ideal centring. A threshold
       1 mV from its eye centre costs 1.4 decades at a 12.85 mV half-eye, and the comparator's
       trim step near the trained point was up to 3.56 mV at ss, so a centring limited by the
       step alone could leave 1.8 mV.
     - blocking
     - Two fine bits below the old least trim bit give every ADC comparator an 8-bit
       sign-magnitude trim of about 0.5 mV a code at tt and 0.8 mV at ss (the ZQ comparator
       ties them off). The centring scans four codes a step and halves each edge to one code,
       and settles where the trim's shift on its nominal curve lies midway between the edges.
       The sweep, alignment, ladder and centring run a second time on the centred thresholds.
       With the split FIR the logic's codes reach -12.63 at ss, so ``model_ber`` is met, but
       they stay 2.0 to 2.3 decades short of the reference centring at tt and ss, against the
       aim of 0.5 (``doc/failures.md``, "Logic's timing and centring with the split FIR at
       ss", and ``doc/estimates.md``). Open in part.
     - ``strongarm`` rows ``comparator_trim_step`` and ``comparator_trim_range`` at every
       corner, with every carry printed. ``link`` prints ``ber_log10``, ``ber_log10_ideal`` and
       ``centre_error_*_mv`` (``model_ber`` at ss in CI, ``make estimates`` at tt and ff).
       ``tests/logic/training_tests.py::training_ends_in_done`` checks every data threshold
       within 1 mV of its eye centre on a stand-in lane whose trim is stronger below zero and
       weaker past 24 codes, which the midpoint of the edge codes misses.
   * - M14
     - The aligned neighbour is not the worst case. A linear model at ss gave log10 -16.4
       aligned for the split FIR, and -11.7 at 18.75 ps and -10.2 at 30 ps ahead.
     - blocking
     - The design case is the worst skew within the byte's ±15 ps, as in M11: ``link`` trains
       and estimates there and the lane trains and runs its transient there. With the split
       FIR the worst skew is -15 ps at ss and tt (the neighbour early), and the reference
       centring there gives -14.93 at ss against -10.65 for the 3/15 FIR on the same corner
       (``doc/failures.md``, "The 3/15 FIR leaves the worst skew short of 1e-12"). A third
       post-cursor added 0.9 decade in that study and is not built.
     - ``link`` at ss in CI (``skew_ps``, ``ber_log10``), ``make estimates`` at tt and ff,
       ``eldwell/fir_study.py`` for the comparison of splits. The lane prints
       ``neighbour_skew_target_ps`` and the measured ``neighbour_skew_ps``.
   * - P1
     - Each of the six serialisers decoded the same four windows and the same idle NOR from the
       same four phases, 40 of its 81 FinFET instances. A transient's cost in ngspice goes with
       the instance count, so 200 instances of the lane and of the characterisation deck (482
       instead of 682 there) only repeated one decoder, while CI did not fit two cores.
     - minor
     - One ``tx_phases`` beside the serialisers decodes ``open``, ``shut`` and ``idle`` for all six,
       with devices six times the old ones and a route of six RC sections on each shared net.
       A window shuts before the next one opens at every corner (see N4). A bench with fewer
       serialisers loads the decoder with the gates of the missing ones.
     - ``ser4to1`` bench, rows ``ser4to1_handoff``, ``ser4to1_idle`` and ``ser4to1_window_gap``
       (``window_gap_min_ps``, with ``window_gap_max_ps`` printed), and ``driver`` bench, rows
       ``tx_crossing_spread``, ``tx_transitions`` and ``tx_level_error``, at every corner.
   * - N1
     - The lane's later transient chunk started 2.5 ns before its first own symbol, and at ss its
       clocks, input and taps were still 5.93 ps, 4.68 mV and 2.11 mV off the earlier chunk's
       around the cut. Nothing limited these differences.
     - major
     - The lane runs as one chunk. With two or more chunks (``--chunks``) each starts 9 ns early,
       and the bench fails when, from the cut on, the chunks' ADC clocks differ by more than
       0.5 ps or the ADC input or a tap by more than 0.5 mV. The taps' recovery from the supply
       ramp, about 5 ns at ss, sets that lead.
     - One chunk against two at ss, tt and ff on the same corner and codes, in
       ``doc/failures.md`` ("Lane's later chunk started unsettled at ss"). The handover tests of
       ``tests/test_lane_measure.py``.
   * - N2
     - With mismatch seed 5 the characterisation at ss stopped in the aperture search, because
       the odd T5 comparator decided 1.2 ps after the end of the search window, which is measured
       from the clock's source edge, 36.5 ps ahead of the comparators' clock pin at ss.
     - major
     - The aperture window moves 16 ps later (8 to 72 ps) with the same grid and three runs. The
       mismatch seed is a parameter of the characterisation and of the lane (``--seed``).
     - ``make seeds CORNER=ss`` writes ``doc/seeds_ss.md``, the lane's characterisation and
       training at seeds 1 to 8. ``tests/test_aperture_search.py``.
   * - N3
     - ``ber_log10_ideal`` was centred on the characterisation's driver codes while ``ber_log10``
       used the trained ones, so the gap between them could not be put on the centring alone.
     - major
     - The link bench trains first and centres the reference on the trained ``pu``, ``pd`` and
       FIR codes at the worst skew. It prints both pairs of driver codes.
     - ``link`` at ss (``ber_log10_ideal``, ``characterised_pu_code`` and ``reference_pu_code``
       and their ``pd`` pairs).
   * - N4
     - ``ser4to1_window_gap`` compared like gates at half the supply. At the devices' thresholds
       the NMOS of one window and the PMOS of the next conducted together for up to 12.5 ps at
       ss.
     - minor
     - Each opening input of the decoder's NANDs comes through two inverters, so the next window
       opens about 17 ps later. The row takes the shortest gap over all four gate pairs at the
       thresholds, read from a gate sweep of the two devices at the corner.
     - ``ser4to1`` bench, row ``ser4to1_window_gap`` at every corner. Known-answer tests of the
       gap and threshold measurements in ``tests/test_tx_measure.py``.
   * - N5
     - The decoder's routes carried 1.7 fF and no resistance, though each 10 µm route has about
       320 Ω.
     - minor
     - Each route is six RC sections at the flow's signal-wire figures, a serialiser tapped at the
       end of each.
     - ``ser4to1`` and ``driver`` rows at every corner, and the lane.
   * - N6
     - The logic bench's committed tt figures were not tied to the wire variant or the kit, so a
       doubled-load run would train around single-load figures.
     - minor
     - The wire variant and digests of the kit's model card, OSDI model and cell netlists join
       the hashed sources.
     - ``tests/test_logic_bench.py`` (another wire variant and a changed kit file are refused).
   * - N7
     - Failure notes and the skew table named local run folders.
     - minor
     - Runs are named by commit and command.
     - The documents themselves. ``make skew`` writes no folder into its table.
   * - D1
     - ``ck_odd`` stepped 4.49 ps at ss (code 63 to 64), because the fine loads favoured the
       rising edge.
     - minor
     - Fine loads on both nodes, 16 buffered taps, one-hot mux, slvt chain.
     - ``strobe`` bench reads both clocks at every corner.
