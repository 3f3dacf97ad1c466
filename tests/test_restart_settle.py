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

RUNNING = 186e-6


def write(folder, name, t, restarted):
    # wrdata layout: t, v1, t, v2; currents into the port are negative
    rows = np.column_stack([t, -np.asarray(restarted), t, np.full_like(t, -RUNNING)])
    np.savetxt(folder / name, rows)


def exponential(t, start, tau):
    return np.where(t < start, 1e-12, RUNNING * (1 - np.exp(-(t - start) / tau)))


def run_script(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), "restart"], env={"SIGNOFF_DIR": str(folder)},
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def test_powerdown_error_from_10_us_after_en(tmp_path):
    # 5% high from 12.5 us counts; 50% at 11 us, before the window, does not
    t = np.linspace(0, 30e-6, 3001)
    restarted = np.where(t < 11.5e-6, 0.5 * RUNNING, RUNNING)
    restarted[t >= 12.5e-6] = 1.05 * RUNNING
    write(tmp_path, "powerdown.txt", t, restarted)
    assert bias_settle.settle(tmp_path, "powerdown")[0] == pytest.approx(5.0, rel=1e-6)


def test_ramp_window_starts_at_20_us(tmp_path):
    t = np.linspace(0, 40e-6, 4001)
    restarted = np.where(t < 19.5e-6, 0.0, 0.97 * RUNNING)
    write(tmp_path, "ramp.txt", t, restarted)
    assert bias_settle.settle(tmp_path, "ramp")[0] == pytest.approx(3.0, rel=1e-6)


def test_script_prints_both_windows_with_times_from_en(tmp_path):
    # the current enters 10% tau ln 10 after it starts; EN rises at 2 us and at 10 us
    t = np.linspace(0, 30e-6, 30001)
    write(tmp_path, "powerdown.txt", t, exponential(t, 5e-6, 1e-6))
    t = np.linspace(0, 40e-6, 40001)
    write(tmp_path, "ramp.txt", t, exponential(t, 14e-6, 0.5e-6))
    result, figures = run_script(tmp_path)
    assert result.returncode == 0
    assert figures["powerdown_settle_time_us"] == pytest.approx(3 + np.log(10), rel=1e-3)
    assert figures["ramp_settle_time_us"] == pytest.approx(4 + 0.5 * np.log(10), rel=1e-3)
    assert figures["powerdown_settle_error_pct"] == pytest.approx(100 * np.exp(-7), rel=1e-2)
    assert figures["ramp_settle_error_pct"] == pytest.approx(100 * np.exp(-12), rel=1e-2)


@pytest.mark.parametrize("dead", ["powerdown", "ramp"])
def test_a_dead_restart_reads_near_100_in_its_own_figure(tmp_path, dead):
    for name, end in (("powerdown", 30e-6), ("ramp", 40e-6)):
        t = np.linspace(0, end, 4001)
        restarted = np.full_like(t, 1e-9) if name == dead else np.full_like(t, RUNNING)
        write(tmp_path, f"{name}.txt", t, restarted)
    result, figures = run_script(tmp_path)
    live = "ramp" if dead == "powerdown" else "powerdown"
    assert figures[f"{dead}_settle_error_pct"] > 99.9
    assert figures[f"{live}_settle_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert f"{dead}_settle_time_us" not in figures
    assert f"{live}_settle_time_us" in figures


def test_a_missing_window_fails(tmp_path):
    t = np.linspace(0, 30e-6, 301)
    write(tmp_path, "powerdown.txt", t, np.full_like(t, RUNNING))
    result, _ = run_script(tmp_path)
    assert result.returncode != 0


def test_unknown_bench_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), "nobench"], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
