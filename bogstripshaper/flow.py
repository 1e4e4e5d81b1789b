"""The sequencer through the kit's OpenROAD flow, with the worst slack over its corners and the route violations."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("sky130hd") / "sequencer" / "base"

SECTION = re.compile(r"^== corner (\S+) (\S+)\s*$")
END = "== end"
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ROUTE_END = re.compile(r"^Elapsed time: ")


class FlowError(Exception):
    pass


def corner_slacks(text, corners=CORNERS):
    """Worst slack of each (corner, check) section that corners.tcl writes into 6_corners.rpt."""
    lines = text.splitlines()
    if END not in (line.strip() for line in lines[-3:]):
        raise FlowError("the corner report does not end with its closing line, so it is cut short")
    sections = {}
    current = None
    for line in lines:
        if line.strip() == END:
            break
        header = SECTION.match(line)
        if header:
            current = (header.group(1), header.group(2))
            if current in sections:
                raise FlowError(f"corner {current[0]} {current[1]} reported twice")
            sections[current] = {"paths": 0, "slacks": []}
            continue
        if current is None:
            continue
        if line.startswith("Startpoint:"):
            sections[current]["paths"] += 1
        slack = SLACK.match(line)
        if slack:
            sections[current]["slacks"].append(float(slack.group(1)))
        elif "slack" in line and "library" not in line:
            raise FlowError(f"unread slack line in corner {current[0]} {current[1]}: {line.strip()}")

    worst = {}
    for corner in corners:
        for check in CHECKS:
            section = sections.get((corner, check))
            if section is None:
                raise FlowError(f"no {check} section for corner {corner}")
            if not section["slacks"]:
                raise FlowError(f"no path in the {check} section of corner {corner}")
            if section["paths"] != len(section["slacks"]):
                raise FlowError(
                    f"{section['paths']} paths but {len(section['slacks'])} slacks in the {check} section "
                    f"of corner {corner}, so the report is cut short"
                )
            worst[(corner, check)] = min(section["slacks"])
    return worst


def route_violations(text):
    """Detailed-route DRC count and antenna nets from the routing log, which must have run to its end."""
    lines = text.splitlines()
    if not any(ROUTE_END.match(line) for line in lines[-5:]):
        raise FlowError("the routing log does not end with its elapsed time, so it is cut short")
    drc = [int(found.group(1)) for found in ROUTE_DRC.finditer(text)]
    antenna = [int(found.group(1)) for found in ANTENNA_NETS.finditer(text)]
    if not drc:
        raise FlowError("no violation count of the detailed router in the routing log")
    if not antenna:
        raise FlowError("no antenna check in the routing log")
    return drc[-1], antenna[-1]


def cell_count(text):
    counts = []
    for name in ("cells", "registers"):
        found = re.search(rf"^{name} (\d+)\s*$", text, re.MULTILINE)
        if not found:
            raise FlowError(f"no count of {name} in the corner report")
        counts.append(int(found.group(1)))
    return tuple(counts)


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def run_flow(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # old reports must never stand in for this run's
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # run from the work folder, so that the tools' stray files stay out of FLOW_HOME
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", "finish",
    ]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"the flow stopped with status {result.returncode}, see {log}:\n" + "\n".join(tail))


def report(work):
    slacks = corner_slacks(read(work / "reports" / STAGE / "6_corners.rpt"))
    drc, antenna = route_violations(read(work / "logs" / STAGE / "5_2_route.log"))
    cells, registers = cell_count(read(work / "reports" / STAGE / "6_corners.rpt"))

    for (corner, check), slack in slacks.items():
        print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    print(f"setup_slack_ns = {min(slacks[(corner, 'setup')] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(slacks[(corner, 'hold')] for corner in CORNERS):.4f}")
    print(f"route_drc = {drc}")
    print(f"antenna_nets = {antenna}")
    print(f"route_violations = {drc + antenna}")
    print(f"cells = {cells}")
    print(f"registers = {registers}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the sequencer through the OpenROAD flow")
    default = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else Path("build/flow")
    parser.add_argument("--work", type=Path, default=default)
    parser.add_argument("--report-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    work = args.work.resolve()
    try:
        if not args.report_only:
            start = time.monotonic()
            run_flow(work, work.parent / f"{work.name}.log")
            print(f"# flow took {(time.monotonic() - start) / 60:.1f} minutes in {work}")
        report(work)
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
