"""Flow bench: rx_logic through the stock OpenROAD flow, timed again at the slow and fast corners."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
REPORT_SCRIPT = FLOW / "report.tcl"
CORNERS = ("slow", "fast")
CORES = 3
# OpenSTA reports an unconstrained design's slack as about 1e30
UNCONSTRAINED = 1e29


class FlowError(RuntimeError):
    pass


# report parsing

def worst_slack(text, side):
    """Smallest 'worst slack max|min' value in an OpenSTA report (ns)."""
    found = re.findall(rf"^worst slack {side}\s+(\S+)\s*$", text, re.M)
    if not found:
        raise FlowError(f"no 'worst slack {side}' line in the report")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise FlowError(f"unreadable 'worst slack {side}' value in {found}") from None
    if any(not math.isfinite(value) or abs(value) > UNCONSTRAINED for value in values):
        raise FlowError(f"worst slack {side} is {found}: no constrained path")
    return min(values)


def report_count(text, label):
    """Largest integer after a label such as 'max slew violation count'."""
    found = re.findall(rf"^{re.escape(label)}\s+(\S+)\s*$", text, re.M)
    if not found:
        raise FlowError(f"no '{label}' line in the report")
    if not all(value.isdigit() for value in found):
        raise FlowError(f"unreadable '{label}' value in {found}")
    return max(int(value) for value in found)


def report_number(text, label):
    found = re.findall(rf"^{re.escape(label)}\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"{len(found)} '{label}' lines in the report, 1 expected")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"unreadable '{label}' value {found[0]}") from None


def antenna_violations(text):
    """Nets that break the antenna rule, from check_antennas (ANT-0002)."""
    found = re.findall(r"Found (\d+) net violations", text)
    if not found:
        raise FlowError("no check_antennas result in the report")
    return max(int(value) for value in found)


def drc_violations(text):
    """Markers in the detailed router's DRC report, one 'violation type' line each."""
    lines = [line for line in text.splitlines() if line.strip()]
    markers = sum(1 for line in lines if re.match(r"\s*violation type:", line))
    if lines and not markers:
        raise FlowError("the DRC report has lines but no 'violation type' marker")
    return markers


def route_iterations(text):
    """Detailed-routing iterations in the route log, over every detailed_route call."""
    found = re.findall(r"^\[INFO DRT-0195\] Start \d+(?:st|nd|rd|th) [a-z ]*iteration\.?\s*$",
                       text, re.M)
    if not found:
        raise FlowError("no detailed-routing iteration in the route log")
    return len(found)


def cpu_minutes(before, after):
    """CPU minutes between two resource usages of the waited-for children."""
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    if seconds < 0:
        raise FlowError("the child CPU time went backwards")
    return seconds / 60.0


def derate_pct(sdc):
    """Smallest early or late delay derate of an SDC, in percent of the delay.

    A side (early or late, cell or net delays) that no global set_timing_derate covers counts
    as 0 %.
    """
    factors = {}
    for line in sdc.splitlines():
        fields = line.split()
        if not fields or fields[0] != "set_timing_derate":
            continue
        try:
            factor = float(fields[-1])
        except ValueError:
            continue
        flags = set(fields[1:-1])
        if "-cell_check" in flags:
            continue
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        for side in sides or ["early", "late"]:
            for kind in kinds or ["cell_delay", "net_delay"]:
                factors.setdefault((side, kind), []).append(factor)
    if not factors:
        raise FlowError("no global set_timing_derate in the SDC")
    margins = []
    for kind in ("cell_delay", "net_delay"):
        early = factors.get(("early", kind), [1.0])
        late = factors.get(("late", kind), [1.0])
        margins += [(1.0 - max(early)) * 100.0, (min(late) - 1.0) * 100.0]
    return max(0.0, min(margins))


def make_variables(text, names):
    """Values printed by the flow's print-NAME targets ('NAME: value')."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow did not print {', '.join(missing)}")
    return values


def corner_figures(text):
    return {
        "setup": worst_slack(text, "max"),
        "hold": worst_slack(text, "min"),
        "slew": report_count(text, "max slew violation count"),
        "cap": report_count(text, "max cap violation count"),
        "fanout": report_count(text, "max fanout violation count"),
        "antenna": antenna_violations(text),
        "cells": report_count(text, "logic cells"),
        "area": report_number(text, "logic cell area"),
    }


def figures(reports, drc_report, final_sdc, flow_report):
    """Every printed figure, from the corner reports and the run's own files."""
    corners = {corner: corner_figures(text) for corner, text in reports.items()}
    result = {}
    for corner, values in corners.items():
        result[f"setup_slack_{corner}_ns"] = values["setup"]
        result[f"hold_slack_{corner}_ns"] = values["hold"]
    result["drc_violations"] = drc_violations(drc_report)
    result["antenna_violations"] = max(values["antenna"] for values in corners.values())
    for kind in ("slew", "cap", "fanout"):
        for corner, values in corners.items():
            result[f"{kind}_violations_{corner}"] = values[kind]
        result[f"{kind}_violations"] = sum(values[kind] for values in corners.values())
    result["violations"] = sum(
        result[f"{part}_violations"] for part in ("drc", "antenna", "slew", "cap", "fanout"))
    result["derate_pct"] = derate_pct(final_sdc)
    result["flow_setup_slack_ns"] = worst_slack(flow_report, "max")
    result["cells"] = corners["slow"]["cells"]
    result["area_um2"] = corners["slow"]["area"]
    return result


# runs

def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_logged(command, log, env, cwd, what):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env,
                                cwd=cwd).returncode
    if status:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{what} exited with {status}, see {log}\n{tail}")


def flow_command(flow_home, work, cores, *targets):
    return ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", *targets]


def run(folder, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    work = Path(folder).resolve() / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    # yosys's abc writes its temporary files under TMPDIR
    env = dict(os.environ, TMPDIR="/tmp")
    # Idle OpenMP threads sleep instead of spinning. On eight threads global placement burned three
    # times the CPU time of a three-thread run in the same wall time.
    env["OMP_WAIT_POLICY"] = "PASSIVE"

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    printed = subprocess.run(flow_command(flow_home, work, cores, *[f"print-{name}" for name in names]),
                             capture_output=True, text=True, env=env, cwd=work)
    if printed.returncode:
        raise FlowError(f"the flow's variables could not be read:\n{printed.stderr[-2000:]}")
    paths = make_variables(printed.stdout, names)

    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_logged(flow_command(flow_home, work, cores, "finish"), work / "flow.log", env, work, "the flow")
    minutes = (time.time() - start) / 60.0

    results = Path(paths["RESULTS_DIR"])
    reports = {}
    for corner in CORNERS:
        libraries = paths[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner} corner has {len(libraries)} Liberty files, 1 expected")
        log = work / f"report_{corner}.log"
        corner_env = dict(env, RESULTS_DIR=str(results), CORNER_LIB=libraries[0])
        run_logged(["openroad", "-no_init", "-no_splash", "-threads", str(cores), "-exit",
                    str(REPORT_SCRIPT)], log, corner_env, work, f"the {corner} report")
        reports[corner] = read(log)

    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    result = figures(reports,
                     read(Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt"),
                     read(results / "6_final.sdc"),
                     read(Path(paths["REPORTS_DIR"]) / "6_finish.rpt"))
    result["flow_minutes"] = minutes
    result["flow_cpu_minutes"] = cpu_minutes(before, after)
    result["route_iterations"] = route_iterations(read(Path(paths["LOG_DIR"]) / "5_2_route.log"))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--cores", type=int, default=CORES)
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.work
    if not folder:
        parser.error("set SIGNOFF_DIR or give --work")
    try:
        result = run(folder, args.cores)
    except FlowError as failure:
        print(f"flow: {failure}", file=sys.stderr)
        return 1
    for name, value in result.items():
        text = str(value) if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
