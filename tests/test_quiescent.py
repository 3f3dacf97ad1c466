import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("quiescent", ROOT / "benches" / "post" / "quiescent.py")
quiescent = importlib.util.module_from_spec(spec)
spec.loader.exec_module(quiescent)
xm = quiescent.xm


def write_core(folder, t, current, running):
    rows = "\n".join(f"{a:.9e} {b:.9e}" for a, b in zip(t, current))
    (folder / "core.dat").write_text(rows + "\n")
    if running is not None:
        (folder / "running.txt").write_text(f"{running}\n")


def step_current(low, high):
    t = np.linspace(0, 70e-6, 7001)
    return t, np.where(t < 40.5e-6, low, high)


@pytest.mark.parametrize("low, high, change", [(250e-6, 251.25e-6, 0.5), (251.25e-6, 250e-6, 0.4975)])
def test_linereg_known(tmp_path, capsys, low, high, change):
    write_core(tmp_path, *step_current(low, high), running=low)
    quiescent.linereg(tmp_path)
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["current_change_pct"]) == pytest.approx(change, rel=1e-3)
    assert float(out["current_low_ua"]) == pytest.approx(low * 1e6, rel=1e-6)


def test_linereg_dead_bias_gives_no_figure(tmp_path, capsys):
    write_core(tmp_path, *step_current(2e-9, 2e-9), running=250e-6)
    with pytest.raises(xm.MeasureError):
        quiescent.linereg(tmp_path)
    assert "current_change_pct" not in capsys.readouterr().out


def test_ripple_known(tmp_path, capsys):
    t = np.linspace(0, 50e-6, 10001)
    current = 250e-6 * (1 + 0.003 * np.sin(2 * math.pi * 2e6 * t))
    write_core(tmp_path, t, current, running=250e-6)
    quiescent.ripple(tmp_path)
    assert capsys.readouterr().out == "ripple_pct = 0.6\n"


def test_missing_running_point(tmp_path):
    write_core(tmp_path, *step_current(250e-6, 250e-6), running=None)
    with pytest.raises(xm.MeasureError):
        quiescent.linereg(tmp_path)


def test_garbled_running_point(tmp_path):
    write_core(tmp_path, *step_current(250e-6, 250e-6), running=None)
    (tmp_path / "running.txt").write_text("Error: no such vector\n")
    with pytest.raises(xm.MeasureError):
        quiescent.linereg(tmp_path)


def test_missing_waveform(tmp_path):
    with pytest.raises(xm.MeasureError):
        quiescent.ripple(tmp_path)
