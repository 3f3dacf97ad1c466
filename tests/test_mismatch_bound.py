import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mismatch_bound  # noqa: E402


def test_figure_known():
    assert mismatch_bound.figure("core_ua = 2.5e2\nrneg_ohm = 4.405160e+02\n") == pytest.approx(440.516)


@pytest.mark.parametrize("log", ["", "rneg_ohm = 440\nrneg_ohm = 441\n", "rneg_ohm = nothing\n"])
def test_figure_missing_or_garbled(log):
    with pytest.raises((RuntimeError, ValueError)):
        mismatch_bound.figure(log)


def test_widened_sets_the_coefficient_after_the_seed():
    deck = "* run\n.param mismatch_factor=1\n.include models_global.spice\n.option seed=9 \n.temp 125\n"
    lines = mismatch_bound.widened(deck).splitlines()
    assert lines[3] == ".option seed=9 "
    assert lines[4] == ".param sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt=0.01389"


def test_widened_needs_one_seed():
    with pytest.raises(RuntimeError):
        mismatch_bound.widened("* run\n.temp 27\n")
