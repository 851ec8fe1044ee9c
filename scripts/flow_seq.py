#!/usr/bin/env python3
"""Sequencer through the stock OpenROAD flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
STAGE = Path("ihp-sg13g2") / "kumiko_seq" / "base"
KIT_LIB = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lib"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_MINUTES = 8
REPORT_MINUTES = 1
SECTIONS = ["units", "annotation", "constraints", "electrical", "setup", "hold",
            "gating setup", "gating hold", "worst", "end"]

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
WORST = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)\s*$")
EDGE = re.compile(r"^\s*-?\d+\.\d+\s+(-?\d+\.\d+)\s+clock \S+ \((rise|fall) edge\)\s*$")
ANNOTATION = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")
COMPLAINT = re.compile(r"^\s*(\[(WARNING|ERROR)\b|Warning\b|Error\b)", re.IGNORECASE)
DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_LINE = re.compile(r"^\s*(violation type|srcs|comment|congestion information):|^\s*bbox = \(.*\) on Layer \S+\s*$")


class FlowError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    return path.read_text(errors="replace")


def sections(text):
    """Split an STA report into its '== name' sections, every one present once."""
    found = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            current = line[3:].strip()
            if current in found:
                raise FlowError(f"section '{current}' appears twice")
            found[current] = []
        elif current is not None:
            found[current].append(line)
    missing = [name for name in SECTIONS if name not in found]
    if missing:
        raise FlowError(f"sections missing: {', '.join(missing)}")
    return found


def slacks(lines, name):
    values = []
    for line in lines:
        match = SLACK.match(line)
        if not match:
            continue
        value = float(match.group(1))
        # A violation that rounds to zero can't be printed as one, so it fails here
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise FlowError(f"{name}: slack {value} marked {match.group(2)}")
        values.append(value)
    if not values:
        raise FlowError(f"{name}: no slack found")
    return values


def worst_slack(lines, name):
    return min(slacks(lines, name))


def edges(lines):
    """Times of the launch and capture edges of a single path."""
    times = [float(match.group(1)) for match in map(EDGE.match, lines) if match]
    if len(times) != 2:
        raise FlowError(f"expected a launch and a capture edge, found {len(times)}")
    return times


def parse_timing(text):
    """Worst setup, hold and clock-gating slack in ns from one corner's report."""
    complaints = [line.strip() for line in text.splitlines() if COMPLAINT.match(line)]
    if complaints:
        raise FlowError("the timer complained: " + "; ".join(complaints[:5]))
    parts = sections(text)

    # Check units, parasitics and constraints
    if not any(line.split() == ["time", "1ns"] for line in parts["units"]):
        raise FlowError("time unit is not 1ns")
    counts = {}
    for line in parts["annotation"]:
        match = ANNOTATION.match(line)
        if match:
            counts[match.group(2)] = int(match.group(1))
    if len(counts) != 2:
        raise FlowError("parasitic annotation counts missing")
    if any(counts.values()):
        raise FlowError(f"drivers without parasitics: {counts}")
    for name, command in (("constraints", "check_setup"), ("electrical", "report_check_types")):
        lines = [line.strip() for line in parts[name] if line.strip()]
        if lines:
            raise FlowError(f"{command}: " + "; ".join(lines[:5]))

    # Read the worst slacks
    figures = {
        "setup": worst_slack(parts["setup"], "setup"),
        "hold": worst_slack(parts["hold"], "hold"),
        "gate_setup": worst_slack(parts["gating setup"], "gating setup"),
        "gate_hold": worst_slack(parts["gating hold"], "gating hold"),
    }
    for name in ("gating setup", "gating hold"):
        kind = name.split()[1]
        if not any(f"clock gating {kind} time" in line for line in parts[name]):
            raise FlowError(f"{name}: the path is not a clock-gating check")
    launch, capture = edges(parts["gating hold"])
    if launch != capture:
        raise FlowError(f"gating hold: launched at {launch} ns and checked at {capture} ns, not one edge")

    # Cross-check against the timer's own worst slack
    totals = {}
    for line in parts["worst"]:
        match = WORST.match(line)
        if match:
            totals[match.group(1)] = float(match.group(2))
    for side, key in (("max", "setup"), ("min", "hold")):
        if side not in totals:
            raise FlowError(f"worst slack {side} missing")
        if abs(totals[side] - figures[key]) > 0.0015:
            raise FlowError(f"{key}: paths give {figures[key]}, worst slack {side} gives {totals[side]}")
    return figures


def parse_route(report_text, log_text):
    """Violations left by the detailed router, from its report and its log."""
    entries = 0
    boxes = 0
    for line in report_text.splitlines():
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise FlowError(f"route report: unparsed line: {line.strip()}")
        if line.strip().startswith("violation type:"):
            entries += 1
        if line.strip().startswith("bbox"):
            boxes += 1
    if boxes != entries:
        raise FlowError(f"route report: {entries} violations but {boxes} boxes")
    counts = DRT_COUNT.findall(log_text)
    if not counts:
        raise FlowError("route log: no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in log_text:
        raise FlowError("route log: detailed routing did not complete")
    if int(counts[-1]) != entries:
        raise FlowError(f"route log ends at {counts[-1]} violations, report lists {entries}")
    return entries


def run_logged(command, log, env, minutes, cwd):
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                    timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {minutes} minutes, log in {log}") from None
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail))
        raise FlowError(f"{command[0]} exited with {result.returncode}, log in {log}")


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")
    if not pdk_root or not Path(pdk_root, KIT_LIB).is_dir():
        raise FlowError("PDK_ROOT does not hold the ihp-sg13g2 standard cells")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # Start from an empty work area
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    for old in work.glob("sta_*.rpt"):
        old.unlink()

    # Run the stock flow to the final report
    start = time.monotonic()
    print(f"flow: running the stock flow in {work}")
    run_logged(["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=2", "finish"],
               work / "orfs.log", dict(os.environ), FLOW_MINUTES, work)
    print(f"flow: stock flow done in {time.monotonic() - start:.0f} s")

    # Time each corner in its own session
    results = work / "results" / STAGE
    for corner, lib in CORNERS.items():
        print(f"flow: timing the routed design at the {corner} corner")
        env = dict(os.environ, FLOW_LIBERTY=str(Path(pdk_root, KIT_LIB, lib)), FLOW_ODB=str(results / "6_final.odb"),
                   FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(FLOW / "kumiko_seq.sdc"))
        run_logged(["openroad", "-no_init", "-threads", "2", "-exit", str(FLOW / "report.tcl")],
                   work / f"sta_{corner}.rpt", env, REPORT_MINUTES, work)


def figures(work):
    route = parse_route(read_text(work / "reports" / STAGE / "5_route_drc.rpt"),
                        read_text(work / "logs" / STAGE / "5_2_route.log"))
    timing = {corner: parse_timing(read_text(work / f"sta_{corner}.rpt")) for corner in CORNERS}
    found = {"route_violations": route}
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"] = timing[corner]["setup"]
        found[f"hold_slack_{corner}_ns"] = timing[corner]["hold"]
    found["clock_gate_setup_slack_ns"] = min(timing[corner]["gate_setup"] for corner in CORNERS)
    found["clock_gate_hold_slack_ns"] = min(timing[corner]["gate_hold"] for corner in CORNERS)
    return found


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="work area; default $SIGNOFF_DIR/flow, else build/flow")
    args = parser.parse_args(argv)
    if args.work:
        work = args.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    try:
        run_flow(work)
        found = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    # Print the figures as the decks do
    for name, value in found.items():
        if name == "route_violations":
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value or 0.0:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
