#!/usr/bin/env python3
"""Device sizes of xo16m from the gm/ID tables and the budgets.

usage: size.py TABLES [--check]
  --check  also compare each size with the cells and fail on a difference
"""

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# budgets
GM_CORE = 4.5e-3
I_CORE = 250e-6
I_BRANCH = 20e-6
K = 8
BRANCH_UNITS = 2
LEVEL_SHIFT_UNITS = 0.25
# share of the branch current that xmp6 adds to m2
LEVEL_SHIFT_SHARE = LEVEL_SHIFT_UNITS / BRANCH_UNITS
CORE_L = 0.5
CORE_FINGER_W = 6.5
RES_HIGH_PO_SHEET = 325.0
COPY_RATIO = I_CORE / I_BRANCH
TWO_VSTAR = 0.3
PMOS_L = 1.0
PMOS_ROUND_W = 5.0
CORE_GATE_BUDGET_F = 0.6e-12
RB_LOSS_OHM = 4.0
RB_LOSS_PER_SIEMENS = 585e3
CLK_LOAD_F = 50e-15
HALF_PERIOD_S = 0.5 / 16e6

# regulation amplifier of xo_isrc, currents at the unit densities
AMPLIFIER_TAIL = 4e-6
AMPLIFIER_FOLD = 5e-6
AMPLIFIER_INPUT_W = 10.0
AMPLIFIER_INPUT_L = 1.0
AMPLIFIER_INPUT_FINGERS = 2
CLAMP_W = 4.0
# the folding sources and the nmos mirror pair are drawn in common centroid
MIRROR_FINGERS = 2
# the cascode's fingers are this share of the copy's, so that its drain and
# its coupling to the amplifier's output fit the budget of XO
CASCODE_SHARE = 0.8
# the copy's vsd, which sets the cascode's vsb
CASCODE_VSB = 0.2


@dataclass
class Size:
    cell: str
    instance: str
    w: float
    l: float
    nf: int
    reason: str


class Table:
    """One device's gm/ID sweep at one length, bulk bias and corner."""

    def __init__(self, rows):
        rows = sorted(rows, key=lambda r: r["vgs"])
        if len(rows) < 2:
            raise ValueError("a table needs at least two points")
        self.vgs = [r["vgs"] for r in rows]
        self.gm_id = [r["gm_id"] for r in rows]
        self.id_w = [r["id_w"] for r in rows]
        self.cgg_w = [r["cgg_w"] for r in rows] if all("cgg_w" in r for r in rows) else None

    @staticmethod
    def _interpolate(x, xs, ys):
        pairs = list(zip(xs, ys))
        for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
            if min(x0, x1) <= x <= max(x0, x1) and x0 != x1:
                return y0 + (x - x0) * (y1 - y0) / (x1 - x0)
        raise ValueError(f"{x} lies outside the table ({min(xs)} to {max(xs)})")

    def density_at_gm_id(self, gm_id):
        """Current per width at a given gm/ID (gm/ID falls as the density rises)."""
        return math.exp(self._interpolate(gm_id, self.gm_id, [math.log(j) for j in self.id_w]))

    def vgs_at_density(self, id_w):
        return self._interpolate(math.log(id_w), [math.log(j) for j in self.id_w], self.vgs)

    def cgg_w_at_density(self, id_w):
        if self.cgg_w is None:
            raise ValueError("the table has no gate capacitance")
        return self._interpolate(math.log(id_w), [math.log(j) for j in self.id_w], self.cgg_w)

    def gm_id_at_density(self, id_w):
        return self._interpolate(math.log(id_w), [math.log(j) for j in self.id_w], self.gm_id)


def load_tables(path, corner="tt"):
    groups = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            if row["corner"] != corner:
                continue
            key = (row["device"], float(row["l_um"]), float(row["vsb"]))
            groups.setdefault(key, []).append({k: float(row[k]) for k in ("vgs", "gm_id", "id_w", "cgg_w") if k in row})
    if not groups:
        raise ValueError(f"{path} holds no {corner} rows")
    return {key: Table(rows) for key, rows in groups.items()}


def fingers(width, finger_w):
    return max(1, round(width / finger_w))


def beta_multiplier_rs(tables, device, length, density, k, iterations=30):
    """RS that sets the branch density: I RS = VGS1 - VGS2, with M2 at density / K and VSB2 = I RS."""
    vgs1 = tables[(device, length, 0.0)].vgs_at_density(density)
    bulk_axis = sorted(v for d, l, v in tables if d == device and l == length)
    drop = 0.05
    for _ in range(iterations):
        # interpolate M2's VGS in VSB between the swept bulk biases
        lower = max(v for v in bulk_axis if v <= drop) if drop >= bulk_axis[0] else bulk_axis[0]
        upper = min((v for v in bulk_axis if v >= drop), default=bulk_axis[-1])
        vgs_lower = tables[(device, length, lower)].vgs_at_density(density / k)
        vgs_upper = tables[(device, length, upper)].vgs_at_density(density / k)
        share = 0.0 if upper == lower else (drop - lower) / (upper - lower)
        vgs2 = vgs_lower + share * (vgs_upper - vgs_lower)
        drop = vgs1 - vgs2
    return drop


def core_sizes(tables):
    """M1 from the branch current at the core's gm/ID, then the core as whole M1-density units."""
    table = tables[("nfet_01v8", CORE_L, 0.0)]
    gm_id = GM_CORE / I_CORE
    density = table.density_at_gm_id(gm_id)
    m = fingers(I_BRANCH / density, CORE_FINGER_W)
    unit_current = I_BRANCH / m
    unit_density = unit_current / CORE_FINGER_W
    unit_gm = table.gm_id_at_density(unit_density) * unit_current
    n = round(GM_CORE / unit_gm)
    m2_units = round(K * m * (1 + LEVEL_SHIFT_SHARE))
    sizes = [
        Size("xo_ref", "xm1", m * CORE_FINGER_W, CORE_L, m,
             f"gm/ID {gm_id:.1f} needs {density * 1e6:.2f} uA/um, so {I_BRANCH * 1e6:.0f} uA takes {m} core units"),
        Size("xo_ref", "xm2", m2_units * CORE_FINGER_W, CORE_L, m2_units,
             f"K = {K} times M1's units, and {LEVEL_SHIFT_SHARE:g} more for the level-shift current it carries"),
        Size("xo_core", "xm1", n * CORE_FINGER_W, CORE_L, n,
             f"{n} units of {unit_gm * 1e6:.0f} uS at {unit_current * 1e6:.0f} uA give {n * unit_gm * 1e3:.2f} mS "
             f"at {n * unit_current * 1e6:.0f} uA"),
    ]
    drop = beta_multiplier_rs(tables, "nfet_01v8", CORE_L, unit_density, K)
    return sizes, drop / (I_BRANCH * (1 + LEVEL_SHIFT_SHARE)), drop


def pmos_sizes(tables, unit_current):
    """Mirror unit of pfet_01v8_lvt: 2V* of copy and cascode within the budget, so gm/ID >= 4 / 2V*."""
    gm_id = 4 / TWO_VSTAR
    density = tables[("pfet_01v8_lvt", PMOS_L, 0.0)].density_at_gm_id(gm_id)
    unit_w = PMOS_ROUND_W * math.ceil(unit_current / density / PMOS_ROUND_W)
    copies = round(COPY_RATIO * BRANCH_UNITS)
    reason = f"gm/ID {gm_id:.1f} (2V* {TWO_VSTAR} V) at {unit_current * 1e6:.0f} uA needs {unit_current / density:.1f} um a unit"
    sizes = [Size("xo_ref", name, BRANCH_UNITS * unit_w, PMOS_L, BRANCH_UNITS, reason)
             for name in ("xmp1", "xmp2", "xmp3", "xmp4")]
    sizes.append(Size("xo_ref", "xmp6", LEVEL_SHIFT_UNITS * unit_w, PMOS_L, 1,
                      f"{LEVEL_SHIFT_UNITS:g} of a unit carries the level-shift current, "
                      f"{LEVEL_SHIFT_SHARE:g} of the branch"))
    sizes.append(Size("xo_isrc", "xmc", copies * unit_w, PMOS_L, copies, f"{copies} units against the reference's "
                      f"{BRANCH_UNITS}, {COPY_RATIO:g} times its current"))
    sizes.append(Size("xo_isrc", "xmk", CASCODE_SHARE * copies * unit_w, PMOS_L, copies,
                      f"{copies} fingers of {CASCODE_SHARE:g} of a unit, for the budget of XO"))
    return sizes


def amplifier_sizes(unit_w):
    """Folded cascode of xo_isrc: every device a fraction of the reference's unit of its type."""
    unit_current = I_BRANCH / BRANCH_UNITS
    cascode = AMPLIFIER_FOLD - AMPLIFIER_TAIL / 2
    nmos_fraction = AMPLIFIER_TAIL / unit_current
    sizes = [Size("xo_isrc", name, AMPLIFIER_INPUT_W, AMPLIFIER_INPUT_L, AMPLIFIER_INPUT_FINGERS,
                  f"{AMPLIFIER_INPUT_W * AMPLIFIER_INPUT_L:g} um2 of gate for an offset near 1.5 mV")
             for name in ("xnref", "xnfb")]
    sizes += [Size("xo_isrc", name, round(nmos_fraction * CORE_FINGER_W, 4), CORE_L, 1,
                   f"tail of {AMPLIFIER_TAIL * 1e6:g} uA, {nmos_fraction:g} of a core unit")
              for name in ("xnt", "xntc")]
    sizes += [Size("xo_isrc", name, round(AMPLIFIER_FOLD / unit_current * unit_w, 4), PMOS_L, MIRROR_FINGERS,
                   f"folding source of {AMPLIFIER_FOLD * 1e6:g} uA, {AMPLIFIER_FOLD / unit_current:g} of a mirror unit")
              for name in ("xpref", "xpfb")]
    sizes += [Size("xo_isrc", name, round(cascode / unit_current * unit_w, 4), PMOS_L, 1,
                   f"{cascode * 1e6:g} uA left by the folding source, {cascode / unit_current:g} of a mirror unit")
              for name in ("xpcref", "xpcfb")]
    sizes += [Size("xo_isrc", name, round(cascode / unit_current * CORE_FINGER_W, 4), CORE_L, fingers,
                   f"mirror of {cascode * 1e6:g} uA, {cascode / unit_current:g} of a core unit")
              for name, fingers in (("xnmref", MIRROR_FINGERS), ("xnmfb", MIRROR_FINGERS), ("xncref", 1), ("xncfb", 1))]
    sizes.append(Size("xo_isrc", "xnclamp", CLAMP_W, CORE_L, 1, "gate clamp, off in operation"))
    return sizes


def cascode_check(tables, cascode):
    """gm/ID of the source's cascode at the budget current, from the ss table at -40 C."""
    table = tables[("pfet_01v8_lvt", cascode.l, CASCODE_VSB)]
    gm_id = table.gm_id_at_density(I_CORE / cascode.w)
    return f"cascode {cascode.w:g}/{cascode.l:g}: gm/ID {gm_id:.1f} at ss_cold and {I_CORE * 1e6:.0f} uA, " \
           f"2V* {4 / gm_id:.2f} V"


def core_checks(tables, core):
    """Gate capacitance against the pin budget, and Rb from its share of the loss."""
    table = tables[("nfet_01v8", CORE_L, 0.0)]
    gate = table.cgg_w_at_density(I_CORE / core.w) * core.w
    rb = RB_LOSS_PER_SIEMENS / RB_LOSS_OHM
    return [
        f"core gate {gate * 1e12:.2f} pF against {CORE_GATE_BUDGET_F * 1e12:.1f} pF",
        f"Rb at least {rb / 1e3:.0f} kohm for {RB_LOSS_OHM:g} ohm of loss, "
        f"{rb / RES_HIGH_PO_SHEET:.0f} squares of res_high_po",
    ]


def buffer_check(inverters):
    """Delay of a minimum short-channel inverter into the clock load, against the half period."""
    rows = [r for r in inverters if float(r["l_um"]) == 0.15 and float(r["load_f"]) == CLK_LOAD_F]
    if not rows:
        raise ValueError("the inverter table has no 0.15 um row at the clock load")
    slowest = max(float(rows[0]["tphl_s"]), float(rows[0]["tplh_s"]))
    return f"clock buffer: a 1/2 inverter at L = 0.15 drives {CLK_LOAD_F * 1e15:.0f} fF in " \
           f"{slowest * 1e9:.2f} ns, {100 * slowest / HALF_PERIOD_S:.1f}% of the half period"


def cell_sizes(cell):
    """Instance name to (w, l, nf) for every MOS of a cell file."""
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or not any("fet_" in field for field in fields[1:]):
            continue
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        found[fields[0].lower()] = (float(params["w"]), float(params["l"]), int(float(params.get("nf", 1))))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tables")
    parser.add_argument("--check", action="store_true")
    args = parser.parse_args()
    tables = load_tables(Path(args.tables) / "gmid_tt.csv")
    slow_cold = load_tables(Path(args.tables) / "gmid_ss.csv", "ss")
    with open(Path(args.tables) / "inverter_tt.csv") as handle:
        inverters = list(csv.DictReader(handle))
    sizes, rs, drop = core_sizes(tables)
    sizes += pmos_sizes(tables, I_BRANCH / 2)
    unit_w = next(size.w for size in sizes if size.instance == "xmp1") / BRANCH_UNITS
    sizes += amplifier_sizes(unit_w)

    misses = 0
    for size in sizes:
        print(f"{size.cell:9} {size.instance:7} w={size.w:<7.4g} l={size.l:<5g} nf={size.nf:<3} {size.reason}")
        if args.check:
            actual = cell_sizes(size.cell).get(size.instance)
            if actual != (size.w, size.l, size.nf):
                print(f"  differs from cells/{size.cell}.spice: {actual}")
                misses += 1
    print(f"RS = {rs / 1e3:.2f} kohm ({drop * 1e3:.0f} mV at {I_BRANCH * (1 + LEVEL_SHIFT_SHARE) * 1e6:.0f} uA), "
          f"{rs / RES_HIGH_PO_SHEET:.1f} squares of res_high_po")
    core = next(size for size in sizes if size.cell == "xo_core")
    cascode = next(size for size in sizes if size.instance == "xmk")
    for line in core_checks(tables, core) + [cascode_check(slow_cold, cascode), buffer_check(inverters)]:
        print(line)
    if misses:
        sys.exit(f"{misses} sizes differ from the cells")


if __name__ == "__main__":
    main()
