import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import noisefloor as nf  # noqa: E402
import phase_noise  # noqa: E402
import pnoise  # noqa: E402

CASES = ROOT / "tests" / "cases" / "pnoise"

# the case tables: 5 uV/sqrt(Hz) at b at every frequency, 4 of it from the first inverter and
# 3 from the core, a gain of 50 from XI to b, and 10 nV/sqrt(Hz) at XI
AMPLITUDES = {"both": 1.0, "fall": 1.0, "decision": 20.0}


@pytest.fixture
def figures():
    return pnoise.analyse(CASES, 16e6, AMPLITUDES)


def test_input_referred(figures):
    assert figures["slicer_gain"] == pytest.approx(50.0)
    assert figures["input_noise_nv"] == pytest.approx(100.0)
    assert figures["pin_noise_nv"] == pytest.approx(10.0)
    assert figures["decision_noise_uv"] == pytest.approx(5.0)


def test_shares(figures):
    assert figures["share_inverter_pct"] == pytest.approx(64.0)
    assert figures["share_core_pct"] == pytest.approx(36.0)
    assert figures["share_rb_pct"] == 0


def test_floors(figures):
    assert figures["floor_dbc"] == pytest.approx(-140.0)
    assert figures["pin_floor_dbc"] == pytest.approx(-160.0)
    assert figures["jitter_density_fs"] == pytest.approx(1e15 * math.sqrt(2e-14) / (2 * math.pi * 16e6))
    assert figures["decision_slope_ratio"] == pytest.approx(0.4)
    assert figures["decision_floor_dbc"] == pytest.approx(10 * math.log10(25e-12 / 400))


def test_sampling(figures):
    # 3 f0 to 61 f0 lie below 1 GHz: 30 odd harmonics and 61 harmonics from 2 f0
    assert figures["folded_floor_dbc"] == pytest.approx(-140.0 + 10 * math.log10(31))
    assert figures["rising_floor_dbc"] == pytest.approx(-140.0 + 10 * math.log10(1 + 61 + 0.5))


def test_amplitude_on_falling_edges():
    slow_fall = dict(AMPLITUDES, fall=0.5)
    figures = pnoise.analyse(CASES, 16e6, slow_fall)
    assert figures["rising_floor_dbc"] == pytest.approx(-140.0 + 10 * math.log10(62.5) + 20 * math.log10(2))
    assert figures["floor_dbc"] == pytest.approx(-140.0)


def test_missing_table_fails(tmp_path):
    for table in CASES.iterdir():
        if table.name != "gain_near.txt":
            shutil.copy(table, tmp_path)
    with pytest.raises(nf.NoiseError):
        pnoise.analyse(tmp_path, 16e6, AMPLITUDES)


def test_carrier_outside_sweep_fails():
    with pytest.raises(nf.NoiseError):
        pnoise.analyse(CASES, 15e6, AMPLITUDES)


def test_classify():
    assert pnoise.classify("m", ("xcore", "x0"), "msky130_fd_pr__nfet_01v8") == "core"
    assert pnoise.classify("r", ("xcore", "x1", "x0"), "rbody") == "rb"
    assert pnoise.classify("m", ("xslicer", "xp12"), "msky130_fd_pr__pfet_01v8_lvt") == "inverter"
    assert pnoise.classify("r", ("xslicer", "xrf3"), "rbody") == "slicer_bias"
    assert pnoise.classify("m", ("xslicer", "xn3"), "msky130_fd_pr__nfet_01v8") == "slicer_other"
    assert pnoise.classify("", (), "rsup") == "board"


# report

def log_of(**changes):
    values = {name: 1.0 for name in phase_noise.NEEDED}
    values.update({f"share_{key}_pct": 0.0 for key in pnoise.GROUPS})
    values.update(changes)
    return "resistor: 160 kohm\n" + "".join(f"{name} = {value}\n" for name, value in values.items())


def test_report_figures_read():
    found = phase_noise.figures(log_of(floor_dbc=-149.7, share_inverter_pct=99.3))
    assert found["floor_dbc"] == -149.7
    assert phase_noise.dominant(found) == "slicer's first inverter 99.3%"


def test_report_figure_missing():
    log = "".join(line + "\n" for line in log_of().splitlines() if not line.startswith("floor_dbc"))
    with pytest.raises(phase_noise.ReportError, match="floor_dbc"):
        phase_noise.figures(log)


def test_report_figure_garbled():
    with pytest.raises(phase_noise.ReportError):
        phase_noise.figures(log_of() + "floor_dbc = -149.7\n")
    with pytest.raises(phase_noise.ReportError):
        phase_noise.figures(log_of(floor_dbc="-14x"))
