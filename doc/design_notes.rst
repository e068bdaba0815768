Design notes
============

Each design failure met while building the slice, with its cause and its fix. Figures name the bench
and corner that gave them; all come from schematic simulations unless said otherwise.

Every figure is from the tt corner unless the slow corner is named. Entries marked "open" describe a
problem that has been seen but not yet fixed.

Logical effort and latches
--------------------------

Latch bench starting with the clock low
   :Symptom: The first clock-to-q of the dlatch read 4 ps.
   :Cause: With ck low at t = 0, the operating point left the keeper loop of the latch at its
      metastable midpoint.
   :Fix: The dlatch bench starts with ck high, so q is set by d before the first closing edge.

Long setup of the dlatch
   :Symptom: Setup is about the d-to-q delay into the 24 fF load, which is 142 ps for a rising d and
      157 ps for a falling d.
   :Cause: The dlatch stores on q itself, which keeps clock-to-q to one stage (61 ps rising and
      67 ps falling).
   :Fix: None in the cell. A path that needs a shorter setup must reduce its load on q.

Transmitter
-----------

Slow rise from single-finger output devices
   :Symptom: The 20-80 % rise of the driver was 130 ps against a 56 ps fall into the 0.45 pF load.
   :Cause: The 48 um PMOS was drawn as one finger, and the model treats it badly at that width.
   :Fix: Fingers near 2 um (ng=12 on 24 um). Rise and fall are now 94 ps and 85 ps.

Bits 1 and 3 launched 65 ps after bits 0 and 2
   :Symptom: A data-dependent spread of 95 ps, in two groups by bit position.
   :Cause: Bits 0 and 2 reach the merge node when a pass gate opens onto a half node that was
      evaluated a UI earlier. Bits 1 and 3 must first switch the half node through its stack.
   :Fix: The pass gates are driven from the opposite phase through a weak inverter (0.35/0.7 um),
      which delays them by about one stack delay. The spread fell to 27 ps.

Charge sharing in the bit 1 and bit 3 stacks
   :Symptom: A 20 ps spread within bits 1 and 3 that followed the history of the stack.
   :Cause: With the clock device next to the half node, the inner node of the stack joined the half
      node when ph1 (or ph3) rose, even with the data device off.
   :Fix: The data devices sit next to the half node and the clock devices below them.

Falling output slower than rising
   :Symptom: tout fell about 20 ps later than it rose, and the T-to-C skew reached 31 ps.
   :Cause: The mux output inverter (1/2 um) fell more slowly than it rose into the driver.
   :Fix: Its NMOS went to 1.4 um.

Mux inputs changing while their half drove the output
   :Symptom: A launched bit moved by up to 7 ps when d1 changed 255 ps into bit 0.
   :Cause: d1 and d3 were switched on clk200b and late2b, while their half drove the merge node.
   :Fix: d1 switches on late2 and d3 on late1b, so every mux input changes while its half precharges
      or idles. With the bit 1 and bit 3 pull-down stacks also widened to 4 um, the spread is 11 ps.

First crossing miscounted by the bench
   :Symptom: Offsets shifted by one transition, and bit errors were reported on a good waveform.
   :Cause: Crossings were counted from the middle of b0, which caught the change from the reset word
      into b0, because the 420 ps launch delay is more than half a UI.
   :Fix: Crossings are counted from the end of the UI of b0.

Channel and microbump
---------------------

Crosstalk understated by the 50 ohm figures
   :Symptom: The 50 ohm AC analysis gave -38 dB from the adjacent AC line, which understates the
      crosstalk of the lane because the ports load the victim heavily.
   :Cause: The near neighbour couples a third of the 251 fF/mm line capacitance. With the victim held
      by 300 ohm and 30 fF loads, the aggressor pair switching gives a glitch of 9.4 % of vdd on T
      (``benches/channel.py``, glitch_pct, tt).
   :Fix: Crosstalk is budgeted from the 9.4 % figure or from the lane bench, not from the 50 ohm
      figures.

Repeater pair and route
-----------------------

First pair too slow for the segment
   :Symptom: With 8/16 um main inverters, the segment plus pair took about 150 ps at tt (hand chain
      deck with a stand-in segment) against the 70 to 80 ps wanted.
   :Cause: The pair sees far more than the 0.25 pF line. The 80 fF/mm coupling to the
      opposite-switching neighbour counts twice, and the surfing inverters fight the leading edge.
   :Fix: Main inverters of 28/44.8 um (146 fF input), which give 76 ps at tt and 114 ps at slow in
      the skew deck.

Launch skew far above 60 ps
   :Symptom: An sg13g2_inv_1 into an rppd resistor and a 6 x 6 um MIM capacitor launched C about
      300 ps late.
   :Cause: The MIM load made the weak gate set the delay.
   :Fix: The capacitor was dropped, and an rppd resistor alone is driven from an sg13g2_inv_2 into the
      next gate, which tracks corner better. Its length went from 14 um (103 ps launched on the real
      lines) to 8 um, which gives 73 ps mean and 67 ps minimum at tt, and 91 ps mean and 76 ps
      minimum at slow.

Surfing inverters at 1/5 leave too much skew
   :Symptom: With surfing inverters at 1/5 of the main ones, 73 ps launched came out as 33 ps after
      four pairs (22/35.2 um main, tt).
   :Cause: Most of the spread is crosstalk. In the line order of the channel (a, ac, t, c) the AC
      line of the aggressor couples 80 fF/mm to T and nothing to C, so every aggressor edge moves T
      alone.
   :Fix: Surfing inverters at 0.4 of the main ones, which tie the two lines harder. The skew is
      5.1 ps at tt and 8.1 ps at slow.

The surfing ratio trades skew against delay and energy. With the final 28/44.8 um main inverters at
slow the skew deck gives:

=============  ===========  ==========================  ==============================
Surfing ratio  Skew (ps)    Mean segment delay (ps)     Energy per pair transition (fJ)
=============  ===========  ==========================  ==============================
0.2            41.7         104.3                       744
0.3            18.7         109.0                       801
0.4            8.1          113.6                       866
=============  ===========  ==========================  ==============================

Segment delay at slow (open)
   :Symptom: The segment plus pair takes 114 ps at slow in the skew deck (113.6 ps mean at the 0.4
      ratio), above the 70 to 80 ps wanted, which is met only at tt (76 ps).
   :Status: No fix is recorded yet.

Receiver
--------

Aperture deck found no flip of the decision
   :Symptom: No input step in the sweep flipped the decision.
   :Cause: The steps were placed around the clock source, but the two clock buffers put the SA edge
      about 250 ps later, so every step fell before it.
   :Fix: The steps are centred on the buffered edge, and the aperture is measured from the SA clock.

Late input step kicking the decision back
   :Symptom: With a 200 mV step landing 20 to 50 ps after the clock, one offset out of the sweep
      decided against the final input.
   :Cause: The SR latch can see a late disturbance when the input moves that far during
      regeneration.
   :Status: The aperture figure takes the first flip from the early side, so it is not moved.

SA aperture above 40 ps (closed by a later note)
   :Symptom: The 10 to 90 % aperture is 42 ps at tt against 40 ps wanted.
   :Cause: A wider, shorter input pair (8 um x 0.15 um) with a 12 um tail was tried. The heavier clock
      load slowed the edge from the same buf_4, and the aperture went to 84 ps, so the first sizes
      were kept.
   :Status: Closed by the boosted tail ("Sampling where the eye is").

Falling decisions missed by the retime at trim 31
   :Symptom: ``benches/rx.py`` at slow on phase code 0 and trim 31 (24 bits of PRBS7, vctl ratio
      0.7053) lost 6 bits with the boosted and with the unboosted SA, while every SA decision agreed
      with its input at its clock edge. The bench's retime setup read 215 ps.
   :Cause: The retime flops missed every falling decision and took it a period late. The SA's SR
      latch lets a falling decision out a gate after a rising one (254 against 154 ps after the SA
      clock), with a 127 ps edge from 20 to 80 %. A retime master that closes on crn needs 221 to
      236 ps of that edge before crn falls, against 150 to 152 ps for a rising decision (a hand deck
      of SAs into retime flops with the retime clock stepped by 15 ps, run ``retime_setup_slow_c``).
      The bench's 100 ps limit on the retime setup and the model's 193 ps (the open master's d to q)
      both lie below that, so neither flagged it, and the model passes trim 31 with 24 ps to spare.
   :Fix: The retime master closes on crd, an inv_1 after crt, so it keeps pulling its output down
      while the slave opens. On the same deck a falling decision then needs 98 to 113 ps and a rising
      one 157 to 158 ps. The same rx.py run gave 0 errors in 24 bits (run ``rx_slow_fixed``, retime
      setup 213 ps, P2 flop setup 227 ps against 259 ps before, because the late decision now
      passes through both latches). The model's trim deck has the same retime clock path.

Delay elements and trim
-----------------------

Four-stage chain lost its edges at vctl = 0.5 V
   :Symptom: The pulse was swallowed in the chain at vctl = 0.5 V.
   :Cause: The stage delay passed half the 400 MHz period, so each starved node was recharged before
      it reached the sense trip.
   :Fix: The characterisation grid starts at 0.55 V. The usable range ends near 1.1 ns a stage at tt.

Unstarved delay in the first stage draft
   :Symptom: 285 ps of the 625 ps stage delay was in unstarved inverters and fast edges, which would
      let the trim step drift across corners.
   :Cause: The draft used an n/p-starved pair with a PMOS replica in every stage.
   :Fix: Two n-starved inverters in a row, the second following the slow ramp of the first. This
      removed two inverters and the replica.

Rise and fall stage delays 20 % apart
   :Symptom: 860 ps against 665 ps at vctl = 0.6 V, which would close the clock pulse after four
      stages.
   :Fix: The PMOS of the second inverter was doubled and the trip of the output buffer lowered. Rise
      and fall now agree within 2 %.

Deskew steps scattered between phases
   :Symptom: In the deskew deck the steps scattered by 3 to 5 ps between phases with a 20 ps
      time-step ceiling.
   :Cause: The clock edges got one or two time points each.
   :Fix: ``.option trtol=1`` brings the scatter under 1 ps at 1.3 times the CPU time of the coarse run.

First clock edge late after the operating point
   :Symptom: The first clock edge after the operating point read up to 100 ps late.
   :Cause: The bottom plates of the unit cells that are off start at 0 V and forward-bias their switch
      junctions on the first fall.
   :Fix: Delays are taken from the second edge, which agrees with the third within 2 ps, common to
      all codes.

vbias ripple from the trims (open)
   :Symptom: vbias ripple is 18.7 mV peak to peak with four trims, which does not meet its target.
   :Cause: The starver drains of the trims kick vbias through their gate-drain capacitance.
   :Status: Not fixed yet. The next step is a local MOS capacitor on the starver gates of each trim
      and more capacitance in dll_bias, checked with 64 trims.

DLL loop
--------

DLL locked 165 ps short of one period
   :Symptom: In the ``dll`` bench at tt the loop settled with the line at 2335 ps instead of 2500 ps.
      The last phase step was 108 degrees and the cumulative error 18 degrees, and in the locked
      state the ``dn`` pulse of the detector was 160 ps wider than its ``up`` pulse.
   :Cause: The first ``dll_cp`` switched its current sources straight onto ``vctl``. With a switch
      open, the drain of the source ran to a rail, and each closing dumped that charge into
      ``vctl``. The DC currents matched within 1 %, but each ``up`` pulse carried about 1.4 fC more
      than its width, or 55 ps of pump current.
   :Fix: The sources now steer between ``vctl`` and a dump node held near the locked ``vctl`` by a
      resistor divider with 0.2 pF, so their drains barely move. Each dump switch opens one slow
      inverter after its ``vctl`` switch closes, so a source is never left floating while a pulse
      starts. The fixed charge per pulse pair fell from +0.9 fC to -0.3 fC, and the locked line came
      within 1 degree of one period (``dll`` bench, tt).

Lane bench
----------

Timestep too small in the stand-in lane
   :Symptom: ``Timestep too small; time = 3.1875e-08 ... vvspine#branch`` in the stand-in deck, on a
      phase edge of the bench.
   :Cause: The lossless T lines of the stand-ins set breakpoints that land a hair away from the PULSE
      breakpoints.
   :Fix: ``rel=10`` on the T lines, which thins their breakpoints.

CPU time per transistor
   :Symptom: A 3 ns slice of the first stand-in deck took 150 s.
   :Cause: The PSP model of the kit costs about 9 us a transistor per Newton iteration here (a
      200-inverter chain takes 3.6 ms an iteration), and the stand-ins used 33 kit flops and the
      bench 8 more.
   :Fix: The stand-ins use behavioural flops. The TX RTL outputs are PWL sources into kit buffers,
      with edges 100 ps after clk200, instead of kit flops.

PRBS7 from the all-ones seed starts quiet
   :Symptom: The 28 UI trial pass saw only four edges at the SA input.
   :Cause: From all ones, PRBS7 opens with six zeros and stays sparse for about 20 bits.
   :Fix: The lane sends PRBS7 from seed 0x33, which opens on a busy stretch.

CPU budget of the lane bench (closed)
   :Symptom: With the real TX, route and RX the lane costs about 26 ms a Newton iteration and about
      1000 to 2000 iterations a nanosecond.
   :Cause: About 3000 PSP transistors at roughly 9 us each. The RX alone (20 rx_phsel, 40 dlatch and
      four trims) is over half of it.
   :Status: The trim step now comes from a short deck of one SA clock path (rx_phsel, rx_trim, buffer
      and rx_sa) instead of a second lane pass. The budget of one CPU second a bit is still not met.
      The lane bench now runs once a corner on the logic's codes, within its 1,800 CPU-s budget
      (see "Lane bench with the DLL at rest").

Operating point of the whole transistor lane
   :Symptom: With the real rx_lane and the DLL together, the operating point of the whole lane did not
      converge. Gmin stepping and source stepping failed, and the transient then stopped at its
      first point on ``xbtt.xdp`` (the diodevdd_2kv of a TX bump). Each of the two alone converged.
      With ``uic`` the same deck runs (15 ns in 4.4 CPU minutes), but the DLL then starts at 0 V.
   :Cause: Not found. The many static latches and the closed DLL loop make a hard operating point,
      and each half converged alone after long gmin stepping (65 and 113 s).
   :Fix: The lane bench skips the operating point with ``uic`` and sets ``.ic`` on vctl and on the
      inner node of the loop capacitor. The kit's cap_cmim puts 55 mohm in series with an inner
      node, which ``uic`` starts at 0 V, and that dragged vctl to 0 V. With both set, vctl starts at
      the characterised value (0.649 V at tt) and the loop closes from there.


Corner runs of the short benches
--------------------------------

DLL phase spread at slow (closed)
   :Symptom: The ``dll`` bench at slow gives a phase error of 10.1 to 14.4 degrees over five
      mismatch samples in its loaded case (real rx_phsel and rx_trim loads), against 8 degrees, while
      the phase error right at lock is 2.25 to 4.8 degrees. At tt the loaded case gives 0.82 to
      4.45 degrees (``signoff sim signoff/pirwave.toml dll --corner tt`` and ``--corner slow``).
   :Cause: Not found yet. The loaded case starts from the vctl found with light loads and runs
      40 ns before it measures, so either the spines' heavier loads skew the phases or the loop has
      not settled at slow.
   :Status: Closed. The cause was a static offset of the detector and pump at slow, and the fix is
      under "DLL phase accuracy and start-up benches" (0.58 to 3.19 degrees over five samples).

Stage characterisation lost its edge at slow
   :Symptom: At slow the lane bench and the stage characterisation stopped with "the edge was lost
      before p1".
   :Cause: The search grid started at vctl = 0.55 V, which is below the starvers' threshold at
      slow, so the chain swallowed its clock.
   :Fix: A grid point whose edge dies counts as too slow, and the search brackets 625 ps between
      the points that pass. At slow vctl is 0.801 V.

Deskew deck at slow loses an edge (closed)
   :Symptom: ``benches/deskew.py`` at slow stops with "an edge was lost"; at fast it gives
      1033 ps early, 1586 ps late and a 27.6 ps largest step, with a trim span of 702 ps.
   :Cause: Not found yet. The likely cause is the top trim codes at slow, whose starved nodes do not
      finish their swing within half a clock period.
   :Status: Closed by the split trim under "Split trim and SA clock paths".

TX deck paired crossings of different edges
   :Symptom: At slow and slow_cold the tx deck reported 14 failed measures and a mean 20-80 % rise
      of -2849 ps, while the falls read 132.6 ps.
   :Cause: Each rise was taken as the k-th 20 % and k-th 80 % crossing after the middle of bit 0.
      With a launch delay near 590 ps the edge into bit 0 crosses 20 % before that time and 80 %
      after it, so every rise paired the 80 % crossing of one edge with the 20 % crossing of the
      next.
   :Fix: Each edge is measured within half a UI of its own 50 % crossing, and a threshold outside
      that window counts as a failed measure. The rise is 142.3 ps at slow and 128.2 ps at
      slow_cold with no failed measure (``scripts/sim``, schematic), and ``tests/test_tx_deck.py``
      runs the deck's measurement on lines with known edges.

dlatch setup bisection stopped by a breakpoint on the step grid
   :Symptom: At fast and fast_wcs one run of the setup bisection stopped at 2.8875 ns with
      "Timestep too small", and the bisection took that run as a late edge.
   :Cause: The d edges of latches 2 and 3 were PWL corners at the bisected time. In a quiet stretch
      ngspice steps at its 1 ps limit on points half a picosecond off whole picoseconds and about
      1e-22 s early from rounding, so the corner at 2887.5 ps lay 1e-22 s after an accepted point
      and the step onto it failed.
   :Fix: Both d edges come from behavioural ramps of the same 40 ps, which set no breakpoint, still
      through 100 ohm and two kit inverters, and every run must reach its stop time. Tolerances and
      the step limit are unchanged. The setup is now 99.7 / 113.1 ps at fast and 104.4 / 117.8 ps at
      fast_wcs (103.5 / 113.1 and 104.5 / 128.1 ps before, the second misled by the cut-off run).

The dll bench loaded the spines and vbias through m=16
   :Symptom: The ``dll`` bench hung one ``rx_phsel`` and one ``rx_trim`` with ``m=16`` on each
      phase. Each spine drove 64 phase-select inputs, and vbias saw 16 trims kick on each of four
      phase edges (11.9 to 12.3 mV peak to peak at slow).
   :Cause: ngspice gives the m of a subcircuit instance to every element inside it, so all of a
      trim's unit cells became 16 units ("A subcircuit multiplier rewrote every trim"). The 64 trims
      also switched together where the slice's lanes spread them over the UI, and the selects hung
      on the spines where ``rx_lane`` puts a spine buffer in front of them.
   :Fix: Each spine carries its 160 fF of wire, lane 0's spine buffer with ``rx_lane``'s loads, and
      the other 15 lanes' buffers as one kit ``sg13g2_buf_4 m=15`` (a kit cell's transistors carry
      m=1). Lane 0's four SA clock paths (code 16) run on a copy of vbias filtered over 5 ns, so
      the current through their sensing source is their kick alone (1.75 fC of each sign per trim
      and period at slow). vbias carries the 256 starver gates as one kit NMOS and draws that kick
      again for each of 16 lanes, lane L delayed by L/16 of a UI through lossless lines
      (``rel=10``), as the model's trim deck echoes a lane's kicks. At slow over five samples the
      phase error is 0.55 to 3.27 degrees against 0.58 to 3.19 before, with 0.63 to 1.40 mV of
      ripple on vbias, and the spine driver's delay fell from 184 to 195 ps to 162 to 170 ps
      (``signoff sim`` dll slow by hand on a loaded machine). With all 16 copies on one edge,
      sample 5 still gave 3.27 degrees at 9.5 mV of ripple, so the replica bias keeps the kick off
      the phases and the small change comes from the spine load.

Simulator and netlist hazards
-----------------------------

These ngspice pitfalls were met on several benches. Each entry names the bench that met it.

End-of-line comments on instance lines
   :Symptom: Three forms were seen. In the bump_esd deck a ``* ...`` comment after an instance gave
      "Mismatch: 5 formal but 9 actual params". In the repeater decks a ``*`` comment after an X line
      with no parameters gave "unknown subckt", while after parameters it appeared to be ignored. In
      the DLL cells an inverter with ``* ... w=9u`` after its device parameters ran faster than the
      same inverter without the comment.
   :Cause: ngspice takes ``*`` as a comment only at the start of a line. On an instance line the
      words after it are read as parameters, and any ``name=value`` among them is applied.
   :Fix: An end-of-line comment starts with ``$`` or ``;``. The size reasons in ``cells/*.sp`` use
      ``$`` and the DLL cells use ``;``. The repeater decks keep ``*`` size comments only on lines that
      carry parameters, although the DLL case shows that a ``name=value`` in such a comment is
      still applied.

Parameterised widths written as ``{param}u``
   :Symptom: In a logical-effort exploration deck the latch clock stayed near 0 V and the supply
      drew 0.12 A.
   :Cause: The widths were written as ``w={kn}u``, which numparam expands to the number alone, so the
      devices were metres wide.
   :Fix: Parameterised widths are written as ``w={kn*1u}``.

``m=`` on a subcircuit built of kit cells
   :Symptom: ``Mismatch: 0 formal but 1 actual params`` on every line of a spine-load subcircuit
      instantiated with ``m=15`` in the lane bench.
   :Cause: ngspice passes ``m`` down to each nested instance, and the kit standard cells and
      ``cparasitic`` have no ``m`` parameter.
   :Fix: The 15 extra lanes load each phase spine with one ``sg13g2_buf_4 m=15``, whose transistors
      take ``m``, and one ``cparasitic`` of the summed output load.

The ``.tran`` step caps the internal step
   :Symptom: The transmitter bench took 13 minutes for 53 ns with a 2 ps step. The first rx_lane
      deck ran at 30 s of CPU per ns with ``.tran 2p``. A 2 ns slice of the lane with the real TX,
      route and RX took 256 s, 150 s of it in the operating point (gmin and then source stepping)
      and the rest at under 2 ps a step with ``tran 2p``.
   :Cause: When no largest step is given, ngspice takes the print step of ``.tran`` as the largest
      time step, so every step was held to 2 ps.
   :Fix: The transmitter bench uses a 10 ps step, which still puts several points on every 90 ps
      edge, and runs in 3 minutes. The rx_lane bench asks for ``.tran 10p STOP 0 40p``, which gives
      about 6 s per ns for the whole lane with a 10 ps change in the measured clock delay. The lane
      bench uses ``tran 20p``, which halved the iterations of the first nanosecond (2053 to 1012).

``wrdata`` after ``linearize`` and with ``wr_singlescale``
   :Symptom: In the channel transient, ``wrdata`` of any vector other than ``v(x)`` failed with "no
      such vector" after ``linearize v(x)``. In the repeater decks, ``set wr_singlescale`` wrote a
      file that read_wrdata rejected.
   :Cause: linearize builds a new plot that holds only the vectors it was given. wr_singlescale writes
      a single time column, while read_wrdata expects one before every vector.
   :Fix: Every vector to be written is listed in the ``linearize`` command, and ``wr_singlescale``
      is not set.

``uic`` and the loop capacitor
   :Symptom: With the real DLL in the lane, the SA clocks stuck high, vctl sat at 0.02 V and P1 to P3
      never toggled.
   :Cause: The run used ``uic`` to skip the operating point. Under ``uic`` a capacitor starts from its
      own IC parameter (0 V), so ``.ic v(vctl)`` never reached the loop capacitor's inner node.
   :Fix: The lane keeps ``uic``, because the whole lane's operating point does not converge (see
      "Operating point of the whole transistor lane"), and sets ``.ic`` on vctl and on the loop
      capacitor's inner node.

Training logic
--------------

Wake stopped at the verify with every lane failed
   :Symptom: Training from reset passed, but the first wake on the link model ended with status 8,
      the lane-failed mask at 0xFFFF and every slip at 0.
   :Cause: Idle resets the datapath, which brings its acknowledge toggle back to 0, while the
      controller's request toggle kept its value from training. The restarted datapath saw a
      request at once and ran the last command again before the controller had asked for one.
   :Fix: The controller clears its request toggle whenever it enters idle.

A second write during training was lost
   :Symptom: Two register writes during training set event 4, and the second (N = 40) was neither
      taken nor flagged as out of range.
   :Cause: The controller held one write at a time.
   :Fix: Writes go through a queue of four, and only a write to a full queue is lost.

Windows cut at every phase change of the sweep
   :Symptom: On the link model every lane found windows of 12 positions that ended at trim 23,
      so the chosen codes sat 5 positions off the centres of the model's own windows, and a
      one-code window at phase 2, trim 1 was not found.
   :Cause: The serial order used the phase code of the moment, but the bits it ordered were
      sampled two ``clk_dp`` edges earlier. After each change of phase (every canonical code
      followed by the code of the phase before, and back) the last 12 checked bits of the code
      came out scrambled, so only the codes with a trim from 8 to 23 could pass.
   :Fix: The order takes the phase code delayed by two ``clk_dp`` edges. All 17 cases of the logic
      bench then passed.

busy fell between recovery wakes
   :Symptom: With the forwarded clock stopped in data mode, busy fell for one cycle between the
      recovery tries, and the status then still read 10 (recovering).
   :Cause: Each failed try passed through idle for one cycle before the next.
   :Fix: busy stays high in idle while recovery tries are left.

Logic bench
-----------

The sweep credit leans on the model's early code change (closed by a later note)
   :Symptom: With the code handed to the link model one ``clk_dp`` edge (5 ns) later than the
      interface in "Wake-up and training logic" has it, the sweep found windows of 15 to 21 positions
      instead of 21 or 22 and chose codes up to 3 positions off the model's centres. Two edges later
      it found 12 to 14 positions and codes 5 off. This was a hand run of training from reset on the
      typed-in tt tables with the delay patched into the bench, not one of the bench's cases.
   :Cause: ``LaneModel.receive`` applies the code it is given to every bit of the word, including
      bits sampled up to about 3.5 ns before the code changed. The transistor lane can only use a new
      code for samples whose clock edge was launched after the code reached the phase select and
      trim, so its first new-code bit comes about 8 bits later than on the bench, while the sweep's
      credit latency leaves 4 bits on the late side.
   :Fix: Open. The model would take the code in force at each sampling instant (it is called at
      every ``clk_dp`` edge, so it can keep the history), and the credit latency would then be set
      again with a margin that covers the spread.

Reset case still busy once N was measured
   :Symptom: With the measurement of N in training, ``reset_unknown_outputs`` failed: 15 us after
      the reset release, with the datapath clocks stopped, the controller was still busy (status 1),
      where the case wants it parked with a lock or time-out status.
   :Cause: The replica runs on the DLL's phases, not on the datapath clocks, so the measurement
      completes and adds about 325 local cycles before the sweep, whose time-out (1400 cycles) then
      ends near 17.8 us.
   :Fix: The case samples every output for 2000 local cycles after the release, past the sweep's
      time-out. All 25 cases then passed, and no output was ever unknown.

Link model characterisation
---------------------------

Supply-step path shorted to the bench clock
   :Symptom: In the trim deck the code-16 path on the raised supply took 2406 ps against 975 ps on
      the nominal supply, and its supply sensitivity came out negative.
   :Cause: The deck's clock source node was named ``cks``, which is also the SA clock of the
      supply-step path (``ck`` plus its name ``s``), so the source drove that path's output.
   :Fix: The source nodes are named ``srcs`` and ``srcr``. A test checks that no source node is a
      path's SA clock and that every element name in each deck is unique.

Two instances of one name in the SA deck
   :Symptom: ngspice stopped with "device already exists" on the first SA deck.
   :Cause: The clock buffer of SA ``i`` and the complement line's driver were both named ``Xcb``
      plus ``i``.
   :Fix: The clock buffers are ``Xkb`` plus ``i``.

Aggressor 110 ps off the victim in the route deck
   :Symptom: With the aggressor driven through kit inverters and ``tx_driver`` on the victim's UI
      grid, its edges at the TX output came 110 ps before the victim's at tt and 77 ps at slow. The
      measured pushes were +13 and -14 ps at tt against +29 and -25 ps with the edges aligned, and
      the model eye at slow came out 493 ps against 554 ps on the transistor lane.
   :Cause: The victim leaves its TX lane about 390 ps after ``clk200``, through the bench phase
      buffer, ``tx_mux4`` and ``tx_driver``, and that delay grows at slow faster than that of two
      inverters and a driver.
   :Fix: The aggressor has its own ``tx_lane`` on the same phases, as a neighbouring lane does. Its
      edges now sit within 1 ps of the victim's at tt. The pushes are still referred to an aligned
      aggressor by the triangle of the model, and the deck refuses an offset past 100 ps.

DLL deck over its share of the CPU budget
   :Symptom: The DLL lock run took 232 CPU-s at tt, and the whole characterisation about 490 CPU-s
      against 500.
   :Cause: 64 ``rx_trim`` cells loaded ``vbias`` (a third of the deck's devices), the phases were
      settled for 25 ns after lock, and the default sparse solver was used.
   :Fix: ``vbias`` carries the trims' starver gates as 2 pF of wire load (the replica bias keeps their
      kick off vctl), 12.5 ns of settling, and KLU. The same deck then took 86 CPU-s on a quiet
      machine, with the same lock time (99.5 ns) and phases within 10 ps.

A DLL that never locks ran to the lock limit
   :Symptom: With the charge pump's up and dn pins swapped (the model's circuit fault), the DLL deck
      would have simulated the whole 1 us lock limit, over 1000 CPU-s at tt.
   :Cause: The run stopped only on lock or at the limit.
   :Fix: The run goes in 100 ns segments and stops when vctl has not moved by 2 mV over a whole
      segment without lock, because the lock cell asserts within 16 periods once the phases span one
      period. The faulty DLL now stops 200 ns after release, at 134 to 190 CPU-s over the three
      corners, with vctl held between 1.04 and 1.22 V.

CPU time depends on the machine's load
   :Symptom: The same DLL deck took 86 CPU-s once and 145 CPU-s on the next run, and the trim deck
      104 and 145 CPU-s.
   :Cause: Other simulations were running on the shared cores (load average near 11 on 8 cores), and
      ngspice's CPU time grows with the contention.
   :Fix: None in the decks. Budgets are compared with runs on a quiet machine where one was made,
      and each figure says which.

A new code applied to bits sampled before it (closed by a later note)
   :Symptom: The logic bench's sweep found windows of 15 to 21 positions with the code handed to the
      model one ``clk_dp`` edge later (the open note under "Logic bench").
   :Cause: ``LaneModel.receive`` uses the code of the call for every bit of the word, though those
      bits were sampled up to 10 ns earlier.
   :Fix: Open. ``LaneModel(..., code_in_force=True)`` takes each bit with the code in force when its
      phase edge entered the phase select, the first word after a change all old code and the fourth
      all new (tests in ``tests/test_model.py``). With it, ``benches/logic.py`` on the tt tables
      failed 6 of 17 cases (codes up to 2 positions off the centres, and the one-code window missed),
      so the default stays the call's code until the sweep's credit latency is set again.

Retiming latch missed at slow by the top trims (closed by a later note)
   :Symptom: On the slow tables the model fails trims 29 to 31 at every phase code, and only 18 of
      the 32 trims of a phase pass (21 at tt, 29 at fast).
   :Cause: The locked phases sit 0, 573, 1147 and 1721 ps after P0 at slow. Slot 0 is retimed on
      P3, only 1721 ps after its own P0, and its decision at trim 29 to 31 comes 17 to 73 ps too late
      for the latch (trim 1893 to 1948 ps, clock-to-q 236 ps, latch setup 165 ps, retime clock
      555 ps). The same spread puts the four slots' sampling points up to 154 ps apart on one code.
   :Fix: Open. Even phases at slow, or the retime edge chosen by the trim's top bit, would cover
      it. The model follows ``rxorder`` if it gains that rule.

Crossed corners
---------------

Figures in this section come from hand runs of the block benches at the corners named, listed with
their commands in "Crossed corners".

TX launch spread above 20 ps at the slow-transistor corners
   :Symptom: The tx deck's launch spread at tout was 23.1 ps at slow, 26.3 ps at slow_cold and
      24.6 ps at slow_bcs, against 20 ps wanted (11.4 ps at tt, 9.2 ps at fast).
   :Cause: tout fell 12 to 15 ps later than it rose at slow, and 5 ps later at tt. Probed in the
      deck, the stages from the mux's merge node to tout were balanced within 4 ps, but the merge
      node rose 14 ps later than it fell. It rises through the PMOS pull-up stacks and the PMOS of
      the pass gate, which lose more drive than the NMOS at ss and 125 C.
   :Fix: Widening the mux's half-node pull-up stacks from 4 to 5 um made it worse (19.5 ps at tt,
      25.1 ps at slow), because the larger stacks also slowed the falling merge node. The driver's
      first-stage PMOS went from 6 to 7 um instead, which brings tout's fall forward at every corner
      and most at slow. The spread is now 15.3 ps (tt), 14.5 ps (slow), 13.5 ps (fast), 13.4 ps
      (slow_cold), 19.4 ps (fast_hot_low), 16.1 ps (slow_bcs) and 13.3 ps (fast_wcs), with no bit
      errors and 20-80 % edges of at most 142 ps.

tx deck 20-80 % rise lost at slow
   :Symptom: At slow and slow_cold the tx deck reported 14 failed measures and a mean rise of
      -2849 ps.
   :Cause: With a launch delay near 590 ps, the rising edge into bit 0 straddles the start of the
      20-80 % count, one UI after b0 starts, so the 20 % and 80 % crossings of different edges were
      paired.
   :Fix: Open in the deck. Starting the 20-80 % count half a UI later (a copy of the deck) gives a
      rise of 142.1 ps at slow and 128.1 ps at slow_cold, and the same figures as the deck at tt.

dlatch deck step failure at the fast-transistor cold corners
   :Symptom: At fast and fast_wcs one run of the setup bisection stops with "Timestep too small"
      near 2.89 ns, so the deck run counts as failed although it prints every figure.
   :Cause: The d edge lands within a picosecond or so of the closing edge, where the latch sits
      near its metastable point at -40 C.
   :Fix: Open in the deck. The clock-to-q figures of both runs (42 to 52 ps) come from the first
      transient, before the bisection.

SA decision depends on the previous one
   :Symptom: With the rx_sa bench's two decisions in a row, the SA needed +15.5 mV (tt), +12.5 mV
      (slow, slow_bcs), +6.5 mV (slow_cold) or +21.5 mV (fast, fast_hot_low, fast_wcs) to decide
      high after a low decision, and -3.5 mV (-0.5 mV at fast and fast_wcs) to decide low after a
      high one. At fast and fast_wcs a +20 mV step from the start-up state decided low, so the
      aperture could not be measured there.
   :Cause: The NAND SR latch loaded outn and outp by amounts that followed its state. After a low
      decision (q low, qb high), the NMOS of the q gate on outn sat above a stack device that was
      on, while the one on outp had its source floating, so outn carried more charge and fell
      later. The same run with q and qb loaded alike gave +15.0 / -3.0 mV at tt, so the retime
      latch on q is not the cause. A few millivolts of the lean's centre came from the bench
      itself (see the next entry).
   :Fix: In each NAND the outn (outp) device is now at the foot of the stack and the cross-coupled
      input next to the output, so the load on outn and outp no longer follows the latch state. The
      input that overturns a decision is now within +-2.5 mV either way at every corner
      (tt, slow, fast and the four crossings).

SA bench with one stiff input
   :Symptom: With the SR latch fixed, the SA still read as +4.5 mV offset at tt and about +10 mV at
      fast.
   :Cause: inn was held by an ideal source while inp came through 100 ohm, and the pair's kickback
      at the clock edge moved inp alone.
   :Fix: inn takes the common mode through its own 100 ohm, as inp does. The offset is then
      within the bench's 3 mV steps.

SA aperture at slow and cold (closed by a later note)
   :Symptom: The rx_sa bench gives a 10 to 90 % aperture of 126.4 ps at slow_cold, beginning
      65 ps after the SA clock, and 69.4 ps at slow, against 40 ps wanted
      (51.5 ps at tt, 33.8 ps at fast, 39.9 ps at fast_hot_low, 33.7 ps at fast_wcs; SR latch
      fixed, both inputs through 100 ohm).
   :Cause: With ss transistors, and most of all in the cold, the input pair at a common mode of
      vdd / 2 (0.57 V) is close to its threshold, so the SA integrates for a long time before the
      latch takes over.
   :Fix: Open. The lane's SA sees rail-to-rail lines, so the bit centres are far from this case,
      but the setup and hold that the model takes from the SA are not valid at the slow corners.


Lane bench on the model's codes
-------------------------------

DLL relock after the lane's start
   :Symptom: The first lane run with the repaired bench (tt, phase 1 trim 17, bits checked from
      24 UI) had 8 errors in 132 bits, all among the first 22 received bits. Over the checked bits
      the SA clock edges lay 251 to 710 ps apart, ``lock`` was low for 62 UI and vctl drifted by
      26 mV.
   :Cause: Under ``uic`` the DLL's delay line settles from 0 V, and the detector takes that first
      feedback edge for a real one. dn stays set for about 1.7 ns until the next reference edge,
      so vctl falls from its characterised 0.648 V to 0.562 V (34 mV of it at the first time point),
      and the loop needs about 55 ns to relock (``lock`` rose at 53 ns).
   :Fix: The bench checks bits from 88 UI (55 ns), after the relock, as training waits for lock.
      At tt the same codes then gave 0 errors in 132 bits, a vctl drift of 0.45 mV and ``lock`` low
      for the first 2.3 UI of the checked stretch. The 64 UI of extra settling cost about 530 CPU-s
      a corner. A DLL start in the deck without the spurious feedback edge would give them back.

SA clock spacing in the lane (closed by a later note)
   :Symptom: With one code on all four SAs, neighbouring SA clock edges over the checked bits lie
      596 to 695 ps apart at tt and 515 to 689 ps apart at slow (``signoff sim`` of bench ``lane``),
      against 625 ps. The bits pass at both corners.
   :Cause: Not found here. At tt the spread is larger than the locked phase steps of the model's
      DLL deck (618 to 646 ps), so the phase spines and the SA clock paths are suspects. At slow that
      deck locks unevenly itself (0, 576, 1153 and 1731 ps after P0).
   :Fix: Open. The lane bench prints ``sa_clock_spacing_min_ps`` and ``sa_clock_spacing_max_ps`` at
      every corner.

CPU time of the lane bench (closed by a later note)
   :Symptom: Bench ``lane`` took 1823 ngspice CPU-s at tt (characterisation 304, launch pass 22,
      whole lane 1497), 1632 CPU-s at slow (350, 33 and 1249) and 2384 CPU-s at fast (381, 22 and
      1982), against 1,800 planned, with the machine shared by other runs. The logic run on the
      model adds about 20 CPU-s of Icarus.
   :Cause: The whole lane is 224 UI long, 88 UI of settling and 17 words checked, at 5.6 to 8.8
      CPU-s a UI.
   :Fix: Open. The settling is the part to cut (see "DLL relock after the lane's start").


Logic bench on the code in force
--------------------------------

Sweep credit set for a code applied to the whole word
   :Symptom: With the logic bench's lanes taking each bit with the code in force when its phase
      edge entered the phase select (``code_in_force=True``), ``benches/logic.py`` on the tt
      tables failed 6 of 17 cases, with codes up to 2 positions off the model's centres and the
      one-code window missed (the open note "A new code applied to bits sampled before it").
   :Cause: The credit latency, the sweep slip and the delay of the serial order's phase code were
      set for a model that applied a new code to every bit of the next word, about 8 bits earlier
      than a phase select can. With the order still following the phase code of two ``clk_dp``
      edges back, the last old-code word of each code was ordered by the new phase, which cost
      8 bits at every change of phase where a code has 9 to spare. The bench also handed the model
      the code that stood before each ``clk_dp`` rising edge, so the model saw each change one edge
      (5 ns) after the RTL made it.
   :Fix: The bench hands the model the code that stands after each ``clk_dp`` rising edge, the
      serial order follows the phase code of three edges back, and the sweep slip is 12 instead of
      4, with the latency still 4 word cycles. The first new-code bit is bit 33 of the history and
      the checked bits are 44 to 171, 4 bits inside the code's own bits on either side. Slips 8,
      10, 11, 13, 14 and 15 and latency 5 with slip 0 passed the training, one-code window,
      phase-boundary and phase-code cases, while slip 7 and latency 5 with slip 1 failed them. All
      17 cases passed (``signoff sim signoff/pirwave.toml logic --corner tt``, 234 CPU-s).

The sweep credit leans on the model's early code change (closed)
   :Fix: The open note under "Logic bench" is closed by "Sweep credit set for a code applied to
      the whole word". The bench no longer depends on the model's early change of code.

A new code applied to bits sampled before it (closed)
   :Fix: The open note under "Link model characterisation" is closed on the logic bench, which
      now builds its lanes with ``code_in_force=True`` and the clock model, with the sweep credit
      set again for that timing ("Sweep credit set for a code applied to the whole word"). The
      model's default is unchanged.

Split trim and SA clock paths
-----------------------------

Deskew deck at slow loses an edge (fixed)
   :Symptom: ``benches/deskew.py`` at slow stopped with "an edge was lost", and with a Python
      traceback.
   :Cause: The first ``rx_trim`` put all 31 units of each edge on one starved node. At slow with
      code 31 that node needed more than the 1.25 ns half period to fall, so the opposite edge
      arrived first and the clock pulse was swallowed.
   :Fix: Four starved inverters in series, two slow nodes an edge with at most 16 units each, and a
      bypass across each starver that the next node turns on after it has switched. The slowest node
      now reaches 10 % of vdd 810 ps after its edge at slow with code 31 (0.65 of the half period).
      The bench prints one plain line on a failure.

Split trim with small next-stage pull-ups
   :Symptom: In a trial deck of five trims at slow (vctl 0.801 V) the first split trim gave a span of
      1348 ps and steps of 42 ps, and node a fell to 0.4 V before node c moved.
   :Cause: The 4 um pull-up of each next node could not beat the starved current until its gate was
      deep below vdd, so every slow node swung most of the way before it tripped.
   :Fix: 8 um pull-ups and wider starvers; the span is then set by the starvers (next entry).

Bypass gated by the input cut a slow node short
   :Symptom: With the bypass stacks of c, e and g gated by the input instead of by a local node, node
      e stopped at 0.9 V in the trial deck at slow and the edge was lost.
   :Cause: The second slow node of an edge starts falling only after the first has tripped, which is
      late in the input's half period at code 31, so the input gate closed its pull-down mid-swing.
   :Fix: Each bypass stack is gated by the node two places before it (the input, the complement of
      a, the complement of c), which changes right after the edge that must end the bypass.

Span of the split trim from slow to fast
   :Symptom: With 0.5 um starvers (as the stage) the trim span was 887 ps at slow and 627 ps at
      fast in the trial deck, a ratio of 1.41 against the 1.29 that 700 to 900 ps allows.
   :Cause: Not fully separated. The MIM cells move by 10 % either way with the cap corner while the
      stage delay that sets vctl is only partly MIM, and the trip of a slow node moves differently
      from the stage's.
   :Fix: Tried in the trial deck at slow and fast. Starvers of 1 um gave 775 and 451 ps (1.72). A
      p-strong sense inverter after each slow node gave 1212 and 737 ps (1.64). Pull-ups of four
      times the starver width gave 1024 and 778 ps (1.32), with 765 ps already at code 0. Starvers
      of 0.35 um gave 778 and 590 ps (1.32), and starvers of 0.25 um gave 865 and 770 ps (1.12).
      The trim uses 0.25 um starvers of 3.6 um. The deskew bench gives spans of 726, 826 and 715 ps
      at tt, slow and fast, so tt and fast sit close to the 700 ps floor.

Step of 43 ps at the b4 carry
   :Symptom: In the first 128-code run at slow the step from code 15 to 16 was 43 ps on every phase,
      against 26 ps elsewhere.
   :Cause: The b4 switches had two fingers, whose shared drain left less junction on an off b4 group
      than on off groups of single-finger switches, so an off b4 group loaded its node less.
   :Fix: Single-finger b4 switches. The step there fell to 31 ps in the trial deck and 35 ps in the
      deskew bench at slow.

Floating bottom plates settle over more than one cycle
   :Symptom: At slow, code 0 read 1283, 1158 and 1163 ps on the first three clock cycles of the
      deskew bench.
   :Cause: The bottom plates of off unit cells pump towards their steady level through the switch
      junctions and leakage.
   :Fix: None. The bench measures the second cycle, where the error is at most 5 ps at code 0 and
      3 ps at code 31; a third cycle would cost another 40 % of CPU time.

vbias below vctl at slow (open)
   :Symptom: In the deskew bench at slow vbias averaged 0.697 V with vctl at 0.799 V (0.629 V against
      0.645 V at tt).
   :Cause: Not analysed. The mirror devices of ``dll_bias`` run at unequal drain voltages, which at
      slow leaves the diode short of the starvers' current.
   :Status: Open. The trim was sized with this bias, so a change in ``dll_bias`` moves the trim span.

Deskew bench CPU time (open)
   :Symptom: The one-transient deskew bench took 401 s at slow, 488 s at tt and 675 s at fast
      (``signoff sim``, ``trtol=3``), against 300 s planned. With ``trtol=1`` the 128-code
      transient alone took 690 s at slow and 1008 s at tt with 10 to 15 processes on 8 cores, and
      390 s at slow on a lighter load.
   :Cause: About 15,000 transistors in one transient, with a clock edge of one of the 128 paths in
      nearly every time step.
   :Status: ``trtol=3`` in place of 1 saved a third to a half with the figures within 1 %. KLU was
      slower than the default solver on a 32-path trial (117 s against 95 s). One phase select
      shared by several trims was not tried, because each trim must see the load of its own select.

Aperture sweep missed the flip at slow
   :Symptom: ``benches/rx.py`` at slow stopped with "aperture_10: the decision does not flip over the
      step offsets"; every one of the 51 SAs decided high.
   :Cause: The step offsets are placed around the clock plus a fixed 250 ps for the two clock
      buffers, their delay at tt, and at slow the buffers are slower than the last offset.
   :Fix: When every SA decides alike, the offsets move by their whole width towards the flip and
      the deck runs again, up to four times. At slow the flip was found on the second run.

SA clock bench nets shared with the DLL line
   :Symptom: The first ``sa_clocks`` decks stopped with "device already exists" and then with "no
      source edge" on path 0.
   :Cause: The bench reuses the DLL line of the deskew bench, whose vctl source is ``Vc`` and whose
      spine drivers use nets ``s0`` to ``s3``. The bench's complement data source was also ``Vc``,
      and its phase selects drove ``s0`` to ``s3``, which held the spines still.
   :Fix: The data sources are ``Vdt`` and ``Vdc`` and the selects are ``sel0`` to ``sel3``.


DLL phase accuracy and start-up benches
---------------------------------------

DLL phase error at slow: cause
   :Symptom: The ``dll`` bench at slow gave 10.1 to 14.4 degrees over five mismatch samples, with the
      P3 to P0 step short (555 ps against 644, 644 and 658 ps in its loaded case).
   :Cause: Not the P0 tap. The loaded case was rebuilt to settle from its own start and to print the
      taps d0 to d4 beside the spines. With the previous ``levels/dll.sp`` and cells at slow (nominal
      devices, by hand) the four tap steps were 643 to 646 ps, equal within 3 ps, and the line was 80 ps
      longer than one period, which put the whole error on the P3 to P0 step (8.4 degrees). The detector
      and pump locked 80 ps off. The pump's dump node sat at 0.63 V from its resistor divider while the
      locked ``vctl`` is 0.79 V at slow, so every steering of a current source shared charge into
      ``vctl``. At tt the two were 0.66 and 0.65 V, so tt showed little error. The old bench also
      started its loaded case from the light-load lock's ``vctl`` and ran 40 ns, while the loop's time
      constant at slow is about 13 cycles, and in its start state the detector's flop outputs were left
      to the operating point.
   :Fix: See the attempts below.

DLL phase error: attempts
   :Attempt 1: Taps made alike: a dummy ``dll_stage`` in front of d0, a pair of ``sg13g2_inv_1`` on every
      tap (those on d0 and d4 feed the detector), a dummy spine driver on d4, a dummy load on the
      detector's ``ref`` and dummy delay inverters on P2 and P3 in ``dll_lock``. Taps equal within 2 ps,
      line 84 ps long, 9.13 degrees (``benches/dll.py`` loaded case, slow, nominal devices, by hand).
   :Attempt 2: The dump node follows ``vctl`` through a five-transistor unity-gain amplifier in place of
      the divider, and the up source and its diode went from 6 to 12 um so the source stays saturated at
      slow. 3.12 degrees, line 28 ps long (same run).
   :Attempt 3: The amplifier resized for headroom at slow (its input pair had 0.12 V across it), up source
      10 um. Dump within 5 mV of ``vctl`` at slow. 2.33 degrees, line 20 ps long (same run); with
      mismatch 1.63 and 2.54 degrees (``signoff sim signoff/pirwave.toml dll --corner slow --samples 2``).
   :Attempt 4: A deck of ``dll_pd`` and ``dll_cp`` alone with ``vctl`` held showed a 19 ps offset at slow:
      the up switch's driver was a minimum inverter, so the up source shared its current with the dump
      node for about 120 ps at each pulse start against 65 ps on the down side. The up driver was sized
      like the detector's output inverter, and the pmos of the slow inverter that opens the up dump switch was widened; the offset became -3 ps
      at slow, -8 ps at tt and -2 ps at fast. Nominal 0.24 degrees at slow, 1.02 at tt; with mismatch 1.03
      and 2.59 degrees, now set by the spines, whose delay from the tap spread by up to 22 ps.
   :Attempt 5: Spine drivers from ``inv_2`` and ``inv_8`` to ``inv_4`` and ``inv_16``: spine delay 264 to
      187 ps at slow. With mismatch 0.67 to 3.11 degrees over five samples (``signoff sim
      signoff/pirwave.toml dll --corner slow --samples 5``), the worst sample set by a 31 ps line
      offset of its detector and pump.
   :Result: Met. With the loaded case's start and settling fixed (next note), 0.58 to 3.19 degrees at
      slow over five samples, cumulative error at most 3.19 degrees (``signoff sim
      signoff/pirwave.toml dll --corner slow --samples 5``), 0.65 degrees at tt and 0.31 at fast
      (``--samples 0``).

Loaded case mispaired at its start
   :Symptom: In the first chunk of the loaded case ``vctl`` fell by 20 to 35 mV, and the loop then took
      100 to 160 ns to settle, which cost 260 to 320 CPU-s a sample.
   :Cause: The loop starts near lock with an empty line and the detector not yet armed, so the first
      feedback edge arrives about one period after the first reference edge. Arming takes about 250 ps
      at slow before ``up`` can be set, so with the first feedback edge less than that ahead of the
      second reference edge ``up`` waited for the third, and ``dn`` stayed set for a whole period.
   :Fix: The bench stretches the first reference period by 400 ps and starts from the ``vctl`` for a
      612 ps stage, so the first pairing is right and its dn pulse brings the line back near one period.
      The start state also clears both detector flops, whose outputs are dynamic while ``ref`` and
      ``fb`` are low. The ``.ic`` on the detector outputs named nets inside ``dll_pd`` that are ports and
      had no effect; they now name ``xdll.up`` and ``xdll.dn``.

Unequal spine loads in the receive lane
   :Symptom: In the lane at slow the SA clock edges were 581, 634, 658 and 629 ps apart.
   :Cause: Part of it was the DLL's static offset above. In ``rx_lane`` the P0 buffer also drove the
      clock input of ``clkdiv2`` and the P2 buffer an ``sg13g2_inv_4``, so the four spine buffers carried
      different loads.
   :Fix: Each of the other spine buffers carries a dummy ``sg13g2_inv_2`` (as the divider's input) and a
      dummy ``sg13g2_inv_4``. The lane was not run again here.

Lock set before the loop has settled at slow (closed by a later note)
   :Symptom: In ``dll_start`` at slow ``lock`` rises 96 ns after release with the worst phase step still
      17.8 degrees from 90 (0.22 degrees at fast).
   :Cause: The indicator's window of 0.82 to 1.2 periods is reached well before the end of the loop's
      slow tail, whose time constant is about 13 cycles at slow.
   :Status: Open. The phases settle about 100 ns after ``lock``. The training logic's lock wait or its
      first codes must allow for it, or the indicator must count longer.


Link model on the settled DLL
-----------------------------

DLL phases of the model taken before the loop settled
   :Symptom: At slow the model's DLL deck gave locked phases 0, 566, 1134 and 1701 ps after P0 (lane
      bench, model pass at slow; 0, 576, 1153 and 1731 ps in an earlier run), every step about
      58 ps short, while the ``dll`` bench gives 0.58 to 3.19 degrees at slow over five samples.
   :Cause: The deck took the phases 12.5 ns after ``lock`` rose. At slow the lock cell asserts once
      the line is within 0.82 to 1.2 periods, about 100 ns before the loop's slow tail ends, so vctl
      was 0.869 V against 0.804 V settled and the line was short. The cells were the present ones,
      because the deck takes ``cells/`` or the netlist that signoff gives. The deck's spines also
      lacked the 160 fF of spine wire that the ``dll`` bench carries.
   :Fix: After lock the deck runs on in chunks of eight periods until the mean vctl moves less than
      0.4 mV twice in a row, takes the phases over the last chunk, and gives ``dll_settle_ns``, the
      first P0 edge from which every phase stays within 2 degrees of its settled place. Each spine
      carries its wire. ``python3 -m pirwave.characterise --corner slow`` then gave 0, 625, 1249 and
      1874 ps, lock at 77.7 ns and settling at 179.9 ns (363 CPU-s), and at tt 0, 623, 1245 and
      1868 ps, lock at 102.0 ns and settling at 109.7 ns (411 CPU-s). The model's ``ClockModel``
      raises ``lock`` at ``dll_lock_ns`` and takes the phases as valid only from ``dll_settle_ns``.

Retime latch missed at slow by the top trims (closed)
   :Fix: The open note under "Link model characterisation" came from the phases taken before the loop
      settled. With P3 at 1874 ps after P0, slot 0 at trim 31 meets the retiming latch with 72 ps to
      spare on the slow tables of "DLL phases of the model taken before the loop settled".

Lock set before the loop has settled at slow (closed)
   :Fix: The open note under "DLL phase accuracy and start-up benches" is closed in the training
      logic. The controller waits 16 local cycles (160 ns, ``DLL_SETTLE``) after the synchronised lock
      before the sweep or the wake's framing, and the model's lanes give random bits until
      ``dll_settle_ns``. On the slow tables the phases settle 102 ns after lock, and the runner's
      ``train`` passed with them (``train_us`` 12.95, ``wake_us`` 1.37). Training and wake take
      8 cycles more than before (1296 and 140 of 2000 and 200).

Centre of the self-check taken from one pattern
   :Symptom: In the lane bench's model pass at slow, ``wake_retained`` failed its self-check: five
      lanes chose codes 1.5 positions from the centre found on the model (for example code (1, 1) at
      position 24 against 25.5), with the link up and no word wrong. On the new tt tables
      ``eye_on_phase_boundary`` failed the same way (position 54 against 55.5).
   :Cause: Not the RTL and not the runner. The runner writes N after the first training and asks
      again, so the second sweep runs with N = 23 from its start. The logic's windows were 12 and 13
      positions wide where the reference found 10, because a code at a window's edge passes or fails
      with the pattern and the lane: the model gives a random bit where it can't vouch for one, and
      (0, 19) on lane 5 had 0 to 3 such decisions in 272. The reference found every lane's centre on
      lane 0 with one PRBS7 start. The phases taken before the loop settled made it worse, because
      they put the phase codes about 2 trim steps apart in position and left windows of 10 to 13
      positions.
   :Fix: The reference sweeps the codes with six PRBS7 starts and gives a span of centres between
      the window of the codes that always pass and that of the codes that ever pass, and the chosen
      code must lie within one position of that span. The single-code cases are checked exactly as
      before. The logic bench passed all 17 cases, and the credit fault still failed 6.

Deskew bench on a hand copy of the DLL line
   :Symptom: After the DLL got its dummy stage, detector buffers on every tap, ``sg13g2_inv_4`` and
      ``sg13g2_inv_16`` spine drivers and tap wires, and the receive lane got equal dummy loads on its
      spine buffers, the deskew bench still ran on its own copy of the old line with ``sg13g2_inv_2``
      and ``sg13g2_inv_8`` drivers.
   :Cause: The bench wrote the line and the spine buffers out by hand.
   :Fix: The bench reads the ``dll`` level (all but the pump, on the vctl of the stage
      characterisation) and the lane's spine buffers with their loads from the levels at run time,
      and fails if the lane no longer has eight phase selects on its spines. The held vctl puts the
      line within 2.3 ps of one period at every corner. All three deskew rows are met at slow, tt and
      fast (``signoff sim signoff/pirwave.toml deskew --corner C --out build/work/deskew2/C -j 1``).

Trim span below 700 ps at fast (open)
   :Symptom: On the slice's own DLL line the trim spans 693 ps at fast on phase 1 (685 to 702 ps
      over the four phases), against 700 to 900 ps at every corner. It was 715 ps on the hand-copied
      line. The deskew rows still pass at fast (998.5 / 1585.1 ps, largest gap 32.4 ps).
   :Cause: The stage characterisation now loads its taps like the level, and gives vctl 6 mV higher
      at fast (0.558 V against 0.552 V). ``dll_bias`` passes that on to vbias, so the trims' starvers
      carry a few percent more current and every step is shorter. The trim had only 15 ps of margin
      at fast.
   :Status: Open, and ``rx_trim`` is not changed. It needs about 3 % more span at fast without going
      over 900 ps at slow (now 822 ps), for example unit cells or starver lengths a few percent
      larger. That would put slow near 850 ps and its largest step near 37 ps, under the 40 ps of
      ``deskew_step``. The deskew bench at all three corners must then be run again.

Deskew bench CPU time, on the slice's line (open)
   :Symptom: The bench now takes 397 s at slow, 441 s at tt and 554 s at fast, against 300 s
      planned, with 5 to 6 processes on 8 cores.
   :Cause: The deck reads the level whole, so the lock indicator, the detector and 16 dividers join
      the 128 paths, and about 70 s of each run goes to reading and expanding the netlist and 55 s to
      the operating point.
   :Status: KLU now gives the same delays (within 0.01 ps) at 0.6 of the default solver's time on the
      128-code deck at tt (377 s against 638 s of transient CPU), unlike the 32-path trial before,
      and ``noopiter`` saves about 18 s of operating point. ``trtol=7`` would save about 80 s more
      but moves single steps by up to 1.3 ps, and a stop at 6.8 ns loses the second-cycle edges of
      phase 3 at slow, so neither is used.

Lane bench with the DLL at rest
-------------------------------

DLL start in the lane without a settling edge
   :Symptom: The lane bench checked bits only from 88 UI, after the DLL had relocked from a 26 to
      86 mV fall of ``vctl`` at its start (see "DLL relock after the lane's start"), and the 64 UI of
      settling cost about 530 CPU-s a corner.
   :Cause: Under ``uic`` every node of the delay line started at 0 V. Each stage's output rose at once
      before its starved node fell, so in the earlier runs ``fd`` gave the detector a rising edge about
      0.2 ns after the start that no reference edge had sent. That edge armed the detector and set ``dn`` until the next
      reference edge.
   :Fix: The bench now starts the DLL at rest. A small deck of the DLL alone, with the reference low
      and ``vctl`` held, gives the operating point of every node inside ``xdll`` (203 of them),
      and the lane deck sets them all with ``.ic``, with the detector not armed and both flops clear
      (``xdll.xpd.aqb``, ``xdll.xpd.arm``, ``xdll.xpd.uqb``, ``xdll.up``, ``xdll.xpd.dqb``,
      ``xdll.dn``). The names come from the operating point itself, and the bench stops if the
      detector's nodes are not among them. The line then starts empty, as after ``start``, and its
      first feedback edge is the first reference edge's own. To give that edge time to arm the
      detector, the clock lane's first word is 00011000 instead of 11001100, so its first pulse leaves
      one UI early and the first reference period is five UI long. Every later clock edge keeps its
      place against the data. The first pairing then holds ``dn`` for about 650 ps. The bench finds the
      ``vctl`` to start from on the DLL alone (three short runs of about 12 CPU-s, started in the same
      way with the same first period), so that this pulse leaves ``vctl`` at the stages' 625 ps point
      from this run's characterisation. The start ``vctl`` also absorbs a step of about 65 mV at the
      first time point, which comes from the gate nodes inside the kit's transistor models that ``.ic``
      can't reach. No cell and no level changed, and ``start`` stays low throughout.
   :Result: In a 25 ns run at slow (by hand) the first feedback edge reached the detector 650 ps
      before the second reference edge, ``up`` and ``dn`` then met within 17 ps from the next edge on,
      and ``vctl`` held 0.8025 to 0.8043 V. A 300 ps pulse that the clock lane sent 1.2 ns after the
      start did not pass the line's first stage. Bits are checked from 24 UI again.
      ``signoff sim signoff/pirwave.toml lane --corner C`` gave:

      ====================================  ========  ========  ========
      Figure                                slow      tt        fast
      ====================================  ========  ========  ========
      codes (phase, trim)                   0, 17     0, 12     0, 23
      ``bit_errors`` in ``bits_checked``    0 in 132  0 in 132  0 in 132
      ``eye_width_ps``                      532.6     565.3     585.6
      ``eye_model_error_pct``               0.98      0.72      0.14
      ``energy_pj_per_bit``                 3.69      3.95      4.42
      ``vctl_locked_v``                     0.8040    0.6500    0.5579
      ``vctl_start_v``                      0.9098    0.7397    0.6522
      ``vctl_after_first_pulse_v``          0.8049    0.6500    0.5567
      ``vctl_drift_mv``                     0.23      1.17      2.13
      ``vctl_span_mv``                      5.4       5.5       6.7
      ``lock_low_ui``                       66.2      66.2      65.6
      ``lock_rise_ui``                      83.9      82.4      81.4
      ``cpu_s``                             1216      1498      1727
      ====================================  ========  ========  ========

      ``vctl_span_mv`` is the pump's ripple as sampled. ``lock`` is low at the start of the checked
      bits only because the indicator counts 16 good cycles (40 ns) after the first right pairing. It
      rose 51 to 52 ns after the start and stayed high to the end at every corner.

CPU time of the lane bench (closed)
   :Fix: The open note under "Lane bench on the model's codes" is closed. The whole lane is 160 UI
      long now (24 UI of settling and 17 words checked) instead of 224. Bench ``lane`` took 1216 CPU-s
      at slow (characterisation 370, launch pass 21, DLL start 36, whole lane 788), 1498 CPU-s at tt
      (346, 24, 34 and 1095) and 1727 CPU-s at fast (347, 23, 27 and 1331), against 1,800, with the
      machine shared by other runs. The logic run on the model adds 20 to 26 CPU-s of Icarus.

DLL relock after the lane's start (closed)
   :Fix: The bench's late check in the note under "Lane bench on the model's codes" is replaced by
      "DLL start in the lane without a settling edge".

SA clock spacing in the lane (closed)
   :Symptom: With one code on all four SAs, neighbouring SA clock edges lay 515 to 695 ps apart in
      the lane at slow and 596 to 695 ps at tt, against 625 ps.
   :Cause: Three parts. Most of the spread came from the DLL still settling over the checked bits
      (after the relock, and at slow from a ``vctl`` start about 45 mV above the stages' 625 ps point) and
      from the DLL before its rework. With the DLL at rest and the current cells the spine steps over
      the checked bits are 625.1 to 625.6 ps at slow, 623.0 to 629.7 ps at tt and 624.4 to 626.2 ps at
      fast. What is left is one step in four that moves from edge to edge by about 45 ps either way.
      The four SA clocks each follow their own spine by a steady path delay (1495 to 1501 ps at slow
      with trim 17), and the spines carry every reference edge alike. The step from SA3 (on P3) to SA0
      (on P0) is the only one that spans two reference edges, so it carries the forwarded clock's
      period from cycle to cycle, which was 2452 to 2546 ps at slow. That jitter comes from the clock
      lane's neighbour pair, which the bench drives with PRBS9 launched with the victim's edges. In the
      25 ns run by hand, with the neighbours' sources not shifted, the four periods after the first
      lay within 2486 to 2523 ps. The last few ps are the SA clock paths: SA2's path was 3 to 4 ps shorter than the
      other three at slow.
   :Fix: No cell needs a change for the spacing. The bench prints each pair's mean step and its range
      (``sa_clock_step_01_ps`` with ``_min_ps`` and ``_max_ps``, and so on to ``sa_clock_step_30_ps``),
      the mean spine steps (``spine_step_01_ps`` to ``spine_step_30_ps``), and still the smallest and
      largest step over all pairs. Note that the step across P3 to P0 is where the forwarded clock's
      crosstalk shows, so a link budget that takes the SA clock spacing from this bench must count
      it there and not as DLL phase error.

      ===================  ======================  ======================  ======================
      SA pair (spines)     slow (phase 0 trim 17)  tt (phase 0 trim 12)    fast (phase 0 trim 23)
      ===================  ======================  ======================  ======================
      SA0 to SA1 (P0, P1)  625.1 (623.7 to 629.6)  623.6 (619.9 to 630.1)  625.8 (621.7 to 633.9)
      SA1 to SA2 (P1, P2)  621.8 (618.2 to 623.6)  620.3 (615.9 to 624.6)  623.6 (618.9 to 630.3)
      SA2 to SA3 (P2, P3)  629.0 (627.9 to 630.6)  626.5 (623.1 to 631.5)  628.0 (625.2 to 640.7)
      SA3 to SA0 (P3, P0)  625.6 (577.9 to 669.0)  631.1 (589.2 to 664.7)  623.7 (591.3 to 654.1)
      ===================  ======================  ======================  ======================

      Steps are means over the checked bits in ps, with the smallest and largest in parentheses.

DLL still settling over the first checked bits (closed)
   :Symptom: The SA clock wander was 30.6 ps at tt and 48.4 ps at fast. Read edge by edge, the SA
      clock offsets decayed over the first three to eight periods of the checked window (at fast SA3's
      offset from P0 of its own edge fell by 49 ps over six periods), whatever the data.
   :Cause: The DLL-alone decks gave the lane an operating point with ``vctl`` held, not a running
      loop. The pump's follower output (``xdll.xcp.dump``) and ``vbias`` then started far from their
      running values, the start aimed at the stages' 625 ps point instead of the loop's own lock, and
      the first pulse was found with the reference starting at 1 ns, not where the clock lane's first
      pulse arrives. At fast ``vctl`` landed 3 mV low, and the loop took five periods to pull it back.
   :Fix: The DLL alone now runs on for 32 reference periods from the old start, and its settling time
      is taken from the spine phases' offsets from P0 (within 5 ps of their mean over the last eight
      edges). Its reference then stops low. The last feedback edge has no reference edge to pair with,
      so ``dn`` stays on and drains ``vctl`` by about 27 mV a ns at fast, and the state is taken at two
      instants: the loop's own nodes (``vctl``, ``vbias``, ``xdll.xcp.*`` and ``xdll.xbi.*``) three UI
      after the last reference edge, when the pump is idle, and every other DLL node once the line is
      empty. The detector is then set not armed. ``vctl`` and the loop capacitor's inner node are raised
      by what the start takes: about 60 mV at the first time point (the kit transistors' inner gate
      nodes, which ``.ic`` can't reach) and the first ``dn`` pulse. The offset is found by a secant over
      two or three runs of the DLL alone from that state, with the reference's first edge one word in,
      so that P1 to P3 of the first edge after the early one sit at their settled offsets from P0. The
      bench fails if the DLL's phase spacing at the first checked edge is more than 5 ps off its mean
      over the last eight checked edges, and it prints the settling time, that error and the SA clocks'
      own spacing error. The DLL start decks take 71 to 88 CPU-s instead of 21 to 31.
   :Result: Hand runs of ``benches/lane.py --folder`` gave:

      ====================================  ==================  ==================  ==================
      Figure                                slow                tt                  fast
      ====================================  ==================  ==================  ==================
      codes (phase, trim)                   1, 21               0, 13               0, 23
      ``bit_errors`` in ``bits_checked``    0 in 132            0 in 132            0 in 132
      ``eye_width_ps``                      535.5               567.9               587.2
      ``clock_wander_ps`` (before)          11.2 (10.1)         28.6 (30.6)         59.2 (48.4)
      ``p0_wander_ps`` (before)             2.7 (3.4)           3.4 (9.3)           8.5 (12.2)
      ``position_error_ps``                 2.10                -2.36               3.11
      ``dll_settle_ns``                     4.1                 16.5                16.5
      ``dll_spacing_error_ps``              -1.5                -1.5                -3.4
      ``sa_clock_spacing_error_ps``         6.0                 6.7                 -9.1
      ``vctl_settled_v``                    0.8044              0.6505              0.5577
      ``vctl_start_v``                      0.9126              0.7444              0.6583
      ``vctl_after_first_pulse_v``          0.8049              0.6507              0.5581
      ``cpu_s_full`` (before)               750 (854)           974 (1091)          1299 (1398)
      ====================================  ==================  ==================  ==================

      The figures before are from the CI run, with ``rx_lane`` before its master latch took ``crd``
      and with the codes trained then (0, 17 at slow and 0, 12 at tt). A first fast run on that
      ``rx_lane`` gave 58.1 ps of wander, -2.3 ps of spacing error and 1245 CPU-s. The spine steps now
      stay within about 5 ps of their mean from the first checked edge on. The wander row still fails
      at tt and fast, for the reason in the next note.

First checked SA clocks early after the first dn pulse
   :Symptom: With the DLL settled, the SA clock wander was 59.2 ps at fast and 28.6 ps at tt. Every
      SA clock of the first checked reference edge was about 40 ps early at fast and 24 ps early at
      tt, and every later edge lay within about 5 ps of the rest.
   :Cause: The clock lane's first pulse leaves a UI early, so the first pairing holds ``dn`` for about
      a UI, from the first feedback edge to the second reference edge past the shaping stage ``Xs0``.
      That second edge crosses ``Xs0`` while ``vctl`` ramps down by the pulse's charge, which is
      the pump current times a UI over the loop capacitor whatever the start, so that edge and every
      SA clock it makes are early. The DLL alone, started from its handed state, gives the same shift
      (44, 22 and 10 ps at fast, tt and slow), and at fast and tt that edge's SA clocks lay inside the
      checked window. The spine check at the first checked edge did not see it, because the whole
      edge moves and the check compares P1 to P3 with P0 of the same edge.
   :Fix: The checked window starts one reference period later (28 UI instead of 24), so its first SA
      clocks come from the third reference edge. The deck runs 2.5 ns longer, 2.5 % of its length,
      which the settled start more than pays for. Hand runs of ``benches/lane.py --folder`` with the
      calibration replica's spine buffers in the deck (runs ``integrate/lane_<corner>``, every block
      schematic, the pair too) gave 11.1, 6.5 and 16.7 ps of wander at slow, tt and fast,
      0 errors in 132 bits at each, eyes of 535.4, 567.8 and 587.3 ps, position errors of +3.6, +2.1
      and +5.3 ps, and whole decks of 775, 1,071 and 1,300 CPU-s beside other runs. The wander row
      now covers every corner.


Receive clocking at the crossed corners
---------------------------------------

rx_clkbuf duty cycle at slow_cold
   :Symptom: The duty cycle at the output of ``rx_clkbuf`` was 44.6 % at slow_cold (ss, wcs, 1.14 V,
      -40 C), against the 50 +- 3 % of its budget, and 48.7 to 49.6 % at tt, slow, fast and the other
      three crossings (a hand deck with T and C driven as in the DLL benches, schematic).
   :Cause: The pair's output was 46.9 % high at slow_cold, and the first inverter (1.5 / 0.8 um) took
      off 2.1 points more. The self-bias swings only 0.39 to 0.78 V there (0.28 to 0.95 V at tt), so
      with 4 and 8 um tails the pair's output edges were slow and unequal, and the first inverter's
      narrow NMOS made its falling edge the slower one.
   :Fix: Both tails are 12 um (3x the pair), which steepens the pair's edges in the cold, and the
      first inverter is 1.5 / 1.5 um. The buffer has its own bench now (``benches/clkbuf_duty.py``,
      about 1 CPU-s, in CI at tt, slow and fast and in ``make crossed``): the duty cycle is 50.33,
      50.40 and 50.25 % at tt, slow and fast, and 49.58, 50.30, 50.40 and 50.26 % at slow_cold,
      fast_hot_low, slow_bcs and fast_wcs. The wider tails also shorten the buffer's delay from T
      (168.6 ps at tt against 189.9 before, 237.7 against 269.1 at slow, 331.3 against 443.4 at
      slow_cold), which the model takes from its own characterisation.

dll_start without an operating point at slow_cold (open)
   :Symptom: ``PIRWAVE_CORNER=slow_cold python3 benches/dll_start.py`` stops in its detector-clear
      case: the operating point fails and every node is NaN. The loaded ``dll`` case and the stage
      chain run at slow_cold.
   :Cause: Not found. Gmin stepping, source stepping, gmin at 1e-10, raised iteration limits and the
      running detector state forced by ``.ic`` all fail. With ``.option rshunt=1e12`` in the header
      the operating point converges and all four cases pass (lock at 138.5 ns, ``lock_ok`` = 1), so
      the loop itself works there. Six stack nodes of ``dll_pd`` were left floating by both their
      devices while ``start`` is high, so each now has a small restoring device that is off whenever
      its stack conducts (Xapk, Xupk, Xdpk, Xsuk, Xbk, Xrk). With them the bench still stops in
      its clear case at slow_cold (``lock_clear_3``, after dynamic gmin, true gmin and source
      stepping fail), so those nodes were not what held the operating point apart.
   :Fix: Needs the node that holds the operating point apart in the cold to be found (a DC sweep of
      temperature that stops where the solution jumps, for example), and then the bench again at
      slow_cold.

Deskew gaps between phases at fast_hot_low (open)
   :Symptom: ``PIRWAVE_CORNER=fast_hot_low python3 benches/deskew.py`` (ff, bcs, 1.14 V, 125 C,
      schematic) gives a largest step of 55.3 ps against 40 ps, and ranges of 301 ps early and 274 ps
      late against 625 ps each. The other crossings pass (largest step 31.2 to 39.3 ps, ranges of
      999 ps or more early and 1595 ps or more late).
   :Cause: The 31 trim steps of a phase span 575 ps there (710 to 917 ps at the other crossings), so
      each phase's code 31 lies 48 to 55 ps short of the next phase's code 0. The trim's own budget
      of 700 to 900 ps is missed at both ends, by 575 ps here and 917 ps at slow_cold. ``vbias`` is 0.550 V
      and the DLL's vctl 0.557 V, as at fast, so the replica bias does not hold the trim's span at a
      fixed share of the UI with ff transistors in the heat at the low supply.
   :Fix: Needs ``rx_trim`` (or ``dll_bias``) to keep at least 625 ps plus one step of span at
      fast_hot_low while the largest step at slow_cold stays under 40 ps, where it is 39.3 ps now.
      The span's spread over the corners (575 to 917 ps) must shrink, not only move, and the deskew
      bench must then run again at all seven corners.

Code scan
---------

Figures in this section come from ``benches/code_scan.py`` at slow (``make code-scan CORNER=slow``,
schematic lane).

Window counted from the clk200 edge instead of its P0 edge
   :Symptom: The first measurement of the slow scan counted 1 error in 33 bits at phase 1 trim 4, in
      the middle of the model's window, where the model counts none.
   :Cause: The bench counted each code's bits from the clk200 edge that sets it, 0.65 ns after its
      P0 edge at slow, so every window ended a bit later than the sweep's credit. Its last bit was
      launched 3 UI before the next code's P0 edge, on SA 0 in slot 1. That bit is relatched on P2
      and captured a period later, and by then the next code (phase 0 trim 27) had switched SA 0's
      data select to the retimed bit, so the capture took a later decision. The SA's own decision
      was right (its input stood at -1.14 V at the clock edge).
   :Fix: Each window counts from the P0 edge under the clk200 edge, as the credit counts its
      history bits (bits 44 to 171 of the 33 to 175 a code holds), which leaves 32 bits a code. The
      same decks then give no error inside the model's window. The bits that a change of phase can
      spoil, launched within 3 UI before the next code's P0 edge, lie among the four that the credit
      leaves unchecked. Note that at slow the code reaches the selects 1.15 ns after its P0 edge, so
      P1's edge after it still takes the old code as well.

Repeater pair layout
--------------------

All figures in this section come from ``layout/rep_pair.py`` and ``signoff run signoff/rep_pair.toml``
(DRC, LVS and the extraction), or from the pair's own skew bench on the extracted layout
(``signoff sim signoff/rep_pair.toml pair_skew --corner C``), as named.

Contacts read as contact bars
   :Symptom: The first GDS failed the kit's deck with 14 CntB.a1, 14 CntB.b2 and 56 CntB.h1 errors,
      all on the surfing NMOS, whose 1.865 um fingers put the contact columns on half grid points.
   :Cause: Each square's two edges were snapped to the 5 nm grid on their own, so a centre on a half
      grid point gave a 0.155 by 0.16 um contact, which the deck takes for a contact bar.
   :Fix: Contacts and vias are centred on the grid first, then drawn. The deck then passed with no error.

Fourteen fingers extracted into 86 devices a pair
   :Symptom: With the schematic's first fingering (14 fingers of 2.0 and 3.2 um on the main inverters,
      6 and 9 on the surfing ones), the layout passed DRC and LVS, but the extraction gave 86 PSP devices
      for the pair's 8, and four extracted pairs at slow cost 296 CPU-s a sample against 116 to 130 for the
      schematic (skew bench, two samples, with other runs sharing the cores).
   :Cause: The extraction keeps each finger as a device of its own. The lane deck holds sixteen pairs in
      some 2,400 transistors, so 1,248 more devices would have made it about half as dear again, past its
      1,800 CPU-s budget.
   :Fix: 4 fingers on each main device (7.0 and 11.2 um) and 2 on each surfing device (5.6 and 8.96 um),
      in the schematic and the layout alike: 24 devices a pair. The sizes did not change.

Output spine shorted to the other line's landing
   :Symptom: After the change to 4 and 2 fingers, LVS reported ``the ports tout and cout are shorted``.
   :Cause: The output spine stood at the surfing devices' inner edge, and the narrower surfing devices
      brought their gate tie, where the other line's track lands on a Metal2 pad, onto the spine.
   :Fix: The spine moved into the gap between the main and the surfing devices; each track now runs from
      there to the other half's surfing tie. LVS matched.

Skew deck twice as dear with the extracted pair
   :Symptom: With the extracted pair in its eight places, one sample of the skew deck cost 84 to 90 CPU-s
      at slow (``signoff sim signoff/rep_pair.toml pair_skew --corner slow``, five samples, the machine
      otherwise idle), against 44 to 48 CPU-s for the pair's schematic in the same deck, and against the
      architecture's "about 80".
   :Cause: 192 PSP devices in the pairs where the schematic had 64, and a time step held at 2 ps.
   :Fix: The deck's step limit is 5 ps. On the first two samples, the skew after four pairs moved by 0.02
      and 0.03 ps at slow (9.136 and 9.866 ps became 9.134 and 9.888) and by 0.08 and 0.13 ps at fast
      (2.318 and 2.772 became 2.450 and 2.847), the slowest segment edge by 0.07 ps at most, and a sample
      costs 36 to 47 CPU-s.

Lane bench over its CPU budget at fast with the extracted pair (open)
   :Symptom: ``signoff sim signoff/pirwave.toml lane --corner fast`` with the extracted pair, on a machine
      running one other lane, costs 1948 CPU-s (full deck 1536 s, characterisation 382 s) against the
      1,800 planned; at tt 1656 CPU-s (full deck 1250 s). The schematic lane cost 1666 and 1444 CPU-s in
      the last CI run before the layout. The CI run with the extracted pair gave 1903 CPU-s at fast (whole
      lane 1508 s), 1626 at tt and 1281 at slow.
   :Cause: The extraction keeps each finger as a device: 24 PSP devices a pair for the schematic's 8,
      so the sixteen pairs of the lane deck add 256 devices to some 2,400, and the route and DLL tables
      of the characterisation grow with them. The deck steps about 12,800 times over its 160 UI at fast,
      at 120 ms a step.
   :Fix: Not yet. Fewer fingers would make 14 and 22 um gate fingers; the ways left are a shorter lead-in
      before the checked bits (24 UI now) or a cheaper DLL table (139 to 144 CPU-s), each to be tried at
      all three corners.

Link budget and random jitter
-----------------------------

Figures in this section come from ``make budget`` and ``make noise CORNER=c`` (hand runs, schematic
blocks and the schematic repeater pair), with the data eye of the last CI lane run on the extracted
pair.

Sampled eye under 0.55 UI at tt and slow (open)
   :Symptom: With every sampling-clock term added linearly to the closure of the data eye, and random
      jitter at 7.03 sigma from each side, the eye left is 322.2 ps at tt and 243.2 ps at slow against
      0.55 UI (344 ps), margins of -21.5 and -100.6 ps (+31.3 ps at fast). The specification's eye
      row, which is the data eye at the SA input, is met (534.9 ps at slow in CI).
   :Cause: The data eye closes by only 38 to 90 ps. The rest is on the sampling side: the spread of a
      lane's four SA clocks (46.4 ps, worst of five samples at slow, used at every corner), the SA
      aperture (51.5 / 69.4 / 33.8 ps), the clock lane's neighbours (28 to 43 ps of sampling-clock
      wander), the DLL phase error (22.2 ps), the ripple on the clock path (17 to 46 ps) and the clock
      path's random jitter (3.2 to 3.5 ps rms, mostly flicker noise on the starved nodes of the DLL
      stages and the trim).
   :Fix: Not yet. The terms that would gain most are the trim's mismatch (larger starvers in
      ``rx_trim``), the SA's aperture, the starved nodes' slope and flicker noise in ``dll_stage`` and a
      quieter forwarded-clock lane (spacing or shields to its neighbours). Two terms are conservative as
      stated: mismatch and phase error are the worst of five samples at slow, and the jitter integrates
      flicker noise from 1 kHz with no credit for the DLL's loop.

Noise of a whole cell counted at its output
   :Symptom: The first noise bench held each cell's input at its switching point and integrated every
      device's noise at the cell's output. For ``sg13g2_buf_4`` driving an ``sg13g2_inv_2`` at tt that gave
      35.4 mV rms from 1 kHz to 100 GHz, of which the first stage's NMOS alone gave 7.4 mV, against
      2.8 mV at the cell's inner node.
   :Cause: In a cell of several stages the first stage's noise is amplified by the later stages' DC
      gain. During a real edge each stage switches on its own slope, so dividing the output noise by
      the output's slope overstates the jitter several times.
   :Fix: The bench integrates, at every switching node of a held cell, only the noise of the devices
      that drive that node (and the segment's resistors for a route node), divides it by that node's
      own slope, and adds the nodes root-sum-square. The buffer's two nodes then give 113 and 59 fs at tt.

Lane at 2.0 Gb/s
----------------

Training self-check at 2.0 Gb/s
   :Symptom: In the first ``lane_stretch`` run at tt (``signoff sim signoff/pirwave.toml lane_stretch
      --corner tt``, extracted pair) the logic's self-check found no passing code on the model, so the
      bench printed ``logic_case_failed = 1``, although training ended with link up, no lane failed and
      336 words without error, and the transistor lane on its codes (phase 0, trim 2) gave 0 errors in
      132 bits.
   :Cause: The reference search of the codes that training should choose sent its words every 5000 ps
      from 2500 ps, whatever UI the tables carried. At 2.0 Gb/s a word lasts 4000 ps, so the model saw
      a torn stream and no code passed.
   :Fix: The reference search takes its word period from the tables (``model.word_ps``) and starts half
      a word in. ``benches/lane.py --rate 2.0 --model-only`` at tt then gave ``logic_case_failed = 0`` with
      the same codes, training in 10.54 us and wake in 1.28 us, and the logic bench at 1.6 Gb/s still
      passed its 17 cases (``signoff sim signoff/pirwave.toml logic``).

Logic flow
----------

Figures in this section come from ``flow/run.py`` in the kit's stock OpenROAD flow (trial runs by
hand, then one run under ``signoff sim`` with a one-hour limit), on the routed layout where it says so.

Pass-through buffers in the receive top
   :Symptom: Synthesis of ``d2d_rx`` gave 44,919 cells, 11,493 of them ``sg13g2_buf_1``, and the
      floorplan's timing repair worked through them one at a time for minutes (trial run in
      ``build/work/flow/try``).
   :Cause: The flow's speed mapping and its buffering of pass-through wires leave them. Which of
      the two adds how many was not analysed.
   :Fix: ``REMOVE_ABC_BUFFERS = 1`` removes them all at the floorplan: 32,135 cells (652,469 um2)
      left. Area mapping (``ABC_AREA = 1``) was tried first and gave 54,509 cells at the same area,
      so it was dropped.

Word alignment too deep for the word clock
   :Symptom: After the post-CTS repair of the trial run, ``d2d_rx`` kept a setup slack of
      -2.102 ns at the slow corner (1.08 V, 125 C, 5 % derate) on 128 endpoints, the worst on the
      lanes' ``slip`` registers. Before repair it was -8.25 ns.
   :Cause: The latest and earliest framing arrival over the good lanes were found by a chain of
      sixteen compare-and-select steps in ``d2d_rx_datapath``, in the same word cycle as the slip
      is loaded.
   :Fix: The same maximum and minimum taken as a tree of pairs (four levels). The function is
      unchanged: Yosys proves the old and new ``d2d_rx_datapath`` equivalent (``equiv_simple``,
      10,604 of 10,604 points proven), and ``make lint`` and ``tests/test_rtl.py`` pass.
      In the next two runs the worst endpoints after repair lay elsewhere (``centre_trim``, then
      the controller's ``keep_trim``).

Fast-corner hold misses made by a fixed port shift
   :Symptom: The trial run's post-CTS repair found 822 hold misses down to -1.0 ns on
      ``rx_data`` and inserted 2,672 hold buffers (5.7 % of the area).
   :Cause: The ports that face other RTL were shifted by the tree's mean arrival as one number.
      With both corners loaded that number is the slow corner's, so at the fast corner the
      neighbour seemed to clock later than our registers by the difference between the corners'
      tree latencies (0.46 ns in ``d2d_tx``).
   :Fix: Those delays now refer to the register clock pin nearest the mean (``-reference_pin``),
      whose arrival OpenSTA takes at each corner.

Centre computation too deep for the word clock
   :Symptom: With the alignment fixed, ``d2d_rx`` kept -0.062 ns of setup slack at the slow
      corner after the post-CTS repair and -0.204 ns after the global-route repair, on
      ``centre_trim`` of lane 2 (the flow's session with both corners loaded, second run). Before
      repair it was -7.36 ns.
   :Cause: In ``d2d_rx_lane`` the centre was found by an addition and a wrap subtraction, its
      phase by comparisons, its trim by a subtraction chosen by that phase and the trim on the
      phase before by one more addition, all in series.
   :Fix, first attempt: every candidate trim computed at once from the centre, so that only the
      comparisons and a select follow the wrap. Third run, after the post-CTS repair (slow corner,
      placement parasitics, one corner loaded): -0.23 ns from ``window_width`` to ``centre_trim``
      in ``clk_dw``, and -0.21 ns from the controller's ``steps`` to ``centre_trim`` under the
      crossing bound of 10 ns.
   :Fix: every value is centre_raw less a sum of N and 4N, so all twelve differences are taken
      from centre_raw at once and the wrap, the phase and both trims are only selects. Yosys
      proves the new ``d2d_rx_lane`` equivalent to the committed one (440 of 440 points), and
      ``make lint`` and ``tests/test_rtl.py`` pass. Figures after: see the results of the logic
      implementation flow.

Crossing bound tighter than the protocol needs
   :Symptom: The third run's worst crossing path, ``steps`` (held in the controller) to
      ``centre_trim``, missed a bound of 10 ns by 0.21 ns.
   :Cause: The bound was one period of the receiving clock, while held data is first used two
      receiving periods after the toggle that announces it reaches the first synchroniser flop.
   :Fix: The bound is one and a half periods of the receiving clock (15 ns into ``clk_dw`` and
      ``clk_local``, 7.5 ns into ``clk_dp``), which leaves half a period for setup and skew.

Core area that followed the synthesis buffers
   :Symptom: After the alignment change, synthesis of ``d2d_rx`` gave 75,081 cells with 28,435
      ``sg13g2_buf_1``, and the core set by a 40 % utilisation grew from 1.88 to 2.68 mm2, while
      34,931 cells (686,106 um2) were left after the buffers were removed, 26 % of the core.
   :Cause: ``CORE_UTILIZATION`` counts the synthesis area, buffers included, and how many
      buffers ABC adds moves with any change of the RTL.
   :Fix: ``d2d_rx`` gets a fixed core of 1,320 by 1,320 um (``CORE_AREA``), about 40 % after the
      buffers are out.

Receive top not routed clean
   :Symptom: In the fourth run (the ``flow`` bench under ``signoff sim``) the detailed router left
      19,439 violations in ``d2d_rx`` after its first pass (7,349 shorts and 4,918 spacing
      errors on Metal2), at 45,186 cells and 839,071 um2 in a core of 1.74 mm2. The same run's
      flow gave -0.153 ns of setup slack after the global-route repair (both corners loaded).
      ``d2d_tx`` routed with no violation in the same settings.
   :Cause: Not yet known. Global routing had put 927 mm of wire on Metal2 and 932 mm on Metal3,
      but only 189 mm on Metal4 and 81 mm on Metal5.
   :Fix: The layer adjustment and the density below did not close it. The lean receive logic
      (next section) did: at 17,606 cells it routes with no violation.

Metal2 overloaded in the receive top
   :Symptom: The fourth run's global routing of ``d2d_rx`` reported no overflow, with 37.6 % of
      Metal2 and 32.2 % of Metal3 in use but only 7.2 % of Metal4 and 2.8 % of Metal5, and the
      detailed router's first pass left 19,439 violations, most of them shorts and spacing errors
      on Metal2.
   :Cause: With the same adjustment of 0.3 on every layer, the global router keeps vertical wire
      on Metal2 wherever it sees room, while the detailed router also needs Metal2 to reach the
      cells' Metal1 pins. Where the violations lie was not examined.
   :Fix: ``d2d_rx`` alone takes 0.6 off Metal2, 0.3 off Metal3 and 0.1 off Metal4 and Metal5
      (``PIRWAVE_LAYER_ADJUSTMENT`` in ``flow/d2d_rx.mk``, read by ``flow/fastroute.tcl``).
      ``d2d_tx`` keeps 0.3 on every layer. Fifth run, ``d2d_rx_a``, from
      the fourth run's ``4_cts.odb`` (same RTL and settings up to the tree) with 2 threads. The
      floorplan keeps its adjustment in the database, so this run read ``flow/fastroute.tcl``
      again before global routing (``PRE_GLOBAL_ROUTE_TCL``), and its placement still saw 0.3
      on Metal2. A run from the start needs no such step. Global routing moved the vertical
      demand from 124,133 to 80,277 on Metal2 and from 23,844 to 66,255 on Metal4, still with no overflow,
      and gave a setup slack of -0.001 ns and a hold slack of 0.051 ns after its repair (both
      corners loaded), against -0.153 ns before. The detailed router's first pass left 10,348
      violations (1,553 shorts and 3,057 spacing errors on Metal2, 721 shorts on Metal3) with
      635 mm on Metal2, 898 mm on Metal3, 471 mm on Metal4 and 104 mm on Metal5. Global routing
      took 1,451 CPU-s (13 min 7 s), and the detailed router 903 CPU-s for its pin access and
      1,750 CPU-s (14 min 44 s) for the first pass. The run was stopped in the second pass to
      free the machine for the next attempt.

Receive top placed at 60 % density
   :Symptom: After the layer change the detailed router's first pass still left 10,348 violations
      in ``d2d_rx``, 4,610 of them shorts and spacing errors on Metal2, while the cells fill 43 %
      of the core at global placement and are packed to a target of 60 %.
   :Cause: Suspected: cells packed closer than the core needs put more pins under the same
      Metal2 tracks. The sixth run below does not bear this out.
   :Fix: ``PLACE_DENSITY = 0.45`` for ``d2d_rx``, with the layer change kept. Sixth run,
      ``d2d_rx_b``, from the fourth run's synthesis with 2 threads: the
      global router's wire grew from 2,937 to 3,140 mm and its Metal2 demand from 80,277 to 95,665,
      still with no overflow, and the repair on global-route parasitics inserted more buffers
      (46,425 cells, 870,143 um2) and ended at -0.095 ns of setup and 0.051 ns of hold slack.
      Floorplan to the clock tree took 985 CPU-s and global routing 1,600 CPU-s (24 min 30 s in
      all). The detailed router's pin access took 815 CPU-s and its first
      pass 1,391 CPU-s (11 min 42 s) and left 10,101 violations (1,623 shorts and 2,857 spacing
      errors on Metal2, 570 shorts on Metal3), no better than the fifth run, so the density is
      back at 0.60. The run was stopped in the second pass.

Lean receive logic
------------------

Cell counts in this section are Yosys's generic synthesis mapped onto the kit's typical Liberty
with ``abc`` (our own count, by hand) unless they are named as the flow's, which come from the
flow's own synthesis and its floorplan after the synthesis buffers are removed. The logic bench
runs are ``benches/logic.py`` by hand on ``tests/cases/model_tables_tt.json``.

Receive logic too large to route
   :Symptom: ``d2d_rx`` synthesised to 36,548 generic cells with 6,954 flops, 12.8 times ``d2d_tx``,
      and its detailed routing never finished (entries above).
   :Cause: 95 % of it was the 16 lanes, 2,165 generic cells each: a 128-bit map of passing codes
      with a 128:1 read, the framing marker compared at all 16 slips, and twelve 10-bit
      subtractions for the centre, all work done once per training but built sixteen times.
   :Fix: A lane keeps only line-rate work. The widest run of passing positions is kept as the run
      grows, and one adder and one comparison serve both the growth and the join across the wrap.
      The marker is found by a count of the ones at the top of the history. The controller turns
      each lane's window into its canonical code one lane a local cycle, and a new datapath
      command checks all those codes at once; a lane whose canonical code fails takes the other
      code at that position. The widest run and the wrong-word count are read from the datapath
      by the register port instead of being copied. A lane fell from 2,165 generic cells to 786
      mapped cells and ``d2d_rx`` to 16,940 (32,998 before, same mapping). The flow's synthesis
      gives 20,588 cells, of which 2,990 buffers are removed at the floorplan, leaving 17,606.
      The flow then routed ``d2d_rx`` with no violation in a core of 0.81 mm2 (first run by hand,
      ``flow/run.py --top d2d_rx``, 3 threads): 22,322 cells and 439,406 um2 after repair and the
      clock tree, setup slack +0.420 ns at slow and hold slack +0.049 ns at fast. The logic bench
      passed all 18 cases, training took 13.52 us and wake 1.40 us (12.97 and 1.40 before).

PRBS7 ones counters that could never fail a window
   :Symptom: The ones-and-zeros rule cost two 7-bit counters, a 16-bit population count and four
      comparisons in every lane, 175 mapped cells of a lane's 1,081 at that point.
   :Cause: A window that follows the PRBS7 recurrence from a non-zero seed is a stretch of the
      sequence itself, and every 64 bits of PRBS7 hold 27 to 37 ones (``tests/test_prbs.py``).
      So the rule can only fail where the error check fails already.
   :Fix: The counters are gone, the seed rule stays, and the checker became self-synchronous:
      each bit is checked against the bits 7 and 6 places before it, the first word against the
      dropped word, which gives the same verdict as the seeded predictor with 7 flops fewer. The
      stuck-at, silent-TX and one-code cases still pass.

Marker taken from a run of 17 ones
   :Symptom: A run of 17 to 31 ones was taken for a marker at one slip, where the 16-slip compare
      had seen two slips and failed the lane (found in a reading of the new RTL, and shown in an
      Icarus run in which one lane's marker was followed by a one: the lane aligned and then
      failed the verify).
   :Cause: The count checked the zero before the run but not the bit after its 16th one.
   :Fix: The bit after the run must be a zero. For a run that ends the newest 16 bits, that bit
      comes with the next word, so the sighting waits one word and is taken at slip 0 then.

Other code of a position taken without a check
   :Symptom: With a verdict that is not repeatable (noise, drift), a lane whose canonical code
      failed its check took the other code of the position, which could have failed in the sweep.
      The committed logic had read that choice from its map.
   :Cause: The check tested only the canonical codes.
   :Fix: When any lane takes its other code, all codes are checked once more, and a lane whose
      other code fails too goes back to the canonical one. On the model the verdicts repeat, so no
      lane changed, and the second check costs nothing when no lane switches; when one does it
      adds about 0.4 us.

Lane status read while the datapath wrote it
   :Symptom: The window width and wrong-word count of a lane, now read straight from the
      datapath, changed under a register read during a sweep or verify, and could be read with
      bits from both values.
   :Cause: They are written on ``clk_dw`` and read on ``clk_local`` with no handshake.
   :Fix: Both read 0 while ``busy`` is set. They are still from the last training or wake once
      the controller parks or is in data mode.

Receive cell count over the plan's 15,000 (open)
   :Symptom: 17,606 cells at the floorplan against the plan's target of 15,000.
   :Cause: Taking each part out of a lane of 786 mapped cells in turn gives its cost: the word
      delay and its select 67 cells, the slip shifter 85, the PRBS7 checker 26, the run tracker
      232, the marker count with its bookkeeping 153, and the verify 5 (its compare serves the
      framing check too). The rest (the capture and history on ``clk_dp``, the serial order and
      the code, slip and delay registers) is about 220, and a lane holds 193 flops. The controller is about 3,000 cells, a third
      of them the register read, and the shared datapath about 1,100, of which 256 are the output
      register.
   :Attempts: First, the lean rewrite above: 17,606 cells at the floorplan (first flow run).
      Second, the marker hit taken by a select on the count instead of sixteen comparisons, one
      adder for the tracker's growth and join, the status counts read from the datapath, a 5-bit
      wrong-word count and 16-bit entries in the write queue: 17,478 (second flow run). Third, a
      word delay of 0 to 2 words in a copy of the RTL (the plan's is 0 to 3): 16,579 cells in our
      own count against 16,913, so 334 fewer, not kept because it narrows the plan's word delay and
      leaves the target far off.
   :Fix: Not yet. What remains in a lane is the work the plan keeps there. The run tracker is the
      largest part and is updated once a code, not at line rate, so two shared units serving eight
      lanes each could save about 1,700 cells, at the cost of about 600 wires from the lanes to
      them; it has not been tried.

Flow CPU time over the plan (open)
   :Symptom: Both tops through the flow took 9,582 CPU-s (``d2d_rx`` 8,824 on 4 threads,
      ``d2d_tx`` 758 on 2, side by side, 55 minutes; second run by hand) against 2,400 planned.
   :Cause: The detailed router takes 6,590 CPU-s of ``d2d_rx``. Its pin access alone costs 700 to
      830 CPU-s each time for 22,000 cells (about 35 ms a cell, the same in ``d2d_tx``), and it runs
      three times: before global routing, at the start of detailed routing, and again after the
      router's own antenna repair, which found 12 and 18 nets in the two runs although global
      routing had repaired every antenna it saw. The first three routing passes each cost 1,100 to
      1,500 CPU-s on about 1 m of wire.
   :Fix, first attempt: The Metal2 adjustment of ``d2d_rx`` (0.6) for ``d2d_tx`` as well. Its first
      routing pass left 579 violations instead of 909, and its detailed routing took 351 CPU-s
      instead of 674 (hand runs with 2 and 3 threads beside other runs); kept for both tops.
   :Fix, second attempt: A second antenna repair after global routing with a 30 % margin on the
      ratio (``POST_GLOBAL_ROUTE_TCL``). It found nothing to repair, and the detailed router still
      found 18 nets and reran, so the step was dropped.
   :Fix: Not yet. The two tops run side by side, ``d2d_rx`` on 7 threads, which shortens the bench
      but not its CPU time.

CI near its two-hour limit
   :Symptom: A clean-clone CI run with the flow on four threads (``d2d_tx`` then ``d2d_rx``) was
      on course for about 105 minutes: the flow bench had not started 31 minutes in, and the first
      CI run had spent 1,387 s on the faults after its flow ended. The run was stopped.
   :Cause: Signoff takes the benches in the order of the rows that read them, and the flow's rows
      come last in the locked limits, so the flow starts after the lane, model and logic runs and
      the faults wait for it. The flow alone takes about 50 minutes on four threads.
   :Fix: By the time the flow starts the lane benches are ending, so both tops now run side by side
      on 8 threads (``d2d_rx`` 7, ``d2d_tx`` 1), and the model bench's characterisation, which the
      model fault reruns at three corners, runs its four blocks side by side. The next clean-clone CI
      run took 4,983 s with 30,186 CPU-s of bench runs (the flow 10,362), so the 45 minutes wanted
      are still missed: at this CPU total, 8 cores need at least 63 minutes however the benches are
      ordered.

Sampling where the eye is
-------------------------

The lane bench's own runs at tt, slow and fast put every SA clock edge of the trained code 36 to
144 ps earlier than the model put it (lane bench, CI, extracted pair). The notes below follow the
term down to its causes, in the order they were found. Runs are schematic blocks with the drawn
pair extracted in the lane, by hand unless named.

Trim table longer than the lane's trim path
   :Symptom: At slow the trim deck's table put the path from a spine phase to the SA clock 31 ps
      later than the same path in the lane (1589.3 against 1558.9 ps at trim 18).
   :Cause: The deck hung 40 fF on each spine buffer where the lane's real loads come to about
      26 fF (+32 ps, through its own edge and the phase select's), put 19 fF on each SA clock (+7
      ps), and shared one vbias between all paths (-9 ps).
   :Fix: The deck now carries the spines as in the slice (160 fF of wire and 16 spine buffers),
      the receive lane's real loads as gate-pair stand-ins, and its own ``dll_bias`` for each
      path, with the kick that the lane's other three trims give vbias echoed one to three UI
      later. Its table is within 1.2 ps of the lane's trim path at tt, slow and fast.

A subcircuit multiplier rewrote every trim
   :Symptom: In a trial trim deck with ``rx_trim m=15`` standing for the other trims, the
      measured trims came out 603 ps long.
   :Cause: ngspice gives the ``m`` of a subcircuit instance to the elements inside it in place of
      their own ``m``, and in every instance of that subcircuit, so each trim's MIM loads changed.
   :Fix: No ``m`` on an instance of ``rx_trim``, ``rx_phsel`` or ``dll_stage`` in any deck. The
      dll bench, which loaded vbias that way too, was mended later ("The dll bench loaded the
      spines and vbias through m=16").

Four phases of 64 trims in one deck
   :Symptom: A deck with all 64 trims of the slice on four phases was 14 ps short of the lane.
   :Cause: All trims switched on the same four edges, so vbias saw four large kicks a period
      instead of the lane's kicks spread over the UI.
   :Fix: One path a phase with its own bias, and the other trims' kicks echoed through lossless
      lines. The lines first cost five times the CPU time, until their time step was relaxed
      (``rel=10``).

Spine wire missing from the lane deck
   :Symptom: The lane's P0 rose 45.6 ps earlier than the model's at slow (30.9 at tt, 19.8 at
      fast).
   :Cause: The DLL deck, the ``dll`` bench and the deskew bench put 160 fF of spine wire on each
      phase, and the lane deck left it out.
   :Fix: The lane deck carries the wire on every phase, and 100 fF of wire on vbias as the trim
      deck does.

P0 placed by a route that is not the clock's
   :Symptom: With the spine wire in, the lane's P0 was still 19 to 30 ps early at slow.
   :Cause: The model took the clock lane's delay from the data route, whose last pair drives a
      bump and four SA inputs (-18.5 ps at slow), and the DLL deck clocked ``rx_clkbuf`` from kit
      buffers, whose edge is slower than the repeater's (-23.5 ps at slow).
   :Fix: A clock route deck on the clock's own route, with its launch, route and ``rx_clkbuf``
      on the routed edge, and ``dll_p0_ps`` split into the reference's part and the DLL's. P0
      against the model: +2.4 ps at slow in a lane run on the model's codes.

Clock shield too close
   :Symptom: With the shield lines 0.6 um from the clock pair, the clock segment's delay was 5.9 %
      longer than the data segment's at slow, against 3 % allowed.
   :Cause: The grounded lines add capacitance to each clock line that the data pair's driven
      neighbours don't.
   :Fix: 0.8 um from shield to line. Loss within 0.06 % and delay +1.5 % of the data segment at tt.

A false clock pulse at the lane's start
   :Symptom: vctl moved 40 mV in the first nanoseconds of the lane deck, and the DLL spent its
      settling time recovering.
   :Cause: The clock lane's route started from a DC point that the first edge of the 1100 pattern
      took for half a pulse, which reached the phase detector.
   :Fix: The clock lane is run 10 ns on idle zeros first and the lane deck starts from its last
      point (``.ic``). That pre-run took 490 CPU-s until it was given a maximum time step; it takes
      29 to 57 CPU-s now.

Logic cases failed once P0 was steady
   :Symptom: With the shielded clock, 15 of the logic bench's 19 cases failed on the typical
      tables: lane 9 chose phase 2, trim 1, a code that does not pass.
   :Cause: Training from reset used the register's reset N of 24 while the typical tables have 27.
      A position then holds two codes 3 steps apart in time, and a position passes when either
      code passes, so on these tables the failing band at each phase boundary shrank to one
      position (phase p, trim 1), and lane 9's window was centred on that very position. The
      sweep trace was not read to see why the position was credited as passing.
   :Fix: N resets to the typical corner's 27 (all 19 cases pass). Training with an N three or more
      steps off is still fragile, because a wrong N joins codes that are not at the same time. The
      replica-biased trim, which makes the step follow the DLL, is what holds N at every corner.

SA clock spread over 20 ps (open)
   :Symptom: The four SA clock paths of a lane differ by up to 40.9 ps at trim 31 at slow, worst of
      five samples (sim sa_clocks slow), against the 20 ps of the architecture's margin table.
   :Cause: Mismatch on one block or device group at a time, with the same seeds, gives 15.0 ps to
      ``rx_trim`` (13.2 of it the four starvers, 4.6 the trip pull-ups, 6.0 the switches, bypasses
      and output), 4.8 ps to ``rx_phsel``, 5.0 ps to the kit cells (4.2 of it ``sg13g2_buf_4``) and
      1.7 ps to the MIM unit cells. The kit's length mismatch is a fixed 2 nm whatever the width, so
      at a fixed current only a longer device with more area helps.
   :Attempts: First, the trim split over four starved nodes (46.4 ps, the earlier CI runs).
      Second, each starver as two 7 um x 0.25 um devices in series, with 0.18 um trip pull-ups and
      wider phase-select devices: the pull-ups added about 9 fF of gate to each slow node, which
      put the swing at 0.69 to 0.73 of the half period (rule 0.7) and 87 ps on the path, with no
      measurable gain in spread, and the two-device stack gained less than three devices. Third,
      each starver as three 11 um x 0.25 um devices in series (nine times the area, the same
      current at slow, tt and fast within 4 %), the wider phase select, and 1 pF of MOS
      capacitance from vbias in each trim: 9.5 to 34.3 ps over the five samples, the sigma of one
      path 8.6 ps (11.9 before).
   :Status: The third attempt was withdrawn (next note), so the cells are the first attempt's.
   :Fix: Not yet. What is left is the trim's small devices on the slow nodes (more area there adds
      gate load and eats into the swing rule), the phase select (3.5 ps) and the SA clock and
      spine buffers (4.2 ps), so trim sizing alone can't reach 20 ps. The DLL stage's own starver
      (2 um x 0.5 um) is no help yet: at the corner's vbias it carries 0.41 of the trim starver's
      current at slow and 0.54 at fast, so sized for the slow step it would leave the span at
      fast near 520 to 630 ps; it becomes usable with the exact-replica bias.

Larger starvers skewed the lane through vbias
   :Symptom: With the three-device starvers and no mismatch at all, the four paths of a lane were
      10 ps apart (3.3 ps with an ideal vbias).
   :Cause: The starvers' larger gate area coupled each trim's switching into the shared vbias
      (13.9 mV of ripple), and the lane's trims switch one UI apart.
   :Fix: 1 pF of MOS capacitance from vbias to vss in each trim (0.2 pF gave 8.4 ps, 1 pF gives
      4.1 ps). An RC filter in each trim reached 6.1 ps but raised the trim's supply sensitivity
      and was dropped. vbias ripple with 64 trims was then 2.6 to 2.8 mV (deskew bench, tt, slow and
      fast; 14.8 to 20.6 mV without it). With 64 pF on it, ``dll_bias`` needs about 200 ns to slew vbias
      up from zero, which was not simulated.

1 pF on vbias in each trim left the lane's sampling clocks drifting
   :Symptom: With the three-device starvers, the 1 pF in each trim and the boosted SA, the lane bench
      at slow carried 132 bits without error but gave a position error of +34.4 ps and SA clock
      wander of 146.1 ps (+38.5 and 216.7 ps at tt; sim lane slow and tt). The SA clock period ran
      2442, 2472, 2485, 2492 ps and on for about 15 cycles after the DLL's lock before it settled at
      2500 ps, about 130 ps of drift in all.
   :Cause: The lane's ``dll_bias`` now charges 4 pF of vbias (64 pF in the slice), and vbias was
      still settling through the checked bits, so each trim's delay shortened cycle by cycle.
   :Fix: The trim and phase select went back to their earlier sizes for now. A decoupled vbias
      needs a bias that settles within the DLL's settling time, or a longer wait after lock; the
      replica-biased trim must take that up.

SA aperture at the slow corners
   :Symptom: The rx_sa bench gave 69.4 ps at slow, 126.4 ps at slow_cold and 51.5 ps at tt,
      against 30 ps at slow and 40 ps at every corner and crossing.
   :Cause: The data cross at vdd / 2, where the pair is close to threshold at the slow corners, so
      the pair's small current integrates the charge on xn and xp for a long time before the latch
      takes over.
   :Attempts: First, a wider and shorter pair with a larger tail (84 ps at tt, the heavier clock
      load slowed the edge). Second, a long pair (5 um x 0.25 um, which carries more current at
      0.57 V than a short one because of the kit's halo implants), small latch and reset devices,
      and xn and xp evened by a PMOS instead of pulled to vdd: 45.0 ps at slow, 68.2 at slow_cold,
      44.5 at slow_bcs. A stronger SA clock buffer gave nothing, a short pair gave 74.3 ps at slow,
      and without the equaliser the input held in reset left a memory of more than 20 mV. A
      complementary pair was ruled out from device currents (at 0.57 V the kit's PMOS carries 5.3
      uA/um at slow against the NMOS's 18.3). Third, the boosted tail below.
   :Fix: When ck rises, an inverter in the cell pulls a 45 fF MIM capacitor's plate low and takes
      the tail's source to about -0.2 V, so the pair decides with that much more gate drive; a
      minimum inverter ends the boost about 80 ps later at slow. Aperture 18.5 / 26.5 / 14.2 ps
      (tt / slow / fast), 20.4 at slow_cold, 27.5 at slow_bcs, offset sigma 7.8 to 9.3 mV (32 SAs,
      seed 1). The boost costs about 0.14 pJ/bit and puts up to 1.38 V across a pair device's gate
      (inside the model card's 1.6 V checks).

The first boost went the wrong way
   :Symptom: vt rose to +0.2 V when ck rose, instead of falling.
   :Cause: The tail node holds about 0.57 V from reset and dumps that charge on vt, the 8 um tail
      device coupled ck into vt, and a 10 fF capacitor with a slow inverter came too late.
   :Fix: 45 fF, a skewed inverter (9 um NMOS, 1.5 um PMOS) and a 3 um tail device.

The boost raised the SA's offset
   :Symptom: 11.0 mV of offset sigma at slow with the first boosted sizes (7.7 mV before).
   :Cause: The boosted pair runs nearer strong inversion and gives less gain ahead of the latch, so
      the latch NMOS mismatch counts for more.
   :Fix: Latch NMOS 3.2 um wide (1.2 um before): 8.3 mV at slow and 9.3 mV at fast_hot_low, for 2 ps
      of aperture. Earlier, 0.8 um latch NMOS had given 10.7 mV at fast_hot_low with the unboosted
      cell.

The rx deck read the aperture decisions too early
   :Symptom: ``benches/rx.py`` at slow stopped with "the decision does not flip".
   :Cause: It read q 256 ps after the SA clock, and a late step needs more than 300 ps to resolve.
   :Fix: The decisions are read 1.45 ns after the clock source.

An SA left unresolved at slow_cold
   :Symptom: The offset search of the rx_sa bench failed at slow_cold on SAs whose q was still
      between 20 and 80 % of the supply when read.
   :Cause: An SA on its own offset resolves slowly, and its bracket then has no decision.
   :Fix: An SA that has not resolved on its midpoint sits on its offset, so its bracket closes on
      that midpoint, allowed only for narrow brackets and a few SAs a halving.

Receive logic net without parasitics after the reset N change
   :Symptom: In the clean-clone CI run after N's reset value went from 24 to 27, the flow bench
      stopped: the final timing of ``d2d_rx`` at slow found five pins of one net (``net2433``,
      driven by the resizer's buffer ``fanout2434`` into eight loads) with no parasitics, which
      our flow's own check refuses. ``d2d_tx`` routed and timed as before, every other row of that
      run was met, and a rerun of the ``d2d_rx`` flow gave the same five pins.
   :Cause: The route is whole and OpenRCX cuts it. Before it extracts, it orders each net's route
      into a tree from the driver. In ``net2433`` a Metal2 run comes down at x = 768.0 um from
      y = 175.585 to 164.64 um, and at its lower end another Metal2 run ends, a stub starts, and a
      patch, a Via1 and a Via2 sit. The ordering ended the driver's tree there in a dangling node
      and gave the four loads beyond it (``_22435_``, ``_22436_``, ``_22507_``, ``_22508_``) a tree
      with no driver. The SPEF's node coordinates put the cut at y = 164.64 um, not at the Via1 at
      175.585 um where it was first placed. Reading the DEF into a fresh database,
      ``-no_merge_via_res`` and ``-max_res 0`` all cut it the same way, and the router's violation
      count does not show it.
   :Fix: The bench extracts each routed top again from ``6_final.odb`` (``flow/extract.tcl``),
      twice in one session with every net's route marked unordered in between. The second pass
      orders the routes the first one wrote, which joins ``net2433`` and leaves every other net of
      both tops with the flow's resistors and capacitors (21,744 nets of ``d2d_rx`` and 3,011 of
      ``d2d_tx`` compared, only internal node numbers differ). ``flow/spef.py`` then fails the
      bench on any net whose pins its resistors don't join, and the refusal of a driver without
      parasitics stays. On the failing run's routed ``d2d_rx`` the timing gave setup 0.476 / 2.098
      ns and hold 0.181 / 0.046 ns (slow / fast, 1.6 Gb/s) with every driver annotated (hand run
      of the timing sessions). A typed route of four cells (``tests/cases/flow_split_route.def``)
      splits on one extraction and is whole on the second (``tests/test_flow_extract.py``).

Calibration replica
-------------------

Figures in this section come from ``benches/ncal.py`` and from hand decks of a few replicas or one SA
clock path in its run folder, all on the schematic.

Latch pair too slow to compare two clock edges
   :Symptom: Two ``dlatch`` cells as a master-slave flop, with the reference SA clock on d through
      two inverters and the scanned SA clock on the clocks, still read 0 with the reference edge
      90 ps ahead at tt and at slow. The comparator's offset may be at most three trim steps (about
      70 ps at fast and 80 ps at slow).
   :Cause: The dlatch's setup is its d-to-q delay plus the keeper's turn, over 90 ps even with a
      light q (see Long setup of the dlatch).
   :Fix: None in the dlatch. The scanned path's own SA became the comparator (below).

SA reading a full-swing clock tap
   :Symptom: The scanned path's ``rx_sa`` with the reference tap's true and complement on its inputs
      read 0 with the reference edge 60 ps ahead at tt.
   :Cause: Both inputs swing rail to rail just after the reference edge, and the StrongARM
      integrates until it regenerates, so inputs that reverse inside its evaluation overturn it.
   :Fix: Each SA takes the reference tap on one input and the scanned tap on the other. Both rise
      after the SA's own clock, so the SA waits for them and the first to rise wins. With alike taps
      it flips between 5 and 10 ps of lead at tt. An extra inv_4 input on the reference tap's first node
      sets the offset at 30 to 40 ps at tt, 40 to 54 ps at slow and about 23 ps at fast, one to two
      trim steps.

First edge after a trim code change
   :Symptom: With one SA clock path whose code changed every two or three periods (slow), the first
      edge after a change came up to 66 ps late (code 0 after 31: 1088 ps against 1022 ps settled),
      and a change made while the scanned edge was still in the trim moved that edge by up to 370 ps.
   :Cause: A unit cell switched off while its node is high keeps its bottom plate at 0 V. The node's
      next fall drives the plate below ground, the switch conducts it back, and the cell loads that
      fall nearly as if it were on. A cell switched off while its node is low leaves no charge, but
      at the top codes at slow the trim's rising edge outlasts the half period (code 31 ends 1.86 ns
      after the spine edge, the trim input falls at 1.66 ns), so no moment of the cycle is clean.
   :Fix: The bench reads a code that switches any cell off on the second edge after the change,
      which is within 1 ps of the settled delay (2.4 ps for 0 to 31), and a code that only switches
      cells on on the next edge. In the chip, a reading must likewise come from the second scanned
      edge after a code change or later.

Five replicas side by side under mismatch
   :Symptom: With one replica for each scan in one transient, mismatch seed 3 at slow gave N = 22
      against 24 from the rule on the table, with t0 = 3 where seed 2 gave t0 = 2 and the same
      boundary scans.
   :Cause: The rule cancels an offset that the five scans share. Five replicas each carry their
      own mismatch between the reference and the scanned path, so t0's offset was not the
      boundaries'.
   :Fix: One replica runs the five scans one after another, as the controller does (65 to 80 ns
      of transient, 14 to 17 readings).

Reading the replica before its decision settled
   :Symptom: At slow the one-replica bench found t1 = 29 where the five-replica bench had found 25,
      and code 28 read 0 although its scanned edge came 132 ps after the reference edge.
   :Cause: The decision follows the scanned SA edge by about 350 ps at slow: the taps rise 150 to
      220 ps after the SA clocks, and the SA's NAND latch and the output buffer take about 170 ps
      more. At code 28 the SA edge comes 1.83 ns after the spine edge, so a reading 2.1 ns after it
      still saw the previous code's 0.
   :Fix: The bench reads 2.4 ns after the spine edge and fails a reading whose decision still moves
      300 ps later, unless it is next to the flip, where the SA resolves an edge pair at its own
      offset (one such reading in three of the five mismatch samples at slow). The controller's
      synchronised readings come many nanoseconds later.

Boundary scans reading 1 from code 16 under one mismatch sample
   :Symptom: Under the fifth mismatch sample at slow the ``ncal`` bench stopped: the P1 to P2 and
      P3 to P0 scans read 1 at every code they tried down to 16, the bottom of their search, while
      t0 = 1, t1 = 26 and t3 = 25 (``signoff sim signoff/pirwave.toml ncal --corner slow --samples 5``
      by hand). In the clean-clone CI run, when those scans searched only two codes either side of
      t1, the same sample stopped at code 24. The other four samples measured 23 or 24.
   :Cause: The arbiter was two ``rx_sa`` cells clocked by the two SA clocks, with the clock taps on
      their inputs. The SA's boost takes its tail to -0.5 V at slow within 75 ps of its clock edge,
      while both taps are still low, so the input pair conducts with its gates at 0 V and draws the
      latch to mid-rail (outp and outn near 0.6 V) before either tap rises. In the failing scans
      the latch then stalled on the first tap alone and decided for the second, reading 1 with the
      scanned edge 169 ps ahead (node voltages of the sample's own deck, rerun by hand with the SA's
      internal nodes saved).
   :Fix: The arbiter is now two cross-coupled kit NAND2s on the taps, and a kit NAND latch, set or
      reset through two NAND3s while both taps are high, holds the winner for the cycle; the two
      ``rx_sa`` stay on the SA clocks as a lane's load, with their inputs held apart. A first try
      that captured the arbiter in a kit flop on the later tap read 0 everywhere: the flop needs
      more than 100 ps of setup at tt, and the arbiter had settled only 60 to 100 ps before the
      capture. A second try with inverters between the arbiter and the NAND3s gave the decision
      544 ps after the later SA clock edge under that sample, too late for the bench's reading at code 28;
      the loser's own arbiter output now marks the winner, and the decision comes 465 ps after that
      edge on a clear win (slow, schematic). ``signoff sim signoff/pirwave.toml ncal``: N = 27, 23,
      27 at tt, slow and fast and 23 under each of the five samples at slow, -1 to 0 steps from the
      rule; the offset is 35 ps at tt and fast and 38 to 64 ps at slow.
