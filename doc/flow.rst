Logic implementation flow
=========================

Both logic tops, ``d2d_tx`` and ``d2d_rx``, go from ``rtl/*.sv`` to a routed layout in the kit's
stock OpenROAD-flow-scripts (platform ``ihp-sg13g2``), side by side, by ``flow/run.py``. The same
script then times each routed top again at the slow and the fast corner, one corner per session,
and prints the figures that the specification's rows judge. It runs as ``make flow``, and in the
sign-off it is the command bench ``flow`` (``python3 flow/run.py``, no corners).

What the script runs
--------------------

For each top the script calls the flow's own ``make finish`` with ``DESIGN_CONFIG`` set to
``flow/d2d_tx.mk`` or ``flow/d2d_rx.mk``, both at once, ``d2d_rx`` with 7 threads and ``d2d_tx``
with 1. Signoff takes the benches in the order of the rows that read them, and the flow's rows come
last in the locked limits, so the bench starts once the lane, model and logic runs have started,
about half an hour into CI, and by then the lane benches are ending. On 4 threads it would take
about 50 minutes and bring CI near its limit of two hours. Both include ``flow/common.mk``, which holds every setting
that differs from the platform's. The flow's work folder lies in the run folder (``$SIGNOFF_DIR``
under sign-off, ``build/work/flow`` otherwise) and is emptied before each run, so nothing is reused.

The RTL is read by the flow's own slang front end (``SYNTH_HDL_FRONTEND = slang``), which hands all
of ``rtl/*.sv`` to Yosys's built-in ``read_slang`` with the top's name. These are the files that the
logic bench simulates. Synthesis is flat.

The word alignment of ``d2d_rx`` takes the latest and earliest arrival over the lanes as a tree of
pairs, because a chain over the sixteen lanes missed the word clock at the slow corner by several
nanoseconds. The centre of each lane's window is found in the controller, one lane a local cycle,
so it is no timing path of the word clock.

The flow repairs both corners at once (``CORNERS = slow fast``). Timing repair after clock tree
synthesis is moved out of the flow's CTS step (``SKIP_CTS_REPAIR_TIMING = 1``) into
``flow/post_cts.tcl``, which reads the SDC again with the tree marked as built before it calls the
flow's repair. Only then are the clocks propagated and the ports placed on the tree (see Clocks and
ports below). Setup and hold are repaired with a margin of 50 ps.

After the flow, each routed top is extracted again in a session of our own and its SPEF is checked
net by net (see Extraction below). ``flow/final_sta.tcl`` then opens ``6_final.odb`` in OpenROAD
with one corner's Liberty alone, reads that SPEF and the SDC with the tree built, and reports the
worst setup and hold slack. One corner per session is needed because a session with both corners
mixes their clock latencies. The four sessions of a top (slow and fast at both rates) run side by
side, each on one thread, and a failed session lets the other three finish before the bench stops.
Each session also fails the bench when ``check_setup`` finds an unconstrained endpoint or an
unclocked register, or when a driver with a net has no parasitics. ``flow/report.py`` reads those
figures and the detailed router's metrics (``5_2_route.json``), and the bench stops with a non-zero
exit when any stage, report or figure is missing.

The slice also runs at 2.0 Gb/s, with ``clk_tx``, ``clk_tw``, ``clk_dp`` and ``clk_dw`` 1.25 times
faster and ``clk_local`` unchanged. The flow builds both tops at 1.6 Gb/s only, and synthesis is
given that rate's period (``ABC_CLOCK_PERIOD_IN_PS`` in each top's ``.mk``). ``flow/run.py`` then
times each routed top a second time at both corners, with ``PIRWAVE_RATE=2.0`` set for those
sessions alone, and prints the results with a ``_2g0`` tag (``setup_slack_2g0_ns``,
``d2d_rx_setup_slow_2g0_ns`` and so on). No row reads them yet, but a missing or unreadable figure
fails the bench. Every session prints its clock periods, and the script checks them against the
rate it asked for.

The settings that depart from the platform's defaults are these.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``CORE_UTILIZATION``, ``CORE_ASPECT_RATIO`` (``d2d_tx``)
     - 40 %, 1
     - a square core with room for the hold buffers and the port pins
   * - ``DIE_AREA``, ``CORE_AREA`` (``d2d_rx``)
     - core 900 by 900 um
     - about 45 % once the synthesis buffers are out, whose number moves with every change of the RTL
   * - ``PLACE_DENSITY``
     - 0.60
     -
   * - ``GPL_TIMING_DRIVEN``
     - 0
     - to save CPU time, because the paths are repaired after the tree
   * - ``REMOVE_ABC_BUFFERS``
     - 1
     - synthesis leaves about 3,000 small buffers in ``d2d_rx``, and removing them at once is
       much quicker than the floorplan's repair
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on clock nets too
   * - ``MAKE_TRACKS``
     - ``flow/make_tracks.tcl``
     - tracks at 0.48 um across and 0.42 um up on Metal1 to Metal5, the cells' own grid
   * - ``FASTROUTE_TCL``
     - ``flow/fastroute.tcl``
     - layer adjustment 0.6 on Metal2, 0.3 on Metal3 and 0.1 on Metal4 and Metal5
       (``PIRWAVE_LAYER_ADJUSTMENT`` in ``flow/common.mk``), so that the detailed router finds room
       on Metal2 beside the cells' pins
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - no decap cells
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN``
     - 0.05 ns
     -

Liberty
-------

The kit has no Liberty at the slice's own supply corners (1.14 V and 1.26 V), so the flow and the
final timing use the kit's nearest corners outside them (the flow platform's copies of the kit's
files). Both are harder than the slice's corners in their own direction.

.. list-table::
   :header-rows: 1

   * - Corner
     - File
     - Supply
     - Temperature
   * - slow
     - ``sg13g2_stdcell_slow_1p08V_125C.lib``
     - 1.08 V
     - 125 C
   * - fast
     - ``sg13g2_stdcell_fast_1p32V_m40C.lib``
     - 1.32 V
     - -40 C

The wires take one extraction (OpenRCX with the platform's rules, see Extraction) at both corners.

Extraction
----------

The final timing does not read the flow's ``6_final.spef``. ``flow/extract.tcl`` extracts each
routed top again from ``6_final.odb``, with the platform's rules (``rcx_patterns.rules``) and the
same process corner as the flow's final report, and writes ``d2d_tx_final.spef`` or
``d2d_rx_final.spef`` into the run folder. Every session of that top reads this file.

OpenRCX orders the route of every net into a tree from its driver before it extracts. Where several
route pieces start or end at one point, this ordering can cut a route that the router left whole.
The SPEF then ends the driver's tree in a dangling node and gives the loads beyond it a tree with no
driver, so the timing finds their pins without parasitics. We therefore extract twice in one
session. After the first extraction every net is marked as unordered, the second extraction orders
the routes that the first one wrote, and only the second is written. No setting of
``extract_parasitics`` avoids the cut (``-no_merge_via_res`` and ``-max_res 0`` were tried), and
reading the written DEF into a fresh database cuts the same net.

An example is ``net2433`` of ``d2d_rx`` once the receive logic's N reset value went to 27. Its route
comes down Metal2 at x = 768.0 um from a Via1 at y = 175.585 um to y = 164.64 um. On that point
another Metal2 run ends, a Metal2 stub starts, and a Metal2 patch, a Via1 onto a load pin and a
Via2 up to Metal3 sit as well. The flow's SPEF ended the driver's tree (``fanout2434``) there in a
dangling node and gave the four loads beyond it (``_22435_``, ``_22436_``, ``_22507_``,
``_22508_``) a tree of their own. The second extraction joins them at that node. Every other net
of that run came out of our extraction with exactly the resistors, ground capacitors and coupling
capacitors of the flow's own SPEF, and only the numbering of the internal nodes changed.
``tests/cases/flow_split_route.def`` holds the same junction typed small (four cells and one net),
and ``tests/test_flow_extract.py`` shows that the flow's single extraction cuts it and ours does
not.

``flow/spef.py`` then reads the SPEF that the timing will read and checks every ``*D_NET``. The
resistors of a net must join all of its ``*CONN`` pins and internal nodes into one piece, and a net
with two pins or more must list a driver (an output pin, or an input port). A net with a single pin
and no resistors passes. A net in two or more pieces fails the bench with its name and the pins that
have no resistor path to the driver. The check can also be run by hand (``python3 flow/spef.py FILE``), and
on the flow's own SPEF of the run above it prints this.

.. code-block:: text

   6_final.spef: 1 of 21745 nets are not whole: net2433 is in 2 pieces, _22436_:A1, _22507_:A,
   _22435_:A, _22508_:A1 without a resistor path to fanout2434:X

A SPEF that cannot be read (no header, a net without ``*END``, a resistor to a node of another net,
a reduced ``*R_NET``) fails too. The timing sessions keep their own refusal of a driver without
parasitics.

Clocks and ports
----------------

Every clock enters at its own port and is declared with ``create_clock``. The SDC files are
``flow/d2d_tx.sdc`` and ``flow/d2d_rx.sdc``, with the shared procedures in ``flow/common.tcl``.

.. list-table::
   :header-rows: 1

   * - Top
     - Clock
     - Period
     - Relation
   * - ``d2d_tx``
     - ``clk_tx``
     - 5 ns
     - gearbox clock
   * - ``d2d_tx``
     - ``clk_tw``
     - 10 ns
     - ``clk_tx`` divided by two, rising edges aligned: related, all paths timed
   * - ``d2d_rx``
     - ``clk_local``
     - 10 ns
     - always-on local clock, asynchronous to the datapath clocks
   * - ``d2d_rx``
     - ``clk_dp``
     - 5 ns
     - P0 divided by two
   * - ``d2d_rx``
     - ``clk_dw``
     - 10 ns
     - ``clk_dp`` divided by two, rising edges aligned: related, all paths timed

Every clock carries 100 ps of setup and 50 ps of hold uncertainty, and every cell and net a derate
of 0.95 early and 1.05 late (``set_timing_derate``). The derate is part of the SDC, so the flow's
repair, its reports and the final timing all see it.

In ``d2d_rx`` only levels, request and acknowledge toggles and data held still behind a toggle pass
between ``clk_local`` and the datapath clocks, each toggle and level through a two-flop
synchroniser (``d2d_sync``). These crossings are declared per direction as ``set_max_delay
-ignore_clock_latency`` with ``set_false_path -hold``, rather than as clock groups, because a
bound is what keeps the held data correct. The receiving side first uses held data two of its own
periods after the first synchroniser flop takes the toggle, so we bound each direction by one and a
half periods of the receiving clock. That leaves half a period for setup and skew.

.. list-table::
   :header-rows: 1

   * - From
     - To
     - Bound
     - What crosses
   * - ``clk_local``
     - ``clk_dw``
     - 15 ns
     - command toggle, run and allow levels, held commands, codes, N and the lane mask
   * - ``clk_local``
     - ``clk_dp``
     - 7.5 ns
     - the run level into the datapath's reset synchroniser
   * - ``clk_dw``
     - ``clk_local``
     - 15 ns
     - acknowledge, heartbeat and valid, held results

No path runs from ``clk_dp`` to ``clk_local``. The asynchronous inputs (``rst_n`` of both tops, the
sideband into ``d2d_tx`` and ``dll_lock`` into ``d2d_rx``) each land on a synchroniser or a reset
synchroniser. They get an input delay of zero on the sampling clock, a bound of 10 ns and no hold
check.

Port delays stand for what lies on the other side of each port.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Max, min (ns)
     - Stands for
   * - ``tx_bits``, ``fwd_bits``
     - ``clk_tx``
     - output 1.5, 0
     - the transistor latches' first bank closes three quarters of a period after the rising
       edge, plus 0.25 ns of setup and wire
   * - ``tx_data``
     - ``clk_tw``
     - input 3.0, 0.2
     - user registers on the word clock
   * - ``tx_mode``
     - ``clk_tw``
     - output 3.0, 0
     - user registers on the word clock
   * - ``rx_bits``
     - ``clk_dp`` falling
     - input 0.6, 0.1
     - the capture latches change all eight bits just after the falling edge
   * - ``rx_data``, ``rx_valid``
     - ``clk_dw``
     - output 3.0, 0
     - user registers on the word clock
   * - ``reg_*`` inputs
     - ``clk_local``
     - input 3.0, 0.2
     - the register host
   * - ``reg_rdata``, ``link_up``, ``busy``
     - ``clk_local``
     - output 3.0, 0
     - the register host
   * - ``phase``, ``trim``
     - ``clk_dw``
     - output 5.0, 0
     - a new code settles within half a word cycle, and the sweep drops the first word after it
   * - ``sideband``, ``dll_start``
     - ``clk_local``
     - output 5.0, 0
     - sampled asynchronously at the far end, a bound only

The transistor latches on ``tx_bits`` and ``rx_bits`` are clocked from the clock port ahead of our
tree, so those delays count from the port. Ports that face other RTL count from the mean clock
arrival at our own registers once the tree is built, because the neighbour's registers sit on the
same balanced tree. The SDC then refers those delays to the register clock pin nearest the mean
(``-reference_pin``), which holds at each corner. Every input is driven by ``sg13g2_buf_4`` and every
output carries 10 fF.

Each bound that is a share of a period follows the rate. The ``rx_bits`` delays, the bounds and
delays on ``clk_local``, the clock uncertainties and the derate stay the same.

.. list-table::
   :header-rows: 1

   * - Constraint
     - 1.6 Gb/s (ns)
     - 2.0 Gb/s (ns)
   * - ``clk_tx``, ``clk_dp`` period
     - 5.0
     - 4.0
   * - ``clk_tw``, ``clk_dw`` period
     - 10.0
     - 8.0
   * - ``tx_bits``, ``fwd_bits`` output max (a quarter period plus 0.25)
     - 1.5
     - 1.25
   * - ``tx_data``, ``tx_mode``, ``rx_data``, ``rx_valid`` max (0.3 of the word period)
     - 3.0
     - 2.4
   * - ``phase``, ``trim`` output max (half a word period)
     - 5.0
     - 4.0
   * - ``clk_local`` to ``clk_dw``, to ``clk_dp``
     - 15.0, 7.5
     - 12.0, 6.0
   * - ``clk_dw`` to ``clk_local``
     - 15.0
     - 15.0
   * - asynchronous inputs of ``d2d_tx``, of ``d2d_rx``
     - 10.0, 10.0
     - 8.0, 10.0

Results
-------

The figures below come from the ``flow`` bench of the CI run (``.ci/run`` on a clean clone), on the
routed and extracted layout. Cells and area count every standard cell of the routed top, the
clock tree and the hold buffers included, but not the fill cells; the cells at the floorplan are
those left once the synthesis buffers are removed. Area is cell area, not core area. Slack is the
final timing with one corner's Liberty, the derate and the flow's SPEF.

.. list-table::
   :header-rows: 1

   * - Top
     - Cells at the floorplan
     - Cells
     - Cell area (um2)
     - Core (um2)
     - Route violations
     - Setup slow, fast (ns)
     - Hold slow, fast (ns)
   * - ``d2d_tx``
     - 1,876
     - 2,846
     - 61,632
     - 121,688
     - 0
     - 1.806, 2.833
     - 0.227, 0.066
   * - ``d2d_rx``
     - 18,499
     - 23,491
     - 458,566
     - 810,000
     - 0
     - 0.317, 2.042
     - 0.199, 0.050

At the 2.0 Gb/s clocks the same routed tops give these slacks (no row reads them yet).

.. list-table::
   :header-rows: 1

   * - Top
     - Setup slow, fast (ns)
     - Hold slow, fast (ns)
   * - ``d2d_tx``
     - 0.806, 2.083
     - 0.227, 0.066
   * - ``d2d_rx``
     - -1.320, 1.542
     - 0.199, 0.050

These figures include the measurement of N on the calibration replica, which added 1,175 cells to
``d2d_rx`` at the floorplan. Its worst setup path at slow is the datapath reset into a lane's
history, not the new logic.

``d2d_rx`` misses setup at 2.0 Gb/s at the slow corner by 1.32 ns, on the path from a lane's
marker bookkeeping through the word alignment into another lane's ``delay`` register, with 325
failing endpoints; the rate mode must shorten that path before it can run at 2.0 Gb/s.

Runs
----

Every run of the lean receive logic, to the end of the detailed router unless said. The detailed
router's violations are given after each of its passes, and again after its own antenna repair,
which adds diodes and routes once more. CPU time is the flow's processes, user and system, as
``flow/run.py`` measures it; the hand runs shared the machine with other runs.

.. list-table::
   :header-rows: 1

   * - Run
     - What changed
     - Threads
     - Violations after each pass
     - CPU-s
     - Result
   * - first, ``d2d_rx`` by hand
     - the lean logic (first version), core 900 by 900 um
     - 3
     - 5,017, 1,163, 885, 4, 0; antennas on 12 nets: 115, 19, 13, 0
     - 9,614
     - clean, setup 0.420 / 2.116, hold 0.183 / 0.049 ns
   * - ``d2d_tx`` by hand
     - no repair after global routing (``SKIP_INCREMENTAL_REPAIR``), Metal2 at 0.3
     - 3
     - 909, 278, 161, 11, 0; antennas on 1 net: 42, 0
     - 1,303
     - clean, same slack as without the setting
   * - ``d2d_tx`` by hand
     - cells padded by one site
     - 2
     - 727, 138, 72, 1, 1, 1, 1, 1, 1
     - none
     - stopped by hand after nine passes with 1 violation left each time, so no figure
   * - ``d2d_tx`` by hand
     - Metal2 at 0.6 as in ``d2d_rx``
     - 2
     - 579, 51, 67, 0
     - 752
     - clean, kept for both tops
   * - second, both tops side by side by hand
     - a second antenna repair with a 30 % margin after global routing (dropped)
     - 4 and 2
     - ``d2d_rx``: 5,213, 1,134, 782, 0; antennas on 18 nets: 237, 20, 15, 0; ``d2d_tx``: 579, 51,
       67, 0
     - 8,824 and 758
     - clean, setup 0.337 / 2.133, hold 0.185 / 0.049 ns (``d2d_rx``, 17,478 cells at the
       floorplan)
   * - first CI run
     - both tops side by side
     - 6 and 2
     - as the second run
     - 9,820 and 807
     - clean, the same figures
   * - CI run on a clean clone
     - both tops side by side
     - 7 and 1
     - as the second run
     - 9,696 and 666
     - clean, the same figures
   * - ``d2d_rx`` alone by ``flow/run.py``
     - the receive logic's N reset value at 27 (22,050 cells)
     - 7
     - 4,968, 1,086, 892, 10, 6, 0; antennas on 4 nets: 64, 3, 1, 0
     - 4,103
     - clean, but the flow's SPEF cut ``net2433`` (see Extraction). On our extraction, setup
       0.476 / 2.098 and hold 0.181 / 0.046 ns at 1.6 Gb/s, setup -1.342 / 1.598 ns at 2.0 Gb/s
   * - CI run on a clean clone, idle machine
     - our own extraction and SPEF check, timing sessions side by side
     - 7 and 1
     - not read
     - 5,172 and 376
     - clean, the figures of the tables above
   * - ``d2d_rx`` alone by ``flow/run.py``
     - N measured on the calibration replica: five ports and the measurement block (18,499 cells at
       the floorplan, 23,491 routed, 458,566 um2)
     - 7
     - 5,393, 1,172, 955, 4, 0; antennas on 12 nets: 108, 6, 4, 0
     - 5,814 (load average 5 to 8 from other runs)
     - clean, and every net of our SPEF whole. Setup 0.317 / 2.042 and hold 0.199 / 0.050 ns at
       1.6 Gb/s, setup -1.320 / 1.542 ns at 2.0 Gb/s. The worst setup path is the datapath's
       reset into a lane's history, as before

Before the lean logic, ``d2d_rx`` had 45,186 cells and never routed clean: its detailed router left
19,439, 10,348 and 10,101 violations after the first pass in three runs (layer adjustment and
placement density changed), and each was stopped in its second pass ("Logic flow" in the design
notes).

CPU time
--------

The architecture gives this bench 4,200 CPU-s. In the clean-clone CI run on an idle machine it took
5,548 (``d2d_rx`` 5,172, ``d2d_tx`` 376), on 8 threads with the lane decks beside it for about ten
minutes, and a hand run of ``d2d_rx`` alone took 4,103. Earlier runs took 9,600 to 10,400 on loaded
machines. The detailed router is 6,590 CPU-s of ``d2d_rx`` in the second run, and its pin access costs
700 to 830 CPU-s each time it runs, which is three times for ``d2d_rx``: before global routing, at the
start of detailed routing, and again after the router's antenna repair. Global routing takes 1,085
CPU-s, of which 713 are that first pin access. The final timing at both rates takes about 120 CPU-s.
For ``d2d_rx`` our two extractions take about 9 CPU-s and the SPEF check about 2.5, measured with
other runs sharing the machine.
