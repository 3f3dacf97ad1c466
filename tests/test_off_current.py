import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "post" / "off_current.py"

spec = importlib.util.spec_from_file_location("off_current", SCRIPT)
off_current = importlib.util.module_from_spec(spec)
spec.loader.exec_module(off_current)


def write(folder, t, supply):
    np.savetxt(folder / "offcurrent.txt", np.column_stack([t, supply]))


END = off_current.LATE[1]


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_constant_current(tmp_path):
    t = np.linspace(0, END, 401)
    write(tmp_path, t, np.full_like(t, 1.96e-6))
    assert off_current.off_current(tmp_path) == pytest.approx(1.96e-6, rel=1e-9)


def test_mean_of_the_late_window(tmp_path):
    # 1 nA with a 0.2 nA square wave on it, 1.1 nA before the windows
    t = np.linspace(0, END, 4001)
    supply = 1e-9 + 0.2e-9 * np.sign(np.sin(2 * np.pi * t / 1e-6))
    supply[t < 5e-6] = 1.1e-9
    write(tmp_path, t, supply)
    assert off_current.off_current(tmp_path) == pytest.approx(1e-9, rel=0.01)


@pytest.mark.parametrize("early, late", [(2.0e-6, 1.5e-6), (1.5e-6, 2.0e-6)])
def test_current_still_moving_fails_in_both_directions(tmp_path, early, late):
    t = np.linspace(0, END, 401)
    write(tmp_path, t, np.where(t < off_current.EARLY[1], early, late))
    with pytest.raises(off_current.xm.MeasureError):
        off_current.off_current(tmp_path)


def test_small_drift_below_a_nanoampere_passes(tmp_path):
    # picoamperes at ss_cold drift by more than 10% and still read as settled
    t = np.linspace(0, END, 401)
    write(tmp_path, t, np.interp(t, [0, END], [5e-12, 30e-12]))
    # the ramp's value at the late window's middle, 62.5 us of 70 us
    assert off_current.off_current(tmp_path) == pytest.approx(5e-12 + 25e-12 * 62.5 / 70, rel=1e-3)


def test_script_prints_microamperes(tmp_path):
    t = np.linspace(0, END, 401)
    write(tmp_path, t, np.full_like(t, 2.5e-6))
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert result.stdout.split() == ["off_current_ua", "=", "2.5"]


def test_script_prints_the_magnitude_of_a_returned_current(tmp_path):
    t = np.linspace(0, END, 401)
    write(tmp_path, t, np.full_like(t, -2.5e-6))
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert result.stdout.split() == ["off_current_ua", "=", "2.5"]
    assert "returns" in result.stderr


def test_record_ending_early_fails(tmp_path):
    t = np.linspace(0, off_current.LATE[0] + 5e-6, 301)
    write(tmp_path, t, np.full_like(t, 1e-6))
    with pytest.raises(off_current.xm.MeasureError):
        off_current.off_current(tmp_path)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "off_current_ua" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "offcurrent.txt").write_text("0 1e-6\n1e-6 garbled\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "off_current_ua" not in result.stdout
