import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import noisefloor as nf  # noqa: E402

CASES = ROOT / "tests" / "cases"


def by_block(kind, path, device):
    if not path:
        return "board"
    return f"{path[0]}:{kind}"


# tables

def test_table_columns():
    columns = nf.read_table(CASES / "noise_summary.txt")
    assert list(columns["frequency"]) == [1e6, 2e6, 4e6]
    assert columns["onoise_spectrum"][0] == pytest.approx(13e-9)


def test_device_totals_leave_sources_out():
    devices = nf.device_densities(nf.read_table(CASES / "noise_summary.txt"))
    assert set(devices) == {("m", ("xcore", "x0"), "msky130_fd_pr__nfet_01v8"),
                            ("r", ("xcore", "x1", "x0"), "rbody"),
                            ("", (), "rsup")}


def test_groups_known():
    groups = nf.group_densities(nf.read_table(CASES / "noise_summary.txt"), by_block)
    assert groups["xcore:m"] == pytest.approx(np.full(3, 9e-18))
    assert groups["xcore:r"] == pytest.approx(np.full(3, 16e-18))
    assert groups["board"] == pytest.approx(np.full(3, 144e-18))


def test_groups_must_add_up():
    with pytest.raises(nf.NoiseError, match="add up"):
        nf.group_densities(nf.read_table(CASES / "noise_unbalanced.txt"), by_block)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_truncated.txt", "no_such_table.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(nf.NoiseError):
        nf.read_table(CASES / name)


def test_summary_needed():
    columns = {"frequency": np.array([1.0, 2.0]), "onoise_spectrum": np.array([1.0, 1.0])}
    with pytest.raises(nf.NoiseError, match="summary"):
        nf.group_densities(columns, by_block)


# interpolation

def test_sidebands_averaged():
    frequency = np.linspace(14e6, 18e6, 41)
    values = frequency / 1e6
    assert nf.sideband_mean(frequency, values, 16e6, 1e6) == pytest.approx(16.0)
    with pytest.raises(nf.NoiseError):
        nf.sideband_mean(frequency, values, 16e6, 3e6)


def test_harmonics_of_a_power_law():
    frequency = np.logspace(5, 9, 41)
    density = 1e-12 * (1e6 / frequency) ** 2
    total, count = nf.harmonic_sum(frequency, density, 16e6, range(3, 1000, 2))
    multiples = np.arange(3, 63, 2)
    assert count == multiples.size
    assert total == pytest.approx(np.sum(1e-12 * (1e6 / (16e6 * multiples)) ** 2), rel=1e-9)


# amplitude at the crossings

def test_edges_of_a_skewed_sine():
    f = 16e6
    t = np.linspace(0, 20 / f, 20 * 2000 + 1)
    phase = 2 * math.pi * f * t
    v = 0.7 + 0.6 * np.sin(phase) + 0.05 * np.sin(2 * phase)
    rise, fall, both = nf.edge_amplitudes(t, v, f, 1 / f, 19 / f)
    assert rise == pytest.approx(0.7, rel=1e-3)
    assert fall == pytest.approx(0.5, rel=1e-3)
    assert both == pytest.approx(1 / math.sqrt((0.7 ** -2 + 0.5 ** -2) / 2), rel=1e-3)


def test_edges_need_crossings():
    t = np.linspace(0, 1e-6, 1001)
    with pytest.raises(nf.NoiseError):
        nf.edge_amplitudes(t, np.full_like(t, 0.7), 16e6, 0, 1e-6)
    with pytest.raises(nf.NoiseError):
        nf.edge_amplitudes(t, np.full(10, 0.7), 16e6, 0, 1e-6)


# floor and jitter

def test_floor_known():
    assert nf.floor_dbc(1e-16, 1.0) == pytest.approx(-160.0)
    assert nf.floor_dbc(1e-16, 0.5) == pytest.approx(-160.0 + 20 * math.log10(2))


def test_jitter_known():
    assert nf.jitter_density(1e-16, 1.0, 16e6) == pytest.approx(math.sqrt(2e-16) / (2 * math.pi * 16e6))


@pytest.mark.parametrize("density, amplitude", [(0.0, 1.0), (1e-16, 0.0), (-1e-16, 1.0)])
def test_floor_needs_positive_inputs(density, amplitude):
    with pytest.raises(nf.NoiseError):
        nf.floor_dbc(density, amplitude)


def test_thermal_known():
    assert nf.thermal_density(1e3, 26.85) == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300 * 1e3))


def test_floor_against_zero_crossings():
    # a sine with white noise between 0.5 f and 1.5 f, cut by an ideal comparator at both edges
    rng = np.random.default_rng(7)
    f, per_cycle, cycles = 1.0, 64, 2 ** 13
    n = per_cycle * cycles
    rate = per_cycle * f
    t = np.arange(n) / rate
    density, amplitude = 1e-6, 0.8
    spectrum = np.fft.rfft(rng.standard_normal(n) * math.sqrt(density * rate / 2))
    bins = np.fft.rfftfreq(n, 1 / rate)
    spectrum[(bins < 0.5 * f) | (bins > 1.5 * f)] = 0
    v = amplitude * np.sin(2 * math.pi * f * t) + np.fft.irfft(spectrum, n)

    sign = v > 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    edges = t[index] + v[index] / (v[index] - v[index + 1]) / rate
    error = edges - np.round(2 * f * edges) / (2 * f)
    error -= error.mean()

    # one-sided density of the edge times, sampled at 2 f, averaged below f / 2
    measured = 2 * np.abs(np.fft.rfft(error)) ** 2 / (2 * f * error.size)
    jitter = math.sqrt(measured[1:error.size // 4].mean())
    floor = 10 * math.log10((2 * math.pi * f * jitter) ** 2 / 2)
    assert floor == pytest.approx(nf.floor_dbc(density, amplitude), abs=0.3)
    assert jitter == pytest.approx(nf.jitter_density(density, amplitude, f), rel=0.04)
