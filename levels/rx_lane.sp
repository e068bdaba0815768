* Receive lane: four sense amplifiers, retime, crossing into the 200 MHz domain
.subckt rx_lane inp inn p0 p1 p2 p3 vbias s0 s1 s2 s3 b0 b1 b2 b3 b4 rst
+ q0 q1 q2 q3 q4 q5 q6 q7 clk200 vdd vss

* phase spine buffers
Xpb0 pb0 p0 vdd vss sg13g2_buf_4
Xwp0 pb0 vss cparasitic c=12f
Xpb1 pb1 p1 vdd vss sg13g2_buf_4
Xwp1 pb1 vss cparasitic c=12f
Xpb2 pb2 p2 vdd vss sg13g2_buf_4
Xwp2 pb2 vss cparasitic c=12f
Xpb3 pb3 p3 vdd vss sg13g2_buf_4
Xwp3 pb3 vss cparasitic c=12f

* P2 for the second flop, with a dummy inv_4 on every other spine
Xp2i p2n pb2 vdd vss sg13g2_inv_4
Xp2t p2t p2n vdd vss sg13g2_inv_4
Xwp2n p2n vss cparasitic c=6f
Xwp2t p2t vss cparasitic c=6f
Xdq0 dq0 pb0 vdd vss sg13g2_inv_4
Xdq1 dq1 pb1 vdd vss sg13g2_inv_4
Xdq3 dq3 pb3 vdd vss sg13g2_inv_4
Xwdq0 dq0 vss cparasitic c=6f
Xwdq1 dq1 vss cparasitic c=6f
Xwdq3 dq3 vss cparasitic c=6f

* 200 MHz clock
* The divider's clock input loads pb0 about as much as an inv_2, so pb1..pb3 each carry one.
Xdiv pb0 rst c2 vdd vss clkdiv2
Xdr1 dr1 pb1 vdd vss sg13g2_inv_2
Xdr2 dr2 pb2 vdd vss sg13g2_inv_2
Xdr3 dr3 pb3 vdd vss sg13g2_inv_2
Xwdr1 dr1 vss cparasitic c=1f
Xwdr2 dr2 vss cparasitic c=1f
Xwdr3 dr3 vss cparasitic c=1f
Xc2i c2n c2 vdd vss sg13g2_inv_4
Xc2t c2t c2n vdd vss sg13g2_inv_4
Xc2o clk200 c2 vdd vss sg13g2_buf_4
Xwc2 c2 vss cparasitic c=2f
Xwc2n c2n vss cparasitic c=10f
Xwc2t c2t vss cparasitic c=10f

* SA 0, clocked on P((phase + 0) mod 4)
Xps0 pb0 pb1 pb2 pb3 s0 s1 s2 s3 cs0 vdd vss rx_phsel
Xtr0 cs0 ct0 b0 b1 b2 b3 b4 vbias vdd vss rx_trim
Xcb0 ck0 ct0 vdd vss sg13g2_buf_4
Xsa0 inp inn ck0 d0 db0 vdd vss rx_sa
Xwcs0 cs0 vss cparasitic c=3f
Xwck0 ck0 vss cparasitic c=3f
Xwd0 d0 vss cparasitic c=3f

* retime flop on P((phase + 3) mod 4)
Xpr0 pb3 pb0 pb1 pb2 s0 s1 s2 s3 cr0 vdd vss rx_phsel
Xri0 crn0 cr0 vdd vss sg13g2_inv_2
Xrt0 crt0 crn0 vdd vss sg13g2_inv_2
Xrm0 d0 crd0 crt0 m0 vdd vss dlatch
Xrs0 m0 crt0 crn0 r0 vdd vss dlatch
Xwcr0 crn0 vss cparasitic c=2f
Xwct0 crt0 vss cparasitic c=2f
* The master closes on crd, an inv_1 after the slave opens. The SA's falling decision leaves its
* SR latch a gate after the rising one, and at slow the master needs that inverter to take it at
* trim 31. The next decision comes a period later, so the overlap costs no hold.
Xrd0 crd0 crt0 vdd vss sg13g2_inv_1
Xwcd0 crd0 vss cparasitic c=1f

* second flop on P2, selected when the retime edge is P0 or P1
Xlm0 r0 p2n p2t n0 vdd vss dlatch
Xls0 n0 p2t p2n l0 vdd vss dlatch
Xsel0 r0 l0 l0 r0 s0 s1 s2 s3 x0 vdd vss rx_phsel
Xwr0 r0 vss cparasitic c=2f
Xwx0 x0 vss cparasitic c=4f

* even group on clk200 rising, held to its falling edge
Xem0 x0 c2n c2t e0 vdd vss dlatch
Xes0 e0 c2t c2n f0 vdd vss dlatch
Xeh0 f0 c2n c2t q0 vdd vss dlatch

* odd group on clk200 falling
Xom0 x0 c2t c2n o0 vdd vss dlatch
Xos0 o0 c2n c2t q4 vdd vss dlatch

* SA 1, clocked on P((phase + 1) mod 4)
Xps1 pb1 pb2 pb3 pb0 s0 s1 s2 s3 cs1 vdd vss rx_phsel
Xtr1 cs1 ct1 b0 b1 b2 b3 b4 vbias vdd vss rx_trim
Xcb1 ck1 ct1 vdd vss sg13g2_buf_4
Xsa1 inp inn ck1 d1 db1 vdd vss rx_sa
Xwcs1 cs1 vss cparasitic c=3f
Xwck1 ck1 vss cparasitic c=3f
Xwd1 d1 vss cparasitic c=3f

* retime flop on P((phase + 0) mod 4)
Xpr1 pb0 pb1 pb2 pb3 s0 s1 s2 s3 cr1 vdd vss rx_phsel
Xri1 crn1 cr1 vdd vss sg13g2_inv_2
Xrt1 crt1 crn1 vdd vss sg13g2_inv_2
Xrm1 d1 crd1 crt1 m1 vdd vss dlatch
Xrs1 m1 crt1 crn1 r1 vdd vss dlatch
Xwcr1 crn1 vss cparasitic c=2f
Xwct1 crt1 vss cparasitic c=2f
* master's closing edge, as for SA 0
Xrd1 crd1 crt1 vdd vss sg13g2_inv_1
Xwcd1 crd1 vss cparasitic c=1f

* second flop on P2, selected when the retime edge is P0 or P1
Xlm1 r1 p2n p2t n1 vdd vss dlatch
Xls1 n1 p2t p2n l1 vdd vss dlatch
Xsel1 l1 l1 r1 r1 s0 s1 s2 s3 x1 vdd vss rx_phsel
Xwr1 r1 vss cparasitic c=2f
Xwx1 x1 vss cparasitic c=4f

* even group on clk200 rising, held to its falling edge
Xem1 x1 c2n c2t e1 vdd vss dlatch
Xes1 e1 c2t c2n f1 vdd vss dlatch
Xeh1 f1 c2n c2t q1 vdd vss dlatch

* odd group on clk200 falling
Xom1 x1 c2t c2n o1 vdd vss dlatch
Xos1 o1 c2n c2t q5 vdd vss dlatch

* SA 2, clocked on P((phase + 2) mod 4)
Xps2 pb2 pb3 pb0 pb1 s0 s1 s2 s3 cs2 vdd vss rx_phsel
Xtr2 cs2 ct2 b0 b1 b2 b3 b4 vbias vdd vss rx_trim
Xcb2 ck2 ct2 vdd vss sg13g2_buf_4
Xsa2 inp inn ck2 d2 db2 vdd vss rx_sa
Xwcs2 cs2 vss cparasitic c=3f
Xwck2 ck2 vss cparasitic c=3f
Xwd2 d2 vss cparasitic c=3f

* retime flop on P((phase + 1) mod 4)
Xpr2 pb1 pb2 pb3 pb0 s0 s1 s2 s3 cr2 vdd vss rx_phsel
Xri2 crn2 cr2 vdd vss sg13g2_inv_2
Xrt2 crt2 crn2 vdd vss sg13g2_inv_2
Xrm2 d2 crd2 crt2 m2 vdd vss dlatch
Xrs2 m2 crt2 crn2 r2 vdd vss dlatch
Xwcr2 crn2 vss cparasitic c=2f
Xwct2 crt2 vss cparasitic c=2f
* master's closing edge, as for SA 0
Xrd2 crd2 crt2 vdd vss sg13g2_inv_1
Xwcd2 crd2 vss cparasitic c=1f

* second flop on P2, selected when the retime edge is P0 or P1
Xlm2 r2 p2n p2t n2 vdd vss dlatch
Xls2 n2 p2t p2n l2 vdd vss dlatch
Xsel2 l2 r2 r2 l2 s0 s1 s2 s3 x2 vdd vss rx_phsel
Xwr2 r2 vss cparasitic c=2f
Xwx2 x2 vss cparasitic c=4f

* even group on clk200 rising, held to its falling edge
Xem2 x2 c2n c2t e2 vdd vss dlatch
Xes2 e2 c2t c2n f2 vdd vss dlatch
Xeh2 f2 c2n c2t q2 vdd vss dlatch

* odd group on clk200 falling
Xom2 x2 c2t c2n o2 vdd vss dlatch
Xos2 o2 c2n c2t q6 vdd vss dlatch

* SA 3, clocked on P((phase + 3) mod 4)
Xps3 pb3 pb0 pb1 pb2 s0 s1 s2 s3 cs3 vdd vss rx_phsel
Xtr3 cs3 ct3 b0 b1 b2 b3 b4 vbias vdd vss rx_trim
Xcb3 ck3 ct3 vdd vss sg13g2_buf_4
Xsa3 inp inn ck3 d3 db3 vdd vss rx_sa
Xwcs3 cs3 vss cparasitic c=3f
Xwck3 ck3 vss cparasitic c=3f
Xwd3 d3 vss cparasitic c=3f

* retime flop on P((phase + 2) mod 4)
Xpr3 pb2 pb3 pb0 pb1 s0 s1 s2 s3 cr3 vdd vss rx_phsel
Xri3 crn3 cr3 vdd vss sg13g2_inv_2
Xrt3 crt3 crn3 vdd vss sg13g2_inv_2
Xrm3 d3 crd3 crt3 m3 vdd vss dlatch
Xrs3 m3 crt3 crn3 r3 vdd vss dlatch
Xwcr3 crn3 vss cparasitic c=2f
Xwct3 crt3 vss cparasitic c=2f
* master's closing edge, as for SA 0
Xrd3 crd3 crt3 vdd vss sg13g2_inv_1
Xwcd3 crd3 vss cparasitic c=1f

* second flop on P2, selected when the retime edge is P0 or P1
Xlm3 r3 p2n p2t n3 vdd vss dlatch
Xls3 n3 p2t p2n l3 vdd vss dlatch
Xsel3 r3 r3 l3 l3 s0 s1 s2 s3 x3 vdd vss rx_phsel
Xwr3 r3 vss cparasitic c=2f
Xwx3 x3 vss cparasitic c=4f

* even group on clk200 rising, held to its falling edge
Xem3 x3 c2n c2t e3 vdd vss dlatch
Xes3 e3 c2t c2n f3 vdd vss dlatch
Xeh3 f3 c2n c2t q3 vdd vss dlatch

* odd group on clk200 falling
Xom3 x3 c2t c2n o3 vdd vss dlatch
Xos3 o3 c2n c2t q7 vdd vss dlatch

* output wires
Xwq0 q0 vss cparasitic c=5f
Xwq1 q1 vss cparasitic c=5f
Xwq2 q2 vss cparasitic c=5f
Xwq3 q3 vss cparasitic c=5f
Xwq4 q4 vss cparasitic c=5f
Xwq5 q5 vss cparasitic c=5f
Xwq6 q6 vss cparasitic c=5f
Xwq7 q7 vss cparasitic c=5f
Xwclk clk200 vss cparasitic c=5f
.ends
