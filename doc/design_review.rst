Design review
=============

The plan was reviewed before any circuit existed, by reading and hand
calculation against the specification. A second reading of the plan later
added SR1 and SR2. Each finding below has its failing case, its severity, the
fix now in the design, and the bench or test that covers it. The result column
gives what the whole ``signoff run signoff/xo16m.toml`` on the schematic showed
at the commit that made the level-shifted diode connection and the crystal
preset fix, except DR6's, which is from the CI run of commit 528077e
(degenerate states held through the operating point). The README's table
comes from that CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - DR1
     - A self-biased inverter settles its input at the mean of its own output,
       not at its trip point, so with the kit's PMOS threshold CLK lands at 55
       to 60%.
     - blocker
     - The first inverter is biased through Rf from a replica inverter with
       input tied to output.
     - slicer bench (rows slicer_duty_*), then duty_cycle and
       duty_cycle_mismatch
     - met: the slicer alone holds 49.39 to 50.22% at every corner, and CLK
       holds 49.02 to 49.97% at every corner and 49.73 to 50.21% over 8
       samples at tt
   * - DR2
     - The trapezoidal rule slows a resonance by (w h)^2 / 12 and Gear-2 adds
       numerical loss, so freq and growth read wrong at ngspice's own steps.
     - blocker
     - freq runs the trapezoidal rule at a 200 ps bound and removes its
       slowing, the time-weighted mean of (w h)^2 / 12 over the measured
       steps, from its figure. growth runs the trapezoidal rule at the step
       that its known-answer test passes.
     - xtalring bench (rows ring_*)
     - met: 0.0004 ppm at most at freq's 200 ps with the step bias removed
       and 1.71 ppm at growth's 45 ps, Rm within 0.007 ohm (CI run of
       485bddc)
   * - DR3
     - Near its final amplitude the envelope relaxes in about 660 us, so 300
       cycles from a wrong preset measure a drifting oscillation.
     - major
     - steady and freq find the amplitude of zero envelope slope from short
       bracketing runs, then run 300 cycles from it, and give no figure when
       the envelope drifts by more than 0.5% over the last 100 cycles.
     - steady and freq (drift_pct printed beside the figures),
       tests/test_steady.py
     - met: every one of the 16 steady and freq runs drifts by 0.061% or
       less
   * - DR4
     - With real strays, gds and a 9% bias spread, ss_hot kept only 330 to
       345 ohm.
     - major
     - gm_core of 4.5 mS at 250 uA, losses under 25 ohm, the IP's own pin
       capacitance budgeted (0.8 pF on XI, 0.5 pF on XO), K = 8.
     - rneg at every corner and over 12 mismatch samples, pincap bench
     - met: 449.7 ohm at ss_hot, 440.9 ohm on the worst of 12 samples there;
       XI 0.60 pF, XO 0.43 pF at most
   * - DR5
     - pfet_01v8 needs VSG near 1.24 V at ss and -40 C, which leaves the
       reference almost no headroom at 1.62 V.
     - major
     - pfet_01v8_lvt in xo_ref and xo_isrc.
     - headroom bench (row bias_headroom), linereg
     - met after a level-shifted diode connection in the PMOS mirror: 79.5
       mV least margin (ss_cold); linereg 0.74% at most
   * - DR6
     - From all nodes at 0 the cascode lines have zero states of their own,
       and a start-up that kicks one loop leaves the other dead.
     - major
     - The start-up acts on both loops, the cascode lines take their bias
       from the main branches, and each line slews within 3 us.
     - startup, refstart, refnodeset bench (row
       reference_degenerate_states), planted fault startup_gate
     - met: startup 0.07%, refstart 0.0001% and degenerate states 0.19% at
       most (each state held through the operating point, then released);
       the planted fault reads 99.9% on the startup row and 99.96 to 100% on
       the degenerate-states row at tt, ss_cold and ss_hot
   * - DR7
     - At cap high, with strays and the core's triode Cgd, the ss corners land
       at -22 to -35 ppm.
     - major
     - Pin capacitance budgeted, core L of 0.5 um (gate under 0.6 pF), small
       Cc.
     - pincap bench, freq
     - met: -7.2 to +8.6 ppm over the corners
   * - DR8
     - A model of gm and bias current alone reads 10 to 18% high.
     - major
     - The model also takes gds and the core's capacitances from block
       simulations.
     - model bench (row model_agreement)
     - met: 0.14% at tt in the clean-clone CI run of e5df1a4 (589.85 ohm
       against 590.66 ohm); 0.12% at ss_hot and 0.16% at ff_hot in single
       runs of the model bench outside CI
   * - DR9
     - Removing a quarter of the source's copies leaves neg_resistance
       passing, so the fault would be missed.
     - major
     - The planted fault leaves only a quarter of the copies.
     - fault entries isrc_quarter and isrc_quarter_model
     - caught in the CI run of e5df1a4: 6 of 25 copies give 130.6 to
       238.8 ohm over the corners (least at ss_hot), and the model's own
       rneg falls from 589.9 to 180.8 ohm at tt
   * - DR10
     - 300,000 steps of 80 BSIM4 instances break the 30-minute CI aim.
     - major
     - The source's copies and the core's units are one device each with N
       fingers, only freq bounds the step, and each bench's minutes come from
       a timed run at ss_cold.
     - CPU times in the README
     - steady and freq take 66 s and 112 s of CPU at ss_cold; the whole
       sign-off run takes under 8 minutes on 8 cores
   * - DR11
     - The plan gave the bias loop a ringing response.
     - minor
     - Text corrected: C0 across the pins makes it overdamped, with a slow
       pole near 1/(Rb C3).
     - startup
     - met: startup settles to 0.07%; after a preset the pin bias recovers
       with a time constant near 2.5 us and no ringing
   * - SR1
     - A reference that never starts passes both start-up rows, because the
       error is taken against the run's own final value.
     - major
     - startup and refstart take their error against the running current of
       an operating point found apart from the transient, so a dead reference
       reads near 100%. linereg and ripple give no figure when the transient
       current is not within 10% of such a point.
     - startup, refstart, tests/test_quiescent.py
     - fixed: the planted fault now fails startup at three corners;
       tests/test_bias_settle.py and tests/test_quiescent.py give a dead
       bias no figure
   * - SR2
     - Until the crystal has built up, the replica holds the first inverter
       at its trip point and supply ripple toggles CLK at the ripple
       frequency.
     - major
     - CLK is specified invalid for a stated time after VDD is valid.
     - README port table, one-off run in the failure note on CLK before
       build-up
     - held: a 30 us run at tt with the crystal at rest and 50 mV of 2 MHz
       ripple gave 20 full-swing CLK edges in 10 us. Fixed in the port
       table: 2.0 ms, from the model's records (CLK valid from 1065 us at
       ss_hot) with the bias start-up and a margin of 80%

Review of the first cut
-----------------------

The first cut was reviewed as a whole circuit before its blocks were drawn:
its netlists, its operating points at six corners, its steady waveforms at tt
and ss_cold, a Pierce calculation of rneg apart from the rneg bench, and its
bench decks. Its nine findings are below. The result column gives what the
clean-clone CI run of commit 2b3ecd7 showed with xo_ref, xo_isrc and
xo_core extracted, unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - FC1
     - With 300 mV across it the source kept 0.079 Mohm at ss_cold against
       the 1 Mohm goal, because its PMOS unit at gm/ID 13.3 spent all of the
       headroom on 2V*, so it did not show the technique the design stands
       on.
     - major
     - A regulated wide-swing cascode, tried in the plan's order: the plain
       pair with its VSD split set for the best figure (0.084 Mohm at best),
       then the pair with a folded-cascode amplifier that holds the copy's
       drain at the reference's own mirror drain by driving the cascode's
       gate (review RC1 to RC4 below).
     - rout (row source_rout), isrcloop (rows source_loop and
       source_amplifier_gain), isrcnodeset (row source_gate_states),
       headroom, startup
     - met: rout 27.5 Mohm at ss_cold; phase margin 88.2 to 88.6 degrees; amplifier gain 50.3 to 56.4 dB; the cascode's gate recovers from each rail to 5e-9% of the core current; every device of xo_isrc keeps 84.1 mV or more of headroom
   * - FC2
     - Supply ripple moved the core current by 1.78% at tt against 1%,
       because vbp followed VDD only to 1% at 2 MHz.
     - minor
     - The copy's gate takes vbp through 100 kohm of res_high_po over an
       n-well at VDD, with 1 pF to VDD, and the layout runs vbp and the
       copy's gate between VDD lines. A 2 pF MIM on vbp (2.01%) and the
       regulated source alone (1.82%) were tried first.
     - ripple (row supply_ripple)
     - met: 0.64% at tt
   * - FC3
     - No bench reported the crystal's drive level, which the steady runs
       put at 66 to 127 uW, with XO dipping below ground for about a tenth
       of each cycle.
     - minor
     - steady prints drive_uw (Im^2 Rm / 2) and the motional current beside
       its figures at every corner, and the README gives them, with the
       reason: this release has no amplitude regulation.
     - steady
     - reported: 62.3 uW at ss_cold, 82.5 uW at tt, 120.4 uW at ff_hot (table in the README)
   * - FC4
     - The headroom row trusted BSIM's vdsat, which reads 37 mV for m2 in
       weak inversion at ss_cold, where the device needs about 4 kT/q.
     - major
     - The margin is taken against the larger of vdsat and 4 kT/q at the
       corner's temperature, rcn grew from 60 to 68 um for m2, and the bench
       reads every transistor from the netlist it simulates, so it holds on
       the extracted blocks.
     - headroom (row bias_headroom), tests/test_bias_headroom.py
     - met: least margin 60.6 mV, xo_ref's NMOS at ss_cold, read from the extracted fingers
   * - FC5
     - The text did not match the operating point: m2 carried 1.14 times
       m1's current, not 1.25, xmp6 an eighth of the branch, not a quarter,
       and Rb read 160 kohm at tt, not 150.
     - minor
     - m2 became 18 core units, so that it sits at an eighth of m1's
       density with the level-shift current it carries (K = 8, as the plan
       meant), with RS retuned for 20 uA. The text of xmp6 and Rb was
       corrected.
     - ``make test`` (sizes against the cells), rneg, headroom
     - met: the tables give m2 18 units, and m1's branch carries 20.0 uA at
       tt in the operating point of the reference alone
   * - FC6
     - The statistical library that signoff uses gives pfet_01v8_lvt a Vth
       mismatch coefficient of 10.89 mV um, against 13.89 mV um in the
       kit's libs.ref model cards for the bins of the 40/1 unit, about 22%
       less sigma.
     - minor
     - None in the circuit. The margin of the mismatch rows is recorded, and
       the 12 rneg samples at each mismatch corner were run again with the
       larger coefficient and the same seeds (``make mismatch-bound``, outside
       CI).
     - neg_resistance_mismatch, doc/mismatch-bound.md
     - bounded: worst rneg sample 427.7 ohm at ss_hot in CI; 424.1 ohm with the larger coefficient (doc/mismatch-bound.md, commit efffeab), against 300
   * - FC7
     - The corners had not been closed against the crossings that the
       specification's ranges allow.
     - major
     - ``make crossings`` runs each block's short benches at 15 crossings of
       process, supply, temperature and the passives, and writes
       doc/crossings.md. It found xmp4 of xo_ref at 16 mV of headroom at fs,
       125 C; the rcp drop moved to rx, and fs_hot became a corner of every
       row.
     - doc/crossings.md, corner fs_hot of signoff/xo16m.toml
     - met: no row fails at the 15 crossings (doc/crossings.md, commit ca07e83), and every row holds at fs_hot in CI
   * - FC8
     - freq read CLK while the slicer still followed the pin bias, so CLK's
       frequency over the last 100 cycles differed from the oscillation's
       own by up to 16 ppm (ss_hot).
     - major
     - The crystal model presets the motional current at its peak, where the
       pins sit at their means, and each run holds the pins at the last
       run's means, so the slicer starts settled. freq gives no figure
       unless CLK follows the motional current within 1 ppm.
     - freq (clk_follow_ppm), tests/test_steady.py
     - met: CLK follows the motional current within 0.58 ppm at every corner; frequency -14.97 to +7.85 ppm (CI run of 485bddc)
   * - FC9
     - steady's search settled 3% above the equilibrium amplitude at tt,
       because it read the slope while the pin bias still recovered, and the
       0.5% drift limit could not see it.
     - major
     - The same presets remove the bias transient. steady's runs are 150
       cycles and freq's 300, each read over its last 100, a run counts only
       when its pins stayed within 10 mV and its envelope is within
       1% of equilibrium at the slowest relaxation (15 1/s), and the drift
       limit follows from the same rule (0.0094%). No figure is given when
       the relaxation measured between settled runs is slower than 1500 1/s.
     - steady and freq (drift_pct), tests/test_steady.py
     - met: the envelope drifts 0.0052% at most over the measured cycles (steady at ss_cold), against 0.0094% (CI run of 485bddc)

Review of the regulated source
------------------------------

The revision that made xo_isrc a regulated wide-swing cascode was reviewed
in the same way before it was built. Its four findings are below, with the
result of the runs named in the failure notes on the source's output
resistance, its supply ripple and its start-up, and of the whole
``signoff run signoff/xo16m.toml`` on the schematic at the commit that added
the copy's gate filter, except where a result names the clean-clone CI run of
commit 2b3ecd7, which simulated xo_ref, xo_isrc and xo_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - RC1
     - A five-transistor amplifier cannot hold its output device in
       saturation with its inputs near vdd - 0.15 V and its output at the
       cascode's gate, near 0.7 V at ss_cold.
     - blocker
     - A folded cascode: NMOS input pair folding into PMOS sources at vdd,
       NMOS cascode mirror below, every device at the density of the
       reference's unit of its type.
     - headroom (row bias_headroom), isrcloop (row
       source_amplifier_gain), rout (row source_rout)
     - met: every device of the extracted xo_isrc keeps 84.1 mV or more
       over max(VDS,sat, 4 kT/q) at every corner (CI of 2b3ecd7), and on
       the schematic the amplifier kept 92 mV at sf, -40 C, 1.62 V (a
       one-off plain ngspice run of the headroom deck); DC gain 50.3 to
       56.4 dB; rout 27.5 Mohm at ss_cold (CI of 2b3ecd7)
   * - RC2
     - A larger copy brings back the start-up failure at ss_cold, because
       its gate's displacement current outweighs the pull on vbp.
     - major
     - The pair keeps the first cut's 1000/1 devices and the amplifier
       supplies the gain. A clamp on the cascode's gate shortens the
       recovery from XO's overshoot.
     - startup (settle_time_us), refstart, refnodeset, isrcnodeset (row
       source_gate_states)
     - met with the start-up follower of two fingers: the core current
       enters 10% at 16.47 us (ss_cold) and 10.70 us (ss_hot) with the
       blocks extracted, 3.5 us and 9.3 us before the row's 20 us (CI of
       2b3ecd7)
   * - RC3
     - A cascode at gm/ID 20 at ss_cold cannot fit XO's 0.5 pF.
     - minor
     - A 1000/1 cascode at gm/ID near 18 at ss_cold on the schematic;
       with xo_isrc extracted, the drawn cascode's drain-to-gate
       capacitance put XO over 0.5 pF, and the cascode became 800/1, gm/ID
       16.1 at ss_cold.
     - pincap (row pin_cap_xo), ``make sizes``
     - met: XO carries 0.461 pF at most (ss_hot) with xo_isrc extracted
       (CI of 2b3ecd7)
   * - RC4
     - No pfet_01v8_lvt model bin is wider than 1000 um.
     - minor
     - No instance is wider than 1000 um.
     - every bench's operating point at the four corners
     - met: the widest instance is the 1000 um copy; the cascode is 800 um

Review of the revision beyond the specification
-----------------------------------------------

The revision that adds EN, READY, the gated CLK, the amplitude detector
xo_detect and the logic xo_ready was reviewed before it was built, and the
first command of the README was tried on a clean clone as a new user would.
The six findings are below. Each result names its run: the whole
``.ci/run`` of this revision on a clean clone of commit 485bddc (run CI), with xo_ref,
xo_isrc and xo_core extracted and the other blocks as schematics, or a
one-bench run named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 15 12

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - LR1
     - ``make run`` on a clean clone stops at "layout of xo_ref: there is no
       file build/gds/xo_ref.gds", because it builds only the model, and
       CI cannot see it, because ``make test`` builds the layout first.
     - major
     - ``make run`` builds the layout and the model it simulates, and
       .ci/run runs ``make run`` on its clean checkout before ``make test``.
     - .ci/run
     - met: run CI ran ``make run`` first (rneg 591.0 ohm, growth
       591.0 ohm, duty cycle 49.39%, supply 317.5 uA at tt) and then
       ``make test`` (355 tests passed)
   * - BR1
     - The detector at rest clears the preset READY at t = 0 of every
       steady and freq run, so CLK stops and duty cycle and frequency give
       no figure.
     - blocker
     - steady and freq preset READY's state on the flops' storage nodes and
       the detector's comparator and output, hold its hold node as they hold
       the pins, and give no figure unless READY stays high and CLK rises
       once in every measured motional cycle.
     - steady and freq at every corner, tests/test_steady.py
     - met: steady at tt held READY at 1.799 V or more and CLK rose once in
       every one of the 99 measured motional cycles (``signoff sim
       signoff/xo16m.toml steady --corner tt`` on 9cc7e08); in run CI the
       duty cycle reads 48.05 to 49.65% over the corners and samples
   * - BR2
     - An asynchronous clear on the clock gate's enable cuts a CLK pulse
       short when it lands in the 0.1 to 0.35 ns in which the gate's latch
       closes after a rising edge.
     - major
     - The gate's enable is a flop on the clock's falling edge that copies
       READY and has no reset. The slicer keeps running after EN or
       amp_ok falls until that flop has closed the gate, and its output
       rests low once it is off.
     - clockgate (row clock_gate_pulse at ss_cold and ff_hot), ready_model
       (row ready_sequence), reset (row ready_reset), the fault
       clockgate_and
     - met: the clock gate alone gives no pulse under 49.3% of a period and
       no runt at ss_cold and ff_hot (run CI: 49.30% at ss_cold and 49.73% at ff_hot); the plain AND of
       the fault gives 0.086%; the logic around the model counts 1024 cycles
       at each of seven releases with no pulse under 49.46% (run CI); the
       slicer and logic at transistor level give no pulse under 45.0% of a period
       with EN falling at 8 phases, at every corner (run CI)
   * - BR3
     - The detector's falling threshold may sit below the amplitude that
       the slicer needs under supply ripple, so READY could stay high while
       CLK's duty cycle leaves 45 to 55%.
     - major
     - The detector falls at no less than 200 mV and rises at no more than
       400 mV of XI's amplitude, both under 50 mV of 2 MHz ripple, and the
       slicer alone holds 45 to 55% at 0.2 V under the same ripple.
     - detect (rows detect_rise, detect_fall, detect_hysteresis,
       detect_rest and their mismatch rows), slicer_ripple (row
       slicer_duty_ripple)
     - met: the detector rises at 327.5 to 357.3 mV and falls at 252.9
       to 282.2 mV at the corners, at most 357.3 mV and at least
       242.4 mV over the mismatch samples at tt, ss_cold and ss_hot, with
       at least 70.8 mV of hysteresis, and the slicer alone holds 48.80 to
       49.51% at 0.2 V under ripple at every corner (run CI)
   * - BR4
     - With EN held low until VDD is valid, the locked startup row, read
       20 us after the ramp starts, would leave the bias 10 us.
     - major
     - EN may rise with VDD or be tied to it, and the locked startup bench
       ties it to VDD. The restart rows read the core current 10 us after
       EN rises, from the power-down state and at the end of the ramp.
     - startup, restart (rows restart_powerdown, restart_ramp)
     - met: the locked startup row, EN tied, and the restart rows hold at
       every corner (startup read 0.005 to 0.037% in run CI); the core current enters 10% at most
       7.65 us (ss_cold, run CI) after EN rises
   * - BR5
     - The flow's whole netlist in the long transients would take CI to
       one or one and a half hours.
     - major
     - The counter is clock-gated and idle once READY is high, and steady,
       freq and growth hold only the cells that switch then.
     - the CPU time of steady and freq at ss_cold, the CI time
     - met in part: the counter is left out and its absence printed, but
       EN, the detector and the running logic make a step cost about 3.5
       times as much, so steady took 1068 s and freq 1932 s of CPU at
       ss_cold in run CI, which took 76 minutes on 8 cores against the 30
       minutes aimed at, and that stays on the pending list
       (doc/failures/ci-time.md)
   * - BR6
     - The ports tables promised CLK low while READY is low, but one whole
       pulse can follow READY's fall.
     - minor
     - The documents allow at most one pulse after READY falls.
     - no bench yet
     - documents changed

Found while building, beyond the review: the start-up follower's series switch
took its headroom (the follower now takes a supply of its own from xo_enable);
the source's lvt stack and the slicer's lvt devices leaked past the off-current
row at fs_hot (a header in xo_enable on a rail of its own, standard-vt devices
in the slicer); an enable flop that powered up set could hold the slicer on
with EN low (the slicer's park rings through a Schmitt trigger until a falling
edge clears it); KLU's operating point failed at ss_cold; and the whole
circuit's transistor-level READY record showed READY early and falling again,
because its 0.6 ns step bound was too coarse for the logic behind the slicer's
edges (the record now runs at 0.2 ns). In the clean-clone CI run of e62a96c the swapped hysteresis
switch went uncaught, because a chattering detector gave the detect bench no
figure at all; the bench now reads chatter as a hysteresis of a few mV or less.
Each has its note in doc/failures.
