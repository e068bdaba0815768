# pirwave

pirwave is a die-to-die data slice for chiplets on an active silicon interposer, in IHP SG13G2
1.2 V CMOS. A slice carries 16 data lanes and a forwarded clock at 1.6 Gb/s per lane over 4 mm of
interposer metal. Every lane is a true and complement pair, cut into four 1 mm segments by dynamic
self-controllable surfing repeater pairs ("Dynamic Self controllable Surfing for Differential
on-chip wave-pipelined serial interconnect", section 2.1). The transmitter is quarter rate with a
domino 4:1 multiplexer, and the receiver samples with four StrongARM sense amplifiers clocked by a
four-stage DLL on the forwarded clock, with a per-lane phase select and a 5-bit trim for deskew.

What exists today is one data lane, the forwarded-clock lane and the DLL, every block a hand-written
transistor circuit, and the wake-up and training logic (`d2d_tx`, `d2d_rx`) in SystemVerilog with a
bit-by-bit link model in Python. The logic trains all 16 lanes on the model, with the model's tables
characterised from block simulations at the same corner, and the transistor lane then carries PRBS7
through the microbumps and the four repeated segments on the codes that the logic found, without
error, at the typical, slow and fast corners. The model places every SA's sampling instant within
7.5 ps of where the transistor lane puts it, so the trained code sits near the eye's centre, and
the forwarded clock runs on a segment of its own with a grounded line on either side. The logic
measures N, the trim steps per UI, on a calibration replica beside the DLL at every full training,
and a code scan of the transistor lane shows the model's passing codes to be the transistors' own. The surfing repeater pair is drawn (`layout/rep_pair.py`),
passes the kit's DRC and LVS, and its extracted netlist stands in all sixteen pair places of the lane
deck; every other block is simulated from its schematic. Both logic tops go through the kit's stock
OpenROAD flow (`flow/run.py`) in the sign-off, routed with no violation, extracted again with
every net checked whole, and timed at slow and fast;
the receive logic keeps only line-rate work in its lanes so that it routes. The same
lane runs at 2.0 Gb/s with a 125 MHz word clock as the stretch bench, and the link budget
(`doc/link_budget.rst`) states the crosstalk, random jitter and supply ripple that the transistor
runs can't show. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
TX chiplet                       active interposer, 4 x 1 mm                        RX chiplet
d2d_tx 16:8 -> 8:4 latches -> tx_mux4 (T, C) -> tx_driver -> bump_esd -> [segment -> rep_pair] x4 -> bump_esd -> rx_sa x4
bench ph0..ph3 (400 MHz)                                                              -> retime, 4:8 -> q0..q7, clk200 -> d2d_rx
forwarded clock: same TX and route carrying 1100 -> rx_clkbuf -> dll (4 x dll_stage in the line, dll_pd, dll_cp, dll_lock, dll_bias)
                                              P0..P3, vbias -> rx_phsel -> rx_trim -> SA clocks
d2d_rx (local 100 MHz): sideband to d2d_tx, dll start, phase and trim codes of each lane
```

## Results

Every transistor figure below comes from an ngspice simulation in which the repeater pair is its
extracted layout and every other block its schematic ("extracted pair" below), unless it says
"schematic"; the wake and training times come from the link model with its tables characterised at
the same corner. Each figure names its run: "CI" is the `signoff run` of `.ci/run` on a clean
clone, and `signoff sim signoff/pirwave.toml BENCH --corner C` is written as "sim BENCH C".

### Rows of the specification

| figure | row and limit | corner | value | from | run |
|---|---|---|---|---|---|
| PRBS7 bit errors at 1.6 Gb/s on the logic's codes | prbs_typical, prbs_corners, 0 | tt, slow, fast | 0 of 132 bits at each corner (codes 0/13, 1/21, 0/23, N measured 26, 23, 27) | extracted pair | CI |
| bits compared | prbs_length, at least 127 | tt, slow, fast | 132 | extracted pair | CI |
| eye width at the SA input | eye_width, at least 344 ps at slow | slow | 535.5 ps (567.4 at tt, 587.4 at fast) | extracted pair | CI |
| model eye against transistor eye | eye_agreement, at most 20 % | tt, slow, fast | 0.81 %, 1.19 %, 0.08 % (model 562.8, 529.1, 586.9 ps) | model and extracted pair | CI |
| energy per bit, clock lane and DLL shared over 16 | energy, at most 12 pJ/bit | tt | 4.06 pJ/bit (TX 0.68, TX phase clocks 0.10, repeaters 1.79, RX 1.26, clock share 0.24); 3.86 at slow, 4.50 at fast | extracted pair | CI |
| wake from idle with retained codes | wake, at most 2 us | tt, slow, fast | 1.41, 1.38, 1.40 us | model | CI (model and lane benches) |
| training from reset, N measured on the model's replica | training, at most 20 us | tt, slow, fast | 16.77, 16.77, 16.70 us | model | CI |
| T-to-C skew launched | skew_launched, at least 60 ps | slow, 5 samples | 89.7 to 93.9 ps | extracted pair | CI |
| T-to-C skew after four pairs | skew, at most 20 ps | slow, 5 samples | 9.1 to 10.0 ps (the same in the pair's own configuration, pair_skew) | extracted pair | CI |
| DLL phase step error | dll_phase, at most 8 degrees at slow | slow, 5 samples | 0.55 to 3.26 degrees with the calibration replica's load (0.65 at tt, 0.31 at fast, nominal devices, sim dll tt and fast before the layout and with the former trim load) | schematic | CI |
| deskew range early / late | deskew_early, deskew_late, at least 625 ps | tt, slow, fast | 1004 / 1594 (tt), 1056 / 1651 (slow), 998.5 / 1585.1 (fast) | schematic | CI |
| largest deskew step | deskew_step, at most 40 ps at slow | slow | 36.0 ps (31.5 at tt, 32.4 at fast) | schematic | CI |
| logic cases failed / run | logic_bench, 0; logic_cases, at least 4 | once | 0 of 25 | model (schematic tables) and RTL | CI |
| unknown outputs after reset | logic_reset, 0 | once | 0 | RTL in Icarus | CI |
| SA clock path spread at trim 31 (the project's own row) | sa_clock_spread, at most 80 ps (20 ps wanted, open) | slow, 5 samples | 16.7 to 34.3 ps | schematic | CI |
| trained code's SA clock edges after the mean data crossing, lane minus model, worst SA (own row) | position_error, -10 to +10 ps | tt, slow, fast | +3.6, +3.9, +5.6 ps | model and extracted pair | CI |
| SA clock wander against the data, peak to peak, worst SA (own row) | clock_wander, at most 20 ps | tt, slow, fast | 7.5, 12.5, 8.2 ps, the DLL handed settled to the whole deck | extracted pair | CI |
| N measured on the calibration replica in transistors, against the same rule on the bench's own trim table (own rows) | n_calibration, n_calibration_mismatch, within 1 step | tt, slow, fast; slow, 5 samples | 27, 23, 27 against 27, 24, 28; each of the five samples 23 against 23 or 24 (signoff sim by hand) | schematic replica | CI |
| SA aperture, 10 to 90 % (own row) | sa_aperture, at most 30 ps at slow | slow | 26.5 ps (18.5 at tt, 14.2 at fast, 27.5 at worst over the crossings) | schematic | CI, `make rx_sa` by hand at the other corners |
| PRBS7 bit errors at 2.0 Gb/s, 125 MHz word clock, on the logic's codes | stretch_2g0, 0 (stretch row, gates nothing) | tt | 0 of 132 bits (codes 2/4), eye 442.9 ps, model 435.4 ps, position error -1.4 ps | extracted pair | CI, and sim lane_stretch tt |
| route violations, setup and hold slack of the logic | flow_violations 0, flow_setup and flow_hold at least 0 ns | slow, fast | d2d_tx: 0 violations, setup 1.806 / 2.833 ns, hold 0.227 / 0.066 ns; d2d_rx: 0 violations, setup 0.317 / 2.042 ns, hold 0.199 / 0.050 ns (slow / fast, 5 % derate) | routed layout, our own extraction | CI |

### Link budget

The link budget (`doc/link_budget.rst`, `make budget`) adds every sampling-side term at its worst to
the data eye that the transistor lane measured, with the lane's own clock wander and sampling place
(CI), random jitter from `.noise` runs (3.2 to 3.5 ps rms, mostly the SA clock path) and a stated
supply ripple of +-15 mV on every supply. The linear sum leaves 390.8 / 323.3 / 415.3 ps of the UI
at tt / slow / fast, against 0.55 UI (344 ps), so the margin is +47.1 / -20.4 / +71.5 ps (open at
slow; `make budget` by hand on the CI run's figures). The two terms over the margin plan are the
spread of a lane's four SA clocks (34.3 ps) and the ripple on the clock path (44.1 ps at slow), each
against 20 ps. With the ripple on every supply
the transistor lane at tt still carried 132 bits without error, its eye 554.1 ps against 567.4 ps
(`make lane-ripple`, hand runs, schematic pair, before the shield). The model's bathtub, below, is an
estimate with the jitter and ripple that it assumes, and the 132-bit transistor runs prove no low
error rate.

![bathtub](doc/plots/bathtub.png)

![training trace](doc/plots/training_trace.png)

The code scan (`make code-scan`, `doc/model.rst`, "Code scan on the transistor lane") runs the
whole transistor lane with its code stepped as the training's sweep steps it, 32 checked bits a code
over every trim of phase 0 and into phase 1. At slow, tt and fast every code the transistors failed, the model failed too (hand runs,
schematic blocks); the slow scan is below, with the lane's and the model's verdicts above the bars.

![code scan at slow](doc/plots/code_scan.png)

### Block figures

| block | figure | value | run |
|---|---|---|---|
| segment | loss at 800 MHz, 50 ohm | 1.99 dB (2.0 +- 0.2 wanted) | `make channel CORNER=tt` (channel model) |
| segment | line C with neighbours | 251 fF/mm | same |
| segment | pulse response against FFT of S21 | 0.90 % of peak | same |
| bump_esd | capacitance at 0.6 V | 150.0 fF | `make deck DECK=benches/bump_esd.sp` |
| tx_lane | data-dependent launch spread | 15.3 ps (tt), 14.5 ps (slow), 13.5 ps (fast) | `make deck DECK=benches/tx.sp` |
| rep_pair | segment plus pair, slowest edge | 82.2 to 84.3 ps (tt), 122.9 to 125.2 ps (slow, budget 120, open), extracted | sim pair_skew, 5 samples |
| rep_pair | area, extracted wiring capacitance | 264.88 um2, 36.95 fF | signoff run signoff/rep_pair.toml |
| rx_lane | retime slack over trims 24 to 31, worst SA | 239 ps at trim 31 (slow) | `benches/rx.py` at slow |
| rx_sa | aperture; offset sigma of 32 SAs (seed 1) | 18.5 ps (tt), 26.5 ps (slow), 14.2 ps (fast); 7.8 to 9.3 mV over the corners and crossings (schematic) | `make rx_sa`, and CI at slow |
| rx_clkbuf | duty cycle into the DLL reference; delay from T | 50.33 % (tt), 50.40 % (slow), 50.25 % (fast), 49.58 to 50.40 % at the crossings; 168.6 ps (tt), 237.7 ps (slow) (schematic) | sim clkbuf_duty, and CI at tt, slow and fast |
| dll | lock from start, every detector state | 96.0 ns (slow), 87.4 ns (fast) | sim dll_start slow, fast |
| dll_stage | vctl for 625 ps | 0.650 V (tt), 0.804 V (slow), 0.558 V (fast) | `make stage` |
| rx_trim | span over 31 steps | 713 ps (tt), 822 ps (slow), 693 ps (fast; budget 700, open) | deskew bench in CI |
| training logic | local cycles from reset (N measured) / wake; N measurement | 1,666 to 1,673 of 2000, 140 of 200; 317 to 325 | `doc/training.rst`, logic bench by hand on the tt, slow and fast tables |
| d2d_rx | cells at the floorplan (synthesis buffers removed) / after routing, area | 18,499 (15,000 planned, open; the measurement of N added 1,175) / 23,491 cells, 458,566 um2 | CI, flow bench |
| d2d_tx | cells at the floorplan / after routing, area | 1,876 / 2,846 cells, 61,632 um2 | CI, flow bench |
| d2d_tx, d2d_rx | worst setup / hold slack at the 2.0 Gb/s clocks (250 and 125 MHz), no row yet | d2d_tx 0.806 / 0.066 ns; d2d_rx -1.320 (slow) / 0.050 ns (open) | CI, flow bench |

The crossed corners (slow and cold, fast and hot at low supply, passives against transistors) were
run by hand on each block's shortest bench and are in `doc/crossed_corners.rst`. The TX driver and
the SA's latch were mended there, and so was the forwarded-clock buffer, whose duty cycle was 44.6 %
at slow and cold and is now 49.58 to 50.40 % at all seven corners (`benches/clkbuf_duty.py`, in CI at
tt, slow and fast). Two misses stand in `signoff/pending`: the deskew at fast and hot with a low
supply (the trim spans 575 ps, so the phases leave 274 to 301 ps of range and a 55 ps step), and the
`dll_start` deck, which finds no operating point at slow and cold. `make lane-crossed` ran the lane
at the crossings before the buffer change and gave no bits there: the model's route decks find no
operating point at slow and cold, and at fast and hot with a low supply the bench stopped at its
check of the DLL's settling (5.4 ps against 5).

### Repeater pair layout

![rep_pair layout](doc/plots/rep_pair_layout.png)

`layout/rep_pair.py` draws the pair with gdstk (`make layout`; the GDS stays under `build/`), the T
half mirrored into the C half, with the two cross-over wires as Metal3 tracks of equal length either
side of the channel between the NMOS and PMOS rows (`doc/layout.rst`). `signoff run
signoff/rep_pair.toml` (`make pair`) signs it off on its own: zero DRC errors in the kit's deck, LVS
matched, area 264.88 um2 (12.04 by 22.00 um), extracted wiring capacitance 36.95 fF, of which 14.84 fF
from each output to the rails, equal on T and C to 0.01 fF (extracted layout).

| corner | segment plus pair, mean / slowest edge (ps) | T/C skew after four pairs (ps) | run |
|---|---|---|---|
| tt | 75.6 to 76.8 / 86.9 to 90.0 (schematic), 72.6 to 73.2 / 82.2 to 84.3 (extracted) | 5.18 to 6.60 (schematic), 4.70 to 5.27 (extracted) | sim skew tt, sim pair_skew tt, 5 samples |
| slow | 112.8 to 114.2 / 128.3 to 132.2 (schematic), 109.5 to 110.2 / 122.9 to 125.2 (extracted) | 8.71 to 10.49 (schematic), 9.14 to 9.94 (extracted) | sim skew slow, sim pair_skew slow, 5 samples |
| fast | 51.6 to 52.6 / 59.1 to 61.5 (schematic), 49.1 to 49.5 / 57.8 to 59.5 (extracted) | 3.71 to 5.04 (schematic), 2.32 to 2.77 (extracted) | sim skew fast, sim pair_skew fast, 5 samples |

"Schematic" is the pair as it stood before the layout (14 fingers a main device, 2 fF of estimated
wire load an output). These runs used the skew deck's former 2 ps step limit; at its present 5 ps
the skew moved by 0.13 ps at most (`doc/layout.rst`). The slowest edge at slow still misses the architecture's 120 ps budget, now by
3 to 5 ps (open).

### CPU time

Each figure is the CPU time of one bench run as the bench prints it: ngspice's own user and system
time (read from the run's resource usage, since ngspice's `rusage` prints wall time), plus Icarus and
Python for the logic and OpenROAD for the flow. The figures come from one `.ci/run` on a clean clone
with an empty HOME and nothing else running on the machine. The budgets are the architecture's, each
for one run.

| bench | corner | CPU time, CI | budget |
|---|---|---|---|
| lane (characterisation, the logic on the model, DLL start, whole lane) | tt, slow, fast | 1890, 1554, 2180 s (whole lane 1299, 964, 1553 s) | 1,600 (over at tt and fast, open) |
| lane_stretch (2.0 Gb/s) | tt | 1694 s | 1,300 (over, open) |
| model (characterisation and the logic on the model) | tt, slow, fast | 519, 542, 569 s | 400 (over, open) |
| ncal (the calibration replica's five scans on a locked DLL) | tt, slow, fast; slow, 5 samples | 97, 89, 102 s; 79 to 92 s (signoff sim by hand) | none yet |
| dll, one sample | slow | 176 to 269 s | 250 (over in one sample, open) |
| deskew, all 128 codes in one transient | tt, slow, fast | 461, 371, 608 s | 450 (over at tt and fast, open) |
| sa_clocks, one sample | slow | 52 to 57 s | 40 (over, open) |
| rx_sa, aperture, trips and junction current | slow | 79 s | 60 (over, open) |
| skew, one sample | slow | 37 to 45 s | 40 (over in two samples, open) |
| pair_skew (the pair's own configuration), one sample | slow | 38 to 45 s | 40 (over in one sample, open) |
| logic, 25 cases | once | 321 s | 200 (over, open) |
| flow, both tops, 8 threads | once | 6,462 s (d2d_rx 6,045, d2d_tx 417) | 4,200 (over, open) |
| faults: model at three corners, skew, logic | - | 1,483, 202, 271 s | 1,500 (over, open) |
| dll_start (not in CI, no row uses it) | slow, fast | 410, 448 s (sim dll_start, before the layout) | 700 |

The bench runs came to 21,435 CPU-s for the slice and 199 for the pair against 16,000, and `.ci/run`
took 3,145 s of wall time on 8 cores (647 tests passed; `SIGNOFF FAIL` for the slice on its one
error, the replica's fifth mismatch sample at slow, which is now an open item; `SIGNOFF PASS` for
the drawn pair; every fault caught), against the 35 minutes
wanted (open). At this CPU total 8 cores need at least 45 minutes however the benches are packed.
The flow bench ran beside the four lane decks with its 8 threads, and the pump fault's model runs
start once every row is judged. The lane decks cost 20 to 50 % more CPU time here than in hand runs
beside fewer simulations (775 to 1,300 s), and the share of that due to the flow's threads was not
separated.

## Commands

Run the link model and the training logic on it at one corner (characterisation about 300 to 500
CPU seconds), and the whole lane on the codes that the logic found (about 30 CPU minutes more):

    make model CORNER=slow
    make lane CORNER=tt

Run the tests, the training logic's cocotb cases and the RTL check:

    make test
    make logic
    make lint

`make layout` draws the repeater pair into `build/layout/rep_pair.gds` (`make layout-png` redraws its
picture) and `make pair` signs the drawn pair off on its own.
`make stretch` runs the lane at 2.0 Gb/s with a 125 MHz word clock at tt, `make lane-ripple` the
lane at tt with the link budget's supply ripple, `make noise CORNER=c` the random-jitter runs, `make
budget` the link budget's model runs and plots, `make trace` the training trace alone from the
logic's own run, and `make flow` both logic tops through the kit's OpenROAD flow (`doc/flow.rst`).
`make code-scan CORNER=c` steps the whole transistor lane's code over every trim of phase 0 and into
phase 1 on eight decks side by side, beside the model's verdict (15,000 to 18,000 CPU-s a corner,
`doc/model.rst`, "Code scan on the transistor lane").
`make skew|dll|dll_start|deskew|sa_clocks|ncal|rx|rx_sa|channel|stage CORNER=tt|slow|fast` runs one bench
at one corner, `make dll-offsets CORNER=slow` the DLL's release-offset sweep, `make crossed` the leaf
blocks' benches at the crossed corners, and `make deck DECK=benches/dlatch.sp CORNER=tt` one plain
deck. `make ci` runs `.ci/run`, which installs what the project uses, runs the tests, runs
`signoff run` on every configuration in `signoff/`, prints the CPU time of every bench run with the
total, and prints the open items.

The project needs the `signoff` command, which judges the benches against the locked limits of the
specification. Only its last line `SIGNOFF PASS` is a sign-off; `SIGNOFF OPEN` means that everything
that failed is on the list of open items in `signoff/pending`. The logic bench needs Icarus Verilog
and cocotb (`requirements.txt`), the RTL check Yosys with its built-in `read_slang`.

## Blocks

One leaf block a file in `cells/`, each device with the reason for its size beside it. The levels
above the leaves are in `levels/` and the interposer segment in `channel/`.

| cell | ports | job |
|---|---|---|
| dlatch | d ck ckb q vdd vss | static latch, transparent while ck is high |
| clkdiv2 | ck rst q vdd vss | P0 divided by 2 for the RX 200 MHz clock |
| tx_sel2 | d0 d1 s sb q vdd vss | clocked 2:1 selector of the 8:4 stage (added: latches alone can't alternate one mux input between two bits) |
| tx_mux4 | d0 d1 d2 d3 ph0 ph1 ph2 ph3 out vdd vss | domino 4:1 multiplexer |
| tx_driver | in out vdd vss | tapered driver into bump and first segment, non-inverting |
| bump_esd | pad vdd vss | kit ESD diodes and MIM, 150 fF at 0.6 V |
| rep_pair | tin cin tout cout vdd vss | surfing repeater pair, inverting |
| rx_sa | inp inn ck q qb vdd vss | StrongARM with NAND SR latch (the cross-coupled device at the foot of each NAND) |
| rx_clkbuf | ckt ckc ck vdd vss | forwarded T and C clock to one CMOS clock |
| rx_phsel | p0 p1 p2 p3 s0 s1 s2 s3 out vdd vss | one-hot 4:1 phase select |
| rx_trim | in out b0 b1 b2 b3 b4 vbias vdd vss | 5-bit switched-load delay over four starved nodes in series, two on each edge |
| dll_stage | in out vctl vdd vss | current-starved delay stage |
| dll_pd | ref fb start up dn vdd vss | phase detector, held reset by start |
| dll_cp | up dn start vctl vdd vss | steered charge pump with the MIM loop capacitor; its dump node follows vctl through a unity-gain amplifier |
| dll_lock | p0 p1 p2 p3 start lock vdd vss | lock indicator (start added: it clears lock and the stored samples, so wake never reads a stale lock) |
| dll_bias | vctl vbias vdd vss | replica bias for the trims |

| level | ports |
|---|---|
| tx_lane | b0..b7 clk200 ph0..ph3 tout cout vdd vss |
| route | tin cin ain acin tout cout aout acout vdd vss |
| rx_lane | inp inn p0..p3 vbias s0..s3 b0..b4 rst q0..q7 clk200 vdd vss |
| dll | ref start p0 p1 p2 p3 vctl vbias lock vdd vss |
| cal_replica | p0..p3 vbias r0..r3 s0..s3 b0..b4 decision toggle vdd vss |
| segment | t_in c_in a_in ac_in t_out c_out a_out ac_out vss |

The training logic is synthesisable SystemVerilog in `rtl/`, one module a file. Its ports, clocks,
sideband, registers and status codes are in `doc/training.rst`.

| top | clocks | job |
|---|---|---|
| d2d_tx | clk_tx (200 MHz), clk_tw (100 MHz) | word sources (user data, PRBS7, eight-word framing, idle), 16:8 gearbox, forwarded-clock bits, sideband with a two-sample rule |
| d2d_rx | clk_local (100 MHz, always on), clk_dp (200 MHz), clk_dw (100 MHz) | in each lane only line-rate work: bit order by phase, 8:16 gearbox with bit slip, word delay, PRBS7 checker, run tracker of the pipelined code sweep, one-pass marker count, counter-word verify; in the controller the window centres and codes one lane a cycle with a check of the codes, framing, registers and time-outs, lock and clock watch in data mode |

The design is described in `doc/`: logical-effort tables (`logical_effort.rst`), the channel
(`channel.rst`), the receiver (`rx.rst`), the delay elements and deskew (`deskew.rst`), the DLL
(`dll.rst`), the training logic (`training.rst`), its cocotb bench (`logic_bench.rst`), the link
model (`model.rst`), the crossed corners (`crossed_corners.rst`), the repeater pair's layout
(`layout.rst`), the logic's OpenROAD flow (`flow.rst`), the link budget (`link_budget.rst`), the
datasheet (`datasheet.rst`), the reviews (`design_review.rst`) and the design failures met so far
(`design_notes.rst`).

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | leaf blocks, hand-written SPICE (cells/gen/ holds the generator of dll_lock) |
| layout/ | the gdstk script that draws rep_pair |
| levels/ | tx_lane, route, rx_lane, dll, cal_replica (the calibration replica on which the logic measures N) |
| channel/ | the 1 mm segment model and its generator |
| rtl/ | the training logic, d2d_tx and d2d_rx |
| tb/ | the cocotb bench of the logic, closed around the link model, and its runner |
| benches/ | ngspice decks and Python command benches |
| pirwave/ | the ngspice runner, the link model, its characterisation and the measurements |
| tests/ | pytest tests; tests/cases/ for inputs we write, tests/faults/ for the planted faults |
| scripts/ | the plain-deck runner and the CPU-time report of a signoff run |
| signoff/ | the sign-off configurations (the slice, and the drawn pair on its own), the locked limits and the open items |
| doc/ | design pages and plots |
