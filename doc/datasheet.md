# xo16m: 16 MHz Pierce crystal oscillator

xo16m drives a 16 MHz crystal between its pins XI and XO and gives the chip a rail-to-rail clock, CLK. It is built on the SKY130 PDK with 1.8 V devices and runs from 1.62 to 1.98 V and from -40 to 125 C. Nothing in it is trimmed.

A single nfet_01v8 is the Pierce amplifier. Its drain is XO, its gate is XI, and a res_high_po resistor Rb from XO to XI biases the gate at the drain's DC level. Its current, 250 uA at tt, comes from a constant-gm beta-multiplier reference through a regulated wide-swing cascode PMOS source. The core's gm is therefore a fixed multiple of 1/R of a res_high_po resistor, so the negative resistance at the pins follows the resistor and the load capacitors rather than the transistor corner. An AC-coupled slicer whose first inverter is biased from a replica of itself turns the pin voltage into CLK, with a duty cycle that does not depend on the core's DC level. The oscillation is not amplitude-regulated: it grows until the source's current limit and the core's triode region near ground hold it. An amplitude detector on XI tells a small logic block when the crystal has built up. The logic then counts 1024 cycles of the slicer's clock, raises READY and opens a latch-based clock gate, so that CLK starts and stops on whole cycles. EN powers the IP down.

```
        EN ----+--------------------------------------------+------------+
               |                    VDD                     |            |
          +----+------+   +-------------+-----------+       |            |
          | xo_enable |   |             |           |       |            |
          +----+------+   |             |           |       |            |
    bias lines |     +----+----+  +-----+------+    |       |            |
    off rails, |     | xo_ref  |--| xo_isrc    |    |       |            |
    start      +---->| K=8, RS |--| 25 : 2, amp|    |       |            |
                     +----+----+  +-----+------+    |       |            |
                          | vbn, vbnc   | XO        |       |            |
                          |   XO  o-----+-- crystal -----o XI            |
                          |       |                  |   |               |
                          |  +----+------------------+-+ +--> xo_slicer --+--> clk_raw
                          |  | xo_core, xo_cload       |  |      ^ on, run |      |
                          |  +-------------------------+  |      |         |      v
                          +-----------------------------> xo_detect -> amp_ok -> xo_ready --> CLK, READY
```

| Block | Function | View |
|---|---|---|
| xo_ref | beta multiplier with K = 8 over a res_high_po RS, cascoded mirrors, start-up on both loops | drawn, extracted |
| xo_isrc | 25 copies of the reference's mirror unit with a cascode, held at the reference's drain voltage by a folded-cascode amplifier | drawn, extracted |
| xo_core | nfet_01v8 of 25 units of 6.5/0.5 um, Rb of 160 kohm | drawn, extracted |
| xo_cload | 18 pF cap_mim_m3_1 on each pin | schematic |
| xo_slicer | 1 pF coupling, replica-biased first inverter, second inverter, buffer, power switches and park | schematic |
| xo_enable | EN's inverter, the bias lines' power-down switches, the start-up follower's supply, the bias rail's header | schematic |
| xo_detect | peak follower on XI against a replica at rest, res_high_po threshold ladder with hysteresis, comparator, blanking | schematic |
| xo_ready | synchroniser, gated 10-bit counter, READY flop, clock gate with its enable flop on the falling edge | kit's standard cells from the stock OpenROAD flow |

## Ports

| Port | Type | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and return |
| XI | analog | crystal pin, core gate, slicer and detector input |
| XO | analog | crystal pin, core drain, current-source output |
| EN | input | high runs the IP, low powers it down; it may rise with VDD or be tied to it |
| CLK | output | clock at the crystal frequency, VDD swing, valid while READY is high, starting and stopping on whole cycles, with at most one whole pulse after READY falls and one at power-up; for one sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| READY | output | high once the crystal's amplitude has passed the detector's rising threshold and 1024 cycles have run; low within 20 us of EN falling or of the amplitude falling below the detector's falling threshold |

CLK is valid while READY is high (see READY).

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Crystal | 16 MHz, Rm 60 ohm, Lm 19.8 mH, Cm 5 fF, C0 3 pF, 10 pF load |
| Board capacitance | 1.5 pF on each pin (pad, ESD, bond and board) |
| CLK load | one sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| Supply source | 1 ohm |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V, 125 C, res and cap high), ff_hot (ff, 1.98 V, 125 C, res and cap low) and fs_hot (fs, 1.62 V, 125 C). Mismatch uses the kit's statistical models with fixed seeds: 12 samples of rneg at tt, ss_cold and ss_hot, 8 samples of steady oscillation at tt.

## Electrical characteristics

Typical is tt. Minimum and maximum are over the five corners, and over the mismatch samples where stated. This table is run P's, the release before EN, the detector and the logic. In run A of this revision, with the detector, the logic and the power-down in place, rneg reads 591.0 ohm at tt, the supply current 317.5 uA at tt (332.7 uA at ss_hot, 386.8 uA at fs_hot, 467.2 uA at ff_hot), rneg under mismatch 423.7 ohm at least (ss_hot sample 11), the duty cycle 48.05 to 49.65% over the corners and samples, XI's own capacitance 0.595 to 0.612 pF and XO's 0.416 to 0.461 pF, the headroom 60.6 mV at least, the frequency error -15.0 to +7.9 ppm over the corners with the step bias removed, with CLK following the motional current within 0.58 ppm, and the slicer alone under ripple 48.80 to 49.51% at every corner. The source column says what was simulated: extracted means that xo_ref, xo_isrc and xo_core are simulated as Magic extracts them from their layouts, with capacitance only, and xo_cload and xo_slicer as schematics with estimated wire loads. The runs are listed under Runs, by letter.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Negative resistance at 16 MHz | motional arm removed, C0 and loads in place | 449.1 | 590.7 | 725.4 | ohm | at least 300 | extracted | P |
| Negative resistance, mismatch | 12 samples at tt, ss_cold and ss_hot | 427.7 | | 611.7 | ohm | at least 300 | extracted | P |
| Margin over 5 ESR | over the corners, least in the worst mismatch sample (ss_hot) | 1.43 | 1.97 | 2.42 | x 300 ohm | | extracted | P |
| Negative resistance from growth | whole circuit, small signal | | 590.7 | | ohm | at least 300 | extracted | P |
| Supply current, steady | mean of 100 cycles, CLK loaded | 227.9 | 314.1 | 462.7 | uA | at most 400 at tt | extracted | P |
| Core current | operating point | 185.0 | 250.5 | 363.1 | uA | | extracted | P |
| Core current change, 1.62 to 1.98 V | quiescent | 0.52 | 0.64 | 0.79 | % | at most 1.5 | extracted | P |
| Core current ripple | 50 mV of 2 MHz on VDD | | 0.64 | | % | at most 1 (stretch) | extracted | P |
| Source output resistance | 300 mV across it, ss_cold | 27.5 | | | Mohm | at least 1 (stretch) | extracted | P |
| Bias start-up | core current into 10% after a 10 us ramp starts | 6.2 | 10.7 | 16.5 | us | within 10% by 20 us | extracted | P |
| Bias error at 20 us | 10 us ramp from all nodes at 0 | 0.002 | 0.002 | 0.17 | % | at most 10 | extracted | P |
| CLK valid | from 0.5 nA of motional current | 611 | 746 | 1065 | us | | model | B |
| Envelope at 90% | from 0.5 nA | 1572 | 1744 | 2133 | us | | model | B |
| Envelope at 99% | from 0.5 nA | 2480 | 2596 | 2986 | us | | model | B |
| Duty cycle | steady, last 100 of 300 cycles | 49.08 | 49.88 | 49.94 | % | 45 to 55 | extracted | P |
| Duty cycle, mismatch | 8 samples at tt | 49.48 | | 50.10 | % | 45 to 55 | extracted | P |
| Frequency error | against 15.998749 MHz | -16.1 | -3.4 | +6.3 | ppm | -30 to +30 | extracted | P |
| Frequency pulling | both load capacitors 1% up | -1.18 | -1.15 | -1.11 | ppm | | model | B |
| Motional current, steady | peak | 1.441 | 1.658 | 2.004 | mA | | extracted | P |
| Crystal drive level | Im^2 Rm / 2 | 62.3 | 82.5 | 120.4 | uW | | extracted | P |
| IP capacitance on XI | load capacitor excluded | 0.578 | 0.601 | 0.601 | pF | at most 0.8 | extracted | P |
| IP capacitance on XO | load capacitor excluded | 0.416 | 0.424 | 0.461 | pF | at most 0.5 | extracted | P |
| Model against transistors, rneg | tt | | 0.14 | | % | at most 15 | model, extracted | P |
| Phase-noise floor of CLK | 1 MHz from the carrier, estimate | -151.5 | -149.7 | -146.1 | dBc/Hz | | extracted, estimate | D |

The design review's own rows (slicer alone, crystal ringing, headroom, amplifier gain, loop stability, degenerate start-up states) are met at every corner in run P.

## Negative resistance

The negative resistance is the real part of the impedance between the pins at 16 MHz with the motional arm removed. The specification asks for five times the crystal's ESR, 300 ohm. The least is 449.1 ohm at ss_hot, where res_high_po is 20% high and the MIM capacitors are high, and 427.7 ohm in the worst mismatch sample there, 1.43 times the limit. Over the process corners at 1.8 V with typical passives it moves by less than 1% between processes and falls by 4.4 to 4.7% from -40 to 125 C (run C). The passive corners move it most: 449.7 to 471.0 ohm with res and cap high, 724.2 to 759.1 ohm with both low, because the constant-gm reference holds the core's gm at a fixed multiple of 1/R.

![Negative resistance against temperature](rneg-temperature.png)

## Supply current

The supply current is the mean over the last 100 of 300 cycles of steady oscillation and includes the clkbuf_4 on CLK. The specification bounds it at tt only, 314.1 uA against 400 uA. At ff_hot it is 462.7 uA: res_high_po is low there, so the constant-gm source runs more current to reach its gm while the carriers' mobility falls at 125 C.

| Corner | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Supply current, steady (uA) | 314.1 | 227.9 | 329.7 | 462.7 | 384.6 |
| Core current (uA) | 250.5 | 185.0 | 266.1 | 363.1 | 307.8 |

## Start-up and READY

The bias starts with the supply, or with EN if EN rises later. From all nodes at 0 and a 10 us supply ramp with EN tied to VDD, the core current enters 10% of its final value 16.2 us after the ramp starts at ss_cold and 10.7 us at tt (run A). From the power-down state it does so 7.65 us after EN rises at the slowest corner, ss_cold (run A).

The crystal then builds up from its thermal-noise level, about 0.5 nA of motional current, at a rate of (Rneg - Rm) / 2 Lm. The slicer stays off until the detector's amp_ok rises, so CLK and the slicer's clock rest low until then. Once amp_ok is high the logic counts 1026 rising edges of the slicer's clock (two synchroniser stages and 1024 counts), about 64 us, raises READY and opens the clock gate at the next falling edge. The model's records (run B) start from 0.5 nA with the bias running and the logic in ngspice through d_cosim, and take the detector's thresholds from the detector's own bench at each corner:

| Corner | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Negative resistance from growth (ohm) | 589.8 | 469.4 | 448.6 | 724.1 | 573.2 |
| Detector's rise, XI amplitude (mV) | 328.5 | 327.7 | 332.1 | 345.1 | 354.1 |
| amp_ok rises (us) | 1226 | 1688 | 1637 | 941 | 1241 |
| READY rises (us) | 1290 | 1752 | 1701 | 1005 | 1305 |
| Envelope at 90% (us) | 1744 | 2106 | 2133 | 1571 | 1785 |

At every corner READY rose after the slicer's clock was valid (every mean period over 16 cycles within 100 ppm of the final period and every duty cycle within 45 to 55%), and CLK had no pulse before READY. The latest READY is 1752 us, at ss_cold. The model's slicer gives full-swing edges as soon as it is on and has no supply sensitivity, so READY's margin over the real slicer's need rests on the detector's rise: under 50 mV of supply ripple the slicer alone holds 45 to 55% from 0.2 V of XI amplitude (row slicer_duty_ripple), and the detector keeps READY high down to no less than 242.4 mV over the corners and mismatch samples (run A). The worst mismatch sample's slower growth (423.7 ohm against ss_hot's 449.1 ohm, run A) adds about 100 us at ss_hot.

A transistor-level record of the whole circuit with the whole logic starts just under the detector's rise at tt. Its first run, with the step bounded at 0.6 ns, showed READY after 187 cycles and falling again, because ngspice crossed the slicer's edges in steps as long as the logic's own delays and the flops lost their state (doc/failures/ready-record-early-ready.md). At 0.2 ns the slicer and the whole logic alone raised READY on the 1026th edge of clk_raw and CLK on the next, and the record's first 42 us counted every edge (plain ngspice runs on e62a96c). The whole record at 0.2 ns (`signoff sim signoff/records/xo16m.toml ready_record --corner tt --samples 0 -j 1` on 9116eb4) had not reached its 160 us at this revision's commit. It simulates xo_ref, xo_isrc and xo_core extracted and xo_enable, xo_cload, xo_slicer, xo_detect and the logic's standard cells as schematics. Its rawfile was read up to 109.5 us, past READY and 20 us after it, with the bench's own measure (ready_figures in benches/ready_record.py):

| Event at transistor level, tt | Value |
|---|---|
| amp_ok and slicer_run rise | 24.24 us |
| the slicer's clock valid | 30.35 us |
| READY rises | 89.23 us, on the 1026th rising edge of clk_raw (1024 counted), 64.99 us after amp_ok and 58.88 us after the clock is valid |
| CLK's first pulse | 89.29 us, on the next rising edge, 48.94% of a period high |
| CLK pulses before READY | none |
| CLK's shortest pulse to 109.5 us | 48.92% of a period |
| READY after it rose | never below 1.7986 V |

The counter stepped by exactly one on every edge after the synchroniser's two, wrapped to 0 with READY and held there. The model's logic bench gives the same count (ready_model), and the model's record at tt puts READY 64 us after amp_ok (run B).

A flop without reset (the clock gate's enable) can power up set. If it does while EN is low, the slicer rings through its park until its first falling edge clears the flop, within 50 ns at every corner (row drain_rest_off), and CLK can show one pulse then, before READY has ever risen. The chip's logic must take CLK as valid only while READY is high.

![Start-up envelope](startup-envelope.png)

## Power-down

EN low holds the reference's lines at their off rails, takes the supply from the start-up follower, switches off the header that feeds xo_ref and xo_isrc, and switches the detector's branches off. The logic clears READY at once, lets the slicer run until the clock gate has closed on the next falling edge of its clock, and then turns it off with its output low, so that CLK's last pulse is whole. CLK can therefore give one pulse after READY has fallen. EN low also resets the logic, and EN may be tied to VDD.

| Figure | tt | ss_cold | ss_hot | ff_hot | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Supply current with EN low (uA) | 0.0024 | 0.0007 | 0.035 | 1.56 | 1.41 | 0.1 at tt, 5 |
| Core current into 10% after EN rises from power-down (us) | 2.78 | 7.65 | 3.25 | 1.63 | 1.51 | within 10% by 10 us |
| The same with EN rising at the end of the supply ramp (us) | 3.13 | 7.82 | 3.65 | 1.39 | 2.83 | within 10% by 10 us |
| Shortest CLK pulse, EN falling at 8 phases, 0.2 V of XI (% of a period) | 45.7 | 47.3 | not run | 45.0 | 47.1 | at least 40 |

The shortest-pulse figures are from the drain bench on 3d80516 (doc/failures/xo_slicer-drain-rest-ff-hot.md), which runs at tt, ss_cold and ff_hot in CI. The off current is read once settled after the IP has powered up with EN low from a 10 us supply ramp (run A). At the hot corners it is the lvt devices' leakage. The clock gate alone, driven from a copy of the slicer's buffer, gives no pulse shorter than 49.3% of a period with EN falling in 41 steps of 50 ps across a rising edge, at ss_cold and ff_hot (run A).

## Amplitude detector

xo_detect follows XI's peaks with an lvt follower behind 0.4 pF onto a 1 pF hold node, against a replica follower at rest whose gate sits a tap of a res_high_po ladder lower. The tap is a fraction of an lvt diode's gate voltage, which falls with temperature about as fast as the follower's rectified shift grows, so both thresholds hold within about 30 mV over the corners. A transmission gate on amp_ok shorts part of the ladder for the hysteresis. A PMOS-input comparator, a gain stage with a Schmitt trigger and 2 to 3 us of blanking after EN rises drive amp_ok rail to rail. It draws its bias from the reference's vbn and vbnc.

| Figure, under 50 mV of 2 MHz supply ripple | tt | ss_cold | ss_hot | ff_hot | fs_hot | Limit |
|---|---|---|---|---|---|---|
| Rises at XI amplitude (mV) | 328.7 | 327.5 | 331.9 | 345.1 | 357.3 | at most 400 |
| Falls at XI amplitude (mV) | 257.9 | 252.9 | 257.8 | 272.6 | 282.2 | at least 200 |
| Hysteresis (mV) | 70.8 | 74.6 | 74.1 | 72.5 | 75.1 | at least 50 |
| Input capacitance at 16 MHz (fF) | 48.2 | 50.8 | 48.5 | 46.0 | 47.2 | at most 100 |

The rising figure is the highest amplitude at which amp_ok rises on the two ramps, the falling figure the lowest at which it falls, and the hysteresis the smallest drop from a rise to the fall after it, so a detector that chatters shows no hysteresis. The ramps run from 0.2 to 0.45 V of amplitude at 12.5 mV/us up and 10 mV/us down. The table is run A's. Over 12 mismatch samples at each of tt, ss_cold and ss_hot it rises at 319.4 to 357.3 mV and falls at 242.4 to 286.8 mV (run A). At rest under the same ripple amp_ok stays at the rail. Its supply is 2.26 uA at tt.

## Frequency

The frequency is measured over the last 100 of 300 cycles of steady oscillation, against the crystal's resonance with a 10 pF load, 15.998749 MHz. The trapezoidal rule runs at a 200 ps bound with trtol=1, and its slowing, the time-weighted mean of (w h)^2 / 12 over the steps taken (about 33 ppm), is removed. It lies within -14.97 ppm (ss_hot) and +7.85 ppm (ff_hot) over the corners, and CLK follows the motional current within 0.58 ppm (ss_cold), in run A. Run P stepped at 40 ps without that correction, which reads about 1.3 ppm low, and found the frequency within -16.1 and +6.3 ppm, with CLK within 0.16 ppm. The model's frequency at the end of its records agrees with these within 0.5 ppm at every corner (run B, corrected for its step).

Scaling both load capacitors up by 1% lowers the frequency by 1.11 to 1.18 ppm (run B). The MIM capacitors' own spread moves the frequency by the same factor per percent, and it is already inside the frequency figures, because ss_cold and ss_hot run with cap high and ff_hot with cap low.

## Crystal drive level

The drive level is Im^2 Rm / 2 in steady oscillation. Without amplitude regulation it follows the core current.

| Corner | tt | ss_cold | ss_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Motional current, peak (mA), transistors | 1.658 | 1.441 | 1.669 | 2.004 | 1.837 |
| Drive level (uW), transistors | 82.5 | 62.3 | 83.6 | 120.4 | 101.2 |
| Drive level (uW), model | 85.0 | 64.0 | 87.7 | 126.8 | 107.5 |

The crystal's drive-level rating must cover at least 120 uW. The model reads 1.4 to 3.0% high in motional current (run B against run P).

![Duty cycle and drive level](duty-drive.png)

## Phase noise

The phase-noise floor of CLK far from the carrier is an estimate from .noise at the operating point, because ngspice has no periodic noise analysis and its devices make no noise in a transient. At 1 MHz from the carrier it is -149.7 dBc/Hz at tt and -146.1 to -151.5 dBc/Hz over the corners (run D), set by the slicer's first inverter, whose noise referred to XI is 20.7 nV/sqrt(Hz) at tt. The core, Rb, the source and the reference alone would allow a floor at least 24 dB lower. Where the first inverter slews rather than following its small-signal gain the floor reads up to 14 dB higher. The report of run D gives the method and both readings.

## Behavioural model

model/xo16m.va is a Verilog-A model of the whole IP for OpenVAF, with the ports VDD, VSS, XI, XO and CLK. `make model` compiles it to build/xo16m.osdi for ngspice's osdi loader. It uses only continuous-time operators.

| Part | Law | Parameters, from |
|---|---|---|
| core | Is (F(vp) - F(vp - vd)) (1 + lambda |vd|) / (1 + theta vp), F(v) = ln^2(1 + e^(v / 2Ut)), vp = (vg - VT) / n | current, gm and gds at the operating point (exact), n and theta from a gate sweep |
| core capacitances and Rb | Cgs, Cgd, Cdb, 1/Rb | the core's two-port at 16 MHz |
| source | (I0 + g (vsd - vsd0)) tanh(vsd / knee) / tanh(vsd0 / knee) | current through the output's source, g and C from its admittance at 16 MHz, knee from a sweep of its output |
| load capacitors | one capacitor on each pin | each pin's admittance at 16 MHz |
| slicer input | series r and c from XI | its admittance at 16 MHz |
| slicer transfer | XI high-passed with the coupling's time constant, one pole, gain into the rails, inverted | gain and phase at the second inverter's output at 16 MHz, coupling from the phase at 20 kHz |
| supply | the source's current and a constant for the reference, amplifier and slicer | the blocks' supply currents |

The model bench (benches/model.py) simulates the blocks at the corner through signoff's netlists, fits the parameters, and runs the model and the transistors in the same rneg fixture. At tt the model reads 589.85 ohm against 590.66 ohm, 0.14% apart (run P). The same bench gave 0.12% at ss_hot and 0.16% at ff_hot when run alone. The core's law is within 2.5% rms of the extracted core over its gate swing, and the source's within 2.2%.

The model's long records run about 100 times faster than the transistors. Against the transistor-level record at tt (run E), both from 0.5 uA of motional current for 2 ms:

| Figure | Transistors | Model | Difference |
|---|---|---|---|
| Envelope growth rate (1/s) | 13387 | 13365 | -0.2% |
| Negative resistance from growth (ohm) | 590.1 | 589.3 | -0.1% |
| 90% time (us) | 1217 | 1225 | +0.7% |
| CLK valid (us) | 319 | 230 | -89 us |
| Final motional current, fitted (mA) | 1.655 | 1.683 | +1.7% |
| Record ends short of its final amplitude by (%) | 1.08 | 1.18 | |
| Frequency error, step bias removed (ppm) | -1.7 | -2.8 | -1.1 ppm |

Near its final amplitude the envelope relaxes with a time constant of 354 us (transistors) and 362 us (model), so both 2 ms records end about 1.1% short of their fitted final amplitudes. The transistors' fitted value is 0.1% below the 1.658 mA of the steady bench, which starts at the final amplitude. The model's CLK is valid from its first full-swing edge, because its slicer has neither offset nor supply sensitivity. The transistors' CLK has full-swing edges from 113 us and duty cycles within 45 to 55% from 225 us, but at small amplitude it runs about 70 ppm fast, and its 16-cycle mean periods stay within 100 ppm of the final period only from 319 us (run E).

## Layout

xo_ref, xo_isrc and xo_core are drawn by one gdstk script each and pass DRC (KLayout and Magic) and LVS in their own configurations (run P). xo_cload and xo_slicer are schematics.

| Block | Size | Area, as LVS measures it | Matching |
|---|---|---|---|
| xo_ref | 33.2 by 60.6 um | 2009.1 um2 | M1 and M2 in common centroid between dummies, PMOS mirror and cascodes interdigitated, resistors from unit strips with dummies |
| xo_isrc | 61.4 by 79.8 um | 4900.9 um2 | copy and cascode rows between dummies, amplifier pairs and mirrors in common centroid, bias lines between VDD lines |
| xo_core | 24.7 by 19.8 um | 489.8 um2 | 25 fingers between dummies in a guard ring, Rb from unit strips with dummies |

![xo_ref](xo_ref.png) ![xo_isrc](xo_isrc.png) ![xo_core](xo_core.png)

## Runs

| Run | What | Command | Commit |
|---|---|---|---|
| A | sign-off of every configuration on a clean clone, this revision | `.ci/run` | 485bddc |
| P | sign-off of every configuration on a clean clone, the release before EN, the detector and the logic | `.ci/run` | e5df1a4 |
| B | the model's long records at every corner, with the logic through d_cosim | `make records` | c5d399b |
| C | rneg against temperature at each process corner | `make sweeps` | 85563ad |
| D | phase-noise floor | `make phase-noise` | 708e73b |
| E | transistor-level record at tt, the release before EN | `make xrecord` | 50a5806 |

Run A ended SIGNOFF PASS on every configuration, with all 8 fault entries of xo16m caught, in 110 minutes of wall time. The plots are made by `make plots CI=ROOT` (tools/plots.py) from runs P, B, C and E.
