Deskew delay elements
=====================

The receive clock of each sense amplifier is one of the four DLL phases, picked by ``rx_phsel``, and
then delayed by ``rx_trim``. The phase moves the sampling point in whole UI steps and the trim fills
the UI between them in 31 steps, so 128 codes cover more than one UI either side of the reset code
(phase 1, trim 16).

Delay stage
-----------

``dll_stage`` is two current-starved inverters, each loading its output with MIM capacitors, followed
by a two-inverter buffer. Only the pull-downs of the starved inverters are starved, by an nmos with
its gate on ``vctl`` (higher vctl, more current, shorter delay). The first inverter delays the rising
input edge and the second the falling one, so both edges see one slow discharge and the duty cycle
is kept. No pmos bias is needed, which keeps the stage and the trim free of a replica branch each.

The load of each slow node is eight unit cells, each a 1.6 x 1.6 um ``cap_cmim`` with a 0.3 um nmos
switch held on. The unit cell is the trim's switched load.

Trim
----

``rx_trim`` keeps the stage's idea (n-starved inverters whose slow fall is switched between unit
cells) but spreads the 31 units over four slow nodes in series, a, c, e and g. Nodes a and e fall
slowly on a rising input, c and g on a falling one, so each clock edge passes two slow nodes and
neither carries more than 16 units.

=====  ===================  ===============================
node   slow on              unit cells (b0, b1, b2, b3, b4)
=====  ===================  ===============================
a      rising input         1, 1, 2, 4, 8
c      falling input        1, 1, 2, 4, 8
e      rising input         0, 1, 2, 4, 8
g      falling input        0, 1, 2, 4, 8
=====  ===================  ===============================

A code therefore adds its value in units to each edge: code 16 puts 8 units on a and 8 on e. Every
group of unit cells has single-finger switches of 0.3 um a cell, so an off group leaves the same
drain junction on its node whatever the code. With two-finger b4 switches the step into code 16 was
43 ps at slow.

The first trim had one slow node an edge with all 31 units on it. At slow with code 31 that node
needed more than the half period to fall, so the next edge began before it had finished and an
edge was lost. Two nodes an edge halve the charge each node must move, and each node also gets a
bypass nmos across its starver that the next node turns on once it has switched. The bypass ends
the swing soon after the trip without moving the trip itself. The bypasses of c, e and g carry a
second nmos, on the complement of the input, of a or of c, which turns off before the node must
rise again, so the pull-up never fights the bypass. The slowest node finishes its swing (reaches 10 % of vdd) in
810 ps at slow with code 31, 0.65 of the 1.25 ns half period.

The starvers take ``vbias``, which ``dll_bias`` holds at the stage's current density, and their
length is 0.25 um rather than the stage's 0.5 um, because that keeps the span within 700 to 900 ps
from slow to fast. In a trial deck of three trims, each behind its own phase select, on one clock source (not
kept), starvers of
0.5 um gave 887 ps of span at slow and 627 ps at fast, and 0.25 um gave 865 and 770 ps. The stage
delay that the DLL holds at 625 ps is part MIM, part gate load and part buffer, while the trim's
step is MIM alone, and the two move differently with the cap corner and the trip of the slow nodes.
We have not separated the reasons further. The spans in the deskew bench are 726, 826 and 715 ps at
tt, slow and fast, so tt and fast sit close to the 700 ps floor.

Bias
----

``dll_bias`` mirrors the current of four stage starvers at ``vctl`` into a diode of the same size, so
``vbias`` follows vctl at the stages' current density, and ``vctl`` sees one gate. A 10 x 10 um MOS
capacitor on ``vbias`` takes the kick of the trims. In the deskew bench runs below, vbias sits
16 mV below vctl at tt (0.629 V against 0.645 V) and 102 mV below it at slow (0.697 V against
0.799 V), and the trim was sized with that bias. A replica that tracked vctl at slow would give the
trim more current there and a shorter span.

Deskew bench
------------

``benches/deskew.py`` runs one transient with all 128 codes. The DLL line of the ``dll`` level (the
shaping stage, four delay stages and the load stage, detector buffers, spine drivers and tap wires)
runs on a fixed vctl, which the bench finds by a secant step so that d0 to d4 is one period. Sixteen
groups of four ``sg13g2_buf_4`` meet the spines as sixteen lanes do. Each group drives eight paths of
one phase, each path being ``rx_phsel``, ``rx_trim`` at its own code, the SA's ``sg13g2_buf_4`` and
19 fF for the SA's clock gate and wire. Two ``dll_bias`` replicas serve 64 trims each, as one does in
the slice. The delays are taken from the d0 edge of the second clock cycle, because the floating
bottom plates of the off unit cells take a cycle to settle (at slow, code 0 still moves by 5 ps to
the third cycle). The bench sorts the 128 delays and reports the range reached from the reset code
without a gap over 40 ps, the largest gap, the span of each phase's trim, and the slowest swing of
the four slow nodes of the code-31 trims.

Results
-------

Schematic, ``signoff sim signoff/pirwave.toml deskew --corner C --out build/work/trim/signoff_D -j 1``
with D = tt3, slow3 and fast.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Row or budget
   * - vctl with d0 to d4 at 2.5 ns
     - 0.645 V
     - 0.799 V
     - 0.552 V
     -
   * - range_early_ps / range_late_ps
     - 1020 / 1615
     - 1057 / 1649
     - 1029 / 1629
     - at least 625 each
   * - max_step_ps, all 128 codes sorted
     - 32.8
     - 36.5
     - 35.7
     - at most 40 at slow
   * - trim span, phase 1 (smallest and largest of the four phases)
     - 726 (720 to 732)
     - 826 (822 to 831)
     - 715 (708 to 724)
     - 700 to 900
   * - smallest and largest single trim step, phase 1
     - 20.9, 31.0
     - 24.6, 34.9
     - 18.0, 30.7
     - monotonic
   * - slowest node swing, code 31, and its share of the half period
     - 725 ps, 0.58
     - 810 ps, 0.65
     - 745 ps, 0.60
     - at most 0.7 at slow
   * - vbias ripple, 64 trims on each replica
     - 17.8 mV
     - 15.2 mV
     - 21.5 mV
     -
   * - CPU time, whole bench (of it the 128-code transient)
     - 488 s (451 s)
     - 401 s (369 s)
     - 675 s (624 s)
     - 300 planned

The largest single steps fall on the carry into b4 (15 to 16), where half the units of every node
change over. At slow the step there is 35 ps and the mean step 26.6 ps.

Earlier runs of the same bench with ``trtol=1`` (``signoff_tt`` and ``signoff_slow``) agreed within
1 % on the span and gave the same largest gap at slow (36.5 ps), at 1.3 to 2 times the CPU time.
The CPU times were taken while the machine ran 10 to 15 processes on 8 cores, and ngspice's own CPU
time grows under that load: the slow transient with ``trtol=1`` took 390 s on a lighter load and
690 s on the heavier one. The bench is above the 300 s that the plan gives it.

SA clock spread
---------------

Each SA of a lane has its own phase select, trim and clock buffer, and all four take one code. At
code 31 the trim is a long starved delay, so device mismatch moves each SA's sampling point by its
own amount, which the training cannot remove. ``benches/sa_clocks.py`` runs the receive lane
(``levels/rx_lane.sp``) on the DLL line of the deskew bench, at phase code 0 and trim 31, with the
kit's mismatch models, and measures each SA's clock from its own phase at the lane's input (spine
buffer, phase select, trim, clock buffer and the SA) on the second clock cycle. The figure
``spread_ps`` is the largest minus the smallest of the four delays. ``spread_from_d0_ps`` takes each
clock from tap d0 instead and removes the nominal k x 625 ps, so it also carries the mismatch of the
DLL's taps and spine drivers, which the ``dll_phase`` row covers.

The row ``sa_clock_spread`` holds ``spread_ps`` to at most 80 ps at slow over 5 samples. The four SAs
share one code, so a lane's passing window is the overlap of its four SAs' windows and the spread
comes straight out of the eye. At the slow corner the eye is at least 344 ps, and from it we take
the SA aperture (40 ps), one trim step of placement (40 ps), the DLL phase error both ways
(2 x 56 ps) and a supply-noise allowance on the clock path both ways (2 x 36 ps, for 1 % of supply
on about 2.6 ns of clock path that the data does not share). That leaves 80 ps for the spread,
which the model carries as one offset for each SA and the link budget states.

Schematic, ``signoff sim signoff/pirwave.toml sa_clocks --corner slow --out build/work/trim/signoff_sa -j 1``,
samples 1 to 5 with the kit's mismatch models:

======  ===========  ===================  ==========
sample  spread_ps    spread_from_d0_ps    CPU time
======  ===========  ===================  ==========
1       23.1         45.3                 46.9 s
2       34.1         32.3                 55.3 s
3       35.0         60.0                 56.1 s
4       47.5         25.0                 57.1 s
5       25.2         41.2                 50.3 s
======  ===========  ===================  ==========

The sigma of one path's delay over the five samples is 5 to 23 ps. Five samples do not bound the
spread of 16 lanes, and no more were run.
