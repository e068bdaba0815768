Logic bench
===========

The logic bench runs ``d2d_tx`` and ``d2d_rx`` together in Icarus under cocotb, with the link model
(``pirwave/model.py``) between them, one clock edge at a time. A small wrapper (``tb/logic_top.sv``)
holds both tops and wires the sideband from RX to TX, and the Python side makes every clock, passes
each lane's bits through the model and checks what comes out. Each case is a named cocotb test and
runs in its own simulator process. The bench, its runner and its cases are in ``tb/``, and
``benches/logic.py`` runs every case once for sign-off.

Closed loop
-----------

One coroutine owns time. It steps from one ``clk_tx`` rising edge to the next and, inside each 5 ns
step, applies the ``clk_tx`` fall, the ``clk_local`` edges and the P0 edges that the model gives for
that step, in time order. The other inputs change on the opposite edge of the clock that samples
them, so no input moves in the same time step as its clock.

.. list-table::
   :header-rows: 1

   * - Clock
     - Made by the bench as
   * - ``clk_tx``
     - 5 ns period, first rising edge at 2.5 ns
   * - ``clk_tw``
     - rises on every second ``clk_tx`` rising edge; the case picks which (TX start state 0 or 1)
   * - ``clk_local``
     - 10.007 ns period, first edge at 3.217 ns, so it drifts against every other clock
   * - ``clk_dp``
     - toggles on each P0 rising edge from ``ClockModel.p0_edges``
   * - ``clk_dw``
     - toggles on each ``clk_dp`` rising edge

At every ``clk_tx`` rising edge the bench reads ``tx_bits`` and ``fwd_bits`` as they stand before the
edge and hands each lane's byte to ``LaneModel.send`` and the clock lane's byte to
``ClockModel.send``. It also passes a change of ``dll_start`` to ``ClockModel.start`` and drives
``dll_lock`` from ``ClockModel.lock``, so the lock answer is resolved to 5 ns, well inside the
controller's synchroniser.

For every ``clk_dp`` rising edge it asks ``LaneModel.receive`` for each lane's ``q0..q7``, and
drives the word onto ``rx_bits`` at the next ``clk_dp`` falling edge, as the transistor capture
does. The RTL therefore samples it one ``clk_dp`` cycle after the capture edge. The call is made
at that falling edge with the capture edge's time and the ``phase`` and ``trim`` outputs as they
stand then, so a code set on the rising edge reaches the model from that edge on. The lanes are
built with ``code_in_force=True``, which takes each bit with the code in force when its phase edge
entered the phase select. The first word captured after a change of code therefore holds old-code
samples, and the sweep's credit latency and slip are set for that timing (Wake-up and training
logic, "Sweep pipeline and latency").

The dividers start in a state that the case chooses, every time the P0 edges come back after a gap
of more than 6 ns (a restart of the forwarded clock). State (a, b) puts the ``clk_dp`` rises on the
odd P0 edges of the run when a is 0 and on the even ones when a is 1, and likewise for ``clk_dw``
on the ``clk_dp`` rises. The level that a divider held while the clock was stopped fixes one of
the two, so the bench makes the other by ignoring the first edge of the run. A single missing P0
edge (a 5 ns gap) is not a restart, so the dividers slip by it as the ``clkdiv2`` cells would.

Faults on the bench side are a filter on the clock lane's bytes (a dropped 400 MHz cycle, a gap, a
dead forwarded clock), a whole-bit delay on a lane's TX bytes, and datapath clocks held low. Lane
and DLL faults are the model's own options.

Checks
------

Data are checked end to end in every case that reaches data mode. Each ``clk_tw`` cycle ``tx_data``
gets a fresh 256-bit random word (fixed seed), and each ``clk_dw`` rising edge with ``rx_valid`` high
hands ``rx_data`` to a checker. The first valid word of a run must be a word that TX was handed, and
every later word of the run must be the next one, across all 256 bits. A run starts again after
``rx_valid`` falls, so a wake may change the latency, but a torn, stale or skipped word while
``rx_valid`` is high is an error. Lanes that a case expects to be flagged are masked out. Random
words catch a lane that is off by any number of words, eight included, which is what the RTL's own
verify on counter words looks for.

Two checks hold in every case, whatever else it does: no valid word may be wrong at any time, and
the sideband may only step from idle to PRBS to framing to data, or jump to idle.

The lanes are tied to the clock model, so they give random bits whenever the model's DLL has no
valid phases (before lock, and for good after a lost forwarded-clock edge until ``dll_start`` is
raised again).

The bench finds the codes that training should choose on the model alone (``tb/reference.py``).
Each of the 128 codes is held for 24 words of PRBS7 on a fresh lane model, and it passes when 128
bits after the first six words match the sequence at one alignment, with at least 16 ones and 16
zeros.

The chosen codes are judged in ps, not in positions. Positions are built with the N that training
uses, so a wrong N would move the reference's centres along with the logic's. Each code is placed at
its sampling delay after P0, the DLL phase plus the trim delay of the tables, taken round one period
(four UI), and the passing codes form runs in that order. Codes of two phases at about the same delay
interleave there, and a run is judged by delay alone.

A code at the edge of a window passes or fails with the pattern, because the model pushes only
the edges that meet an aggressor edge or end a given run, and it gives a random bit where it can't
vouch for one. So the sweep is made with six PRBS7 starts, and a code is sure when it passes with
every one and possible when it passes with any. A window that training measures lies between the
sure run and the possible run around it, so its centre lies in a span from (possible start + sure
end) / 2 to (sure start + possible end) / 2. The chosen code must be possible and lie within one
trim step (the largest step of the table) of such a span of a widest run. Runs whose widths differ
by less than that step count as equally wide, because training measures widths in whole positions
and may break such a tie either way. The one step covers the centre rounded down in an even-width
window and an N that is one step from the nearest. For example, with sure delays 100 to 190 ps and
possible delays 80 to 200 ps, the span runs from 135 to 150 ps, and at 25 ps a step a code from 110
to 175 ps is accepted. The single-code windows of ``one_code_window`` and ``all_phase_codes`` have
no uncertain edge and are checked exactly.

The model's calibration replica (Link model, "Calibration replica") is clocked by the bench at every
P0 edge while both of its selects are on. The bench reads ``cal_reference``, ``cal_scan`` and
``cal_code`` once a ``clk_tx`` cycle and drives ``cal_decision`` and ``cal_toggle`` as the replica
gives them. The N that training must measure comes from the same replica by the controller's rule
(``pirwave.model.measured_steps``), on the noise-free decision.

The reset case samples all fifteen outputs of both tops (``tx_bits``, ``fwd_bits``, ``tx_mode``,
``dll_start``, ``cal_reference``, ``cal_scan``, ``cal_code``, ``phase``, ``trim``, ``sideband``,
``rx_data``, ``rx_valid``, ``reg_rdata``, ``link_up``, ``busy``) at every ``clk_local`` falling edge
from the fourth cycle of reset on. An output counts once in ``unknown_outputs`` if any bit of any
sample is not 0 or 1.

Cases
-----

Unless a case says otherwise, the tables are ``tests/cases/model_tables_tt.json``, the seed is 1,
the TX start state is 0 and the dividers start at (0, 0). "Trained" means that ``link_up`` rose
within 20 us of the reset release, no lane was flagged, and 64 valid words passed the checker. No
case writes N to stand in for its measurement. The slow and fast tables are
``tests/cases/model_tables_slow.json`` and ``model_tables_fast.json``, from the model bench of a
clean-clone signoff run on the present cells.

.. list-table::
   :header-rows: 1
   :widths: 22 48 12

   * - Case
     - Set-up and checks
     - Review
   * - ``reset_training``, ``reset_training_slow``, ``reset_training_fast``
     - On the tt, slow and fast tables. Trained; N measured, the five scans' codes and N equal the
       model rule's, within 375 local cycles, with the replica's selects low afterwards; training
       within 1,724 local cycles (register ``0x06``); every lane's code matches the model's centre
       in ps; phase and trim outputs equal the code registers.
     - R7, R13, S5, N2
   * - ``wake_retained``
     - TX state 1, dividers (1, 1) then (0, 1). Trained with N measured as in ``reset_training``,
       then idle for 2 us (no P0 edge, ``dll_start`` high, ``link_up`` low), then wake by register;
       ``link_up`` within 2 us of the request, codes and N unchanged, the replica not clocked during
       the wake, 64 valid words after the wake. Gives ``train_us`` and ``wake_us``, and it is the
       case that the runner's ``train`` runs.
     - R2, R12, N3
   * - ``lane_no_window``
     - Lane 6 has no passing code. Training ends, the lane mask holds lane 6 alone, its status says
       no window, the link comes up with the other 15 lanes and their data pass.
     - case that can't calibrate
   * - ``reset_unknown_outputs``
     - ``clk_dp`` and ``clk_dw`` never run. 16 cycles of reset and 2000 cycles after it, which
       covers the measurement of N and the sweep's time-out; no output is ever unknown, ``link_up`` and ``rx_valid`` stay low, and the controller ends with a lock or
       time-out status, not busy.
     - H2
   * - ``lane_stuck0``, ``lane_stuck1``, ``lane_silent``
     - Lane 3 stuck at 0, lane 9 stuck at 1, lane 12's TX silent. Each is flagged as in
       ``lane_no_window``.
     - R3
   * - ``dll_never_locks``, ``dll_two_periods``
     - The model's DLL never locks, or locks at two periods (no ``lock``). Within 30 us busy falls and
       stays low, the status is the lock time-out, the time-out step names the lock wait, and no word
       is valid.
     - R2
   * - ``one_code_window``
     - Lane 5 passes at one code only, the second passing trim of phase 2. Trained, and lane 5 chose
       exactly that code.
     - R7
   * - ``eye_on_phase_boundary``
     - Lane 7's eye is moved by the model's offset so that its widest run is centred on the boundary
       between phase 0 trim N - 1 and phase 1 trim 0, with N as the replica measures it (the
       model's own centre is checked within 1.5 positions of it). Trained with that N, and lane 7's
       code matches the moved centre in ps.
     - R11, R13
   * - ``all_phase_codes``
     - Lanes 0 to 3 each pass at one code only, at phases 0, 1, 2 and 3 (the middle passing trim).
       Trained, each lane chose its code, and 128 valid words pass across all 256 bits.
     - R4
   * - ``divider_states``
     - Lanes 0 to 14 are late by 0 to 14 bits and lane 15 by 16, so at any start some lanes' words
       begin one word after the others'. Trained from dividers (0, 0), then woken three times from
       (0, 1), (1, 0) and (1, 1), with 64 valid words checked each time; the forwarded clock started
       four times, and the lanes' word delays differ.
     - R12, R14, H1
   * - ``forwarded_clock_stopped``
     - In data mode the clock lane's bytes go to zero. ``link_up`` falls within 2 us; the recovery
       wakes time out on the lock wait and the controller parks (busy low for 1 us within 60 us)
       with the lock time-out status and the loss in the events. The clock then comes back, wake by
       register, and 64 valid words pass.
     - R16
   * - ``dropped_clock_cycle``
     - In data mode one 400 MHz cycle of the forwarded clock is missing. ``link_up`` falls within
       4 us, the loss is in the events, the link is back within 30 us with 64 valid words, and
       ``rx_valid`` fell in between. Dividers (0, 0), then (1, 0).
     - H3
   * - ``clock_gap_1us``
     - As ``dropped_clock_cycle`` with the forwarded clock stopped for 1 us.
     - H3
   * - ``register_write_in_training``
     - N is written to 20 3 us after reset release, while N is measured. Training still chooses the
       model's centre with the measured N, and afterwards N reads 20 and the events hold the held
       write.
     - training rules
   * - ``replica_never_flips``
     - Slow tables, the replica's trim at half its span, so the scan of the P0 to P1 step reads 0 up
       to code 31. Register ``0x07`` says never flipped in scan 1, event 7 is set, N keeps 27, the
       selects are low, and training goes on to ``link_up`` with 64 valid words.
     - N3, case that can't calibrate
   * - ``replica_out_of_range``
     - Slow tables, the replica's trim at twice its span, so N comes to 12 by the rule. Register
       ``0x07`` says out of range with the refused 12, event 7 is set, N keeps 27, and the controller
       goes on to the sweep.
     - N3
   * - ``replica_flickers``
     - Slow tables, 12 ps of Gaussian noise (seeded) on every replica decision, so readings near each
       scan's edge flicker. Some decisions differ from the noise-free rule, the measurement ends
       measured, every scan's code and N lie within one of the rule's.
     - N1
   * - ``replica_clock_stops``
     - Slow tables. The replica's clock stops in scan 1 while its latch holds a 1. The measurement
       times out (register ``0x07`` outcome 5 in scan 1, time-out step 8, events 6 and 7), N keeps
       27 rather than 0 or a value from the stale 1, and training goes on to ``link_up`` with 64
       valid words.
     - N3

Runner
------

``tb/runner.py`` builds both tops and the wrapper with ``iverilog -g2012`` through cocotb's Python
runner into a folder that the caller gives, and runs each case in its own ``vvp``, at most two at
once. It needs nothing prebuilt, so the lane bench can call it at every corner on that corner's
fresh tables:

.. code-block:: python

   from tb.runner import train
   result = train("build/work/lane/model_tt/tables.json", "build/work/lane/model_tt/logic")
   result["train_us"], result["wake_us"], result["phase"], result["trim"], result["failed_lanes"]

``train`` runs ``wake_retained`` and returns the figures below as a dict. The command line prints
them as ``name = number`` lines, one pair of lines per lane for the codes, and exits with 0
whenever it has figures::

   python3 -m tb.runner --tables tests/cases/model_tables_tt.json --out build/work/logic/runner

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``train_us``
     - training to ``link_up``, in us, or 40 when the link never came up
   * - ``wake_us``
     - wake request to ``link_up``, in us, or 20 when the wake missed or was never tried
   * - ``trained``, ``woken``
     - 1 when training or the wake brought ``link_up`` within its wait, otherwise 0
   * - ``status``, ``status_name``
     - the controller's status code (register ``0x01``, bits 3..0) at the end of the case
   * - ``passed``
     - every check of the case passed
   * - ``phase``, ``trim``, ``lane_status``, ``failed_lanes``
     - each lane's code and status register and the failed lanes, read at the end of training, or
       at the give-up when training missed (then the codes are those of reset or of a partial run)
   * - ``steps``, ``measure_cycles``
     - N (register ``0x04``) and the local cycles of its measurement (register ``0x07``), read at
       the end of training or at the give-up when training missed
   * - ``words_checked``, ``word_errors``
     - valid words checked across 256 bits, and the wrong ones
   * - ``cpu_s``, ``python_cpu_s``, ``icarus_cpu_s``
     - CPU time in all, the part in the bench's own clock-edge work and the model, and the rest
       in Icarus and cocotb

The case gives training 40 us from the reset release to bring ``link_up``, and the wake 20 us from its request. A miss reports that wait as its time, so
``train_us`` of 40 and ``wake_us`` of 20 mean "never", and both lie past their limits of 20 us and
2 us. When training misses, the wake is not tried. On tables whose DLL never locks
(``dll_lock_ns`` null, as the model carries a charge pump fault), ``train`` returns 40 and 20,
``trained`` 0 and status 4 (lock time-out), so a bench that prints the times fails its rows.
``train`` raises ``BenchError`` only when the bench itself can't run: Icarus missing, a failed
build, a crash inside the case, or no report.

Training from reset measures N on the model's replica at every corner, so ``train`` never writes N.

Cost
----

Every case simulates 4 to 62 us. The bench's Python costs about 3 ms of CPU per 10 ns word cycle
on average over the simulated time of all cases, most of it in the model's ``send`` and ``receive``
for 16 lanes (two ``clk_tx`` and two ``clk_dp`` edges a word cycle) and the rest in the clock loop,
signal access and checks. Icarus and cocotb's scheduler take a little more again. The replica adds
one call a P0 edge during the measurement only. In the run below the whole bench with the build and
the reference sweeps took 277 CPU-s, against 200 CPU-s in the plan and 192 CPU-s in the last CI run
of 19 cases. The six cases added with the measurement of N cost 42 CPU-s in the simulator, and every
training from reset is 3.3 us longer. The machine's load average was about 5 on 8 cores during the
run, from other simulations, which raises every figure, so the bench's cost alone is not known from
this run.

Results
-------

Run by hand with ``PYTHONPATH=. python3 benches/logic.py`` (run folder set by ``SIGNOFF_DIR``),
which runs every case on ``tests/cases/model_tables_tt.json`` and, where a case names them, on the
slow and fast tables, seed 1, with the code taken in force per bit, the settling wait after lock,
the centre spans over six patterns, the replica's offset of 25 ps, no jitter and no supply noise in
the model. The times come from the link model, not from transistors.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cases run, failed
     - 25, 0
   * - unknown outputs through and after reset, datapath clocks stopped
     - 0 of 15
   * - N measured from reset on the tt, slow and fast tables (the model's rule)
     - 26, 23, 27 (26, 23, 27)
   * - local cycles of the measurement, tt, slow, fast
     - 323, 325, 317 (375 allowed)
   * - training from reset to ``link_up``, tt, slow, fast
     - 16.77, 16.77, 16.70 us; 1,673, 1,673, 1,666 local cycles (1,724 allowed)
   * - worst distance of a chosen code from the model's centre span, tt, slow, fast
     - 9.7, 2.5, 9.2 ps (one step allowed: 25.4, 30.7, 24.2 ps)
   * - wake request to ``link_up`` (``wake_retained``)
     - 1.41 us (2 us allowed)
   * - wakes from divider states (0, 1), (1, 0), (1, 1) (``divider_states``)
     - 1.40, 1.42, 1.41 us
   * - ``link_up`` down after a dropped clock cycle, a 1 us gap, a dead clock
     - 33, 33 and 41 ns
   * - back up after a dropped clock cycle and after a 1 us gap
     - 1.42 us and 2.14 us from the loss
   * - valid words checked across 256 bits per case, wrong words
     - 72 to 329 in the cases that reach data mode, 0 wrong
   * - replica that never flips, slow tables
     - never flipped in scan 1 after 141 cycles, N kept at 27, trained in 14.93 us
   * - replica out of range, slow tables
     - result 12 refused after 325 cycles, N kept at 27, sweep under way
   * - replica readings with 12 ps of noise, slow tables
     - 107 decisions against the noise-free rule; codes 1, 25, 25, 25, 25 against 2, 25, 25, 25, 25,
       N = 24 against 23
   * - replica clock stopped in scan 1 with its latch at 1, slow tables
     - time-out after 82 cycles, N kept at 27, trained in 14.34 us
   * - CPU time
     - 277 CPU-s for the bench (load average about 5 on 8 cores)

The codes chosen on the tt tables are trim 13 at phases 0 to 3, on the slow tables trim 21 at any
phase, and on the fast tables phase 0, trim 23. With N = 26 at tt, one step below the 26.8 steps a
UI of the tables, the chosen codes still lie within 9.7 ps of the centre span in ps.

The logic fault (``tests/faults/logic_credit_latency.patch``, the seed loaded one word cycle late)
applies to the present RTL without offset or fuzz. In a copy of the tree with it, ``benches/logic.py``
failed 9 of 25 cases: ``reset_training`` at tt, slow and fast (codes up to 122 ps from the centre
span), ``wake_retained``, ``one_code_window``, ``one_code_window_phase_before``,
``eye_on_phase_boundary``, ``all_phase_codes`` and ``register_write_in_training``.

On tables whose DLL never locks, ``train`` returns ``train_us`` 40, ``wake_us`` 20, ``trained`` 0,
status 4 and the reset codes (``tests/test_rtl.py``, the tt tables with ``dll_lock_ns`` and
``dll_phase_ps`` null).

Not run: other seeds, the model's jitter and supply-noise options, the replica's offset at other
values in the bench (``tests/test_replica.py`` checks that the rule's N does not follow it), and the
2.0 Gb/s rate, which has no register yet. The clock-domain crossings are exercised at one
``clk_local`` period and offset, not proven.
