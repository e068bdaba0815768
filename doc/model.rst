Link model
==========

The link model (``pirwave/model.py``) follows every bit of a lane as one edge in time. It knows when
each edge reaches the sense amplifier input, when each sense amplifier samples, and whether the
decision reaches the retiming latch in time. Where the timing is met it returns the bit that was
sent, and elsewhere a seeded random bit. The logic bench runs ``d2d_tx`` and ``d2d_rx`` on it bit by
bit, and the model and lane benches compare its eye with the transistor lane's. Its numbers come
from short ngspice decks that ``pirwave/characterise.py`` runs at the same corner.

Times are in picoseconds on the bench's own time axis, and a lane's bits go b0 first.

Edges
-----

Bit ``k`` (0 to 7) of the word latched at the ``clk_tx`` rising edge at time ``t`` starts at the SA
input at

    A = t + L[k mod 4] + 2500 floor(k / 4) + R + s ΔRF / 2 + I[r] + X

where ``L`` is the TX launch of the bit position (``tx_launch_ps``), ``R`` the route from the TX
output through the bumps and four segment-plus-pair stages (``route_ps``), ``s`` is +1 when T rises
and -1 when it falls, ``ΔRF`` the rising minus the falling arrival (``rise_fall_ps``), ``I[r]`` the
ISI term after a run of ``r`` equal bits (``isi_ps``, the eighth entry for eight or more), and ``X``
the crosstalk push. When a bit equals the one before it there is no edge, and the line keeps its
level.

The aggressor is PRBS9 on the same UI grid. When it switches at the same boundary, the victim's edge
moves by ``xtalk_same_ps`` if the aggressor's true line goes the same way as the victim's, and by
``xtalk_opposite_ps`` if it goes the other way, scaled by ``1 - |d| / xtalk_width_ps`` for an
aggressor whose edges sit ``d`` = ``xtalk_offset_ps`` off the victim's. The slice's neighbours
launch from the same TX lane, so the tables hold ``d = 0``.

Sampling, retime and capture
----------------------------

With phase code ``phase``, sense amplifier ``k`` serves slot ``s = (k + phase) mod 4`` (the rule of
``pirwave/rxorder.py``). In the sampling cycle opened by the P0 edge at ``B`` its clock rises at

    x = B + Φ[s] + D[trim] + O[k]

with ``Φ`` the locked DLL phases after P0 (``dll_phase_ps``), ``D`` the delay from a DLL phase
through the spine buffer, ``rx_phsel``, ``rx_trim`` and the clock buffer (``trim_ps``), and ``O`` the
sense amplifier's own trim offset (``trim_offset_ps``). Random jitter adds a seeded normal term of
the stated sigma to ``x``.

A decision is right when

1. no edge lies strictly between ``x - t_su - a`` and ``x + t_h + a``, with ``t_su`` and ``t_h`` the
   SA's setup and hold (``sa_setup_ps``, ``sa_hold_ps``) and ``a`` the supply allowance (the stated
   supply noise in mV times ``trim_supply_ps_per_mv``), and
2. the decision meets the retiming latch. The latch closes on the undelayed phase ``n = 3`` UI after
   the slot's own, at ``E = B + Φ[(s + n) mod 4] + 2500 floor((s + n) / 4) + D_rt`` with ``D_rt`` the
   retime clock path (``retime_clock_ps``). The decision must come ``t_rs`` (``retime_setup_ps``)
   before ``E``, ``x + a + t_cq + t_rs <= E``, and the next one must come after it,
   ``x - a + 2500 + t_cq >= E``, with ``t_cq`` the SA's clock-to-q (``sa_clk_to_q_ps``).

If ``rxorder`` ever chooses the retime edge by the trim's top bit, the model takes ``n`` from its
``retime_ui(trim)``. A bit retimed on P0 or P1 is latched again on the next P2, and every bit is
captured on the first P0 edge after that. Counted from the P0 edge that opens its sampling cycle,
slot 0 is captured one period (2500 ps) later and slots 1 to 3 two periods later. ``receive`` at the
``clk_dp`` rising edge ``t`` (a P0 edge) returns the group captured at ``t - 5000`` as q0..q3 and the
group captured at ``t - 2500`` as q4..q7, each in SA order, as ``levels/rx_lane.sp`` does.
``rxorder.serial()`` of successive words gives back the stream sent.

By default every bit of a word is taken with the code given in that ``receive`` call, which is
what the logic bench's credit latency is set for. With ``code_in_force=True`` a code is taken as in
force from just after the call that gave it (and the first code since the start), and each bit takes
the code that was in force when its phase edge entered the phase select (``B + Φ[s]``), because a
sample launched earlier went through the old phase select and trim. A phase edge at the very instant
of the call still takes the old code, since the new one leaves its flops only after that edge. With
the steady forwarded clock this is slot 0's edge right after every code change. The first word after a change is then
all old code and the fourth all new. This is closer to the transistors, and it moves the first
new-code bit about two ``clk_dp`` edges later than the default does. The logic bench builds its
lanes this way, and the sweep's credit is set for it (sweep slip 12, credit latency 4 word cycles,
Wake-up and training logic, "Sweep pipeline and latency"), with which all 17 of its cases pass.

The capture and the P2 latch have more than 350 ps of setup at tt ("Receive lane", results), so the
model does not check them.

Forwarded clock and DLL
-----------------------

The clock lane carries ``8'b0011_0011`` from a TX lane like the others, over its own shielded route
(``levels/route_clock.sp``) into ``rx_clkbuf``. It rises on bits 0 and 4, and the rising edge of bit
``k`` of the word latched at ``t`` reaches the RX bumps at

    C = t + L_c + (L[k mod 4] - L[0]) + 2500 floor(k / 4) + R_c

with ``L_c`` the clock TX's own launch (``clock_launch_ps``) and ``R_c`` its route (``clock_route_ps``).
Both come from the clock route deck on the clock's own pattern, shield, neighbour and load, so none of
the data route's terms (``route_ps``, rise/fall, ISI, crosstalk) enters, and a longer data route moves
the sampling instants earlier against the data while a longer clock route moves them later. P0 rises
``dll_p0_ps`` after ``C`` (``rx_clkbuf``, the reference buffer, the DLL's first stage and its spine
driver). P0 runs whenever the forwarded clock runs, locked or not, and stops with it, so the bench's
``clk_dp`` and ``clk_dw`` stop too.

The clock's time to P0 is measured in two parts that meet at the DLL's first reference inverter
(``refb`` inside ``levels/dll.sp``). The clock route deck gives the bumps to ``refb`` on the edge
that the route delivers (``clock_buffer_ps``), and the DLL deck gives ``refb`` to P0
(``dll_ref_p0_ps``); ``dll_p0_ps`` is their sum. The DLL deck's kit buffers put an edge on the bumps
more than twice as slow as the last repeater's (121 against 49 ps from 20 to 80 % at slow), and
``rx_clkbuf`` passes the faster edge 11 to 24 ps sooner, so the DLL deck alone can't give the first
part. After the first inverter the two edges are alike, and the DLL's lock sets the rest.

``dll_start`` is high until the bench lowers it. ``lock`` rises ``dll_lock_ns`` after ``start``
falls, or after the first forwarded-clock edge if the clock starts later. A gap of more than 1.5
periods in the forwarded clock after ``start`` fell loses the lock for good, because a missed edge
leaves DN set and runs vctl to a rail; only a new ``start`` pulse brings it back. ``start`` high
clears ``lock`` at once. The sense amplifiers' phases are right only once the locked loop has
settled, ``dll_settle_ns`` after the same moment as ``lock``, so a lane given its ``ClockModel``
returns random bits before that and whenever the DLL is not locked. At slow the lock cell asserts
about 100 ns before the loop has settled ("DLL, lock indicator and clock buffer"), and the training
logic waits for it (Wake-up and training logic, "Time budget"). The fault ``never_lock`` keeps
``lock`` low for ever, and ``two_periods`` keeps it low while the phases are wrong, because the lock
cell asserts only when the phases span one period. Tables from a DLL that never locked
(``dll_lock_ns`` and ``dll_settle_ns`` null) behave as ``never_lock``.

Eye
---

``eye_width_ps`` sends 254 bits of PRBS7 with PRBS9 on the aggressor and takes every edge's arrival
``A`` at the SA input. Each edge spends ``edge_band_ps`` inside +-50 mV, centred on ``A``. The eye is
the largest gap between those bands folded onto one UI, as ``pirwave/lane_measure.py`` measures the
transistor eye. Random jitter takes 7.03 sigma (an error rate of 1e-12) from each side, and the
supply allowance its shift from each side. Both are stated inputs and both are zero for the eye
compared with the transistors, because ngspice's devices are silent in transient.

For example, a lane with evenly spaced launches, no ISI, no crosstalk and no band has an eye of
625 ps minus ``|rise_fall_ps|``.

Calibration replica
-------------------

``ReplicaModel`` answers the logic's measurement of N (Wake-up and training logic, "Measurement of
N") from the same tables as the lanes. Its reference path takes DLL phase ``r`` and trim code 0, and
its scanned path phase ``s`` and trim code ``c``. The latch samples the reference clock at the
scanned edge, so it reads 1 when

   ``trim_ps[c] - trim_ps[0] - ((dll_phase_ps[r] - dll_phase_ps[s]) mod period) - offset``

lies between 0 and half a period, taken round the period. The offset is ``REPLICA_OFFSET_PS``,
25 ps. It stands for the latch's setup, the two paths' mismatch and the fixed skew in the reference
path. The schematic replica gives 30 to 40 ps at tt, 40 to 54 ps at slow and about 23 ps at fast
(``ncal`` bench), one to two steps, and the model keeps one figure near the low end. The measured N
does not depend on it, only the codes do.

The bench calls ``edge`` at every P0 edge while both selects are on, which gives a fresh decision
and advances the toggle, one change every eight edges (the scanned clock divided by 16). Without P0
edges, as in idle or with the forwarded clock stopped, the replica has no clock and its toggle stands
still. Before the DLL's phases have settled the decision is random. Two options feed the logic's
cases: ``noise_ps`` adds a seeded Gaussian to every decision, so that readings near a scan's edge
flicker, and the fault ``("trim_scale", k)`` scales the replica trim's delay above code 0, which
makes the boundary scans never flip (k = 0.5) or gives an N out of range (k = 2).

``measured_steps`` runs the controller's five binary searches on the noise-free decision and its
rounding rule (``steps_from_scans``), and gives the N that the logic must measure:

==========  ===================  ====================  ==============  ================
tables      codes t0 to t4       N by the rule         UI / mean step  ``trim_steps_per_ui``
==========  ===================  ====================  ==============  ================
tt          2, 28, 28, 28, 29    26                    26.8            27
slow        2, 25, 25, 25, 25    23                    23.2            23
fast        2, 29, 29, 29, 29    27                    27.3            27
==========  ===================  ====================  ==============  ================

Each code is the first one past its threshold, so the rule's N can be one step from the nearest
N. At tt the offset of 25 ps puts t0 at 2, and thresholds of 648 to 657 ps put the boundary scans at
28 and 29, which gives 26.25 and N = 26 where the trim has 26.8 steps a UI.

Tables
------

The tables are a JSON file with the keys below, ``corner``, and ``generated_by`` naming the command
that wrote it. ``load_tables`` refuses a missing key, a value that is not a finite number, a trim
that does not rise with its code, phases out of order, settling before lock and setup and hold that
add up to less than zero. ``characterise`` adds ``cpu_s`` (ngspice CPU seconds in all) and ``cpu_s_parts`` (by deck).

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
     - From
     - tt
   * - ``stage_vctl_v``
     - vctl for 625 ps a stage
     - ``benches/stage_char.py``, chain of four ``dll_stage``
     - 0.650 V
   * - ``trim_ps`` (32)
     - DLL phase to SA clock, by trim code
     - trim deck: 32 paths of spine buffer, ``rx_phsel``, ``rx_trim`` and clock buffer from spines
       as in the slice, each with a ``dll_bias`` of its own at the stage vctl, second clock edge
     - 866 to 1597 ps
   * - ``trim_steps_per_ui``
     - whole trim steps in a UI from the mean step, for comparison only: training measures its N
       on the model's calibration replica
     - trim deck
     - 27
   * - ``trim_supply_ps_per_mv``
     - clock-path delay change per mV of supply
     - trim deck, a code-16 path on a supply 1 % high
     - 0.89 ps/mV
   * - ``retime_clock_ps``
     - DLL phase to the retiming latch's closing edge
     - trim deck, a retime path with its two inverters and both latches
     - 392 ps
   * - ``trim_offset_ps`` (4)
     - each SA's own trim offset
     - stated input; zero until the mismatch run of the four clock paths exists
     - 0
   * - ``dll_lock_ns``
     - ``start`` falling to ``lock`` rising
     - DLL deck: ``levels/dll.sp`` from ``rx_clkbuf``, each spine with 160 fF of wire and the
       ``buf_4`` spine buffers of 16 lanes
     - 102.0 ns
   * - ``dll_settle_ns``
     - ``start`` falling to the phases staying within 2 degrees of their settled places, not
       before lock
     - DLL deck
     - 109.7 ns
   * - ``dll_phase_ps`` (4)
     - settled P0 to P3 after P0
     - DLL deck, mean over the last eight periods once vctl has settled
     - 0, 623, 1245, 1868 ps
   * - ``dll_p0_ps``
     - forwarded clock at the RX bump (T - C crossing) to P0
     - clock route deck to the DLL's first reference inverter, then the DLL deck from there to P0
     - 995 ps
   * - ``clock_launch_ps``
     - ``clk_tx`` edge to the clock TX output crossing on bit 0
     - clock route deck: ``tx_lane`` sending 1100, its neighbour from its own ``tx_lane`` sending
       PRBS9, four words
     - 2909 ps
   * - ``clock_route_ps``
     - clock TX output to RX bump crossing on rising edges, mean
     - clock route deck: bumps, ``levels/route_clock.sp``, bumps, ``rx_clkbuf`` and the DLL's
       reference buffer
     - 305.4 ps
   * - ``tx_launch_ps`` (4)
     - ``clk_tx`` edge to the TX output crossing, by bit position
     - route deck: ``tx_lane`` with the bench phases, seven words of PRBS7
     - 2909, 3539, 4160, 4787 ps
   * - ``route_ps``
     - TX output to SA input crossing, mean
     - route deck: bumps, ``levels/route.sp``, bumps, SA input loads
     - 314.0 ps
   * - ``rise_fall_ps``
     - rising minus falling arrival
     - route deck, edges after equal runs
     - -1.6 ps
   * - ``isi_ps`` (8)
     - arrival shift after a run of 1 to 8 equal bits
     - route deck, aggressor held
     - -1.4, 0.8, 1.0, -0.1, 0.5, 0.5, 0.5, 0.5 ps
   * - ``xtalk_same_ps``, ``xtalk_opposite_ps``
     - push from an aligned aggressor switching the same or the other way
     - route deck, aggressor PRBS9 from its own ``tx_lane`` in the second half
     - 29.5, -22.3 ps
   * - ``xtalk_width_ps``, ``xtalk_offset_ps``
     - offset at which the push is gone; offset of the slice's aggressor
     - stated: two edge times; 0
     - 200, 0
   * - ``edge_band_ps``
     - time an edge spends inside +-50 mV at the SA input
     - route deck
     - 2.3 ps
   * - ``sa_setup_ps``, ``sa_hold_ps``
     - data edge before and after the SA clock that the decision can't vouch for
     - SA deck: 21 ``rx_sa`` with data edges stepped by 8 ps around their clocks, both directions,
       worst of each side
     - -31.4, 47.4 ps
   * - ``sa_clk_to_q_ps``
     - SA clock to decision
     - SA deck, both directions, worst
     - 169 ps
   * - ``retime_setup_ps``
     - data to output of the retiming master latch while it is open
     - SA deck, a ``dlatch`` on one SA's output
     - 122 ps

Setup and hold follow the usual signs: a negative setup means the decision still takes a data edge
that comes after the clock edge. The SA deck drives full-swing data through kit inverters into a
bump, as the last repeater does, so its window is narrower than the small-signal aperture of the
receive lane figures.

Characterisation
----------------

``python3 -m pirwave.characterise --corner tt --out FILE`` runs the six decks by hand at one corner
(``--jobs 2`` runs two at once) and prints each figure; under signoff the lane bench calls
``characterise(folder)``, which takes the header and netlist that signoff gives. The committed
``tests/cases/model_tables_tt.json`` is the characterisation at tt of a hand run of the lane bench,
on the schematic blocks.

The clock route deck runs four words of the clock lane with its neighbour driven and takes the seven
rising edges launched after the first word (the TX launches nothing of its first word). It also
prints the spread of the route delay over those edges (``clock_route_wander_ps``) and
``clock_buffer_ps``. It runs beside the other decks.

The DLL deck runs in segments of 100 ns from the release of ``start``. The lock cell asserts within
16 periods once the phases span one period, so when vctl has not moved by 2 mV over a whole segment
and ``lock`` is low, the loop will never lock and the run stops there. A lock later than 1 us
also counts as none. After lock the deck runs on in chunks of eight periods until the mean vctl of
a chunk moves less than 0.4 mV from the chunk before, twice in a row (at most 16 chunks, or the deck
fails), as the ``dll`` bench does. The phases are the mean over the last chunk, and
``dll_settle_ns`` is the first P0 edge from which every phase stays within 2 degrees (13.9 ps) of
its settled place, half the DLL's design target of 4 degrees.

Trim deck
~~~~~~~~~

The trim deck runs the 32 codes, a code-16 path on a supply 1 % high and a retime path in one
transient, and reads each path on the second clock edge. Every path starts at a spine like the
slice's: the spine driver of ``levels/dll.sp`` (an inv_4 and an inv_16) into 160 fF of wire and 16
spine buffers, so the deck has three spines (codes 0 to 15, codes 16 to 31, and the other two paths
with 14 more buffers). Each spine buffer drives what it drives in ``rx_lane``: 12 fF of wire, the
gate pairs of seven more ``rx_phsel`` inputs, an inv_4 and an inv_2. That stand-in matches the real
load within 0.5 ps at slow, tt and fast, where a wire capacitor can't, because it follows the cap
corner and a gate does not. Each SA clock carries 3 fF and a whole ``rx_sa`` with its inputs at the
rails. The SA's clock pin drives the inverter of its tail boost, whose output swings, so a stand-in
of gate area alone would miss the Miller charge. The deck took 116 CPU-s at tt with a stand-in of
the earlier SA's clock devices and takes 193 CPU-s with the 33 SAs (hand runs of the lane bench
under signoff sim on a loaded machine).

Each path has a ``dll_bias`` of its own. The trim's delay moves by 2.7 ps per mV of vbias at slow
(code 18), so the kick of the other trims on vbias matters. When the 32 codes shared one vbias,
their kick made every path about 9 ps faster at slow than in the lane. In the slice the lanes sit
near one code, and the trims that switch together on a phase edge leave a lane's delay within
2.3 ps of a lane alone. A lane's other three trims switch the same code one, two and three UI later on the same
vbias, which moves its delay by up to 3 ps. Rather than simulate three more trims per path, the deck
draws the trim's own vbias current from its vbias again at those delays: a sensing source, three
lossless lines of one UI each and three transconductors. The lines carry ``rel=10``, without which
a single path took five times the CPU time.

Note that ngspice gives a subcircuit instance's ``m`` to every element inside and drops the
elements' own ``m``, in every instance of that subcircuit once one of them carries an ``m``. An
``rx_trim`` with ``m=15`` leaves the other trims' unit cells at one each, and a single trim beside it
ran at 603 ps instead of 1060 ps at slow. No deck may give ``m`` to ``rx_trim`` or ``dll_stage``.

Results
-------

The tt and slow columns are one run each of ``python3 -m pirwave.characterise --corner C`` on the
schematic blocks with the DLL deck that runs on until the loop has settled (for tt the run that
wrote ``tests/cases/model_tables_tt.json``), on a machine shared with other simulations (load
average 2 to 8 on 8 cores). The fast column is an earlier run, with the DLL measured 12.5 ns after
lock and the DLL cells before their rework, and it has not been run again. The transistor eye is
the lane bench's figure on the schematic lane. The model eye uses no jitter and no supply noise, and
CPU time is ngspice's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast (earlier run)
   * - model eye at the SA input
     - 561 ps
     - 527 ps
     - 587 ps
   * - transistor eye at the SA input (lane bench)
     - 580 ps
     - 554 ps
     - 595 ps
   * - model against transistors
     - 3.3 %
     - 4.9 %
     - 1.4 %
   * - DLL lock after ``start`` falls
     - 102.0 ns
     - 77.7 ns
     - 89.0 ns
   * - DLL phases settled after ``start`` falls
     - 109.7 ns
     - 179.9 ns
     - not measured
   * - settled P1, P2, P3 after P0
     - 623, 1245, 1868 ps
     - 625, 1249, 1874 ps
     - not measured
   * - trim steps per UI (N)
     - 27
     - 23
     - 27
   * - crosstalk push, same way and other way
     - +30.0, -23.1 ps
     - +45.4, -36.8 ps
     - +17.8, -14.9 ps
   * - CPU time: DLL, stage, trim, route, SA
     - 161, 18, 98, 111, 23 s
     - 182, 17, 64, 84, 16 s
     - 202, 52, 123, 162, 18 s
   * - CPU time in all, against 500 s at tt
     - 411 s
     - 363 s
     - 558 s

Before the DLL deck waited for the loop to settle, it took the phases 12.5 ns after ``lock`` rose.
On the present cells that gave 0, 566, 1134 and 1701 ps at slow (lock at 72.6 ns, vctl 0.869 V
against 0.804 V settled), in the lane bench's model pass at slow, and the committed tt tables, from
the DLL cells before their rework, gave 0, 618, 1236 and 1854 ps. The lock cell asserts once the
line is within 0.82 to 1.2 periods, which at slow comes about 100 ns before the end of the loop's
slow tail, so the line was still short and every step short alike. The settled steps at slow lie within
0.2 degrees of 90 (the ``dll`` bench gave 0.58 to 3.19 degrees over five mismatch samples then, and 0.55 to 3.27
degrees once it carried the slice's loads). The deck now also carries 160 fF of spine wire
on each phase, as the ``dll`` bench does, which the earlier deck left out. The two changes were not
run apart.

With the settled phases at slow, 19 of the 32 trims of each phase pass on the model (trims 0 to 2
and 10 to 25), and every phase gives the same 16-position window. Slot 0 is retimed on P3 1874 ps
after P0, and at trim 31 its decision now meets the retiming latch with 72 ps to spare, where the
earlier phases missed it by 17 to 73 ps at trims 29 to 31.

The trim path, from a DLL phase at the spine to the SA clock, is compared below with one lane's
clock path copied from the lane deck: ``levels/dll.sp`` with vctl held at the stage vctl, the 15
other spine buffers, 160 fF of spine wire and ``rx_lane`` on the code that training chose at that
corner. All are schematic runs by hand on a shared machine (load average 4 to 15 on 8 cores).
"Before" is the earlier trim deck, with one shared vbias, a kit buf_8 driving all paths, 40 fF on
each spine buffer and 19 fF on each SA clock, as read from the tables of the lane bench's own runs.
The lane deck had no spine wire then, which left P0 45.6 ps earlier at slow and the trim path 1526.3,
1090.7 and 1269.9 ps long in those runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - tt
     - fast
   * - lane's trim path (code 18, 11, 23)
     - 1558.9 ps
     - 1114.1 ps
     - 1281.4 ps
   * - trim deck before
     - 1589.3 ps
     - 1114.8 ps
     - 1273.7 ps
   * - trim deck now
     - 1559.2 ps
     - 1113.0 ps
     - 1282.6 ps
   * - retime clock before and now
     - 555, 521 ps
     - 392, 368 ps
     - 280, 264 ps
   * - supply sensitivity before and now
     - 1.54, 1.47 ps/mV
     - 0.89, 0.89 ps/mV
     - 0.55, 0.54 ps/mV
   * - trim deck CPU time now
     - 119 s
     - 129 s
     - 168 s

The whole lane bench at slow with the spine wire (``benches/lane.py --folder``, schematic lane, trim
18 on the model's training) puts each SA clock 1558.1, 1557.3, 1554.4 and 1557.9 ps after its own
spine phase (SA 0 to 3, both at vdd/2), against 1559.2 ps in that run's table. SA 2 is 3 to 4 ps
shorter than the others in the copy and in the whole lane alike, which is the SA's own offset and
not a term of the table. With the wire the lane's P0 comes 45.6 ps later, as the model's DLL deck
already had it, and the lane samples 35 ps (SA 2) earlier than the model at slow.

At slow the old deck was 30 ps long. The 40 fF on each spine buffer added 32 ps (its own edge and the
phase select's), the SA clock load about 7 ps, and the shared vbias took about 9 ps off. Its buf_8
source gave nearly the slice's spine edge at slow (101 ps from 20 to 80 % against 98 ps). N is 23, 27
and 27 as before.

P0 against the lane
-------------------

The lane bench prints where P0 rises after the mean data crossing at the SA input in the transistor
lane (``p0_position_ps``) and in the model for the same corner (``p0_model_position_ps``, from
``ClockModel`` against the model's own mean crossing), and their difference (``p0_position_error_ps``,
lane minus model). This parts the clock lane and the DLL from the phase select and trim, which
``position_error_ps`` carries as well.

Before the clock route deck, the CI lane runs (extracted pair, unshielded clock route) had P0 50.8 ps
(tt), 77.9 ps (slow) and 32.5 ps (fast) earlier than the model put it, while the model's mean data
crossing was within 2.4 ps of the lane's. We split that by hand runs on the CI runs' own netlists:
the clock route deck on the unshielded route, the DLL deck's front end alone (kit buffers, bumps,
``rx_clkbuf``), and the DLL's P0 spine driver into the lane bench's load and into the DLL deck's.

.. list-table:: P0, lane against the model before the change, in ps
   :header-rows: 1

   * - Term
     - tt
     - slow
     - fast
   * - clock route into ``rx_clkbuf`` with its own neighbour, against ``route_ps`` with four SA
       inputs and the model's crosstalk
     - -11.3
     - -18.5
     - -7.0
   * - clock TX launch against ``tx_launch_ps[0]``
     - -0.6
     - -0.6
     - -0.8
   * - ``rx_clkbuf`` on the routed edge against the DLL deck's kit-buffer edge
     - -14.9
     - -23.5
     - -11.1
   * - 160 fF of spine wire on each phase in the DLL deck, none in the lane bench
     - -30.9
     - -47.4
     - -19.8
   * - left over
     - +6.9
     - +12.1
     - +6.2
   * - in all, as measured
     - -50.8
     - -77.9
     - -32.5

Both suspected causes are real: the clock lane's last pair drives a bump and ``rx_clkbuf``, lighter
than a bump and four SA inputs, and ``rx_clkbuf`` switches sooner on the repeater's fast edge than on
the kit buffers' slow one. The largest term was neither. The DLL deck, the ``dll`` bench and the
deskew bench put 160 fF of spine wire on each phase, and the lane bench left it out, so its P0 came
early. The lane bench now carries the wire too. The clock route deck and the split of ``dll_p0_ps``
take the first three rows. What is left has the lane later by 6 to 12 ps; on the unshielded route
the deck's mean over eight edges and the lane's over 33 meet different pushes from the neighbour
(62 ps peak to peak at slow), which is of that size, and the shielded route takes that away.

Code scan on the transistor lane
--------------------------------

The training takes the model's verdict on every code it sweeps, so ``benches/code_scan.py`` (``make
code-scan CORNER=c``) runs the lane bench's whole transistor deck with the code stepped as the sweep
steps it, and puts each code's bits and errors beside the model's verdict. It scans every trim of
phase 0 and then at least eight trims of phase 1, on until the model's window has ended there (three
failing trims in a row, or a failing run that passes again), in the sweep's own order. That is each
position's canonical code and then the code of the phase before when that trim exists, so past trim
N - 1 the scan alternates between the two phases. The codes are cut into eight runs in that order,
one deck each, run side by side in folders of their own with one ngspice thread each. Each deck
starts on the code before its first one. The code register is nine kit flops on ``clk200``, as the
datapath's code flops are on the word clock, so all four SAs of the lane change code together, and
their inputs switch half a period away from its edges.

Every deck carries one receive lane on the route end, as the lane bench does. Many lanes on one route
end would load it with about 2.4 pF of SA inputs against the lane's own 210 fF and change the eye
being scanned.

==================  ==============================================  ===================================
figure              value                                           reason
==================  ==============================================  ===================================
first change        32 UI after the deck starts                     the lane deck's own settling
code held           48 UI, three word-clock cycles                  the sweep holds nine; 48 UI keep a
                                                                    deck near 2,000 CPU-s at slow
bits checked        launched 12 UI after the P0 edge under the      the sweep's credit: bits 44 to 171
                    ``clk200`` edge that sets the code, up to the   of the 33 to 175 a code holds
                    fourth before the last bit it holds: 32 a code
errors              against the PRBS7 sent, at the best offset      the sweep's checker takes any
                    within half its period                          latency
model's verdict     ``code_errors`` on the run's own tables         380 bits a code
==================  ==============================================  ===================================

The settling allowance is the credit's own. At slow a code reaches the phase selects and trims 1.15 ns
after its P0 edge, so P1's edge after it still takes the old code and its sample is taken by 2.6 ns
(1.9 ns of trim at trim 31). The first checked bit is launched 7.5 ns after the P0 edge. A lane that
needed longer to settle would show errors at the start of each code, as the sweep would see them.

Results at slow (run ``code_scan/slow``, N = 23 from the run's tables, 43 codes, every bit count 32
on the lane and 380 in the model):

===============================================  =============  ==============
codes                                            lane errors    model errors
===============================================  =============  ==============
phase 0, trims 0 to 7                            0              0
phase 0, trims 8 to 10                           3 to 5         9 to 49
phase 0, trim 11                                 0              40
phase 0, trims 12 to 30, and phase 1, 0 to 7     0              0
phase 0, trim 31                                 3              4
phase 1, trims 8 to 10                           4 to 5         11 to 49
===============================================  =============  ==============

Every code that fails on the transistors fails in the model. The model's window is one code narrower
at its early edge (phase 0 trim 11), which costs the training a code rather than giving it a false
one. Phase 0 trim 31 samples where phase 1 trim 8 does, and both fail on the eye's crossing, not on
the retime. The 16 bits checked on each deck's first code before its first change were all right.
The scan took 14,915 CPU-s: 446 for the model, 135 for the launch pass, the DLL start and the clock
lane at rest, and 1,682 to 1,971 for each deck of five or six codes (2,887 s with other runs sharing
the machine).

At tt (run ``code_scan/tt``, N = 27, 40 codes) the lane and the model agree on every code. Both fail
phase 0 trims 0, 1 and 26 to 28 and phase 1 trims 0 and 1, which sample on the same crossing, with
1 to 8 errors in 32 bits on the lane and 20 to 75 of 380 in the model, and both pass the rest. That
scan took 18,067 CPU-s (445 for the model, 114 for the start decks and 2,161 to 2,207 for each deck
of five codes).

At fast (run ``code_scan/fast``, N = 27, 44 codes, six decks side by side with ``--decks 6``) every
code that the lane failed, the model failed too. The lane fails phase 0 trim 9 and phase 1 trim 9,
with 7 and 5 errors in 32 bits, where the model gives 44 of 380. The model also fails trim 10 of
both phases (20 and 22 of 380) where the lane had none, so its window is again a code narrower than
the transistors'. That scan took 22,107 CPU-s (409 for the model, 107 for the start decks and 3,451
to 3,860 for each deck of seven or eight codes), 4,353 s of wall time beside other runs.

.. figure:: plots/code_scan.png

   Bits checked and errors on every code of the slow scan in sweep order, with the lane's and the
   model's verdicts above.

Fault
-----

``tests/faults/circuit_model_pump_swapped.patch`` swaps the ``up`` and ``dn`` pins of ``dll_cp``.
With it the DLL deck stops 200 ns after the release of ``start`` with no lock and vctl held near the
top of its range (1.155 V at tt, 1.040 V at slow, 1.220 V at fast), so the tables carry
``dll_lock_ns`` as null and the model's DLL never locks. These are runs of the DLL deck alone, in a
patched copy, at each corner. On the fast tables with that DLL, the logic bench's training case
(``tb/runner.py``) saw no ``link_up`` within 40 us of reset, where the same tables with the DLL that
locks gave ``train_us`` 12.9 and ``wake_us`` 1.31. The whole model bench has not been run with the
fault.
