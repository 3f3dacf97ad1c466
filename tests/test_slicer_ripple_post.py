import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "tools"))

import slicer_duty  # noqa: E402
import xomeasure as xm  # noqa: E402

VDD = 1.8
POINTS = 200
CYCLES = 57.6


def record(path, duty, swing=0.04, supply=-14e-6, cycles=CYCLES, amplitude=0.2):
    # the duty cycle of cycle k swings by swing with 2 MHz ripple, 8 cycles a period
    t = np.arange(0, cycles / slicer_duty.FREQUENCY, 1 / (slicer_duty.FREQUENCY * POINTS))
    cycle = np.floor(t * slicer_duty.FREQUENCY)
    phase = t * slicer_duty.FREQUENCY - cycle
    local = duty + swing * np.sin(2 * np.pi * (cycle + 0.3) / 8)
    ramp = 3 / POINTS
    rise = np.clip(0.5 + phase / ramp, 0, 1)
    fall = np.clip(0.5 - (phase - local) / ramp, 0, 1)
    clk = VDD * np.minimum(rise, fall)
    xi = 0.52 + amplitude * np.sin(2 * np.pi * slicer_duty.FREQUENCY * t)
    isup = supply * (1 + 0.3 * np.sin(2 * np.pi * 2e6 * t))
    np.savetxt(path, np.column_stack([t, xi, t, clk, t, isup]))


@pytest.mark.parametrize("duty", [0.46, 0.53])
def test_duty_over_whole_ripple_periods(tmp_path, duty):
    path = tmp_path / "ripple_200mv.txt"
    record(path, duty)
    measured, supply = slicer_duty.measure(path, 0.2, VDD, slicer_duty.RIPPLE_PERIODS)
    assert measured == pytest.approx(100 * duty, abs=0.02)
    assert supply == pytest.approx(14e-6, rel=1e-3)


def test_part_of_a_ripple_period_reads_off(tmp_path):
    # the same record over 20 periods misses the swing's mean, so the whole-period window matters
    path = tmp_path / "ripple_200mv.txt"
    record(path, 0.5)
    measured, _ = slicer_duty.measure(path, 0.2, VDD, 20)
    assert abs(measured - 50) > 0.2


def test_short_record_or_missing_edges_fail(tmp_path):
    path = tmp_path / "ripple_200mv.txt"
    record(path, 0.5, cycles=50)
    with pytest.raises(xm.MeasureError):
        slicer_duty.measure(path, 0.2, VDD, slicer_duty.RIPPLE_PERIODS)
    with pytest.raises(xm.MeasureError):
        slicer_duty.measure(tmp_path / "missing.txt", 0.2, VDD, slicer_duty.RIPPLE_PERIODS)


def test_wrong_amplitude_fails(tmp_path):
    path = tmp_path / "ripple_200mv.txt"
    record(path, 0.5, amplitude=0.1)
    with pytest.raises(xm.MeasureError):
        slicer_duty.measure(path, 0.2, VDD, slicer_duty.RIPPLE_PERIODS)


def test_run_names():
    assert slicer_duty.runs([]) == [("slicer_200mv", 200, False), ("slicer_500mv", 500, False), ("slicer_1000mv", 1000, False)]
    assert slicer_duty.runs(["ripple_200mv"]) == [("ripple_200mv", 200, True)]
    with pytest.raises(ValueError):
        slicer_duty.runs(["ripple_200"])
