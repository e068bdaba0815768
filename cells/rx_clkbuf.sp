* forwarded clock T/C lines to one CMOS clock
.subckt rx_clkbuf ckt ckc ck vdd vss

* self-biased complementary pair: switches at the T/C crossing
Xn1 bias ckt ns vss sg13_lv_nmos w=2u l=0.13u          ; input pair, 2 um: about 4 fF on the line
Xn2 o ckc ns vss sg13_lv_nmos w=2u l=0.13u             ; matched to Xn1
Xp1 bias ckt ps vdd sg13_lv_pmos w=4u l=0.13u          ; twice the nmos pair for a mid-rail crossing
Xp2 o ckc ps vdd sg13_lv_pmos w=4u l=0.13u             ; matched to Xp1
Xnt ns bias vss vss sg13_lv_nmos w=12u l=0.13u         ; tail, 3x the pair: the self-bias swings only 0.36 to 0.72 V at slow_cold
Xpt ps bias vdd vdd sg13_lv_pmos w=12u l=0.13u         ; tail, as wide as Xnt: a wider pmos tail delays the rise of o at slow_cold

* restore rails and drive the DLL reference input
Xi1p oa o vdd vdd sg13_lv_pmos w=1.5u l=0.13u          ; small load on the pair output
Xi1n oa o vss vss sg13_lv_nmos w=1.5u l=0.13u          ; as wide as Xi1p: oa falls as fast as it rises on the pair's slow edges
Xi2p ck oa vdd vdd sg13_lv_pmos w=4u l=0.13u           ; fan-out 3
Xi2n ck oa vss vss sg13_lv_nmos w=2u l=0.13u           ; fan-out 3

* wire loads
Xw1 bias vss cparasitic c=1f
Xw2 o vss cparasitic c=1f
Xw3 ns vss cparasitic c=1f
Xw4 ps vss cparasitic c=1f
Xw5 oa vss cparasitic c=1f
.ends
