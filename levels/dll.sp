* DLL: reference buffer, dummy stage, four delay stages, phase spines, detector, pump, lock and bias
.subckt dll ref start p0 p1 p2 p3 vctl vbias lock vdd vss

* reference buffer
Xrb1 refb ref vdd vss sg13g2_inv_1
Xrb2 rin refb vdd vss sg13g2_inv_4

* delay line
* Xs0 only shapes the reference, so d0 carries a stage edge like every other tap; Xs5 loads d4.
Xs0 rin d0 vctl vdd vss dll_stage
Xs1 d0 d1 vctl vdd vss dll_stage
Xs2 d1 d2 vctl vdd vss dll_stage
Xs3 d2 d3 vctl vdd vss dll_stage
Xs4 d3 d4 vctl vdd vss dll_stage
Xs5 d4 d5 vctl vdd vss dll_stage

* detector buffers on every tap; d0 and d4 feed the detector, d1..d3 only match their load
Xl0 dl0 d0 vdd vss sg13g2_inv_1
Xl1 dl1 d1 vdd vss sg13g2_inv_1
Xl2 dl2 d2 vdd vss sg13g2_inv_1
Xl3 dl3 d3 vdd vss sg13g2_inv_1
Xl4 dl4 d4 vdd vss sg13g2_inv_1
Xm0 rd dl0 vdd vss sg13g2_inv_1
Xm1 dm1 dl1 vdd vss sg13g2_inv_1
Xm2 dm2 dl2 vdd vss sg13g2_inv_1
Xm3 dm3 dl3 vdd vss sg13g2_inv_1
Xm4 fd dl4 vdd vss sg13g2_inv_1

* phase spine drivers, one per tap, with a dummy on d4
* Each spine carries about 340 fF, so the drivers are large to keep their delay, and its mismatch, short.
Xa0 s0 d0 vdd vss sg13g2_inv_4
Xa1 s1 d1 vdd vss sg13g2_inv_4
Xa2 s2 d2 vdd vss sg13g2_inv_4
Xa3 s3 d3 vdd vss sg13g2_inv_4
Xa4 s4 d4 vdd vss sg13g2_inv_4
Xb0 p0 s0 vdd vss sg13g2_inv_16
Xb1 p1 s1 vdd vss sg13g2_inv_16
Xb2 p2 s2 vdd vss sg13g2_inv_16
Xb3 p3 s3 vdd vss sg13g2_inv_16
Xb4 p4 s4 vdd vss sg13g2_inv_16

* tap wires, alike on every tap
Xw0 d0 vss cparasitic c=3f
Xw1 d1 vss cparasitic c=3f
Xw2 d2 vss cparasitic c=3f
Xw3 d3 vss cparasitic c=3f
Xw4 d4 vss cparasitic c=3f
Xwp4 p4 vss cparasitic c=20f

* loop
Xpd rd fd start up dn vdd vss dll_pd
Xcp up dn start vctl vdd vss dll_cp
Xlk p0 p1 p2 p3 start lock vdd vss dll_lock
Xbi vctl vbias vdd vss dll_bias
.ends
