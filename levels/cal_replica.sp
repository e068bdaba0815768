* Calibration replica: a reference and a scanned SA clock path on the DLL phases, compared by the scanned path's SA
.subckt cal_replica p0 p1 p2 p3 vbias r0 r1 r2 r3 s0 s1 s2 s3 b0 b1 b2 b3 b4 decision toggle vdd vss

* phase spine buffers
Xpb0 pb0 p0 vdd vss sg13g2_buf_4  $ as rx_lane: the replica loads each spine as one lane does
Xwp0 pb0 vss cparasitic c=12f     $ rx_lane's buffered-phase wire
Xpb1 pb1 p1 vdd vss sg13g2_buf_4  $ as Xpb0
Xwp1 pb1 vss cparasitic c=12f     $ as Xwp0
Xpb2 pb2 p2 vdd vss sg13g2_buf_4  $ as Xpb0
Xwp2 pb2 vss cparasitic c=12f     $ as Xwp0
Xpb3 pb3 p3 vdd vss sg13g2_buf_4  $ as Xpb0
Xwp3 pb3 vss cparasitic c=12f     $ as Xwp0

* reference path, trim at code 0
Xpsr pb0 pb1 pb2 pb3 r0 r1 r2 r3 csr vdd vss rx_phsel  $ one SA clock path of rx_lane
Xwcsr csr vss cparasitic c=3f                          $ as rx_lane's select-to-trim wire
Xtrr csr ctr vss vss vss vss vss vbias vdd vss rx_trim  $ code 0, the shortest delay
Xcbr ckr ctr vdd vss sg13g2_buf_4                      $ rx_lane's SA clock buffer
Xsar sp rp ckr qr qbr vdd vss rx_sa                    $ a lane's SA clock pin; mirror of Xsas, so both taps carry alike loads; its decision is unused
Xwckr ckr vss cparasitic c=3f                          $ as rx_lane's SA clock wire
Xwqr qr vss cparasitic c=3f                            $ as rx_lane's SA output wire

* scanned path, trim at code b
Xpss pb0 pb1 pb2 pb3 s0 s1 s2 s3 css vdd vss rx_phsel  $ as Xpsr
Xwcss css vss cparasitic c=3f                          $ as Xwcsr
Xtrs css cts b0 b1 b2 b3 b4 vbias vdd vss rx_trim      $ the trim being measured
Xcbs cks cts vdd vss sg13g2_buf_4                      $ as Xcbr
Xsas rp sp cks qs qbs vdd vss rx_sa                    $ the comparator: q = 1 when the reference tap rose first
Xwcks cks vss cparasitic c=3f                          $ as Xwckr
Xwqs qs vss cparasitic c=3f                            $ as Xwqr

* clock taps
* Each SA takes both taps, the reference tap on one input and the scanned tap on the other. Both
* taps rise after the SA's own clock (150 to 220 ps at slow), so the SA waits for them and the first
* to rise wins: it is an arbiter of the two edges, held by its NAND latch until the next edge. With
* alike taps it reads 1 from 5 to 10 ps of lead at tt. The extra load on ra delays the reference tap,
* which puts the offset at 30 to 40 ps at tt, 40 to 54 ps at slow and about 23 ps at fast, one to
* two trim steps.
Xrt1 ra ckr vdd vss sg13g2_inv_1   $ smallest kit input on the SA clock: 2 fF beside its 19 fF
Xrt2 rp ra vdd vss sg13g2_inv_4    $ drives two SA input gates (about 24 fF)
Xrs rx ra vdd vss sg13g2_inv_4     $ fixed skew: a second inv_4 input on ra, about 29 ps at tt
Xst1 sa cks vdd vss sg13g2_inv_1   $ as Xrt1
Xst2 sp sa vdd vss sg13g2_inv_4    $ as Xrt2
Xwra ra vss cparasitic c=1f
Xwrp rp vss cparasitic c=3f
Xwrx rx vss cparasitic c=1f
Xwsa sa vss cparasitic c=1f
Xwsp sp vss cparasitic c=3f

* decision out
Xdo decision qs vdd vss sg13g2_buf_1  $ keeps the route off the SA's NAND latch; decision is valid 350 ps after cks rises at slow
Xwdo decision vss cparasitic c=5f     $ route to the logic, as rx_lane's outputs

* toggle: the scanned clock divided by 16, ripple flops without reset
Xt1 t1 t1n sp t1n vdd vdd vss sg13g2_dfrbp_1      $ smallest kit flop with both outputs; any start state divides alike
Xt2 t2 t2n t1 t2n vdd vdd vss sg13g2_dfrbp_1      $ as Xt1
Xt3 t3 t3n t2 t3n vdd vdd vss sg13g2_dfrbp_1      $ as Xt1
Xt4 toggle t4n t3 t4n vdd vdd vss sg13g2_dfrbp_1  $ as Xt1
Xtd td rp vdd vss sg13g2_inv_1                    $ matches Xt1's clock input on the reference tap
Xwt1 t1 vss cparasitic c=1f
Xwt2 t2 vss cparasitic c=1f
Xwt3 t3 vss cparasitic c=1f
Xwto toggle vss cparasitic c=5f                   $ route to the logic's synchroniser
.ends cal_replica
