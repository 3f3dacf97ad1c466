"""Violations and worst slacks of xo_ready's routed layout at the slow and the fast corner."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/sky130hd/xo_ready/base"
REPORTS = ROOT / "build/flow/reports/sky130hd/xo_ready/base"
SOURCES = ["rtl/xo_ready.sv", "flow/config.mk", "flow/xo_ready.sdc", "flow/post_cts.tcl", "flow/run.sh"]
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
CORNERS = {"slow": "ss_n40C_1v60", "fast": "ff_100C_1v95"}
KINDS = ("setup", "hold", "recovery", "removal", "gating_setup", "gating_hold")

# en and amp_ok are false paths, so recovery and removal have no path; the others must have one
TIMED = ("setup", "hold", "gating_setup", "gating_hold")


class ReportError(Exception):
    pass


def parse_report(text):
    """Checks, electrical and antenna counts of one corner's report from flow/report.tcl."""
    checks, counts = {}, {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("check", "electrical", "antenna", "end"):
            continue
        try:
            if words[0] == "check" and len(words) == 5:
                worst = None if words[4] == "none" else float(words[4])
                total, negative = int(words[2]), int(words[3])
                if worst is not None and not math.isfinite(worst):
                    raise ValueError
                if (total == 0) != (worst is None) or not 0 <= negative <= total:
                    raise ValueError
                checks[words[1]] = (total, negative, worst)
            elif words[0] == "electrical" and len(words) == 3:
                counts[words[1]] = int(words[2])
            elif words[0] == "antenna" and len(words) == 2:
                counts["antenna"] = int(words[1])
            elif words == ["end", "of", "report"]:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise ReportError(f"unreadable line: {line!r}") from None
    if not ended:
        raise ReportError("the report did not end")
    missing = [kind for kind in KINDS if kind not in checks]
    missing += [name for name in ("slew", "capacitance", "antenna") if name not in counts]
    if missing:
        raise ReportError(f"the report lacks {', '.join(missing)}")
    unchecked = [kind for kind in TIMED if checks[kind][0] == 0]
    if unchecked:
        raise ReportError(f"no {', '.join(unchecked)} path: the clock is not constrained")
    return checks, counts


def count_drc(path):
    """Markers in the detailed router's DRC report; an empty report has none."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no DRC report {path}")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type"))


def check_current():
    final = RESULTS / "6_final.odb"
    if not final.is_file():
        raise ReportError(f"no {final}: run make flow")
    stale = [name for name in SOURCES if (ROOT / name).stat().st_mtime > final.stat().st_mtime]
    if stale:
        raise ReportError(f"{', '.join(stale)} changed after the flow ran: run make flow")


def run_corner(library):
    environment = dict(os.environ)
    environment.update(
        XO_LIB=str(Path(os.environ["PDK_ROOT"]) / LIBRARY.format(library)),
        XO_ODB=str(RESULTS / "6_final.odb"),
        XO_SPEF=str(RESULTS / "6_final.spef"),
        XO_SDC=str(ROOT / "flow/xo_ready.sdc"),
    )
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow/report.tcl")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise ReportError(f"openroad stopped at {library}: {result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_report(result.stdout)


def figures(corners, drc):
    """Named figures from each corner's checks and the router's DRC count."""
    out = {"drc_violations": drc}
    violations = drc
    worst = None
    for corner, (checks, counts) in corners.items():
        for kind in KINDS:
            total, negative, slack = checks[kind]
            violations += negative
            if slack is not None:
                out[f"{corner}_{kind}_slack_ns"] = slack
                worst = slack if worst is None else min(worst, slack)
        violations += counts["slew"] + counts["capacitance"]
        out[f"{corner}_electrical_violations"] = counts["slew"] + counts["capacitance"]
        out["antenna_violations"] = max(out.get("antenna_violations", 0), counts["antenna"])
    out["violations"] = violations + out["antenna_violations"]
    out["worst_slack_ns"] = worst
    return out


def main():
    check_current()
    corners = {corner: run_corner(library) for corner, library in CORNERS.items()}
    values = figures(corners, count_drc(REPORTS / "5_route_drc.rpt"))
    for corner, (checks, _) in corners.items():
        for kind in KINDS:
            if checks[kind][0] == 0:
                print(f"{corner} {kind}: no path")
    wall = ROOT / "build/flow/wall_seconds"
    if not wall.is_file():
        raise ReportError(f"no {wall}: run make flow")
    values["flow_wall_s"] = float(wall.read_text())
    for name, value in values.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ReportError, KeyError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"flow_report: {error}")
