* tx_driver: non-inverting two-stage line driver into bump, first segment and repeater input
.subckt tx_driver in out vdd vss

* first stage
Xn1 mid in vss vss sg13_lv_nmos w=3u l=0.13u ng=2    $ fanout 3 from the mux output inverter
Xp1 mid in vdd vdd sg13_lv_pmos w=7u l=0.13u ng=3    $ 2.3x the NMOS: a faster falling tout makes up for the mux's late rising merge node at slow

* output stage
Xn2 out mid vss vss sg13_lv_nmos w=12u l=0.13u ng=6  $ sets the 20-80 % edge near 90 ps into 0.45 pF, fanout 4 from the first stage
Xp2 out mid vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12 $ 2x the NMOS: rise matches fall

Xw mid vss cparasitic c=2f
.ends tx_driver
