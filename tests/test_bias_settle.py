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
    assert bias_settle.settle(tmp_path, "startup") == pytest.approx(5.0, rel=1e-6)


def test_error_before_the_window_is_ignored(tmp_path):
    t = np.linspace(1.0e-3, 1.04e-3, 401)
    running = np.full_like(t, 20e-6)
    ramped = np.where(t < 1.02e-3, 1e-9, 19e-6)
    write(tmp_path, "refstart.txt", t, ramped, running)
    assert bias_settle.settle(tmp_path, "refstart") == pytest.approx(5.0, rel=1e-6)


def test_low_and_high_errors_read_alike(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    running = np.full_like(t, 200e-6)
    low = np.where(t < 25e-6, 180e-6, 200e-6)
    high = np.where(t < 25e-6, 220e-6, 200e-6)
    write(tmp_path, "startup.txt", t, low, running)
    below = bias_settle.settle(tmp_path, "startup")
    write(tmp_path, "startup.txt", t, high, running)
    above = bias_settle.settle(tmp_path, "startup")
    assert below == pytest.approx(10.0, rel=1e-6)
    assert above == pytest.approx(10.0, rel=1e-6)


def test_dead_reference_reads_near_100(tmp_path):
    t = np.linspace(0, 40e-6, 401)
    write(tmp_path, "startup.txt", t, np.full_like(t, 30e-9), np.full_like(t, 250e-6))
    assert bias_settle.settle(tmp_path, "startup") > 99.9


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
