import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ready" / "cosim.cir"
VVP = ROOT / "build" / "xo_ready_cosim.vvp"

# en and amp_ok rise at 10 ns, and clk_raw's first rising edge is at 31.25 ns
READY_S = 31.25e-9 + 1025 * 62.5e-9


def measures(vvp, folder):
    deck = folder / "cosim.cir"
    deck.write_text(DECK.read_text().replace("{vvp}", str(vvp)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)
    values = {}
    for name, value in re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M):
        values[name] = float(value)
    return values, result.stdout + result.stderr


def test_ready_and_outputs_through_d_cosim(tmp_path):
    assert VVP.is_file(), "run make cosim"
    values, log = measures(VVP, tmp_path)
    assert "failed" not in log
    assert values["run_rise"] == pytest.approx(10.1e-9, abs=0.5e-9)
    assert values["ready_rise"] == pytest.approx(READY_S, abs=2e-9)
    assert values["clk_before"] == pytest.approx(0, abs=1e-3)
    assert values["clk_after"] == pytest.approx(1.8, abs=1e-3)
    assert values["slicer_on_end"] == pytest.approx(1.8, abs=1e-3)

