dlatch: clock-to-q, d-to-q, setup and hold into the next latch
.param trise=3.5n tfall=3.5n

Vdd vdd 0 {vdd}
Vss vss 0 0

* complementary clocks through kit inverters, 400 MHz, ck high at the start and falling at 0.5 ns
Vck cks 0 PULSE(0 {vdd} 0.5n 40p 40p 1.21n 2.5n)
Vckb ckbs 0 PULSE({vdd} 0 0.5n 40p 40p 1.21n 2.5n)
Rck cks ckin 100
Rckb ckbs ckbin 100
Xck ck ckin vdd vss sg13g2_inv_4
Xckb ckb ckbin vdd vss sg13g2_inv_4
Xwck ck vss cparasitic c=10f
Xwckb ckb vss cparasitic c=10f

* latch 1: d settles while ck is low (clock-to-q), then changes while ck is high (d-to-q)
Vd1 d1s 0 PWL(0 0 1.0n 0 1.04n {vdd} 3.5n {vdd} 3.54n 0 5.0n 0 5.04n {vdd} 7.2n {vdd} 7.24n 0)
Rd1 d1s d1in 100
Xd1a d1b d1in vdd vss sg13g2_inv_1
Xd1b d1 d1b vdd vss sg13g2_inv_1
X1 d1 ck ckb q1 vdd vss dlatch

* latches 2 and 3: one d edge near the closing edge at 3.0 ns, rising and falling
* These edges come from behavioural sources, which set no breakpoint. A PWL corner at a bisected time
* can fall 1e-22 s after a time point on the 1 ps step grid, and the step onto it fails as too small.
Bd2 d2s 0 V = {vdd} * min(max((time - {trise}) / 40p, 0), 1)
Rd2 d2s d2in 100
Xd2a d2b d2in vdd vss sg13g2_inv_1
Xd2b d2 d2b vdd vss sg13g2_inv_1
X2 d2 ck ckb q2 vdd vss dlatch
Bd3 d3s 0 V = {vdd} * (1 - min(max((time - {tfall}) / 40p, 0), 1))
Rd3 d3s d3in 100
Xd3a d3b d3in vdd vss sg13g2_inv_1
Xd3b d3 d3b vdd vss sg13g2_inv_1
X3 d3 ck ckb q3 vdd vss dlatch

* loads: the next latch plus 18 fF of wire, about four 1 um / 2 um inverters
X1n q1 ckb ck n1 vdd vss dlatch
X2n q2 ckb ck n2 vdd vss dlatch
X3n q3 ckb ck n3 vdd vss dlatch
Xw1 q1 vss cparasitic c=18f
Xw2 q2 vss cparasitic c=18f
Xw3 q3 vss cparasitic c=18f

.control
tran 1p 8.5n
let half = 0.5 * v(vdd)[0]
meas tran tcq_rise trig v(ck) val=$&half rise=1 targ v(q1) val=$&half rise=1
meas tran tcq_fall trig v(ck) val=$&half rise=2 targ v(q1) val=$&half fall=1
meas tran tdq_rise trig v(d1) val=$&half rise=2 targ v(q1) val=$&half rise=2
meas tran tdq_fall trig v(d1) val=$&half fall=2 targ v(q1) val=$&half fall=2
let low = 0.4 * half
let high = 1.6 * half
meas tran ck_rise trig v(ck) val=$&low rise=1 targ v(ck) val=$&high rise=1
meas tran q_rise trig v(q1) val=$&low rise=1 targ v(q1) val=$&high rise=1
meas tran q_fall trig v(q1) val=$&high fall=1 targ v(q1) val=$&low fall=1

* setup by bisection on the d edge time: early edges are captured, late ones are not
let supply = v(vdd)[0]
setplot const
let half = 0.5 * tran1.supply
let early_r = 2.6n
let late_r = 3.4n
let early_f = 2.6n
let late_f = 3.4n
let n = 0
while n < 10
  let mid_r = (early_r + late_r) / 2
  let mid_f = (early_f + late_f) / 2
  alterparam trise = $&mid_r
  alterparam tfall = $&mid_f
  reset
  tran 1p 4.2n
  let tend = time[length(time) - 1]
  if tend < 4.2n - 1p
    echo error: bisection run $&n stopped at $&tend s
  end
  if v(q2)[length(v(q2)) - 1] > half
    set caught_r = 1
  else
    set caught_r = 0
  end
  if v(q3)[length(v(q3)) - 1] < half
    set caught_f = 1
  else
    set caught_f = 0
  end
  setplot const
  if $caught_r = 1
    let early_r = mid_r
  else
    let late_r = mid_r
  end
  if $caught_f = 1
    let early_f = mid_f
  else
    let late_f = mid_f
  end
  let n = n + 1
end

* a last run at the boundary gives the pin times
let bound_r = (early_r + late_r) / 2
let bound_f = (early_f + late_f) / 2
let step = late_r - early_r
alterparam trise = $&bound_r
alterparam tfall = $&bound_f
reset
tran 1p 4.2n
let tend = time[length(time) - 1]
if tend < 4.2n - 1p
  echo error: boundary run stopped at $&tend s
end
meas tran ck_close when v(ck)=$&half fall=2
meas tran d2_pin when v(d2)=$&half rise=1
meas tran d3_pin when v(d3)=$&half fall=1
let setup_rise_ps = 1e12 * (ck_close - d2_pin)
let setup_fall_ps = 1e12 * (ck_close - d3_pin)
let hold_rise_ps = -setup_rise_ps
let hold_fall_ps = -setup_fall_ps
let bisect_step_ps = 1e12 * step
print setup_rise_ps setup_fall_ps hold_rise_ps hold_fall_ps bisect_step_ps
.endc
