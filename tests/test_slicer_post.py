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


def record(path, amplitude, duty, supply=-12e-6, swing=VDD):
    # clock edges are ramps of three samples, so interpolated crossings are exact
    points = 200
    t = np.arange(0, slicer_duty.CYCLES / slicer_duty.FREQUENCY + 1e-15, 1 / (slicer_duty.FREQUENCY * points))
    phase = (t * slicer_duty.FREQUENCY) % 1.0
    ramp = 3 / points
    split = (1 + duty) / 2
    ahead = np.where(phase < split, phase, phase - 1)
    rise = np.clip(0.5 + ahead / ramp, 0, 1)
    fall = np.clip(0.5 - (phase - duty) / ramp, 0, 1)
    clk = swing * np.where(phase < split, np.minimum(rise, fall), rise)
    xi = 0.55 + amplitude * np.sin(2 * np.pi * slicer_duty.FREQUENCY * t)
    isup = np.full_like(t, supply)
    np.savetxt(path, np.column_stack([t, xi, t, clk, t, isup]))


@pytest.mark.parametrize("duty", [0.46, 0.53])
def test_duty_and_supply(tmp_path, duty):
    path = tmp_path / "slicer_500mv.txt"
    record(path, 0.5, duty)
    measured, supply = slicer_duty.measure(path, 0.5, VDD)
    assert measured == pytest.approx(100 * duty, abs=0.01)
    assert supply == pytest.approx(12e-6, rel=1e-6)


def test_wrong_amplitude_fails(tmp_path):
    path = tmp_path / "slicer_500mv.txt"
    record(path, 0.25, 0.5)
    with pytest.raises(xm.MeasureError):
        slicer_duty.measure(path, 0.5, VDD)


def test_clock_short_of_the_rails_fails(tmp_path):
    path = tmp_path / "slicer_500mv.txt"
    record(path, 0.5, 0.5, swing=0.8 * VDD)
    with pytest.raises(xm.MeasureError):
        slicer_duty.measure(path, 0.5, VDD)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(xm.MeasureError):
        slicer_duty.measure(tmp_path / "slicer_200mv.txt", 0.2, VDD)
    garbled = tmp_path / "slicer_1000mv.txt"
    garbled.write_text("0 0.55 0 0 0\nrun aborted\n")
    with pytest.raises(xm.MeasureError):
        slicer_duty.measure(garbled, 1.0, VDD)


def test_short_record_fails(tmp_path):
    path = tmp_path / "slicer_500mv.txt"
    record(path, 0.5, 0.5)
    rows = np.loadtxt(path)
    np.savetxt(path, rows[: len(rows) // 2])
    with pytest.raises(xm.MeasureError):
        slicer_duty.measure(path, 0.5, VDD)
