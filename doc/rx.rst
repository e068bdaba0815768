Receive lane
============

The receive lane (``levels/rx_lane.sp``) samples the T and C lines with four StrongARM sense
amplifiers, one per UI of the 400 MHz cycle, and hands eight bits at a time to the RX RTL on
``clk200``. Each SA takes its clock from its own ``rx_phsel``, then its own ``rx_trim`` and a local
buffer. Every decision then goes through three stages of flops, each flop being two ``dlatch``
cells, before it reaches the output pins.

Clocking and retiming
---------------------

With phase code ``phase`` (one-hot on s0..s3), SA k samples on P((k + phase) mod 4) plus the
select and trim delay. We call (k + phase) mod 4 the SA's slot. The slot sets the bit's path and
timing, and the phase code only chooses which SA serves which slot.

The decision is retimed by a flop on the undelayed phase three UI after the SA's own,
P((k + phase + 3) mod 4). The clock reaches this flop through a second ``rx_phsel`` per SA, so it
follows the code. The SA decision must arrive before that edge, which is the latency limit of the
trim, and the next decision comes at least one UI after it.

The master latch of the retime flop closes on ``crd``, an ``inv_1`` after ``crt``, while the slave
opens on ``crt`` as usual. The SA lets a falling decision out of its SR latch a gate after a rising
one, and with the master closing on ``crn`` it needed 221 to 236 ps of setup at slow, more than
trim 31 leaves. With the later close it needs 98 to 113 ps, and 157 to 158 ps for a rising decision
(design notes, "Falling decisions missed by the retime at trim 31"). The overlap of the two latches
costs no hold, because the next decision comes a period later.

A bit retimed on P0 changes right after the P0 edge that also clocks ``clkdiv2``, so it would race
the capture. Bits retimed on P0 or P1 therefore go through one more flop on P2. A third
``rx_phsel`` per SA, wired as a data select, takes either the retimed bit or the P2 copy according
to the code. All four bits are then captured on the same P0 edge.

The capture is split into the two 4-bit groups. The even group (q0..q3) is captured on clk200
rising and held by a latch that opens on clk200 falling. The odd group (q4..q7) is captured on
clk200 falling. Both groups therefore change just after clk200 falls and are stable around the
rising edge, where the RTL samples them.

=====  =============  ================  ==========================
slot   retime edge    second flop       captured with
=====  =============  ================  ==========================
0      P3             none              the group of the next P0
1      P0             P2                the group one cycle later
2      P1             P2                the group one cycle later
3      P2             none              the group one cycle later
=====  =============  ================  ==========================

Bit order
---------

Slot 0 reaches the capture one 400 MHz cycle before slots 1 to 3 of the same sampling cycle, so a
captured group holds four consecutive serial bits in the order slot 1, 2, 3, 0. The RTL rebuilds
the stream in slot order and takes slot 0 from the previous group. This is what
``pirwave/rxorder.py`` does. The table gives the SA that holds each serial position.

==========  ===============  ==========  ==========  ==========
phase code  position 0       position 1  position 2  position 3
==========  ===============  ==========  ==========  ==========
0           SA 0, previous   SA 1        SA 2        SA 3
1           SA 3, previous   SA 0        SA 1        SA 2
2           SA 2, previous   SA 3        SA 0        SA 1
3           SA 1, previous   SA 2        SA 3        SA 0
==========  ===============  ==========  ==========  ==========

"Previous" means the group captured one 400 MHz cycle earlier. In each 8-bit word, q0..q3 is the
earlier group and q4..q7 the later one, each in SA order. For example, at phase code 3 the words
``q0..q7 = 1001 0110`` then ``0011 1100`` give the serial bits ``0100 1110 0001``: SA 1 of the first
group, then SA 2, 3 and 0 of the second, and so on. A whole-word shift is left to the bit slip that
follows.

Sense amplifier
---------------

``rx_sa`` is a StrongARM latch with a boosted tail, followed by a NAND SR latch that holds the
decision for the full 2.5 ns until the next one. The inputs arrive full swing from the last repeater
through the bump, but the SA must still resolve small inputs at the crossing, where both lines sit
near vdd / 2.

While ck is low, two PMOS hold outn and outp at vdd. The latch NMOS then lift xn and xp to about
0.2 V below vdd, and a PMOS equalizer keeps the two alike. The tail device's source (vt) is held at
vss, and ckb, the bottom plate of a 45 fF MIM capacitor on vt, sits at vdd. When ck rises, the tail
device joins the pair's sources to vt, and an inverter inside the SA pulls ckb to vss, which takes
vt to about -0.2 V. The pair discharges xn and xp with that much more gate drive than its inputs
give it. Once xn and xp are low enough the latch NMOS pass the current on to outn and outp, the
side that falls first turns off the other side's NMOS, and the PMOS restore the winner. A second,
minimum inverter raises ckd about 80 ps after ckb falls (at slow). ckd ties vt to vss, which ends
the boost and takes the winning side to 0 V. outn falling sets q high, so q is high when inp is
above inn.

Why the tail is boosted
~~~~~~~~~~~~~~~~~~~~~~~

The aperture is the time over which the pair's current still decides the race, from the tail's
turn-on until the latch takes over, and it is roughly the charge on xn and outn over the pair's
current. At the slow corners the pair's gates sit at 0.57 V, close to threshold, so the pair carries
little current. Sizing alone was tried first: the pair's area is capped by the offset on one side
and by the input capacitance on the other (about 15 fF for each of the four SAs on a lane's input),
and the best unboosted cell gave 45.0 ps at slow and 68.2 ps at slow_cold (the trials are listed
under the results). The gate drive had to come from somewhere else.

The table gives the drain current of a 1 um wide lv device at |Vgs| = 0.57 V from an operating point
(run ``devices``, model). The NMOS drain is at 0.3 V and its source at vss or below it, the PMOS
drain 0.3 V below vdd. A PMOS pair of the same input capacitance would add at most a third to the
current, and a double-tail latch still integrates on an NMOS pair at 0.57 V, so neither fixes the
slow corners. Taking the source 0.1 V below vss doubles the NMOS current at slow and more than
triples it at slow_cold, where the threshold is highest.

==========  ============  ============  ============  ============
corner      NMOS, source  NMOS, source  NMOS, source  PMOS
            at vss        at -0.1 V     at -0.3 V     at vdd
==========  ============  ============  ============  ============
slow        18.3 uA       39.7 uA       108 uA        5.3 uA
slow_cold   9.9 uA        33.6 uA       129 uA        2.5 uA
==========  ============  ============  ============  ============

All devices are 0.25 um long. Three sizes of the boost matter, each found at slow:

- The inverter that drives ckb has a 9 um NMOS and a 1.5 um PMOS, so ckb falls early on the ck ramp
  and fast. Its edge sets how fast the pair's current rises, and with it the aperture (6, 9 and 12
  um gave 28.9, 26.5 and 25.1 ps).
- The tail device is only 3 um. Its overlap capacitance couples the ck edge into vt and the tail
  node's charge from reset is dumped on vt, both against the boost (8, 5 and 3 um gave 26.5, 24.6
  and 23.7 ps with 63 fF).
- 45 fF takes vt to about -0.2 V with the inputs at the crossing. 63 fF gained only 0.5 ps, and the
  capacitor's charge is most of the SA's energy.

The boost has two hazards that the layout and a reliability review must take up. With full-swing
inputs, vt reaches -0.32 V at slow, -0.31 V at tt and -0.30 V at fast, so the n+ diffusions on vt
(the tail device, the reset device and ckd's device) are forward biased to the substrate by that
much for some tens of picoseconds each cycle, and they want a guard ring. A pair device whose input
is at vdd then sees up to 1.34 V between gate and source at slow, 1.37 V at tt and 1.38 V at fast,
and the tail device up to 1.36 V, which is more than the 1.2 V supply of the core devices. The
kit's ngspice model card for the lv devices sets its safe-operating-area
checks at 1.6 V for gate to source, drain and bulk and states 1.5 V as the maximum drain to source
voltage, so these pulses stay inside what the model card allows. The kit's process specification,
which would give the lifetime rating, was not read. The plain deck ``benches/rx_sa_boost.sp``
prints these figures at any corner (``make deck DECK=benches/rx_sa_boost.sp CORNER=fast``, runs
``boost_final_<corner>``, schematic).

The forward-biased junctions conduct little. The trips part of the rx_sa bench runs one more SA,
which decides low and then high on complementary full-swing inputs, and sums the forward current of
the source and drain junctions of every NMOS in the SA. The current is the model's own DC junction
current (PSP's ``ijs`` and ``ijd`` of each device), because the bulk pins carry mostly the charge
of the junction and gate-bulk capacitances. On the three devices on vt that charge reaches 57 uA on
the clock edges at slow (run ``sa_junction/explore/bulk_slow``). At the hot corners 90 % or more of
the junction current flows in those three devices. The rest flows in the pair, latch and NAND
devices, whose nodes (tail, xn, xp, outn, outp and r1) follow vt to between -0.2 and -0.25 V at
slow. The mean is taken over the second decision's 2.5 ns clock period (runs
``sa_junction/<corner>``):

============  =========  ============  ============
corner        lowest vt  peak current  mean current
============  =========  ============  ============
tt            -0.306 V   0.30 pA       3.1 fA
slow          -0.319 V   2.36 nA       26.5 pA
fast          -0.295 V   0.82 fA       0.004 fA
slow_cold     -0.326 V   1.6 fA        0.026 fA
fast_hot_low  -0.260 V   0.44 nA       3.0 pA
slow_bcs      -0.280 V   0.77 nA       7.6 pA
fast_wcs      -0.333 V   2.1 fA        0.014 fA
============  =========  ============  ============

The current follows the temperature far more than the depth of vt, so the three 125 C corners
carry nearly all of it.

The boost's fast edge also kicks both inputs through the pair's gate capacitance. The kick is the
same on both sides only if inp and inn see the same source impedance. With inn held stiff and inp
through 100 ohm, the aperture part at slow gave 90.0 ps starting 33 ps before the SA clock (run
``stiff_inn_slow``), against 26.5 ps with 100 ohm on both. In the lane T and C come through matched
drivers and bumps, so the bench's matched inputs stand for it, but any mismatch of the two source
impedances turns the kick into an offset.

Other choices
~~~~~~~~~~~~~

Three choices of the unboosted cell are kept:

- The pair is long (L = 0.25 um). The kit's halo implants raise the threshold of short devices, so
  at 0.57 V a longer device carries more current per um of width (9.6, 16.9, 18.3 and 18.5 uA for
  0.13, 0.20, 0.25 and 0.30 um at slow), and the width sets the drain capacitance. With the boost a
  7 um x 0.18 um pair of the same area gained 1 ps, which was not worth its wider drains.
- xn and xp are not pulled to vdd. They start where the latch NMOS leave them, so the pair has less
  to discharge before the latch conducts. Without the equalizer the input held during reset left a
  memory of more than 20 mV.
- The latch NMOS have xn and xp on their inner diffusion (two fingers, source and drain swapped),
  which takes about 2 ps off the aperture at slow.

The pair's area (5 um x 0.25 um) gives 3.9 x sqrt(2) / sqrt(1.25) = 4.9 mV of offset from the
threshold mismatch of the kit (``sg13g2_lv_nmos_delvto_mm``, 3.9 mV.um). Because the latch takes
over sooner than in a precharged StrongARM, the latch NMOS add about as much again. Before the
boost, runs with one group of devices mismatched at a time gave, at slow with 0.8 um latch NMOS,
5.1 mV for the pair, 4.6 mV for the latch NMOS, 0.3 mV for the latch PMOS and 0.9 mV for all the
others (16 samples each). The boost lowers the pair's gain, so the latch NMOS count for more, and
they are now 3.2 um wide (the offset trials are under the results).

Sense amplifier bench
---------------------

``benches/rx_sa.py`` simulates the SA alone as the lane uses it. Each SA is clocked through an
``sg13g2_inv_4``, which stands in for the trim's output stage, and its own ``sg13g2_buf_4`` with
3 fF of wire. q drives the retime latch, and both inputs come through 100 ohm. ``--parts`` picks
some of its four parts, all four by default:

=========  ==================================================================================
part       what it measures
=========  ==================================================================================
aperture   10 and 90 % points after the SA clock pin, from input steps of cm - 180 mV to
           cm + 20 mV and of cm - 20 mV to cm + 180 mV
trips      the input that overturns the previous decision, after a low and after a high one,
           and the boost's junction current with full-swing inputs
offset     offset of 32 SAs with the kit's mismatch models
load       capacitance of inp, of the SA clock pin and of the buffer input, and the energy
           of a decision
=========  ==================================================================================

The aperture uses one SA per step time, in three rounds of one deck each. The first round puts
12 step times over 500 ps after the clock source edge, which holds every corner's clock path. The
next rounds put 11 and then 7 step times inside the bracket around the first flip, so the last
bracket is under 0.5 ps wide. The first flip is taken because a step that lands during
regeneration can kick the latch back. Decisions are read 1.2 ns after the SA clock pin. An SA whose
q is then still between 20 and 80 % of the supply sits at the turn within one step, so it is left
out of its round, and more than one in a group fails the run. The trips part searches -12 to
+30 mV in the same way (6, 7 and 5 inputs, 0.2 mV at the end), with the first decision taken on
100 mV and the second one period later.

The offset part halves every SA's bracket seven times from +-40 mV (0.6 mV at the end), one deck a
halving. Each deck holds the same SAs in the same order, so the fixed seed (1, or ``--seed``) puts
the same mismatch draws on the same devices every time. An SA that has not resolved on its midpoint
sits on its offset, so its bracket closes to the middle half. That is allowed only on brackets of
2.5 mV or less and for two SAs a halving, and an offset beyond +-40 mV fails the run. Under signoff
the offset part needs the mismatch header of a sampled row, and fails without one. The load part
takes the capacitances from an AC analysis at 100 MHz with ck held low and held high, and the
energy from the charge that the SA's own supply and its buffer's deliver over two decisions on
inputs that alternate by +-50 mV.

The time step is limited to 5 ps. The input steps and the clock are breakpoints of their sources,
and at slow a 1 ps limit gave the same aperture to 0.02 ps for three times the CPU time (runs
``tmax1_slow`` and ``final_slow``). At slow the four parts cost 53, 47, 172 and 13 CPU-s, so the
aperture and trips parts together cost about 100 CPU-s. The junction deck of the trips part
costs 0.7 to 1.2 CPU-s at any corner.

Sense amplifier results
-----------------------

The figures come from schematic runs of ``PIRWAVE_CORNER=<corner> python3 benches/rx_sa.py``
(runs ``final_<corner>``). The offset is the sigma of 32 SAs (seed 1), with their mean in brackets.
The trips are the inputs that overturn a low and a high decision.

============  ========  ==========  ===============  ==============  ======
corner        aperture  10 % point  offset           trips           CPU-s
============  ========  ==========  ===============  ==============  ======
tt            18.5 ps   22.8 ps     8.2 mV (-0.2)    -0.7 / +0.5 mV  256
slow          26.5 ps   32.6 ps     8.3 mV (-0.2)    +0.5 / -1.4 mV  286
fast          14.2 ps   15.3 ps     8.5 mV (-0.4)    -1.2 / +0.9 mV  258
slow_cold     20.4 ps   36.4 ps     7.8 mV (-0.3)    -0.9 / +1.9 mV  234
fast_hot_low  21.8 ps   16.1 ps     9.3 mV (-0.2)    -1.1 / +0.2 mV  238
slow_bcs      27.5 ps   32.4 ps     8.4 mV (-0.3)    +0.3 / -1.0 mV  279
fast_wcs      14.7 ps   14.9 ps     8.6 mV (-0.3)    -1.1 / +0.9 mV  234
============  ========  ==========  ===============  ==============  ======

The unboosted cell gave, on the same bench:

============  ========  ==============
corner        aperture  offset
============  ========  ==============
tt            30.8 ps   7.3 mV (+1.3)
slow          45.0 ps   7.7 mV (+1.3)
fast          21.3 ps   7.5 mV (+1.2)
slow_cold     68.2 ps   6.5 mV (+1.1)
fast_hot_low  26.0 ps   9.1 mV (+1.1)
slow_bcs      44.5 ps   7.7 mV (+1.3)
fast_wcs      21.3 ps   7.5 mV (+1.2)
============  ========  ==============

The aperture now meets 30 ps at slow and 40 ps at every corner and crossing, and the offset stays
under 10 mV. The boost moves the 10 % point about 5 ps later at slow, because the pair only
conducts well once ckb has fallen. The boost costs clock load and energy. Figures at tt, with the
unboosted cell in brackets:

==========================================  ============================
figure                                      tt
==========================================  ============================
inp capacitance, ck low / high              4.7 / 14.8 fF (4.7 / 14.8)
SA clock pin, ck low / high                 17.9 / 25.7 fF (8.3 / 14.5)
``sg13g2_buf_4`` input, the trim's load     3.5 / 3.0 fF (3.5 / 3.0)
energy of a decision, SA                    161.4 fJ (49.6)
energy of a decision, its clock buffer      79.7 fJ (56.1)
==========================================  ============================

The input capacitance does not change, because the pair does not. It reaches 16.1 fF with ck high
at fast and fast_wcs, the most of any corner. The trim sees the same buffer input. The SA clock pin
carries the ckb inverter, so its own ``sg13g2_buf_4`` has about 10 fF more to drive. Most of the
energy is the boost capacitor, charged from the SA's supply once a decision (45 fF at 1.2 V is 65
fJ), and the rest is the ckb inverter and the wider latch. One decision a bit adds about 0.14
pJ/bit to a lane's receive energy.

The model's SA tables (``sa_tables`` in ``pirwave/characterise.py``, run alone, run
``sa_tables_slow``) give at slow, in ps:

================  ==========  ==============
figure            this cell   unboosted cell
================  ==========  ==============
setup             -32.0       -27.8
hold              40.0        43.7
clock-to-q        260.0       281.0
retime d to q     193.0       193.6
================  ==========  ==============

The boost takes 21 ps off the clock-to-q at slow, because a large input now also decides sooner.

``benches/rx.py`` at slow, at trim 31 and phase code 0 only (24 bits of PRBS7, vctl ratio 0.7053
given, schematic), gave a worst retime slack of 214.9 ps with this cell (run ``rx_slow_final2``) and
207.8 ps with the unboosted cell (run ``rx_slow_unboosted``). Both runs count 6 bit errors of 24,
while every SA decision in the boosted run agrees with the input at its clock edge, so the errors
arise after the SA and do not come from the boost. They were falling decisions that the retime
master missed, and with the master closing later (above) the same run gives 0 errors in 24 (run
``rx_slow_fixed``). Trims 24 to 30 were not run. The bench's own
aperture deck drives inn stiff and inp through 100 ohm, so because of the boost's kick it gives 96.2 ps at
slow for this cell (39.0 ps for the unboosted one), and its decisions are now read 1.45 ns after the
clock source, because a late step can take more than 300 ps to resolve at slow.

The aperture trials below were each the aperture part at slow on a variant (runs under ``var``).
Each row changes the row before it only in what it names, except where a row names a size again
to say which earlier row it starts from.

==================================================================  ========
variant at slow                                                     aperture
==================================================================  ========
unboosted cell                                                      45.0 ps
boost of 30 fF, ckb inverter 3 um / 3 um, tail 8 um                 37.9 ps
ckb inverter skewed, 4 um NMOS / 1 um PMOS                          33.1 ps
45 fF, ckb inverter 5 um / 1.5 um                                   30.8 ps
63 fF, ckb NMOS 6 um                                                29.4 ps
latch NMOS at 1.6 um                                                29.8 ps
63 fF, latch PMOS at 1.2 um                                         28.9 ps
pair 7 um x 0.18 um                                                 27.9 ps
latch PMOS 1.2 um, ckb NMOS 9 um                                    26.5 ps
ckb NMOS 12 um                                                      25.1 ps
ckb NMOS 9 um, tail 5 um                                            24.6 ps
tail 3 um                                                           23.7 ps
tail 5 um, 45 fF                                                    25.1 ps
45 fF, tail 3 um, latch PMOS back at 0.7 um                         24.6 ps
latch NMOS at 2.4 um                                                25.6 ps
this cell (latch NMOS at 3.2 um)                                    26.5 ps
==================================================================  ========

The row with 45 fF, a 3 um tail and 0.7 um latch PMOS gave 18.5 ps at slow_cold but 11.0 mV of
offset at slow (7.7 mV unboosted). The boost pushes the pair towards strong inversion, where it has
less gain per unit of current, so the latch's own mismatch counts for more. The offset part on its
variants gave:

==================================================  ========  ============
variant                                             slow      fast_hot_low
==================================================  ========  ============
latch NMOS at 1.2 um                                11.0 mV
the same with a 30 fF boost                         10.4 mV
latch NMOS at 1.6 um                                10.0 mV
latch NMOS at 2.4 um                                8.8 mV    9.6 mV
latch NMOS at 3.2 um (this cell)                    8.3 mV    9.3 mV
==================================================  ========  ============

Before the boost, sizing alone was tried (the unboosted trials, each the aperture part at slow):

==================================================================  ========
variant at slow                                                     aperture
==================================================================  ========
previous cell                                                       70.5 ps
pair 9.2 um x 0.13 um, tail 12 um, smaller latch PMOS and NAND      74.3 ps
previous cell with the latch PMOS at 1.5 um, NAND 1 um, reset 0.6   63.4 ps
the same with latch NMOS at 1.2 um                                  58.7 ps
the same with latch NMOS at 3 um                                    69.1 ps
previous cell with the pair at 12 um x 0.2 um and a 16 um tail      49.7 ps
every latch, NAND and reset device small, pair 6 um x 0.2 um        50.2 ps
smaller still, pair 5 um x 0.25 um                                  47.8 ps
smaller still, pair 4 um x 0.3 um                                   51.6 ps
pair 5 um x 0.25 um, xn and xp evened rather than pulled to vdd     44.0 ps
the same with an ``sg13g2_buf_8`` for the SA clock                  42.6 ps
the same with a 5 um tail                                           47.8 ps
xn and xp neither pulled up nor evened                              no turn
xn and xp on the latch's inner diffusion, 0.3 um equalizer          41.2 ps
the unboosted cell (latch NMOS at 1.2 um)                           45.0 ps
==================================================================  ========

"No turn" means that the decision did not follow +20 mV applied 175 ps before the clock, after
180 mV of the other sign during reset. A stronger SA clock buffer gains little, because the tail's
edge is not what limits the SA, so the lane keeps its ``sg13g2_buf_4``.

Results
-------

All figures come from ``benches/rx.py`` at tt, on schematics with estimated wire loads and the
project cells (``dlatch``, ``clkdiv2``, ``rx_trim``, ``dll_bias``, ``bump_esd``). The data is
driven by kit inverters into ``bump_esd``, the phases come from PULSE sources through kit buffers,
vctl is 0.644 V from a divider into ``dll_bias``, and the trim is at code 16 unless said
otherwise. The pattern is five fixed words and 127 bits of PRBS7, so each pattern run checks 167
bits. The top trim codes were run with 16 bits of PRBS7 each. These runs, and those at slow below,
were made with the previous ``rx_sa``, so their SA figures are those of the previous cell.

=========================================  ===============  ===================================
figure                                     tt               condition
=========================================  ===============  ===================================
bit errors, phase code 0                   0 of 167
bit errors, phase code 3                   0 of 167
bit errors, trim 24, 28 and 31             0 of 80
SA clock-to-q, worst                       168 ps           SA clock at 50 % to q at 50 %
SA aperture, 10 to 90 %                    42 ps            23 to 65 ps after the SA clock edge
retime setup, worst                        834 ps           trim 16
retime setup, worst                        644 ps           trim 24
retime setup, worst                        552 ps           trim 28
retime setup, worst                        476 ps           trim 31
retime hold, worst                         1.58 ns
P2 flop setup and hold, worst              370 ps, 1.46 ns
capture setup and hold, worst              428 ps, 1.10 ns
q0..q7 stable before clk200 rising         2.28 ns
q0..q7 stable after clk200 rising          2.56 ns
phase to SA clock, trim 16 and 31          1.20, 1.56 ns    from the bench phase source
rx_phsel delay, rising                     183 ps           into a kit buf_4 and 3 fF
rx_phsel spread over the four inputs       0.8 ps           worst of rising and falling
=========================================  ===============  ===================================

The aperture is measured with an input step from 0.6 V - 180 mV to 0.6 V + 20 mV, and from
0.6 V - 20 mV to 0.6 V + 180 mV, swept in 3 ps steps around the SA clock. The first step flips
the decision where 90 % of the SA's sampling weight lies after it, and the second where 10 %
does. The aperture misses its 40 ps budget by 2 ps.

Setup and hold are taken at the master latch of each flop, from the last and next change of its
data to the edge that closes it. The P2 flop and the capture have less than one UI of setup,
because the clock-to-q of the flop before them and the data select come out of that UI.

Codes 24 and 31 ran at phase codes 0 and 3, and code 28 at phase code 3. The code 24 and 28 runs
reused the calibration of the full run. The runs above used a PRBS7 generator
inside the bench, and the bench now takes ``pirwave/prbs.py``, whose sequence starts at another
point of the same PRBS7. They were also made with the first ``rx_trim``, which had one slow node
an edge, and have not been repeated with the split trim described in the deskew page.

Results at slow
---------------

The split trim is longer than the first one, so the retime three UI after the SA's phase was
checked at slow (1.14 V, 125 C) over the top eight trim codes. The runs are schematic, with vctl
from the stage chain at slow (0.797 V and 0.804 V in the two parts), and were made in two parts::

    PIRWAVE_CORNER=slow python3 benches/rx.py --out build/work/trim/rx_slow_a --phases 1,2 --sweep-phases ""
    PIRWAVE_CORNER=slow python3 benches/rx.py --out build/work/trim/rx_slow_b --phases "" --sweep-phases 0,3

The retime slack is the setup figure of the retime flop's master latch, from the last change of
the SA's decision to the edge that closes the latch. Each SA's figure is the worst over trims 24 to
31 at that phase code. The last two runs (trims 30 and 31 at phase code 3) took an ``rx_sa``
whose SR latch has its stacked inputs swapped, a change made while the sweep ran. Their SA
clock-to-q and slack agree with the same trims at phase code 0 within 4 ps.

=========================================  =====================  ===========================
figure                                     slow                   run
=========================================  =====================  ===========================
bit errors, phase codes 1 and 2, trim 16   0 of 167 each          rx_slow_a
bit errors, trims 24 to 31, phase 0 and 3  0 of 384 (24 a run)    rx_slow_b
retime slack, phase 0, SA 0 to 3           242, 245, 245, 241 ps  rx_slow_b, worst at trim 31
retime slack, phase 3, SA 0 to 3           239, 240, 243, 243 ps  rx_slow_b, worst at trim 31
retime setup, trim 16                      636 ps                 rx_slow_a
retime setup, trims 24 to 31               428, 405, 375, 349,    rx_slow_b, worst SA
                                           321, 293, 266, 239 ps
SA clock-to-q, worst                       240 ps                 rx_slow_a
P2 flop setup and hold, worst              258 ps, 1.55 ns        rx_slow_a
capture setup and hold, worst              339 ps, 1.04 ns        rx_slow_a
phase to SA clock, trim 16 and 31          1.50, 1.90 ns          rx_slow_a
rx_phsel delay and spread                  260 ps, 1.1 ps         rx_slow_a
SA aperture, 10 to 90 %                    57 ps                  rx_slow_a
CPU time                                   1217 s, 2320 s         rx_slow_a, rx_slow_b
=========================================  =====================  ===========================

The retime three UI after the SA's phase keeps at least 239 ps of setup at slow on every SA at
the top code, and the slack falls by about 27 ps a code, the trim step. We therefore keep the rule
of one retime edge three UI after the SA's own for all trim codes. The trim's mismatch (deskew page)
moves an SA's clock by a few tens of picoseconds, well inside that slack. Both runs exit non-zero
because the SA aperture (57 ps at slow) is over its 40 ps budget, an open item of ``rx_sa``.

The split trim was also run at tt (``PIRWAVE_CORNER=tt python3 benches/rx.py --out
build/work/trim/rx_tt --phases 0 --sweep-phases 3 --sweep-codes 31``): phase code 0 gave 0 errors in
167 bits, trim 31 at phase code 3 gave 0 in 24 with 483 to 489 ps of retime slack, and the phase to
SA clock delay was 1.22 ns at trim 16 and 1.57 ns at trim 31. The fast corner and phase codes 1 and
2 at tt were not run with the split trim.
