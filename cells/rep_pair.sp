* rep_pair: dynamic self-controllable surfing repeater pair, inverting
.subckt rep_pair tin cin tout cout vdd vss
* Fingers of 7 and 11.2 um (main) and 5.6 and 8.96 um (surfing): each drawn finger is one PSP device in the
* extracted netlist, and 14 fingers a main device made the lane deck half as dear again; a finger this
* long adds a few ps of gate RC at most against a 120 ps segment.

* main inverters
Xtn tout tin vss vss sg13_lv_nmos w=28u l=0.13u ng=4      $ 146 fF input: h near 3 into 1 mm plus the next pair, 76 ps a segment at tt
Xtp tout tin vdd vdd sg13_lv_pmos w=44.8u l=0.13u ng=4    $ 1.6x the NMOS: equal rise and fall, so no skew of its own
Xcn cout cin vss vss sg13_lv_nmos w=28u l=0.13u ng=4      $ same as Xtn: both lines must be balanced to surf
Xcp cout cin vdd vdd sg13_lv_pmos w=44.8u l=0.13u ng=4    $ same as Xtp

* surfing inverters, each output pulls the other line
Xsn tout cout vss vss sg13_lv_nmos w=11.2u l=0.13u ng=2   $ 0.4 of the main: 1/5 left 33 ps of skew after four pairs
Xsp tout cout vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=2  $ 0.4 of the main PMOS
Xscn cout tout vss vss sg13_lv_nmos w=11.2u l=0.13u ng=2  $ mirror of Xsn
Xscp cout tout vdd vdd sg13_lv_pmos w=17.92u l=0.13u ng=2 $ mirror of Xsp

* the cross-over wires between the lines are in the layout (layout/rep_pair.py) and come from its extraction
.ends rep_pair
