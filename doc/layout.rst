Repeater pair layout
====================

``rep_pair`` is the one drawn block of the slice. ``layout/rep_pair.py`` draws it with gdstk from the
sizes of ``cells/rep_pair.sp`` and writes ``build/layout/rep_pair.gds`` (``make layout``); the GDS is
never committed. ``make layout-png`` redraws the picture below from the same script.

.. image:: plots/rep_pair_layout.png

Floor plan
----------

The T half is drawn on the left and mirrored about the vertical axis into the C half, so T and C see the
same devices and the same wiring. Each half has its NMOS row at the bottom over the VSS rail and its
substrate ties, and its PMOS row at the top in one n-well with the VDD rail and the well ties. Between
the rows is a 1.6 um channel that holds the gate bars and the gate ties that join each NMOS gate to its
PMOS gate.

=============  ===========================  ======================================================
device         drawn                        why
=============  ===========================  ======================================================
main NMOS      4 fingers of 7.0 um          28 um as the schematic sizes it
main PMOS      4 fingers of 11.2 um         44.8 um
surf NMOS      2 fingers of 5.6 um          11.2 um, 0.4 of the main
surf PMOS      2 fingers of 8.96 um         17.92 um
=============  ===========================  ======================================================

The fingers are long on purpose. Each drawn finger is one PSP device in the extracted netlist, and
the lane deck holds sixteen pairs (data, aggressor, clock and the clock lane's neighbour, four segments
each). With the schematic's first fingering (14, 14, 6 and 9 fingers of about 2 um), one pair extracted
into 86 devices, which would have added about half again to the lane deck's 2,400 transistors. With
4 and 2 fingers a pair extracts into 24 devices. The gate of an 11.2 um finger, contacted at one end,
adds a few ps of RC at most against a segment of 110 ps at the slow corner; the extraction is of
capacitance only, so that RC is not in any simulated figure.

Sources and drains alternate, with sources at both ends of every device. Sources run on Metal1 to the
rail. Drains carry two Via1 each into a Metal2 strap across their row; the two straps of a half are
joined by a 0.6 um Metal2 spine in the gap between the main and the surfing devices.

Cross-over wires
----------------

The surfing inverters sit next to the mirror axis. Each line's output leaves its spine on one Metal3
track (0.28 um) that crosses the axis and lands, through Via2, a Metal2 pad and Via1, on the other half's
surfing gate tie. The two tracks have the same length by the mirror, and they lie 0.28 um either side of
the middle of the channel, so that each sees the gate bars of one row below it in the same way. An unequal
surfing wire would be a skew of its own; the extraction gives the two outputs the same load to the
rails within 0.01 fF (below).

Rules
-----

The script draws to the values of the kit's KLayout deck (contact 0.16 um with 0.11 um to the gate, 0.07
um of active and poly around it, gate ends 0.18 um past the active area, Metal1 ends 0.05 um past a
contact or via, p+ implant at least 0.3 um around the PMOS rows, n-well at least 0.6 um around them).
Contacts and vias are centred on the 5 nm grid before their edges are placed; otherwise a centre on a
half grid gives a 0.155 by 0.16 um contact, which the deck reads as a contact bar.

Figures
-------

From ``signoff run signoff/rep_pair.toml`` (``make pair``): zero DRC errors in the kit's deck, LVS
matched against ``cells/rep_pair.sp``, area 264.88 um2 (12.04 by 22.00 um), extracted wiring
capacitance 36.95 fF in all (extracted layout). The extraction's capacitance by net, in fF:

=====================  ==========  ==========
net                    T           C
=====================  ==========  ==========
output to VDD          8.90        8.98
output to VSS          5.94        5.86
output to both rails   14.84       14.84
input to the rails     2.10        2.10
input to own output    0.68        0.68
input to other output  0.025       0.025
=====================  ==========  ==========

and 1.34 fF between the two outputs, through the crossing tracks.

Segment delay and skew before and after extraction
---------------------------------------------------

Each line is one run of the skew deck (``benches/skew.py``: T and C launched about 60 ps apart or more,
four segments and pairs, the aggressor pair driven), with five mismatch samples; the ranges are over the
samples. "Schematic" is ``cells/rep_pair.sp`` as it stood before the layout, with 14 fingers a main
device and 2 fF of estimated wire load on each output (``signoff sim signoff/pirwave.toml skew --corner C``
on that schematic). "Extracted" is the drawn pair's netlist from the extraction
(``signoff sim signoff/rep_pair.toml pair_skew --corner C``). At slow, the schematic with the drawn
fingering and no wire load (``--schematic``) separates the fingering from the layout's wiring. These runs used the deck's former
2 ps time step limit; the deck now steps at up to 5 ps, which moved the skew by 0.13 ps at most
(two samples at slow and at fast, design notes).

======  ==========================================  ==============  ===============  ===============  =============
corner  rep_pair                                    launched (ps)   segment, mean    slowest edge     skew out (ps)
======  ==========================================  ==============  ===============  ===============  =============
tt      schematic, estimated wire loads             71.9 to 75.3    75.6 to 76.8     86.9 to 90.0     5.18 to 6.60
tt      extracted                                   72.2 to 75.3    72.6 to 73.2     82.2 to 84.3     4.70 to 5.27
slow    schematic, estimated wire loads             89.3 to 94.0    112.8 to 114.2   128.3 to 132.2   8.71 to 10.49
slow    schematic, 4 and 2 fingers, no wire load    89.1 to 93.8    112.0 to 113.3   124.6 to 127.9   7.58 to 11.90
slow    extracted                                   89.7 to 93.9    109.5 to 110.2   122.9 to 125.2   9.14 to 9.94
fast    schematic, estimated wire loads             58.4 to 61.0    51.6 to 52.6     59.1 to 61.5     3.71 to 5.04
fast    extracted                                   58.6 to 61.0    49.1 to 49.5     57.8 to 59.5     2.32 to 2.77
======  ==========================================  ==============  ===============  ===============  =============

The segment delay is segment plus pair, in ps, over the two middle segments; the slowest edge is the
architecture's 120 ps budget, which the slow corner still misses (listed in ``signoff/pending``). The
extracted pair is 2 to 4 ps faster than its schematic although it carries about 15 fF of wiring on each
output. The schematic's devices take their junction areas and perimeters from the kit's formula for an
unextracted device, and the extracted devices from the drawn diffusion; the difference in junction
capacitance was not separated further. The skew row holds at slow with the extracted pair (9.1 to 9.9 ps
against 20 ps), and the pair's own configuration holds it there.

The lane with the extracted pair in all sixteen places (data, aggressor, clock and the clock lane's
neighbour, four segments each) is in the README's results, each figure with its run.
