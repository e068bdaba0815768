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

``rx_sa`` is a StrongARM latch with PMOS precharge on its outputs and internal nodes, followed by a
NAND SR latch that holds the decision for the full 2.5 ns until the next one. The inputs arrive
full swing from the last repeater through the bump, but the SA must still resolve 50 mV at the
crossing, where both inputs sit near 0.6 V.

The input pair sets the offset. The kit gives a threshold sigma of 3.9 mV.um per device
(``sg13g2_lv_nmos_delvto_mm``), so a pair of W x L = 6 um x 0.2 um gives
3.9 x sqrt(2) / sqrt(1.2) = 5.0 mV. The latch pair (2 um x 0.13 um) adds about 3.6 mV referred to
the input, and the pair's beta mismatch about 1 mV, for about 6.4 mV in total against the 10 mV
budget. This is a hand estimate, and no mismatch run has been made yet.

Results
-------

All figures come from ``benches/rx.py`` at tt, on schematics with estimated wire loads and the
project cells (``dlatch``, ``clkdiv2``, ``rx_trim``, ``dll_bias``, ``bump_esd``). The data is
driven by kit inverters into ``bump_esd``, the phases come from PULSE sources through kit buffers,
vctl is 0.644 V from a divider into ``dll_bias``, and the trim is at code 16 unless said
otherwise. The pattern is five fixed words and 127 bits of PRBS7, so each pattern run checks 167
bits. The top trim codes were run with 16 bits of PRBS7 each.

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
