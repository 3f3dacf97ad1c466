import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "tools"))

import detect_thresholds as dt  # noqa: E402
import xomeasure as xm  # noqa: E402

VDD = 1.8
POINTS = 32


def envelope(t):
    # the bench's ramp: a step to 0.2 V at 14 us, up to 0.45 V at 34 us, down to 0.15 V from 36 to 66 us
    return np.interp(t, [0, 14e-6, 14.1e-6, 34e-6, 36e-6, 66e-6, 68e-6], [0, 0, 0.2, 0.45, 0.45, 0.15, 0.15])


def moment(amplitude, rising):
    if rising:
        return 14.1e-6 + (amplitude - 0.2) / 0.25 * 19.9e-6
    return 36e-6 + (0.45 - amplitude) / 0.3 * 30e-6


def step(t, at, up):
    ramp = 3 / (dt.FREQUENCY * POINTS)
    share = np.clip((t - at) / ramp + 0.5, 0, 1)
    return share if up else 1 - share


def record(path, rise=0.33, fall=0.26, rest=(), supply=2.5e-6, off=0.4e-9, stop=68e-6):
    t = np.arange(0, stop + 1e-12, 1 / (dt.FREQUENCY * POINTS))
    xi = 0.52 + envelope(t) * np.sin(2 * np.pi * dt.FREQUENCY * t)
    amp_ok = step(t, moment(rise, True), True) * step(t, moment(fall, False), False)
    amp_ok = VDD * amp_ok
    for at, volts in rest:
        amp_ok[np.argmin(np.abs(t - at))] = volts
    isup = np.where(t < dt.ENABLE, off, supply)
    np.savetxt(path, np.column_stack([t, xi, t, amp_ok, t, isup]))


@pytest.mark.parametrize("rise, fall", [(0.33, 0.26), (0.38, 0.21)])
def test_thresholds_and_current(tmp_path, rise, fall):
    path = tmp_path / "detect.txt"
    record(path, rise, fall)
    figures = dt.measure(path, VDD)
    assert figures["rise_mv"] == pytest.approx(1e3 * rise, abs=1.0)
    assert figures["fall_mv"] == pytest.approx(1e3 * fall, abs=1.0)
    assert figures["supply_ua"] == pytest.approx(2.5, rel=1e-3)
    assert figures["off_na"] == pytest.approx(0.4, rel=1e-3)
    assert figures["hysteresis_mv"] == pytest.approx(1e3 * (rise - fall), abs=1.0)
    assert figures["edges"] == 2


@pytest.mark.parametrize("rest", [[(8e-6, 0.005), (10e-6, -0.02)], [(8e-6, -0.02), (10e-6, 0.005)]])
def test_rest_level_is_the_largest_magnitude(tmp_path, rest):
    path = tmp_path / "detect.txt"
    record(path, rest=rest)
    assert dt.measure(path, VDD)["rest_amp_ok_mv"] == pytest.approx(20, abs=1e-6)


def test_rise_at_rest_fails_the_rest_level(tmp_path):
    path = tmp_path / "detect.txt"
    t_up, t_down = 8e-6, 8.2e-6
    record(path)
    rows = np.loadtxt(path)
    t = rows[:, 0]
    rows[(t > t_up) & (t < t_down), 3] = VDD
    np.savetxt(path, rows)
    figures = dt.measure(path, VDD)
    assert figures["rest_amp_ok_mv"] == pytest.approx(1e3 * VDD, rel=1e-6)
    assert figures["edges"] == 4
    assert figures["hysteresis_mv"] == pytest.approx(70, abs=1.0)


def dropout(path, amplitude, rising):
    """amp_ok low for 60 ns just after the XI amplitude passes amplitude on one ramp."""
    rows = np.loadtxt(path)
    t = rows[:, 0]
    edge = moment(amplitude, rising)
    rows[(t > edge) & (t < edge + 60e-9), 3] = 0.0
    np.savetxt(path, rows)


# A dropout of amp_ok adds a rise and a fall. The rising figure takes the highest rise,
# the falling figure the lowest fall and the hysteresis the smallest drop from a rise to
# the fall after it, and each case puts that worst first or last among the two.
@pytest.mark.parametrize("thresholds, where, expected", [
    # on the rising ramp: the later rise, the later fall, the first drop
    ((0.33, 0.26), (0.34, True), (340, 260, -10)),
    # on the falling ramp: the first rise, the later fall, the first drop
    ((0.33, 0.26), (0.30, False), (330, 260, 30)),
    # falling threshold above the rising one: the first fall, the later drop
    ((0.22, 0.26), (0.23, True), (230, 230, -30)),
])
def test_chatter_gives_the_worst_figures(tmp_path, thresholds, where, expected):
    path = tmp_path / "detect.txt"
    record(path, *thresholds)
    dropout(path, *where)
    figures = dt.measure(path, VDD)
    assert figures["edges"] == 4
    for name, value in zip(("rise_mv", "fall_mv", "hysteresis_mv"), expected):
        assert figures[name] == pytest.approx(value, abs=1.0)


def test_no_rise_fails(tmp_path):
    path = tmp_path / "detect.txt"
    record(path, rise=0.6, fall=0.05)
    with pytest.raises(xm.MeasureError):
        dt.measure(path, VDD)


def test_sag_while_high_fails(tmp_path):
    path = tmp_path / "detect.txt"
    record(path)
    rows = np.loadtxt(path)
    t = rows[:, 0]
    rows[(t > 38e-6) & (t < 39e-6), 3] = 0.8 * VDD
    np.savetxt(path, rows)
    with pytest.raises(xm.MeasureError):
        dt.measure(path, VDD)


def test_missing_garbled_or_short_record_fails(tmp_path):
    with pytest.raises(xm.MeasureError):
        dt.measure(tmp_path / "detect.txt", VDD)
    with pytest.raises(xm.MeasureError):
        dt.measure(ROOT / "tests" / "cases" / "detect_garbled.txt", VDD)
    short = tmp_path / "detect.txt"
    record(short, stop=60e-6)
    with pytest.raises(xm.MeasureError):
        dt.measure(short, VDD)
