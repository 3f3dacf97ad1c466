import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import model as bench  # noqa: E402
import xomeasure as xm  # noqa: E402
import xomodel  # noqa: E402

UT = xomodel.thermal_voltage(27.0)
W = xomodel.OMEGA
CORE = {"core_is": 4e-4, "core_vt": 0.62, "core_n": 1.4, "core_lambda": 0.15, "core_theta": 3.0}
VG0, VD0 = 0.67, 0.67


def derivatives(params, vg, vd, step=1e-6):
    current = float(xomodel.core_current(vg, vd, params, UT))
    gm = float(xomodel.core_current(vg + step, vd, params, UT) - xomodel.core_current(vg - step, vd, params, UT)) / (2 * step)
    gds = float(xomodel.core_current(vg, vd + step, params, UT) - xomodel.core_current(vg, vd - step, params, UT)) / (2 * step)
    return current, gm, gds


# core law

def test_core_fit_at_recovers_the_law():
    current, gm, gds = derivatives(CORE, VG0, VD0)
    fit = xomodel.fit_core_at(CORE["core_n"], CORE["core_theta"], VG0, VD0, current, gm, gds, UT)
    for key, value in CORE.items():
        assert float(fit[key][0]) == pytest.approx(value, rel=1e-5), key


def test_core_fit_at_is_exact_at_the_operating_point_for_any_n():
    current, gm, gds = derivatives(CORE, VG0, VD0)
    fit = xomodel.fit_core_at(1.2, 1.0, VG0, VD0, current, gm, gds, UT)
    params = {key: float(value[0]) for key, value in fit.items()}
    again = derivatives(params, VG0, VD0)
    assert again == pytest.approx((current, gm, gds), rel=1e-5)


def test_core_fit_finds_n_and_theta_from_a_sweep():
    vg = np.arange(0.4, 1.2, 0.01)
    current, gm, gds = derivatives(CORE, VG0, VD0)
    params, error = xomodel.fit_core(VG0, VD0, current, gm, gds, vg, xomodel.core_current(vg, VD0, CORE, UT), UT)
    assert params["core_n"] == pytest.approx(CORE["core_n"], abs=0.011)
    assert params["core_theta"] == pytest.approx(CORE["core_theta"], abs=0.11)
    assert error < 0.01


def test_core_fit_rejects_a_dead_operating_point():
    with pytest.raises(xomodel.FitError):
        xomodel.fit_core_at(1.3, 0.0, VG0, VD0, 0.0, 1e-3, 1e-5, UT)
    with pytest.raises(xomodel.FitError):
        xomodel.fit_core(VG0, VD0, 2.5e-4, 4e-3, 4e-5, [0.1, 0.2], [1e-9, 2e-9], UT)


def test_core_reverses_below_ground():
    assert float(xomodel.core_current(1.0, -0.2, CORE, UT)) < 0 < float(xomodel.core_current(1.0, 0.2, CORE, UT))


def test_core_admittances_known_answer():
    gm, gds, rb, cgs, cgd, cdb = 4.5e-3, 40e-6, 160e3, 450e-15, 46e-15, 75e-15
    gb = 1 / rb
    y11 = gb + 1j * W * (cgs + cgd)
    y12 = -gb - 1j * W * cgd
    y21 = gm - gb - 1j * W * cgd
    y22 = gds + gb + 1j * W * (cgd + cdb)
    values = xomodel.core_admittances(y11, y12, y21, y22)
    expected = {"gm": gm, "gds": gds, "core_rb": rb, "core_cgs": cgs, "core_cgd": cgd, "core_cdb": cdb}
    for key, value in expected.items():
        assert values[key] == pytest.approx(value, rel=1e-9), key

    # gate and drain swapped
    with pytest.raises(xomodel.FitError):
        xomodel.core_admittances(y22, y21, y12, y11)


# source law

SOURCE = {"source_i": 250e-6, "source_vsd": 1.13, "source_g": 10e-6, "source_knee": 0.08}


def test_source_fit_recovers_the_knee():
    vsd = np.arange(0.005, 1.4, 0.005)
    knee_slope = 1 / (SOURCE["source_knee"] * math.sinh(1.13 / 0.08) * math.cosh(1.13 / 0.08))
    gout = SOURCE["source_g"] + SOURCE["source_i"] * knee_slope
    params, error = xomodel.fit_source(1.13, 250e-6, gout, vsd, xomodel.source_current(vsd, SOURCE))
    assert params["source_knee"] == pytest.approx(0.08, abs=0.0011)
    assert params["source_g"] == pytest.approx(10e-6, rel=1e-3)
    assert error < 1e-3


def test_source_current_falls_to_zero_at_no_headroom():
    assert float(xomodel.source_current(0.0, SOURCE)) == 0.0
    assert float(xomodel.source_current(1.13, SOURCE)) == pytest.approx(250e-6)
    assert float(xomodel.source_current(0.08, SOURCE)) == pytest.approx(250e-6 * math.tanh(1.0), rel=0.06)


def test_source_fit_needs_a_sweep():
    with pytest.raises(xomodel.FitError):
        xomodel.fit_source(1.13, 250e-6, 1e-5, [1.5, 1.6], [2e-4, 2e-4])


# slicer and loads

def test_series_rc_known_answer():
    r, c = 30e3, 120e-15
    admittance = 1 / (r + 1 / (1j * W * c))
    assert xomodel.series_rc(admittance) == pytest.approx((r, c), rel=1e-9)
    with pytest.raises(xomodel.FitError):
        xomodel.series_rc(admittance.conjugate())


def test_capacitance_known_answer_and_sign():
    assert xomodel.capacitance(1j * W * 18e-12) == pytest.approx(18e-12)
    with pytest.raises(xomodel.FitError):
        xomodel.capacitance(-1j * W * 18e-12)


def test_slicer_transfer_known_answer():
    gain, delay = 350.0, 10e-9
    measured = gain / (1 + 1j * W * delay)
    assert xomodel.slicer_transfer(measured) == pytest.approx((gain, delay), rel=1e-9)
    # an inverting gain is not the second inverter's
    with pytest.raises(xomodel.FitError):
        xomodel.slicer_transfer(-measured)
    with pytest.raises(xomodel.FitError):
        xomodel.slicer_transfer(cmath.rect(100, -2.0))


def test_coupling_time_known_answer():
    tau, frequency = 1.2e-6, 20e3
    jwt = 1j * 2 * math.pi * frequency * tau
    assert xomodel.coupling_time(0.9 * jwt / (1 + jwt), frequency) == pytest.approx(tau, rel=1e-9)
    # a low-pass lags instead
    with pytest.raises(xomodel.FitError):
        xomodel.coupling_time(0.9 / (1 + jwt), frequency)


# the bench's log reading

def test_printed_reads_numbers_and_need_fails_on_missing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis\nrneg_ohm = 5.906610e+02\nxo_v = garbled\n")
    values = bench.printed(log)
    assert values == {"rneg_ohm": 590.661}
    with pytest.raises(xm.MeasureError):
        bench.need(values, "rneg_ohm", "xo_v")


# the compiled model against the law that the fit uses

def test_compiled_model_matches_the_fit_law(tmp_path):
    osdi = ROOT / "build" / "xo16m.osdi"
    if not osdi.is_file() or shutil.which("ngspice") is None:
        pytest.fail("needs build/xo16m.osdi (make model) and ngspice")
    card = xomodel.model_card("law", dict(CORE, core_rb=1e12))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    (tmp_path / "law.sp").write_text(f"""law
{card}
vdd vdd 0 1.8
vg xi 0 0.8
vd xo 0 0.5
n1 vdd 0 xi xo vdd vdd clk amp_ok law
ramp_ok amp_ok 0 1meg
rclk clk 0 1meg
.control
op
let id_a = -i(vd)
print id_a
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "law.sp"], cwd=tmp_path, stdout=open(tmp_path / "law.log", "w"),
                   stderr=subprocess.STDOUT, check=True)
    measured = bench.printed(tmp_path / "law.log")["id_a"]
    # the source's default law adds its own current into xo; take it out
    source = float(xomodel.source_current(1.3, {"source_i": 250e-6, "source_vsd": 1.1, "source_g": 0.0,
                                                "source_knee": 0.15}))
    assert measured + source == pytest.approx(float(xomodel.core_current(0.8, 0.5, CORE, UT)), rel=1e-4)
