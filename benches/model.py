#!/usr/bin/env python3
"""The Verilog-A model of xo16m against the transistors: parameters from block simulations, then rneg of both."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import xomeasure as xm  # noqa: E402
import xomodel  # noqa: E402

sys.path.insert(0, str(ROOT / "benches" / "post"))
import detect_thresholds  # noqa: E402
from spicerun import EN_TIED, SPICEINIT, SimulationError, include_head, simulate  # noqa: E402

OSDI = ROOT / "build" / "xo16m.osdi"
MODEL_NAME = "xo16m_fit"

# sweeps of the fits, about the operating point
GATE_SWEEP = (-0.3, 0.5, 0.01)
SOURCE_SWEEP_STEP = 0.005
COUPLING_HZ = 20e3

NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(path):
    """Every 'name = number' line of an ngspice log."""
    values = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = NUMBER.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def need(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise xm.MeasureError(f"the log prints no {', '.join(missing)}")
    return [values[name] for name in names]


def bias_deck():
    """The blocks wired as xo16m wires them, in the rneg fixture, with the source's current through a 0 V source."""
    return include_head("xo16m model: operating point in the rneg fixture", "board", "crystal") + f"""\
xenable vdd 0 vdd enb vbp vbpc vbn vbnc isrc_gate start vdd_bias xo_enable
xref vdd_bias 0 vbp vbpc vbn vbnc vmirror vbn start xo_ref
xisrc vdd_bias vbp vbpc source_out 0 vbn vbnc vmirror isrc_gate isrc_gate xo_isrc
vbias source_out xo 0
xcore xi xo 0 xo_core
xcload xi xo 0 xo_cload
xslicer vdd 0 xi clk vdd vdd xo_slicer
.include {ROOT}/benches/lib/rneg_fixture.spice

.control
op
let vdd_ip = v(vdd)
let xi_v = v(xi)
let xo_v = v(xo)
let bias_a = i(vbias)
let supply_a = -i(vsup)
print vdd_ip xi_v xo_v bias_a supply_a
.endc
.end
"""


def block_deck(vdd, xi, xo):
    """Each block alone at the pins' operating voltages: admittances at 16 MHz and the sweeps of the fits."""
    gate = np.arange(xi + GATE_SWEEP[0], xi + GATE_SWEEP[1] + 1e-9, GATE_SWEEP[2])
    gate = gate[gate > 0]
    return include_head("xo16m model: the blocks alone at the operating point") + f"""\
* core, gate driven and drain driven
vcg_g cg_g 0 dc {xi:.6f} ac 1
vcg_d cg_d 0 dc {xo:.6f} ac 0
xcore_g cg_g cg_d 0 xo_core
vcd_g cd_g 0 dc {xi:.6f} ac 0
vcd_d cd_d 0 dc {xo:.6f} ac 1
xcore_d cd_g cd_d 0 xo_core

* core, gate swept with its drain held
vcs_g cs_g 0 dc {xi:.6f}
vcs_d cs_d 0 dc {xo:.6f}
xcore_s cs_g cs_d 0 xo_core

* source with its reference, output held and then swept
vs_sup s_vdd 0 dc {vdd:.6f}
xref_s s_vdd 0 s_vbp s_vbpc s_vbn s_vbnc s_vmirror s_vbn s_vdd xo_ref
xisrc_s s_vdd s_vbp s_vbpc s_out 0 s_vbn s_vbnc s_vmirror s_gate s_gate xo_isrc
vs_out s_out 0 dc {xo:.6f} ac 1

* slicer with its clock load
* its gain is read at the second inverter's output, two inversions in,
* because the buffer sits off its own trip point at the operating point
vl_sup l_vdd 0 dc {vdd:.6f}
vl_in l_in 0 dc {xi:.6f} ac 1
xslicer_l l_vdd 0 l_in l_clk l_vdd l_vdd xo_slicer
cl_clk l_clk 0 50f
xl_load l_clk 0 0 l_vdd l_vdd l_load sky130_fd_sc_hd__clkbuf_4

* load capacitors, one pin driven at a time
vk1_i k1_i 0 dc {xi:.6f} ac 1
vk1_o k1_o 0 dc {xo:.6f} ac 0
xcload_1 k1_i k1_o 0 xo_cload
vk2_i k2_i 0 dc {xi:.6f} ac 0
vk2_o k2_o 0 dc {xo:.6f} ac 1
xcload_2 k2_i k2_o 0 xo_cload

.control
op
let core_a = -i(vcs_d)
let source_a = i(vs_out)
let quiescent_a = -i(vs_sup) - source_a - i(vl_sup)
print core_a source_a quiescent_a

ac lin 1 16meg 16meg
let y11 = -i(vcg_g)
let y21 = -i(vcg_d)
let y12 = -i(vcd_g)
let y22 = -i(vcd_d)
let ys = -i(vs_out)
let yl = -i(vl_in)
let gl = v(xslicer_l.c)
let yk1 = -i(vk1_i)
let yk2 = -i(vk2_o)
let y11_re = real(y11)
let y11_im = imag(y11)
let y12_re = real(y12)
let y12_im = imag(y12)
let y21_re = real(y21)
let y21_im = imag(y21)
let y22_re = real(y22)
let y22_im = imag(y22)
let ys_re = real(ys)
let ys_im = imag(ys)
let yl_re = real(yl)
let yl_im = imag(yl)
let gl_re = real(gl)
let gl_im = imag(gl)
let yk1_re = real(yk1)
let yk1_im = imag(yk1)
let yk2_re = real(yk2)
let yk2_im = imag(yk2)
print y11_re y11_im y12_re y12_im y21_re y21_im y22_re y22_im
print ys_re ys_im yl_re yl_im gl_re gl_im yk1_re yk1_im yk2_re yk2_im

* the slicer's coupling, well below its high-pass corner
ac lin 1 {COUPLING_HZ:g} {COUPLING_HZ:g}
let ha = v(xslicer_l.a)
let ha_re = real(ha)
let ha_im = imag(ha)
print ha_re ha_im

dc vcs_g {gate[0]:.6f} {gate[-1]:.6f} {GATE_SWEEP[2]}
let gate_sweep_a = -i(vcs_d)
wrdata gate_sweep.txt gate_sweep_a
dc vs_out -0.3 {vdd:.6f} {SOURCE_SWEEP_STEP}
let source_sweep_a = i(vs_out)
wrdata source_sweep.txt source_sweep_a
.endc
.end
"""


def rneg_deck(title, dut):
    """The rneg bench's fixture around dut, the transistors' blocks or the model."""
    return include_head(title, "board", "crystal") + dut + f"""
.include {ROOT}/benches/lib/rneg_fixture.spice

.control
op
let xo_v = v(xo)
print xo_v
ac lin 1 16meg 16meg
let rneg_ohm = -real(v(xi) - v(xo))
print rneg_ohm
.endc
.end
"""


def sweep(path):
    data = xm.load_wrdata(path, ["value"])
    return data["t"], data["value"]


def complex_value(values, name):
    real, imag = need(values, f"{name}_re", f"{name}_im")
    return complex(real, imag)


def parameters(folder, ut):
    """Model parameters of the blocks at this corner, and what the fits left."""
    simulate(folder, "bias", bias_deck())
    vdd, xi, xo, bias, supply = need(printed(folder / "bias.log"), "vdd_ip", "xi_v", "xo_v", "bias_a", "supply_a")

    simulate(folder, "blocks", block_deck(vdd, xi, xo))
    values = printed(folder / "blocks.log")
    core_a, source_a, quiescent_a = need(values, "core_a", "source_a", "quiescent_a")
    y = {name: complex_value(values, name) for name in ("y11", "y12", "y21", "y22", "ys", "yl", "gl", "yk1", "yk2", "ha")}

    core = xomodel.core_admittances(y["y11"], y["y12"], y["y21"], y["y22"])
    gate_v, gate_a = sweep(folder / "gate_sweep.txt")
    # the sweep's drain current carries Rb's current too
    gate_a = gate_a - (xo - gate_v) / core["core_rb"]
    law, core_error = xomodel.fit_core(xi, xo, core_a, core["gm"], core["gds"], gate_v, gate_a, ut)

    out_v, out_a = sweep(folder / "source_sweep.txt")
    source, source_error = xomodel.fit_source(vdd - xo, source_a, max(y["ys"].real, 0.0), vdd - out_v, out_a)

    slicer_r, slicer_c = xomodel.series_rc(y["yl"])
    slicer_gain, slicer_delay = xomodel.slicer_transfer(y["gl"])

    params = dict(law)
    params.update({key: core[key] for key in ("core_rb", "core_cgd", "core_cgs", "core_cdb")})
    params.update(source)
    params.update({
        "source_c": xomodel.capacitance(y["ys"]),
        "load_xi": xomodel.capacitance(y["yk1"]),
        "load_xo": xomodel.capacitance(y["yk2"]),
        "slicer_r": slicer_r,
        "slicer_c": slicer_c,
        "slicer_gain": slicer_gain,
        "slicer_delay": slicer_delay,
        "slicer_coupling": xomodel.coupling_time(y["ha"], COUPLING_HZ),
        "quiescent_i": max(quiescent_a, 0.0),
    })
    report = {"vdd_ip": vdd, "xi_v": xi, "xo_v": xo, "bias_ua": 1e6 * bias, "supply_ua": 1e6 * supply,
              "core_ua": 1e6 * core_a, "source_ua": 1e6 * source_a, "gm_ms": 1e3 * core["gm"],
              "gds_us": 1e6 * core["gds"], "core_fit_rms_pct": 100 * core_error,
              "source_fit_rms_pct": 100 * source_error}
    return params, report


def model_dut(params):
    return f"""\
{xomodel.model_card(MODEL_NAME, params)}
nxo16m vdd 0 xi xo vdd vdd clk amp_ok {MODEL_NAME}
"""


TRANSISTOR_DUT = f".include {ROOT}/benches/lib/dut.spice\n.include {ROOT}/benches/lib/logic_running.spice\n" + EN_TIED


DETECT_DECK = ROOT / "benches" / "detect.sp"


def detector_law(folder):
    """The detector's rising and falling thresholds in V of XI's amplitude at signoff's corner, from
    the detector bench's own deck and measure."""
    body = [line for line in DETECT_DECK.read_text().splitlines()[1:] if not line.lower().startswith(".include")]
    simulate(folder, "detect", include_head("xo16m model: the detector's thresholds", "board") + "\n".join(body) + "\n")
    figures = detect_thresholds.measure(folder / "detect.txt", float(os.environ["SIGNOFF_VDD"]))
    return {"detect_rise": 1e-3 * figures["rise_mv"], "detect_fall": 1e-3 * figures["fall_mv"]}


def fitted_model(folder, detector=False):
    """Set up folder for runs with the compiled model and fit the model at signoff's corner:
    its parameters, the fits' report and its .model card, which is also written to model_card.txt.
    With detector, the detector's thresholds come from its bench at the corner too."""
    folder.mkdir(parents=True, exist_ok=True)
    if not OSDI.is_file():
        raise SimulationError(f"no compiled model {OSDI}: run make model")
    (folder / ".spiceinit").write_text(SPICEINIT + f"osdi {OSDI}\n")
    params, report = parameters(folder, xomodel.thermal_voltage(float(os.environ["SIGNOFF_TEMP"])))
    if detector:
        params.update(detector_law(folder))
        report.update({"detect_rise_mv": 1e3 * params["detect_rise"], "detect_fall_mv": 1e3 * params["detect_fall"]})
    card = xomodel.model_card(MODEL_NAME, params)
    (folder / "model_card.txt").write_text(card + "\n")
    return params, report, card


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    params, report, _ = fitted_model(folder)
    for key, value in report.items():
        print(f"{key}: {value:.6g}", file=sys.stderr)

    simulate(folder, "rneg_transistors", rneg_deck("xo16m model: rneg of the transistors", TRANSISTOR_DUT))
    simulate(folder, "rneg_model", rneg_deck("xo16m model: rneg of the model", model_dut(params)))
    transistors, = need(printed(folder / "rneg_transistors.log"), "rneg_ohm")
    model, model_xo = need(printed(folder / "rneg_model.log"), "rneg_ohm", "xo_v")
    if not transistors > 0:
        raise xm.MeasureError(f"the transistors' rneg is {transistors} ohm")
    print(f"model XO {model_xo:.4f} V against {report['xo_v']:.4f} V", file=sys.stderr)

    xm.emit("rneg_transistors_ohm", transistors)
    xm.emit("model_rneg_ohm", model)
    xm.emit("rneg_error_pct", 100 * abs(model / transistors - 1))
    xm.emit("gm_ms", report["gm_ms"])
    xm.emit("bias_ua", report["bias_ua"])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, xm.MeasureError, xomodel.FitError, KeyError) as error:
        sys.exit(f"model: {error}")
