import csv
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import size  # noqa: E402

N_VT = 0.035
J0 = 1e-7


def weak_inversion_rows(vsb):
    """Exponential law with vth = 0.5 + 0.1 vsb: gm/ID is 1/(n VT) everywhere."""
    rows = []
    for k in range(0, 61):
        vgs = 0.2 + 0.01 * k
        rows.append({"vgs": vgs, "gm_id": 1 / N_VT, "id_w": J0 * math.exp((vgs - 0.5 - 0.1 * vsb) / N_VT)})
    return rows


def linear_rows():
    return [{"vgs": v / 100, "gm_id": 30 - 10 * v / 100, "id_w": 1e-7 * math.exp(v / 10)} for v in range(0, 181)]


def test_density_at_gm_id():
    table = size.Table(linear_rows())
    assert table.density_at_gm_id(20.0) == pytest.approx(1e-7 * math.exp(10), rel=1e-9)
    assert table.gm_id_at_density(1e-7 * math.exp(5)) == pytest.approx(25.0, rel=1e-9)


def test_outside_table_fails():
    table = size.Table(linear_rows())
    with pytest.raises(ValueError):
        table.density_at_gm_id(40.0)


def test_fingers_rounding():
    assert size.fingers(170.4, 6.5) == 26
    assert size.fingers(13.6, 6.5) == 2
    assert size.fingers(1.0, 6.5) == 1


def test_beta_multiplier_drop_with_body_effect():
    tables = {("nfet_01v8", 0.5, vsb): size.Table(weak_inversion_rows(vsb)) for vsb in (0.0, 0.2, 0.4)}
    drop = size.beta_multiplier_rs(tables, "nfet_01v8", 0.5, 1e-6, 8)
    assert drop == pytest.approx(N_VT * math.log(8) / 1.1, rel=1e-6)


def test_load_tables_wrong_corner(tmp_path):
    path = tmp_path / "gmid.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["device", "corner", "l_um", "vsb", "vgs", "gm_id", "id_w"])
        writer.writeheader()
        writer.writerow({"device": "nfet_01v8", "corner": "ss", "l_um": 0.5, "vsb": 0, "vgs": 0.5,
                         "gm_id": 20, "id_w": 1e-6})
    with pytest.raises(ValueError):
        size.load_tables(path, "tt")


def test_load_tables_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        size.load_tables(tmp_path / "none.csv")


def constant_density_tables(device, length, gm_id_of_vgs, density_of_vgs, cgg_w=2e-15):
    rows = [{"vgs": v / 100, "gm_id": gm_id_of_vgs(v / 100), "id_w": density_of_vgs(v / 100), "cgg_w": cgg_w}
            for v in range(0, 181)]
    return {(device, length, 0.0): size.Table(rows)}


def test_pmos_unit_from_two_vstar():
    # gm/ID = 30 - 10 vgs reaches 13.33 at vgs = 1.667, where id/w = 1e-7 exp(16.67)
    tables = constant_density_tables("pfet_01v8_lvt", 1.0, lambda v: 30 - 10 * v, lambda v: 1e-9 * math.exp(10 * v))
    density = 1e-9 * math.exp(10 * (30 - 4 / 0.3) / 10)
    sizes = size.pmos_sizes(tables, 10e-6)
    unit = 5.0 * math.ceil(10e-6 / density / 5.0)
    assert {s.instance: s.w for s in sizes} == {"xmp1": 2 * unit, "xmp2": 2 * unit, "xmp3": 2 * unit,
                                                 "xmp4": 2 * unit, "xmp6": unit / 4, "xmc": 25 * unit,
                                                 "xmk": 0.8 * 25 * unit}
    assert {s.instance: s.nf for s in sizes} == {"xmp1": 2, "xmp2": 2, "xmp3": 2, "xmp4": 2, "xmp6": 1,
                                                  "xmc": 25, "xmk": 25}


def test_core_gate_capacitance():
    tables = constant_density_tables("nfet_01v8", 0.5, lambda v: 30 - 10 * v, lambda v: 1e-9 * math.exp(10 * v),
                                     cgg_w=2.4e-15)
    core = size.Size("xo_core", "xm1", 162.5, 0.5, 25, "")
    assert size.core_checks(tables, core)[0] == "core gate 0.39 pF against 0.6 pF"


@pytest.mark.parametrize("fall, rise", [(0.13e-9, 0.17e-9), (0.17e-9, 0.13e-9)])
def test_buffer_check_takes_the_slower_edge(fall, rise):
    rows = [{"l_um": "0.15", "load_f": "5e-14", "tphl_s": str(fall), "tplh_s": str(rise)},
            {"l_um": "0.5", "load_f": "5e-14", "tphl_s": "9e-9", "tplh_s": "9e-9"}]
    assert "0.17 ns, 0.5% of the half period" in size.buffer_check(rows)


def test_buffer_check_missing_row():
    with pytest.raises(ValueError):
        size.buffer_check([{"l_um": "0.5", "load_f": "5e-14", "tphl_s": "1e-10", "tplh_s": "1e-10"}])


def test_core_gate_without_capacitance_fails():
    tables = {("nfet_01v8", 0.5, 0.0): size.Table(linear_rows())}
    with pytest.raises(ValueError):
        size.core_checks(tables, size.Size("xo_core", "xm1", 162.5, 0.5, 25, ""))


def test_amplifier_sizes_follow_the_units():
    sizes = {s.instance: s for s in size.amplifier_sizes(40.0)}
    assert set(sizes) == {"xnref", "xnfb", "xnt", "xntc", "xpref", "xpfb", "xpcref", "xpcfb",
                          "xnmref", "xnmfb", "xncref", "xncfb", "xnclamp"}
    # 4 uA tail and 3 uA cascodes against 10 uA units of 6.5/0.5 and 40/1
    assert (sizes["xnt"].w, sizes["xnt"].l) == (2.6, 0.5)
    assert (sizes["xpref"].w, sizes["xpref"].l) == (20.0, 1.0)
    assert (sizes["xpcfb"].w, sizes["xpcfb"].l) == (12.0, 1.0)
    assert (sizes["xncfb"].w, sizes["xncfb"].l) == (1.95, 0.5)
    assert sizes["xnref"].w == sizes["xnfb"].w


def test_amplifier_sizes_scale_with_the_pmos_unit():
    small = {s.instance: s.w for s in size.amplifier_sizes(20.0)}
    large = {s.instance: s.w for s in size.amplifier_sizes(40.0)}
    assert large["xpref"] == 2 * small["xpref"]
    assert large["xnt"] == small["xnt"]


def test_cascode_gm_id_at_the_budget_current():
    # gm/ID = 30 - 10 vgs; 250 uA over 1000 um is 0.25 uA/um = 1e-9 exp(10 vgs), so vgs = ln(250) / 10
    tables = constant_density_tables("pfet_01v8_lvt", 1.0, lambda v: 30 - 10 * v, lambda v: 1e-9 * math.exp(10 * v))
    tables[("pfet_01v8_lvt", 1.0, size.CASCODE_VSB)] = tables.pop(("pfet_01v8_lvt", 1.0, 0.0))
    line = size.cascode_check(tables, size.Size("xo_isrc", "xmk", 1000.0, 1.0, 25, ""))
    gm_id = 30 - math.log(250.0)
    assert f"gm/ID {gm_id:.1f} at ss_cold and 250 uA" in line
    assert f"2V* {4 / gm_id:.2f} V" in line


def test_cell_sizes_read_every_transistor_name():
    found = size.cell_sizes("xo_isrc")
    assert found["xnclamp"] == (4.0, 0.5, 1)
    assert found["xmk"] == (800.0, 1.0, 25)
    assert "xrfilter" not in found
