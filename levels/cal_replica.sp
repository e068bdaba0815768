* Calibration replica: a reference and a scanned SA clock path on the DLL phases, and an arbiter that says which edge came first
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
Xsar vdd vss ckr qr qbr vdd vss rx_sa                  $ a lane's SA on the clock, its inputs held apart so it decides every cycle as a lane's does; its decision is unused
Xwckr ckr vss cparasitic c=3f                          $ as rx_lane's SA clock wire
Xwqr qr vss cparasitic c=3f                            $ as rx_lane's SA output wire

* scanned path, trim at code b
Xpss pb0 pb1 pb2 pb3 s0 s1 s2 s3 css vdd vss rx_phsel  $ as Xpsr
Xwcss css vss cparasitic c=3f                          $ as Xwcsr
Xtrs css cts b0 b1 b2 b3 b4 vbias vdd vss rx_trim      $ the trim being measured
Xcbs cks cts vdd vss sg13g2_buf_4                      $ as Xcbr
Xsas vdd vss cks qs qbs vdd vss rx_sa                  $ as Xsar
Xwcks cks vss cparasitic c=3f                          $ as Xwckr
Xwqs qs vss cparasitic c=3f                            $ as Xwqr

* clock taps
Xrt1 ra ckr vdd vss sg13g2_inv_1   $ smallest kit input on the SA clock: 2 fF beside its 19 fF
Xrt2 rp ra vdd vss sg13g2_inv_4    $ sharp tap edges keep the arbiter's undecided window short
Xrs rx ra vdd vss sg13g2_inv_4     $ fixed skew: a second inv_4 input on ra delays the reference tap, so t0 is 1 or more
Xst1 sa cks vdd vss sg13g2_inv_1   $ as Xrt1
Xst2 sp sa vdd vss sg13g2_inv_4    $ as Xrt2
Xwra ra vss cparasitic c=1f
Xwrp rp vss cparasitic c=3f
Xwrx rx vss cparasitic c=1f
Xwsa sa vss cparasitic c=1f
Xwsp sp vss cparasitic c=3f

* arbiter
* Two NAND2s cross-coupled: both taps low leaves a1 and a2 high, and the first tap to rise pulls its
* own output low and holds the other high until both taps fall. rx_sa can't be the arbiter: its
* boost takes its tail below vss while both taps are still low, which draws the latch to mid-rail
* before either tap rises, and under one slow mismatch sample it then stalled on the first tap and
* decided for the second.
Xa1 a1 rp a2 vdd vss sg13g2_nand2_1  $ low when the reference tap rose first; the same pins on both sides keep the pair alike
Xa2 a2 sp a1 vdd vss sg13g2_nand2_1  $ mirror of Xa1
Xwa1 a1 vss cparasitic c=1f
Xwa2 a2 vss cparasitic c=1f
* Hold: the winner sets or resets a NAND latch while both taps are high. The loser's arbiter output
* stays high, so it marks the winner: a2 high with both taps high sets the latch, a1 high resets it.
* When the winning tap falls first, the winner's output rises and the loser's dips until the other
* tap falls too; the taps in the NAND3s have closed the latch's inputs by then. Taps within the
* arbiter's own delay of each other can set and reset it in turn, and the last one holds.
Xset setn a2 rp sp vdd vss sg13g2_nand3_1  $ low while both taps are high and a2 is high (the reference won)
Xrst rstn a1 rp sp vdd vss sg13g2_nand3_1  $ mirror of Xset: low while the scanned tap won
Xq q setn qb vdd vss sg13g2_nand2_1        $ NAND latch: q = 1 when the reference tap rose first, held until the next cycle's winner
Xqb qb rstn q vdd vss sg13g2_nand2_1       $ mirror of Xq
Xwst setn vss cparasitic c=1f
Xwrs rstn vss cparasitic c=1f
Xwq q vss cparasitic c=1f
Xwqb qb vss cparasitic c=1f

* decision out
Xdo decision q vdd vss sg13g2_buf_2  $ the route to the logic: buf_2 gains about 30 ps over buf_1 on the decision's path
Xdd dd qb vdd vss sg13g2_buf_2       $ mirror load on qb, so the latch is alike both ways; its output is unused
Xwdo decision vss cparasitic c=5f    $ route to the logic, as rx_lane's outputs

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
