Link budget
===========

Each sense amplifier samples its bit once a UI (625 ps). The budget below follows one sampling
instant at the SA input and lists everything that moves a data edge toward it or moves it toward a
data edge. Deterministic terms are bounded and add linearly. Random jitter is Gaussian, its sources
add root-sum-square, and it takes 7.03 sigma (the Q of a 1e-12 error rate) from each side of the eye,
so it closes the eye by 14.06 sigma. What is left of the UI is compared with the specification's eye
of 0.55 UI (344 ps).

The data eye at the SA input already holds the TX launch spread, ISI, the crosstalk from the aggressor
pair and the T/C skew, because it is measured on v(T) - v(C). We take it from the transistor lane with
the extracted pair and count those four terms through it only. The T/C skew at the fourth segment
output (9.1 to 10.0 ps at slow, skew bench, five samples) is therefore not a row of its own.

Budget
------

Closure of the UI, in ps. "CI" is the last clean-clone sign-off run, whose lane benches carry the
drawn repeater pair extracted and the shielded clock and carried 132 bits at each corner with no
error. The sampling place is the trained code's SA clock edges against the model's for the same
code, as the lane bench measures them (``position_error_ps``), and an offset p from where the model
centres the window costs 2p of the eye left. The supply term uses ``trim_supply_ps_per_mv`` from the
tables of ``make budget`` (run on the same cells), and the rows are those of ``terms_for`` in
``benches/budget.py`` with its figures as committed.

.. list-table::
   :header-rows: 1

   * - Term
     - tt
     - slow
     - fast
     - Source
   * - Data eye closure at the SA input (launch spread, ISI, aggressor crosstalk, T/C skew)
     - 57.5
     - 89.5
     - 37.6
     - lane bench, CI, extracted pair (eye 567.5 / 535.5 / 587.4 ps)
   * - Sampling clock wander against the data (peak to peak, worst SA)
     - 7.5
     - 12.5
     - 8.2
     - lane bench, CI, extracted pair
   * - Sampling place, lane against model (twice the position error)
     - 7.2
     - 7.8
     - 11.2
     - lane bench, CI, extracted pair (+3.6 / +3.9 / +5.6 ps)
   * - DLL phase error (3.26 degrees)
     - 22.6
     - 22.6
     - 22.6
     - dll bench at slow, 5 mismatch samples, CI, schematic
   * - Trim quantisation (half the largest step)
     - 15.8
     - 18.0
     - 16.2
     - deskew bench, CI, schematic
   * - Trim mismatch (spread of a lane's four SA clocks)
     - 34.3
     - 34.3
     - 34.3
     - sa_clocks bench at slow, 5 mismatch samples, CI, schematic
   * - SA aperture
     - 18.5
     - 26.5
     - 14.2
     - rx_sa bench, CI at slow and hand runs, schematic
   * - Supply ripple on the clock path (2 x 15 mV x sensitivity)
     - 25.4
     - 44.1
     - 16.7
     - model tables of ``make budget``, trim deck, schematic
   * - **Deterministic, linear sum**
     - **188.7**
     - **255.3**
     - **161.0**
     -
   * - Random jitter, sigma (two routes and the clock path, RSS)
     - 3.23
     - 3.29
     - 3.46
     - noise bench, hand runs, schematic pair
   * - **Random, 2 x 7.03 sigma**
     - **45.4**
     - **46.3**
     - **48.7**
     -
   * - **Total closure**
     - **234.2**
     - **301.7**
     - **209.7**
     -
   * - Eye left
     - 390.8
     - 323.3
     - 415.3
     -
   * - **Margin against 0.55 UI (344 ps)**
     - **+47.1**
     - **-20.4**
     - **+71.5**
     -

With every term at its worst and added linearly, the eye left is above 0.55 UI at tt and fast and
20.4 ps short at slow. The two terms that miss their targets in the architecture's margin plan are
the trim mismatch (34.3 ps against 20) and the ripple on the clock path (44.1 ps against 20); met
together they would give +18.0 ps at slow. The other sampling terms meet theirs: the clock wander
(7.5, 12.5 and 8.2 ps against 20, now settled at every corner), the sampling place (7.8 ps at slow
against 20) and the aperture (26.5 ps against 30). The trim mismatch and the DLL phase error are the
worst of five samples at slow (the DLL's from the ``dll`` bench with the slice's loads and the
calibration replica's, 3.26 degrees), used at every corner because those benches run at slow only,
and the random jitter integrates flicker noise from 1 kHz with no credit for the DLL's loop. The
specification's eye row is the data eye at the SA input, which is met (535.5 ps at slow in CI).

The budget was not computed at the crossed corners, because the lane has not run there, so no
data eye, wander or sampling place of its own exists for them.

``make budget`` was run by hand on the committed cells with the CI run's lane, DLL and spread
figures (run ``integrate/budget``, 1,160 CPU-s), and the table above is its output.

The supply term uses the model's ``trim_supply_ps_per_mv`` (0.845, 1.470 and 0.557 ps/mV), which
covers the phase select, trim and SA clock buffer. The route's own supply sensitivity was not
measured and is left out. The forwarded clock crosses the same kind of route, so a slow change of
supply moves data and clock alike, but the ripple steps every 250 ps, which is not slow against the
route's 314 ps (model tables at tt).

Random jitter
-------------

``benches/noise.py`` (``make noise CORNER=c``) runs ngspice ``.noise`` on two chains at the corner, with
the sparse solver rather than KLU, which breaks ``.noise``:

* the route: ``tx_driver`` and bump, four segments each ending in a ``rep_pair``, bump and the SA's
  60 fF, with the aggressor lines held by 300 ohm at each end,
* the SA clock path: ``rx_clkbuf``, the DLL's reference buffer, one ``dll_stage`` with the loads of a
  tap, the spine driver and 340 fF of spine, a lane's spine buffer, ``rx_phsel``, ``rx_trim`` at code 16
  and the SA clock buffer into an ``rx_sa``. The stage's vctl is the one that sets 625 ps a stage at the
  corner (stage characterisation of the same run).

A noise analysis linearises the circuit at its operating point, so each cell in turn has its inputs
held at its switching point: a B source sets the input from the cell's own output with a gain of
about 110, through 1 MH and onto 1 F, so the output sits within 1 mV of vdd/2 in the operating point
and the input is still and noiseless in the analysis. Every switching node inside the held cell is
then analysed in turn. Only the devices that drive the node count there (with the starved and stacked
devices under them, and the segment's resistors for a node at a segment's far end), because the noise of
an earlier stage would otherwise return amplified by the later stages' DC gain, which no real edge
applies. Each node's output noise is integrated from 1 kHz to 100 GHz, and its slope is read from a
transient of the same chain at the node's own operating-point voltage, on the slower of the rising and
falling edges. The node's jitter is sigma_t = sigma_v / slope, and the nodes of a chain add
root-sum-square. The DLL stage counts four times, for the P3 tap, four stages down the line.

.. list-table:: Random jitter, rms, from ``make noise`` (schematic cells, the pair's schematic)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - ``rj_route_fs``
     - 121
     - 206
     - 72
   * - ``rj_clock_path_fs`` (P3 tap)
     - 3225
     - 3282
     - 3462
   * - ``rj_dll_stage_fs`` (one stage)
     - 1525
     - 1495
     - 1653
   * - ``cpu_s``
     - 101
     - 83
     - 82

The sampling clock's jitter relative to the data is the RSS of the data route, the clock lane's route
(an equal copy) and the clock path, sqrt(2 x 0.121^2 + 3.225^2) = 3.23 ps at tt. The clock path
dominates, and within it the current-starved nodes, whose edges are slow. The largest nodes at tt:

.. list-table:: Nodes at tt (``clock_nodes.txt`` and ``route_nodes.txt`` in the run folder)
   :header-rows: 1

   * - Cell, node
     - sigma_v (mV)
     - Slope (V/ns)
     - sigma_t (fs)
   * - ``dll_stage``, a
     - 1.72
     - 1.47
     - 1174
   * - ``dll_stage``, c
     - 1.47
     - 1.59
     - 924
   * - ``rx_trim``, e
     - 1.22
     - 2.00
     - 607
   * - ``rx_trim``, g
     - 1.39
     - 2.59
     - 536
   * - ``rx_clkbuf``, o
     - 3.56
     - 16.0
     - 222
   * - ``tx_driver`` into segment 1, far end
     - 0.56
     - 6.22
     - 91
   * - ``rep_pair`` 1 into segment 2, far end
     - 0.21
     - 10.6
     - 20

Flicker noise is most of it: at the DLL stage's node a it gives about 1.36 mV rms of the 1.72 mV. The
route node is T alone, single-ended, which is conservative by up to sqrt(2) against the differential
crossing that the SA sees. The bias nodes vctl and vbias are held by noiseless sources, so the pump,
loop filter and ``dll_bias`` add nothing here. These runs use the pair's schematic (``cells/rep_pair.sp``),
not its extraction, because the noise bench is a hand run outside sign-off.

Supply ripple
-------------

The stated ripple is +-15 mV, uniform, on each supply, with a new seeded value every 250 ps
(``pirwave/ripple.py``). The model turns it into a shift of the sampling clock of 15 mV times
``trim_supply_ps_per_mv`` each way, so the model eye loses twice that.

.. list-table:: Model eye at the SA input, ``make budget``, in ps
   :header-rows: 1

   * - Corner
     - Without ripple
     - With ripple
     - With ripple and the random jitter
     - 1e-12 opening of the bathtub
   * - tt
     - 562.6
     - 536.8
     - 491.3
     - 495.3
   * - slow
     - 529.3
     - 485.2
     - 438.8
     - 443.1
   * - fast
     - 587.4
     - 570.4
     - 521.7
     - 525.4

A ``LaneModel`` run at the trained code carried 7996 bits of PRBS7 at each corner with no error,
without ripple, with ``supply_noise_mv`` = 15 and with the random jitter added as well. The model's
eye agrees with the transistor lane's (562.8 / 529.1 / 586.9 ps in CI against 567.4 / 535.5 / 587.4).

The transistor lane carries the same ripple at tt in ``make lane-ripple`` (``benches/lane.py
--ripple``): every one of the deck's eleven supply nets (TX, repeaters, RX, TX phases, clock lane TX
and repeaters, clock buffer, DLL, bench drivers, aggressor, spines) gets its own seeded source
(seeds 7151 to 7161), on the full pass only. Both runs below are hand runs with the schematic
repeater pair, on the codes that the logic found (phase 0, trim 12), over 132 bits:

.. list-table::
   :header-rows: 1

   * - Figure
     - With ripple
     - Without ripple
   * - bit errors
     - 0 of 132
     - 0 of 132
   * - eye width at the SA input
     - 554.1 ps
     - 567.4 ps
   * - spacing of the SA clocks, smallest to largest
     - 574.5 to 688.6 ps
     - 591.2 to 663.0 ps
   * - vctl span over the run
     - 6.45 mV
     - 5.52 mV
   * - CPU time
     - 1939 s
     - 1419 s

The runs were ``PIRWAVE_CORNER=tt python3 benches/lane.py --ripple`` and ``benches/lane.py --codes 0,12``.
The data eye loses 13.3 ps to the ripple, a little under the 26.7 ps that the model takes for the
clock path at tt, while the range of the SA clocks' spacing grows from 72 to 114 ps. The 132 bits
prove no low error rate.

Bathtub and error-rate estimate
-------------------------------

The bathtub takes the model's edge arrivals at the SA input (1016 bits of PRBS7, PRBS9 on the aggressor),
folds them at the UI about their mean and widens each edge by half its band at +-50 mV and by the
ripple's shift. Every edge then carries Gaussian jitter of the sigma above, and an edge occurs on half
of the bits. The rate at an offset is the chance that an opening edge arrives after it or a closing
edge before it.

.. figure:: plots/bathtub.png

   Error rate against the sampling offset from the mean data edge, from the link model on this run's
   schematic tables (``make budget``), with the grey lines at the centres of the four SA windows of the
   trained code.

The estimate at the trained sampling point takes each SA's setup-to-hold window from the model,
moves it toward either wall by the sampling-clock terms the model leaves out (half the clock lane's
term, the DLL phase error and the trim mismatch: 87.0, 90.2 and 82.6 ps), and keeps the worst SA. It
comes to 1e-405 at tt, 1e-293 at slow and 1e-685 at fast. These are estimates that assume Gaussian
jitter of 3.2 to 3.5 ps rms with nothing beyond it, the ripple as a bounded shift, and no other noise.
They only say that the Gaussian tail does not reach the walls. Our transistor lane carried 132 bits a
corner, which proves no low error rate. The plot and these estimates were made with the DLL term
of 3.19 degrees, before the ``dll`` bench took the slice's loads (3.27 degrees, 0.6 ps more on each
wall), and have not been made again.

The trained codes on the model are phase 0 with trim 11, 17 and 23 at tt, slow and fast. They came
from a Python copy of the window rule when these figures were made; ``make budget`` now takes each
corner's code from a run of the logic on that corner's tables, and it has not been run again since.

Channel network
---------------

The channel bench keeps the 1 mm segment's 8-port S-parameters at 50 ohm as a Touchstone file and
takes its loss, crosstalk and pulse check from it (see the Channel segment and microbump document,
section Results). At tt \|S21\| is -1.99 dB at 800 MHz, the line C is 251 fF/mm, the crosstalk from the
adjacent AC line is -38.4 dB near end and -42.0 dB far end, and a 625 ps pulse through the network's S21
(inverse FFT on the 25 MHz grid) agrees with the transient through the ladder within 0.90 % of its peak.

Training trace
--------------

.. figure:: plots/training_trace.png

   Pass or fail of lane 0 at each code of the last training sweep, in the order the sweep checks them,
   and of each position, as ``d2d_rx`` credited them in the logic's own run on the link model with the
   typical tables of ``tests/cases/model_tables_tt.json`` (``python3 benches/budget.py --trace-only
   --tables tests/cases/model_tables_tt.json``), with the code the logic chose marked.

The failing codes form four groups, one at the data edge of each of the four UIs that the sweep
covers. The chosen code is the centre of the widest run of passing positions. The RTL keeps a
verdict for each code, not a count of its errors, so the trace shows pass or fail only.

Repeating the runs
------------------

.. code-block:: sh

   make noise CORNER=tt        # and slow, fast; 80 to 100 CPU-s each
   make budget                 # three model characterisations and the logic on each, writes the two plots
   python3 benches/budget.py --trace-only --tables tests/cases/model_tables_tt.json   # the trace alone
   PIRWAVE_CORNER=tt python3 benches/channel.py --folder build/work/budget/channel

The figures on this page come from those commands with ``--folder build/work/budget/noise_CORNER`` for
the noise runs and the default folder ``build/work/budget/make`` for the budget.
