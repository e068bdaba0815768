pirwave data slice datasheet
============================

pirwave is a die-to-die data slice for two chiplets on an active silicon interposer, built in IHP
SG13G2 1.2 V CMOS. A slice carries 16 data lanes and one forwarded-clock lane at 1.6 Gb/s a lane
(UI 625 ps) over 4 mm of interposer metal. Each lane is a true (T) and complement (C) line on
Metal5, cut into four 1 mm segments by dynamic self-controllable surfing repeater pairs, in which
the early line's output speeds up the late line's edge ("Dynamic Self controllable Surfing for
Differential on-chip wave-pipelined serial interconnect", section 2.1). Each lane takes its own
16-bit word at 100 MHz, so a slice moves 256 bits per word clock, 25.6 Gb/s in all.

The transmitter is quarter rate. ``d2d_tx`` hands each lane 8 bits at 200 MHz, transistor latches
turn them into four bits per 400 MHz cycle, and a domino 4:1 multiplexer on four 400 MHz phases
drives each line through a tapered driver. The forwarded clock is a lane like the others that sends
1100, so its edges see the same TX, bump, segment and repeater delays as the data. At the receiver a
DLL on the forwarded clock makes four phases 90 degrees apart, and four StrongARM sense amplifiers
(SA) sample each lane on them. Each SA clock passes a phase select (whole-UI steps) and a 5-bit
switched-load trim, and the training logic in ``d2d_rx`` finds the code of every lane by sweeping
all 128 codes on all 16 lanes at once.

Features
--------

- 16 data lanes and one forwarded-clock lane, 1.6 Gb/s a lane, 256-bit words at 100 MHz
- differential wave-pipelined lines with surfing repeater pairs every 1 mm, four segments
- quarter-rate TX with a domino 4:1 multiplexer on four 400 MHz phases
- four SAs a lane on a four-phase DLL that is shared by the slice, with a phase select and a 5-bit
  trim on every SA clock for a deskew range of more than 1 UI either way
- training from reset in about 17 us and wake from idle with retained codes in about 1.4 us (link
  model), with time-outs on every wait so that a stopped forwarded clock never hangs the logic
- PRBS7 generator and checker on every lane, an eight-word framing sequence for word alignment, and
  a counter-word verify across all 256 bits
- a two-wire sideband from RX to TX that sets the transmit mode
- 4.06 pJ/bit at tt with the forwarded clock, its repeaters and the DLL shared over 16 lanes

Operating conditions
~~~~~~~~~~~~~~~~~~~~

The slice is specified for a supply of 1.14 to 1.26 V and -40 to 125 C. The sign-off runs use the
three corners below. The crossings of process, supply and temperature that were run by hand are
covered in "What is not verified".

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Resistors, capacitors, diodes
     - Supply
     - Temperature
   * - tt
     - tt
     - typical
     - 1.20 V
     - 25 C
   * - slow
     - ss
     - worst case
     - 1.14 V
     - 125 C
   * - fast
     - ff
     - best case
     - 1.26 V
     - -40 C

Block diagram
-------------

One data lane is drawn below, and the 16 data lanes of a slice are alike. ``B`` is the microbump
with its ESD diodes (``bump_esd``) at each chiplet edge. The four bus lines of ``route`` are the lane's
T and C and the T and C of its neighbour.

::

      TX chiplet                 interposer, 4 x 1 mm                      RX chiplet

               +--------+ tx_bits  +---------+     +-------------+     +-------------+ q0..q7  +--------+
      tx_data  |        | 8 a lane |         |     | segment and |     |             | clk200  |        | rx_data
     --------->|        |--------->| tx_lane |--B--| rep_pair,   |--B--|   rx_lane   |-------->|        |-------->
               |        |          |         |     | 4 times     |     |             |         |        | rx_valid
               |        |          +---------+     +-------------+     +-------------+         |        |
               |        |                                                 ^       ^  phase,    |        |
               |        |                                   P0..P3, vbias |       |  trim      |        |
               |        |                                                 |       +------------|        |
               | d2d_tx |                                                 |                    | d2d_rx |
               |        | fwd_bits +---------+     +-------------+     +-------------+  lock   |        |
               |        | 1100     |         |     | segment and |     |             |-------->|        |
               |        |--------->| tx_lane |--B--| rep_pair,   |--B--| rx_clkbuf,  |         |        |
               |        |          |         |     | 4 times     |     |    dll      |<--------|        |
               |        |          +---------+     +-------------+     +-------------+  start  |        |
               |        |                                                                      |        |
               |        |<------------------------- sideband, 2 wires -------------------------|        |
               +--------+                                                                      +--------+
      clk_tx, clk_tw, ph0..ph3                                                   clk_local, clk_dp, clk_dw

Inside ``tx_lane`` the 8:4 latch banks feed a ``tx_sel2`` on each multiplexer input, so that each
input takes bit k in the first 400 MHz cycle and bit k + 4 in the second. Inside ``rx_lane`` each SA
has its own ``rx_phsel``, ``rx_trim`` and clock buffer, every decision is retimed on the undelayed
phase three UI after its own, and all four are captured into the 200 MHz domain on P0. The clock
lane ends in ``rx_clkbuf``, which drives the DLL's reference. The DLL holds six ``dll_stage`` cells (a
shaping stage in front, the four of the line and a load stage) with ``dll_pd``, ``dll_cp``,
``dll_lock`` and ``dll_bias``.

Pins
----

Pins of d2d_tx
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 12 58

   * - Pin
     - Direction
     - Width
     - Domain
     - Description
   * - ``rst_n``
     - in
     - 1
     - async
     - reset, active low, released synchronously in each domain
   * - ``clk_tx``
     - in
     - 1
     -
     - 200 MHz, the same clock as ``clk200`` of the TX latches
   * - ``clk_tw``
     - in
     - 1
     -
     - 100 MHz word clock, ``clk_tx`` divided by 2 with shared rising edges
   * - ``tx_data``
     - in
     - 256
     - ``clk_tw``
     - user words, lane l on bits 16 l + 15 to 16 l, bit 0 sent first
   * - ``sideband``
     - in
     - 2
     - async
     - mode from ``d2d_rx``, taken after two equal synchronised samples
   * - ``tx_bits``
     - out
     - 128
     - ``clk_tx``
     - to ``b0..b7`` of each ``tx_lane``, lane l on bits 8 l + 7 to 8 l with ``b0`` on bit 8 l
   * - ``fwd_bits``
     - out
     - 8
     - ``clk_tx``
     - to the clock lane's ``tx_lane``, ``8'b0011_0011`` while the clock runs and zero in idle
   * - ``tx_mode``
     - out
     - 2
     - ``clk_tw``
     - the source in use, for status

Pins of d2d_rx
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 12 58

   * - Pin
     - Direction
     - Width
     - Domain
     - Description
   * - ``rst_n``
     - in
     - 1
     - async
     - reset, active low, released through a synchroniser in each domain
   * - ``clk_local``
     - in
     - 1
     -
     - always-on 100 MHz local clock of the controller and registers
   * - ``clk_dp``
     - in
     - 1
     -
     - 200 MHz datapath clock, ``clk200`` of ``rx_lane``
   * - ``clk_dw``
     - in
     - 1
     -
     - 100 MHz datapath word clock, ``clk_dp`` divided by 2 with shared rising edges
   * - ``rx_bits``
     - in
     - 128
     - ``clk_dp``
     - ``q0..q7`` of each ``rx_lane``, lane l on bits 8 l + 7 to 8 l with ``q0`` on bit 8 l
   * - ``dll_lock``
     - in
     - 1
     - async
     - ``lock`` of the DLL
   * - ``dll_start``
     - out
     - 1
     - ``clk_local``
     - ``start`` of the DLL, high from reset and in idle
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
     - trim code of the replica's scanned path, 0 except while N is measured
   * - ``cal_decision``
     - in
     - 1
     - async
     - the replica latch's level, 1 when the reference path's edge came before the scanned path's
   * - ``cal_toggle``
     - in
     - 1
     - async
     - the replica's scanned clock divided by 16
   * - ``phase``
     - out
     - 32
     - ``clk_dw``, held
     - phase code of lane l (0 to 3) on bits 2 l + 1 to 2 l
   * - ``trim``
     - out
     - 80
     - ``clk_dw``, held
     - trim code of lane l (0 to 31) on bits 5 l + 4 to 5 l
   * - ``sideband``
     - out
     - 2
     - ``clk_local``
     - mode to ``d2d_tx``
   * - ``rx_data``
     - out
     - 256
     - ``clk_dw``
     - received words, lane l on bits 16 l + 15 to 16 l
   * - ``rx_valid``
     - out
     - 1
     - ``clk_dw``
     - ``rx_data`` holds a data word, cleared at once when ``dll_lock`` falls
   * - ``reg_addr``
     - in
     - 8
     - ``clk_local``
     - register address
   * - ``reg_wdata``
     - in
     - 32
     - ``clk_local``
     - write data
   * - ``reg_we``
     - in
     - 1
     - ``clk_local``
     - write strobe, one cycle a write
   * - ``reg_re``
     - in
     - 1
     - ``clk_local``
     - read strobe
   * - ``reg_rdata``
     - out
     - 32
     - ``clk_local``
     - read data, valid on the cycle after ``reg_re``
   * - ``link_up``
     - out
     - 1
     - ``clk_local``
     - data mode with valid words
   * - ``busy``
     - out
     - 1
     - ``clk_local``
     - training or wake in progress

Pins of the analog slice
~~~~~~~~~~~~~~~~~~~~~~~~

The slice is built from the levels below, each a SPICE subcircuit. A data lane is one ``tx_lane``,
a ``bump_esd`` on each line at each chiplet edge, its share of a ``route`` and one ``rx_lane``. The clock lane is the same
TX, bumps and route ending in ``rx_clkbuf``, which drives the reference of the one ``dll`` of the
slice. Every level has ``vdd`` and ``vss`` as its last two pins.

.. list-table:: ``tx_lane``
   :header-rows: 1
   :widths: 16 8 8 16 52

   * - Pin
     - Direction
     - Width
     - Domain
     - Description
   * - ``b0..b7``
     - in
     - 8
     - ``clk200``
     - one lane's byte of ``tx_bits`` (or ``fwd_bits``), ``b0`` sent first
   * - ``clk200``
     - in
     - 1
     - 200 MHz
     - ``clk_tx``, rising with ``ph0``
   * - ``ph0..ph3``
     - in
     - 4
     - 400 MHz
     - multiplexer phases, 625 ps apart
   * - ``tout``, ``cout``
     - out
     - 2
     - 1.6 Gb/s
     - T and C line into the TX bumps and the first segment

.. list-table:: ``bump_esd``
   :header-rows: 1
   :widths: 16 8 8 16 52

   * - Pin
     - Direction
     - Width
     - Domain
     - Description
   * - ``pad``
     - inout
     - 1
     - line
     - microbump, 150 fF with the kit's ESD diodes at 0.6 V

.. list-table:: ``route``
   :header-rows: 1
   :widths: 16 8 8 16 52

   * - Pin
     - Direction
     - Width
     - Domain
     - Description
   * - ``tin``, ``cin``
     - in
     - 2
     - 1.6 Gb/s
     - the lane's T and C from the TX bumps
   * - ``ain``, ``acin``
     - in
     - 2
     - 1.6 Gb/s
     - the neighbour lane's T and C on the same four segments
   * - ``tout``, ``cout``
     - out
     - 2
     - 1.6 Gb/s
     - the lane's T and C after four segments and pairs, to the RX bumps
   * - ``aout``, ``acout``
     - out
     - 2
     - 1.6 Gb/s
     - the neighbour's T and C after four segments and pairs

.. list-table:: ``rx_lane``
   :header-rows: 1
   :widths: 16 8 8 16 52

   * - Pin
     - Direction
     - Width
     - Domain
     - Description
   * - ``inp``, ``inn``
     - in
     - 2
     - 1.6 Gb/s
     - T and C from the RX bumps
   * - ``p0..p3``
     - in
     - 4
     - 400 MHz
     - DLL phases
   * - ``vbias``
     - in
     - 1
     - analog
     - trim bias from ``dll_bias``
   * - ``s0..s3``
     - in
     - 4
     - static
     - phase select, one-hot, ``s(phase)`` high
   * - ``b0..b4``
     - in
     - 5
     - static
     - trim code, ``b0`` the least significant bit
   * - ``rst``
     - in
     - 1
     - async
     - reset of the ``clk200`` divider, active high
   * - ``q0..q7``
     - out
     - 8
     - ``clk200``
     - ``q0..q3`` the earlier 400 MHz group and ``q4..q7`` the later, each in SA order
   * - ``clk200``
     - out
     - 1
     - 200 MHz
     - P0 divided by 2, to ``clk_dp``

.. list-table:: ``rx_clkbuf`` and ``dll``
   :header-rows: 1
   :widths: 16 8 8 16 52

   * - Pin
     - Direction
     - Width
     - Domain
     - Description
   * - ``ckt``, ``ckc`` (``rx_clkbuf``)
     - in
     - 2
     - 400 MHz
     - the clock lane's T and C from the RX bumps
   * - ``ck`` (``rx_clkbuf``)
     - out
     - 1
     - 400 MHz
     - CMOS clock switching at the T and C crossing, to ``ref``
   * - ``ref``
     - in
     - 1
     - 400 MHz
     - DLL reference
   * - ``start``
     - in
     - 1
     - async
     - from ``dll_start``, active high, holds the detector clear and ``vctl`` at the shortest delay,
       and clears ``lock``
   * - ``p0..p3``
     - out
     - 4
     - 400 MHz
     - phase spines to the 16 ``rx_lane``, 625 ps apart when locked
   * - ``vctl``
     - out
     - 1
     - analog
     - loop control voltage on the 1 pF loop capacitor, for observation only
   * - ``vbias``
     - out
     - 1
     - analog
     - replica bias for the 64 trims of the slice and the calibration replica's two
   * - ``lock``
     - out
     - 1
     - async
     - high after 16 periods in a row with the phases spanning one period, to ``dll_lock``

Three pieces of glue stand between the logic and the analog levels and are part of neither. The
2-bit ``phase`` of each lane must be decoded into the one-hot ``s0..s3``, ``clk_dw`` must be made
from ``clk_dp`` by a divide-by-2 with shared rising edges, and ``rst`` of ``rx_lane`` needs a
driver. In the lane bench the codes are set as levels on ``s0..s3`` and ``b0..b4`` and ``rst`` is
released 2 ns after the start, and in the logic bench ``clk_dw`` comes from the bench's clock loop.

Clocks and frequencies
----------------------

.. list-table::
   :header-rows: 1
   :widths: 18 14 36 32

   * - Clock
     - Frequency
     - Source
     - Runs
   * - ``ph0..ph3``
     - 400 MHz
     - TX chiplet, four phases 625 ps apart
     - always
   * - ``clk_tx`` (``clk200`` of ``tx_lane``)
     - 200 MHz
     - TX chiplet, rising with ``ph0``
     - always
   * - ``clk_tw``
     - 100 MHz
     - ``clk_tx`` divided by 2, rising on rising edges of ``clk_tx``
     - always
   * - forwarded clock
     - 400 MHz
     - clock lane sending 1100 on T and C
     - stopped in idle
   * - ``P0..P3``
     - 400 MHz
     - DLL, 90 degrees apart
     - while the forwarded clock runs
   * - ``clk_dp`` (``clk200`` of ``rx_lane``)
     - 200 MHz
     - P0 divided by 2 in ``rx_lane``
     - while the forwarded clock runs
   * - ``clk_dw``
     - 100 MHz
     - ``clk_dp`` divided by 2, rising on rising edges of ``clk_dp``
     - while the forwarded clock runs
   * - ``clk_local``
     - 100 MHz
     - RX chiplet, asynchronous to every other clock
     - always

``clk_tx`` with ``clk_tw``, and ``clk_dp`` with ``clk_dw``, are each timed as one clock and its
divide-by-2. ``clk_local`` is asynchronous to both pairs, and only levels and request and
acknowledge toggles with held data cross between it and the datapath, through two-flop
synchronisers. The dividers that make ``clk_dp`` and ``clk_dw`` start in an unknown state after every
restart of the forwarded clock, which is why every wake redoes the word alignment.

At the TX, ``tx_bits`` changes a flop's clock-to-q after ``clk200`` rises (100 ps in the lane bench).
The first latch bank of ``tx_lane`` holds the word from 1.25 ns to 6.25 ns after that edge, and
``b0`` leaves in the 400 MHz cycle that starts 2.5 ns after it. At the RX, ``q0..q7`` change just
after ``clk200`` falls and are stable around its rising edge, where ``d2d_rx`` samples them. The rx
bench at tt gave 2.28 ns of stability before that edge and 2.56 ns after it (schematic, run with the
first trim, which has since been split over four nodes, "Receive lane", "Results").

Registers
---------

The registers sit in ``d2d_rx`` on ``clk_local``. They are 32 bits wide, and unused bits and
addresses read 0. A read returns data on the cycle after ``reg_re``. Writes go through a queue of
four entries and are taken only while the controller is parked in idle or in data mode. A write that
arrives during training or wake waits in the queue and sets event 2, and a write to a full queue is
lost and sets event 4. A write to a code, or to a slip and delay, in data mode is applied at once. Lane l (0 to 15) has its own code, slip and status
register at the addresses given.

.. list-table::
   :header-rows: 1
   :widths: 9 13 9 45 10 14

   * - Address
     - Name
     - Access
     - Fields
     - Reset
     - Kept through idle
   * - ``0x00``
     - control
     - R/W
     - Write: bit 0 train, bit 1 idle, bit 2 wake (idle wins, then train). Read: bit 0 training,
       bit 1 parked in idle (by request or after a failure), bit 2 waking, bits 5..4 sideband mode.
     - ``0x01`` (training)
     - not applicable
   * - ``0x01``
     - status
     - R
     - bits 3..0 status code, bit 4 ``link_up``, bit 5 ``busy``
     - ``0x21``
     - yes
   * - ``0x02``
     - events
     - R/W1C
     - bits 7..0 sticky events, a 1 written clears the bit
     - 0
     - yes
   * - ``0x03``
     - time-out
     - R
     - bits 3..0 the wait that last timed out, bits 31..16 local cycles from ``dll_start`` falling
       to the synchronised ``dll_lock``
     - 0
     - yes
   * - ``0x04``
     - N
     - R/W
     - bits 5..0 trim steps per UI, 16 to 32, measured in every full training
     - 27
     - yes
   * - ``0x05``
     - lane-failed mask
     - R
     - bit l set when lane l failed training or wake
     - 0
     - yes
   * - ``0x06``
     - sequence time
     - R
     - bits 15..0 local cycles of the last training or wake, from its start to ``link_up``
     - 0
     - yes
   * - ``0x07``
     - N measurement
     - R
     - bits 2..0 outcome (0 not run, 1 running, 2 measured, 3 out of range, 4 a scan never
       flipped, 5 replica toggle time-out), bits 6..4 the scan it ended in, bits 15..8 the rounded
       result (signed), bits 31..16 local cycles of the measurement
     - 0
     - yes
   * - ``0x08``
     - scan codes
     - R
     - t0 to t4, six bits each from bit 0; 32 for a scan that never flipped
     - 0
     - yes
   * - ``0x10 + l``
     - code
     - R/W
     - bits 7..0 phase (0 to 3), bits 15..8 trim (0 to 31)
     - ``0x1001`` (phase 1, trim 16)
     - yes, applied by wake
   * - ``0x20 + l``
     - slip and delay
     - R/W
     - bits 7..0 bit slip (0 to 15), bits 15..8 word delay (0 to 3)
     - 0
     - yes, redone by wake
   * - ``0x30 + l``
     - lane status
     - R
     - bit 0 no window, bit 1 align failed, bit 2 verify failed, bit 3 failed, bits 15..8 window
       width in positions, bits 20..16 wrong words in the verify (0 to 16); both counts read 0
       while ``busy`` is set
     - 0
     - yes

A written value out of range, a bit set above the fields or an N outside 16 to 32 leaves the
register as it was and sets event 3. A write to an address that is not writable sets event 5.
Only ``rst_n`` resets the registers and the lane codes, so the codes found by training stay in
force through idle and wake applies them. Wake finds the slip and word delay again, because the
restarted dividers move the word boundary.

N is the number of trim steps in one UI. Every full training measures it on the calibration replica
as N = round((t1 + t2 + t3 + t4) / 4 - t0), with halves rounded up ("Wake-up and training logic",
"Measurement of N"). The model's replica gives 26 on the tt tables, 23 on the slow and 27 on the
fast (model, schematic tables). A measurement whose scan never flips, whose result lies outside 16
to 32 or whose replica clock stops keeps the N there was, sets event 7 and lets training go on.

The replica (``levels/cal_replica.sp``) sits beside the DLL and buffers each spine as a lane does.
Its reference path (phase select and trim at code 0) and scanned path (phase select and trim at the
scanned code) end in an SA clock buffer and an ``rx_sa`` each, as a lane's SA clock paths do. Two
inverters tap each SA clock, and an arbiter of two cross-coupled kit NAND2s says which tap rose
first; a kit NAND latch, set or reset through two NAND3s while both taps are high, holds the answer
for the cycle. A fixed skew in the reference tap keeps the offset positive and under three steps:
35 ps at tt and fast and 38 to 64 ps at slow. The decision comes about 465 ps after the later SA
clock edge at slow on a clear win. The ``cal_toggle`` output is the scanned clock divided by 16 in
four kit flops. With every select low the paths carry no edge, but the four spine buffers still
switch and draw 88 uW at tt, about 3.4 fJ a bit of the slice. On transistors the controller's five
scans give (``signoff sim signoff/pirwave.toml ncal`` by hand, schematic replica on a locked DLL):

======  ===================  ============  ==============================  ================
corner  t0, t1 to t4         N (replica)   N (rule on the same trim table)  replica step
======  ===================  ============  ==============================  ================
tt      2; 29, 29, 29, 29    27            27                               23.5 ps
slow    3; 26, 26, 26, 26    23            24                               27.1 ps
fast    2; 29, 29, 29, 29    27            28                               23.1 ps
======  ===================  ============  ==============================  ================

Under each of the five mismatch samples of ``sa_clocks`` at slow the replica measured 23, with t0
at 2 or 3 and the boundaries at 24 to 26, against 23 or 24 by the rule. The rule with no offset on
the bench's own trim table gives the ceiling of steps per UI, so the two differ by at most one step.

Status codes
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Code
     - Meaning
   * - 1
     - training or wake running
   * - 2
     - link up, every lane good
   * - 3
     - link up, some lanes failed (see the lane-failed mask)
   * - 4
     - ``dll_lock`` did not come within 1000 local cycles
   * - 5
     - a datapath command or the first data word timed out (no datapath clock)
   * - 6
     - no lane has a passing window
   * - 7
     - word alignment failed (no lane aligned, or arrivals spread over more than 3 words)
   * - 8
     - verify failed on every lane, or found no counter word
   * - 9
     - idle by request
   * - 10
     - link lost in data mode, wake with the kept codes running (up to three more tries)

Events and time-outs
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Event bit
     - Set when
   * - 0
     - ``dll_lock`` fell in data mode
   * - 1
     - the datapath heartbeat stopped for 16 local cycles in data mode
   * - 2
     - a write was held while training or wake ran
   * - 3
     - a written value was out of range
   * - 4
     - a write was lost to a full queue
   * - 5
     - a write went to an address that is not writable
   * - 6
     - a wait timed out (register ``0x03`` names it)
   * - 7
     - the measurement of N failed and N kept its value (register ``0x07`` says why)

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Time-out code
     - Wait
     - Limit in local cycles
   * - 1
     - ``dll_lock``
     - 1000
   * - 2
     - apply codes
     - 64
   * - 3
     - code sweep
     - 1400
   * - 4
     - word alignment
     - 96
   * - 5
     - verify
     - 96
   * - 6
     - first data word
     - 64
   * - 7
     - check of the centred codes
     - 64
   * - 8
     - a change of the replica's ``cal_toggle`` while N is measured
     - 8 from the last reading

After a time-out or a failed step the controller parks in idle with ``dll_start`` high and the
sideband at idle, and waits for a write to the control register. A wake that was started by a lost
link is first tried up to three more times.

Training and wake
-----------------

The sideband steps through idle (``00``), PRBS (``01``), framing (``11``) and data (``10``), one wire
at a time, or jumps back to idle. In idle ``d2d_tx`` sends zeros and stops the forwarded clock. In
PRBS mode every lane sends PRBS7 (x^7 + x^6 + 1) from its own non-zero start, and in framing mode
an eight-word sequence with one all-ones marked word and seven counter words.

Training from reset
~~~~~~~~~~~~~~~~~~~

Training starts by itself when ``rst_n`` is released, and a write of bit 0 to the control register
starts it again.

1. The controller holds ``dll_start`` for 8 local cycles, sets the sideband to PRBS so that TX sends
   the forwarded clock, and releases ``dll_start`` 16 cycles later.
2. It waits for ``dll_lock`` (at most 1000 cycles) and then 16 cycles more, because at slow the lock
   cell asserts about 100 ns before the loop has settled.
3. It measures N on the calibration replica with five binary scans of its 32 trim codes, each
   answer a majority of eight fresh readings of the replica's latch.
4. All 16 lanes sweep the 128 codes together. The code changes every 9 word cycles, one word is
   dropped and eight (128 bits a lane) are checked by the PRBS7 checker.
5. Each code gets the position phase x N + trim, with N from register ``0x04``. A position passes
   with no bit error and a non-zero seed, which also gives 16 to 48 ones in each 64 bits. Each lane
   takes the centre of its widest run of passing positions, and the controller checks those codes
   once more on every lane at once; a lane whose code fails takes the other code of that position.
   A lane with no passing position is flagged, keeps the reset code and drops out.
6. The sideband goes to framing. After 16 cycles each lane finds its bit slip from the marked word,
   and every lane is delayed by whole words to the latest one.
7. A verify compares 16 words of every good lane with the counter words across all 256 bits.
8. The sideband goes to data, and ``link_up`` and ``rx_valid`` rise with the first data word.

Wake from idle
~~~~~~~~~~~~~~

A write of bit 1 to the control register puts the link in idle, which raises ``dll_start`` (it also
clears ``lock``) and stops the forwarded clock. A write of bit 2 wakes it. Wake runs steps 1 and 2
above, keeps N, applies the kept codes, and then runs steps 6 to 8. In data mode the controller watches the
synchronised ``dll_lock`` and a heartbeat from the datapath. When either is lost it drops
``link_up`` and ``rx_valid``, sets status 10 and runs the same wake with the kept codes.

Times
~~~~~

The times come from the link model, with the real ``d2d_tx`` and ``d2d_rx`` in Icarus under cocotb
and the model's tables characterised from block simulations at the same corner. Each is counted to
``link_up``. Training is counted from the release of ``rst_n``, with N measured on the model's
replica (317 to 325 local cycles of it), in the logic bench's ``reset_training`` cases on the tt,
slow and fast tables. Wake is counted from the wake request, in the ``model`` and ``lane`` benches
of the CI run.

.. list-table::
   :header-rows: 1

   * - Sequence
     - tt
     - slow
     - fast
     - Limit of the specification
     - From
   * - training from reset
     - 16.77 us
     - 16.77 us
     - 16.70 us
     - 20 us
     - logic bench, model
   * - wake from idle with retained codes
     - 1.40 us
     - 1.38 us
     - 1.39 us
     - 2 us
     - model, CI

The budget in word cycles of 10 ns is below. The logic's counts come from one run of both tops on
the link model with typed-in tt tables (DLL lock after 100 ns), with the 8 cycles of the settling
wait added afterwards, before the lanes kept only line-rate work ("Wake-up and training logic",
"Time budget"); the parts were not counted again for the present logic. The measurement and the
whole training from reset are the logic bench's, on the tt, slow and fast tables.

.. list-table::
   :header-rows: 1

   * - Part
     - Planned, reset
     - Logic, reset
     - Planned, wake
     - Logic, wake
   * - idle, clock start, DLL lock and settling
     - 110
     - 58
     - 110
     - 58
   * - N measured on the replica, five scans
     - 275
     - 317 to 325
     -
     -
   * - code sweep with its latency and hand-over
     - 1152
     - 1163
     -
     -
   * - apply the kept codes
     -
     -
     -
     - 6
   * - framing, alignment, verify, first data word
     - 110
     - 75
     - 70
     - 76
   * - total, against 2000 and 200
     - 1647
     - 1666 to 1673
     - 180
     - 140

Results
-------

Each figure below names its run and what it comes from. "CI" is the ``signoff run`` of the project's
CI on a clean clone, and "sim BENCH C" is ``signoff sim signoff/pirwave.toml BENCH --corner C``.
"Extracted pair" means that the repeater pair is its extracted layout in all its places and every
other block is its schematic. "Schematic" means that every block is its schematic, with estimated
wire loads. "Model" is the link model with the tables of its own corner. Samples are fixed-seed
mismatch samples.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 13 15 15 15 10 10

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - From
     - Run
   * - PRBS7 bit errors at 1.6 Gb/s on the codes that the logic found
     - 0, every corner
     - 0 of 132 (phase 0, trim 13)
     - 0 of 132 (phase 0, trim 21)
     - 0 of 132 (phase 0, trim 23)
     - extracted pair
     - CI
   * - eye width at the SA input
     - at least 344 ps at slow
     - 567.4 ps
     - 535.5 ps
     - 587.4 ps
     - extracted pair
     - CI
   * - model eye, and its distance from the transistor eye
     - at most 20 %
     - 562.8 ps, 0.81 %
     - 529.1 ps, 1.19 %
     - 586.9 ps, 0.08 %
     - model and extracted pair
     - CI
   * - energy per bit
     - at most 12 pJ/bit at tt
     - 4.06 pJ/bit
     - 3.86 pJ/bit
     - 4.50 pJ/bit
     - extracted pair
     - CI
   * - T-to-C skew launched
     - at least 60 ps at slow
     -
     - 89.7 to 93.9 ps, 5 samples
     -
     - extracted pair
     - CI
   * - T-to-C skew after four pairs
     - at most 20 ps at slow
     -
     - 9.1 to 10.0 ps, 5 samples
     -
     - extracted pair
     - CI
   * - DLL phase step error
     - at most 8 degrees at slow
     - 0.65 degrees, nominal devices (sim dll tt)
     - 0.55 to 3.26 degrees, 5 samples
     - 0.31 degrees, nominal devices (sim dll fast)
     - schematic
     - CI at slow
   * - deskew range early / late from the reset code
     - at least 625 ps each, every corner
     - 1004 / 1594 ps
     - 1056 / 1651 ps
     - 999 / 1585 ps
     - schematic
     - CI
   * - largest deskew step over the 128 codes
     - at most 40 ps at slow
     - 31.5 ps
     - 36.0 ps
     - 32.4 ps
     - schematic
     - CI
   * - SA clock spread of a lane at trim 31 (the project's own row)
     - at most 80 ps at slow
     -
     - 16.7 to 34.3 ps, 5 samples
     -
     - schematic
     - CI
   * - logic bench cases failed, of those run
     - 0 failed, at least 4 run
     - 0 of 19
     -
     -
     - model (tt tables) and RTL
     - CI
   * - unknown outputs through and after reset
     - 0
     - 0 of 12
     -
     -
     - RTL in Icarus
     - CI

The training and wake times under "Training and wake" are rows of the specification as well.
Each corner's lane run compares 132 bits, so these runs show that the lane works on the trained
codes and say nothing of a low error rate. The DLL figures at tt and fast were simulated before the
repeater pair was drawn, which does not enter the ``dll`` bench.

Block figures
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 14 30 36 20

   * - Block
     - Figure
     - Value
     - Run
   * - segment
     - loss at 800 MHz in 50 ohm, line C with its neighbours
     - 1.99 dB, 251 fF/mm (channel model, tt)
     - ``make channel CORNER=tt``
   * - segment
     - pulse response against an FFT of S21
     - 0.90 % of the peak (channel model, tt)
     - ``make channel CORNER=tt``
   * - ``bump_esd``
     - capacitance at 0.6 V
     - 150.0 fF (schematic, tt)
     - ``make deck DECK=benches/bump_esd.sp``
   * - ``tx_lane``
     - data-dependent launch spread
     - 15.3 ps (tt), 14.5 ps (slow), 13.5 ps (fast), schematic
     - ``make deck DECK=benches/tx.sp``
   * - ``rep_pair``
     - segment plus pair, slowest edge
     - 82.2 to 84.3 ps (tt), 122.9 to 125.2 ps (slow), extracted, 5 samples
     - sim pair_skew
   * - ``rx_lane``
     - retime slack over trims 24 to 31, worst SA
     - 239 ps at trim 31 (slow), schematic
     - rx bench at slow
   * - ``rx_sa``
     - aperture, 10 to 90 %; offset sigma of 32 SAs
     - 18.5 ps (tt), 26.5 ps (slow), 14.2 ps (fast), 27.5 ps at worst over the crossings; 7.8 to
       9.3 mV over the corners and crossings, schematic
     - ``make rx_sa``, sim rx_sa slow
   * - ``dll``
     - lock from ``start``, every detector state
     - 96.0 ns (slow), 87.4 ns (fast), schematic
     - sim dll_start slow, fast
   * - ``dll_stage``
     - vctl for 625 ps
     - 0.650 V (tt), 0.804 V (slow), 0.558 V (fast), schematic
     - ``make stage``
   * - ``rx_trim``
     - span over its 31 steps
     - 713 ps (tt), 822 ps (slow), 693 ps (fast), schematic
     - deskew bench in CI

Link budget
-----------

ngspice's devices carry no noise in transient, so the link budget adds what the transistor runs
can't show. The neighbour pair's crosstalk is already in the simulated eye, because the lane bench
drives that pair as an aggressor. The budget states the random jitter and the supply ripple of
+-15 mV that it assumes, gives the margin left against the 0.55 UI (344 ps) of the specification at
each corner, and estimates the error rate from the model with a bathtub.

The budget adds every sampling-side term at its worst to the closure of the data eye that the
transistor lane measured, and random jitter at 7.03 sigma (a 1e-12 rate) from each side. Terms and
their runs are in "Link budget", section "Budget". Figures in ps:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - From
   * - data eye closure at the SA input
     - 57.6
     - 89.5
     - 37.6
     - lane bench, CI, extracted pair
   * - sampling-side terms, linear sum
     - 172.8
     - 180.8
     - 180.4
     - lane, DLL, deskew, sa_clocks and rx_sa benches (CI), model tables
   * - random jitter, sigma
     - 3.23
     - 3.29
     - 3.46
     - ``make noise``, hand runs, schematic pair
   * - eye left
     - 390.8
     - 323.3
     - 415.3
     - ``benches/budget.py`` terms, CI figures
   * - margin against 0.55 UI (344 ps)
     - +47.1
     - -20.4
     - +71.5
     - ``benches/budget.py`` terms, CI figures

The linear sum leaves less than 0.55 UI at slow. The largest sampling terms are the spread of a
lane's four SA clocks (34.3 ps, worst of five samples at slow) and the supply ripple on the clock
path (25.4, 44.1 and 16.7 ps for +-15 mV). The SA clock wander is 7.5, 12.5 and 8.2 ps. The SA aperture (18.5, 26.5 and 14.2 ps) and the sampling place against the model
(twice 3.6, 3.9 and 5.6 ps) are within the margin plan. The row of the specification that the slice
is held to is the data eye at the SA input, which is met (535.5 ps at slow), and the transistor lane
with the ripple on every supply carried 132 bits at tt without error, with an eye of 554.1 ps against
567.4 ps without it (hand runs, schematic pair, before the shield). From the model's bathtub the
error rate at the trained code is estimated below 1e-400 at every corner. That estimate assumes
Gaussian jitter of 3.2 to 3.5 ps rms and nothing beyond it, and only says that the tail does not
reach the walls. No run proves a low error rate.

Energy per bit
--------------

The lane bench gives each part of the lane its own supply and divides the energy that each draws
over whole 200 MHz cycles of the checked stretch by the bits sent in them, with PRBS7 on the lane
and PRBS9 on its neighbours. The forwarded clock, its
repeaters, the clock buffer and the DLL are shared over the 16 lanes of a slice. Figures come from
the extracted pair in CI.

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Part
     - Counted
     - tt (pJ/bit)
   * - TX
     - the lane's ``tx_lane`` (latches, selectors, multiplexers and drivers)
     - 0.68
   * - TX phase clocks
     - the lane's share of the buffers that drive ``ph0..ph3`` and ``clk200``
     - 0.10
   * - repeaters
     - the lane's four repeater pairs and the lines they drive
     - 1.79
   * - RX
     - the lane's ``rx_lane`` (spine buffers, phase selects, trims, SAs, retime, capture and divider)
     - 1.26
   * - clock share
     - the clock lane's TX and repeaters, ``rx_clkbuf`` and the DLL, divided by 16
     - 0.24
   * - total
     - the five parts above
     - 4.06

The SAs' tail boost costs about 0.12 pJ/bit of the RX part (1.14 pJ/bit with the earlier SA). The
total is 3.86 pJ/bit at slow and 4.50 pJ/bit at fast (extracted pair, CI), against the
specification's 12 pJ/bit at tt.

Area
----

The surfing repeater pair is the one drawn block of the slice. It measures 12.04 by 22.00 um, which
is 264.88 um2, with 36.95 fF of extracted wiring capacitance, and it passes the kit's DRC with zero
errors and matches its schematic in LVS (``signoff run signoff/rep_pair.toml``, extracted layout). A
slice holds 68 pairs (four on each of its 17 lanes), 18,012 um2 of drawn pairs. Every other analog
block is a schematic, so no other analog area is given. The area of the two logic tops is under
"Logic implementation".

Logic implementation
--------------------

``d2d_tx`` and ``d2d_rx`` go through the kit's stock OpenROAD flow by one script, which routes both
tops and times them at the slow and fast corners with a 5 % derate. The rows of the specification
ask for no routing violation and no negative setup or hold slack.

The flow script is ``flow/run.py`` (``make flow``), with the clocks, crossings and port delays in
``flow/d2d_tx.sdc`` and ``flow/d2d_rx.sdc`` ("Logic implementation flow"). The kit's Liberty at
1.08 V and 125 C stands for the slow corner and at 1.32 V and -40 C for the fast one. Figures from
the clean-clone CI run on an idle machine, routed layout extracted again by the flow bench with every
net checked whole, final timing one corner at a time. The cells at the
floorplan are those left once the flow has removed the synthesis buffers.

.. list-table::
   :header-rows: 1

   * - Top
     - Cells at the floorplan
     - Cells, routed
     - Cell area (um2)
     - Route violations
     - Setup slack slow / fast (ns)
     - Hold slack slow / fast (ns)
   * - ``d2d_tx``
     - 1,876
     - 2,846
     - 61,632
     - 0
     - 1.806 / 2.833
     - 0.227 / 0.066
   * - ``d2d_rx``
     - 18,499
     - 23,491
     - 458,566
     - 0
     - 0.317 / 2.042
     - 0.199 / 0.050

``d2d_rx`` sits in a core of 900 by 900 um. Its lanes keep only line-rate work, and the centring
runs in the controller one lane after another ("Wake-up and training logic"). It is still above
the 15,000 cells planned at the floorplan (18,499, open; the measurement of N added 1,175), with the run tracker (232 cells a lane) and the
marker count (153) its largest parts. At the 2.0 Gb/s clocks (250 and 125 MHz), which no row reads
yet, ``d2d_tx`` keeps 0.806 ns of setup slack at slow and ``d2d_rx`` misses by 1.320 ns at slow
("Logic implementation flow").

Stretch rate of 2.0 Gb/s
------------------------

The stretch row asks for error-free data at 2.0 Gb/s (UI 500 ps) at tt with a 125 MHz word clock,
on the same lane and training logic. It is printed with the results and gates nothing.

The lane bench runs at 2.0 Gb/s with the option ``--rate 2.0`` (bench ``lane_stretch``). The blocks are
characterised at that rate (the DLL stage at 500 ps, the trim, the route and the SA), the training
logic runs on the model with a 250 MHz TX clock and a 125 MHz word clock, and the transistor lane
carries PRBS7 on the codes that it finds. No block was resized for it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value at tt
     - From
   * - bit errors
     - 0 of 132
     - extracted pair
   * - eye width at the SA input
     - 442.9 ps (0.89 UI), model 435.4 ps
     - extracted pair, model
   * - codes
     - phase 0, trim 4
     - logic on the model
   * - training from reset, wake
     - 11.05 us, 1.29 us
     - model
   * - energy
     - 3.95 pJ/bit
     - extracted pair
   * - DLL stage vctl, lock
     - 0.717 V, 90.1 ns
     - schematic
   * - trim span
     - 595 ps (1.2 UI)
     - schematic

The figures come from the ``lane_stretch`` bench of the clean-clone CI run (1495 CPU-s, idle
machine), the DLL and trim figures from the model tables that it characterised. The trained
code's SA clock edges sit +2.9 ps from the model's, with 212.4 and 206.7 ps of early and late margin.

CPU time
--------

Each figure is the CPU time that the bench prints: ngspice's own user and system time (read from the
run's resource usage), with Icarus and Python for the logic and OpenROAD for the flow. All come from
one ``.ci/run`` on a clean clone with an empty HOME and nothing else running on the machine. The
budgets are the architecture's, for one run each.

.. list-table::
   :header-rows: 1
   :widths: 40 14 30 16

   * - Bench
     - Corner
     - CPU time
     - Budget
   * - lane (characterisation, the logic on the model, DLL start, whole lane)
     - tt, slow, fast
     - 1890, 1554, 2180 s (whole lane 1299, 964, 1553 s)
     - 1,600 s
   * - lane_stretch (2.0 Gb/s)
     - tt
     - 1694 s
     - 1,300 s
   * - model (characterisation and the logic on the model)
     - tt, slow, fast
     - 519, 542, 569 s
     - 400 s
   * - dll, one sample
     - slow
     - 176 to 269 s
     - 250 s
   * - deskew, all 128 codes in one transient
     - tt, slow, fast
     - 461, 371, 608 s
     - 450 s
   * - sa_clocks, one sample
     - slow
     - 52 to 57 s
     - 40 s
   * - rx_sa, aperture, trips and junction current
     - slow
     - 79 s
     - 60 s
   * - skew, one sample
     - slow
     - 37 to 45 s
     - 40 s
   * - pair_skew (the pair's own configuration), one sample
     - slow
     - 38 to 45 s
     - 40 s
   * - logic, 25 cases
     - once
     - 321 s
     - 200 s
   * - flow, both tops on 8 threads
     - once
     - 6,462 s (``d2d_rx`` 6,045, ``d2d_tx`` 417)
     - 4,200 s
   * - faults (model at three corners, skew, logic)
     - once
     - 1,483, 202, 271 s
     - 1,500 s
   * - ncal, one run
     - tt, slow, fast; slow, 5 samples
     - 80 to 110 s
     - none yet
   * - dll_start (not in CI, no row uses it)
     - slow, fast
     - 410, 448 s (sim dll_start, before the pair was drawn)
     - 700 s

Four planted faults rerun their checks in CI and each is caught: the swapped charge pump on the
model bench at every corner, the surfing inverters at half width on the skew bench's five samples,
the sweep credit one word late on the logic cases and the open landing via on the pair's LVS. The
bench runs came to 21,634 CPU-s (21,435 for the slice and 199 for the pair) against 16,000, and the
whole CI took 3,145 s of wall time on 8 cores against the 35 minutes wanted. The slice's sign-off
failed on one error there, the calibration replica's fifth mismatch sample, which is an open item. The lane bench at fast
and the pump fault's model runs after the rows set the wall time, and the flow's 8 threads ran beside
the lane decks.

What is not verified
--------------------

The items below are open, with the best figure that was run.

- **Crossed corners.** Each leaf block's shortest bench, the DLL and the deskew were also run by hand
  at four crossings ("Crossed corners"), which are slow_cold (ss with worst-case passives, 1.14 V, -40 C), fast_hot_low (ff
  with best-case passives, 1.14 V, 125 C), slow_bcs (ss with best-case passives, 1.14 V, 125 C) and
  fast_wcs (ff with worst-case passives, 1.26 V, -40 C). The SA clock paths were not run there, and
  the lane bench gave no bits there (``make lane-crossed``, before the ``rx_clkbuf`` change below):
  the model's route decks find no operating point at slow_cold, and at fast_hot_low the bench stopped
  at its check of the DLL's settling. Two results miss. The deskew at fast_hot_low reaches only 301 ps early and 274 ps
  late with a 55.3 ps step, because the trim spans 575 ps there. The duty cycle of ``rx_clkbuf``,
  44.6 % at slow_cold before its tails were widened, is 49.58 to 50.40 % at all seven corners
  (``benches/clkbuf_duty.py``, schematic). The ``dll_start`` bench finds no operating point at
  slow_cold, so it has no lock figure there (with a 1 Tohm shunt on every node, added only to find
  the cause, the loop locked in 138.5 ns).
- **SA boost.** ``rx_sa`` meets its aperture by taking the tail's source to about -0.3 V while it
  decides. A pair device then sees up to 1.38 V from gate to source, inside the 1.6 V checks of the
  kit's model card, but the kit's lifetime rating was not read. The diffusions on that node are
  forward biased by 0.26 to 0.33 V over the seven corners. Their junctions carry at most 2.36 nA at
  peak and 26.5 pA on average over a clock period at slow, 0.44 nA and 3.0 pA at fast_hot_low and
  femtoamperes at the cold corners (the model card's junction currents, rx_sa bench, trips part,
  schematic). That is small beside the SA's switching current, but a drawn SA still wants a guard
  ring round those diffusions, to keep the injected carriers from its neighbours, and the boost's kick on the
  inputs turns into an offset if inp and inn see unequal source impedances (90 ps of aperture at
  slow with one input held stiff, rx_sa bench by hand).
- **Segment delay at slow.** A segment plus the drawn pair takes 122.9 to 125.2 ps on its slowest edge
  at slow against the 120 ps budget (pair_skew on the extracted layout, 5 samples), and 122.6 ps at
  slow_cold on the schematic. The skew and eye rows are met with it.
- **Trim span at fast.** ``rx_trim`` spans 693 ps at fast (685 to 702 ps over the four phases)
  against its 700 to 900 ps budget. The deskew rows are met there.
- **Trim bias.** ``vbias`` ripples by 14.8 to 20.6 mV peak to peak with 64 trims on each
  ``dll_bias`` replica, and it sits 105 mV below ``vctl`` at slow (17 mV at tt), so the trim does not
  track the DLL stage as a replica should (deskew bench, schematic).
- **SA clock spread and ripple.** A lane's four SA clock paths differ by up to 34.3 ps at trim 31 at
  slow (five samples), against the 20 ps that the margin plan asks, and the SA clock path moves
  1.47 ps/mV with the supply at slow (44 ps for 2 x 15 mV, 20 ps asked).
- **Logic size and rate.** Both tops route clean and meet setup and hold at slow and fast, but
  ``d2d_rx`` keeps 18,499 cells at the floorplan against the 15,000 planned, and it misses setup by
  1.320 ns at slow at the 2.0 Gb/s clocks, which no row reads yet.
- **Random jitter on the extracted pair.** The ``.noise`` runs use the schematic repeater pair, and the
  route's own supply sensitivity was not measured.
- **DLL and deskew on the schematic.** Only the repeater pair is drawn and extracted. The DLL, the
  deskew, the SA clock paths and every other block are schematics with estimated wire loads, so
  their figures carry no extracted wiring.
- **Error rate on transistors.** Each lane run compares 132 bits, and ngspice adds no device noise
  in transient. No low error rate is shown on transistors, and any error rate given is an estimate
  from the model with the jitter and supply noise that it assumes.
- **Model inputs.** The model eye compared with the transistors uses no random jitter, no supply
  noise and no per-SA trim offset. The crossed-corner runs find the SA setup and hold that the model
  takes from the SA deck not valid at the slow corners, where the aperture is wider.
- **Logic.** The logic bench runs its 25 cases with one seed, five of them on the slow tables and
  one on the fast, and all passed in the CI run on an idle machine (model and RTL). The model's
  replica takes a latch offset of 25 ps, at the low end of the 11 to 54 ps that the schematic replica
  gives over the corners. The clock-domain crossings are exercised at one ``clk_local`` period and
  offset, not proven. Whether the 160 ns wait after lock covers the DLL's settling at slow_cold was
  not checked.
- **Bench cost.** Most benches cost more CPU time than the architecture's budgets in the CI run on
  an idle machine (CPU time, above), the flow (5,548 s against 4,200) and the lane at fast (1,988 s
  against 1,600) most, and CI took 46 minutes against 35.
