import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import plots  # noqa: E402
import records  # noqa: E402
import spicerun  # noqa: E402

CASES = ROOT / "tests" / "cases" / "records"


# figures of a command log

def test_figures_reads_a_command_log():
    values = records.figures(CASES / "command.log")
    assert values["clk_valid_us"] == pytest.approx(746.366)
    assert values["t99_extrapolated_us"] == pytest.approx(5200.0)
    assert "model" not in values


def test_figures_fails_on_a_garbled_line(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("clk_valid_us = 746.4\nt90_us = seven\n")
    with pytest.raises(records.RecordError):
        records.figures(log)


def test_figures_fails_on_a_missing_log(tmp_path):
    with pytest.raises(records.RecordError):
        records.figures(tmp_path / "none.log")


def test_figures_fails_on_nan(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("rneg_ohm = nan\n")
    with pytest.raises(records.RecordError):
        records.figures(log)


def test_reached_marks_extrapolated_times():
    values = records.figures(CASES / "command.log")
    assert records.reached(values, "90") == (pytest.approx(1744.23), False)
    assert records.reached(values, "99") == (pytest.approx(5200.0), True)
    with pytest.raises(records.RecordError):
        records.reached({}, "90")


# the port table's CLK-invalid time

def test_latest_picks_the_latest_in_either_order():
    assert records.latest({"tt": 746.0, "ss_hot": 1000.0}) == ("ss_hot", 1000.0)
    assert records.latest({"ss_hot": 1000.0, "tt": 746.0}) == ("ss_hot", 1000.0)
    assert records.latest({"tt": 500.0}) == ("tt", 500.0)
    with pytest.raises(records.RecordError):
        records.latest({})


# the plots' data

def test_rneg_sweep_orders_temperatures(tmp_path, monkeypatch):
    folder = tmp_path / "ss_typ" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "neg_resistance,ss_typ temp=125.0,571.9,ohm,schematic\n"
                                       "neg_resistance,ss_typ temp=-40.0,599.6,ohm,schematic\n")
    monkeypatch.setattr(plots, "SWEEPS", tmp_path)
    assert plots.rneg_sweep("ss_typ") == ([-40.0, 125.0], [599.6, 571.9])


def test_rneg_sweep_fails_on_another_corner_or_no_file(tmp_path, monkeypatch):
    folder = tmp_path / "ss_typ" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\n"
                                       "neg_resistance,tt_typ temp=27.0,590.7,ohm,schematic\n"
                                       "neg_resistance,ss_typ temp=27.0,591.3,ohm,schematic\n")
    monkeypatch.setattr(plots, "SWEEPS", tmp_path)
    with pytest.raises(plots.PlotError):
        plots.rneg_sweep("ss_typ")
    with pytest.raises(plots.PlotError):
        plots.rneg_sweep("ff_typ")


# rows of a rawfile that ngspice is writing

def test_raw_rows_counts_whole_rows(tmp_path):
    raw = tmp_path / "run.raw"
    assert spicerun.raw_rows(raw, 2) == 0
    raw.write_bytes(b"Title: x\nNo. Variables: 3\nBinary:\n" + bytes(24 * 5 + 7))
    assert spicerun.raw_rows(raw, 2) == 5
    assert spicerun.raw_rows(raw, 1) == 7


# pulling of the model records

def test_pull_known_answer_and_sign():
    # benches/records.py shares its module name with tools/records.py
    sys.path.insert(0, str(ROOT / "benches"))
    spec = importlib.util.spec_from_file_location("records_bench", ROOT / "benches" / "records.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)

    # 1% more load lowers the frequency: -2.3 ppm over the 2% between the runs
    low, high = 16e6, 16e6 * (1 - 2.3e-6)
    assert bench.pull_ppm_per_pct(low, high, 0.01) == pytest.approx(-1.15, rel=1e-6)
    assert bench.pull_ppm_per_pct(high, low, 0.01) == pytest.approx(1.15, rel=1e-4)
    with pytest.raises(bench.xm.MeasureError):
        bench.pull_ppm_per_pct(0.0, high, 0.01)
