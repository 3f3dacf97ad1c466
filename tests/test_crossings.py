import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Negative resistance | at least 300 | 470.13 | ohm | sf_cold_lv | 470.13 | 470.13 | met on the schematic |
| Least VDS - VDS,sat | at least 50 | 31.2 | mV | sf_cold_lv | 31.2 | 31.2 | missed on the schematic |
"""


def test_table_rows_known(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE)
    rows = crossings.table_rows(path)
    assert [row[0] for row in rows] == ["Negative resistance", "Least VDS - VDS,sat"]
    assert rows[1][2] == "31.2" and rows[1][7] == "missed on the schematic"


def test_table_rows_missing(tmp_path):
    with pytest.raises(RuntimeError):
        crossings.table_rows(tmp_path / "table.md")


@pytest.mark.parametrize("text", ["", "no table here\n", TABLE.replace("| ohm |", "|")])
def test_table_rows_garbled(tmp_path, text):
    path = tmp_path / "table.md"
    path.write_text(text)
    with pytest.raises(RuntimeError):
        crossings.table_rows(path)


def test_corners_in_order(tmp_path):
    path = tmp_path / "c.toml"
    path.write_text('include = "x.toml"\n[[corner]]\nname = "b"\nprocess = "sf"\nvdd = 1.62\ntemp = -40\n'
                    '[[corner]]\nname = "a"\nprocess = "ss"\nvdd = 1.98\ntemp = 125\nres = "low"\ncap = "low"\n')
    names = [corner["name"] for corner in crossings.corners(path)]
    assert names == ["b", "a"]
    assert crossings.describe(crossings.corners(path)[1]) == "ss, 1.98 V, 125 C, res and cap low"
