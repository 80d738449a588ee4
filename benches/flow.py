#!/usr/bin/env python3
"""Flow bench: the loop logic through the stock OpenROAD flow, with its route and slack figures, and the
timing of the path that carries each new fine code at the kit's three Liberty corners."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from aitq.model import CODE_PATH_S  # noqa: E402
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "aitq_logic" / "base"

# finish metrics, taken over both Liberty corners of the flow's session
METRICS = {
    "setup_slack_ns": "finish__timing__setup__ws",
    "hold_slack_ns": "finish__timing__hold__ws",
    "cells": "finish__design__instance__count__stdcell",
    "area_um2": "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
}


class FlowError(Exception):
    pass


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def read_json(path):
    if not path.exists():
        raise FlowError(f"missing report {path}")
    return json.loads(path.read_text())


def metric(report, key, path):
    if key not in report:
        raise FlowError(f"{path} has no {key}")
    value = report[key]
    if not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def route_violations(logs, reports):
    """Violations after the last detailed-routing iteration, from the log and the metrics alike."""
    log = logs / "5_2_route.log"
    if not log.exists():
        raise FlowError(f"missing log {log}")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"{log} reports no violation count")
    path = logs / "5_2_route.json"
    total = metric(read_json(path), "detailedroute__route__drc_errors", path)
    if int(counts[-1]) != total:
        raise FlowError(f"{log} ends with {counts[-1]} violations but {path} gives {total}")
    if not (reports / "5_route_drc.rpt").exists():
        raise FlowError(f"missing report {reports / '5_route_drc.rpt'}")
    return total


def worst_setup_in_text(reports):
    """The finish report's own worst setup slack, which must agree with the metrics."""
    path = reports / "6_finish.rpt"
    if not path.exists():
        raise FlowError(f"missing report {path}")
    found = re.search(r"^worst slack max (\S+)$", path.read_text(), re.M)
    if not found:
        raise FlowError(f"{path} has no 'worst slack max' line")
    return float(found.group(1))


# the model's corner that each Liberty corner of the code-path run stands for
CODE_PATH_CORNERS = {"typ": "tt", "slow": "ss", "fast": "ff"}


def code_path(results):
    """Worst arrival at the fine ports from the delta-sigma's code registers at each Liberty corner, in ns,
    clock tree included, from an OpenSTA run on the routed logic."""
    library = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
    ran = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "code_path.tcl")], cwd=WORK,
                         env=dict(os.environ, RESULTS=str(results), LIBDIR=str(library)),
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (WORK / "code_path.log").write_text(ran.stdout)
    if ran.returncode != 0:
        raise FlowError(f"the code-path timing run stopped (exit {ran.returncode}), "
                        f"log in {WORK / 'code_path.log'}")
    return code_path_arrivals(ran.stdout)


def code_path_arrivals(report):
    """The data arrival time of each corner's path in a report_checks text, in ns; every corner once."""
    found = re.findall(r"^Corner: (\w+)$.*?^\s+(\S+)\s+data arrival time$", report, re.M | re.S)
    arrivals = {corner: float(value) for corner, value in found}
    if len(found) != len(CODE_PATH_CORNERS) or set(arrivals) != set(CODE_PATH_CORNERS):
        raise FlowError(f"the code-path timing run reports corners {[corner for corner, _ in found]}, "
                        f"not {sorted(CODE_PATH_CORNERS)}")
    return arrivals


def synthesis(reports):
    """Cell count and area after synthesis, from Yosys's statistics."""
    path = reports / "synth_stat.txt"
    if not path.exists():
        raise FlowError(f"missing report {path}")
    text = path.read_text()
    cells = re.search(r"^\s*(\d+)\s+\S+\s+cells$", text, re.M)
    area = re.search(r"^\s*Chip area for module '\\aitq_logic': (\S+)$", text, re.M)
    if not cells or not area:
        raise FlowError(f"{path} gives no cell count or chip area")
    return {"synth_cells": int(cells.group(1)), "synth_area_um2": float(area.group(1))}


def main():
    for tool in ("tclsh", "make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            print(f"flow bench: {tool} is not installed", file=sys.stderr)
            return 1

    # a fresh run, so that no earlier result is read
    for folder in ("logs", "reports", "results", "objects"):
        shutil.rmtree(WORK / folder / DESIGN, ignore_errors=True)
    started = time.monotonic()
    ran = subprocess.run(["tclsh", str(ROOT / "flow" / "run.tcl"), str(WORK)], cwd=ROOT,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (WORK / "flow.log").write_text(ran.stdout)
    if ran.returncode != 0:
        print(ran.stdout[-4000:], file=sys.stderr)
        print(f"flow bench: the flow stopped (exit {ran.returncode}), log in {WORK / 'flow.log'}",
              file=sys.stderr)
        return 1

    logs, reports = WORK / "logs" / DESIGN, WORK / "reports" / DESIGN
    try:
        figures = {"route_violations": route_violations(logs, reports)}
        finish = logs / "6_report.json"
        report = read_json(finish)
        for name, key in METRICS.items():
            figures[name] = metric(report, key, finish)
        text = worst_setup_in_text(reports)
        if abs(text - figures["setup_slack_ns"]) > 0.006:
            raise FlowError(f"6_finish.rpt gives {text} ns of setup slack, the metrics "
                            f"{figures['setup_slack_ns']:.3f}")
        figures.update(synthesis(reports))
        arrivals = code_path(WORK / "results" / DESIGN)
        for corner, value in arrivals.items():
            figures[f"code_path_{corner}_ns"] = value
        # by how much the routed path outlasts the one that the model's latency holds
        figures["code_path_gap_ps"] = max((value * 1e-9 - CODE_PATH_S[CODE_PATH_CORNERS[corner]]) * 1e12
                                          for corner, value in arrivals.items())
    except (FlowError, json.JSONDecodeError) as problem:
        print(f"flow bench: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"bench time {time.monotonic() - started:.0f} s wall")
    print(f"cpu_min = {cpu_seconds() / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
