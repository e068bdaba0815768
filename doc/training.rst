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
8 bits of each lane (and of the forwarded-clock lane), and at every rising edge of ``clk_dp`` it asks
for each lane's ``q0..q7`` at that lane's ``phase`` and ``trim``. The model also says when
``clk_dp`` and ``clk_dw`` edges happen (the forwarded clock delayed by the route and the DLL, with a
divider state that the bench chooses), and drives ``dll_lock`` a characterised time after
``dll_start`` falls, or never, or not at all when told that the DLL locked at two periods. Lane
faults (stuck at 0, stuck at 1, silent TX, no passing window) are model options.

Training from reset
-------------------

1. Reset holds ``dll_start``. The controller moves the sideband out of idle so that TX sends the
   forwarded clock, releases ``dll_start`` and waits for ``dll_lock`` (time-out 1000 local cycles).
2. Sweep all 128 codes on all 16 lanes at once. The code changes every 9 word cycles; one word is
   dropped and eight (128 bits a lane) are checked, and each count is credited to its code after the
   measured latency of the RX pipeline.
3. Give each code the position ``phase x N + trim``, where N is the characterised number of trim steps
   per UI, held in a register. Windows are ordered, joined across phases, measured and centred on
   that position, never on the code's index, because the trim spans more than one UI and phases
   overlap.
4. A check window passes only with no error and at least 16 ones and 16 zeros in each 64 bits. The
   checker never seeds from all zeros.
5. Put each lane at the centre of its widest passing window. A lane with no passing window is flagged,
   training still ends, and the status says which lane failed.
6. Align words with the framing sequence. Each lane finds its bit slip (0 to 15), and every lane is
   delayed by whole words (0 to 3) to the latest one, so that the marked word leaves all 16 lanes in
   the same ``clk_dw`` cycle. All arrivals lie within two words, so the latest lane is never
   ambiguous.
7. Verify on counter words across all 256 bits, then step the sideband to data and assert
   ``rx_valid`` and ``link_up``.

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

Cases for the logic bench
-------------------------

- training from reset, and wake with retained codes, each checked on counter words across all 256
  bits, from every divider and gearbox starting state;
- a lane stuck at 0, a lane stuck at 1 and a silent TX, each flagged;
- a one-code passing window at a known code, and an eye centred on a phase boundary;
- a DLL that never locks, and one locked at two periods;
- all four phase codes with no errors;
- reset in Icarus with the datapath clocks stopped through and after reset, with no unknown output;
- the forwarded clock stopped with the time-outs counting, one dropped forwarded-clock cycle and a
  1 us gap in data mode;
- a register write during training.
