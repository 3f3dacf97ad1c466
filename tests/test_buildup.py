import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import buildup  # noqa: E402
import xomeasure as xm  # noqa: E402

F = 15.998749e6
VDD = 1.8
LM = 19.8e-3
RM = 60.0
POINTS_PER_CYCLE = 40

# synthetic build-up
# exponential growth at RATE from START, joined at half the final amplitude to
# FINAL - OFFSET exp(-t / TAU), which gives the 90% and 99% times in closed form
RATE = 14000.0
START = 0.5e-6
FINAL = 1.66e-3


def envelope(t, tau, rate=RATE):
    join = math.log(0.5 * FINAL / START) / rate
    offset = 0.5 * FINAL * math.exp(join / tau)
    growing = START * np.exp(rate * t)
    settling = FINAL - offset * np.exp(-t / tau)
    return np.where(t < join, growing, settling), offset


def clock(t, phase, duty=0.5):
    """Rail-to-rail clock from a phase in cycles, with edges of a twentieth of a cycle."""
    fraction = phase % 1.0
    ramp = 0.05
    rise = np.clip(0.5 + fraction / ramp, 0, 1)
    fall = np.clip(0.5 - (fraction - duty) / ramp, 0, 1)
    wrap = np.clip(0.5 + (fraction - 1) / ramp, 0, 1)
    return VDD * np.maximum(np.minimum(rise, fall), wrap)


def record(tau=300e-6, stop=2e-3, clock_from=400e-6, settled_at=700e-6, early_ppm=300.0, ppm=0.0, duty=0.5):
    t = np.arange(0.0, stop + 0.5 / (F * POINTS_PER_CYCLE), 1 / (F * POINTS_PER_CYCLE))
    amplitude, offset = envelope(t, tau)
    im = amplitude * np.sin(2 * math.pi * F * t)

    # the clock dithers about mid-rail, then runs early_ppm fast, then at F (1 + ppm)
    frequency = F * (1 + 1e-6 * np.where(t < settled_at, early_ppm + ppm, ppm))
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(t))])
    dither = 0.5 * VDD + 0.04 * VDD * np.sin(2 * math.pi * phase)
    clk = np.where(t < clock_from, dither, clock(t, phase, duty))
    return t, im, clk, offset


@pytest.fixture(scope="module")
def measured():
    t, im, clk, offset = record()
    figures, _ = buildup.measure(t, im, clk, VDD, RM, LM, F)
    return figures, offset


# envelope

def test_cycle_envelope_refines_coarse_peaks():
    t = np.arange(0.0, 50 / F, 1 / (12 * F))
    v = 1e-3 * np.sin(2 * math.pi * F * t + 0.3)
    tc, amplitude = buildup.cycle_envelope(t, v)
    assert tc.size >= 48
    assert np.allclose(amplitude, 1e-3, rtol=2e-3)
    _, raw = xm.cycle_amplitudes(t, v, t[0], t[-1])
    assert np.min(raw) < 0.99e-3


def test_cycle_envelope_agrees_with_xomeasure():
    t = np.arange(0.0, 40 / F, 1 / (400 * F))
    v = 2e-4 * np.exp(3e5 * t) * np.sin(2 * math.pi * F * t + 0.7)
    tc, amplitude = buildup.cycle_envelope(t, v)
    tx, ax = xm.cycle_amplitudes(t, v, t[0], t[-1])
    same = np.abs(tc[:, None] - tx[None, :]) < 0.01 / F
    assert np.count_nonzero(same) >= 36
    rows, columns = np.nonzero(same)
    assert np.allclose(amplitude[rows], ax[columns], rtol=1e-4)


def test_growth_rate_and_rneg(measured):
    figures, _ = measured
    assert figures["growth_rate_per_s"] == pytest.approx(RATE, rel=0.005)
    assert figures["rneg_ohm"] == pytest.approx(2 * LM * RATE + RM, rel=0.005)
    assert figures["start_motional_ua"] == pytest.approx(1e6 * START, rel=0.01)


def test_start_amplitude_ignores_the_preset_step():
    t, im, clk, _ = record()
    im[:6] = [-1e-12, 1e-12, 2e-12, 1e-12, -1e-12, -2e-12]
    tc, amplitude = buildup.cycle_envelope(t, im)
    assert amplitude[0] < 1e-11
    figures, _ = buildup.measure(t, im, clk, VDD, RM, LM, F)
    assert figures["start_motional_ua"] == pytest.approx(1e6 * START, rel=0.01)


def test_decay_reads_below_rm():
    t = np.arange(0.0, 300e-6, 1 / (F * POINTS_PER_CYCLE))
    amplitude = 1e-4 * np.exp(-500.0 * t)
    tc, cycles = buildup.cycle_envelope(t, amplitude * np.sin(2 * math.pi * F * t))
    rate, _, _ = buildup.small_signal_rate(tc, cycles, 2e-6, 1.0)
    assert rate == pytest.approx(-500.0, rel=0.01)
    assert 2 * LM * rate + RM == pytest.approx(40.2, abs=0.5)


def test_settling_fit_known():
    t = np.linspace(1e-3, 2e-3, 2000)
    final, offset, tau, rms = buildup.fit_settling(t, 1.66e-3 - 4e-3 * np.exp(-t / 350e-6))
    assert final == pytest.approx(1.66e-3, rel=1e-6)
    assert offset == pytest.approx(4e-3, rel=1e-4)
    assert tau == pytest.approx(350e-6, rel=1e-4)
    assert rms < 1e-9


def test_settling_fit_of_a_straight_line_fails():
    t = np.linspace(1e-3, 2e-3, 200)
    with pytest.raises(xm.MeasureError):
        buildup.fit_settling(t, 1e-3 + 0.1 * t)


def test_final_amplitude_and_times(measured):
    figures, offset = measured
    tau = 300e-6
    assert figures["final_motional_ma"] == pytest.approx(1e3 * FINAL, rel=1e-4)
    assert figures["settling_tau_us"] == pytest.approx(1e6 * tau, rel=0.002)
    end = FINAL - offset * math.exp(-2e-3 / tau)
    assert figures["end_short_pct"] == pytest.approx(100 * (1 - end / FINAL), rel=0.02)
    assert figures["t90_us"] == pytest.approx(1e6 * tau * math.log(offset / (0.1 * FINAL)), abs=2.0)
    assert figures["t99_us"] == pytest.approx(1e6 * tau * math.log(offset / (0.01 * FINAL)), abs=2.0)
    assert "t99_extrapolated_us" not in figures


def test_settling_fit_window_moves_with_fit_from():
    t, im, clk, offset = record()
    late, _ = buildup.measure(t, im, clk, VDD, RM, LM, F, fit_from=1.5e-3)
    assert late["final_motional_ma"] == pytest.approx(1e3 * FINAL, rel=1e-4)
    assert late["settling_tau_us"] == pytest.approx(300.0, rel=0.005)
    assert late["first_edge_us"] == pytest.approx(400.0, abs=0.2)
    # a window that starts in the exponential growth is no settling curve
    early, _ = buildup.measure(t, im, clk, VDD, RM, LM, F, fit_from=0.2e-3)
    assert abs(early["settling_tau_us"] / 300.0 - 1) > 0.05


def test_99_percent_beyond_the_record_is_extrapolated():
    tau = 700e-6
    t, im, clk, offset = record(tau=tau)
    figures, _ = buildup.measure(t, im, clk, VDD, RM, LM, F)
    assert "t99_us" not in figures
    assert figures["t99_extrapolated_us"] == pytest.approx(1e6 * tau * math.log(offset / (0.01 * FINAL)), rel=0.01)
    assert figures["t99_extrapolated_us"] > 2000.0
    assert figures["final_motional_ma"] == pytest.approx(1e3 * FINAL, rel=1e-3)


def test_envelope_file(tmp_path, measured):
    t = np.arange(0.0, 400 / F, 1 / (F * POINTS_PER_CYCLE))
    tc, amplitude = buildup.cycle_envelope(t, 1e-3 * np.sin(2 * math.pi * F * t))
    rows = buildup.write_envelope(tmp_path / "envelope.csv", tc, amplitude)
    lines = (tmp_path / "envelope.csv").read_text().splitlines()
    assert lines[0] == "time_us,motional_ma"
    assert rows == len(lines) - 1 == tc.size // buildup.BLOCK_CYCLES
    assert float(lines[1].split(",")[1]) == pytest.approx(1.0, rel=1e-3)


# frequency and step bias

def test_frequency_and_follow(measured):
    figures, _ = measured
    assert figures["freq_error_ppm"] == pytest.approx(0.0, abs=0.05)
    assert figures["clk_follow_ppm"] == pytest.approx(0.0, abs=0.05)


def test_frequency_sign():
    t, im, clk, _ = record(ppm=-12.0)
    figures, _ = buildup.measure(t, im, clk, VDD, RM, LM, F)
    assert figures["freq_error_ppm"] == pytest.approx(-12.0, abs=0.05)
    assert figures["clk_follow_ppm"] == pytest.approx(-12.0, abs=0.05)


def test_step_bias_known(measured):
    figures, _ = measured
    w_h = 2 * math.pi / POINTS_PER_CYCLE
    assert figures["step_bias_ppm"] == pytest.approx(1e6 * w_h ** 2 / 12, rel=1e-3)
    bias = w_h ** 2 / 12
    assert figures["freq_error_corrected_ppm"] == pytest.approx(1e6 * bias / (1 - bias), rel=1e-3)


def test_step_bias_weighs_steps_by_time():
    # half the time at h, half at 2 h: (1 + 4) / 2 of the bias at h
    h = 0.5e-9
    t = np.concatenate([np.arange(0, 1001) * h, 1000 * h + np.arange(1, 501) * 2 * h])
    bias = buildup.step_bias(t, F, 0.0, t[-1])
    assert bias == pytest.approx(2.5 * (2 * math.pi * F * h) ** 2 / 12, rel=1e-9)


# clock

@pytest.mark.parametrize("duty", [0.3, 0.62])
def test_clock_edges_and_duty(duty):
    t = np.arange(0.0, 20 / F, 1 / (200 * F))
    rises, falls = buildup.clock_edges(t, clock(t, F * t, duty), VDD)
    _, periods, duties = buildup.clock_cycles(rises, falls)
    assert np.allclose(periods, 1 / F, rtol=1e-6)
    assert np.allclose(duties, 100 * duty, atol=0.05)
    assert rises[0] == pytest.approx(1 / F, rel=1e-3)


def test_clock_dithering_at_mid_rail_has_no_edges():
    t = np.arange(0.0, 20 / F, 1 / (200 * F))
    v = 0.5 * VDD + 0.35 * VDD * np.sin(2 * math.pi * F * t)
    rises, falls = buildup.clock_edges(t, v, VDD)
    assert rises.size == 0 and falls.size == 0


def test_clock_valid_after_the_period_settles(measured):
    # the clock starts at 400 us running 300 ppm fast and settles at 700 us, so a
    # 16-cycle window is within 100 ppm once at most 5 of its cycles are fast
    figures, _ = measured
    assert figures["clk_valid_us"] == pytest.approx(700.0 - 5e6 / F, abs=0.07)


def test_clock_valid_waits_for_the_duty_cycle():
    t, im, clk, _ = record(early_ppm=0.0)
    late = t > 1.2e-3
    t_late = t[late]
    clk[late] = clock(t_late, F * t_late, 0.43)
    clk[t > 1.5e-3] = clock(t[t > 1.5e-3], F * t[t > 1.5e-3], 0.5)
    rises, falls = buildup.clock_edges(t, clk, VDD)
    valid = buildup.clock_valid_time(rises, falls, 1 / F)
    assert valid == pytest.approx(1.5e-3, abs=1.5 / F)


def test_small_period_error_is_valid():
    t, im, clk, _ = record(early_ppm=60.0)
    figures, _ = buildup.measure(t, im, clk, VDD, RM, LM, F)
    assert figures["clk_valid_us"] == pytest.approx(400.0, abs=0.2)


def test_clock_that_never_settles_fails():
    t, im, clk, _ = record(settled_at=1.99e-3)
    with pytest.raises(xm.MeasureError):
        buildup.measure(t, im, clk, VDD, RM, LM, F)


# rawfile

def test_raw_case():
    data = buildup.read_raw(CASES / "ring.raw", {"a": "v(a)", "il": "i(l1)"})
    t, a = data["t"], data["a"]
    assert t.size > 200 and t[-1] == pytest.approx(2e-6)
    assert a[0] == pytest.approx(1.0, rel=1e-3)
    assert xm.frequency_hz(t, a, 0.0, 0.1e-6, 1.9e-6) == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-15)), rel=0.01)
    assert np.max(np.abs(data["il"])) == pytest.approx(math.sqrt(1e-9 / 1e-6), rel=0.05)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(xm.MeasureError):
        buildup.read_raw(tmp_path / "record.raw", {"a": "v(a)"})


def test_raw_missing_vector_fails():
    with pytest.raises(xm.MeasureError):
        buildup.read_raw(CASES / "ring.raw", {"clk": "v(clk)"})


def test_raw_truncated_fails(tmp_path):
    data = (CASES / "ring.raw").read_bytes()
    (tmp_path / "record.raw").write_bytes(data[:-100])
    with pytest.raises(xm.MeasureError):
        buildup.read_raw(tmp_path / "record.raw", {"a": "v(a)"})


def test_raw_garbled_header_fails(tmp_path):
    data = (CASES / "ring.raw").read_bytes().replace(b"No. Points:", b"No. Pints:")
    (tmp_path / "record.raw").write_bytes(data)
    with pytest.raises(xm.MeasureError):
        buildup.read_raw(tmp_path / "record.raw", {"a": "v(a)"})


def test_raw_text_file_fails(tmp_path):
    (tmp_path / "record.raw").write_text("0 1\n1 2\n")
    with pytest.raises(xm.MeasureError):
        buildup.read_raw(tmp_path / "record.raw", {"a": "v(a)"})


# READY against the slicer's clock

def steps(t, at):
    return np.where(t >= at, VDD, 0.0)


def test_ready_times_known():
    t = np.linspace(0.0, 200e-6, 200001)
    times = buildup.ready_times(t, steps(t, 50e-6), steps(t, 114e-6), steps(t, 114.03e-6), VDD, 60e-6)
    assert times["amp_ok_us"] == pytest.approx(50.0, abs=0.002)
    assert times["ready_us"] == pytest.approx(114.0, abs=0.002)
    assert times["clk_first_us"] == pytest.approx(114.03, abs=0.002)
    assert times["ready_margin_us"] == pytest.approx(54.0, abs=0.002)


def test_ready_before_the_clock_is_valid_fails():
    t = np.linspace(0.0, 200e-6, 200001)
    with pytest.raises(xm.MeasureError, match="before the clock is valid"):
        buildup.ready_times(t, steps(t, 50e-6), steps(t, 114e-6), steps(t, 115e-6), VDD, 120e-6)


def test_clk_before_ready_fails():
    t = np.linspace(0.0, 200e-6, 200001)
    with pytest.raises(xm.MeasureError, match="CLK pulses before READY"):
        buildup.ready_times(t, steps(t, 50e-6), steps(t, 114e-6), steps(t, 100e-6), VDD, 60e-6)


def test_ready_that_never_rises_fails():
    t = np.linspace(0.0, 200e-6, 200001)
    with pytest.raises(xm.MeasureError, match="ready never rises"):
        buildup.ready_times(t, steps(t, 50e-6), np.zeros_like(t), steps(t, 100e-6), VDD, 60e-6)
