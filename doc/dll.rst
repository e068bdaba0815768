DLL, lock indicator and clock buffer
====================================

The receive clock comes from one delay-locked loop per slice. The forwarded clock's T and C lines reach
``rx_clkbuf``, which turns them into one CMOS clock, and that clock is the DLL's reference. Four
``dll_stage`` cells in a line make the phases P0 to P3, 90 degrees apart, and a phase detector and charge
pump hold the line's total delay at one period (2.5 ns). Every figure on this page comes from schematic
simulation, and each names the run that made it.

Blocks
------

=============  ======================================  ==================================================
Block          Ports                                   Job
=============  ======================================  ==================================================
``rx_clkbuf``  ``ckt ckc ck vdd vss``                  T/C lines to one clock, switching at their crossing
``dll_stage``  ``in out vctl vdd vss``                 starved delay stage, 625 ps when locked
``dll_pd``     ``ref fb start up dn vdd vss``          phase-frequency detector with start-up pairing
``dll_cp``     ``up dn start vctl vdd vss``            steered charge pump and the 1 pF MIM loop capacitor
``dll_lock``   ``p0 p1 p2 p3 start lock vdd vss``      lock indicator for the training logic
``dll_bias``   ``vctl vbias vdd vss``                  replica bias for the trims of the slice
``dll``        ``ref start p0 p1 p2 p3 vctl vbias``    the loop, in ``levels/dll.sp``
               ``lock vdd vss``
=============  ======================================  ==================================================

``dll_lock`` has a ``start`` input that the architecture's table does not show. We added it because idle
stops the clock with ``start`` high, and without a clear the indicator's samples would keep the last
locked state, so wake would read a stale ``lock``.

Loop
----

The reference passes a two-inverter buffer and then a dummy ``dll_stage`` (``Xs0``) to tap d0, and four
stages make d1 to d4. A sixth stage loads d4. The dummy in front gives d0 the same edge as every other
tap, so the first stage sees the same input slope as the others. Every tap d0 to d4 carries the same
load: the next stage, an ``sg13g2_inv_4`` that drives an ``sg13g2_inv_16`` phase spine driver, a pair of
``sg13g2_inv_1`` that buffer the detector input, and 3 fF of wire. Only the pairs on d0 and d4 go on to
the detector, and only the spine drivers on d0 to d3 drive spines. ``dll_pd`` carries a dummy load on
``ref`` that matches the arm's gates on ``fb``. In the same way ``dll_lock`` puts a dummy delay inverter
on P2 and P3 to match the delay chains on P0 and P1.

The spines are heavy (64 phase-select inputs and 160 fF of wire, about 340 fF each), so their drivers
are large. At slow an ``inv_2`` and ``inv_8`` took 264 ps to drive a spine, and their mismatch moved the
phases by up to 22 ps between spines. The ``inv_4`` and ``inv_16`` take 187 ps.

``dll_pd`` is a dynamic three-state detector: one flop sets ``up`` on a reference edge, one sets ``dn`` on a
feedback edge, and both are cleared together about 250 ps (tt) to 400 ps (slow) after both are set.
``dll_cp`` steers matched up and down currents of about 21 uA (slow) to 32 uA (fast) either into ``vctl``
or into a dump node. A unity-gain amplifier (a five-transistor OTA with its output tied to its inverting
input) holds the dump node at ``vctl``, so a current source's drain stays where it is when the source is
steered, and no charge is shared into ``vctl``. Each dump switch opens one slow inverter after its
``vctl`` switch closes. The up side's switch driver is sized like the detector's output inverter, so the
up and down switches overlap their dump switches for the same time.

The static offset of detector and pump together, measured as the skew between ``fb`` and ``ref`` at
which the net charge a cycle is zero with ``vctl`` held, is -3 ps at slow, -8 ps at tt and -2 ps at fast
(a deck of ``dll_pd`` and ``dll_cp`` alone, run by hand and not kept in the repository). In the closed
loop the line settles 3 ps short of one period at slow with nominal devices, 7 ps short at tt, and 1 to
32 ps short over the five mismatch samples at slow (``tap_line_error_ps``).

The line's delay slope near lock is about 8 ns/V at tt and 5 ns/V at slow (delay against ``vctl`` for
the four stages), so one cycle's correction is

    a = K x I / C = 8 ns/V x 25 uA / 1 pF = 0.2

of the phase error at tt, and about 0.08 at slow. A correction made in one cycle is seen by the detector
one line delay later, so the loop acts as a sampled second-order loop. It is stable for a below 1 and
settles without overshoot for a below 0.25. The linear settling time constant is five cycles at tt and
about 13 at slow.

Start-up
--------

While ``start`` is high the detector's flops are held clear and ``vctl`` is pulled to vdd, the shortest
delay (1.16 ns for the four stages at tt, 1.82 ns at slow). After release the ``up`` flop stays
disabled until the first feedback edge arrives. That edge sets ``dn`` and enables ``up``, so it is paired
with the next reference edge, which is the correct pairing because the line is shorter than one
period. The loop then pumps ``vctl`` down and closes on one period from below. It can't settle on two
periods, because it starts below one and keeps the correct pairing from then on. Wake is a cold start
in the same way.

Note that arming takes about 250 ps at slow before ``up`` can be set, so the first feedback edge must lead
the next reference edge by more than that. From ``start`` the line is 700 ps short, but a testbench that starts a loop near
lock with an empty line must give the first reference period some extra time (see the ``dll`` bench).

When one reference edge is lost, ``dn`` stays set for a whole period and ``vctl`` falls by 43 mV at slow
and 79 mV at fast. The three-state detector keeps its pairing, because the line stays shorter than two
periods, so the loop pulls back to one period. ``lock`` drops and is set again 47 ns (slow) to 51 ns
(fast) after the lost edge. Every divider clocked from P0 still slips by one cycle, which the training
logic must notice.

Lock indicator
--------------

``dll_lock`` delays P0 and P1 by 270 ps at tt (call it d, about 0.11 of a period) and samples the phases
there. With the line locked at one period, every sample sits at the middle of a high or low half-cycle.

==================  =================  ============================
Sample              Clock              Expected when locked
==================  =================  ============================
P1                  P0 + d             low
P2                  P0 + d             low
P3                  P0 + d             high
P0                  P1 + d             high
==================  =================  ============================

All four hold only while the line delay is between about 0.82 and 1.2 periods. At two periods P2 lies
on P0 and P3 on P1, so P2 reads high and P3 low, each with d of margin, and at zero delay P1 reads high.
A 4-bit counter clocked on the falling edge of the delayed P0 counts cycles with all four samples right,
and after 16 in a row it sets ``lock``. A wrong sample clears the counter and ``lock`` at once, and ``start``
clears the samples as well.

Clock buffer
------------

``rx_clkbuf`` is a self-biased complementary differential pair fed by T and C, followed by two inverters.
It switches where T and C cross, so a rise-to-fall difference that the two lines share moves both output
edges the same way and leaves the duty cycle alone. With T and C driven through kit buffers and 150 fF
bump loads, the duty cycle at its output was 48.3 % with no skew between the lines, and 48.2 to 49.1 %
with 30 to 60 ps of skew either way (the input itself was 48.9 %). Those figures are from the first
sizing. The tails are now 12 um each, three times the pair, because the self-bias swings only 0.36
to 0.72 V at slow and cold and the pair's edges were slow and unequal there, and the first inverter
is 1.5 / 1.5 um. ``benches/clkbuf_duty.py`` (in CI at tt, slow and fast, row ``clkbuf_duty``, 47 to
53 %) gives 50.33, 50.40 and 50.25 % at tt, slow and fast and 49.58 % at slow and cold, schematic,
with a delay from T of 168.6 ps at tt and 237.7 ps at slow.

Benches
-------

Both benches drive T and C from 400 MHz PWL sources with 40 ps edges through 100 ohm and kit buffers
into 150 fF bump loads and ``rx_clkbuf``, and ``start`` through a kit buffer.

``benches/dll.py`` (bench ``dll``, sampled) holds the locked loop with the slice's loads, as
``rx_lane`` puts them. Each spine carries 160 fF of wire and 16 spine buffers: lane 0's with its
``rx_lane`` loads and its four SA clock paths (``rx_phsel``, ``rx_trim`` at code 16, the SA clock
buffer and the SA's clock pin), and the other 15 lanes' as one kit buffer of m=15 with their wire
and select loads. ``vbias`` carries 100 fF of wire and the gates of the 256 starvers of 64 trims.
Lane 0's trims sit on a copy of ``vbias`` filtered over 5 ns, and the current they draw through
its sensing source (their kick) is drawn again from ``vbias`` for each of the 16 lanes, lane L
delayed by L/16 of a UI through lossless lines, so the kicks are spread over the UI as in the
slice. No ``rx_trim`` or ``rx_phsel`` instance carries an m, which ngspice would apply inside
every instance of the cell. The bench prints the ripple on ``vbias`` (``vbias_ripple_mv``). It first finds the ``vctl`` for a 612 ps stage with the stage
characterisation chain, starts the loop there with the detector not yet armed, and stretches the first
reference period by 400 ps so that the first feedback edge pairs with the second reference edge. It
then runs in chunks of eight periods until the mean ``vctl`` moves less than 0.4 mV between chunks twice
in a row (at most ten chunks), and measures the taps d0 to d4 and the spines P0 to P3 over the last
chunk. ``phase_error_deg`` is the largest distance of a spine step from 90 degrees over six cycles, and
``cumulative_error_deg`` the largest distance of Pk from k x 90 degrees. It prints each tap step
(``tap_d0_d1_ps`` ...), the line's distance from one period, each spine step (``spine_p0_p1_ps`` ...) and
each spine's delay from its tap (``spine_delay_p0_ps`` ...).

``benches/dll_start.py`` (bench ``dll_start``) locks from ``start`` with the detector set to each initial
state (both clear, ``up`` set, ``dn`` set), released 0.3 of a period after a reference edge, and stops six
periods after ``lock`` rises. Its spines carry 64 ``sg13g2_inv_1`` inputs instead of the phase selects,
which have about the same gate area and cost half the simulation time. A fourth case starts from the
locked state, removes one reference edge, waits until ``lock`` is set again, and then runs idle and
restart: ``start`` rises, the clock stops 5 ns later for 20 ns, restarts, and ``start`` falls 10 ns after
it. ``make dll-offsets CORNER=slow`` runs the lock from ``start`` for every initial state at release
offsets of 0, 0.3, 0.6 and 0.9 of a period.

Figures
-------

All figures come from the schematic. The ``dll`` row (``dll_phase``, at most 8 degrees at slow with five
mismatch samples) is met. The design target of each Pk within 4 degrees of k x 90 from P0 is met too,
the largest ``cumulative_error_deg`` being 3.27 degrees.

The clean-clone CI run with the slice's loads as ``rx_lane`` puts them (bench ``dll`` at slow, five
samples, on an idle machine) gave:

======  ===============  ====================  ===================  =====================  ======================  =======
Sample  phase error      cumulative error      tap steps d0..d4     line against 2500 ps   spine steps P0..P3..P0  CPU
======  ===============  ====================  ===================  =====================  ======================  =======
1       0.55 deg         0.76 deg              624, 623, 626, 626   -1.3 ps                624, 621, 628, 627      231 s
2       0.81 deg         0.75 deg              625, 625, 625, 616   -10.1 ps               626, 619, 625, 630      294 s
3       2.06 deg         1.71 deg              636, 612, 623, 620   -9.8 ps                637, 611, 622, 631      250 s
4       1.10 deg         1.10 deg              628, 623, 620, 628   -2.0 ps                626, 621, 621, 632      241 s
5       3.27 deg         3.27 deg              611, 626, 617, 615   -32.3 ps               613, 621, 618, 648      165 s
======  ===============  ====================  ===================  =====================  ======================  =======

Steps are in ps. Each spine's delay from its tap was 162 to 170 ps, and vbias rippled by 0.63 to 1.40
mV. With the former load (one ``rx_phsel`` and one ``rx_trim`` of m=16 on each phase, 64 select
inputs on each spine) the same samples gave 0.58 to 3.19 degrees, 184 to 195 ps from tap to spine and
about 12 mV of ripple. The worst sample is set by the static offset of its detector and pump, which
leaves the line 32 ps short of one period, and the next by the mismatch of single stages (636 and
612 ps in sample 3).

At the other corners ``signoff sim signoff/pirwave.toml dll --corner tt --samples 0`` (and ``--corner
fast``) gave, with nominal devices:

==========================  =========  =========
Figure                      tt         fast
==========================  =========  =========
``phase_error_deg``         0.65       0.31
``cumulative_error_deg``    0.65       0.31
``tap_line_error_ps``       -6.6       -1.2
``spine_delay_p0_ps``       131.9      93.8
``vctl_locked``             0.650 V    0.558 V
``cpu_s``                   240        191
==========================  =========  =========

``signoff sim signoff/pirwave.toml dll_start --corner slow`` (and ``--corner fast``) gave:

=================================  =========  =========  ==============================================
Figure                             slow       fast       Case
=================================  =========  =========  ==============================================
``lock_time_ns_clear``             96.0       87.4       from ``start``, detector clear
``lock_time_ns_up``                96.0       87.4       from ``start``, ``up`` set
``lock_time_ns_dn``                96.0       87.4       from ``start``, ``dn`` set
``lock_time_ns_restart``           94.7       88.5       after idle and restart
``phase_error_at_lock_deg``        17.82      0.22       worst step error in the four cycles after ``lock`` rises
``lost_edge_vctl_before``          0.814 V    0.557 V    locked, before the lost edge
``lost_edge_vctl_min``             0.770 V    0.478 V    after the lost edge
``lost_edge_lock_dropped``         1          1
``lost_edge_relock_ns``            47.2       51.0       from the lost edge to ``lock`` set again
``lost_edge_line_periods``         1.002      1.000      line delay before idle
``lock_ok``                        1          1          ``lock`` low during ``start``, high once set
``cpu_s``                          410        448
=================================  =========  =========  ==============================================

``start`` clears the detector, so the three initial states lock in exactly the same time. Note that at
slow ``lock`` rises while the loop is still settling (17.8 degrees off), because the indicator's window
of 0.82 to 1.2 periods is reached well before the loop's slow tail ends. The phases settle about 100 ns
later, and the training logic's first codes must allow for it.

``make dll-offsets CORNER=slow`` gave lock times of 94.3 to 96.0 ns over the three states and four
release offsets, the same for every state at each offset, with ``lock_ok`` = 1 (905 CPU seconds).

The stage characterisation (``benches/stage_char.py``, by hand) puts 625 ps at ``vctl`` = 0.804 V at
slow, 0.650 V at tt and 0.558 V at fast, and the four stages at 1.82, 1.16 and 0.78 ns with ``vctl`` at
vdd.
