import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
LM = 19.8e-3
RM = 60.0
F = 15.9988e6


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / "post" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


growth = load("core_growth")
xtalring = load("core_xtalring")
xm = growth.xm


def write(path, t, *vectors):
    columns = []
    for vector in vectors:
        columns += [t, np.broadcast_to(vector, t.shape)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")


# (w h)^2 / 12 at 400 points a cycle
STEP_BIAS = (2 * math.pi / 400) ** 2 / 12


def ring(rate, frequency=F, cycles=120, points=400):
    t = np.linspace(0.0, cycles / F, cycles * points + 1)
    return t, 1e-6 * np.exp(rate * t) * np.sin(2 * math.pi * frequency * t)


def growth_folder(tmp_path, rneg, rm=RM):
    t, im = ring((rneg - rm) / (2 * LM))
    write(tmp_path / "growth_motional.txt", t, im)
    write(tmp_path / "growth_crystal.txt", np.array([0.0]), rm, LM)
    return tmp_path


def ring_folder(tmp_path, frequency=F, rm_read=RM, slowed=True):
    # where the bench removes the step bias, the ring is slowed by it, as the trapezoidal rule would
    for option in xtalring.OPTIONS:
        bias = STEP_BIAS if slowed and option in xtalring.STEP_BIAS_REMOVED else 0.0
        t, im = ring(-rm_read / (2 * LM), frequency * (1 - bias))
        write(tmp_path / f"xtalring_{option}.txt", t, im)
    write(tmp_path / "xtalring_reference.txt", np.array([16e6]), F, RM, LM)
    return tmp_path


# growth

@pytest.mark.parametrize("rneg", [480.0, 330.0])
def test_growth_known(tmp_path, rneg):
    assert growth.rneg_ohm(growth_folder(tmp_path, rneg)) == pytest.approx(rneg, abs=2.0)


def test_growth_decay_reads_below_rm(tmp_path):
    assert growth.rneg_ohm(growth_folder(tmp_path, 20.0)) == pytest.approx(20.0, abs=2.0)


def test_growth_uses_the_deck_rm(tmp_path):
    assert growth.rneg_ohm(growth_folder(tmp_path, 480.0, rm=80.0)) == pytest.approx(480.0, abs=2.0)


def test_growth_missing_record_fails(tmp_path):
    growth_folder(tmp_path, 480.0)
    (tmp_path / "growth_motional.txt").unlink()
    with pytest.raises(xm.MeasureError):
        growth.rneg_ohm(tmp_path)


def test_growth_garbled_record_fails(tmp_path):
    growth_folder(tmp_path, 480.0)
    (tmp_path / "growth_motional.txt").write_text("0 1e-6\nnot a number\n")
    with pytest.raises(xm.MeasureError):
        growth.rneg_ohm(tmp_path)


# xtalring

def test_ring_exact(tmp_path):
    ppm, ohm = xtalring.ring_errors(ring_folder(tmp_path), "freqopt")
    assert abs(ppm) < 0.02
    assert abs(ohm) < 0.05


def test_ring_frequency_error_and_sign(tmp_path):
    ppm, _ = xtalring.ring_errors(ring_folder(tmp_path, frequency=F * (1 - 3e-6)), "freqopt")
    assert ppm == pytest.approx(-3.0, abs=0.05)
    ppm, _ = xtalring.ring_errors(ring_folder(tmp_path, frequency=F * (1 + 1.5e-6)), "growthopt")
    assert ppm == pytest.approx(1.5, abs=0.05)


def test_ring_step_bias_removed_for_freq_alone(tmp_path):
    folder = ring_folder(tmp_path, slowed=False)
    ppm, _ = xtalring.ring_errors(folder, "freqopt")
    assert ppm == pytest.approx(1e6 * STEP_BIAS, rel=0.01)
    ppm, _ = xtalring.ring_errors(folder, "growthopt")
    assert abs(ppm) < 0.02


def test_ring_decay_error(tmp_path):
    _, ohm = xtalring.ring_errors(ring_folder(tmp_path, rm_read=61.5), "growthopt")
    assert ohm == pytest.approx(1.5, abs=0.05)
    _, ohm = xtalring.ring_errors(ring_folder(tmp_path, rm_read=30.0), "freqopt")
    assert ohm == pytest.approx(-30.0, abs=0.1)


def test_ring_missing_reference_fails(tmp_path):
    ring_folder(tmp_path)
    (tmp_path / "xtalring_reference.txt").unlink()
    with pytest.raises(xm.MeasureError):
        xtalring.ring_errors(tmp_path, "freqopt")


def test_ring_empty_record_fails(tmp_path):
    ring_folder(tmp_path)
    (tmp_path / "xtalring_growthopt.txt").write_text("")
    with pytest.raises(xm.MeasureError):
        xtalring.ring_errors(tmp_path, "growthopt")
