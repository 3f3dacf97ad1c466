# xo_ref layout

The reference is drawn by layout/xo_ref.py with gdstk, on the helpers in layout/sky130.py, and `make layout` writes build/gds/xo_ref.gds. The cell is 33.2 by 60.6 um with its implants (2009.1 um2 as lvs measures it). The PMOS devices sit in an n-well at the upper left, the poly resistors in one column at the right, and the NMOS devices in one row along the bottom. Ten m2 tracks between the NMOS row and the n-well carry the nets that join the three groups. The picture below shows diffusion, poly, contacts, li, metal 1, vias and metal 2, and is rendered from the GDS by `make png`.

![xo_ref](xo_ref.png)

The drawn cell is the reference in its open form. The gate of M2 is a port of its own, gate2, which cells/xo16m.spice and every bench tie to vbn. refloop leaves it open and drives it, so the loop gain is measured on the extracted layout as well as on the schematic.

## Placement

| Devices | Place | Arrangement |
|---|---|---|
| xmp1, xmp2, xmp3, xmp4 | n-well, one diffusion of 8 fingers of 40/1 | xmp3 xmp1 xmp2 xmp4 xmp4 xmp2 xmp1 xmp3, each cascode in series with its mirror device on a shared strip, with a dummy finger on vdd at each end |
| xmp6 | n-well, right of the row, top aligned | one finger of 10/1, gate and drain joined in li above the row |
| xm1, xm2 | bottom row | dummy, 9 units of M2, 2 units of M1, 9 units of M2, dummy, each group on its own diffusion |
| xmn3, xmn4 | bottom row, right of the pair | one diffusion each, gates joined below the row |
| xms1, xms2 | bottom row, right end | one lvt diffusion: the two follower fingers of 6.5/1 about their source vbnc, with start strips at both ends |
| rs, rcn, rcp | resistor column | one array of 20 strips of 1.41 by 4.03 um from the bottom: dummy, 3 of rs, 13 of rcn, 2 of rcp, dummy |
| rx | resistor column, above the array | 14 strips of 0.35 by 4.15 um between two dummies |

The mirror devices xmp1 and xmp2 take the ABBA pattern inside the row and the cascodes xmp3 and xmp4 the same pattern around them, so both pairs share one centroid. M1 sits between the two halves of M2, so the pair has a common centroid along the row. A dummy ties all its terminals to one supply, which lvs drops. The M1 group, each M2 half and each outer dummy have diffusions of their own, because no two of them share a source or drain net.

Source and drain strips are 0.29 um wide, each with a licon column, li, an mcon column and a metal 1 strip, as in xo_core. Strips on a supply run in metal 1 to their ring, and every other strip runs in metal 1 to its m2 track, where it ends in a via. Metal 1 runs only vertically and metal 2 only horizontally, except for the stubs at the resistor heads.

The gates of M2 join a poly bar below the row, which carries the gate2 pad. The gates of M1 join a bar above the row, whose li reaches over the source strip beside it, where a metal 1 riser goes up to the vbn track. The cascode gates join a bar below their diffusions whose li runs on to the source of the start-up followers, so vbnc reaches the cascodes without metal. On the PMOS row the vbp gates pair up over the vdd strips and are contacted above the row, and the vbpc gates are contacted below it.

The start-up follower is one lvt diffusion of two gates, with its source vbnc in the middle and its drain strips at both ends, which rise to the start track. Its gates join a bar above the diffusion, contacted over the left finger and dropped to the vbpc track. Its implant is bridged to the cascodes', which lie closer than the implant spacing.

The n-well carries an n+ tap ring on vdd, strapped in metal 1 on three sides. Its lower side has tap and li only, so that the strips of the PMOS row cross it in metal 1 on their way to the tracks. A p+ tap ring on vss, strapped in metal 1 all round, encloses the whole cell.

## Resistors

Every poly resistor is a chain of unit strips in series, linked in metal 1 at alternate ends, and the schematic gives each strip as its own instance of the fixed-width kit device, so that the schematic and the extraction simulate the same model. rs, rcn and rcp share the 1.41 um width and the 4.03 um unit length, so their ratios are whole numbers of units and hold with the heads included. rx keeps the 0.35 um width of the earlier schematic with a unit of its own. At 1.41 um it would need 42 units for its 50 kohm, twice the strips of the other three resistors together.

| Resistor | Between | Units | Value at tt | Single strip of the earlier schematic |
|---|---|---|---|---|
| rs | ns, vss | 3 of 1.41 by 4.03 um | 3.62 kohm | 3.62 kohm (14.5 um) |
| rcn | vbnc, vbn | 13 of 1.41 by 4.03 um | 15.68 kohm | 15.94 kohm (68 um) |
| rcp | d2, vbpc | 2 of 1.41 by 4.03 um | 2.41 kohm | 4.65 kohm (19 um) |
| rx | vbp, d2 | 14 of 0.35 by 4.15 um | 71.3 kohm | 50.7 kohm (50 um) |

The values come from operating points in plain ngspice with the kit's tt models. One unit reads 1.206 kohm, of which the head takes about a fifth, so the three units of rs are 18% above one strip of their total length (12.09 um, 3.06 kohm). The unit length was set for 20.0 uA in M1's branch at tt (19.999 uA, plain ngspice, schematic alone at 1.8 V), and the unit counts gave rcn 4.33 and rcp 1.33 times rs, against 4.41 and 1.29 before. Both cascode drops move by under 4%, and a scan of every device's VDS - VDS,sat over the four corners (plain ngspice, schematic alone) moved by 7 mV at most, the least being 80.5 mV on xmp4 at ff_hot against 84.4 mV before. rcp and rx were first drawn as 4 and 10 units; the crossings of the ranges then showed xmp4 out of headroom at fs and 125 C, and the drop moved from rcp to rx (failure note 'xo_ref: xmp4 out of headroom at fs and 125 C'). The last two rows of the table above come from the same kind of operating point for the present counts.

The rs end of the array lies at the bottom, nearest the source strips of M2, and rcp at the top, nearest d2 and rx. The left heads carry ns, vbnc, vbpc, d2 and vbp to metal 1 trunks between the n-well and the column, which run down to the tracks. vbn leaves from a right head down a trunk beside the ring. Each dummy strip has its right head tied to the ring in li and its left head tied to an li rail on vss that runs up the left of the column to the ring.

## Ports

| Port | Layer | Shape |
|---|---|---|
| vdd | metal 1 | the n-well tap ring, top, left and right sides |
| vss | metal 1 | the outer p+ tap ring |
| vbp | metal 2 | track above the PMOS row, from the mirror gates to the top of rx |
| vbpc | metal 2 | track from the PMOS cascode gates to xmn4, rcp and the gates of the start-up followers |
| vbnc | metal 2 | track from the drains of xmp3 to rcn and the source of the start-up followers |
| vbn | metal 2 | track from the gate of M1 to the drain of xmn3 and rcn |
| vmirror | metal 2 | track between the two drain strips of xmp1 |
| gate2 | metal 1 | pad on the M2 gate bar, below the NMOS row |
| start | metal 2 | track between the two drain strips of the start-up follower |

Each port has a pin box on 68/16 or 69/16 and its text on 68/5 or 69/5, in the top cell. Both rings close in metal 1 or in tap and li, so a level above reaches vdd, vss and gate2 on metal 2.

## Results

The figures of this section were taken with rcp and rx at 4 and 10 units and xms at one finger, before the two changes that the failure notes 'xo_ref: xmp4 out of headroom at fs and 125 C' and 'xo_ref: start-up margin with the blocks extracted' describe. Both changes were checked again with DRC, LVS and the rows those notes list, and the README's table gives every row of the layout as it now stands.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | match, 10 transistors, 4 resistors and 13 nets after merging (40 devices before) |
| Cell area, as lvs measures it | 2009.1 um2 |
| Extracted wiring | 290.3 fF |
| M1's branch at tt, schematic | 19.999 uA |
| M2's source (rs drop) at tt, schematic and extracted | 82.22 mV and 82.43 mV |

DRC, LVS, the extraction and the startup row come from `signoff run signoff/xo_ref.toml -j 2`, which ended with SIGNOFF PASS. The rs drops come from operating points of the reference alone at tt in plain ngspice, on the schematic and on the netlist that `signoff extract signoff/xo_ref.toml` writes, which puts M1's branch about 0.3% higher extracted. Of the wiring, 26 fF is on vbp, 39 fF on vbpc, 38 fF on vbnc, 10 fF on vbn, 20 fF on vmirror, 29 fF on n2, 27 fF on ns, 20 fF each on d2 and p2, 14 fF on gate2 and 8 fF on n1, each summed over all the net's neighbours in that netlist. The earlier schematic's estimates were 50 fF on vbp and vbpc, 20 fF on vbn and vbnc and 5 to 10 fF on the inner nets.

The startup row of signoff/xo_ref.toml, with the other blocks as schematics:

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 0.0021% | 0.0097% |
| ss_cold | 0.0380% | 0.0388% |
| ss_hot | 0.0052% | 0.0009% |
| ff_hot | 0.0045% | 0.0053% |

The extracted column is the run above, and the schematic column comes from `signoff sim signoff/xo_ref.toml startup --corner C --schematic -j 2 --samples 0` at each corner. The limit is 10%.

The reference's rows in signoff/xo16m.toml, from `signoff sim signoff/xo16m.toml startup refloop refstart refnodeset rneg --corner C -j 2 --samples 0` at tt and ss_cold, with xo_ref and xo_core extracted, and from the same command with `--schematic`, where every block is a schematic and xo_ref has no wire loads:

| Row | Corner | Schematic | Extracted | Limit |
|---|---|---|---|---|
| neg_resistance | tt | 593.79 ohm | 592.55 ohm | at least 300 |
| neg_resistance | ss_cold | 474.68 ohm | 472.21 ohm | at least 300 |
| startup | tt | 0.0021% | 0.0036% | at most 10 |
| startup | ss_cold | 0.0380% | 0.0194% | at most 10 |
| reference_loop | tt | 0.473 | 0.450 | at most 0.8 |
| reference_loop | ss_cold | 0.466 | 0.445 | at most 0.8 |
| reference_startup | tt | 0.000015% | 0.00015% | at most 10 |
| reference_startup | ss_cold | 0.0157% | 0.0056% | at most 10 |
| reference_degenerate_states | tt | 0.026% | 0.035% | at most 10 |
| reference_degenerate_states | ss_cold | 0.00035% | 0.053% | at most 10 |

Every row is met at both corners. The core current reads 250.69 uA at tt either way, and 185.63 uA extracted against 186.44 uA at ss_cold.

The headroom bench reads every transistor from the netlist it simulates, so with xo_ref extracted it reads the 34 fingers that are not shorted dummies (`signoff sim signoff/xo16m.toml headroom --corner C -j 2 --samples 0`, and with `--schematic`):

| Corner | Schematic | Extracted | Least device |
|---|---|---|---|
| tt | 73.99 mV | 73.99 mV | M2 |
| ss_cold | 61.59 mV | 60.72 mV | M2 |
| ss_hot | 84.89 mV | 84.04 mV | M2 |
| ff_hot | 80.88 mV | 80.56 mV | xmp4 |

The whole `signoff run signoff/xo16m.toml -j 2` with xo_ref and xo_core extracted ended with SIGNOFF OPEN. Every row was met but model_agreement, whose bench is not built and which stands on the pending list. Both startup_gate faults were caught, by the startup and reference_degenerate_states rows at tt, ss_cold and ss_hot, while ff_hot still passed, as the patch states. The run took 61 min 32 s of wall time and 123 min of CPU time on 2 cores, with other work on the machine. `signoff run signoff/xo_core.toml -j 2` still ended with SIGNOFF PASS after the change of xo_ref's ports.

The start port in place of the start-up switches was checked with `signoff run signoff/xo_ref.toml -j 2` on commit 85b49ed, which ended with SIGNOFF PASS. DRC found no violation in KLayout or Magic, LVS matched 43 devices and 9 ports, the area stayed at 2009.1 um2, and the extracted wiring came to 291.4 fF. Its startup row, with xo_ref extracted and the other blocks as schematics:

| Corner | Extracted |
|---|---|
| tt | 0.0015% |
| ss_cold | 0.0415% |
| ss_hot | 0.0012% |
| ff_hot | 0.0055% |

With xo_ref, xo_isrc and xo_core extracted (`signoff sim signoff/xo16m.toml headroom startup refnodeset restart offcurrent --corner C --samples 0 -j 2` on the same commit), the core current enters its 10% band at 16.13 us at ss_cold, and the rows of the reference read as follows:

| Corner | bias_headroom | startup | reference_degenerate_states | restart_powerdown | restart_ramp |
|---|---|---|---|---|---|
| tt | 73.81 mV | 0.0135% | 0.0476% | 0.0006% | 0.299% |
| ss_cold | 60.63 mV | 0.117% | 0.0539% | 0.0030% | 0.171% |
| ss_hot | 83.72 mV | 0.0016% | 0.0073% | 0.0007% | 0.0959% |
| ff_hot | 98.46 mV | 0.0125% | 0.0109% | 0.0010% | 0.0269% |
| fs_hot | 80.91 mV | 0.0101% | 0.0068% | 0.0012% | 0.102% |

## Rules used

The rules of xo_core's layout note hold here too. These were added for the PMOS row, the vias and the wide resistor:

| Item | Value |
|---|---|
| N-well around p+ diffusion and around an n+ tap | 0.18 um |
| N-well to n+ diffusion | 0.34 um |
| Lvtn around an lvt gate, and from an lvt gate to a gate without it | 0.18 and 0.36 um |
| Psdm to psdm | 0.38 um; xmp6's implant is bridged to the row's |
| Nsdm to nsdm | 0.38 um; the start-up stack's implant is bridged to the cascodes' |
| Via | 0.15 um, 0.17 um apart, with 0.085 um of metal 1 and metal 2 round it |
| Metal 2 width and spacing | 0.14 um |
| res_high_po head of 1.41 um | three licon slots 0.17 um apart, the count the kit's model assumes; metal 1 of w - 0.1 on the head |
| res_high_po strips | 0.21 um apart at least; 0.35 um in the 1.41 um array, 0.3 um in the rx array |

## Traps

- `make layout` builds only the GDS files listed in the Makefile, so a new block must join that list, or a stale layout is signed off.
- Magic extracts a 1.41 um strip as sky130_fd_pr__res_high_po_1p41 and a 0.35 um strip as sky130_fd_pr__res_high_po_0p35, not as the width-parametrised sky130_fd_pr__res_high_po. The schematic uses the fixed-width devices, so both views name the same model. With the kit's combined library the two forms give the same current in M1's branch at tt to five digits.
- A tap ring strapped in metal 1 all round cannot be crossed by metal 1. The n-well ring leaves its metal off the side facing the tracks.
- A fault planted in a drawn block's schematic alone leaves its extracted netlist as it was, so the startup_gate patch changes the gate connection of both follower fingers in cells/xo_ref.spice and in layout/xo_ref.py alike, lvs still matches, and its fault entries rebuild the GDS with `make layout`.
- The trunks and the strips that rise to the tracks must not share an x range over the same heights. The first cut shorted ns to vbn this way (failure note 'xo_ref: ns trunk on the drain of xmn3').
