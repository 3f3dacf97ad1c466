#!/usr/bin/env python3
"""Least VDS - max(VDSAT, 4 kT/q) over every transistor of xo_ref and xo_isrc, schematic or extracted."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import xomeasure as xm  # noqa: E402
from spicerun import SPICEINIT, SimulationError, bench_head, simulate  # noqa: E402

# instances in benches/lib/dut.spice
BLOCKS = {"xref": "xo_ref", "xisrc": "xo_isrc"}
MOS = re.compile(r"sky130_fd_pr__[np]fet_01v8\w*", re.I)
BOLTZMANN_OVER_CHARGE = 8.617333262e-5
# a dead bias chain has no headroom to speak of
LEAST_CORE_A = 50e-6


class NetlistError(Exception):
    pass


def subcircuits(text):
    """Subcircuit name to its instance lines, continuation lines joined, names in lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, name = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {name}")
            name = words[1].lower()
            found[name] = []
        elif keyword == ".ends":
            name = None
        elif name is not None and keyword.startswith("x"):
            found[name].append([word.lower() for word in words if "=" not in word])
    if name is not None:
        raise NetlistError(f"subcircuit {name} never ends")
    return found


def transistors(cells, cell, path):
    """(ngspice path, drain, source) of every MOS below cell, through nested subcircuits."""
    if cell not in cells:
        raise NetlistError(f"no subcircuit {cell} in the netlist")
    for words in cells[cell]:
        instance, nodes, model = words[0], words[1:-1], words[-1]
        if MOS.fullmatch(model):
            if len(nodes) != 4:
                raise NetlistError(f"{cell}: {instance} has {len(nodes)} terminals")
            yield f"@m.{'.'.join(path + [instance])}.m{model}", nodes[0], nodes[2]
        elif model in cells:
            yield from transistors(cells, model, path + [instance])


def devices(text):
    """Transistors of the bias blocks; a shorted dummy (drain on its source) is left out."""
    cells = subcircuits(text)
    found = [device for instance, cell in BLOCKS.items() for device in transistors(cells, cell, [instance])]
    kept = [name for name, drain, source in found if drain != source]
    if not kept:
        raise NetlistError("no transistor in the bias blocks")
    return kept, len(found) - len(kept)


def deck(names):
    reads = "\n".join(f"let vds = {name}[vds]\nlet vdsat = {name}[vdsat]\necho \"mos {name} $&vds $&vdsat\""
                      for name in names)
    return bench_head("xo16m bias headroom", "xmotional xi xo xtal_motional") + f"""\
.probe i(xisrc,4)

.control
op
let core = abs(i(xisrc:out))
echo "core $&core"
{reads}
.endc
.end
"""


def readings(log, names):
    """Core current and (vds, vdsat) of each named device, from the run's echo lines."""
    core, values = None, {}
    for line in log.splitlines():
        words = line.split()
        try:
            if words[:1] == ["core"] and len(words) == 2:
                core = float(words[1])
            elif words[:1] == ["mos"] and len(words) == 4:
                values[words[1]] = (float(words[2]), float(words[3]))
        except ValueError:
            raise NetlistError(f"unreadable line: {line}") from None
    missing = [name for name in names if name not in values]
    if core is None or missing:
        raise NetlistError(f"the run did not print {'the core current' if core is None else missing[:3]}")
    return core, values


def margins(values, celsius):
    """VDS less the larger of VDSAT and 4 kT/q, for each device, in V."""
    thermal = 4 * BOLTZMANN_OVER_CHARGE * (celsius + 273.15)
    return {name: abs(vds) - max(abs(vdsat), thermal) for name, (vds, vdsat) in values.items()}


def worst(found):
    """Device of the least margin, and that margin."""
    if not found:
        raise NetlistError("no margins")
    return min(found.items(), key=lambda item: item[1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    names, dummies = devices(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    simulate(folder, "headroom", deck(names))
    core, values = readings((folder / "headroom.log").read_text(errors="replace"), names)

    found = margins(values, float(os.environ["SIGNOFF_TEMP"]))
    for name, margin in sorted(found.items(), key=lambda item: item[1]):
        print(f"{1e3 * margin:8.1f} mV  {name}", file=sys.stderr)
    print(f"{len(names)} transistors, {dummies} shorted dummies left out", file=sys.stderr)
    if core < LEAST_CORE_A:
        print(f"the core current is {core:.3g} A: the bias chain is not running, no figure", file=sys.stderr)
        return 1
    xm.emit("min_margin_mv", 1e3 * worst(found)[1])
    xm.emit("core_ua", 1e6 * core)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, NetlistError, xm.MeasureError, KeyError, OSError, ValueError) as error:
        sys.exit(f"headroom: {error}")
