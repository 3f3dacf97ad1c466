import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import ready_reset  # noqa: E402

CASES = ROOT / "tests" / "cases" / "ready"
RTL = ROOT / "rtl" / "xo_ready.sv"


def reset(netlist, tmp_path):
    return ready_reset.parse(ready_reset.run(netlist, tmp_path))


def test_flow_netlist_passes(tmp_path):
    failures, figures = reset(ready_reset.NETLIST, tmp_path)
    assert failures == []
    assert figures["ready_edge"] == [1026] * ready_reset.RESTARTS


def test_rtl_passes(tmp_path):
    failures, _ = reset(RTL, tmp_path)
    assert failures == []


@pytest.mark.parametrize("old,new", [
    ("count == 10'(CYCLES - 1)", "count == 10'(CYCLES - 2)"),
    ("assign slicer_on = rst_n | gate_on;", "assign slicer_on = rst_n;"),
    ("always_ff @(negedge clk_raw)", "always_ff @(posedge clk_raw)"),
    ("        .GCLK(clk)\n    );", "        .GCLK()\n    );\n    assign clk = clk_raw & ready;"),
])
def test_broken_logic_fails(tmp_path, old, new):
    text = RTL.read_text()
    assert old in text
    broken = tmp_path / "xo_ready.sv"
    broken.write_text(text.replace(old, new))
    failures, _ = reset(broken, tmp_path)
    assert failures


def test_output_is_read():
    failures, figures = ready_reset.parse((CASES / "reset_output.txt").read_text())
    assert len(failures) == 1
    assert figures["ready_edge"] == [1026, 1026, 1025, 1026, 1026]
    assert figures["clk_pulses"] == [12]


def test_unfinished_or_garbled_output_fails():
    text = (CASES / "reset_output.txt").read_text()
    with pytest.raises(ready_reset.ResetError):
        ready_reset.parse(text.replace("done\n", ""))
    with pytest.raises(ready_reset.ResetError):
        ready_reset.parse(text.replace("figure clk_pulses 12", "figure clk_pulses twelve"))
    with pytest.raises(ready_reset.ResetError):
        ready_reset.parse(text.replace("figure failures 1", "figure failures 0"))
    with pytest.raises(ready_reset.ResetError):
        ready_reset.parse(text + "VCD warning: something\n")

    # a clean run must have counted every start
    clean = text.replace("fail 64967.250 CLK fell away from a falling edge of clk_raw\n", "")
    clean = clean.replace("figure failures 1", "figure failures 0")
    assert ready_reset.parse(clean)[0] == []
    with pytest.raises(ready_reset.ResetError):
        ready_reset.parse(clean.replace("figure ready_edge 1025\n", ""))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ready_reset.ResetError):
        ready_reset.run(tmp_path / "missing.v", tmp_path)
