# xo_core layout

The core is drawn by layout/xo_core.py with gdstk, on the helpers in layout/sky130.py, and `make layout` writes build/gds/xo_core.gds. The cell is 24.7 by 19.8 um (489.77 um2 as lvs measures it, implants included). The picture below shows diffusion, poly, contacts, li and metal 1, and is rendered from the GDS by `make png`.

![xo_core](xo_core.png)

xm1 is one row of 25 fingers of 6.5/0.5 um between two dummy gates on vss. Source and drain strips are 0.29 um wide, each with a licon column, li, an mcon column and a metal 1 strip. The sources run down in metal 1 to the guard ring and the drains run up to an xo strap in metal 1 above the row. The gates join a poly bar above the row, contacted along its whole length to an li bar, which meets the xi strap in metal 1 at its left end through two mcons. The left dummy shares the first source strip. The finger count is odd, so the row ends in a drain strip and the right dummy has a diffusion of its own 0.3 um beyond it, with both strips on vss.

Rb is 10 res_high_po strips of 0.35 by 16 um in series, linked in metal 1 at alternate ends, with xo on the lowest strip and xi on the highest. A dummy strip lies below and above the array, and both ends of each are tied to the guard ring in li. One rpm, psdm and npc shape covers the whole array.

A p+ tap ring 0.41 um wide, contacted to li and metal 1 all round, lies 0.7 um outside the row and the resistor, and is the vss port.

## Ports

| Port | Layer | Shape |
|---|---|---|
| xi | metal 1 | strap on the left, from the gate bar to the highest Rb strip |
| xo | metal 1 | strap above the finger row, with a riser to the lowest Rb strip |
| vss | metal 1 | the guard ring, which the source strips join on its lower side |

Each port has a pin box on 68/16 and its text on 68/5, in the top cell.

## Results

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic's full rules | no violation |
| LVS | match |
| Extracted wiring | 13.4 fF xi to vss, 18.7 fF xo to vss, 8.0 fF xi to xo |
| Rb at tt, 10 strips of 16 um | 168.8 kohm, against 160.2 kohm for one strip of 160 um |
| Fault core_contact | caught by lvs |

| Corner | Rneg, schematic with the estimated 20 fF loads | Rneg, core extracted |
|---|---|---|
| tt | 594.32 ohm | 593.84 ohm |
| ss_cold | 475.85 ohm | 475.56 ohm |
| ss_hot | 450.31 ohm | 450.04 ohm |
| ff_hot | 727.61 ohm | 726.83 ohm |

| Row | Corner | Schematic with the estimated loads | Core extracted |
|---|---|---|---|
| pin_cap_xi | tt | 0.59941 pF | 0.60149 pF |
| pin_cap_xi | ss_hot | 0.57607 pF | 0.57797 pF |
| pin_cap_xo | tt | 0.37831 pF | 0.38511 pF |
| pin_cap_xo | ss_hot | 0.42557 pF | 0.43226 pF |

DRC, LVS, the extraction, the extracted Rneg and the fault come from `signoff run signoff/xo_core.toml -j 2`, which ended with SIGNOFF PASS. The extracted pin capacitances come from `signoff sim signoff/xo16m.toml rneg pincap --corner tt -j 2` and the same at ss_hot. The schematic columns come from the same benches on the schematic of xo_core before the layout, with its estimated loads, in a scratch copy of each configuration. The extracted wiring is read from the netlist that the pex check writes, and Rb from an operating point in plain ngspice with the kit's tt models. Against the estimated loads, the drawn core puts about 6.7 fF more on XO and 2 fF more on XI, and costs under 1 ohm of negative resistance at every corner. The whole `signoff run signoff/xo16m.toml -j 2` with the core extracted ended with SIGNOFF OPEN, every row met but the two that stand on the pending list (source_loop and model_agreement, whose benches are not built), and both startup_gate faults caught.

## Rules used

The kit's rules that shaped the drawing, for the blocks that reuse the helpers:

| Item | Value |
|---|---|
| Diffusion strip between gates | 0.29 um: licon 0.17, 0.06 to each gate (0.055 needed) |
| Poly beyond diffusion | 0.13 um |
| Licon and mcon spacing | 0.17 and 0.19 um |
| Poly around a licon | 0.05 um, and 0.08 um on two opposite sides |
| Npc around a poly licon | 0.1 um |
| Li around a licon, metal 1 around an mcon | 0.08 and 0.06 um on two opposite sides, 0 and 0.03 um on the other two |
| Tap around a licon | 0.12 um |
| Nsdm around diffusion, psdm around tap | 0.125 um |
| Diffusion or tap spacing | 0.27 um |
| res_high_po head | 2.1 um of poly beyond the marker, one licon slot 0.19 by 2.0 um at 0.08 um from the poly end |
| res_high_po implants | psdm 0.11, npc 0.095 and rpm 0.2 um beyond the poly; rpm at least 1.27 um wide |
| res_high_po neighbours | 0.48 um to any diffusion or tap, 0.4 um to other poly, 0.525 um to n+ diffusion |

## Traps

- LVS drops a dummy transistor whose four terminals are on one net, and keeps a dummy beside a drain as a second device (failure note 'xo_core: dummy gate beside the drain'). `mos_row` gives an odd row's right dummy its own diffusion.
- Magic extracts each strip as sky130_fd_pr__res_high_po_0p35 with l equal to the length of the 66/13 marker, so the marker must be exactly the body. Every strip adds a head, which is why Rb reads 5.4% above one strip of the same total length. LVS merges the strips in series.
- Dummy resistor strips with both heads on vss are dropped by LVS like dummy transistors.
- Magic forms a res_high_po head's contact from the shapes around it (poly under rpm outside the marker) and not from the licon slot, by the reading of the kit's Magic technology file. A head whose slot is missing would then still extract as connected, so the slot must be checked by eye. This was not tried.
- The guard ring's metal 1 closes all round, so a level above reaches the ports on metal 2.
