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
# logistic envelope dA/dt = r (1 - A / A*) A, started at A0 = GAIN * preset
GAIN = 5e-7
RATE = 2500.0
POINTS_PER_CYCLE = 64


def synthetic(preset, stop, equilibrium_preset, duty=0.47, frequency=16e6, supply=-300e-6, drift=0.0):
    t = np.arange(0, stop + 1e-15, steady.PERIOD_S / POINTS_PER_CYCLE)
    start, target = GAIN * preset, GAIN * equilibrium_preset
    amplitude = target / (1 + (target / start - 1) * np.exp(-RATE * t)) * (1 + drift * t / stop)
    im = amplitude * np.sin(2 * np.pi * 16e6 * t)

    # clock edges are ramps of three samples, so interpolated crossings are exact
    ramp = 3 / POINTS_PER_CYCLE
    phase = (t * frequency) % 1.0
    split = (1 + duty) / 2
    ahead = np.where(phase < split, phase, phase - 1)
    rise = np.clip(0.5 + ahead / ramp, 0, 1)
    fall = np.clip(0.5 - (phase - duty) / ramp, 0, 1)
    clk = 1.8 * np.where(phase < split, np.minimum(rise, fall), rise)
    isup = np.full_like(t, supply)
    return np.column_stack([t, im, t, clk, t, isup])


def fake_simulator(equilibrium_preset, **final):
    runs = []

    def simulate(folder, name, text):
        preset = float(re.search(r"vc0=(\S+)", text).group(1))
        stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
        runs.append((name, preset, text))
        options = final if name in steady.OPTIONS else {}
        columns = len(re.search(r"^wrdata \S+ (.*)$", text, re.M).group(1).split())
        record = synthetic(preset, stop, equilibrium_preset, **options)
        np.savetxt(folder / f"{name}.txt", record[:, : 2 * columns])
        return 0.0

    return simulate, runs


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "netlist.spice")
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    return tmp_path


@pytest.mark.parametrize("equilibrium", [1500.0, 3000.0, 5200.0])
def test_search_finds_equilibrium(folder, monkeypatch, equilibrium):
    simulate, runs = fake_simulator(equilibrium)
    monkeypatch.setattr(steady, "simulate", simulate)
    preset, points = steady.search(steady.Bench("steady", folder).measure)
    assert preset == pytest.approx(equilibrium, rel=0.02)
    assert len(runs) <= steady.SEARCH_RUNS


def test_measured_rate_has_the_sign_and_size_of_the_envelope(folder, monkeypatch):
    # 10% above equilibrium the logistic envelope decays at about RATE / 10
    simulate, _ = fake_simulator(3000.0)
    monkeypatch.setattr(steady, "simulate", simulate)
    amplitude, rate = steady.Bench("steady", folder).measure(3300.0)
    assert rate == pytest.approx(-RATE * 0.1 / 1.1, rel=0.15)
    assert amplitude == pytest.approx(GAIN * 3300.0, rel=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_bracket_takes_the_runs_nearest_equilibrium(order):
    points = [
        steady.Point(1000, 1.0, 900.0),
        steady.Point(2000, 2.0, 200.0),
        steady.Point(3000, 3.0, -100.0),
        steady.Point(4000, 4.0, -700.0),
    ][::order]
    low, high = steady.bracket(points)
    assert (low.preset, high.preset) == (2000, 3000)
    assert steady.interpolate(low, high) == pytest.approx(2000 + 1000 * 2 / 3)
    assert steady.interpolate(high, low) == pytest.approx(2000 + 1000 * 2 / 3)


def test_no_bracket_fails():
    with pytest.raises(steady.SearchError):
        steady.search(lambda preset: (preset, 500.0), runs=3)


@pytest.mark.parametrize("duty", [0.47, 0.53])
def test_steady_figures(folder, monkeypatch, capsys, duty):
    simulate, runs = fake_simulator(2500.0, duty=duty, supply=-312e-6)
    monkeypatch.setattr(steady, "simulate", simulate)
    assert steady.main("steady") == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["duty_pct"]) == pytest.approx(100 * duty, abs=0.01)
    assert float(figures["supply_ua"]) == pytest.approx(312.0, rel=1e-3)
    assert runs[-1][0] == "steady" and runs[-1][1] == pytest.approx(2500.0, rel=0.02)


def test_freq_figure_and_options(folder, monkeypatch, capsys):
    simulate, runs = fake_simulator(2500.0, frequency=steady.REFERENCE_HZ * (1 - 20e-6))
    monkeypatch.setattr(steady, "simulate", simulate)
    assert steady.main("freq") == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["freq_error_ppm"]) == pytest.approx(-20.0, abs=0.1)
    final = runs[-1][2]
    assert "method=trap" in final and re.search(r"^tran 40p \S+ 0 40p", final, re.M)
    assert all("0 40p" not in text for name, _, text in runs[:-1])


def test_drifting_run_gives_no_figure(folder, monkeypatch, capsys):
    simulate, _ = fake_simulator(2500.0, drift=0.05)
    monkeypatch.setattr(steady, "simulate", simulate)
    assert steady.main("steady") != 0
    out = capsys.readouterr().out
    assert "drift_pct" in out
    assert "duty_pct" not in out and "supply_ua" not in out


def test_missing_output_fails(folder, monkeypatch):
    monkeypatch.setattr(steady, "simulate", lambda folder, name, text: 0.0)
    with pytest.raises(xm.MeasureError):
        steady.Bench("steady", folder).measure(3000.0)


@pytest.mark.parametrize("content", ["0 1e-3\n1e-9 nan\n", "0 1e-3\ntran simulation aborted\n", "0 1e-3 0\n"])
def test_garbled_output_fails(folder, monkeypatch, content):
    def simulate(folder, name, text):
        (folder / f"{name}.txt").write_text(content)
        return 0.0

    monkeypatch.setattr(steady, "simulate", simulate)
    with pytest.raises(xm.MeasureError):
        steady.Bench("steady", folder).measure(3000.0)


def test_short_output_fails(folder, monkeypatch):
    def simulate(folder, name, text):
        np.savetxt(folder / f"{name}.txt", synthetic(3000.0, 40 * steady.PERIOD_S, 3000.0)[:, :2])
        return 0.0

    monkeypatch.setattr(steady, "simulate", simulate)
    with pytest.raises(xm.MeasureError):
        steady.Bench("steady", folder).measure(3000.0)


def test_failed_simulation_raises(tmp_path):
    (tmp_path / ".spiceinit").write_text(steady.SPICEINIT)
    deck = "broken deck\nr1 a 0 1k\nx1 a b no_such_cell\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(steady.SimulationError):
        steady.simulate(tmp_path, "broken", deck)


def test_operating_point_fallback_voids_the_run():
    log = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
           "Warning: source stepping failed\nNote: Transient op started\n")
    assert steady.log_failures(log) == ["Warning: source stepping failed"]


def test_clean_log_passes():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 100028\n"
    assert steady.log_failures(log) == []


def test_search_stops_when_the_bracket_repeats():
    # after the first bracket every run decays faster than the bracket's own end,
    # so the bracket never narrows and interpolation gives the same preset again
    calls = []

    def measure(preset):
        calls.append(preset)
        if len(calls) == 1:
            return 0.177e-3, 8487.0
        if len(calls) == 2:
            return 4.256e-3, -2188.0
        return 4.97e-3, -2470.0

    preset, points = steady.search(measure)
    assert calls == [3000.0, 6000.0, calls[2]]
    expected = steady.interpolate(steady.Point(3000.0, 0.177e-3, 8487.0), steady.Point(6000.0, 4.256e-3, -2188.0))
    assert preset == pytest.approx(expected)
    assert calls[2] == pytest.approx(expected)
