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
     - freq runs the trapezoidal rule at a step of at most 60 ps. growth runs
       the trapezoidal rule at the step that its known-answer test passes.
     - xtalring bench (rows ring_*)
     - met: 1.35 ppm at 40 ps and 1.71 ppm at 45 ps, Rm within 0.001 ohm. A
       60 ps step read 3.03 ppm, so freq steps at 40 ps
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
     - not built yet (pending)
   * - DR9
     - Removing a quarter of the source's copies leaves neg_resistance
       passing, so the fault would be missed.
     - major
     - The planted fault leaves only a quarter of the copies.
     - fault entry isrc_quarter
     - not built yet (pending)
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
       table: 3 ms, an estimate from the lowest negative resistance until
       the model gives a record

Review of the regulated source
------------------------------

The revision that made xo_isrc a regulated wide-swing cascode was reviewed
in the same way before it was built. Its four findings are below, with the
result of the runs named in the failure notes on the source's output
resistance, its supply ripple and its start-up, and of the whole
``signoff run signoff/xo16m.toml`` on the schematic at the commit that added
the copy's gate filter.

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
     - met: every amplifier device keeps 88 mV or more over max(VDS,sat,
       4 kT/q) at every corner, and 92 mV at sf, -40 C, 1.62 V (a one-off
       plain ngspice run of the headroom deck); DC gain 53.9 to 56.1 dB;
       rout 29.5 Mohm at ss_cold
   * - RC2
     - A larger copy brings back the start-up failure at ss_cold, because
       its gate's displacement current outweighs the pull on vbp.
     - major
     - The pair keeps the first cut's 1000/1 devices and the amplifier
       supplies the gain. A clamp on the cascode's gate shortens the
       recovery from XO's overshoot.
     - startup (settle_time_us), refstart, refnodeset, isrcnodeset (row
       source_gate_states)
     - met: the core current enters 10% at 16.53 us (ss_cold) and 10.64 us
       (ss_hot), 3.5 us and 9.4 us before the row's 20 us
   * - RC3
     - A cascode at gm/ID 20 at ss_cold cannot fit XO's 0.5 pF.
     - minor
     - A 1000/1 cascode at gm/ID near 18 at ss_cold.
     - pincap (row pin_cap_xo), ``make sizes``
     - met: gm/ID 18.0 at ss_cold in the operating point (16.8 from the
       gm/ID table at 250 uA); XO carries 0.449 pF at most (ss_hot)
   * - RC4
     - No pfet_01v8_lvt model bin is wider than 1000 um.
     - minor
     - No instance is wider than 1000 um.
     - every bench's operating point at the four corners
     - met: the widest instances are the 1000 um copy and cascode
