# xo16m

xo16m is a 16 MHz Pierce crystal oscillator that gives a SKY130 power-management chip its reference clock. A single nfet_01v8 drives the crystal between XI and XO, with its gate self-biased from its drain through a res_high_po resistor. Its 250 uA comes from a constant-gm beta-multiplier reference through a regulated wide-swing cascode PMOS current source, so the core's gm, and with it the negative resistance at the pins, tracks 1/R of a res_high_po resistor rather than the transistor corner. A folded-cascode amplifier holds the source's copy at the reference's own drain voltage by driving the cascode's gate, so the source keeps its output resistance with about 2V* of headroom. An AC-coupled slicer, biased from a replica of its own first inverter, turns the pin voltage into a rail-to-rail clock whose duty cycle does not depend on the core's DC level. An amplitude detector on XI tells a small logic block when the crystal has built up, and the logic passes the slicer's clock to CLK through a latch-based clock gate after 1024 cycles, and raises READY. EN powers the whole IP down. The IP runs from 1.62 to 1.98 V and from -40 to 125 C on 1.8 V devices, and nothing is trimmed. The reference, the source and the core are drawn and signed off extracted; the load capacitors, the slicer, the detector and the power-down switches are schematics, and the logic is the kit's standard cells from the stock OpenROAD flow.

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

## Ports

| Port | Type | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and return |
| XI | analog | crystal pin, core gate, slicer and detector input |
| XO | analog | crystal pin, core drain, current-source output |
| EN | input | high runs the IP, low powers it down; it may rise with VDD or be tied to it |
| CLK | output | clock at the crystal frequency, VDD swing, valid while READY is high, starting and stopping on whole cycles, with at most one whole pulse after READY falls and one at power-up; for one sky130_fd_sc_hd__clkbuf_4 and 50 fF |
| READY | output | high once the crystal's amplitude has passed the detector's threshold and 1024 cycles have run since; low within 20 us of EN falling or of the amplitude falling below the detector's lower threshold |

READY rises on the 1026th rising edge of the slicer's clock after EN and amp_ok are both high: two synchroniser stages and 1024 counted cycles, 64 us. CLK's gate opens on the next falling edge, so CLK's first pulse is whole. From the crystal's thermal-noise level the model's records (`make records` on c5d399b, doc/records.md) give READY at 1290 us at tt and 1752 us at the latest corner, ss_cold, each time after the slicer's clock is valid; this replaces the blind 2.0 ms of the earlier release. A crystal that stops takes amp_ok, and so READY, low within a few us, and CLK ends low after at most one more pulse. The enable flop of the clock gate has no reset, so that it changes only on the clock's falling edge; if it powers up set while EN is low, the slicer rings through its park until its first falling edge clears it, within 50 ns, and CLK can give one pulse then, before READY has ever risen. The chip's logic must take CLK as valid only while READY is high.

## Power-down

EN low holds the reference's lines at their off rails (vbp, vbpc and the source's cascode gate at VDD, vbn and vbnc at VSS) through switches in xo_enable, and takes the supply from the reference's start-up follower, which xo_enable feeds from a buffer of EN. The detector's branches have switches of their own on EN. The logic clears READY at once and lets the slicer run until the clock gate has closed on the next falling edge of its clock, then turns the slicer off with its output low, so that no CLK pulse is cut short. CLK can therefore give one pulse after READY has fallen. With EN low the IP draws 0.0024 uA at tt and at most 1.56 uA over the corners (ff_hot), after powering up with EN low, and after EN rises the core current enters 10% of its final value within 7.65 us (ss_cold), all in the CI run of 84a12e9 below.

## Blocks

| Block | Contents | Supply current at tt |
|---|---|---|
| xo_ref | beta multiplier with K = 8 (M1 of 2 core units, M2 of 18 carrying 1.14 times M1's current over RS of res_high_po), low-voltage cascodes biased by an I R drop in each main branch, a level-shifted diode connection on the PMOS mirror, and a two-finger lvt follower start-up that acts on both loops, whose drain takes the port start. Its lines vbp, vbpc, vbn and vbnc and its mirror drain vmirror are ports, and so is gate2, the gate of M2, which the level above ties to vbn | 42.8 uA |
| xo_isrc | copy of 25 units of the reference's 40/1 pfet_01v8_lvt mirror unit, and a cascode of 25 fingers of 32/1. A folded-cascode amplifier of about 10 uA holds the copy's drain at vmirror by driving the cascode's gate. The amplifier's output and the cascode's gate are ports that the level above ties. The copy's gate takes vbp through 100 kohm of res_high_po over an n-well at VDD, with a 1 pF MIM to VDD | 250.5 uA out, 9.9 uA in the amplifier |
| xo_core | nfet_01v8 of 25 core units of 6.5/0.5 um, and Rb of 160 kohm at tt, drawn as 10 strips | carries the source's current |
| xo_cload | two 18 pF cap_mim_m3_1, top plate on the pin | none |
| xo_slicer | 1 pF MIM coupling, replica-biased first inverter through 1 Mohm, second inverter and buffer. Matched lvt headers on the replica and the first inverter cut them off while its input on is low, an NMOS then holds its output low, and a weak pull of about 0.5 uA parks the first inverter's input while on is high and run low, so that a resting crystal still gives the falling edge that closes the clock gate | 20.1 uA quiescent, 13.8 uA at 0.2 V of input |
| xo_enable | EN's inverter, switches that hold vbp, vbpc and the source's cascode gate at VDD and vbn and vbnc at VSS while EN is low, and the buffer of EN that feeds the start-up follower's drain | leakage |
| xo_detect | AC-coupled lvt follower that holds XI's peaks on 1 pF against a replica at rest, a ladder of res_high_po that sets the rising and falling thresholds with a hysteresis switch, a PMOS-input comparator, blanking for 2 to 3 us after EN rises, and a rail-to-rail output amp_ok. It takes its bias from the reference's vbn and vbnc | 2.26 uA |
| xo_ready | rtl/xo_ready.sv through the kit's stock OpenROAD flow (flow/), 37 cells: a two-flop synchroniser of the reset's release, a 10-bit counter clocked through its own sky130_fd_sc_hd__dlclkp while it counts, the READY flop, the clock gate's enable flop on the clock's falling edge, and the CLK gate. cells/xo_ready.spice is its final netlist as the kit's cells, written by tools/ready_netlist.py | 2.2 to 3.2 uA with READY high |

The currents come from an operating point at tt with each block on a supply of its own (plain ngspice, xo_ref, xo_isrc and xo_core extracted, on commit 2b3ecd7, the extracted netlist of its CI run), and the slicer's 13.8 uA from its own bench at tt in the same CI run (schematic, the mean supply current under 0.2 V of 16 MHz sine). The detector's 2.26 uA is its own supply at rest under ripple in the detect bench at tt (`signoff sim signoff/xo16m.toml detect --corner tt` on 6ee946c, schematic), and the logic's is the supply of its running cells with READY high in the clockgate bench at ss_cold and ff_hot (on 6eb046b, the kit's cells as schematics), CLK's 50 fF and the clkbuf_4's input included. Each block is one hand-written SPICE subcircuit in cells/, and the top level cells/xo16m.spice only wires them. The core unit (nfet_01v8 6.5/0.5) is the common cell of M1, M2 and the core, so the core's gm is 12.5 times M1's at every corner. `make sizes` sweeps the kit's devices into gm/ID and inverter delay tables (build/tables) and prints each computed size with its reason, and `make test` checks those sizes against the cells.

## Behavioural model

model/xo16m.va is a Verilog-A model of the IP's analog part for OpenVAF, and `make model` compiles it to build/xo16m.osdi. Its ports are VDD, VSS, XI, XO, EN, the slicer's power input, the slicer's clock and amp_ok; the logic runs beside it in ngspice through d_cosim, built from rtl/xo_ready.sv by Verilator. The core is an EKV transconductor with output conductance and mobility reduction, which enters triode near ground and conducts backwards below it, with its gate, drain and gate-to-drain capacitances and Rb. The source saturates with a tanh knee as XO nears VDD, and it and the quiescent current follow EN through a bias state of 2 us. The load capacitors, the slicer's input admittance and a continuous clock that follows XI through the slicer's coupling and gain complete it, and the clock rests low while the slicer is off. The detector is a peak envelope of XI about its mean (10 ns to charge, 4 us to leak) against rising and falling thresholds with hysteresis. The model bench takes every parameter from simulations of the blocks at the corner (tools/xomodel.py fits them) and compares the model's rneg with the transistors' in the same fixture. For the records and the logic's bench around the model, the detector's thresholds come from the detector's own bench at the corner too. The datasheet gives the laws and parameters.

## Layout

xo_ref, xo_isrc and xo_core are drawn by one gdstk script each (layout/xo_ref.py, layout/xo_isrc.py, layout/xo_core.py) on a small set of helpers for the kit's layers and devices (layout/sky130.py), and `make layout` writes their GDS to build/gds. `make png` renders the pictures below from it with KLayout. Each block's placement, matching, rules and traps are described in its layout note.

| Block | Area, as LVS measures it | Matching | Note |
|---|---|---|---|
| xo_ref | 2009.1 um2 | M1 and M2 in one row in common centroid between dummies, the PMOS mirror and its cascodes interdigitated ABBA, every resistor from unit strips of one width with dummy strips | doc/xo_ref-layout.md |
| xo_isrc | 4900.9 um2 | copy and cascode in rows between dummies, the amplifier's pairs and mirrors in common centroid, vbp, vbpc and the copy's gate between VDD lines, the filter resistor from unit strips over the n-well | doc/xo_isrc-layout.md |
| xo_core | 489.8 um2 | the 25 fingers between dummies in a guard ring, Rb from 10 unit strips with dummy strips | doc/xo_core-layout.md |

![xo_ref](doc/xo_ref.png) ![xo_isrc](doc/xo_isrc.png) ![xo_core](doc/xo_core.png)

In signoff/xo16m.toml each drawn block has its layout, so every row there simulates it as Magic extracts it, with capacitance only. A configuration of kind analog for each drawn block runs its DRC (KLayout and Magic), LVS and extraction, and holds one binding row on that block extracted at the four corners: neg_resistance for xo_core (signoff/xo_core.toml), startup for xo_ref (signoff/xo_ref.toml) and supply_regulation for xo_isrc (signoff/xo_isrc.toml). Those decks include the schematics of the blocks that their configuration does not list, and signoff drops the copies where it supplies a block itself. The drawn xo_ref and xo_isrc are the loop-open forms of their blocks, so refloop and isrcloop open their loops on the extracted layouts.

## Results

The figures of this revision come from the clean-clone CI run of commit 485bddc (`.ci/run` with an empty HOME on this machine), with xo_ref, xo_isrc and xo_core extracted and xo_cload, xo_slicer, xo_enable, xo_detect and the logic's standard cells as schematics. The table below is the one its `signoff run signoff/xo16m.toml` wrote (build/signoff/xo16m/spec/table.md). All 48 items of the spec check were met, in 3995 s of that check's wall time. The fault check caught all 8 entries in 481 s, and the configuration ended SIGNOFF PASS. xo_ref's, xo_isrc's and xo_core's configurations ended SIGNOFF PASS. The whole run took 76 minutes (4558 s) of wall time and 536 minutes of CPU.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Negative resistance at the crystal pins at 16 MHz | at least 300 | 449.06 | ohm | ss_hot | 449.06 | 725.32 | met on the schematic |
| Negative resistance under device mismatch | at least 300 | 423.66 | ohm | ss_hot sample 11 | 423.66 | 607.8 | met on the schematic |
| Quiescent core current change from 1.62 to 1.98 V | at most 1.5 | 0.79029 | % | ss_cold | 0.52854 | 0.79029 | met on the schematic |
| Core current error from 20 us after the start of a 10 us supply ramp | at most 10 | 0.037129 | % | ss_cold | 0.0051349 | 0.037129 | met on the schematic |
| Clock duty cycle, steady oscillation | at least 45, at most 55 | 48.049 | % | ss_cold | 48.049 | 49.642 | met on the schematic |
| Clock duty cycle under device mismatch | at least 45, at most 55 | 49.141 | % | tt sample 5 | 49.141 | 49.651 | met on the schematic |
| Supply current, steady oscillation | at most 400 | 317.48 | uA | tt | 317.48 | 317.48 | met on the schematic |
| Clock frequency against the crystal's resonance with a 10 pF load | at least -30, at most 30 | -14.968 | ppm | ss_hot | -14.968 | 7.8503 | met on the schematic |
| Negative resistance from the growth of the oscillation, whole circuit | at least 300 | 591 | ohm | tt | 591 | 591 | met on the schematic |
| Peak gain of the reference's positive-feedback loop | at most 0.8 | 0.45329 |  | ff_hot | 0.41078 | 0.45329 | met |
| Reference current error 20 us after the end of a 1 ms supply ramp | at most 10 | 0.002894 | % | ss_cold | 9.3239e-07 | 0.002894 | met |
| Phase margin of the current source's regulation loop | at least 60 | 88.14 | deg | ff_hot | 88.14 | 88.626 | met on the schematic |
| Model negative resistance against the transistors | at most 15 | 0.19632 | % | tt | 0.19632 | 0.19632 | met on the schematic |
| Current-source output resistance with 300 mV across it | at least 1 | 27.481 | MOhm | ss_cold | 27.481 | 27.481 | met (stretch) |
| Core current ripple under 50 mV of 2 MHz supply ripple | at most 1 | 0.67229 | % | tt | 0.67229 | 0.67229 | met on the schematic (stretch) |
| Failed checks of READY's count, power-down, restart and CLK's shortest pulse, logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 48.88 | % | fs_hot | 48.88 | 49.604 | met on the schematic |
| Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 48.999 | % | ss_cold | 48.999 | 49.832 | met on the schematic |
| Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 49.059 | % | ss_cold | 49.059 | 49.936 | met on the schematic |
| Crystal and loads alone, ringing frequency against the analytic load resonance, magnitude, freq's integration options, step bias removed as freq removes it | at most 2 | 0.00037076 | ppm | ff_hot | 0.00026601 | 0.00037076 | met on the schematic |
| Crystal and loads alone, decay read as Rm against 60 ohm, magnitude, freq's integration options | at most 1 | 0.0062758 | ohm | ss_cold | 0.0054202 | 0.0062758 | met on the schematic |
| Crystal and loads alone, ringing frequency against the analytic load resonance, magnitude, growth's integration options | at most 2 | 1.7054 | ppm | ff_hot | 1.7052 | 1.7054 | met on the schematic |
| Crystal and loads alone, decay read as Rm against 60 ohm, magnitude, growth's integration options | at most 1 | 0.00032481 | ohm | tt | 6.8851e-05 | 0.00032481 | met on the schematic |
| The IP's own capacitance on XI, load capacitor excluded | at most 0.8 | 0.6117 | pF | ss_cold | 0.59485 | 0.6117 | met on the schematic |
| The IP's own capacitance on XO, load capacitor excluded | at most 0.5 | 0.46074 | pF | ss_hot | 0.41584 | 0.46074 | met on the schematic |
| Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 60.603 | mV | ss_cold | 60.603 | 98.446 | met on the schematic |
| DC gain of the current source's regulation amplifier | at least 40 | 50.267 | dB | fs_hot | 50.267 | 56.415 | met on the schematic |
| Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 2.9012e-09 | % | ff_hot | 1.2787e-09 | 2.9012e-09 | met on the schematic |
| Reference current error of an operating point started from each degenerate state | at most 10 | 0.053898 | % | ss_cold | 0.0068343 | 0.053898 | met |
| The model's own negative resistance at 16 MHz | at least 300 | 589.85 | ohm | tt | 589.85 | 589.85 | met on the schematic |
| Supply current with EN low, typical corner | at most 0.1 | 0.0023781 | uA | tt | 0.0023781 | 0.0023781 | met on the schematic |
| Supply current with EN low | at most 5 | 1.5564 | uA | ff_hot | 0.00074558 | 1.5564 | met on the schematic |
| Core current error from 10 us after EN rises, from the settled power-down state | at most 10 | 0.02261 | % | ss_cold | 0.00095575 | 0.02261 | met on the schematic |
| Core current error from 10 us after EN rises at the end of a 10 us supply ramp | at most 10 | 2.3094 | % | tt | 0.0071746 | 2.3094 | met on the schematic |
| Shortest CLK pulse, high or low, with EN falling across a rising edge of clk_raw in 50 ps steps | at least 40 | 49.303 | % | ss_cold | 49.303 | 49.734 | met on the schematic |
| Routed xo_ready: DRC, antenna, slew and capacitance violations and negative-slack checks at the slow and the fast Liberty with a 5% derate | at most 0 | 0 |  | tt | 0 | 0 | met |
| Icarus reset test of xo_ready's netlist from unknown state: unknown outputs, ready's edge and whole CLK pulses | at most 0 | 0 |  | tt | 0 | 0 | met |
| Detector alone, XI amplitude at which amp_ok rises, under 50 mV of 2 MHz supply ripple | at most 400 | 357.25 | mV | fs_hot | 327.45 | 357.25 | met on the schematic |
| Detector alone, XI amplitude at which amp_ok falls, under 50 mV of 2 MHz supply ripple | at least 200 | 252.87 | mV | ss_cold | 252.87 | 282.16 | met on the schematic |
| Detector alone, rising less falling threshold | at least 50 | 70.783 | mV | tt | 70.783 | 75.092 | met on the schematic |
| Detector alone, highest amp_ok with XI at rest under 50 mV of 2 MHz supply ripple | at most 90 | 0.3568 | mV | ff_hot | 0.0027089 | 0.3568 | met on the schematic |
| Detector alone, rising threshold under device mismatch | at most 400 | 357.26 | mV | ss_hot sample 10 | 319.35 | 357.26 | met on the schematic |
| Detector alone, falling threshold under device mismatch | at least 200 | 242.44 | mV | ss_cold sample 5 | 242.44 | 286.77 | met on the schematic |
| Detector alone, supply current with XI at rest | at most 5 | 2.2593 | uA | tt | 2.2593 | 2.2593 | met on the schematic |
| Detector alone, capacitance it adds to XI at 16 MHz | at most 0.1 | 0.050845 | pF | ss_cold | 0.046025 | 0.050845 | met on the schematic |
| Slicer alone, duty cycle at 0.2 V of 16 MHz sine under 50 mV of 2 MHz supply ripple | at least 45, at most 55 | 48.801 | % | fs_hot | 48.801 | 49.512 | met on the schematic |
| Shortest CLK pulse, high or low, with EN falling at 8 phases of one period at 0.2 V of XI, slicer and logic at transistor level | at least 40 | 45.043 | % | ff_hot | 45.043 | 47.278 | met on the schematic |
| Time for the slicer to turn off from a set enable flop, EN low, XI at rest | at most 5 | 0.034896 | us | tt | 0.015156 | 0.034896 | met on the schematic |
| Slicer's supply current once off, 1 us after EN falls under 0.2 V of XI and from a set enable flop with XI at rest, typical corner | at most 0.1 | 0.0032015 | uA | tt | 0.0032015 | 0.0032015 | met on the schematic |
| Slicer's supply current once off, 1 us after EN falls under 0.2 V of XI and from a set enable flop with XI at rest | at most 1 | 0.88318 | uA | ff_hot | 0.0023963 | 0.88318 | met on the schematic |

In the same run freq read -14.97 ppm (ss_hot) to +7.85 ppm (ff_hot), with CLK within 0.58 ppm of the motional current (ss_cold), and the logic around the model counted 1024 cycles at each of 7 releases, with no pulse shorter than 49.46% of a period and no failed check. The supply current at the other corners was 230.5 uA (ss_cold), 332.7 uA (ss_hot), 386.8 uA (fs_hot) and 467.2 uA (ff_hot), and the crystal's drive level 61.9 to 120.0 uW (ss_cold to ff_hot), 81.7 uW at tt. Before this revision freq stepped at 40 ps without removing the step bias, which reads about 1.3 ppm low, and the run of cec933d read -16.45 to +6.44 ppm. The core current entered 10% of its final value 16.17 us after the supply ramp started at ss_cold and 10.66 us at tt, and 7.65 us after EN rose from power-down at ss_cold.

### The release before EN, the detector and the logic

The table below is the one that the clean-clone CI run of commit e5df1a4 wrote (`signoff run signoff/xo16m.toml` in .ci/run, build/signoff/xo16m/spec/table.md), with one column added here: the netlist that each row's bench simulated. In that run xo_ref, xo_isrc and xo_core are simulated as Magic extracts them from their layouts, with capacitance only, and xo_cload and xo_slicer as schematics with estimated wire loads. signoff's status reads 'met on the schematic' while any block that a bench holds is a schematic, and 'met' where every block it holds is extracted. The run ended with SIGNOFF PASS, and the four fault entries were caught. Both stretch rows are met and gate nothing.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Negative resistance at the crystal pins at 16 MHz | at least 300 | 449.09 | ohm | ss_hot | 449.09 | 725.4 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Negative resistance under device mismatch | at least 300 | 427.67 | ohm | ss_hot sample 12 | 427.67 | 611.7 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Quiescent core current change from 1.62 to 1.98 V | at most 1.5 | 0.78759 | % | ss_cold | 0.52433 | 0.78759 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Core current error from 20 us after the start of a 10 us supply ramp | at most 10 | 0.1683 | % | ss_cold | 0.0019782 | 0.1683 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload schematic |
| Clock duty cycle, steady oscillation | at least 45, at most 55 | 49.076 | % | ss_cold | 49.076 | 49.937 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Clock duty cycle under device mismatch | at least 45, at most 55 | 49.478 | % | tt sample 8 | 49.478 | 50.102 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Supply current, steady oscillation | at most 400 | 314.11 | uA | tt | 314.11 | 314.11 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Clock frequency against the crystal's resonance with a 10 pF load | at least -30, at most 30 | -16.103 | ppm | ss_hot | -16.103 | 6.2991 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Negative resistance from the growth of the oscillation, whole circuit | at least 300 | 590.65 | ohm | tt | 590.65 | 590.65 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Peak gain of the reference's positive-feedback loop | at most 0.8 | 0.45304 |  | ff_hot | 0.41038 | 0.45304 | met | xo_ref, xo_isrc, xo_core extracted |
| Reference current error 20 us after the end of a 1 ms supply ramp | at most 10 | 0.0030136 | % | ss_cold | 1.0754e-06 | 0.0030136 | met | xo_ref, xo_isrc, xo_core extracted |
| Phase margin of the current source's regulation loop | at least 60 | 88.153 | deg | ff_hot | 88.153 | 88.626 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Model negative resistance against the transistors | at most 15 | 0.13676 | % | tt | 0.13676 | 0.13676 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic; and the model |
| Current-source output resistance with 300 mV across it | at least 1 | 27.481 | MOhm | ss_cold | 27.481 | 27.481 | met (stretch) | xo_ref, xo_isrc extracted |
| Core current ripple under 50 mV of 2 MHz supply ripple | at most 1 | 0.64335 | % | tt | 0.64335 | 0.64335 | met on the schematic (stretch) | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Slicer alone, duty cycle at 0.2 V of 16 MHz sine | at least 48, at most 52 | 49.264 | % | fs_hot | 49.264 | 49.932 | met on the schematic | schematic only: xo_slicer, xo_cload |
| Slicer alone, duty cycle at 0.5 V of 16 MHz sine | at least 48, at most 52 | 49.385 | % | ss_cold | 49.385 | 50.133 | met on the schematic | schematic only: xo_slicer, xo_cload |
| Slicer alone, duty cycle at 1.0 V of 16 MHz sine | at least 48, at most 52 | 49.425 | % | ss_cold | 49.425 | 50.224 | met on the schematic | schematic only: xo_slicer, xo_cload |
| Crystal and loads alone, ringing frequency against the analytic load resonance, magnitude, freq's integration options | at most 2 | 1.3475 | ppm | ff_hot | 1.3474 | 1.3475 | met on the schematic | schematic only: xo_cload |
| Crystal and loads alone, decay read as Rm against 60 ohm, magnitude, freq's integration options | at most 1 | 0.00012498 | ohm | ff_hot | 7.9128e-07 | 0.00012498 | met on the schematic | schematic only: xo_cload |
| Crystal and loads alone, ringing frequency against the analytic load resonance, magnitude, growth's integration options | at most 2 | 1.7054 | ppm | ff_hot | 1.7052 | 1.7054 | met on the schematic | schematic only: xo_cload |
| Crystal and loads alone, decay read as Rm against 60 ohm, magnitude, growth's integration options | at most 1 | 0.00032481 | ohm | tt | 6.8851e-05 | 0.00032481 | met on the schematic | schematic only: xo_cload |
| The IP's own capacitance on XI, load capacitor excluded | at most 0.8 | 0.60144 | pF | tt | 0.57801 | 0.60144 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_slicer schematic |
| The IP's own capacitance on XO, load capacitor excluded | at most 0.5 | 0.46076 | pF | ss_hot | 0.41602 | 0.46076 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_slicer schematic |
| Least VDS - max(VDS,sat, 4 kT/q) over every device of xo_ref and xo_isrc | at least 50 | 60.631 | mV | ss_cold | 60.631 | 98.418 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| DC gain of the current source's regulation amplifier | at least 40 | 50.267 | dB | fs_hot | 50.267 | 56.415 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload, xo_slicer schematic |
| Core current error 30 us after the cascode's gate is released from each rail | at most 10 | 4.5809e-09 | % | fs_hot | 9.7501e-10 | 4.5809e-09 | met on the schematic | xo_ref, xo_isrc, xo_core extracted; xo_cload schematic |
| Reference current error of an operating point started from each degenerate state | at most 10 | 0.038413 | % | ss_cold | 0.0058011 | 0.038413 | met | xo_ref, xo_isrc, xo_core extracted |
| The model's own negative resistance at 16 MHz | at least 300 | 589.85 | ohm | tt | 589.85 | 589.85 | met on the schematic | the model, its parameters from xo_ref, xo_isrc, xo_core extracted and xo_cload, xo_slicer schematic |

The supply current is the mean over the last 100 cycles of steady oscillation and includes the clkbuf_4 that loads CLK. The specification bounds it at the typical corner only, where it is 314.1 uA. Its maximum over the corners in the same run is 462.7 uA, at ff_hot, above the typical limit of 400 uA, because the constant-gm source holds the core's gm at a fixed multiple of 1/R of res_high_po, whose resistance is low at ff_hot, while the carriers' mobility falls at 125 C, so the core draws 363 uA there. Rows below the model's agreement row are the two stretch rows, the design review's rows of the project's own and the model's own negative resistance.

Crystal drive level, from the same run's steady command at each corner (mean of the last 100 cycles; drive level Im^2 Rm / 2 with Rm = 60 ohm):

| Corner | Motional current, peak | Drive level | Supply current | Core current (headroom's operating point) |
|---|---|---|---|---|
| tt | 1.658 mA | 82.5 uW | 314.1 uA | 250.5 uA |
| ss_cold | 1.441 mA | 62.3 uW | 227.9 uA | 185.0 uA |
| ss_hot | 1.669 mA | 83.6 uW | 329.7 uA | 266.1 uA |
| ff_hot | 2.004 mA | 120.4 uW | 462.7 uA | 363.1 uA |
| fs_hot | 1.837 mA | 101.2 uW | 384.6 uA | 307.8 uA |

This release has no amplitude regulation: the oscillation grows until the core's current limit holds it, and XO dips below ground for part of each cycle while the core conducts backwards. The drive level therefore follows the core current over the corners, from 62 to 120 uW. It is a figure, not a row of the specification; the crystal's drive-level rating must cover at least the 120 uW of ff_hot.

Other figures of the same run: the core current enters 10% of its final value 16.47 us after the supply ramp starts at ss_cold (10.71 us at tt, 10.70 us at ss_hot, 6.25 us at ff_hot, 7.48 us at fs_hot), against the 20 us at which the startup row reads it; CLK follows the motional current within 0.16 ppm at every corner; the envelope drifts by at most 0.0053% over the measured 100 cycles (freq at ff_hot) against the 0.0094% limit; every device of xo_isrc keeps at least 84.1 mV of headroom (fs_hot), and the least margin of all, 60.6 mV, is xo_ref's NMOS at ss_cold.

## Getting started

The project needs ngspice 45, OpenVAF, KLayout, Magic and Netgen, the sky130A PDK under $PDK_ROOT, Python 3 and `signoff`, the sign-off command installed on these machines. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints. Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make run` | installs the Python packages, then runs the oscillator at tt and prints its figures (rneg, growth and steady, without mismatch samples) |
| `make test` | installs the Python packages, builds the gm/ID tables, the GDS of the drawn blocks, the Verilog-A model and the logic through the stock OpenROAD flow (about a minute), and runs the project's tests, as CI does |

CI (.ci/run) builds the layout, the model and the logic's flow, starts `signoff run` whole on every configuration in signoff/ in the background, runs `make run` and then `make test` on its clean checkout beside them, prints every configuration's log and signoff/pending, and fails on SIGNOFF FAIL or ERROR. The sign-off runs start first because xo16m's long transients set CI's length, while `make run` keeps few cores busy and writes to a folder of its own. `make ready-cells` reruns the flow and writes cells/xo_ready.spice, and a test checks that the committed netlist is the flow's. One bench at one corner runs with `make sim BENCH=rneg CORNER=ss_hot`.

Several make targets run outside CI and write their reports into doc/. `make crossings` runs the short benches of every block (rneg, headroom, refnodeset, isrcloop, isrcnodeset and slicer) at the crossings of the specification's ranges (signoff/crossings/xo16m.toml), and `make mismatch-bound` reruns rneg's mismatch samples with the PMOS mismatch coefficient of the kit's model cards. `make records` runs the behavioural model's long records at every corner (doc/records.md), `make xrecord` the transistor-level record at tt (doc/xrecord.md), `make phase-noise` the estimate of CLK's phase-noise floor (doc/phase-noise.md), and `make sweeps` rneg against temperature at each process corner. `make plots CI=ROOT` draws the datasheet's plots from these runs and from the CI run left in ROOT. Their configurations are in signoff/records/, which CI does not run. The datasheet is doc/datasheet.md.

## Verification

Benches are plain ngspice decks in benches/, except steady, freq, headroom and model, which are commands. They feed VDD through 1 ohm, put 1.5 pF of board strays on each pin, and load CLK with one sky130_fd_sc_hd__clkbuf_4 and 50 fF (benches/lib/board.spice). The crystal is a bench model of 60 ohm, 19.8 mH and 5 fF with 3 pF of shunt capacitance (benches/lib/crystal.spice). Its motional branch can be preset with a charge on its capacitor or a current in its inductor, each applied by a source that steps at t = 0. Waveform figures are computed from the decks' data by post scripts with tools/xomeasure.py, whose tests give them known answers.

| Bench | Stimulus | Figure |
|---|---|---|
| rneg | .ac at 16 MHz, motional branch removed, C0 and loads in place | -Re(Z) between the pins |
| growth | motional capacitor preset small, 300 cycles, trapezoidal rule at 45 ps | 2 Lm ln(A2/A1) / (t2 - t1) + Rm |
| steady | runs of 150 cycles from a motional current preset at its peak, the pins and the detector's peak held at the typical corner's means and then at the last run's, until a run's envelope is within 1% of equilibrium; its last 100 cycles measured | duty cycle, supply current, motional current, drive level, envelope drift |
| freq | as steady, with runs of 300 cycles and trtol=1 | error against 15.998749 MHz with the trapezoidal rule's slowing over the run's steps removed, CLK against the motional current |
| linereg | supply ramped to 1.62 V, then stepped to 1.98 V | core current change |
| startup | 0 to VDD in 10 us from all nodes at 0 | core current error from 20 us against a running copy in the same deck, and the time it enters 10% |
| refstart | 0 to VDD in 1 ms | reference current error 20 us after the ramp, against a running copy |
| refloop | reference loop opened at gate2, .ac | peak loop gain |
| rout | XO held 300 mV below VDD, .dc | output resistance of xo_isrc |
| ripple | 50 mV of 2 MHz on VDD, Gear integration | core current ripple |
| slicer | the slicer alone at 0.2, 0.5 and 1.0 V of 16 MHz sine | duty cycle |
| xtalring | the crystal and loads alone, ringing at freq's and growth's options | frequency and decay errors against the analytic values, freq's with the step bias removed |
| pincap | the IP without xo_cload at its operating point, .ac | each pin's own capacitance |
| headroom | operating point, every transistor of xo_ref and xo_isrc read from the netlist simulated | least VDS - max(VDS,sat, 4 kT/q) |
| refnodeset | each degenerate state of the reference held through the operating point, then released for 30 us | worst reference current error |
| isrcloop | the source's regulation loop opened between the amplifier and the cascode's gate, .ac | phase margin, unity-gain frequency, loop and amplifier gain |
| isrcnodeset | the cascode's gate held at VDD and at 0 through the operating point, then released for 30 us | worst core current error |
| model | command: each block alone at the pins' operating voltages gives the model's parameters, then the Verilog-A model and the transistors run rneg's fixture | the model's rneg and its error against the transistors' |
| offcurrent | EN low through 1 kohm, the whole IP and the whole logic, 40 us of transient | supply current once settled |
| restart | EN rising through 1 kohm with a 1 ns edge, once from the settled power-down state and once at the end of a 10 us supply ramp, the whole logic | core current error 10 us after EN rises, against a running copy |
| detect | the detector alone on the reference, XI's 16 MHz amplitude ramped up from rest to 0.5 V and down to 0.1 V under 50 mV of 2 MHz supply ripple, .ac for its input | XI's amplitude where amp_ok crosses VDD/2 rising and falling, amp_ok at rest, supply current, input capacitance |
| slicer_ripple | the slicer alone at 0.2 V of 16 MHz sine under 50 mV of 2 MHz supply ripple | duty cycle over whole ripple periods |
| clockgate | xo_ready_run's cells with READY high, clk_raw from a copy of the slicer's buffer, EN falling in 41 steps of 50 ps across 2 ns around a rising edge | shortest CLK pulse, runts |
| ready_model | command: the model fitted at tt and the logic through d_cosim; READY's count after each of seven releases, EN falling and rising at spread phases of the clock, a crystal whose pins are shorted at once | failed checks, cycles counted, READY's and CLK's delays, shortest pulse |
| reset | command: Icarus on the flow's netlist with the kit's cell models, started with the clock high and every flop and latch unknown | unknown outputs, READY's edge, whole CLK pulses |
| flow | command: the flow's reports | routing and antenna violations, worst slacks at the slow and fast corners with a 5% derate |

Every bench that holds the whole IP ties EN to VDD unless it drives EN, and holds the logic from benches/lib. The benches that start the IP (startup, restart, offcurrent) hold the whole logic. steady, freq, growth and the short benches hold xo_ready_run, the cells that switch while READY is high (the synchroniser, the READY and enable flops, both clock gates and the gates that make the reset and the slicer's switches), because the counter is idle once READY is high and its clock gate shut; steady and freq print this. steady and freq preset READY's state on the flops' storage nodes, and the detector's peak on its hold node as the pins are, at the typical corner's means in the first run and at the means of the run before in later ones, because the motional current steps in at t = 0 and a detector at rest would clear READY. They give no figure unless READY stayed above VDD/2 and CLK rose once in every motional cycle of the measured window.

A steady run counts only when its envelope grows or decays at under 15 1/s, which is 1% of amplitude at the slowest relaxation that a current-limited core allows (Rm / 2 Lm, 1500 1/s), and its pins stayed within 10 mV of the levels they were held at. The drift limit is set the same way, 0.0094% over the 100 measured cycles, and no figure is given when the relaxation rate measured between the settled search runs is slower. freq gives no figure unless CLK's frequency over the measured cycles agrees with the motional current's within 1 ppm.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ss_hot (ss, 1.62 V, 125 C, res and cap high) and ff_hot (ff, 1.98 V, 125 C, res and cap low), and signoff/xo16m.toml adds fs_hot (fs, 1.62 V, 125 C), a crossing that once failed, so every row holds there too. Mismatch runs use the kit's statistical sections with fixed seeds: 12 samples of rneg at tt, ss_cold and ss_hot, and 8 samples of steady at tt.

The planted fault tests/faults/startup_gate.patch ties the start-up follower's gate to the wrong line in the schematic and the layout of xo_ref alike, and two fault entries apply it and rebuild the GDS: one must fail the startup row, the other the reference_degenerate_states row. tests/faults/core_contact.patch leaves out the mcons between xo_core's gate bar and its xi strap, and must fail LVS. tests/faults/isrc_quarter.patch leaves xo_isrc with 6 of its 25 copies, in the schematic and the layout alike. One entry must fail neg_resistance at every corner, and a second must fail the model's own rneg row, because the model bench fits the faulty source too. In the clean-clone CI run of e5df1a4 the faulty copy read 130.6 to 238.8 ohm over the five corners (least at ss_hot) and the model 180.8 ohm at tt, with xo_ref, xo_isrc and xo_core extracted.

tests/faults/clockgate_and.patch writes CLK as a plain AND of the slicer's clock and READY in place of the clock gate. One entry rebuilds the logic's netlist through the flow and must fail clock_gate_pulse, and a second must fail ready_sequence, whose bench builds the logic from the RTL. tests/faults/detect_hysteresis_sign.patch swaps the gates of the detector's hysteresis switch, so that the hysteresis acts the wrong way, and must fail detect_hysteresis. tests/faults/enable_vbpc_rail.patch holds vbpc at VSS in power-down, against vbp at VDD across the reference's resistors, and must fail off_current.

CPU time of one run of each bench at ss_cold (`signoff sim signoff/xo16m.toml BENCH --corner ss_cold --samples 0 -j 1`, user and system time, this machine, with the three drawn blocks extracted, on commit ca07e83), from which each bench's time-out in signoff/xo16m.toml is set at four times, and at least 2 minutes:

| Bench | CPU s | Bench | CPU s | Bench | CPU s |
|---|---|---|---|---|---|
| freq | 851.6 | slicer | 28.2 | refstart | 6.9 |
| steady | 377.4 | ripple | 15.8 | pincap | 4.8 |
| growth | 365.8 | startup | 15.9 | rneg | 4.8 |
| xtalring | 35.9 | refnodeset | 14.5 | headroom | 4.5 |
| linereg | 12.6 | isrcnodeset | 6.7 | isrcloop | 4.4 |
| refloop | 4.3 | rout | 4.0 | | |

The steady and freq runs each spent 371 s of this in their three search runs. With EN, the detector and the running logic in them, a step costs about 3.5 times as much (doc/failures/ci-time.md). At ss_cold, on b11b123, one steady run took 1321 s of CPU and one freq run 3255 s, with three search runs each. steady's search runs whose pins are held at the means of the run before now measure after 50 cycles in place of 200, and on 0c92659 steady at ss_cold took 857 s. freq keeps 300-cycle runs, because the slicer's coupling needs them before CLK follows the motional current within 1 ppm. Every search run now holds the pins, the first at the typical corner's means, with KLU as the solver, and freq runs at steady's 200 ps bound with trtol=1 and removes the trapezoidal rule's slowing from its figure, so it measures its last search run and its 40 ps run is gone (doc/failures/ci-time.md). In the CI run of 485bddc steady at ss_cold took 1068 s of CPU and freq 1932 s, three runs each. The time-outs of steady, freq and growth, and of every bench that holds the whole IP, are set from such runs with room for CI's load. The clean-clone CI run of commit 036f6f0 on this machine's 8 cores (`.ci/run` with an empty HOME, `make test` and all four configurations, with the model bench and the four fault entries) took 1427 s of wall time (23.8 minutes) and 8599 s of CPU time (8534 s user, 65 s system). Its xo16m table is the same, figure for figure, as that of the run of e5df1a4 quoted above.

The design review of the plan and of its revisions is kept in doc/design_review.rst, and each design failure met so far has a note in doc/failures/.

## Status

xo_ref, xo_isrc and xo_core are drawn. xo_ref now takes the start-up follower's supply on its port start, and its drawing was checked by DRC, LVS and extraction. EN, the detector, the logic, its flow and checks, the slicer's power-down and the model's EN, detector law and READY are built, and the clean-clone CI run of 485bddc ended SIGNOFF PASS on all four configurations, with every fault caught. Open, on the pending list: CI takes 76 minutes against the 30 aimed at (doc/failures/ci-time.md); the transistor-level build-up record predates EN, the detector and the logic, so the model-against-transistor comparison and the records' 10 ps check were not rerun (doc/xrecord.md, doc/records.md). The transistor-level READY record's early READY came from its 0.6 ns step bound (doc/failures/ready-record-early-ready.md), and its rerun at 0.2 ns is described in the datasheet.
