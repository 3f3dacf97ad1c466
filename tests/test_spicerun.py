import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import spicerun  # noqa: E402


def test_failed_simulation_raises(tmp_path):
    (tmp_path / ".spiceinit").write_text(spicerun.SPICEINIT)
    deck = "broken deck\nr1 a 0 1k\nx1 a b no_such_cell\n.control\ntran 1n 10n\n.endc\n.end\n"
    with pytest.raises(spicerun.SimulationError):
        spicerun.simulate(tmp_path, "broken", deck)


def test_operating_point_fallback_voids_the_run():
    log = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
           "Warning: source stepping failed\nNote: Transient op started\n")
    assert spicerun.log_failures(log) == ["Warning: source stepping failed"]


def test_clean_log_passes():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 100028\n"
    assert spicerun.log_failures(log) == []
