# xo_isrc layout

The current source is drawn by layout/xo_isrc.py with gdstk, on the helpers in layout/sky130.py, and `make layout` writes build/gds/xo_isrc.gds. The cell is 61.4 by 79.8 um (4900.9 um2 as lvs measures it). The picture below shows diffusion, poly, contacts, li and metal 1, and is rendered from the GDS by `make png`.

![xo_isrc](xo_isrc.png)

The copy xmc fills the lower row with 25 fingers of 40/1 um and the cascode xmk the upper one with 25 fingers of 32/1 um. Every row is split into halves of 12 and 13 fingers, each half between dummy gates on vdd, with an n-tap column at both ends of the row and one between the halves. The first half starts and ends on a mid strip, so out keeps the 13 drain strips of the schematic. In the second half the copy's left dummy shares a vdd strip while the cascode's stands on a diffusion of its own, so the copy's half starts 0.59 um further right and each mid strip of the copy lies straight below one of the cascode. A metal 1 line runs up each mid column through both rows, and an m2 bus at y = 40.9 um joins the columns between the rows. The copy's sources run down in metal 1 to the n-tap strip along the bottom edge. The cascode's drains carry their current along their li to a 1.2 um stub of metal 1 at the top, where the out bus joins them. Each row's gates join a poly bar below it, contacted along its whole length in li.

The filter resistor stands right of the copy as seven vertical res_high_po strips of 0.35 by 20 um at a pitch of 0.7 um, five in series with m1 links at alternate ends and a dummy at each end tied to the tap columns beside it. The copy's gate bar runs on in li to an mcon beside the row, from which metal 1 reaches the first strip's foot and a stack of vias reaches the mim's top plate. The last strip's head is vbp. All of the resistor lies over the n-well.

The cap_mim_m3_1 of 23 by 23 um lies over the copy, drawn as the kit's generator draws it, inside a plate of metal 3 on vdd that covers the whole copy row and joins the bottom tap. Its top plate reaches the copy's gate node through metal 4 over that plate.

The amplifier's pmos stand right of the resistor between two n-tap columns. The folding sources xpref and xpfb are one row of four 10 um fingers in common centroid (ABBA, xpref's drains outside), and the pmos cascodes xpcref and xpcfb sit side by side above it, each on a diffusion of its own. The nmos lie inside a p+ ring above them. The nmos mirror xnmref and xnmfb is a row of four 0.975 um fingers in common centroid beside the tail (xnt and xntc on one diffusion), the nmos cascodes and the clamp share the next row, and the input pair xnref and xnfb is the top row, four 5 um fingers in common centroid. Every row ends in dummies on its rail. The nets between rows run in m2 buses above each row and in m3 lines right of the rows.

vbp runs in metal 3 from the resistor's head down to its port, and vbpc from the pmos cascodes' bar down beside it. Three vdd lines in metal 3 flank the two, over the n-well. The copy's gate node is short, in li and poly under the vdd plate and the copy's source lines, and the mim's top plate lies over vdd.

## Ports

| Port | Layer | Shape |
|---|---|---|
| vdd | metal 1 | n-tap strip along the top edge, joined to the other tap strips and columns |
| vss | metal 1 | the p+ ring around the amplifier's nmos |
| out | metal 1 | bus above the cascode row |
| vbp, vbpc | metal 3 | lines ending at the bottom edge, x = 46.8 and 48.4 um |
| vmirror, vbn, vbnc | metal 3 | lines ending at the top edge, x = 52.8, 53.5 and 54.2 um |
| gate, amplifier | metal 3 | lines ending side by side at the top edge, x = 55.6 and 56.3 um |

Each port has a pin box and its text in the top cell. The inner net mid is labelled on metal 1 between the rows, so the extraction keeps its name and isrcloop and isrcnodeset read it as xisrc.mid. The level above ties gate to amplifier.

## Results

The figures of this section were taken with the cascode at 25 fingers of 40/1 um, before it took 32 um fingers for XO's budget (failure note 'xo_isrc: the drawn cascode's capacitance on XO'). The README's table gives every row of the layout as it now stands, with pin_cap_xo met.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | match |
| Area | 5392.3 um2 |
| supply_regulation, source extracted | 0.669% (tt), 0.817% (ss_cold), 0.532% (ss_hot), 0.601% (ff_hot), at most 1.5% |
| Filter resistor at tt, 5 strips of 20 um | 104.3 kohm, against 100.5 kohm for one strip of 100 um |

| Net | Extracted wiring | Largest parts |
|---|---|---|
| out | 70.0 fF | 37.6 fF to gate, 26.7 fF to mid, 5.7 fF to vdd |
| vbp | 13.4 fF | 10.0 fF to vdd, 0.4 fF to vss |
| vbpc | 8.1 fF | 4.5 fF to vdd |
| copy_gate | 198.0 fF | 136.8 fF to vdd, 58.1 fF to mid, 2.0 fF to vss |
| gate | 125.4 fF | 67.3 fF to mid, 37.6 fF to out, 10.2 fF to vdd |
| mid | 268.1 fF | 111.4 fF to vdd, 67.3 fF to gate, 58.1 fF to copy_gate |

The rows below compare the source as extracted with its schematic and estimated loads (the cell of commit db7de20), both with xo_core extracted and on the same benches.

| Row | Figure | Corner | Schematic | Extracted |
|---|---|---|---|---|
| neg_resistance | rneg.rneg_ohm | tt, ss_cold, ss_hot, ff_hot | 592.47, 474.55, 448.75, 724.79 ohm | 589.76, 471.38, 446.20, 721.92 ohm |
| supply_regulation | linereg.current_change_pct | tt, ss_cold, ss_hot, ff_hot | 0.668, 0.817, 0.532, 0.600% | 0.669, 0.817, 0.532, 0.601% |
| startup | startup.settle_error_pct | tt, ss_cold, ss_hot, ff_hot | 0.0019, 0.027, 0.0052, 0.0041% | 0.0034, 0.042, 0.0056, 0.013% |
| startup | startup.settle_time_us | ss_cold | 16.66 us | 16.99 us |
| source_loop | isrcloop.phase_margin_deg | tt, ss_cold, ss_hot, ff_hot | 89.1, 89.3, 89.0, 88.9 deg | 88.6, 88.8, 88.5, 88.3 deg |
| source_amplifier_gain | isrcloop.amplifier_gain_db | tt, ss_cold, ss_hot, ff_hot | 55.8, 54.8, 56.1, 53.9 dB | 55.8, 55.0, 56.2, 53.9 dB |
| source_rout | rout.rout_mohm | ss_cold | 29.5 MOhm | 30.1 MOhm |
| supply_ripple | ripple.ripple_pct | tt | 0.768% | 0.697% |
| pin_cap_xo | pincap.xo_pin_pf | tt, ss_cold, ss_hot, ff_hot | 0.411, 0.432, 0.455, 0.395 pF | 0.482, 0.501, 0.526, 0.468 pF |
| pin_cap_xi | pincap.xi_pin_pf | tt, ss_cold, ss_hot, ff_hot | 0.601, 0.589, 0.578, 0.597 pF | 0.601, 0.589, 0.578, 0.597 pF |
| bias_headroom | headroom.min_margin_mv | tt, ss_cold, ss_hot, ff_hot | 78.3, 64.9, 91.1, 84.8 mV | 78.3, 64.9, 91.1, 84.8 mV |
| source_gate_states | isrcnodeset.worst_error_pct | every corner | under 2e-9% | under 5e-9% |

DRC, LVS, the extraction and supply_regulation come from `signoff run signoff/xo_isrc.toml -j 2`, which ended with SIGNOFF PASS. The extracted column comes from `signoff sim signoff/xo16m.toml linereg ripple rout isrcloop isrcnodeset pincap startup headroom rneg --corner CORNER -j 2 --samples 0` at each corner, with the source's layout key in signoff/xo16m.toml, and the schematic column from the same command in a scratch copy without that key. The wiring is read from the netlist that `signoff extract signoff/xo_isrc.toml` writes, and the resistor from an operating point in plain ngspice with the kit's tt models.

pin_cap_xo misses its limit at ss_cold and ss_hot, by 1.3 and 26 fF, and stands on the pending list (failure note 'xo_isrc: the drawn cascode's capacitance on XO'). The drawn source adds about 70 fF to XO at every corner, nearly all of it the coupling of the cascode's drain contacts into its gate. supply_ripple falls by 0.07 points at tt, because the copy's gate has 2 fF to ground against the 10 fF of its estimate. Both ripple columns are taken with Gear integration (failure note 'ripple: trapezoidal ringing with the source extracted'). Every other row holds within 1% of its schematic figure or moves by less than its margin.

## Rules used

The rules below were met in this cell beyond those listed for xo_core.

| Item | Value |
|---|---|
| P+ diffusion to the nearest n-tap, n+ diffusion to the nearest p-tap | under 15 um (Magic's LU.3; the KLayout deck does not check it) |
| N-well around p+ diffusion and n-tap, least n-well width | 0.18 um, 0.84 um |
| lvtn around the gates of pfet_01v8_lvt | 0.18 um |
| Gate bar to the end of a dummy's poly beside it | 0.35 um from the diffusion, 0.21 um of poly spacing |
| Li around a diffusion licon along the strip | 0.08 um, so the end licons sit 0.105 um inside the diffusion |
| m1 pad of a via, m2 pad | 0.26 by 0.32 um, 0.32 by 0.26 um (0.055 um all round, 0.085 um on one of two adjacent edges) |
| m2 and m3 pads of a via2, m3 and m4 pads of a via3 | 0.37 by 0.28 and 0.33 by 0.37 um, 0.32 by 0.38 and 0.33 by 0.33 um |
| Least m3 area | 0.24 um2, more than a via pad |
| cap_mim_m3_1 | m4 0.195 um inside capm, m3 0.2 um beyond it, an m4 strip of 0.48 um 1.355 um beyond the top plate; m3 of another net 1.2 um from the bottom plate |

## Traps

- A row of 40 um fingers has no point within 15 um of taps at its ends only, so each row is split in halves with tap columns beside them. Splitting the fingers in height would give them another width than the reference's 40/1 unit, and the kit's models make the threshold depend on the width.
- The straight mid columns are 25 nodes of their own until a bus joins them; LVS then reported 32 pfets against 6.
- A dummy that shares a strip with a device must not be tied in li to that strip when the device's gate pad lies next to it; the first layout shorted vbn to vss that way.
- Two risers of one net that meet one bus a fraction of a um apart break the via spacing; `bus_via` places one via for both.
- The coupling from out into the cascode's gate counts about 1.4 times on XO, because the gate is the amplifier's output. Metal 1 along the out strips cost 21 fF of it, so out has metal 1 only at the top; the li along the strips cannot be avoided.
- With the extracted source, the ripple bench's trapezoidal rule rang at half its step rate; the bench now uses Gear.
