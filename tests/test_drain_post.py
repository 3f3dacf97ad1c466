import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "tools"))

import drain_pulses as dp  # noqa: E402
import xomeasure as xm  # noqa: E402

VDD = 1.8
STEP = 100e-12
PERIOD = dp.PERIOD
RUNNING_UA = 13.0


def wave(t, rises, falls, high_at_start=False):
    """Rail-to-rail wave through the given 50% crossings, with edges of two samples."""
    edges = sorted([(time, 1.0) for time in rises] + [(time, 0.0) for time in falls])
    level = np.full_like(t, 1.0 if high_at_start else 0.0)
    for time, target in edges:
        ramp = np.clip((t - time) / (2 * STEP) + 0.5, 0, 1)
        level = np.where(t >= time - STEP, level + (target - level) * ramp, level)
    return VDD * level


def phase_run(offset, early_ns=0.0, off_ua=0.02, gate="closes", amplitude=0.2, stop=1.5e-6, coupled_ua=0.0):
    """EN falls offset after 250 ns; the first rise after it comes early_ns early, as the park pulls."""
    t = np.arange(0, stop + STEP / 2, STEP)
    fall = dp.EN_FALL + offset
    rises = [PERIOD / 2 + k * PERIOD for k in range(int(stop / PERIOD) + 1)]
    falls = [rise + PERIOD / 2 for rise in rises]
    closing = min(f for f in falls if f > fall + 1e-9)
    rises = [r for r in rises if r < closing]
    falls = [f for f in falls if f <= closing]
    later = [k for k, r in enumerate(rises) if r > fall]
    if later:
        rises[later[0]] -= early_ns * 1e-9
    clk_raw = wave(t, rises, falls)
    clk = clk_raw if gate == "closes" else wave(t, rises + [closing + PERIOD / 2], falls)
    slicer_on = wave(t, [], [closing + 0.5e-9], high_at_start=True)
    if gate == "stays":
        slicer_on = np.full_like(t, VDD)
    ready = wave(t, [], [fall + 0.8e-9], high_at_start=True)
    en = wave(t, [], [fall], high_at_start=True)
    xi = 0.52 + amplitude * np.sin(2 * np.pi * t / PERIOD)
    islicer = np.where(t < closing + 1e-9, RUNNING_UA, off_ua) * 1e-6
    islicer = islicer + coupled_ua * 1e-6 * np.cos(2 * np.pi * t / PERIOD)
    return t, [clk, clk_raw, en, ready, slicer_on, xi, islicer]


def rest_run(off_us=2.3, pulses=3, off_ua=0.02, drift_ua=0.0, start_high=True):
    """Resting input, EN low: the slicer rings slowly until its first falling edge clears the flop."""
    t = np.arange(0, dp.REST_STOP + STEP / 2, 1e-9)
    off = off_us * 1e-6
    spacing = off / pulses
    rises = [off - spacing * k - 0.4 * spacing for k in range(pulses)]
    falls = [rise + 0.4 * spacing for rise in rises]
    clk = wave(t, rises, falls)
    slicer_on = wave(t, [], [off + 1e-9], high_at_start=start_high)
    low = np.zeros_like(t)
    xi = np.full_like(t, 0.52)
    islicer = np.where(t < off, RUNNING_UA, off_ua) * 1e-6 + drift_ua * 1e-6 * t / t[-1]
    return t, [clk, clk, low, low, slicer_on, xi, islicer]


def write(path, runs):
    rows = []
    for t, vectors in runs:
        rows.append(np.column_stack([column for vector in vectors for column in (t, vector)]))
    np.savetxt(path, np.vstack(rows))


def folder(tmp_path, phases, rest):
    write(tmp_path / "drain_phases.txt", phases)
    write(tmp_path / "drain_rest.txt", [rest])
    return tmp_path


@pytest.fixture
def phases3(monkeypatch):
    monkeypatch.setattr(dp, "PHASES", 3)


def test_whole_pulses_and_currents(tmp_path, phases3):
    runs = [phase_run(offset) for offset in (2e-9, 20e-9, 40e-9)]
    result = dp.figures(folder(tmp_path, runs, rest_run()), VDD)
    assert result["shortest_high_pct"] == pytest.approx(50, abs=0.01)
    assert result["shortest_low_pct"] == pytest.approx(50, abs=0.01)
    assert result["runts"] == 0
    assert result["drain_current_ua"] == pytest.approx(0.02, rel=1e-6)
    assert result["rest_off_us"] == pytest.approx(2.301, abs=1e-4)
    assert result["rest_pulses"] == 3
    assert result["rest_current_ua"] == pytest.approx(0.02, rel=1e-6)

    # EN at 252 ns: the gate closes on the falling edge at 312.5 ns
    assert result["latest_off_ns"] == pytest.approx(312.5 + 0.5 - 252, abs=0.01)


@pytest.mark.parametrize("order", [(0.0, 12.5), (12.5, 0.0)])
def test_park_shortened_low_pulse_in_either_order(tmp_path, phases3, order):
    # a rise 12.5 ns early leaves a low pulse of 18.75 ns, 30% of the period
    runs = [phase_run(2e-9, early_ns=order[0]), phase_run(20e-9), phase_run(10e-9, early_ns=order[1])]
    result = dp.figures(folder(tmp_path, runs, rest_run()), VDD)
    assert result["shortest_low_pct"] == pytest.approx(30, abs=0.01)
    assert result["shortest_pulse_pct"] == pytest.approx(30, abs=0.01)
    assert result["shortest_high_pct"] == pytest.approx(50, abs=0.01)


@pytest.mark.parametrize("drain, rest", [(0.5, 0.03), (0.03, 0.5)])
def test_greatest_off_current_in_either_case(tmp_path, phases3, drain, rest):
    runs = [phase_run(5e-9, off_ua=drain), phase_run(20e-9, off_ua=0.01), phase_run(35e-9)]
    result = dp.figures(folder(tmp_path, runs, rest_run(off_ua=rest)), VDD)
    assert result["drain_current_ua"] == pytest.approx(drain, rel=1e-6)
    assert result["rest_current_ua"] == pytest.approx(rest, rel=1e-6)
    assert result["off_current_ua"] == pytest.approx(0.5, rel=1e-6)


def test_current_returned_to_the_supply_reads_as_magnitude(tmp_path, phases3):
    runs = [phase_run(offset, off_ua=-0.04) for offset in (5e-9, 20e-9, 35e-9)]
    result = dp.figures(folder(tmp_path, runs, rest_run()), VDD)
    assert result["drain_current_ua"] == pytest.approx(0.04, rel=1e-6)


def test_current_coupled_from_the_pin_averages_out(tmp_path, phases3):
    runs = [phase_run(offset, coupled_ua=0.3) for offset in (5e-9, 20e-9, 35e-9)]
    result = dp.figures(folder(tmp_path, runs, rest_run()), VDD)
    assert result["drain_current_ua"] == pytest.approx(0.02, abs=1e-4)


def test_rest_pulse_count_and_time(tmp_path, phases3):
    runs = [phase_run(offset) for offset in (5e-9, 20e-9, 35e-9)]
    result = dp.figures(folder(tmp_path, runs, rest_run(off_us=4.0, pulses=7)), VDD)
    assert result["rest_off_us"] == pytest.approx(4.001, abs=1e-4)
    assert result["rest_pulses"] == 7


@pytest.mark.parametrize("gate", ["open", "stays"])
def test_clock_or_slicer_left_running_fails(tmp_path, phases3, gate):
    runs = [phase_run(5e-9), phase_run(20e-9, gate=gate), phase_run(35e-9)]
    with pytest.raises(xm.MeasureError):
        dp.figures(folder(tmp_path, runs, rest_run()), VDD)


def test_wrong_amplitude_fails(tmp_path, phases3):
    runs = [phase_run(5e-9), phase_run(20e-9, amplitude=0.1), phase_run(35e-9)]
    with pytest.raises(xm.MeasureError):
        dp.figures(folder(tmp_path, runs, rest_run()), VDD)


def test_short_run_fails(tmp_path, phases3):
    runs = [phase_run(5e-9), phase_run(20e-9, stop=1.0e-6), phase_run(35e-9)]
    with pytest.raises(xm.MeasureError):
        dp.figures(folder(tmp_path, runs, rest_run()), VDD)


def test_wrong_run_count_fails(tmp_path, phases3):
    runs = [phase_run(5e-9), phase_run(20e-9)]
    with pytest.raises(xm.MeasureError):
        dp.figures(folder(tmp_path, runs, rest_run()), VDD)


@pytest.mark.parametrize("rest", [
    {"start_high": False},
    {"off_us": 9.5},
    {"drift_ua": 5.0},
])
def test_resting_run_without_a_figure_fails(tmp_path, phases3, rest):
    # preset lost, slicer off too late to read its current, current still moving
    runs = [phase_run(offset) for offset in (5e-9, 20e-9, 35e-9)]
    with pytest.raises(xm.MeasureError):
        dp.figures(folder(tmp_path, runs, rest_run(**rest)), VDD)


def test_missing_or_garbled_record_fails(tmp_path, phases3):
    with pytest.raises(xm.MeasureError):
        dp.figures(tmp_path, VDD)
    write(tmp_path / "drain_phases.txt", [phase_run(offset) for offset in (5e-9, 20e-9, 35e-9)])
    (tmp_path / "drain_rest.txt").write_text((ROOT / "tests" / "cases" / "drain_garbled.txt").read_text())
    with pytest.raises(xm.MeasureError):
        dp.figures(tmp_path, VDD)


def test_clock_starting_between_the_rails_rests_low_from_the_turn_off(tmp_path, phases3):
    # clk_raw starts at 0.75 V, under vdd/2, and decays without a crossing while the
    # slicer turns off at 15 ns; it must read as resting low from then on
    runs = [phase_run(offset) for offset in (2e-9, 20e-9, 40e-9)]
    t, (clk, _, en, ready, slicer_on, xi, islicer) = rest_run(off_us=0.015, pulses=1)
    raw = 0.75 * np.exp(-t / 5e-9)
    result = dp.figures(folder(tmp_path, runs, (t, [clk, raw, en, ready, slicer_on, xi, islicer])), VDD)
    assert result["rest_off_us"] == pytest.approx(0.016, abs=2e-3)
    late = raw.copy()
    late[(t > 3e-6) & (t < 3.1e-6)] = 0.6
    with pytest.raises(dp.xm.MeasureError, match="clk_raw does not rest low"):
        dp.figures(folder(tmp_path, runs, (t, [clk, late, en, ready, slicer_on, xi, islicer])), VDD)
