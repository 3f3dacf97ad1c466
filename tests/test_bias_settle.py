import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "bias_settle.py"

spec = importlib.util.spec_from_file_location("bias_settle", SCRIPT)
bias_settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_settle)


def write(folder, name, t, ramped, running):
    # wrdata layout: t, v1, t, v2; currents into the port are negative
    rows = np.column_stack([t, -np.asarray(ramped), t, -np.asarray(running)])
    np.savetxt(folder / name, rows)


def test_known_error_after_the_window_start(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    running = np.full_like(t, 250e-6)
    ramped = np.where(t < 20e-6, 0.0, 250e-6)
    ramped[t >= 30e-6] = 262.5e-6
    write(tmp_path, "startup.txt", t, ramped, running)
    assert bias_settle.settle(tmp_path, "startup")[0] == pytest.approx(5.0, rel=1e-6)


def test_error_before_the_window_is_ignored(tmp_path):
    t = np.linspace(1.0e-3, 1.04e-3, 401)
    running = np.full_like(t, 20e-6)
    ramped = np.where(t < 1.02e-3, 1e-9, 19e-6)
    write(tmp_path, "refstart.txt", t, ramped, running)
    assert bias_settle.settle(tmp_path, "refstart")[0] == pytest.approx(5.0, rel=1e-6)


def test_low_and_high_errors_read_alike(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    running = np.full_like(t, 200e-6)
    low = np.where(t < 25e-6, 180e-6, 200e-6)
    high = np.where(t < 25e-6, 220e-6, 200e-6)
    write(tmp_path, "startup.txt", t, low, running)
    below, _ = bias_settle.settle(tmp_path, "startup")
    write(tmp_path, "startup.txt", t, high, running)
    above, _ = bias_settle.settle(tmp_path, "startup")
    assert below == pytest.approx(10.0, rel=1e-6)
    assert above == pytest.approx(10.0, rel=1e-6)


def test_dead_reference_reads_near_100(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    write(tmp_path, "startup.txt", t, np.full_like(t, 30e-9), np.full_like(t, 250e-6))
    assert bias_settle.settle(tmp_path, "startup")[0] > 99.9


def test_dead_running_copy_gives_no_figure(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    write(tmp_path, "startup.txt", t, np.full_like(t, 30e-9), np.full_like(t, 30e-9))
    with pytest.raises(bias_settle.xm.MeasureError):
        bias_settle.settle(tmp_path, "startup")


def test_record_ending_before_the_window_fails(tmp_path):
    t = np.linspace(0, 15e-6, 151)
    write(tmp_path, "startup.txt", t, np.full_like(t, 250e-6), np.full_like(t, 250e-6))
    with pytest.raises(bias_settle.xm.MeasureError):
        bias_settle.settle(tmp_path, "startup")


def test_missing_file_fails(tmp_path):
    with pytest.raises(bias_settle.xm.MeasureError):
        bias_settle.settle(tmp_path, "startup")


def test_garbled_file_fails(tmp_path):
    (tmp_path / "startup.txt").write_text("0 1e-4 0\nnot numbers here\n")
    with pytest.raises(bias_settle.xm.MeasureError):
        bias_settle.settle(tmp_path, "startup")


def test_script_exits_nonzero_without_data(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "startup"], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "settle_error_pct" not in result.stdout


# settle time

def exponential(t, start, tau, final):
    return np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))


def test_settle_time_of_an_exponential(tmp_path):
    # enters 10% at start + tau ln 10
    t = np.linspace(0, 40e-6, 4001)
    write(tmp_path, "startup.txt", t, exponential(t, 12e-6, 2e-6, 250e-6), np.full_like(t, 250e-6))
    _, time = bias_settle.settle(tmp_path, "startup")
    assert time == pytest.approx(12e-6 + 2e-6 * np.log(10), rel=1e-3)


def test_settle_time_takes_the_last_entry(tmp_path):
    # inside the band at 12 us, out again from 15 to 17 us by an overshoot
    t = np.linspace(0, 40e-6, 4001)
    ramped = np.interp(t, [0, 10e-6, 12e-6, 15e-6, 16e-6, 17e-6, 40e-6],
                       [0, 0, 250e-6, 250e-6, 325e-6, 250e-6, 250e-6])
    write(tmp_path, "startup.txt", t, ramped, np.full_like(t, 250e-6))
    _, time = bias_settle.settle(tmp_path, "startup")
    # 325 uA falls to 275 uA (the band's edge) two thirds of the way from 16 to 17 us
    assert time == pytest.approx(16e-6 + 2e-6 / 3, rel=1e-3)


@pytest.mark.parametrize("first, second", [(400e-6, 300e-6), (300e-6, 400e-6)])
def test_settle_time_after_unequal_excursions_in_both_orders(tmp_path, first, second):
    t = np.linspace(0, 40e-6, 4001)
    ramped = np.interp(t, [0, 8e-6, 9e-6, 10e-6, 14e-6, 15e-6, 16e-6, 40e-6],
                       [250e-6, 250e-6, first, 250e-6, 250e-6, second, 250e-6, 250e-6])
    write(tmp_path, "startup.txt", t, ramped, np.full_like(t, 250e-6))
    _, time = bias_settle.settle(tmp_path, "startup")
    edge = 15e-6 + 1e-6 * (second - 275e-6) / (second - 250e-6)
    assert time == pytest.approx(edge, rel=1e-3)


def test_settle_time_from_above_and_below_alike(tmp_path):
    t = np.linspace(0, 40e-6, 4001)
    running = np.full_like(t, 200e-6)
    write(tmp_path, "startup.txt", t, np.where(t < 15e-6, 100e-6, 200e-6), running)
    _, below = bias_settle.settle(tmp_path, "startup")
    write(tmp_path, "startup.txt", t, np.where(t < 15e-6, 300e-6, 200e-6), running)
    _, above = bias_settle.settle(tmp_path, "startup")
    assert below == pytest.approx(above, rel=1e-9)
    assert below == pytest.approx(15e-6, abs=10e-9)


def test_current_that_never_settles_has_no_time(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    write(tmp_path, "startup.txt", t, np.full_like(t, 30e-9), np.full_like(t, 250e-6))
    error, time = bias_settle.settle(tmp_path, "startup")
    assert error > 99.9
    assert time is None


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT), "startup"], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_script_prints_the_settle_time_in_us(tmp_path):
    t = np.linspace(0, 40e-6, 4001)
    write(tmp_path, "startup.txt", t, exponential(t, 12e-6, 2e-6, 250e-6), np.full_like(t, 250e-6))
    result = run_script(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["settle_time_us"]) == pytest.approx(12 + 2 * np.log(10), rel=1e-3)
    assert float(figures["settle_error_pct"]) == pytest.approx(100 * np.exp(-4), rel=1e-3)


def test_script_gives_no_settle_time_for_a_dead_current(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    write(tmp_path, "startup.txt", t, np.full_like(t, 30e-9), np.full_like(t, 250e-6))
    result = run_script(tmp_path)
    assert "settle_error_pct" in result.stdout
    assert "settle_time_us" not in result.stdout
