import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import ready_model as rm  # noqa: E402
import xomeasure as xm  # noqa: E402

VDD = 1.8
PERIOD = 1 / 16e6
STEP = PERIOD / 64


def logic(releases, resets, end, count=rm.COUNT, runt_at=None, hold_clk=False):
    """Waveforms of an ideal logic block: clk_raw, its reset run, READY after count cycles
    and CLK gated from the first falling edge after READY until the next reset."""
    t = np.arange(0.0, end, STEP)
    phase = (t / PERIOD) % 1.0
    clk_raw = np.where(phase < 0.5, VDD, 0.0)
    run = np.zeros_like(t)
    ready = np.zeros_like(t)
    clk = np.zeros_like(t)
    edges = np.arange(0.0, end, PERIOD)
    for release, reset in zip(releases, resets):
        run[(t >= release) & (t < reset)] = VDD
        after = edges[edges > release]
        rise = after[rm.SYNCHRONISER + count - 1]
        ready[(t >= rise) & (t < reset)] = VDD
        gate_from = rise + PERIOD / 2
        gate_to = reset if hold_clk else edges[edges > reset][0] - PERIOD / 2
        open_ = (t >= gate_from) & (t < gate_to)
        clk[open_] = clk_raw[open_]
    if runt_at is not None:
        cycle = np.floor(t / PERIOD)
        clk[(cycle == np.floor(runt_at / PERIOD)) & (phase >= 0.1)] = 0.0
    return {"t": t, "clk_raw": clk_raw, "clk": clk, "ready": ready, "en": run.copy(), "amp_ok": run.copy(), "run": run}


RELEASES = [0.3e-6, 80.1e-6]
RESETS = [70.0e-6 + PERIOD / 3, 150.0e-6]
FALLS, RISES, STOP = [RESETS[0]], [RELEASES[1]], 149e-6


def test_clean_sequence_passes():
    figures, failures = rm.check(logic(RELEASES, RESETS, 155e-6), VDD, FALLS, RISES, STOP)
    assert failures == []
    assert figures["ready_cycles_least"] == figures["ready_cycles_most"] == 1024
    assert figures["shortest_high_pct"] == pytest.approx(50, abs=2)
    assert figures["clk_late_us"] < 0.1


@pytest.mark.parametrize("count", [1023, 1025])
def test_wrong_count_caught(count):
    _, failures = rm.check(logic(RELEASES, RESETS, 155e-6, count=count), VDD, FALLS, RISES, STOP)
    assert any(f"after {count} counted cycles" in failure for failure in failures)


def test_runt_caught_in_either_run():
    for runt_at in (66.02e-6, 147.02e-6):
        figures, failures = rm.check(logic(RELEASES, RESETS, 155e-6, runt_at=runt_at), VDD, FALLS, RISES, STOP)
        assert figures["shortest_high_pct"] == pytest.approx(10, abs=2)
        assert any("shortest CLK high pulse" in failure for failure in failures)


def test_gate_cleared_at_the_reset_caught():
    # the first reset falls a third of a period into a high phase
    figures, failures = rm.check(logic(RELEASES, RESETS, 155e-6, hold_clk=True), VDD, FALLS, RISES, STOP)
    assert figures["shortest_high_pct"] == pytest.approx(100 / 3, abs=3)
    assert any("shortest CLK high pulse" in failure for failure in failures)


def test_clk_that_runs_on_after_reset_caught():
    data = logic(RELEASES, RESETS, 155e-6)
    keep = (data["t"] > RESETS[0]) & (data["t"] < RESETS[0] + 30e-6)
    data["clk"][keep] = data["clk_raw"][keep]
    _, failures = rm.check(data, VDD, FALLS, RISES, STOP)
    assert any("still high" in failure or "pulse" in failure for failure in failures)


def test_missing_ready_caught():
    data = logic(RELEASES, RESETS, 155e-6)
    data["ready"][:] = 0.0
    _, failures = rm.check(data, VDD, FALLS, RISES, STOP)
    assert any("READY rose 0 times" in failure for failure in failures)


def test_dead_clock_fails():
    data = logic(RELEASES, RESETS, 155e-6)
    data["clk_raw"][:] = 0.0
    with pytest.raises(xm.MeasureError):
        rm.check(data, VDD, FALLS, RISES, STOP)
