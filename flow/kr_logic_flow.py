#!/usr/bin/env python3
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "kr_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")

# Cells that the flow places with devices, so the routed netlist must keep them
ELECTRICAL_PHYSICAL_CELLS = re.compile(r"sky130_fd_sc_hd__(decap|diode|lpflow_decapkapwr)_\w+")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def drc_markers(text):
    """Markers in the detailed router's DRC report; an empty report has none."""
    count = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if count == 0 and text.strip():
        raise ReportError("the DRC report holds text but no marker")
    return count


def antenna_violations(text):
    """Net violations of the router's last antenna check."""
    found = re.findall(r"Found (\d+) net violations", text)
    if not found:
        raise ReportError("the route log has no antenna check")
    return int(found[-1])


def corner_figures(text):
    """Setup and hold slack at each corner, and the open net count."""
    slack = {}
    for kind, corner, value in re.findall(r"^(setup_slack|hold_slack) (\w+) (\S+)$", text, re.MULTILINE):
        try:
            slack[kind, corner] = float(value)
        except ValueError:
            raise ReportError(f"{kind} at {corner} is {value!r}") from None
        # OpenSTA gives about 1e30 when no path is constrained
        if abs(slack[kind, corner]) > 1e3:
            raise ReportError(f"{kind} at {corner} is {value}, so no path was timed")
    missing = [f"{kind} {corner}" for kind in ("setup_slack", "hold_slack") for corner in CORNERS
               if (kind, corner) not in slack]
    if missing:
        raise ReportError(f"the corner report lacks {', '.join(missing)}")
    found = re.findall(r"^open_nets (\d+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError("the corner report has no single open net count")
    return slack, int(found[0])


def worst(slack, kind):
    """Smallest slack of one kind over the corners."""
    return min(slack[kind, corner] for corner in CORNERS)


def instance_count(text):
    try:
        return int(json.loads(text)["finish__design__instance__count__stdcell"])
    except (ValueError, KeyError, TypeError):
        raise ReportError("the final metrics hold no cell count") from None


def run_flow(work, threads, log):
    environment = dict(os.environ, KR_ROOT=str(ROOT), NUM_CORES=str(threads))
    command = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={threads}"]
    with open(log, "w") as output:
        return subprocess.run(command, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode


def corner_libraries(config):
    """SLOW_LIB_FILES and FAST_LIB_FILES of the flow's config, with $(PDK_ROOT) filled in."""
    libraries = {}
    for corner, value in re.findall(r"^export (SLOW|FAST)_LIB_FILES\s*=\s*(\S+)\s*$", config, re.MULTILINE):
        libraries[f"{corner}_LIB_FILES"] = value.replace("$(PDK_ROOT)", os.environ["PDK_ROOT"])
    if len(libraries) != 2:
        raise ReportError("the flow's config does not give one slow and one fast Liberty")
    return libraries


def report_corners(work, report):
    environment = dict(os.environ, **corner_libraries(read_text(ROOT / "flow/config.mk")),
                       KR_RESULTS=str(work / f"results/{PLATFORM}/{DESIGN}/base"),
                       KR_SDC=str(ROOT / "flow/kr_logic.sdc"))
    command = ["openroad", "-no_splash", "-exit", str(ROOT / "flow/report_corners.tcl")]
    with open(report, "w") as output:
        return subprocess.run(command, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode


def figures(work):
    reports = work / f"reports/{PLATFORM}/{DESIGN}/base"
    logs = work / f"logs/{PLATFORM}/{DESIGN}/base"
    slack, open_nets = corner_figures(read_text(reports / "kr_corners.rpt"))
    drc = drc_markers(read_text(reports / "5_route_drc.rpt"))
    antennas = antenna_violations(read_text(logs / "5_2_route.log"))
    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = slack["setup_slack", corner]
        result[f"hold_slack_{corner}_ns"] = slack["hold_slack", corner]
    result["setup_slack_ns"] = worst(slack, "setup_slack")
    result["hold_slack_ns"] = worst(slack, "hold_slack")
    result["drc_markers"] = drc
    result["open_nets"] = open_nets
    result["antenna_violations"] = antennas
    result["violations"] = drc + open_nets + antennas
    result["instances"] = instance_count(read_text(logs / "6_report.json"))
    return result


def check_physical_cells(work):
    """Fail if the flow placed a physical-only cell with devices, which 6_final.v leaves out."""
    placed = read_text(work / f"results/{PLATFORM}/{DESIGN}/base/6_final.def")
    found = sorted(set(ELECTRICAL_PHYSICAL_CELLS.findall(placed)))
    if found:
        raise ReportError(f"the routed netlist leaves out placed cells with devices: {', '.join(found)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the logic through the stock OpenROAD flow and print its figures.")
    parser.add_argument("--work", type=Path, help="flow work folder (default: flow/ under $SIGNOFF_DIR)")
    parser.add_argument("--netlist", type=Path, help="copy the routed Verilog netlist here, and its SPEF beside it")
    parser.add_argument("--threads", type=int, default=2)
    arguments = parser.parse_args(argv)

    work = arguments.work
    if work is None:
        if "SIGNOFF_DIR" not in os.environ:
            print("kr_logic_flow: give --work or set SIGNOFF_DIR", file=sys.stderr)
            return 1
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    work = work.resolve()
    if work in (ROOT, *ROOT.parents):
        print(f"kr_logic_flow: {work} holds the project, and the flow empties its work folder", file=sys.stderr)
        return 1
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if name not in os.environ:
            print(f"kr_logic_flow: {name} is not set", file=sys.stderr)
            return 1

    # FLOW
    # The work folder is emptied first, since make would otherwise keep stale steps.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = run_flow(work, arguments.threads, work / "flow.log")
    if status != 0:
        print(f"kr_logic_flow: the flow stopped with status {status}, see {work / 'flow.log'}", file=sys.stderr)
        return 1
    report = work / f"reports/{PLATFORM}/{DESIGN}/base/kr_corners.rpt"
    try:
        status = report_corners(work, report)
    except ReportError as error:
        print(f"kr_logic_flow: {error}", file=sys.stderr)
        return 1
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        print(f"kr_logic_flow: the corner report stopped with status {status}, see {report}", file=sys.stderr)
        return 1

    # FIGURES
    try:
        result = figures(work)
        if arguments.netlist:
            check_physical_cells(work)
            arguments.netlist.parent.mkdir(parents=True, exist_ok=True)
            results = work / f"results/{PLATFORM}/{DESIGN}/base"
            shutil.copyfile(results / "6_final.spef", arguments.netlist.with_suffix(".spef"))
            shutil.copyfile(results / "6_final.v", arguments.netlist)
    except (ReportError, OSError) as error:
        print(f"kr_logic_flow: {error}", file=sys.stderr)
        return 1
    result["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
