import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INSTANCES = {"xo_ref_open": "xref.xloop", "xo_isrc_open": "xisrc.xloop"}
MODEL = re.compile(r"sky130_fd_pr__[np]fet\w*")


def transistors():
    found = []
    for cell in ("xo_ref", "xo_isrc"):
        subckt = None
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            words = line.split()
            if words[:1] == [".subckt"]:
                subckt = words[1]
            model = next((word for word in words if MODEL.fullmatch(word)), None)
            if model and subckt in INSTANCES:
                found.append(f"{INSTANCES[subckt]}.{words[0]}.m{model}")
    return found


def deck_devices():
    """Names in the headroom deck's device list, continuation lines joined."""
    text = (ROOT / "benches" / "headroom.sp").read_text().replace("\n+", " ")
    match = re.search(r"^set devices = \((.*?)\)", text, re.MULTILINE)
    assert match, "headroom.sp has no device list"
    return match.group(1).split()


def test_cells_hold_transistors():
    names = transistors()
    assert len(names) >= 24
    assert any(".xnfb." in name for name in names)


def test_headroom_bench_reads_every_transistor():
    missing = sorted(set(transistors()) - set(deck_devices()))
    assert not missing, f"headroom.sp does not read {missing}"


def test_headroom_bench_reads_no_stale_name():
    stale = sorted(set(deck_devices()) - set(transistors()))
    assert not stale, f"headroom.sp reads devices that the cells do not hold: {stale}"


def test_headroom_bench_reads_vds_and_vdsat_of_the_list():
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    assert "foreach device $devices" in deck
    assert "@m.{$device}[vds]" in deck
    assert "@m.{$device}[vdsat]" in deck
