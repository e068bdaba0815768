* StrongARM sense amplifier with NAND SR latch, decides on ck rising
.subckt rx_sa inp inn ck q qb vdd vss

* tail and input pair
Xtail tail ck vss vss sg13_lv_nmos w=8u l=0.13u ng=4  $ 4/3 of the pair width: the pair, not the switch, sets the current
Xinp xn inp tail vss sg13_lv_nmos w=6u l=0.2u ng=3  $ WL = 1.2 um2 gives 5.0 mV pair offset with AVT 3.9 mV.um
Xinn xp inn tail vss sg13_lv_nmos w=6u l=0.2u ng=3  $ matched to Xinp

* cross-coupled latch
Xln outn outp xn vss sg13_lv_nmos w=2u l=0.13u ng=2  $ 1/3 of the pair: its offset divides by the pair gain
Xlp outp outn xp vss sg13_lv_nmos w=2u l=0.13u ng=2  $ matched to Xln
Xpn outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  $ restores the high side, one NAND load only
Xpp outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  $ matched to Xpn

* precharge while ck is low
Xrn outn ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ resets the output in half a UI, kept small for ck load
Xrp outp ck vdd vdd sg13_lv_pmos w=1u l=0.13u  $ matched to Xrn
Xrxn xn ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ clears the memory of the last decision on xn
Xrxp xp ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ matched to Xrxn

* NAND SR latch, outn low sets q
Xs1p q outn vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ NAND pull-up, drives the retime latch and its wire
Xs2p q qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ same as Xs1p
Xs1n q qb s1 vss sg13_lv_nmos w=1.5u l=0.13u  $ stacked pair at twice the inverter width
Xs2n s1 outn vss vss sg13_lv_nmos w=1.5u l=0.13u  $ outn at the foot: its load then does not follow the latch state
Xr1p qb outp vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ mirror of Xs1p
Xr2p qb q vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ mirror of Xs2p
Xr1n qb q r1 vss sg13_lv_nmos w=1.5u l=0.13u  $ mirror of Xs1n
Xr2n r1 outp vss vss sg13_lv_nmos w=1.5u l=0.13u  $ mirror of Xs2n

* wire loads
Xw1 tail vss cparasitic c=1f
Xw2 outn vss cparasitic c=1f
Xw3 outp vss cparasitic c=1f
Xw4 q vss cparasitic c=1f
Xw5 qb vss cparasitic c=1f
.ends
