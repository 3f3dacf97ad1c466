import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "tools"))

import clockgate_pulses as cg  # noqa: E402
import xomeasure as xm  # noqa: E402

VDD = 1.62
STEP = 50e-12
STOP = 230e-9
PERIOD = cg.PERIOD


def square(t, rises, falls):
    """A rail-to-rail wave through the given 50% crossings, with edges of three samples."""
    level = np.zeros_like(t)
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        stop = later[0] if later else np.inf
        up = np.clip((t - rise) / (2 * STEP) + 0.5, 0, 1)
        down = np.clip((stop - t) / (2 * STEP) + 0.5, 0, 1)
        level = np.maximum(level, np.minimum(up, down))
    return VDD * level


def run(offset, duty=0.5, gate="latch", spike=None):
    t = np.arange(0, STOP + STEP / 2, STEP)
    rises = [PERIOD / 2 + k * PERIOD for k in range(4)]
    falls = [rise + duty * PERIOD for rise in rises]
    en_fall = cg.EDGE + offset
    ready_fall = en_fall + 0.8e-9
    clk_raw = square(t, rises, falls)
    ready = square(t, [-1.0], [ready_fall])
    if gate == "latch":
        close = min(fall for fall in falls if fall > ready_fall)
        clk = square(t, [r for r in rises if r < close], falls)
    elif gate == "and":
        clk = np.minimum(clk_raw, ready)
    else:
        clk = clk_raw
    if spike is not None:
        clk = clk + 0.4 * VDD * (np.abs(t - spike) < 2 * STEP)
    en = square(t, [-1.0], [en_fall])
    isup = np.full_like(t, -2e-6)
    return t, [clk, clk_raw, en, ready, isup]


def write(path, runs):
    rows = []
    for t, vectors in runs:
        columns = []
        for vector in vectors:
            columns += [t, vector]
        rows.append(np.column_stack(columns))
    np.savetxt(path, np.vstack(rows))


@pytest.fixture
def runs3(monkeypatch):
    monkeypatch.setattr(cg, "RUNS", 3)


def test_whole_pulses_of_a_latch_gate(tmp_path, runs3):
    path = tmp_path / "clockgate.txt"
    write(path, [run(-1e-9), run(0.0), run(1e-9)])
    result = cg.figures(path, VDD)
    assert result["shortest_high_pct"] == pytest.approx(50, abs=0.01)
    assert result["shortest_low_pct"] == pytest.approx(50, abs=0.01)
    assert result["runts"] == 0
    assert result["earliest_en_fall_ns"] == pytest.approx(-1, abs=0.01)
    assert result["latest_en_fall_ns"] == pytest.approx(1, abs=0.01)
    assert result["run_supply_ua"] == pytest.approx(2.0, rel=1e-6)


def test_unequal_high_and_low_pulses(tmp_path, runs3):
    path = tmp_path / "clockgate.txt"
    write(path, [run(0.0, duty=0.4), run(0.5e-9, duty=0.4), run(1e-9, duty=0.4)])
    result = cg.figures(path, VDD)
    assert result["shortest_high_pct"] == pytest.approx(40, abs=0.01)
    assert result["shortest_low_pct"] == pytest.approx(60, abs=0.01)
    assert result["shortest_pulse_pct"] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("order", [(-0.3e-9, 1.2e-9, 0.0), (1.2e-9, 0.0, -0.3e-9)])
def test_and_gate_cut_pulse_in_either_order(tmp_path, runs3, order):
    # ready falls 0.8 ns after EN, so EN at -0.3 ns cuts the pulse to 0.5 ns
    path = tmp_path / "clockgate.txt"
    write(path, [run(offset, gate="and") for offset in order])
    result = cg.figures(path, VDD)
    assert result["shortest_high_pct"] == pytest.approx(100 * 0.5e-9 / PERIOD, abs=0.01)
    assert result["shortest_pulse_pct"] == result["shortest_high_pct"]


def test_runt_below_half_swing_is_counted(tmp_path, runs3):
    path = tmp_path / "clockgate.txt"
    write(path, [run(0.0), run(0.0, spike=170e-9), run(0.0)])
    result = cg.figures(path, VDD)
    assert result["runts"] == 1
    assert result["shortest_high_pct"] == pytest.approx(50, abs=0.01)


def test_gate_that_never_closes_fails(tmp_path, runs3):
    path = tmp_path / "clockgate.txt"
    write(path, [run(0.0), run(0.0, gate="open"), run(0.0)])
    with pytest.raises(xm.MeasureError):
        cg.figures(path, VDD)


def test_preset_that_did_not_hold_fails(tmp_path, runs3):
    t, vectors = run(0.0)
    vectors[3] = np.zeros_like(t)
    path = tmp_path / "clockgate.txt"
    write(path, [run(0.0), (t, vectors), run(0.0)])
    with pytest.raises(xm.MeasureError):
        cg.figures(path, VDD)


def test_wrong_run_count_fails(tmp_path, runs3):
    path = tmp_path / "clockgate.txt"
    write(path, [run(0.0), run(0.0)])
    with pytest.raises(xm.MeasureError):
        cg.figures(path, VDD)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(xm.MeasureError):
        cg.figures(tmp_path / "clockgate.txt", VDD)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0 0 0 0 0 0 0 0 0\ntran simulation(s) aborted\n")
    with pytest.raises(xm.MeasureError):
        cg.figures(garbled, VDD)
