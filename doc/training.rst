Wake-up and training logic
==========================

The wake-up and training logic is two SystemVerilog tops, ``d2d_tx`` on the TX chiplet and ``d2d_rx``
on the RX chiplet, in ``rtl/``. The logic bench (``tb/``) runs them in Icarus under cocotb with the
link model (``pirwave/model.py``) between them, bit by bit. This page fixes the interface between
the RTL, the model and the bench, then gives the rules of training and wake.

Clocks
------

.. list-table::
   :header-rows: 1

   * - Clock
     - Frequency
     - Where from
     - Runs
   * - ``clk_tx``
     - 200 MHz
     - TX chiplet, the same clock as the transistor latches' ``clk200``
     - always
   * - ``clk_tw``
     - 100 MHz
     - TX chiplet, ``clk_tx`` divided by 2 (rising edges on rising edges of ``clk_tx``)
     - always
   * - ``clk_local``
     - 100 MHz
     - RX chiplet, always-on local clock, asynchronous to every other clock
     - always
   * - ``clk_dp``
     - 200 MHz
     - RX lane, DLL phase P0 divided by 2 (``clk200`` of ``rx_lane``)
     - only while the forwarded clock runs
   * - ``clk_dw``
     - 100 MHz
     - RX lane, ``clk_dp`` divided by 2 (rising edges on rising edges of ``clk_dp``)
     - only while the forwarded clock runs

The dividers that make ``clk_dp`` and ``clk_dw`` start in an unknown state after every restart of
the forwarded clock, so neither clock has a fixed relation to the TX word boundary. The RX
controller, registers, time-outs and sideband run on ``clk_local``. Only levels (codes, slips, word
delays, mode) and request/acknowledge toggles with held data cross between ``clk_local`` and the
datapath, through two-flop synchronisers, so a stopped datapath makes the controller time out
instead of hanging.

Bit order
---------

A lane's 16-bit word is sent bit 0 first. ``d2d_tx`` hands each lane 8 bits per ``clk_tx`` cycle,
bits 0 to 7 of the word in the first cycle after the word clock edge and bits 8 to 15 in the second,
and the transistor latches send ``b0`` first (``levels/tx_lane.sp``).

``rx_lane`` hands ``q0..q7`` to ``d2d_rx`` per ``clk_dp`` cycle: ``q0..q3`` are the first 400 MHz
group in time and ``q4..q7`` the second, and within a group ``q(k)`` is the decision of sense
amplifier ``k``, which samples slot ``(k + phase) mod 4``. ``d2d_rx`` restores serial order by the
rule of ``pirwave/rxorder.py`` (slot 0 of each serial group is taken from the previous group) before
the bit slip.

Ports of ``d2d_tx``
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Clock
     - Meaning
   * - ``rst_n``
     - in
     - 1
     - async
     - reset, released synchronously inside
   * - ``clk_tx``, ``clk_tw``
     - in
     - 1
     -
     - TX clocks
   * - ``tx_data``
     - in
     - 256
     - ``clk_tw``
     - user words, lane ``l`` on bits ``16 l + 15 .. 16 l``
   * - ``sideband``
     - in
     - 2
     - async
     - mode from RX (see below)
   * - ``tx_bits``
     - out
     - 128
     - ``clk_tx``
     - to the transistor latches, lane ``l`` on bits ``8 l + 7 .. 8 l`` (``b0`` is bit ``8 l``)
   * - ``fwd_bits``
     - out
     - 8
     - ``clk_tx``
     - the forwarded-clock lane's latch inputs: ``8'b0011_0011`` (``b0 = b1 = 1``) while the clock
       runs, all zero in idle
   * - ``tx_mode``
     - out
     - 2
     - ``clk_tw``
     - the source in use, for status

Ports of ``d2d_rx``
-------------------

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Width
     - Clock
     - Meaning
   * - ``rst_n``
     - in
     - 1
     - async
     - reset; every domain releases it through its own synchroniser
   * - ``clk_local``
     - in
     - 1
     -
     - always-on 100 MHz
   * - ``clk_dp``, ``clk_dw``
     - in
     - 1
     -
     - datapath clocks
   * - ``rx_bits``
     - in
     - 128
     - ``clk_dp``
     - ``q0..q7`` of each lane, lane ``l`` on bits ``8 l + 7 .. 8 l``
   * - ``dll_lock``
     - in
     - 1
     - async
     - ``lock`` of ``dll_lock``
   * - ``dll_start``
     - out
     - 1
     - ``clk_local``
     - ``start`` of the DLL; set by reset and in idle
   * - ``cal_reference``, ``cal_scan``
     - out
     - 4, 4
     - ``clk_local``
     - one-hot phase selects of the calibration replica's reference and scanned paths, all low
       except while N is measured
   * - ``cal_code``
     - out
     - 5
     - ``clk_local``
     - trim code of the replica's scanned path (its reference path sits at code 0), 0 except while N
       is measured
   * - ``cal_decision``
     - in
     - 1
     - async
     - the replica latch's level, 1 when the reference path's edge came before the scanned path's
   * - ``cal_toggle``
     - in
     - 1
     - async
     - the replica's scanned clock divided by 16 (a change every 20 ns at 1.6 Gb/s)
   * - ``phase``
     - out
     - 32
     - level
     - phase code of lane ``l`` on bits ``2 l + 1 .. 2 l``
   * - ``trim``
     - out
     - 80
     - level
     - trim code of lane ``l`` on bits ``5 l + 4 .. 5 l``
   * - ``sideband``
     - out
     - 2
     - ``clk_local``
     - mode to TX
   * - ``rx_data``, ``rx_valid``
     - out
     - 256, 1
     - ``clk_dw``
     - received words, lane ``l`` on bits ``16 l + 15 .. 16 l``, and their valid flag
   * - ``reg_addr``, ``reg_wdata``, ``reg_we``, ``reg_re``, ``reg_rdata``
     - in, in, in, in, out
     - 8, 32, 1, 1, 32
     - ``clk_local``
     - register port; a read returns data on the cycle after ``reg_re``
   * - ``link_up``, ``busy``
     - out
     - 1, 1
     - ``clk_local``
     - data mode with valid words; training or wake in progress

Sideband
--------

The two sideband wires carry the mode in a Gray order, so that each step changes one wire: idle
(``00``), PRBS (``01``), framing (``11``) and data (``10``). The RX controller only steps along that
order, or jumps to idle. TX passes each wire through a two-flop synchroniser on ``clk_tw``, takes a
new value only after two equal samples, and changes its source only at a word boundary. In idle TX
sends zeros and stops the forwarded clock (``fwd_bits`` all zero).

In PRBS mode each lane sends PRBS7 (x^7 + x^6 + 1), 16 bits a word, from a non-zero seed. In framing
mode each lane sends an eight-word sequence in which exactly one word is marked and the others carry
a word counter, so that word alignment and the counter-word verify use one source. Data mode sends
``tx_data``.

What the model gives the bench
------------------------------

The model is a time-based edge model. The bench calls it at every rising edge of ``clk_tx`` with the
8 bits of each lane (and of the forwarded-clock lane), and for every rising edge of ``clk_dp`` it asks
for each lane's ``q0..q7`` at the ``phase`` and ``trim`` that the lane holds after that edge. Each
bit is taken with the code that was in force when its phase edge entered the phase select, as in
the transistor lane. The model also says when
``clk_dp`` and ``clk_dw`` edges happen (the forwarded clock delayed by the route and the DLL, with a
divider state that the bench chooses), and drives ``dll_lock`` a characterised time after
``dll_start`` falls, or never, or not at all when told that the DLL locked at two periods. Lane
faults (stuck at 0, stuck at 1, silent TX, no passing window) are model options. The model's
calibration replica answers ``cal_decision`` and ``cal_toggle`` from the replica's selects and code
(Measurement of N, below).

Training from reset
-------------------

1. Reset holds ``dll_start``. The controller moves the sideband out of idle so that TX sends the
   forwarded clock, releases ``dll_start`` and waits for ``dll_lock`` (time-out 1000 local cycles),
   then 16 local cycles more for the DLL to settle (``DLL_SETTLE``, below).
2. Measure N, the number of trim steps per UI, on the calibration replica (below). A measurement
   that fails keeps the N there was, and training goes on with it.
3. Sweep all 128 codes on all 16 lanes at once. The code changes every 9 word cycles; one word is
   dropped and eight (128 bits a lane) are checked, and each count is credited to its code after the
   measured latency of the RX pipeline.
4. Give each code the position ``phase x N + trim``. Windows are ordered, joined across phases,
   measured and centred on that position, never on the code's index, because the trim spans more
   than one UI and phases overlap.
5. A check window passes only with no error and at least 16 ones and 16 zeros in each 64 bits. The
   checker never seeds from all zeros.
6. Put each lane at the centre of its widest passing window, check the codes once more and settle
   the lanes whose position has two codes. A lane with no passing window is flagged, training still
   ends, and the status says which lane failed.
7. Align words with the framing sequence. Each lane finds its bit slip (0 to 15), and every lane is
   delayed by whole words (0 to 3) to the latest one, so that the marked word leaves all 16 lanes in
   the same ``clk_dw`` cycle. All arrivals lie within two words, so the latest lane is never
   ambiguous.
8. Verify on counter words across all 256 bits, then step the sideband to data and assert
   ``rx_valid`` and ``link_up``.

A training asked through the control register runs the same steps from the first, so it measures N
again. This is the entry that the full training after a change of line rate will use, because N
differs between the rates.

Measurement of N
----------------

A chip does not know its corner, and the trim's step moves with it (23 steps a UI at slow, about 27
at tt and fast), so N is measured in every full training on a calibration replica beside the DLL.
The replica has a reference path (a phase select and a trim at code 0) and a scanned path (a phase
select and a trim at ``cal_code``), loaded like a lane's SA clock path, and a latch that samples the
reference at the scanned path's edge. ``cal_decision`` is 1 where the scanned path's trim passes the
reference's, plus the step between their phases, plus the latch's own offset.

``d2d_rx_cal`` runs five scans, each a binary search for the first code that reads 1:

=====  ==============  ============  ===========================================
scan   reference       scanned       flips where the trim passes
=====  ==============  ============  ===========================================
t0     P0              P0            the offset
t1     P1              P0            the P0 to P1 step plus the offset
t2     P2              P1            the P1 to P2 step plus the offset
t3     P3              P2            the P2 to P3 step plus the offset
t4     P0              P3            the P3 to P0 step plus the offset
=====  ==============  ============  ===========================================

The four steps add up to one period because the DLL locks them so, and the offset cancels:
N = round((t1 + t2 + t3 + t4) / 4 - t0). In integer arithmetic this is
``(t1 + t2 + t3 + t4 - 4 t0 + 2) >> 2`` (arithmetic shift), so halves are rounded up. For example,
codes 2, 27, 27, 28 and 28 give 25.5, and N = 26.

A search starts at code 15 and halves its interval with each answer, five answers a scan. It never
probes code 31 on its way up, so a search that would end at 31 reads code 31 on its own first. A scan
whose code 31 still reads 0 has never flipped.

Each answer is a fresh decision of the replica. After every change of code or phase the controller
waits 4 local cycles (``CAL_SETTLE``): the select and code outputs are flops, so the replica sees
them a cycle later, and its decision needs two more cycles through the synchroniser. Then it takes a
reading at every change of the synchronised ``cal_toggle`` (every 2 local cycles at 1.6 Gb/s). An
answer is 1 when five of eight readings are 1, so the controller stops at the fifth 1 or the fourth
0, and a tie of four against four reads 0. When ``cal_toggle`` does not change for 8 local cycles
(``CAL_TOGGLE_LIMIT``), the measurement ends with a time-out. The replica's latch holds its last
decision when its clock stops, so a reading without a toggle would take a stale answer, and an N of
0 along with it.

The selects and the code are low except during the measurement, so the replica has no clock in data
mode. A wake keeps N. N is taken only when every scan flipped and the result lies from 16 to 32.
Otherwise N keeps its value, event 7 is set, register ``0x07`` says why, and training goes on. A
register write of N is still accepted, for tests, and holds until the next full training.

At 1.6 Gb/s the five scans take 317 to 325 local cycles on the tt, slow and fast tables of the
model.

Idle and wake
-------------

Idle asserts ``dll_start`` (which also clears ``lock``) and stops the forwarded clock. Wake restarts
the clock, releases ``dll_start``, waits for a fresh ``lock``, applies the retained codes, sends the
framing sequence and redoes the bit slip and word alignment on all lanes, verifies and reports. The
restarted dividers and gearboxes have no fixed relation to the TX word boundary, so skipping the
framing step would leave words split by 4, 8 or 12 bits while a PRBS7 check still passes.

In data mode the controller watches a synchronised ``dll_lock`` and a watchdog on a toggle from the
datapath. On a loss it drops ``rx_valid`` and ``link_up``, sets the status and runs wake with the
retained codes. A register write during training or wake is held until it ends.

Edges in simulation
-------------------

``clk_tw`` rises in the same time step as ``clk_tx``, and ``clk_dw`` in the same time step as
``clk_dp``, never ahead of them in the event order, because the gearboxes move data between each
pair of clocks as one synchronous design. ``d2d_tx`` finds the word boundary itself, from a toggle
on ``clk_tw`` that it samples on ``clk_tx``. ``tx_bits`` changes just after a ``clk_tx`` rising
edge, and ``d2d_rx`` samples ``rx_bits`` on the ``clk_dp`` rising edge. The logic bench changes
``rx_bits`` on the falling edge of ``clk_dp``.

Transmit words
--------------

Each lane has its own PRBS7 register, which runs from reset and never stops, so it can never
reach zero. Lane ``l`` starts from the state that the all-ones register of ``pirwave/prbs.py``
reaches after ``8 l`` steps, which keeps neighbouring lanes from sending the same bits at the same
time. Word bit 0 is the oldest bit of the sequence.

A 13-bit word counter ``c`` also runs from reset on ``clk_tw``, and every lane sends the same
framing word at the same time. The word with ``c mod 8 = 0`` is the marked word, all ones
(``16'hFFFF``). Every other word is a counter word:

======  ==============
bits    content
======  ==============
0       0
7..1    ``c[6:0]``
8       0
14..9   ``c[12:7]``
15      0
======  ==============

The zeros at bits 0, 8 and 15 break every run of 16 ones except the marker itself, so the
marker appears at exactly one bit slip in a stream of framing words. A whole-word error between
lanes shows as a different counter, including an error of eight words.

Receive datapath
----------------

On ``clk_dp`` each lane registers ``q0..q7``, rebuilds eight serial bits with the slot 0 bit of
the previous capture (``pirwave/rxorder.py``) and shifts them into a 32-bit history. The order
follows the phase code that stood three ``clk_dp`` edges earlier, when the bits were launched
through the phase select, so a change of phase does not scramble the bits still in flight. On ``clk_dw``
the lane takes the 16 bits at its slip (slip 0 is the oldest, slip 15 the newest), delays them by
0 to 3 words and hands them to ``rx_data``.

The framing marker is found in one pass. The lane keeps the number of ones that end the newest 16
bits of its history (16 when all are ones). In the next word cycle a run of r ones before the new
bits reaches 16 at new bit 15 - r, and the marker then starts at slip 16 - r, provided that the bit
after it is a zero. For r = 0 the run ends the new bits, so that zero arrives with the next word,
in which the marker stands at slip 0. A run of 17 or more ones is never taken for a marker.

A lane holds only line-rate work: the bit order, the slip, the word delay, the PRBS7 checker, the
run tracker of the sweep, the marker count and the verify. Everything done once per training
(the centre of each window, its code and the choice between the two codes of a position) runs in
the controller, one lane a local cycle.

Sweep pipeline and latency
--------------------------

All 16 lanes take the same code during the sweep, with the slip held at 12 and the word delay at
0. The code changes on a ``clk_dw`` rising edge every 9 word cycles. The first word after the change
is dropped, and the checker then checks eight words, 128 bits. Every checked bit must equal the
XOR of the bits 7 and 6 places before it, so the first checked word is checked against the last
seven bits of the dropped word, which are the checker's seed. A seed of all zeros fails the code.

The credit latency is 4 word cycles (``CREDIT_LATENCY`` in ``rtl/d2d_pkg.sv``), counted from the
edge that sets a code to the edge that loads its seed, and the sweep slip is 12 (``SWEEP_SLIP``).
Both follow from the pipeline below. The phase select and trim switch just after the ``clk_dw``
edge that sets a code, so only samples launched by later phase edges use the new code. Counted
from the P0 edge that opens a sampling cycle, slot 0 is captured one period later and slots 1 to 3
two periods later, so the word that the lane hands over at the first ``clk_dp`` edge after the
change still holds old-code samples alone and the word of the second edge new-code samples alone.
``d2d_rx`` registers each word at the ``clk_dp`` edge after the one that handed it over.

==================================================================  ==================
event                                                               ``clk_dp`` edge
==================================================================  ==================
code set, on an edge shared with ``clk_dw``                         0
last old-code word registered by ``d2d_rx``                         2
first new-code word registered                                      3
first new-code bit enters the history (bit 1 of that edge's byte)   4
word at slip 12 registered on ``clk_dw``                            6
checker loads the seed from that word (word cycle 4)                8
==================================================================  ==================

Counted in serial bits from the start of the history byte shifted at edge 0, the first new-code
bit is bit 33. Bit 32 comes from the last old-code word but is ordered by the new phase code, so
it is lost when the phase changes. The dropped word covers bits 28 to 43, of which the seed is
bits 37 to 43, and the checked words cover bits 44 to 171. The next code's first bit is bit 177
and its lost bit is 176, so the checked bits hold only this code with 4 bits of margin on either
side.

Two effects can eat into the margin. The link model takes a new code for every phase edge from
the ``clk_dp`` edge that set it on, and it places each sampling cycle whole periods before the
edge that hands its bits over. The logic bench's P0 edges move by a few picoseconds with the
crosstalk on the clock lane, so the cycle opened at the change can fall on either side of it. At
a change of phase the model may then take one old-code sample with the new code and lose one of
bits 173 to 175. In the transistor lane the phase select switches a divider and clock-to-q delay
after that P0 edge, and if that takes more than one UI (625 ps), bit 33 is lost as well.

We checked the margin on the logic bench by moving the credit in a copy of the RTL and running
training from reset, the one-code window, the eye on a phase boundary and all four phase codes.
Slips 8, 10, 11, 13, 14 and 15, and latency 5 with slip 0 (bits 48 to 175 checked), passed all
four cases. Slip 7 failed all four phase codes (the lane with its one code at phase 3 missed
it), and latency 5 with slip 1 failed all four cases, with one-code windows missed and codes off
their centres. So the pass region runs from slip 8 to latency 5 with slip 0, 4 bits either side
of slip 12.

The sweep visits positions in order. For each position it checks the canonical code (trim below
N) and then, where it exists, the code of the previous phase at the same position (trim + N at
most 31), which gives 4N + 4 (32 - N) = 128 codes whatever N is. The sweep takes
128 x 9 = 1152 word cycles plus the 4 of the latency.

Window rule
-----------

A code passes with no bit error in its 128 checked bits and a non-zero seed. Such a window is a
stretch of the PRBS7 sequence, whose every 64 bits hold 27 to 37 ones, so it also meets the rule of
16 to 48 ones in each 64-bit half, and the lanes need no ones counters (``tests/test_prbs.py``
checks the 27 and 37). Position ``x = phase x N + trim``, taken modulo 4N, passes when any code at
``x`` passes. N is held in register ``0x04`` and may be 16 to 32, so a position has at most two
codes and every position from 0 to 4N - 1 has a code with a trim below N, its canonical code.

Each lane keeps the widest run of passing positions as the sweep goes, joining the run that ends at
4N - 1 with the run that starts at 0. Of two runs of equal width the first in position order wins.
The centre is ``start + (width - 1) / 2`` (rounded down, modulo 4N).

The controller then gives every lane the canonical code of its centre, one lane a local cycle, and
checks all of them at once on the datapath (one dropped word and eight checked, as in the sweep).
A lane whose canonical code fails takes the other code at that position, the phase before with
trim + N. If any lane changed, the codes are checked once more, and a lane whose other code fails
too goes back to its canonical code. On a repeatable link this gives the code that passed in the
sweep, without a map of every code's result. For example, with N = 24, a window from position 70
to 81 has its centre at 75 and gives phase 3, trim 3, or phase 2, trim 27 if phase 3, trim 3 fails
its check.

A lane with no passing position is flagged (no window), gets the reset code (phase 1, trim 16),
and takes no further part in training.

Word alignment and verify
-------------------------

In framing mode each good lane watches 16 word cycles. It must see the marker exactly twice, at
one slip, eight words apart. Its arrival is the word cycle of the first sighting, modulo 8. The
first good lane is the reference, and every lane's offset from it is taken in -4 to 3 words. Each
lane gets its slip and a word delay of (latest offset - own offset). A lane that misses the marker
is flagged (align failed). When the offsets of the good lanes spread over more than 3 words,
training stops with status 7.

The verify then locks a 13-bit counter to the first counter word of the first good lane, and for
16 words compares every good lane with the framing word that the counter gives. A lane with any
difference is flagged (verify failed) and its count of wrong words goes to its status register.
Training continues while at least one lane is good.

Data start and loss
-------------------

After the verify the controller steps the sideband to data. ``rx_valid`` rises with the first
aligned word that differs from the expected framing word on any good lane, so the first valid
word is the first data word. A data word that happens to equal the next framing word on every
good lane would be dropped.

``rx_valid`` is cleared through an asynchronous reset when ``dll_lock`` falls, so it drops before
a word torn by a lost clock edge reaches ``rx_data``, even when ``clk_dw`` has stopped. The
controller also drops ``link_up`` when its synchronised ``dll_lock`` falls or when the datapath's
heartbeat (a toggle every 2 word cycles) has not changed for 16 local cycles. It then sets status
10, goes to idle and runs wake with the kept codes, up to three more times if a wake fails.

Clock domains and crossings
---------------------------

``clk_tx`` with ``clk_tw``, and ``clk_dp`` with ``clk_dw``, are synchronous pairs, each timed as
one clock and its divide-by-2 with shared rising edges. ``clk_local`` is asynchronous to both
pairs. Every domain takes ``rst_n`` through its own reset synchroniser (asserted at once, released
on the second edge). The datapath's reset also follows the controller's ``run`` level, which is
low in idle and until lock, and the reset of ``rx_valid`` also follows ``dll_lock``, so both clear
with no datapath clock. The phase and trim registers follow ``rst_n`` alone, so they keep their
codes through idle.

=======================================  ==================  =========================================
signal                                   from, to            crossing
=======================================  ==================  =========================================
``sideband``                             RX local, TX word   two-flop synchroniser, two equal samples
``dll_lock``                             analog, local       two-flop synchroniser
``run`` and ``dll_lock`` as resets        local, datapath     reset synchroniser
``allow_data``                           local, datapath     two-flop synchroniser
``request`` and ``acknowledge``          both ways           toggles through two-flop synchronisers
command, N, lane mask, kept codes        local, datapath     held from request to acknowledge
codes, slips, windows, verify results    datapath, local     held from acknowledge to next request
heartbeat, ``rx_valid``                  datapath, local     two-flop synchroniser
=======================================  ==================  =========================================

Registers
---------

Registers are 32 bits wide. A read returns data on the cycle after ``reg_re``, and unused bits
and addresses read 0. Writes go through a queue of four. While training or wake runs they wait in
the queue and event 2 is set. A write to a full queue is lost and sets event 4.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Fields
     - Reset
   * - ``0x00``
     - control
     - R/W
     - write: bit 0 train, bit 1 idle, bit 2 wake (idle wins, then train); read: bit 0 training,
       bit 1 controller parked (idle, or stopped after a time-out or failure), bit 2 waking, bits 5..4 sideband mode
     - training from reset
   * - ``0x01``
     - status
     - R
     - bits 3..0 status code, bit 4 ``link_up``, bit 5 ``busy``
     - ``0x21`` (status 1, busy)
   * - ``0x02``
     - events
     - R/W1C
     - sticky event bits (see below)
     - 0
   * - ``0x03``
     - time-out
     - R
     - bits 3..0 the wait that last timed out, bits 31..16 local cycles from ``dll_start``
       falling to the synchronised ``dll_lock``
     - 0
   * - ``0x04``
     - N
     - R/W
     - bits 5..0 trim steps per UI, 16 to 32, measured in every full training
     - 27
   * - ``0x05``
     - lane-failed mask
     - R
     - bit ``l`` set when lane ``l`` failed training
     - 0
   * - ``0x06``
     - sequence time
     - R
     - bits 15..0 local cycles of the last training or wake, from its start to ``link_up``
     - 0
   * - ``0x07``
     - N measurement
     - R
     - bits 2..0 outcome (below), bits 6..4 the scan it ended in (0 for t0 to 4 for t4), bits 15..8
       the rounded result as a signed number, also when it was refused, bits 31..16 local cycles
       from the start of the measurement to its end
     - 0
   * - ``0x08``
     - scan codes
     - R
     - six bits a scan, t0 in bits 5..0 up to t4 in bits 29..24; 32 for a scan that never flipped,
       0 for a scan not reached
     - 0
   * - ``0x10 + l``
     - code
     - R/W
     - bits 7..0 phase (0 to 3), bits 15..8 trim (0 to 31)
     - phase 1, trim 16
   * - ``0x20 + l``
     - slip and delay
     - R/W
     - bits 7..0 bit slip (0 to 15), bits 15..8 word delay (0 to 3)
     - 0, 0
   * - ``0x30 + l``
     - lane status
     - R
     - bit 0 no window, bit 1 align failed, bit 2 verify failed, bit 3 failed, bits 15..8 window
       width in positions, bits 20..16 wrong words in the verify (0 to 16); both counts read 0
       while ``busy`` is set
     - 0

Codes, slips and delays are kept through idle, and wake applies them. A write to a code or to a
slip and delay in data mode is applied at once. The window width and the wrong words are read from
the datapath, which holds them through idle from the end of the sweep and of the verify. They
change while a sweep or verify runs, so they read 0 while ``busy`` is set. A value out of range, any bit set above the
fields, or N outside 16 to 32 leaves the register as it was and sets event 3. A write to an
address that is not writable sets event 5.

Status codes, events and time-outs
----------------------------------

=====  ================================================================
code   meaning
=====  ================================================================
1      training or wake running
2      link up, every lane good
3      link up, some lanes failed (lane-failed mask)
4      ``dll_lock`` did not come within 1000 local cycles
5      a datapath command or the first data word timed out (no datapath clock)
6      no lane has a passing window
7      word alignment failed (no lane aligned, or offsets spread over 3 words)
8      verify failed on every lane, or found no counter word
9      idle by request
10     link lost in data mode, wake with the kept codes running
=====  ================================================================

=====  ================================================================
event  set when
=====  ================================================================
0      ``dll_lock`` fell in data mode
1      the datapath heartbeat stopped in data mode
2      a write was held while training or wake ran
3      a written value was out of range
4      a write was lost to a full queue
5      a write went to an address that is not writable
6      a wait timed out (register ``0x03`` says which)
7      the measurement of N failed and N kept its value (register ``0x07`` says why)
=====  ================================================================

=======  ====================================================================
outcome  measurement of N (register ``0x07``)
=======  ====================================================================
0        not run since reset
1        running
2        measured, N taken
3        result outside 16 to 32, N kept
4        a scan never flipped, N kept
5        ``cal_toggle`` did not change for 8 local cycles, N kept
=======  ====================================================================

=====  ==================  ===============
step   wait                limit (local cycles)
=====  ==================  ===============
1      ``dll_lock``        1000
2      apply codes         64
3      sweep               1400
4      word alignment      96
5      verify              96
6      first data word     64
7      check of the codes  64
8      ``cal_toggle``      8 from the last reading
=====  ==================  ===============

Time budget
-----------

The controller's own waits are fixed: 8 local cycles in idle before every training or wake (this
also gives the fresh lock), 16 with the sideband at PRBS before ``dll_start`` falls, 16 after the
synchronised lock (``DLL_SETTLE`` in ``rtl/d2d_pkg.sv``), and 16 with the sideband at framing before
the alignment. Each command costs about 3 cycles for the request synchroniser and 3 for the
acknowledge.

The wait after lock is there for the DLL. At slow the lock cell asserts while the loop is still
settling, with the worst phase step 17.8 degrees off, and the phases settle about 100 ns later
("DLL, lock indicator and clock buffer"). On the slow tables of ``pirwave.characterise`` the phases
are within 2 degrees of their settled places 102 ns after ``lock`` rises (``dll_settle_ns`` 179.9 ns
against ``dll_lock_ns`` 77.7 ns). The synchroniser adds 10 to 30 ns, so 160 ns after the synchronised
lock leaves more than 60 ns in hand, and the first swept code and the framing of a wake see settled
phases. The same wait covers the datapath's reset release, which needed 8 cycles.

=============================================  ===========  ============  ==========  ===========
part, in cycles of 10 ns                       plan, reset  logic, reset  plan, wake  logic, wake
=============================================  ===========  ============  ==========  ===========
idle, clock start, DLL lock and settling       110          58            110         58
N measured on the replica, five scans          275          317 to 325    -           -
sweep with its latency and hand-over           1152         1163          -           -
apply the kept codes                           -            -             -           6
framing, alignment, verify, first data word    110          75            70          76
total, against 2000 and 200                    1647         1666 to 1673  180         140
=============================================  ===========  ============  ==========  ===========

The other parts come from one cocotb run of both tops on the link model with the typed-in tt
tables (DLL lock 100 ns), counted in local cycles from the release of ``rst_n`` or from the wake
write to ``link_up``, with the 8 cycles that the settling wait added since then. They were counted
before the lanes kept only line-rate work, and were not counted again for the present logic. The
measurement and the whole training from reset come from the logic bench's ``reset_training``
cases on the tt, slow and fast tables (register ``0x07`` and ``0x06``), where training takes 1,673,
1,673 and 1,666 local cycles (16.77, 16.77 and 16.70 us). That leaves 51 cycles of the 1,724 that
training may spend. The wake does not measure N and is unchanged at 1.40 us on the tt tables. The
wake spends more than the plan's 70 cycles after lock, which the shorter lock wait covers.

Cases for the logic bench
-------------------------

- training from reset, and wake with retained codes, each checked on counter words across all 256
  bits, from every divider and gearbox starting state;
- training from reset on the tt, slow and fast tables with no write of N, N as the model's replica
  gives it, and the chosen codes judged in ps;
- a replica that never flips, one whose result lies out of range, readings that flicker near the
  edge, and a replica clock that stops during a scan;
- a lane stuck at 0, a lane stuck at 1 and a silent TX, each flagged;
- a one-code passing window at a known code, and an eye centred on a phase boundary;
- a DLL that never locks, and one locked at two periods;
- all four phase codes with no errors;
- reset in Icarus with the datapath clocks stopped through and after reset, with no unknown output;
- the forwarded clock stopped with the time-outs counting, one dropped forwarded-clock cycle and a
  1 us gap in data mode;
- a register write during training.
