import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import headroom  # noqa: E402

NESTED = """* two levels, as the schematics nest
.subckt xo_ref vdd vss vbp
xloop vdd vss vbp inner
.ends xo_ref
.subckt inner vdd vss vbp
xmp1 p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2
+ ad=23.2 as=23.2 pd=41.16 ps=41.16
xrs p1 vss vss sky130_fd_pr__res_high_po w=1.41 l=14.5
.ends inner
* flat, as Magic extracts, with a shorted dummy
.subckt xo_isrc vdd vbp out
X0 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=40 l=1
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=40 l=1
.ends xo_isrc
"""


def test_devices_through_nesting_and_extraction():
    names, dummies = headroom.devices(NESTED)
    assert names == ["@m.xref.xloop.xmp1.msky130_fd_pr__pfet_01v8_lvt", "@m.xisrc.x0.msky130_fd_pr__pfet_01v8_lvt"]
    assert dummies == 1


def test_devices_of_the_cells():
    text = "\n".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in ("xo_ref", "xo_isrc"))
    names, dummies = headroom.devices(text)
    assert dummies == 0
    assert len(names) >= 12
    assert "@m.xisrc.xmc.msky130_fd_pr__pfet_01v8_lvt" in {name.replace(".xloop.", ".") for name in names}


@pytest.mark.parametrize("text", ["", NESTED.replace(".subckt xo_isrc", ".subckt other"),
                                  NESTED.replace(".ends inner", ""), NESTED.replace("xloop vdd vss vbp inner", "")
                                  .replace("X0 out", "X0 vdd")])
def test_bad_netlists_fail(text):
    with pytest.raises(headroom.NetlistError):
        headroom.devices(text)


def test_margin_known():
    # 4 kT/q at 27 C is 103.4 mV, at -40 C 80.4 mV
    found = headroom.margins({"weak": (0.3, 0.04), "strong": (-0.3, -0.15)}, 27.0)
    assert found["weak"] == pytest.approx(0.3 - 0.10344, abs=1e-4)
    assert found["strong"] == pytest.approx(0.15, abs=1e-9)
    assert headroom.margins({"weak": (0.3, 0.04)}, -40.0)["weak"] == pytest.approx(0.3 - 0.08035, abs=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    items = [("a", 0.12), ("b", 0.031), ("c", 0.2)][::order]
    assert headroom.worst(dict(items)) == ("b", 0.031)


def test_readings_known():
    log = "noise\ncore 2.5e-04\nmos @m.a 3.0e-01 5.0e-02\nmos @m.b -2.0e-01 -1.0e-01\n"
    core, values = headroom.readings(log, ["@m.a", "@m.b"])
    assert core == pytest.approx(250e-6)
    assert values == {"@m.a": (0.3, 0.05), "@m.b": (-0.2, -0.1)}


@pytest.mark.parametrize("log", ["core 2.5e-04\nmos @m.a 3.0e-01 5.0e-02\n", "mos @m.a 0.3 0.05\nmos @m.b 0.2 0.1\n",
                                 "core 2.5e-04\nmos @m.a 0.3 x\nmos @m.b 0.2 0.1\n"])
def test_readings_missing_or_garbled(log):
    with pytest.raises(headroom.NetlistError):
        headroom.readings(log, ["@m.a", "@m.b"])
