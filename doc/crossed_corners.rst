Crossed corners
===============

The three sign-off corners pair slow transistors with the low supply, the hot end and worst-case
passives, and fast transistors with the high supply, the cold end and best-case passives. The
specification allows 1.14 to 1.26 V and -40 to 125 C with any process, so a block can also meet the
crossings of those pairings. A StrongARM near its threshold is slowest with slow transistors in the
cold, a driver's edges are slowest when the line is heavy and the transistors weak, and the surfing
skew depends on how the line's RC tracks the repeaters. We run the shortest bench of each leaf block
by hand at the four crossings below. They are not sign-off corners and CI does not run them.

=============  ===========  ===================================  =======  ===========
Corner         Transistors  Resistors, capacitors, HBT (diodes)  Supply   Temperature
=============  ===========  ===================================  =======  ===========
tt             tt           typ (tt)                             1.20 V   25 C
slow           ss           wcs (ss)                             1.14 V   125 C
fast           ff           bcs (ff)                             1.26 V   -40 C
slow_cold      ss           wcs (ss)                             1.14 V   -40 C
fast_hot_low   ff           bcs (ff)                             1.14 V   125 C
slow_bcs       ss           bcs (ss)                             1.14 V   125 C
fast_wcs       ff           wcs (ff)                             1.26 V   -40 C
=============  ===========  ===================================  =======  ===========

The first three are the locked corners. The diodes follow the transistors, as in signoff's own
headers. The crossed corners live in ``pirwave/spice.py`` next to the locked ones, so every hand run
takes them by name, for example ``make deck DECK=benches/dlatch.sp CORNER=slow_cold`` or
``PIRWAVE_CORNER=fast_wcs python3 benches/skew.py``.

Running them
------------

``make crossed`` runs, at each crossing, the channel bench, the bump_esd, tx, dlatch and clkdiv2
decks, the skew bench and the rx_sa bench, one after the other. ``CROSSED`` picks corners and
``CROSSED_DIR`` the folder (``build/crossed`` by default, one folder per corner and bench); the skew
bench keeps its own folder, ``build/bench/CORNER/skew``. Every figure is printed on stdout, and the
target fails if any bench fails. A full pass takes about an hour of CPU time, most of it in the
rx_sa bench.

The rx_sa bench (``benches/rx_sa.py``) is the SA on its own, clocked and loaded as in the lane. It
gives the 10 to 90 % aperture from two unequal input steps, the input that overturns the previous
decision in each direction, the offset of 32 mismatched SAs, and the SA's load and energy. The
receive lane page describes it.

The receive clocking is not part of ``make crossed``. Its benches are run by hand at each crossing,
for example ``PIRWAVE_CORNER=slow_cold python3 benches/dll.py``, and each writes its header under the
crossing's name with its models, supply and temperature. The stage characterisation is
``benches/stage_char.py``, the loaded DLL ``benches/dll.py`` (nominal devices), the start-up
``benches/dll_start.py`` and the deskew ``benches/deskew.py``. The duty cycle of ``rx_clkbuf`` comes
from ``benches/clkbuf_duty.py``, which ``make crossed`` runs and CI runs at tt, slow and fast. T and
C come from 400 MHz sources with 40 ps edges through 100 ohm, an ``sg13g2_buf_2`` and an
``sg13g2_buf_8`` each, into 150 fF, as in the DLL benches, and ``ck`` drives the DLL's reference
input (an ``sg13g2_inv_1`` into an ``sg13g2_inv_4``). The duty cycle is the high share at vdd/2 over
three periods after the first two, in 12.5 ns of transient (about 1 CPU-s).

The whole lane bench runs at the crossings with ``make lane-crossed`` (four lane runs side by side,
a log each under ``build/runs/lane_crossed``).

Results
-------

All figures come from schematic simulations in ngspice. The crossed columns were made by ``make
crossed``. After the driver change described below, the tx deck and the skew bench were run again at
every corner (``scripts/sim CORNER`` on the tx deck, ``PIRWAVE_CORNER=CORNER python3
benches/skew.py``), and the table gives those figures. The tt, slow and fast columns were made by
the same commands at the locked corners for comparison, except that the segment at tt is ``make
channel CORNER=tt``, and the skew at tt and slow comes from ``signoff sim signoff/pirwave.toml skew
--corner tt`` (the range over five mismatch samples) and ``--corner slow --samples 2`` (two). The
hand runs carry no mismatch.

The receive clocking rows (``dll_stage`` to ``rx_clkbuf`` and the deskew) were made by the hand runs
described above at every corner of the table, the locked ones included, except that the ``dll_start``
figures at slow and fast are those of the DLL document (``signoff sim signoff/pirwave.toml dll_start
--corner slow`` and ``--corner fast``) and the deskew was run at the crossings only.

.. list-table::
   :header-rows: 1

   * - Block, figure (wanted)
     - tt
     - slow
     - fast
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - segment, loss at 800 MHz in 50 ohm (about 2 dB)
     - 1.99 dB
     - 2.60 dB
     - 1.57 dB
     - 1.57 dB
     - 2.60 dB
     - 2.60 dB
     - 1.57 dB
   * - segment, line C with neighbours
     - 251 fF/mm
     - 276 fF/mm
     - 226 fF/mm
     - 276 fF/mm
     - 226 fF/mm
     - 226 fF/mm
     - 276 fF/mm
   * - bump_esd, C at 0.6 V (150 fF)
     - 150.0 fF
     - 162.6 fF
     - 137.6 fF
     - 157.7 fF
     - 143.2 fF
     - 143.2 fF
     - 157.0 fF
   * - tx_mux4 and tx_driver, launch spread at tout over 72 bits (under 20 ps)
     - 15.3 ps
     - 14.5 ps
     - 13.5 ps
     - 13.4 ps
     - 19.4 ps
     - 16.1 ps
     - 13.3 ps
   * - same, before the driver change
     - 11.4 ps
     - 23.1 ps (missed)
     - 9.2 ps
     - 26.3 ps (missed)
     - 15.8 ps
     - 24.6 ps (missed)
     - 8.2 ps
   * - tx_driver, slower 20-80 % edge of tout (under 150 ps)
     - 93.7 ps
     - 142.3 ps
     - 61.0 ps
     - 128.2 ps
     - 79.7 ps
     - 119.8 ps
     - 71.8 ps
   * - tx lane, bit errors over 72 bits
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - dlatch, clock-to-q rise / fall into the next latch (under 120 ps)
     - 61 / 67 ps
     - 93 / 100 ps
     - 42 / 47 ps
     - 88 / 96 ps
     - 55 / 60 ps
     - 85 / 91 ps
     - 46 / 52 ps
   * - clkdiv2, divides: q period and duty, clock-to-q of q rising
     - 5.000 ns, 49.7 %, 260 ps
     - 5.000 ns, 49.5 %, 368 ps
     - 5.000 ns, 49.7 %, 188 ps
     - 5.000 ns, 49.6 %, 351 ps
     - 5.000 ns, 49.6 %, 239 ps
     - 5.000 ns, 49.5 %, 360 ps
     - 5.000 ns, 49.7 %, 192 ps
   * - route, T-to-C skew launched (at least 60 ps at slow)
     - 71.9 to 75.3 ps
     - 89.3 to 89.7 ps
     - not run
     - 96.0 ps
     - 62.3 ps
     - 78.9 ps
     - 68.2 ps
   * - rep_pair, T-to-C skew after four pairs (at most 20 ps)
     - 5.2 to 6.6 ps
     - 9.2 to 10.5 ps
     - not run
     - 8.1 ps
     - 5.3 ps
     - 6.7 ps
     - 4.3 ps
   * - rep_pair, segment plus pair, slowest edge (under 120 ps)
     - 86.9 to 90.0 ps
     - 128.3 to 128.7 ps (missed, open)
     - not run
     - 122.6 ps (missed)
     - 76.8 ps
     - 115.5 ps
     - 67.4 ps
   * - rx_sa, 10 to 90 % aperture (under 40 ps, 30 ps at slow)
     - 18.5 ps
     - 26.5 ps
     - 14.2 ps
     - 20.4 ps
     - 21.8 ps
     - 27.5 ps
     - 14.7 ps
   * - same, the unboosted cell on the present bench
     - 30.8 ps
     - 45.0 ps (missed)
     - 21.3 ps
     - 68.2 ps (missed)
     - 26.0 ps
     - 44.5 ps (missed)
     - 21.3 ps
   * - same, the previous cell
     - 51.5 ps (missed)
     - 69.4 ps (missed)
     - 33.8 ps
     - 126.4 ps (missed)
     - 39.9 ps
     - no figure (step failure)
     - 33.7 ps
   * - rx_sa, input that overturns a low / high decision
     - -0.7 / +0.5 mV
     - +0.5 / -1.4 mV
     - -1.2 / +0.9 mV
     - -0.9 / +1.9 mV
     - -1.1 / +0.2 mV
     - +0.3 / -1.0 mV
     - -1.1 / +0.9 mV
   * - same, the unboosted cell on the present bench
     - -1.1 / +0.9 mV
     - -0.9 / +0.7 mV
     - -1.4 / +1.2 mV
     - -0.5 / +0.5 mV
     - -1.4 / +1.1 mV
     - -0.9 / +0.7 mV
     - -1.2 / +1.2 mV
   * - same, the previous cell
     - +0.5 / -0.5 mV
     - +0.5 / -0.5 mV
     - -2.5 / +2.5 mV
     - +0.5 / -0.5 mV
     - -2.5 / +2.5 mV
     - +0.5 / -0.5 mV
     - -2.5 / +2.5 mV
   * - same, before the SR latch change, inn held by an ideal source
     - +15.5 / -3.5 mV
     - +12.5 / -3.5 mV
     - +21.5 / -0.5 mV
     - +6.5 / -3.5 mV
     - +21.5 / -3.5 mV
     - +12.5 / -3.5 mV
     - +21.5 / -0.5 mV
   * - rx_sa, offset sigma of 32 mismatched SAs (under 10 mV)
     - 8.2 mV
     - 8.3 mV
     - 8.5 mV
     - 7.8 mV
     - 9.3 mV
     - 8.4 mV
     - 8.6 mV
   * - dll_stage, vctl for 625 ps (found inside the 0.5 to 0.95 V search)
     - 0.650 V
     - 0.804 V
     - 0.558 V
     - 0.748 V
     - 0.557 V
     - 0.755 V
     - 0.578 V
   * - dll_stage, four stages at vctl = vdd, the start (under 2.5 ns)
     - 1.16 ns
     - 1.82 ns
     - 0.78 ns
     - 1.54 ns
     - 1.12 ns
     - 1.67 ns
     - 0.84 ns
   * - dll, phase step error and largest distance of Pk from k x 90 (8 degrees, 4 targeted)
     - 0.65 / 0.65 deg
     - 0.13 / 0.13 deg
     - 0.31 / 0.31 deg
     - 2.26 / 2.26 deg
     - 0.81 / 0.81 deg
     - 0.41 / 0.41 deg
     - 0.98 / 0.98 deg
   * - dll, tap steps d0 to d4
     - 624, 623, 623, 623 ps
     - 625, 624, 625, 624 ps
     - 626, 623, 625, 625 ps
     - 620, 619, 620, 621 ps
     - 624, 623, 623, 620 ps
     - 626, 626, 626, 625 ps
     - 623, 623, 624, 623 ps
   * - dll, line against one period, settled vctl
     - -6.6 ps, 0.650 V
     - -1.7 ps, 0.804 V
     - -1.2 ps, 0.558 V
     - -19.7 ps, 0.751 V
     - -10.2 ps, 0.558 V
     - +2.7 ps, 0.754 V
     - -7.6 ps, 0.578 V
   * - dll, spine delay from its tap
     - 132 ps
     - 187 ps
     - 94 ps
     - 179 ps
     - 119 ps
     - 179 ps
     - 98 ps
   * - dll_start, worst lock time of the four cases (under 1 us), lock_ok
     - 104.0 ns, 1
     - 96.0 ns, 1
     - 88.5 ns, 1
     - no figure (operating point failed); 138.5 ns, 1 with rshunt
     - 83.9 ns, 1
     - 78.5 ns, 1
     - 126.0 ns, 1
   * - dll_start, worst phase step at lock, relock after a lost edge
     - 4.07 deg, 49.0 ns
     - 17.82 deg, 47.2 ns
     - 0.22 deg, 51.0 ns
     - 18.00 deg, 47.2 ns (with rshunt)
     - 1.71 deg, 51.4 ns
     - 6.26 deg, 47.2 ns
     - 3.78 deg, 48.5 ns
   * - rx_clkbuf, duty cycle into the DLL reference (50 +- 3 %)
     - 50.33 %
     - 50.40 %
     - 50.25 %
     - 49.58 %
     - 50.30 %
     - 50.40 %
     - 50.26 %
   * - same, before the tail change
     - 49.2 %
     - 48.7 %
     - 49.6 %
     - 44.6 % (missed)
     - 49.6 %
     - 48.7 %
     - 49.6 %
   * - deskew, early / late range from the reset code (at least 625 ps each)
     - not run here
     - not run here
     - not run here
     - 1107 / 1696 ps
     - 301 / 274 ps (missed)
     - 999 / 1595 ps
     - 1031 / 1616 ps
   * - deskew, largest step over the 128 codes (at most 40 ps)
     - not run here
     - not run here
     - not run here
     - 39.3 ps
     - 55.3 ps (missed)
     - 31.2 ps
     - 34.4 ps
   * - rx_trim, span of phase 1 (700 to 900 ps) and slowest node swing against a half period (at most 0.7)
     - not run here
     - not run here
     - not run here
     - 917 ps (missed), 0.660
     - 575 ps (missed), 0.531
     - 710 ps, 0.597
     - 759 ps, 0.594
   * - lane (``make lane-crossed``, before the rx_clkbuf tail change)
     - not run here
     - not run here
     - not run here
     - no figure: the model's route decks find no operating point
     - no figure: stopped at the DLL settling check (-5.4 ps against 5)
     - no result recorded
     - no result recorded

Findings
--------

The segment is the channel model alone, so only its passives and temperature move it. Its loss is
1.57 dB at -40 C and 2.60 dB at 125 C whatever the capacitance corner, because the wire resistance
follows temperature, and its capacitance is 226 or 276 fF/mm with the best-case or worst-case
corner. The crossings therefore give no case outside the locked corners. The bump's capacitance
follows the MIM and diode corners, from 137.6 fF to 162.6 fF. Neither is a block failure, and the
benches downstream see these loads.

The TX missed its budget at every corner with slow transistors, the locked slow corner included. Its
launch spread was above 20 ps at slow, slow_cold and slow_bcs, because tout fell 12 to 15 ps later
than it rose there. The mux's merge node rises through PMOS pull-ups, which lose more drive than the
NMOS at ss. The first stage of ``tx_driver`` now has a 7 um PMOS (it was 6 um), which brings tout's
fall forward at every corner and most at slow. The spread is now 13.3 to 19.4 ps over all seven
corners, against 8.2 to 26.3 ps before. The tightest case is fast_hot_low (19.4 ps), where the
change overshoots. The two spread rows of the table show the tx deck before and after the change.

The latch, the divider and the route work at every crossing. The dlatch's clock-to-q is 96 ps or
less at the crossings, and the divider divides with its duty within 0.5 % of half. The surfing pairs
bring 62 to 96 ps of launched skew down to 4 to 8 ps. The slowest segment-plus-pair edge is 122.6 ps
at slow_cold, above its 120 ps budget, as it already is at slow (128.3 to 128.7 ps). That miss is
the open segment delay, not a new one.

Before the change below, the SA leaned towards its previous decision. After a low decision it needed
6.5 to 21.5 mV of input to decide high, while after a high one a few millivolts sufficed, and at
fast and fast_wcs a +20 mV step decided low from the start-up state, so no aperture could be
measured there. The NMOS of each NAND in the SR latch that takes outn (outp) sat above a device
driven by the latch, so its load on outn followed the latch state. Those devices are now at the foot
of their stacks, which keeps the ports and leaves the input that overturns a decision within the
bench's 3 mV steps at every corner. The bench itself first held inn by an ideal source while inp
came through 100 ohm, which added several millivolts of apparent offset from the pair's kickback.
Both inputs now come through 100 ohm, and every rx_sa figure in the table comes from the changed
cell and bench, except the row marked as before.

The rows of the previous cell come from the earlier form of the bench, which swept 51 step times in
3 ps steps through one shared clock buffer. At slow_bcs its 90 % run stopped with "Timestep too
small" after the decisions, so it has no figure there. The present cell and bench (receive lane
page) first shortened the aperture to 45.0 ps at slow, 44.5 ps at slow_bcs and 68.2 ps at
slow_cold, which still missed, because with ss transistors the input pair at 0.57 V of common mode
is close to its threshold, most of all in the cold. The boosted tail of the present cell takes the
pair's source below vss while it decides, and meets the aperture at every corner and crossing
(first rows of the table).

Two decks were mended after these runs. The tx deck's count of 20-80 % edges started while the
edge into bit 0 was still rising when the launch delay nears 590 ps (slow and slow_cold), so it
paired crossings of different edges. Each edge is now measured within half a UI of its own 50 %
crossing, and the deck gives the table's edges with no failed measure at tt, slow, fast, slow_cold
and fast_hot_low (the table's tx figures came from a copy that started the count half a UI later).
The dlatch deck's setup bisection stopped once with "Timestep too small" at fast and fast_wcs,
because a PWL corner of the d edge fell 1e-22 s after a time point on the 1 ps step grid. Its d
edges now come from ramps that set no breakpoint, and every bisection completes: the setup is 99.7 / 113.1
ps at fast and 104.4 / 117.8 ps at fast_wcs (rise / fall of d) with clock-to-q unchanged
(``scripts/sim`` by hand). The clkdiv2 deck's ``q_max_reset`` window still opens before q has finished falling at
the slow-transistor corners (about 0.98 to 1.06 V), while q does fall 640 ps after reset and stays
low.

The DLL locks at every crossing. The vctl for a 625 ps stage is 0.557 V at fast_hot_low to 0.755 V at
slow_bcs, within the 0.558 to 0.804 V of the locked corners (0.557 V is 1 mV below fast), and the four stages at vctl = vdd take
0.84 to 1.67 ns, so the line starts shorter than one period everywhere, as start-up needs. The cold
speeds the ss stage up, so slow_cold needs less vctl than slow. In the loaded loop the worst phase
step is 2.26 degrees, at slow_cold, inside both the 8 degree row and the 4 degree design target.
There the line settles 19.7 ps short of one period (1.7 ps at slow), and the whole shortfall lands
on the step from P3 back to P0 (640 ps against 620 ps for the others). Every start-up case gives
``lock_ok`` = 1, with lock 78.5 to 126.0 ns after release at the crossings that ran as they stand.
The detector's three initial states lock in the same time at each corner, because ``start`` clears
them. At slow_bcs and slow_cold ``lock`` rises with the worst step still 6.3 and 18.0 degrees off, as
at slow (17.8 degrees). Whether the training logic's 160 ns wait after lock covers the settling at
slow_cold was not checked.

At slow_cold the first case of ``dll_start`` (detector clear) stopped before its transient, because
ngspice found no operating point. Dynamic and true gmin stepping and source stepping all failed and
every node came out NaN, and the same held with gmin at 1e-10, with raised iteration limits and
with the running detector state forced by ``.ic``. The loaded ``dll`` case, which forces vctl and the
detector by ``.ic``, and the stage chain both converged at slow_cold. With ``.option rshunt=1e12``
(1 Tohm from every node to ground) added to the header, the operating point converged by dynamic gmin
stepping and the bench ran all four cases: lock at 138.5 ns (137.1 ns after restart), ``lock_ok`` = 1
and relock 47.2 ns after a lost edge (547 CPU-s). That run only shows that the loop works there, and
the bench as it stands has no figure at slow_cold.

``rx_clkbuf`` misses its duty budget at slow_cold, with 44.6 % against 48.7 to 49.6 % at every other
corner. The pair's output is already at 46.9 % high, the small first inverter (1.5 / 0.8 um) takes
off 2.1 points more and the second 0.3. With ss transistors at -40 C and 1.14 V the pair's self-bias
swings 0.39 to 0.78 V (0.28 to 0.95 V at tt), so its output edges are slow and unequal, and the PMOS of
the first inverter is the weaker side. The loaded ``dll`` case still settled at slow_cold with this buffer in
front, but every phase carries the short high time on to the lock samples, the phase selects and the
SA clocks.

The deskew misses at fast_hot_low (ff, bcs, 1.14 V, 125 C). The 31 trim steps of one phase span only
575 ps there, against 710 to 917 ps at the other crossings, so the trim of each phase ends 48 to
55 ps short of the next phase's code 0. The largest step is therefore 55.3 ps, and the range without
a step over 40 ps ends 301 ps early and 274 ps late of the reset code. The trim's starvers follow
``vbias``, the replica of the DLL's ``vctl``, which is 0.557 V there as at fast, but with ff
transistors in the heat at the low supply the trim's span shrinks more than the DLL stage's delay.
At slow_cold the largest step is 39.3 ps, just inside the 40 ps limit, with a span of 917 ps, so
the trim's span moves from 575 to 917 ps over the crossings, outside its 700 to 900 ps budget at
both ends, and leaves little room on either side.
The slowest starved node finishes its swing within 0.53 to 0.66 of a half period at every crossing.
The deskew was run with the present ``benches/deskew.py`` (all 128 codes in one transient on the
DLL's own line, held at the characterised vctl), in 365 to 543 CPU-s a run.

Not run here
------------

The lane bench was not run at the crossed corners. The SA clock paths (``benches/sa_clocks.py``)
were not run there either, because outside signoff that bench always takes the kit's mismatch models
with a seed and so has no run with nominal devices. ``rx_phsel`` and ``rx_trim`` are judged only
through the DLL's loads and the deskew bench, and the DLL's sampled rows only at the locked corners.
The SA offset sigma was not run either, because it needs mismatch samples and the crossed
corners are hand runs without them. ``tx_sel2`` and ``tx_mux4`` have no bench of their own and are
judged through the tx deck.

The duty cycle of ``rx_clkbuf`` missed at slow_cold (44.6 %) because the self-biased pair's edges
were slow and unequal in the cold. Its tails are now 12 um each and its first inverter 1.5 / 1.5 um,
and ``benches/clkbuf_duty.py`` gives 49.58 to 50.40 % at all seven corners (``PIRWAVE_CORNER=CORNER
python3 benches/clkbuf_duty.py`` at the crossings and ``signoff sim signoff/pirwave.toml
clkbuf_duty`` at the locked corners, schematic). The design notes give the cause and fix.

The lane bench was run at the crossings by ``make lane-crossed`` on the design before that change
(schematic, with the drawn pair extracted), and none of the runs gave bits or an eye. At slow_cold
the model's characterisation stops because its route deck and its clock route deck find no
operating point. The TX latches in those decks hold their state at the operating point and are
bistable there: a shunt of 1e11 or 1e13 ohm gives opposite latch states, the TX alone and the route
alone converge, and so does the deck with either TX lane removed, while a nodeset on each latch and
a run without the KLU solver do not help. At fast_hot_low the model trained the lane to phase 0,
trim 20, and the bench stopped at its check of the DLL's settling: the phase spacing at the first
checked edge (16.59 ns) was 5.4 ps off against the 5 ps allowed, with the DLL alone settled at
16.5 ns (1,287 CPU-s, the whole deck 840 of them). The runs at slow_bcs and fast_wcs left no
result.

