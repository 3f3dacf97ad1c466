import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import steady  # noqa: E402
import xomeasure as xm  # noqa: E402

# synthetic oscillator
# logistic envelope dA/dt = r (1 - A / A*) A from the preset current, and pins that
# settle from their held level to their oscillating mean
RATE = 2500.0
POINTS_PER_CYCLE = 64
RM = 60.0
PIN_OSCILLATING_V = 0.54
PIN_TAU_S = 3e-6
HOLD_REST_V = 0.4
HOLD_PER_A = 200.0


def synthetic(current, pins, start, stop, equilibrium, duty=0.47, frequency=16e6, supply=-300e-6,
              drift=0.0, rate=RATE, clock_ppm=0.0, ready_falls=None, clock_gap=None):
    t = np.arange(start, stop + 1e-15, steady.PERIOD_S / POINTS_PER_CYCLE)
    amplitude = equilibrium / (1 + (equilibrium / current - 1) * np.exp(-rate * t)) * (1 + drift * t / stop)
    im = amplitude * np.sin(2 * np.pi * frequency * t)

    # clock edges are ramps of three samples, so interpolated crossings are exact
    ramp = 3 / POINTS_PER_CYCLE
    # the clock lags the motional current by a quarter cycle, as the slicer's delay and XI's
    # phase put it, so no edge sits on a zero crossing of the current
    phase = (t * frequency * (1 + 1e-6 * clock_ppm) - 0.25) % 1.0
    split = (1 + duty) / 2
    ahead = np.where(phase < split, phase, phase - 1)
    rise = np.clip(0.5 + ahead / ramp, 0, 1)
    fall = np.clip(0.5 - (phase - duty) / ramp, 0, 1)
    clk = 1.8 * np.where(phase < split, np.minimum(rise, fall), rise)
    if clock_gap is not None:
        clk[(t >= clock_gap) & (t < clock_gap + 2 * steady.PERIOD_S)] = 0.0
    isup = np.full_like(t, supply)
    ready = np.full_like(t, 1.8) if ready_falls is None else np.where(t < ready_falls, 1.8, 0.0)
    # the detector's peak rises with the amplitude
    hold = HOLD_REST_V + HOLD_PER_A * amplitude

    xi = PIN_OSCILLATING_V + (pins[0] - PIN_OSCILLATING_V) * np.exp(-t / PIN_TAU_S)
    xo = PIN_OSCILLATING_V + (pins[1] - PIN_OSCILLATING_V) * np.exp(-t / PIN_TAU_S)
    return np.column_stack([t, im, t, clk, t, isup, t, xi, t, xo, t, ready, t, hold])


def parse(text):
    current = float(re.search(r"i0=(\S+)", text).group(1))
    held = re.search(r"^\.ic v\(xi\)=(\S+) v\(xo\)=(\S+)$", text, re.M)
    peak = re.search(r"v\(xdetect\.hold\)=(\S+)", text)
    pins = (float(held.group(1)), float(held.group(2)), float(peak.group(1)))
    stop, start = (float(x) for x in re.search(r"^tran \S+ (\S+) (\S+)", text, re.M).groups())
    return current, pins, start, stop


def step_bias(frequency):
    """The trapezoidal rule's slowing at the synthetic step, (w h)^2 / 12."""
    return (2 * np.pi * frequency * steady.PERIOD_S / POINTS_PER_CYCLE) ** 2 / 12


def fake_simulator(equilibrium, **options):
    runs = []

    def simulate(folder, name, text):
        current, pins, start, stop = parse(text)
        runs.append((name, current, pins, text))
        record = synthetic(current, pins, start, stop, equilibrium, **options)
        np.savetxt(folder / f"{name}.txt", record)
        (folder / f"{name}.txt.rm").write_text(f"{RM}\n")
        return 0.0

    return simulate, runs


def figures(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    return tmp_path


# search

@pytest.mark.parametrize("equilibrium", [0.8e-3, 1.7e-3, 2.6e-3])
def test_search_finds_equilibrium(folder, monkeypatch, equilibrium):
    simulate, runs = fake_simulator(equilibrium)
    monkeypatch.setattr(steady, "simulate", simulate)
    point, points = steady.search(steady.Bench("steady", folder).measure)
    assert point.amplitude == pytest.approx(equilibrium, rel=steady.AMPLITUDE_TOLERANCE)
    assert point.settled and abs(point.rate) <= steady.RATE_TOLERANCE
    assert len(runs) <= steady.SEARCH_RUNS


def test_later_runs_hold_the_pins_at_the_last_means(folder, monkeypatch):
    simulate, runs = fake_simulator(1.7e-3)
    monkeypatch.setattr(steady, "simulate", simulate)
    _, points = steady.search(steady.Bench("steady", folder).measure)
    assert runs[0][2] == pytest.approx(steady.FIRST_PINS)
    for before, (_, _, pins, _) in zip(points, runs[1:]):
        assert pins == pytest.approx((before.xi, before.xo, before.hold), abs=1e-5)
    assert points[-1].hold == pytest.approx(HOLD_REST_V + HOLD_PER_A * points[-1].amplitude, rel=1e-3)


def test_every_run_presets_ready(folder, monkeypatch):
    simulate, runs = fake_simulator(1.7e-3)
    monkeypatch.setattr(steady, "simulate", simulate)
    steady.search(steady.Bench("steady", folder).measure)
    for _, _, _, text in runs:
        assert ".param running=1\n" in text
        assert f".include {steady.READY_PRESETS}\n" in text
    presets = steady.READY_PRESETS.read_text()
    for flop in ("xsync_0", "xsync_1", "xready", "xgate_on"):
        assert re.search(rf"v\(xready\.{flop}\.a_\w+#\)={{vdd(\*running)?}}", presets)


@pytest.mark.parametrize("mode", ["steady", "freq"])
def test_ready_that_falls_gives_no_figure(folder, monkeypatch, capsys, mode):
    # each mode measures its last search run, so the fault is in every run
    simulate, _ = fake_simulator(1.7e-3, ready_falls=(steady.CYCLES[mode] - 40) * steady.PERIOD_S)
    monkeypatch.setattr(steady, "simulate", simulate)
    assert steady.main(mode) != 0
    found = figures(capsys)
    assert "duty_pct" not in found and "freq_error_ppm" not in found


@pytest.mark.parametrize("mode", ["steady", "freq"])
def test_missing_clock_cycle_gives_no_figure(folder, monkeypatch, capsys, mode):
    simulate, _ = fake_simulator(1.7e-3, clock_gap=(steady.CYCLES[mode] - 29.7) * steady.PERIOD_S)
    monkeypatch.setattr(steady, "simulate", simulate)
    assert steady.main(mode) != 0
    found = figures(capsys)
    assert "duty_pct" not in found and "freq_error_ppm" not in found


def test_first_run_holds_the_typical_means():
    # the first run sits at equilibrium with its pins where they were held: no second run
    calls = []

    def measure(current, pins):
        calls.append(pins)
        return steady.Point(current, pins, current, 0.0, pins[0], pins[1], pins[2])

    point, _ = steady.search(measure)
    assert calls == [steady.FIRST_PINS]
    assert point.current == steady.FIRST_CURRENT_A


def test_pins_that_moved_in_the_first_run_are_held_again():
    calls = []

    def measure(current, pins):
        calls.append(pins)
        return steady.Point(current, pins, current, 0.0, 0.58, 0.58, 1.1)

    point, _ = steady.search(measure)
    assert calls == [steady.FIRST_PINS, (0.58, 0.58, 1.1)]
    assert point.pins == (0.58, 0.58, 1.1)


@pytest.mark.parametrize("moved", [0.011, -0.011])
def test_pins_that_moved_are_not_settled(moved):
    assert not steady.Point(1e-3, (0.54, 0.54), 1e-3, 0.0, 0.54 + moved, 0.54).settled
    assert not steady.Point(1e-3, (0.54, 0.54), 1e-3, 0.0, 0.54, 0.54 + moved).settled
    assert steady.Point(1e-3, (0.54, 0.54), 1e-3, 0.0, 0.54 + moved / 2, 0.54).settled


def test_measured_rate_has_the_sign_and_size_of_the_envelope(folder, monkeypatch):
    # 10% above equilibrium the logistic envelope decays at about RATE / 11
    simulate, _ = fake_simulator(1.5e-3)
    monkeypatch.setattr(steady, "simulate", simulate)
    point = steady.Bench("steady", folder).measure(1.65e-3, steady.FIRST_PINS)
    assert point.rate == pytest.approx(-RATE * 0.1 / 1.1, rel=0.15)
    assert point.amplitude == pytest.approx(1.65e-3, rel=0.05)
    assert point.xi == pytest.approx(PIN_OSCILLATING_V, abs=0.002)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_takes_the_runs_nearest_equilibrium(order):
    points = [
        steady.Point(1.0e-3, None, 1.0e-3, 900.0, 0.5, 0.5),
        steady.Point(2.0e-3, None, 2.0e-3, 200.0, 0.5, 0.5),
        steady.Point(3.0e-3, None, 3.0e-3, -100.0, 0.5, 0.5),
        steady.Point(4.0e-3, None, 4.0e-3, -700.0, 0.5, 0.5),
    ][::order]
    low, high = steady.bracket(points)
    assert (low.current, high.current) == (2.0e-3, 3.0e-3)
    assert steady.interpolate(low, high) == pytest.approx(2.0e-3 + 1.0e-3 * 2 / 3)
    assert steady.interpolate(high, low) == pytest.approx(2.0e-3 + 1.0e-3 * 2 / 3)


def test_no_bracket_fails():
    with pytest.raises(steady.SearchError):
        steady.search(lambda current, pins: steady.Point(current, pins, current, 500.0, 0.5, 0.5), runs=3)


def test_search_gives_up_after_its_runs():
    # every settled run decays too fast, and no amount of runs is enough
    def measure(current, pins):
        return steady.Point(current, pins, current, -200.0 if current > 1e-3 else 300.0, 0.5, 0.5)

    with pytest.raises(steady.SearchError):
        steady.search(measure, runs=4)


# relaxation and tolerances

def settled(amplitude, rate):
    return steady.Point(amplitude, (0.5, 0.5, 1.0), amplitude, rate, 0.5, 0.5, 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_relaxation_rate_known(order):
    points = [settled(1.6e-3, 2700 * np.log(1.7 / 1.6)), settled(1.8e-3, 2700 * np.log(1.7 / 1.8))][::order]
    assert steady.relaxation_rate(points) == pytest.approx(2700.0, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_relaxation_rate_skips_runs_whose_pins_moved(order):
    moved = steady.Point(1.4e-3, (0.5, 0.5, 1.0), 1.4e-3, 9000.0, 0.53, 0.5, 1.0)
    points = [moved, settled(1.6e-3, 2700 * np.log(1.7 / 1.6)), settled(1.8e-3, 2700 * np.log(1.7 / 1.8))][::order]
    assert steady.relaxation_rate(points) == pytest.approx(2700.0, rel=1e-9)
    assert steady.relaxation_rate([moved]) is None


def test_relaxation_rate_needs_a_span():
    points = [settled(1.700e-3, 5.0), settled(1.705e-3, -5.0)]
    assert steady.relaxation_rate(points) is None


def test_drift_limit_catches_one_percent():
    # 1% off equilibrium at the slowest relaxation, over 100 cycles of 16 MHz
    assert steady.DRIFT_LIMIT_PCT == pytest.approx(100 * 0.01 * 1500 * 100 / 16e6)


def test_slow_relaxation_gives_no_figure(folder, monkeypatch, capsys):
    simulate, _ = fake_simulator(1.7e-3, rate=1000.0)
    monkeypatch.setattr(steady, "simulate", simulate)
    assert steady.main("steady") != 0
    assert "duty_pct" not in capsys.readouterr().out


# figures

@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_steady_figures(folder, monkeypatch, capsys, duty):
    simulate, runs = fake_simulator(1.7e-3, duty=duty, supply=-312e-6)
    monkeypatch.setattr(steady, "simulate", simulate)
    assert steady.main("steady") == 0
    found = figures(capsys)
    assert found["duty_pct"] == pytest.approx(100 * duty, abs=0.01)
    assert found["supply_ua"] == pytest.approx(312.0, rel=1e-3)
    assert found["motional_ma"] == pytest.approx(1.7, rel=steady.AMPLITUDE_TOLERANCE)
    assert found["drive_uw"] == pytest.approx(1e6 * RM * found["motional_ma"] ** 2 * 1e-6 / 2, rel=1e-4)
    assert found["drive_uw"] == pytest.approx(86.7, rel=0.02)
    assert all(name.startswith("search_") for name, *_ in runs)
    assert all(".option method=trap klu\n" in text for *_, text in runs)


def test_freq_figure_and_options(folder, monkeypatch, capsys):
    # a run slowed by the trapezoidal rule at its step reads 20 ppm low once the bias is removed
    slowed = steady.REFERENCE_HZ * (1 - 20e-6)
    for _ in range(4):
        slowed = steady.REFERENCE_HZ * (1 - 20e-6) * (1 - step_bias(slowed))
    simulate, runs = fake_simulator(1.7e-3, frequency=slowed)
    monkeypatch.setattr(steady, "simulate", simulate)
    assert steady.main("freq") == 0
    found = figures(capsys)
    assert found["step_bias_ppm"] == pytest.approx(1e6 * step_bias(slowed), rel=1e-3)
    assert found["freq_error_ppm"] == pytest.approx(-20.0, abs=0.1)
    assert found["clk_follow_ppm"] < 0.1
    assert all(name.startswith("search_") for name, *_ in runs)
    for *_, text in runs:
        assert ".option method=trap klu trtol=1\n" in text and re.search(r"^tran 200p \S+ \S+$", text, re.M)


@pytest.mark.parametrize("ppm", [3.0, -3.0])
def test_clock_off_the_oscillation_gives_no_freq_figure(folder, monkeypatch, capsys, ppm):
    simulate, _ = fake_simulator(1.7e-3, clock_ppm=ppm)
    monkeypatch.setattr(steady, "simulate", simulate)
    assert steady.main("freq") != 0
    found = figures(capsys)
    assert found["clk_follow_ppm"] == pytest.approx(abs(ppm), rel=0.05)
    assert "freq_error_ppm" not in found


def test_drifting_freq_run_gives_no_figure(folder, monkeypatch, capsys):
    # a search that settled on a run whose envelope drifts 0.1% over its 300 cycles
    simulate, _ = fake_simulator(1.7e-3, drift=0.001)
    monkeypatch.setattr(steady, "simulate", simulate)
    bench = steady.Bench("freq", folder)
    point = bench.run(1.7e-3, (PIN_OSCILLATING_V, PIN_OSCILLATING_V, HOLD_REST_V + HOLD_PER_A * 1.7e-3), "search_1")
    monkeypatch.setattr(steady, "search", lambda measure: (point, [point]))
    assert steady.main("freq") != 0
    found = figures(capsys)
    assert found["drift_pct"] == pytest.approx(0.1 * steady.MEASURED_CYCLES / steady.CYCLES["freq"], rel=0.05)
    assert "freq_error_ppm" not in found


# bad input

def test_missing_output_fails(folder, monkeypatch):
    monkeypatch.setattr(steady, "simulate", lambda folder, name, text: 0.0)
    with pytest.raises(xm.MeasureError):
        steady.Bench("steady", folder).measure(1.5e-3, steady.FIRST_PINS)


@pytest.mark.parametrize("content", ["0 1e-3\n1e-9 nan\n", "0 1e-3\ntran simulation aborted\n", "0 1e-3 0\n"])
def test_garbled_output_fails(folder, monkeypatch, content):
    def simulate(folder, name, text):
        (folder / f"{name}.txt").write_text(content)
        (folder / f"{name}.txt.rm").write_text(f"{RM}\n")
        return 0.0

    monkeypatch.setattr(steady, "simulate", simulate)
    with pytest.raises(xm.MeasureError):
        steady.Bench("steady", folder).measure(1.5e-3, steady.FIRST_PINS)


@pytest.mark.parametrize("content", [None, "", "sixty\n", "-60\n"])
def test_bad_motional_resistance_fails(folder, monkeypatch, content):
    def simulate(folder, name, text):
        current, pins, start, stop = parse(text)
        np.savetxt(folder / f"{name}.txt", synthetic(current, pins, start, stop, 1.5e-3))
        if content is not None:
            (folder / f"{name}.txt.rm").write_text(content)
        return 0.0

    monkeypatch.setattr(steady, "simulate", simulate)
    with pytest.raises(xm.MeasureError):
        steady.Bench("steady", folder).measure(1.5e-3, steady.FIRST_PINS)


def test_short_output_fails(folder, monkeypatch):
    def simulate(folder, name, text):
        current, pins, start, stop = parse(text)
        np.savetxt(folder / f"{name}.txt", synthetic(current, pins, start, start + 40 * steady.PERIOD_S, 1.5e-3))
        (folder / f"{name}.txt.rm").write_text(f"{RM}\n")
        return 0.0

    monkeypatch.setattr(steady, "simulate", simulate)
    with pytest.raises(xm.MeasureError):
        steady.Bench("steady", folder).measure(1.5e-3, steady.FIRST_PINS)


@pytest.mark.parametrize("mode, cycles", [("steady", 150), ("freq", 300)])
def test_runs_of_steady_are_shorter(folder, monkeypatch, mode, cycles):
    simulate, runs = fake_simulator(1.5e-3)
    monkeypatch.setattr(steady, "simulate", simulate)
    steady.main(mode)
    stops = [parse(text)[3] for *_, text in runs]
    assert len(stops) >= 2
    assert all(stop == pytest.approx(cycles * steady.PERIOD_S) for stop in stops)
