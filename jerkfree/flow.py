# ------------------------------------------------------------------------------
# flow.py    stock OpenROAD flow and slack of sdm_logic
# ------------------------------------------------------------------------------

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
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sdm_logic"
THREADS = 2

# Liberty of each corner and the scale of wire R and C against the nominal rules
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


class FlowError(Exception):
    """A flow or report that gives no figure."""


# ------------------------------------------------------------------------------
# reports
# ------------------------------------------------------------------------------

def route_violations(log):
    """Violations left by the detailed router, from its last iteration before it completed."""
    done = log.rfind("Complete detail routing.")
    if done < 0:
        raise FlowError("the detailed route log never completes")
    counts = re.findall(r"Number of violations = (\d+)\.", log[:done])
    if not counts:
        raise FlowError("the detailed route log holds no violation count")
    return int(counts[-1])


def metric_violations(metrics):
    """Final violation count from the router's metrics file."""
    try:
        value = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the route metrics hold no final violation count: {error}") from None
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics give {value!r} violations")
    return value


def size(metrics):
    """Cell count, cell area in um2 and utilisation in % from the final report's metrics."""
    keys = ("finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
            "finish__design__instance__utilization__stdcell")
    try:
        found = json.loads(metrics)
        count, area, utilisation = (found[key] for key in keys)
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the final metrics hold no cell count, area or utilisation: {error}") from None
    if not isinstance(count, int) or count <= 0:
        raise FlowError(f"final metrics give {count!r} cells")
    for value in (area, utilisation):
        if not isinstance(value, (int, float)) or not 0 < value < 1e9:
            raise FlowError(f"final metrics give {value!r} for area or utilisation")
    if utilisation > 1:
        raise FlowError(f"utilisation {utilisation} is not a fraction")
    return count, float(area), 100 * utilisation


def slacks(log):
    """Worst setup and hold slack in ns from one corner's timing log."""
    units = re.search(r"(?m)^\s*time\s+(\S+)\s*$", log)
    if not units:
        raise FlowError("the timing log holds no time unit")
    if units[1] != "1ns":
        raise FlowError(f"time unit {units[1]}, not 1ns")
    check = re.search(r"(?ms)^check_setup begin\n(.*?)^check_setup end$", log)
    if not check:
        raise FlowError("the timing log holds no check_setup section")
    if check[1].strip():
        first = check[1].strip().splitlines()[0]
        raise FlowError(f"the constraints leave paths unchecked: {first}")
    found = {}
    for kind in ("max", "min"):
        lines = re.findall(rf"(?m)^worst slack {kind}\s+(\S+)\s*$", log)
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} lines of worst {kind} slack in the timing log")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"unreadable worst {kind} slack {lines[0]!r}") from None
        if value != value or abs(value) > 1e6:
            raise FlowError(f"worst {kind} slack {lines[0]} is not a slack")
        found[kind] = value
    return found["max"], found["min"]


def worst(values):
    """Least slack of each kind over the corners, with the corner that gives it."""
    if not values:
        raise FlowError("no corner was timed")
    setup = min(values, key=lambda corner: values[corner][0])
    hold = min(values, key=lambda corner: values[corner][1])
    return (values[setup][0], setup), (values[hold][1], hold)


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def run(command, folder, log, environment=None):
    with open(folder / log, "w") as stream:
        done = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              env=environment)
    if done.returncode:
        raise FlowError(f"{command[0]} ended with exit code {done.returncode}, see {folder / log}")
    return (folder / log).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"no report {path}")
    return path.read_text(errors="replace")


def flow(work, flow_home):
    # The make runs in the work folder, because the final report writes a
    # capacitance file into its own folder.
    run(["make", "--file", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"], work, "make.log")
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    violations = route_violations(read(logs / "5_2_route.log"))
    if metric_violations(read(logs / "5_2_route.json")) != violations:
        raise FlowError("route log and route metrics disagree on the violation count")

    cells = size(read(logs / "6_report.json"))

    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"no final database {odb}")
    values = {}
    for corner, (liberty, factor) in CORNERS.items():
        environment = os.environ | {
            "FLOW_ODB": str(odb),
            "FLOW_LIB": str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
            "FLOW_SDC": str(FLOW / "constraint.sdc"),
            "FLOW_RULES": str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
            "FLOW_RC_FACTOR": str(factor),
            "FLOW_SPEF": str(work / f"{corner}.spef"),
        }
        log = run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
                  work, f"timing_{corner}.log", environment)
        values[corner] = slacks(log)
    return violations, values, cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.flow")
    parser.add_argument("--work", default="", help="folder for every output of the flow (default: $SIGNOFF_DIR/orfs)")
    args = parser.parse_args(argv)
    try:
        if not os.environ.get("FLOW_HOME"):
            raise FlowError("FLOW_HOME is not set")
        flow_home = Path(os.environ["FLOW_HOME"])
        if args.work:
            work = Path(args.work).resolve()
        elif os.environ.get("SIGNOFF_DIR"):
            work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
        else:
            raise FlowError("give --work or set SIGNOFF_DIR")
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)

        violations, values, (count, area, utilisation) = flow(work, flow_home)
        (setup, setup_corner), (hold, hold_corner) = worst(values)
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"route_violations = {violations}")
        for corner, (corner_setup, corner_hold) in values.items():
            print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
            print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
        print(f"cpu_s = {used.ru_utime + used.ru_stime:.0f}")
        print(f"note: worst setup at {setup_corner}, worst hold at {hold_corner}, OpenROAD on {THREADS} threads")
        print(f"note: {count} cells, {area:.0f} um2 of cells, {utilisation:.1f} % of the core")
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
