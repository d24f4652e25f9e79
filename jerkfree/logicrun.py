# ------------------------------------------------------------------------------
# logicrun.py    reset test and cocotb bench of sdm_cal
# ------------------------------------------------------------------------------

import argparse
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

from jerkfree.logicloop import BUILDS

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sdm_cal.sv"
RESET_BENCH = ROOT / "benches" / "sdm_cal_reset.sv"
TOPLEVEL = "sdm_cal"
BENCH_MODULE = "jerkfree.logicbench"
SEED = 1

RESET_FIGURES = ("checks", "reset_errors", "unknown_outputs")
# Safety limits only, far above the few minutes that a clean run takes.
COMPILE_SECONDS = 120
SIMULATION_SECONDS = 1500


class LogicRunError(Exception):
    """A run that gives no figure."""


# ------------------------------------------------------------------------------
# output parsing
# ------------------------------------------------------------------------------

def figures(text, names):
    """Whole numbers printed as 'name = N', each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise LogicRunError(f"{name} printed {len(values)} times, not once")
        if not re.fullmatch(r"\d+", values[0]):
            raise LogicRunError(f"{name} = {values[0]} is no count")
        found[name] = int(values[0])
    return found


def bench_summary(text, build):
    """Failures and cases from the closing line of one build's bench."""
    lines = re.findall(rf"(?m)^bench {re.escape(build)}: failures (\d+) cases (\d+)\s*$", text)
    if len(lines) != 1:
        raise LogicRunError(f"bench {build} printed {len(lines)} closing lines, not one")
    return {"failures": int(lines[0][0]), "cases": int(lines[0][1])}


def case_lines(text):
    return re.findall(r"(?m)^case \S+ .*$", text)


def results_clean(path):
    """True when the results file holds one test and no failure."""
    from cocotb_tools.check_results import get_results

    if not Path(path).is_file():
        raise LogicRunError(f"{path}: the bench wrote no results")
    try:
        tests, failed = get_results(Path(path))
    except (SyntaxError, RuntimeError) as error:
        raise LogicRunError(f"{path}: unreadable results, {error}") from None
    if tests != 1 or failed:
        raise LogicRunError(f"{path}: {tests} tests, {failed} failed; the bench stopped on an error")
    return True


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

class Expired(Exception):
    pass


def _expire(signum, frame):
    raise Expired()


def limited(seconds, action, *args, **keywords):
    """Run action, stopping its child processes after seconds."""
    previous = signal.signal(signal.SIGALRM, _expire)
    signal.alarm(seconds)
    try:
        return action(*args, **keywords)
    except Expired:
        raise LogicRunError(f"{getattr(action, '__name__', action)} ran past {seconds} s") from None
    finally:
        signal.alarm(0)
        signal.signal(signal.SIGALRM, previous)


def run_tool(command, log, seconds):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=seconds)
    text = Path(log).read_text()
    if result.returncode:
        raise LogicRunError(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")
    return text


def reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), str(RTL), str(RESET_BENCH)],
             folder / "compile.log", COMPILE_SECONDS)
    text = run_tool(["vvp", "-n", str(image)], folder / "reset.log", SIMULATION_SECONDS)
    found = figures(text, RESET_FIGURES)
    if found["checks"] == 0:
        raise LogicRunError("the reset test checked nothing")
    return found


def bench(folder, build):
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    limited(COMPILE_SECONDS, runner.build, sources=[RTL], hdl_toplevel=TOPLEVEL, build_dir=folder,
            parameters=BUILDS[build], timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    log = folder / "bench.log"
    try:
        results = limited(SIMULATION_SECONDS, runner.test, test_module=BENCH_MODULE, hdl_toplevel=TOPLEVEL,
                          build_dir=folder, test_dir=folder, seed=SEED, extra_env={"LOGIC_BUILD": build},
                          log_file=log)
    except RuntimeError as error:
        raise LogicRunError(f"bench {build}: {error}, see {log}") from None
    results_clean(results)
    text = log.read_text()
    return bench_summary(text, build), case_lines(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.logicrun")
    parser.add_argument("--out", help="run folder, $SIGNOFF_DIR by default")
    parser.add_argument("--build", action="append", choices=sorted(BUILDS), help="only these builds")
    args = parser.parse_args(argv)
    try:
        out = args.out or os.environ.get("SIGNOFF_DIR")
        if not out:
            raise LogicRunError("no run folder: give --out or set SIGNOFF_DIR")
        out = Path(out).resolve()
        if str(ROOT) not in sys.path:
            sys.path.insert(0, str(ROOT))

        reset = reset_test(out / "reset")
        failures, cases = reset["reset_errors"], 0
        for build in args.build or BUILDS:
            summary, lines = bench(out / build, build)
            for line in lines:
                print(f"{build} {line}")
            failures += summary["failures"]
            cases += summary["cases"]

        print(f"reset_checks = {reset['checks']}")
        print(f"reset_errors = {reset['reset_errors']}")
        print(f"unknown_outputs = {reset['unknown_outputs']}")
        print(f"failures = {failures}")
        print(f"cases = {cases}")
    except (LogicRunError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
