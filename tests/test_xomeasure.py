import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xomeasure as xm  # noqa: E402

F = 16e6
T = np.linspace(0.0, 40 / F, 40 * 400 + 1)


def sine(amplitude=0.5, offset=0.7, alpha=0.0):
    return offset + amplitude * np.exp(alpha * T) * np.sin(2 * math.pi * F * T)


def pulses(duty):
    phase = (T * F) % 1.0
    return np.where(phase < duty, 1.8, 0.0)


# frequency

def test_frequency_known():
    assert xm.frequency_hz(T, sine(), 0.7, 2 / F, 38 / F) == pytest.approx(F, rel=1e-6)


def test_frequency_half_rate_caught():
    slow = 0.7 + 0.5 * np.sin(math.pi * F * T)
    assert xm.frequency_hz(T, slow, 0.7, 2 / F, 38 / F) == pytest.approx(F / 2, rel=1e-6)


def test_fitted_frequency_known():
    assert xm.fitted_frequency_hz(T, sine(), 0.7, 2 / F, 38 / F) == pytest.approx(F, rel=1e-6)
    slow = 0.7 + 0.5 * np.sin(math.pi * F * T)
    assert xm.fitted_frequency_hz(T, slow, 0.7, 2 / F, 38 / F) == pytest.approx(F / 2, rel=1e-6)


def test_fitted_frequency_averages_crossing_errors():
    # the last of 40 crossings 1% of a period late: the first-to-last mean reads 250 ppm
    # slow, the fitted line about 6 / 40^2 of 1%, 37 ppm
    t = np.arange(0.0, 41 / F, 1 / (400 * F))
    v = np.sin(2 * math.pi * F * t)
    late = t > 39.5 / F
    v[late] = np.sin(2 * math.pi * F * (t[late] - 0.01 / F))
    assert xm.frequency_hz(t, v, 0.0, 0.5 / F, 40.5 / F) == pytest.approx(F * (1 - 250e-6), rel=10e-6)
    fitted = xm.fitted_frequency_hz(t, v, 0.0, 0.5 / F, 40.5 / F)
    assert fitted == pytest.approx(F * (1 - 37e-6), rel=5e-6)


def test_fitted_frequency_needs_three_rises():
    with pytest.raises(xm.MeasureError):
        xm.fitted_frequency_hz(T, sine(), 0.7, 2 / F, 3.5 / F)
    with pytest.raises(xm.MeasureError):
        xm.fitted_frequency_hz(T, np.full_like(T, 0.7), 0.7, 2 / F, 38 / F)


# duty cycle

@pytest.mark.parametrize("duty", [0.3, 0.62])
def test_duty_known(duty):
    v = 0.9 + 0.9 * np.tanh(50 * (np.cos(2 * math.pi * (T * F - duty / 2)) - math.cos(math.pi * duty)))
    assert xm.duty_pct(T, v, 0.9, 2 / F, 38 / F) == pytest.approx(100 * duty, abs=0.2)


def test_duty_inverted_edges():
    v = 1.8 - pulses(0.3) + 0.001 * np.sin(2 * math.pi * 3 * F * T)
    assert xm.duty_pct(T, v, 0.9, 2 / F, 38 / F) == pytest.approx(70.0, abs=0.5)


def test_duty_needs_two_rises():
    with pytest.raises(xm.MeasureError):
        xm.duty_pct(T, np.full_like(T, 1.8), 0.9, 2 / F, 38 / F)


# envelope

def test_cycle_amplitudes_known():
    tc, amp = xm.cycle_amplitudes(T, sine(0.25), 2 / F, 38 / F)
    assert tc.size >= 34
    assert np.allclose(amp, 0.25, rtol=2e-3)


@pytest.mark.parametrize("alpha", [2e5, -3e5])
def test_growth_rate_sign_and_size(alpha):
    tc, amp = xm.cycle_amplitudes(T, sine(0.1, alpha=alpha), 2 / F, 38 / F)
    assert xm.growth_rate(tc, amp) == pytest.approx(alpha, rel=0.01)


def test_drift_known():
    tc = np.linspace(0, 1e-5, 101)
    up = 1.0 + 0.01 * tc / tc[-1]
    assert xm.drift_pct(tc, up) == pytest.approx(100 * 0.01 / 1.005, rel=1e-6)
    assert xm.drift_pct(tc, up[::-1]) == pytest.approx(-100 * 0.01 / 1.005, rel=1e-6)


def test_growth_rejects_zero_amplitude():
    with pytest.raises(xm.MeasureError):
        xm.growth_rate([0, 1, 2], [1.0, 0.0, 1.0])


# settling and ripple

def test_settle_error_worst_in_both_orders():
    t = np.linspace(0, 1, 11)
    early = np.array([0, 0, 0, 0, 1.20, 1.05, 1.0, 1.0, 1.0, 1.0, 1.0])
    late = np.array([0, 0, 0, 0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.05, 1.20])
    assert xm.settle_error_pct(t, early, 1.0, 0.35) == pytest.approx(20.0)
    assert xm.settle_error_pct(t, late, 1.0, 0.35) == pytest.approx(20.0)
    assert xm.settle_error_pct(t, early, 1.0, 0.45) == pytest.approx(5.0)


def test_settle_error_dead_reference_reads_high():
    t = np.linspace(0, 1, 11)
    assert xm.settle_error_pct(t, np.full(11, 1e-9), 250e-6, 0.5) == pytest.approx(100.0, abs=0.01)


def test_settle_error_negative_reference():
    t = np.linspace(0, 1, 11)
    assert xm.settle_error_pct(t, np.full(11, -1.1), -1.0, 0.5) == pytest.approx(10.0)


def test_window_mean_uneven_steps():
    t = np.array([0.0, 0.1, 0.2, 1.0, 2.0])
    x = np.array([0.0, 0.0, 2.0, 2.0, 2.0])
    assert xm.window_mean(t, x, 0.0, 2.0) == pytest.approx(1.85)
    assert xm.window_mean(t, x[::-1], 0.0, 2.0) == pytest.approx(0.6)


def test_ripple_known():
    t = np.linspace(0, 1e-6, 1001)
    x = 250e-6 * (1 + 0.004 * np.sin(2 * math.pi * 2e6 * t))
    assert xm.ripple_pct(t, x, 0, 1e-6) == pytest.approx(0.8, rel=1e-3)


# bad input

def test_window_outside_record():
    with pytest.raises(xm.MeasureError):
        xm.frequency_hz(T, sine(), 0.7, 2 / F, 80 / F)


def test_non_finite_input():
    v = sine()
    v[100] = np.nan
    with pytest.raises(xm.MeasureError):
        xm.frequency_hz(T, v, 0.7, 2 / F, 38 / F)


def test_emit_refuses_nan(capsys):
    with pytest.raises(xm.MeasureError):
        xm.emit("x", float("nan"))
    xm.emit("rneg_ohm", 512.25)
    assert capsys.readouterr().out == "rneg_ohm = 512.25\n"


# wrdata files

def test_load_wrdata_roundtrip(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" 0.0 1.0 0.0 -2.0\n 1e-9 1.5 1e-9 -2.5\n")
    data = xm.load_wrdata(path, ["a", "b"])
    assert list(data["t"]) == [0.0, 1e-9]
    assert list(data["a"]) == [1.0, 1.5]
    assert list(data["b"]) == [-2.0, -2.5]


def test_load_wrdata_missing(tmp_path):
    with pytest.raises(xm.MeasureError):
        xm.load_wrdata(tmp_path / "none.dat", ["a"])


@pytest.mark.parametrize("text", ["", "0.0 1.0\n1e-9 oops\n", "0.0 1.0 0.0\n", "0.0 nan\n"])
def test_load_wrdata_garbled(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(xm.MeasureError):
        xm.load_wrdata(path, ["a"] if text.count(" ") < 3 else ["a", "b"])


def test_record_window_clips_within_slack_and_fails_outside():
    t = np.linspace(1e-6, 10e-6, 1000)
    assert xm.record_window(t, 0.99e-6, 10.01e-6, 0.02e-6) == (1e-6, 10e-6)
    assert xm.record_window(t, 2e-6, 9e-6, 0.0) == (2e-6, 9e-6)
    with pytest.raises(xm.MeasureError):
        xm.record_window(t, 0.5e-6, 9e-6, 0.02e-6)
    with pytest.raises(xm.MeasureError, match="search_2: record"):
        xm.record_window(t, 2e-6, 10.5e-6, 0.02e-6, "search_2: record")


# pulse widths and the time a line settles low
# the square waves' edges fall on a grid of 400 points a cycle, so a width is
# known to one step at each of its two edges

GRID = 2 / (400 * F)

def test_pulse_widths_known():
    high, low = xm.pulse_widths(T, pulses(0.3), 0.9)
    assert high == pytest.approx(np.full(high.size, 0.3 / F), abs=GRID)
    assert low == pytest.approx(np.full(low.size, 0.7 / F), abs=GRID)


def test_pulse_widths_inverted_swaps_high_and_low():
    high, low = xm.pulse_widths(T, 1.8 - pulses(0.3), 0.9)
    assert high.min() == pytest.approx(0.7 / F, abs=GRID)
    assert low.min() == pytest.approx(0.3 / F, abs=GRID)


def test_pulse_widths_finds_a_runt_in_either_place():
    for runt_cycle in (3, 30):
        v = pulses(0.5)
        phase = (T * F) % 1.0
        cycle = np.floor(T * F)
        v[(cycle == runt_cycle) & (phase >= 0.05)] = 0.0
        high, _ = xm.pulse_widths(T, v, 0.9)
        assert high.min() == pytest.approx(0.05 / F, abs=GRID)
        assert high.max() == pytest.approx(0.5 / F, abs=GRID)


def test_low_from_last_fall():
    v = np.where(T < 20.2 / F, pulses(0.5), 0.0)
    assert xm.low_from(T, v, 0.9, 10 / F, 30 / F) == pytest.approx(20.2 / F, abs=GRID)


def test_low_from_already_low_is_the_event():
    v = np.where(T < 5 / F, pulses(0.5), 0.0)
    assert xm.low_from(T, v, 0.9, 10 / F, 30 / F) == pytest.approx(10 / F)


def test_low_from_still_high_fails():
    with pytest.raises(xm.MeasureError):
        xm.low_from(T, pulses(0.5), 0.9, 10 / F, 30.25 / F)
    with pytest.raises(xm.MeasureError):
        xm.low_from(T, np.zeros_like(T), 0.9, 10 / F, 50 / F)


# clock edges in each cycle of a reference

@pytest.mark.parametrize("shift", [0.0, 0.25, 0.5, 0.999])
def test_edges_per_cycle_one_each_at_any_phase(shift):
    clock = np.roll(pulses(0.5), int(round(shift * 400)))
    counts = xm.edges_per_cycle(T, sine(), 0.7, clock, 0.9, 2 / F, 38 / F)
    assert counts.size in (35, 36) and np.all(counts == 1)


@pytest.mark.parametrize("shift", [0.1, 0.6])
def test_edges_per_cycle_window_to_the_record_end(shift):
    # the reference's last rising crossing lies just inside the record, and the cycles
    # moved toward the clock's phase must still end inside it
    lead = 0.002
    reference = 0.7 + 0.5 * np.sin(2 * math.pi * F * (T + lead / F))
    clock = np.roll(pulses(0.5), int(round((shift - lead) * 400)))
    counts = xm.edges_per_cycle(T, reference, 0.7, clock, 0.9, 2 / F, T[-1])
    assert counts.size >= 36 and np.all(counts == 1)


def test_edges_per_cycle_missing_and_doubled_edges():
    v = pulses(0.5)
    cycle = np.floor(T * F)
    phase = (T * F) % 1.0
    v[cycle == 10] = 0.0
    v[(cycle == 20) & (phase > 0.6) & (phase < 0.8)] = 1.8
    counts = xm.edges_per_cycle(T, sine(), 0.7, v, 0.9, 2 / F, 38 / F)
    assert sorted(counts)[0] == 0 and sorted(counts)[-1] == 2
    assert np.count_nonzero(counts != 1) == 2


def test_edges_per_cycle_stopped_clock():
    counts = xm.edges_per_cycle(T, sine(), 0.7, np.zeros_like(T), 0.9, 2 / F, 38 / F)
    assert np.all(counts == 0)


def test_edges_per_cycle_needs_cycles():
    with pytest.raises(xm.MeasureError):
        xm.edges_per_cycle(T, np.full_like(T, 0.7), 0.7, pulses(0.5), 0.9, 2 / F, 38 / F)
