import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INSTANCES = {"xo_ref_open": "xref.xloop", "xo_isrc": "xisrc"}


def transistors():
    found = []
    for cell in ("xo_ref", "xo_isrc"):
        subckt = None
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words[:1] == [".subckt"]:
                subckt = words[1]
            model = next((word for word in words if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", word)), None)
            if model and subckt in INSTANCES:
                found.append(f"@m.{INSTANCES[subckt]}.{words[0]}.m{model}")
    return found


def test_cells_hold_transistors():
    assert len(transistors()) >= 10


def test_headroom_bench_reads_every_transistor():
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    missing = [name for name in transistors() if f"{name}[vds]" not in deck or f"{name}[vdsat]" not in deck]
    assert not missing, f"headroom.sp does not read {missing}"
