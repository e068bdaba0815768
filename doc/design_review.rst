Design review
=============

The plan was reviewed before design work by readers who had no part in it and who got only the
specification and the plan. They worked concrete cases by hand (nothing was simulated) and reported
only faults they could show with a failing case. A second reading of the plan later added R12 to R17.
Each row gives the case, its severity, the fix now in the design, and the bench or run that covers it.
Where that part is not built yet, the row says so and the part stands in ``signoff/pending``. The
logic bench cases are named cocotb tests in ``tb/cases.py``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A tri-state detector released from ``start`` at the shortest delay can pair a reference edge
       with its own delayed copy, or begin with DN set, and hold vctl at the end of its range.
     - serious
     - ``dll_pd`` takes ``start`` and holds its flops reset; the first feedback edge after release is
       paired with the next reference edge.
     - ``dll_start`` bench at slow and fast: lock from each initial state of the detector (up set, dn
       set, both clear) at one release offset; ``make dll-offsets`` sweeps four release offsets.
   * - R2
     - Nothing drove the lock wait, and a loop locked at two periods looks locked.
     - serious
     - ``dll_lock`` asserts only when the four phases span one period; idle holds the DLL at ``start``
       and wake is a cold start.
     - ``dll_start`` bench (lock answer, idle and restart); logic bench cases ``dll_never_locks``
       and ``dll_two_periods``.
   * - R3
     - A lane stuck at 0 passes a self-seeding PRBS7 check, because all zeros satisfy the recurrence.
     - serious
     - A check window passes only with no error and at least 16 ones and 16 zeros in each 64 bits; the
       checker never seeds from all zeros.
     - Logic bench cases ``lane_stuck0``, ``lane_stuck1`` and ``lane_silent``, each flagged.
   * - R4
     - A phase code permutes bits across 400 MHz groups, which a bit slip can't undo.
     - serious
     - The RX puts the four SA bits back in serial order by ``phase`` before the bit slip
       (``pirwave/rxorder.py`` now, the RX RTL later).
     - ``rx`` deck at all four phase codes at slow; logic bench case ``all_phase_codes``; the lane
       bench applies the same rule.
   * - R5
     - The trim can't hold both the 700 ps range at fast and the 40 ps step at slow with plain
       inverters and MIM loads, and raw vctl on 64 trims would disturb the loop node.
     - serious
     - ``rx_trim`` is biased from ``vbias`` by ``dll_bias``, and its switched loads are the DLL stage's
       load device.
     - ``deskew`` bench (all 128 codes, largest gap); ``dll`` bench with ``vbias`` loaded by the trims
       of 16 lanes.
   * - R6
     - A retime two UI after the SA has no setup margin at slow for the top trim codes.
     - serious
     - Retime on the undelayed phase three UI after the SA's own.
     - ``rx`` deck at slow over trims 24 to 31 at phase codes 0 and 3 with the split trim: the worst
       retime slack of any SA is 239 ps, at trim 31.
   * - R7
     - The sweep's check windows overlap the previous code, and the fix breaks 20 us.
     - serious
     - A pipelined sweep: the code changes every 9 word cycles, counts are credited after the measured
       pipeline latency, codes go in order of delay.
     - Logic bench cases ``one_code_window`` (chosen code and ``train_us``) and
       ``eye_on_phase_boundary``; ``train_us`` of the ``model`` bench at every corner.
   * - R8
     - CI would take 65 to 75 minutes.
     - serious
     - The lane deck starts its DLL from the characterised vctl; lock from ``start`` is simulated only in
       ``dll``; faults go on short benches; every run's CPU time is recorded.
     - The whole ``signoff run``, timed; CPU time of each deck in the README.
   * - R9
     - The sampling budget left out the spread of the four phases and supply noise.
     - serious
     - Design target of each phase within 4 degrees of k x 90 from P0; supply-rejecting delay stages;
       a stated supply-noise allowance.
     - ``dll`` bench prints the cumulative phase error; the model takes a supply-noise allowance as a
       stated input, whose sweep belongs to the link budget (pending ``link-budget``).
   * - R10
     - 4 um of Metal5 gives 1.73 dB, not 2 dB, and the S21 fit leaves the repeater's load free.
     - minor
     - Metal5 about 3.4 um wide, line C from the kit's metal stack, repeater sized on it.
     - ``channel`` bench: S21 at 800 MHz, C per mm, segment delay, pulse response against the FFT of S21.
   * - R11
     - The sweep splits an eye that straddles a phase boundary.
     - minor
     - Part of R7.
     - Logic bench case ``eye_on_phase_boundary``.
   * - R12
     - Wake never realigns words: the restarted divider and gearbox can move the word boundary by 4, 8
       or 12 bits, and a PRBS7 check passes at any offset.
     - serious
     - Every wake sends the framing pattern after lock and redoes the bit slip on all lanes before it
       reports.
     - Logic bench cases ``wake_retained`` and ``divider_states`` (every divider and gearbox starting
       state, data checked across all 256 bits).
   * - R13
     - Joining windows across phases counts the overlap twice and centres near an eye edge.
     - serious
     - Each code gets the position phase x N + trim, with N the characterised trim steps per UI; that
       position sets the order, width and centre of windows.
     - Logic bench cases ``one_code_window`` and ``eye_on_phase_boundary``.
   * - R14
     - Lanes can align one word clock apart, which tears the 256-bit word.
     - serious
     - A framing sequence of eight words marks one word, and each lane has a selectable whole-word
       delay so the marked word leaves all 16 lanes together.
     - Logic bench case ``divider_states``, with one lane a bit late across a framing-period
       boundary.
   * - R15
     - The bit retimed on P0 changes just after the P0 edge that clocks the 200 MHz capture.
     - serious
     - Bits retimed on P0 and P1 are latched again on P2, then all four are captured on P0.
     - ``rx`` deck (setup and hold margins at the capture latches), lane bench.
   * - R16
     - With the forwarded clock stopped, the RX controller and its time-outs have no clock.
     - serious
     - The controller, time-outs and sideband run on an always-on local 100 MHz clock with defined
       crossings to the P0-derived datapath.
     - Logic bench case ``forwarded_clock_stopped`` (time-outs count with the datapath clocks
       stopped).
   * - R17
     - ``dll_lock`` can't be cleared while the clock is stopped, so wake can read a stale lock.
     - serious
     - ``dll_lock`` takes ``start``, which forces ``lock`` low and clears its stored samples.
     - ``dll_start`` bench: idle and restart from the locked state.

Review of the first lane
------------------------

The first lane was reviewed when it landed, from a whole CI run, the netlists and the lane's
waveforms at slow (L1 to L7), and the revised plan was read once more for faults between its parts
(H1 to H5).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The DLL phases are uneven at slow (10.1 to 14.4 degrees), and P0 looked like the odd one.
     - serious
     - The cause was a static offset of the detector and pump at slow (the pump's dump node sat
       160 mV below vctl, and the up switch had a weaker driver), which put the whole line error on
       the P3 to P0 step. The dump node now follows vctl through a unity-gain amplifier, the up
       driver is sized like the dn one, a dummy stage drives d0, and every tap and spine is loaded
       alike. The loaded case settles from its own lock and prints the taps d0 to d4.
     - ``dll`` bench at slow, 5 samples (row ``dll_phase``); SA clock spacing printed by the lane
       bench.
   * - L2
     - The trim swallowed its clock edge at slow.
     - serious
     - Four starved nodes in series, two on each edge, each finishing its swing within 0.65 of a half
       period at slow with code 31.
     - ``deskew`` bench at tt, slow and fast, with the slowest node's swing printed.
   * - L3
     - Trim mismatch was simulated nowhere.
     - serious
     - A mismatch-sampled bench of a lane's four SA clock paths at trim 31, with a budget of 80 ps
       derived in ``doc/deskew.rst``; the model takes a per-SA offset as a stated input.
     - ``sa_clocks`` bench at slow, 5 samples (the project's own row ``sa_clock_spread``).
   * - L4
     - The energy left out the TX phase clocks.
     - serious
     - The bench's phase-clock buffers have their own measured supply, and the lane's share is
       counted.
     - Lane bench, ``energy_phase_clocks_pj_per_bit``.
   * - L5
     - The clock lane had quiet neighbours.
     - serious
     - The clock route's neighbour pair is driven with its own PRBS9 through ``tx_driver``.
     - Lane bench.
   * - L6
     - The lane run gave no evidence that the DLL stays locked.
     - serious
     - The lane deck records vctl and ``lock``.
     - Lane bench, ``vctl_drift_mv`` and ``lock_low_ui`` over the checked bits.
   * - L7
     - The lane sets the pace of CI.
     - serious
     - The lane's own reset pass is gone (the codes come from the logic on the model), the lock cases
       left the sampled ``dll`` bench for ``dll_start``, the deskew sweep is one transient, and every
       bench prints its CPU time.
     - ``.ci/run`` prints the CPU time of every bench run and the total (``scripts/cpu_report``).
   * - H1
     - Word alignment could alias by the framing period.
     - serious
     - An eight-word framing sequence with one marked word, every lane delayed to the latest, and a
       verify on counter words across all 256 bits.
     - Logic bench case ``divider_states``.
   * - H2
     - At reset the datapath has no clock, so it never resets.
     - serious
     - Datapath flops that feed outputs or crossings reset asynchronously with a synchronised
       release.
     - Logic bench case ``reset_unknown_outputs`` (row ``logic_reset``).
   * - H3
     - A lost forwarded-clock edge in data mode ran vctl to the rail unnoticed.
     - serious
     - In data mode the controller watches a synchronised ``lock`` and a datapath watchdog, drops
       ``rx_valid`` and runs wake with the retained codes.
     - Logic bench cases ``dropped_clock_cycle`` and ``clock_gap_1us``; ``dll_start`` bench with one
       reference edge removed.
   * - H4
     - The split trim and the retime three UI later might not both fit at slow.
     - serious
     - Measured: they fit, so the retime rule stays three UI after the SA's phase for every trim.
     - ``rx`` deck at slow over trims 24 to 31 (worst slack 239 ps).
   * - H5
     - The CI budget was recounted at 18,000 to 22,000 CPU-s.
     - serious
     - As L7. Benches share no results.
     - As L7.

Minor findings: the aggressor is now driven through ``tx_driver``; the channel plot's title names
its command; the design note on ``uic`` now says what the lane bench does.

Review of the trained lane and the plan beyond the specification
----------------------------------------------------------------

The slice was reviewed again once the logic, the model, the drawn pair and the link budget had
landed (T1 to T8), and one more reader checked the revised plan for the work beyond the
specification (P1 to P5). Rows whose part is not built yet say so, and the part stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - Training centres the model's eye, not the lane's: at slow the trained code samples about
       144 ps earlier than the model puts it.
     - serious
     - The terms were found block by block ("Sampling where the eye is" in the design notes): the
       trim deck's loads, the spine wire missing from the lane deck, and the clock lane's own route
       and ``rx_clkbuf`` edge. The trim deck, the lane deck and a clock route deck were mended.
       Position error +6.3 / +6.3 / +7.5 ps at tt / slow / fast, early and late margin at slow
       258.6 / 255.9 ps (lane bench, CI, extracted pair; +2.9 ps at 2.0 Gb/s).
     - Row ``position_error`` (within 10 ps at tt, slow and fast) on the lane bench.
   * - T2
     - The forwarded clock wanders against the data by 56 to 87 ps peak to peak with its neighbours
       driven.
     - serious
     - A clock segment of its own with a grounded Metal5 line on each side, 0.8 um from the pair
       (loss within 0.06 % and delay +1.5 % of the data segment at tt). SA clock wander 10.1 ps at
       slow (30.6 at tt, 48.4 at fast), P0 wander 3.4 to 12.2 ps (lane bench, CI, extracted pair).
       At tt and fast most of the wander enters between P0 and the SA clocks.
     - Row ``clock_wander`` (at most 20 ps at slow) on the lane bench; the channel bench prints the
       clock segment's loss, delay and NEXT beside the data segment's.
   * - T3
     - The trim does not track the DLL, so deskew fails at fast, hot and low supply.
     - serious
     - Not built yet: starved nodes copied from the DLL stage and a replica bias within 10 mV.
     - Pending (``crossed-deskew-fast-hot-low``, ``dll-bias-offset``, ``replica-trim``).
   * - T4
     - ``d2d_rx`` is too large to route in CI (36,548 generic cells, never routed).
     - serious
     - A lane holds only line-rate work, and the centre and the choice of code run in the
       controller with a check of the codes ("Lean receive logic" in the design notes). 17,606
       cells at the floorplan against the plan's 15,000 (open).
     - ``flow`` bench in CI (rows ``flow_violations``, ``flow_setup``, ``flow_hold``) printing each
       top's cells at the floorplan; pending ``rx-cells``.
   * - T5
     - The sampling side takes more than the UI in the link budget.
     - serious
     - ``rx_sa`` takes its tail's source below vss while it decides: aperture 26.5 ps at slow and
       at most 27.5 ps over the corners and crossings, offset sigma at most 9.3 mV. The SA clock
       spread (46.8 ps) and the clock-path ripple (44 ps at slow) are not met; three attempts at
       the spread are in the design notes. The budget is recomputed with the lane's wander and
       position error ("Link budget").
     - Row ``sa_aperture`` (at most 30 ps at slow) on the ``rx_sa`` bench in CI; ``make budget``;
       pending ``sa-clock-spread``, ``clock-path-ripple``, ``budget-margin``.
   * - T6
     - CI took 48 minutes, and the pair's configuration ran after the slice's.
     - minor
     - Both configurations run side by side in ``.ci/run``, the flow bench's two tops run side by
       side, and the model's block characterisations run side by side.
     - ``.ci/run`` timed on a clean clone (pending ``ci-time`` while it is over the target).
   * - T7
     - The training trace is not the logic's.
     - minor
     - The logic bench records the verdicts that ``d2d_rx`` credits to each code, and the plot is
       drawn from the last sweep of the logic's own run, with the code the logic chose.
     - ``make trace`` (``doc/plots/training_trace.png``); ``tests/test_sweep_trace.py``.
   * - T8
     - Three crossings fail and the lane never ran at one.
     - minor
     - Not built yet.
     - Pending (``crossed-corners`` and the three ``crossed-`` rows).
   * - P1
     - A replica trim can't hold one span in UI at both rates.
     - serious
     - Not built yet: the trim takes the rate.
     - Pending (``rate-mode``).
   * - P2
     - Verify can't see the lane map that TX applied.
     - serious
     - Not built yet: lane-specific verify words with the spare.
     - Pending (``lane-repair``).
   * - P3
     - A rate change reuses codes and timing made for the other rate.
     - serious
     - Not built yet.
     - Pending (``rate-mode``).
   * - P4
     - The margin targets didn't close the budget at slow.
     - serious
     - The targets are taken from one budget; not built yet.
     - Pending (``budget-margin``).
   * - P5
     - CI can't meet 40 minutes with the flow and more lane runs.
     - serious
     - The extra lane runs stay make targets; the flow runs in CI.
     - ``.ci/run`` timed on a clean clone (pending ``ci-time``).

A minor finding of the plan's reader, that stepping the slip word by word costs about 3 us of a
2 us wake, is met by the one-pass marker count. The others (the model taking the shielded clock
route's delay, 17 lanes on the spines) wait for their parts.

Review of the shielded lane and the plan for N, the flow and CI
---------------------------------------------------------------

The slice was reviewed again once the lean receive logic, the flow in CI, the shielded clock and the
boosted SA had landed (S1 to S7), and two more readers checked the revised plan: the first its
hardened receive lane, N and CI (Q1 to Q5), the second the calibration replica, the code scan and
the settled window (N1 to N6). Q1 to Q3 are findings on a hardened receive lane, a plan that was
dropped before any of it was built, so nothing covers them. Rows whose part is not built yet say so,
and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The flow rows failed after they were met: the extraction splits a ``d2d_rx`` net that the
       route holds whole, and the keys went back into the pending list.
     - serious
     - The bench extracts each routed top again, twice in one session, which joins the cut route
       without changing the design, and fails on any net of the SPEF whose pins its resistors don't
       join, as well as on a driver without parasitics ("Logic flow" in the design notes). The three
       flow keys left the pending list.
     - ``flow`` bench in CI (rows ``flow_violations``, ``flow_setup``, ``flow_hold``);
       ``tests/test_flow_report.py`` on a typed SPEF whose net splits.
   * - S2
     - The CI time and the CPU figures came from runs that shared the machine.
     - serious
     - CI and every bench's CPU time are taken from one ``.ci/run`` on a clean clone with nothing
       else running (2,775 s, 18,785 CPU-s of bench runs), and the CPU rows of the pending list are
       rewritten from it. CI is still over its 35 minutes, and most benches over their budgets.
     - ``.ci/run`` on a clean clone on an idle machine (README, CPU time); pending ``ci-time``,
       ``lane-cpu``, ``model-cpu``, ``deskew-cpu``, ``flow-cpu``, ``bench-cpu``.
   * - S3
     - Bits are lost after the SA at trim 31 on phase code 0 at slow, a code that training may
       choose.
     - serious
     - The SA's falling decision leaves its SR latch a gate after the rising one, and at slow the
       retime master closed before it arrived at trim 31. The master now closes on an inverter after
       the slave opens (design notes). The code scan steps the whole lane deck's code over every
       trim of phase 0 and into phase 1, eight decks side by side, beside the model's verdict.
     - ``benches/rx.py`` at slow (0 errors in the trim sweep); ``make code-scan`` at slow and tt
       (doc/model.rst, Code scan on the transistor lane); the scan at fast pending (``code-scan``).
   * - S4
     - The clock wander at tt and fast is the DLL still settling in the first checked bits, and no
       row looks there.
     - serious
     - The DLL alone runs until its phases settle and hands every DLL node to the whole deck. What
       was left was the first dn pulse, which moves the second reference edge early, so the checked
       window starts a reference period later. The row ``clock_wander`` covers every corner.
     - Lane bench at tt, slow and fast (row ``clock_wander``); design notes, Lane deck.
   * - S5
     - Training at slow and fast relies on an N that the benches write from the corner's tables.
     - serious
     - Every full training measures N on a calibration replica (``rtl/d2d_rx_cal.sv``), and the model
       answers for the replica by the same rule; no bench writes N. The replica is a level of its
       own (``levels/cal_replica.sp``), and the ``ncal`` bench runs the controller's five scans on it
       in transistors.
     - Logic bench ``reset_training``, ``reset_training_slow`` and ``reset_training_fast``; the
       ``model`` bench at each corner; ``ncal`` bench (rows ``n_calibration`` and
       ``n_calibration_mismatch``).
   * - S6
     - The boosted tail forward-biases the n+ diffusions on it, with no current stated.
     - minor
     - The ``rx_sa`` bench prints vt's lowest value and the junctions' peak and mean current at
       every corner (at most 2.36 nA and 26.5 pA, at slow), and the datasheet states them. The
       guard ring waits for the drawn SA.
     - ``rx_sa`` bench, trips part, at the seven corners (doc/rx.rst); pending
       (``sa-boost-hazards``, ``rx_sa-layout``).
   * - S7
     - Three bench defects: the ``dll`` bench's trims of m=16, the tx deck's 20 to 80 % count at slow,
       and a dlatch setup bisection at fast.
     - minor
     - The dll bench loads the spines and vbias as ``rx_lane`` does, with no m on a trim or phase
       select and the 64 trims' kicks spread over the UI (phase error 0.55 to 3.27 degrees at slow
       against 0.58 to 3.19 before). The tx deck measures each edge within half a UI of its own 50 %
       crossing. The dlatch deck's d edges set no breakpoint, and every run must reach its stop
       time. Each is in the design notes.
     - ``dll`` bench at slow, five samples (row ``dll_phase``); tx deck at slow and slow_cold and
       ``tests/test_tx_deck.py``; dlatch deck at fast and fast_wcs (by hand).
   * - Q1
     - A hardened receive lane would pass strobes, codes and an unregistered framing match across
       its edge, and per-block synchronisers would split the word alignment.
     - serious
     - The lane was not hardened (the plan was dropped), so nothing crosses a block edge.
     - None; the finding stands for the day a lane block is hardened.
   * - Q2
     - Inside a hardened lane, paths between the datapath and word clocks would be timed by neither
       flow.
     - serious
     - As Q1.
     - None, as Q1.
   * - Q3
     - The stock block mechanism and the project's corner settings would drop the block's models.
     - serious
     - As Q1.
     - None, as Q1.
   * - Q4
     - With N at its reset value of 27 where the trim gives 23 steps per UI (slow), a window is
       centred two codes off, 108 ps of eye.
     - serious
     - As S5. On the slow tables training measures 23 and centres every lane within 2.5 ps of the
       model's centre.
     - As S5.
   * - Q5
     - The plan's CPU targets didn't add up.
     - serious
     - The bench budgets in the architecture are taken from the idle-machine run, each times its
       runs.
     - ``.ci/run`` on a clean clone on an idle machine; ``scripts/cpu_report`` prints each bench.
   * - N1
     - Static offsets of the replica's comparator and paths go straight into N.
     - serious
     - A zero scan with both paths on P0 gives the offset's code t0, and the four boundary scans are
       averaged. Noise is settled by a majority of eight readings. The transistor replica runs
       under the ``sa_clocks`` mismatch samples.
     - ``tests/test_replica.py`` (the offset cancels, unequal steps average out); logic bench
       ``replica_flickers``; ``ncal`` bench at slow, five samples (row ``n_calibration_mismatch``).
   * - N2
     - The first code above one UI is a ceiling where the position map needs the nearest N.
     - serious
     - N = round((t1 + t2 + t3 + t4) / 4 - t0), halves rounded up, and the cases judge each chosen
       code's delay in ps against the model's centre, not in positions built with the same N.
     - Logic bench ``reset_training`` at tt, slow and fast; ``tests/test_replica.py``.
   * - N3
     - A replica with no clock gives N = 0 or a false fault.
     - serious
     - Measured only in a full training, after a fresh lock and the DLL's settling wait. Every reading
       waits for a change of the replica's divided clock, with a time-out of 8 local cycles. A time-out,
       a scan that never flips or a result outside 16 to 32 keeps the previous N, sets event 7 and
       lets training go on. Wake keeps N.
     - Logic bench ``replica_clock_stops``, ``replica_never_flips``, ``replica_out_of_range`` and
       ``wake_retained``; ``tests/test_replica.py`` (the RTL on a replica of set codes).
   * - N4
     - A later checked window breaks the lane deck's CPU budget.
     - minor
     - The DLL-alone decks settle the loop and hand every DLL node to the whole deck. The checked
       window moved by one reference period, 2.5 % of the deck, and the whole deck still costs less
       than before (775, 1,071 and 1,300 CPU-s at slow, tt and fast in hand runs, against 854,
       1,091 and 1,398).
     - Lane bench; the bench fails if the phase spacing at the first checked edge is unsettled.
   * - N5
     - 130 local cycles is too few for a linear scan.
     - minor
     - Five binary scans, which take 317 to 325 local cycles at 1.6 Gb/s, and training from reset
       1,666 to 1,673 of its 2,000.
     - Logic bench ``reset_training`` at tt, slow and fast (checked against 375 and 1,724 cycles).
   * - N6
     - Many receive lanes on one route end would change the eye being scanned.
     - minor
     - The code scan is the whole lane deck with its code stepped, split over eight decks, one
       receive lane on the route end.
     - ``make code-scan`` at slow and tt; fast pending (``code-scan``).
