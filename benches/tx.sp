tx lane bench: PRBS7 words from the RTL flops to the T and C outputs
* The flops take word w (bits 8w-8 .. 8w-1 of PRBS7 x^7 + x^6 + 1, seed all ones) at the
* clk200 edge at w x 5 ns, w = 1 .. 9, and b0 of word 1 leaves in the UI from 7.5 ns.

.include levels/tx_lane.sp

Vdd vdd 0 {vdd}
Vtx vtx 0 {vdd}

* clocks, ph_k rising at k x 625 ps
Vclk clksrc 0 PULSE(0 {vdd} 0 40p 40p 2460p 5n)
Vph0 phsrc0 0 PULSE(0 {vdd} 0 40p 40p 1210p 2.5n)
Vph1 phsrc1 0 PULSE(0 {vdd} 625p 40p 40p 1210p 2.5n)
Vph2 phsrc2 0 PULSE(0 {vdd} 1250p 40p 40p 1210p 2.5n)
Vph3 phsrc3 0 PULSE({vdd} 0 625p 40p 40p 1210p 2.5n)
Rclk clksrc clkin 50
Rph0 phsrc0 phin0 50
Rph1 phsrc1 phin1 50
Rph2 phsrc2 phin2 50
Rph3 phsrc3 phin3 50
Xbclk clk200 clkin vdd 0 sg13g2_buf_8
Xbph0 ph0 phin0 vdd 0 sg13g2_buf_4
Xbph1 ph1 phin1 vdd 0 sg13g2_buf_4
Xbph2 ph2 phin2 vdd 0 sg13g2_buf_4
Xbph3 ph3 phin3 vdd 0 sg13g2_buf_4

* RTL word, through the flops
Vb0 bsrc0 0 PWL(0p 0 2500p 0 2540p {vdd} 7500p {vdd} 7540p 0 22500p 0 22540p {vdd} 27500p {vdd} 27540p 0 32500p 0 32540p {vdd} 42500p {vdd} 42540p 0)
Vb1 bsrc1 0 PWL(0p 0 2500p 0 2540p {vdd} 7500p {vdd} 7540p 0 17500p 0 17540p {vdd} 42500p {vdd} 42540p 0)
Vb2 bsrc2 0 PWL(0p 0 2500p 0 2540p {vdd} 7500p {vdd} 7540p 0 22500p 0 22540p {vdd} 27500p {vdd} 27540p 0 37500p 0 37540p {vdd} 42500p {vdd} 42540p 0)
Vb3 bsrc3 0 PWL(0p 0 2500p 0 2540p {vdd} 7500p {vdd} 7540p 0 12500p 0 12540p {vdd} 22500p {vdd} 22540p 0 27500p 0 27540p {vdd} 47500p {vdd} 47540p 0)
Vb4 bsrc4 0 PWL(0p 0 2500p 0 2540p {vdd} 7500p {vdd} 7540p 0 12500p 0 12540p {vdd} 17500p {vdd} 17540p 0 27500p 0 27540p {vdd} 32500p {vdd} 32540p 0 37500p 0 37540p {vdd} 47500p {vdd} 47540p 0)
Vb5 bsrc5 0 PWL(0p 0 2500p 0 2540p {vdd} 12500p {vdd} 12540p 0 22500p 0 22540p {vdd} 27500p {vdd} 27540p 0 32500p 0 32540p {vdd} 37500p {vdd} 37540p 0 42500p 0 42540p {vdd} 47500p {vdd} 47540p 0)
Vb6 bsrc6 0 PWL(0p 0 2500p 0 2540p {vdd} 7500p {vdd} 7540p 0 37500p 0 37540p {vdd} 42500p {vdd} 42540p 0)
Vb7 bsrc7 0 PWL(0p 0 17500p 0 17540p {vdd} 22500p {vdd} 22540p 0 27500p 0 27540p {vdd} 32500p {vdd} 32540p 0)
Rb0 bsrc0 bin0 100
Xbb0 bd0 bin0 vdd 0 sg13g2_buf_1
Xff0 b0 clk200 bd0 vdd vdd 0 sg13g2_dfrbpq_1
Rb1 bsrc1 bin1 100
Xbb1 bd1 bin1 vdd 0 sg13g2_buf_1
Xff1 b1 clk200 bd1 vdd vdd 0 sg13g2_dfrbpq_1
Rb2 bsrc2 bin2 100
Xbb2 bd2 bin2 vdd 0 sg13g2_buf_1
Xff2 b2 clk200 bd2 vdd vdd 0 sg13g2_dfrbpq_1
Rb3 bsrc3 bin3 100
Xbb3 bd3 bin3 vdd 0 sg13g2_buf_1
Xff3 b3 clk200 bd3 vdd vdd 0 sg13g2_dfrbpq_1
Rb4 bsrc4 bin4 100
Xbb4 bd4 bin4 vdd 0 sg13g2_buf_1
Xff4 b4 clk200 bd4 vdd vdd 0 sg13g2_dfrbpq_1
Rb5 bsrc5 bin5 100
Xbb5 bd5 bin5 vdd 0 sg13g2_buf_1
Xff5 b5 clk200 bd5 vdd vdd 0 sg13g2_dfrbpq_1
Rb6 bsrc6 bin6 100
Xbb6 bd6 bin6 vdd 0 sg13g2_buf_1
Xff6 b6 clk200 bd6 vdd vdd 0 sg13g2_dfrbpq_1
Rb7 bsrc7 bin7 100
Xbb7 bd7 bin7 vdd 0 sg13g2_buf_1
Xff7 b7 clk200 bd7 vdd vdd 0 sg13g2_dfrbpq_1

* device under test on its own supply
Xtx b0 b1 b2 b3 b4 b5 b6 b7 clk200 ph0 ph1 ph2 ph3 tout cout vtx 0 tx_lane

* each line: 150 fF bump, 1 mm as ten RC sections (26 ohm, 0.25 pF), 30 fF repeater input
Xbumpt tout 0 cparasitic c=150f
Xbumpc cout 0 cparasitic c=150f
Rt1 tout t1 2.6
Xct1 t1 0 cparasitic c=25f
Rc1 cout c1 2.6
Xcc1 c1 0 cparasitic c=25f
Rt2 t1 t2 2.6
Xct2 t2 0 cparasitic c=25f
Rc2 c1 c2 2.6
Xcc2 c2 0 cparasitic c=25f
Rt3 t2 t3 2.6
Xct3 t3 0 cparasitic c=25f
Rc3 c2 c3 2.6
Xcc3 c3 0 cparasitic c=25f
Rt4 t3 t4 2.6
Xct4 t4 0 cparasitic c=25f
Rc4 c3 c4 2.6
Xcc4 c4 0 cparasitic c=25f
Rt5 t4 t5 2.6
Xct5 t5 0 cparasitic c=25f
Rc5 c4 c5 2.6
Xcc5 c5 0 cparasitic c=25f
Rt6 t5 t6 2.6
Xct6 t6 0 cparasitic c=25f
Rc6 c5 c6 2.6
Xcc6 c6 0 cparasitic c=25f
Rt7 t6 t7 2.6
Xct7 t7 0 cparasitic c=25f
Rc7 c6 c7 2.6
Xcc7 c7 0 cparasitic c=25f
Rt8 t7 t8 2.6
Xct8 t8 0 cparasitic c=25f
Rc8 c7 c8 2.6
Xcc8 c8 0 cparasitic c=25f
Rt9 t8 t9 2.6
Xct9 t9 0 cparasitic c=25f
Rc9 c8 c9 2.6
Xcc9 c9 0 cparasitic c=25f
Rt10 t9 t10 2.6
Xct10 t10 0 cparasitic c=25f
Rc10 c9 c10 2.6
Xcc10 c10 0 cparasitic c=25f
Xpairt t10 0 cparasitic c=30f
Xpairc c10 0 cparasitic c=30f

.tran 10p 53.2n

.control
set num_threads=1
run

let ui = 625p
let half = v(vtx)[0] / 2
let tstart = 7.5n
compose expect values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0
let nbits = length(expect)

* transitions between bits 0 and nbits-1, rising ones counted apart
let ncross = 0
let nrise = 0
let k = 1
while k < nbits
  if expect[k] ne expect[k-1]
    let ncross = ncross + 1
    if expect[k] eq 1
      let nrise = nrise + 1
    end
  end
  let k = k + 1
end
let nfall = ncross - nrise
let tfrom = tstart + ui
let failed = 0

* bit boundary of each transition
let edge = vector(ncross)
let j = 0
let k = 1
while k < nbits
  if expect[k] ne expect[k-1]
    let edge[j] = k
    let j = j + 1
  end
  let k = k + 1
end

* crossings of each line and of the difference, in the same order
let tcross = vector(ncross)
let ccross = vector(ncross)
let dcross = vector(ncross)
let k = 0
while k < ncross
  let n = k + 1
  let tx = -1
  let cx = -1
  let dx = -1
  meas tran tx when v(tout)=half cross=$&n td=$&tfrom > /dev/null
  meas tran cx when v(cout)=half cross=$&n td=$&tfrom > /dev/null
  meas tran dx when v(tout)=v(cout) cross=$&n td=$&tfrom > /dev/null
  if tx < 0 or cx < 0 or dx < 0
    let failed = failed + 1
  end
  let tcross[k] = tx
  let ccross[k] = cx
  let dcross[k] = dx
  let k = k + 1
end

* delay of each crossing after its bit boundary
let toff = tcross - tstart - edge * ui
let doff = dcross - tstart - edge * ui
let delay = mean(toff)
let spread = vecmax(toff) - vecmin(toff)
let skew = tcross - ccross
let skew_mean = mean(skew)
let skew_max = vecmax(abs(skew))
let eye_width = ui - (vecmax(doff) - vecmin(doff))

* clk200 at the lane pin to the centre of b0
let tclk = -1
meas tran tclk when v(clk200)=half rise=1 td=4.8n > /dev/null
let latency = tstart + delay + ui / 2 - tclk

* every bit at its centre
let errors = 0
let one_low = 10
let zero_high = -10
let k = 0
while k < nbits
  let tc = tstart + delay + (k + 0.5) * ui
  let vt = -9
  let vc = -9
  meas tran vt find v(tout) at=$&tc > /dev/null
  meas tran vc find v(cout) at=$&tc > /dev/null
  if vt < -1 or vc < -1
    let failed = failed + 1
  end
  let vd = vt - vc
  if expect[k] eq 1
    if vd < one_low
      let one_low = vd
    end
    if vt < half or vc > half
      let errors = errors + 1
    end
  else
    if vd > zero_high
      let zero_high = vd
    end
    if vt > half or vc < half
      let errors = errors + 1
    end
  end
  let k = k + 1
end
let eye_height = one_low - zero_high

* 20-80 % edges of tout
* Each edge is searched within half a UI of its own 50 % crossing. A count of threshold crossings
* after tfrom would start inside the edge into bit 0 once the launch delay nears a UI.
let lo = 0.2 * v(vtx)[0]
let hi = 0.8 * v(vtx)[0]
let rise_sum = 0
let rise_max = 0
let fall_sum = 0
let fall_max = 0
let k = 0
while k < ncross
  let t50 = tcross[k]
  let tbefore = t50 - ui / 2
  let tafter = t50 + ui / 2
  let bit = edge[k]
  let tlow = -1
  let thigh = -1
  let tfirst = -1
  let tlast = -1
  if t50 > 0
    if expect[bit] eq 1
      meas tran tlow when v(tout)=$&lo rise=1 td=$&tbefore > /dev/null
      meas tran thigh when v(tout)=$&hi rise=1 td=$&t50 > /dev/null
      let tfirst = tlow
      let tlast = thigh
    else
      meas tran thigh when v(tout)=$&hi fall=1 td=$&tbefore > /dev/null
      meas tran tlow when v(tout)=$&lo fall=1 td=$&t50 > /dev/null
      let tfirst = thigh
      let tlast = tlow
    end
  end
  if tlow < 0 or thigh < 0 or tfirst > t50 or tlast < t50 or tlast > tafter
    let failed = failed + 1
  else
    let width = tlast - tfirst
    if expect[bit] eq 1
      let rise_sum = rise_sum + width
      if width > rise_max
        let rise_max = width
      end
    else
      let fall_sum = fall_sum + width
      if width > fall_max
        let fall_max = width
      end
    end
  end
  let k = k + 1
end

* lane supply over words 2 to 9, 64 bits
let itx = 0
meas tran itx avg i(vtx) from=10n to=50n > /dev/null
let current = -itx
let energy = current * v(vtx)[0] * ui

* results in ps, mV, mA and pJ
let out_bits = nbits
let out_latency = latency * 1e12
let out_delay = delay * 1e12
let out_spread = spread * 1e12
let out_skew_mean = skew_mean * 1e12
let out_skew_max = skew_max * 1e12
let out_rise = rise_sum / nrise * 1e12
let out_rise_max = rise_max * 1e12
let out_fall = fall_sum / nfall * 1e12
let out_fall_max = fall_max * 1e12
let out_eye_height = eye_height * 1e3
let out_eye_width = eye_width * 1e12
let out_current = current * 1e3
let out_energy = energy * 1e12
echo tx_bits = $&out_bits
echo tx_bit_errors = $&errors
echo tx_failed_measures = $&failed
echo tx_latency_ps = $&out_latency
echo tx_launch_delay_ps = $&out_delay
echo tx_delay_spread_ps = $&out_spread
echo tx_skew_mean_ps = $&out_skew_mean
echo tx_skew_max_ps = $&out_skew_max
echo tx_rise_2080_ps = $&out_rise
echo tx_rise_2080_max_ps = $&out_rise_max
echo tx_fall_2080_ps = $&out_fall
echo tx_fall_2080_max_ps = $&out_fall_max
echo tx_eye_height_mv = $&out_eye_height
echo tx_eye_width_ps = $&out_eye_width
echo tx_supply_ma = $&out_current
echo tx_energy_per_bit_pj = $&out_energy
.endc
.end
