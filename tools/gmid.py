#!/usr/bin/env python3
"""Sweep the kit's devices in ngspice into gm/ID and inverter delay tables.

usage: gmid.py OUTDIR [--corner tt]
"""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIB = PDK / "libs.tech" / "combined" / "sky130.lib.spice"

# devices and lengths the cells use
DEVICES = {
    "nfet_01v8": {"polarity": 1, "lengths": [0.15, 0.5, 1.0, 2.0], "finger_w": 6.5},
    "pfet_01v8_lvt": {"polarity": -1, "lengths": [0.35, 0.5, 1.0, 2.0], "finger_w": 5.0},
    "pfet_01v8": {"polarity": -1, "lengths": [0.15, 0.5, 1.0, 2.0], "finger_w": 2.0},
}
VSB = [0.0, 0.2, 0.4]
VDS = 0.9
TEMPS = {"tt": 27, "ss": -40, "ff": 125}

INVERTER_LENGTHS = [0.15, 0.5, 1.0]
INVERTER_LOADS_F = [5e-15, 20e-15, 50e-15, 100e-15]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


def junctions(w, nf, strip=0.29):
    """Drain and source areas and perimeters of an nf-finger device, um2 and um."""
    strips = nf // 2 + 1
    return strips * w / nf * strip, 2 * strips * strip + w / nf * (1 + nf % 2)


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or any(line.lstrip().lower().startswith("error") for line in log.splitlines()):
        sys.stderr.write(log[-3000:])
        raise SystemExit(f"ngspice failed on {path}")


def device_deck(corner, temp, device, spec):
    """One deck holds every length and VSB of a device, to pay the library's load once."""
    s = spec["polarity"]
    nf = 2
    w = nf * spec["finger_w"]
    area, perimeter = junctions(w, nf)
    lines, saves, lets, names = [], ["v(g)"], [], []
    for i, length in enumerate(spec["lengths"]):
        for j, vsb in enumerate(VSB):
            inst = f"xm{i}{j}"
            lines.append(f"{inst} d g 0 b{j} sky130_fd_pr__{device} w={w} l={length} nf={nf} "
                         f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
            ref = f"@m.{inst}.msky130_fd_pr__{device}"
            for quantity in ("gm", "gds", "id", "cgg", "vth"):
                saves.append(f"{ref}[{quantity}]")
                lets.append(f"let {quantity}{i}{j} = abs({ref}[{quantity}])")
                names.append(f"{quantity}{i}{j}")
    bulks = "\n".join(f"vb{j} b{j} 0 {-s * vsb}" for j, vsb in enumerate(VSB))
    sweep = "0 1.8 0.01" if s > 0 else "0 -1.8 -0.01"
    nl = "\n"
    return f"""gm/id sweep {device}
.lib {LIB} {corner}
.temp {temp}
{nl.join(lines)}
vd d 0 {s * VDS}
vg g 0 0
{bulks}
.control
save {' '.join(saves)}
dc vg {sweep}
let vgs = abs(v(g))
{nl.join(lets)}
wrdata {device}_{corner}.dat vgs {' '.join(names)}
.endc
.end
"""


def inverter_deck(corner, temp):
    wn, wp = 1.0, 2.0
    an, pn = junctions(wn, 1)
    ap, pp = junctions(wp, 1)
    lines, meas = [], []
    for i, length in enumerate(INVERTER_LENGTHS):
        for j, load in enumerate(INVERTER_LOADS_F):
            out = f"out{i}{j}"
            lines.append(f"xp{i}{j} {out} in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={length} "
                         f"ad={ap:.4g} as={ap:.4g} pd={pp:.4g} ps={pp:.4g}")
            lines.append(f"xn{i}{j} {out} in 0 0 sky130_fd_pr__nfet_01v8 w={wn} l={length} "
                         f"ad={an:.4g} as={an:.4g} pd={pn:.4g} ps={pn:.4g}")
            lines.append(f"cl{i}{j} {out} 0 {load}")
            meas.append(f"meas tran hl{i}{j} trig v(in) val=0.9 rise=1 targ v({out}) val=0.9 fall=1")
            meas.append(f"meas tran lh{i}{j} trig v(in) val=0.9 fall=1 targ v({out}) val=0.9 rise=1")
            meas.append(f'echo "{i} {j} $&hl{i}{j} $&lh{i}{j}" >> inverter_{corner}.dat')
    nl = "\n"
    return f"""inverter delay
.lib {LIB} {corner}
.temp {temp}
vdd vdd 0 1.8
vin src 0 pulse(0 1.8 1n 100p 100p 4n 10n)
rin src in 100
{nl.join(lines)}
.control
tran 2p 11n
{nl.join(meas)}
.endc
.end
"""


def sweep_devices(out, corner):
    temp = TEMPS[corner]
    rows = []
    folder = out / "runs"
    for device, spec in DEVICES.items():
        run(device_deck(corner, temp, device, spec), folder, f"{device}_{corner}")
        table = np.loadtxt(folder / f"{device}_{corner}.dat")
        vgs = table[:, 1]
        w = 2 * spec["finger_w"]
        column = 3
        for i, length in enumerate(spec["lengths"]):
            for j, vsb in enumerate(VSB):
                gm, gds, current, cgg, vth = (table[:, column + 2 * k] for k in range(5))
                column += 10
                for k in range(len(vgs)):
                    if current[k] < 1e-9 * w or gm[k] <= 0:
                        continue
                    rows.append({
                        "device": device, "corner": corner, "l_um": length, "vsb": vsb, "vgs": round(vgs[k], 4),
                        "vth": vth[k], "gm_id": gm[k] / current[k], "gm_gds": gm[k] / gds[k],
                        "id_w": current[k] / w, "ft_hz": gm[k] / (2 * np.pi * cgg[k]), "cgg_w": cgg[k] / w,
                    })
    return rows


def sweep_inverters(out, corner):
    folder = out / "runs"
    data = folder / f"inverter_{corner}.dat"
    data.unlink(missing_ok=True)
    run(inverter_deck(corner, TEMPS[corner]), folder, f"inverter_{corner}")
    rows = []
    for line in data.read_text().splitlines():
        i, j, tphl, tplh = line.split()
        rows.append({"corner": corner, "l_um": INVERTER_LENGTHS[int(i)], "wn_um": 1.0, "wp_um": 2.0,
                     "load_f": INVERTER_LOADS_F[int(j)], "tphl_s": float(tphl), "tplh_s": float(tplh)})
    if len(rows) != len(INVERTER_LENGTHS) * len(INVERTER_LOADS_F):
        raise SystemExit(f"{data}: expected one row for each inverter")
    return rows


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir")
    parser.add_argument("--corner", default="tt", choices=sorted(TEMPS))
    args = parser.parse_args()
    out = Path(args.outdir)
    (out / "runs").mkdir(parents=True, exist_ok=True)
    (out / "runs" / ".spiceinit").write_text(SPICEINIT)
    write(out / f"gmid_{args.corner}.csv", sweep_devices(out, args.corner))
    write(out / f"inverter_{args.corner}.csv", sweep_inverters(out, args.corner))


if __name__ == "__main__":
    main()
