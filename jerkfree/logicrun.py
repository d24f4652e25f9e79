# ------------------------------------------------------------------------------
# logicrun.py    reset tests and cocotb benches of sdm_cal and sdm_dec
# ------------------------------------------------------------------------------

import argparse
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

from jerkfree.logicloop import BUILDS

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sdm_cal.sv"
RESET_BENCH = ROOT / "benches" / "sdm_cal_reset.sv"
TOPLEVEL = "sdm_cal"
BENCH_MODULE = "jerkfree.logicbench"
DEC_RTL = ROOT / "rtl" / "sdm_dec.sv"
DEC_RESET_BENCH = ROOT / "benches" / "sdm_dec_reset.sv"
DEC_TOPLEVEL = "sdm_dec"
DEC_MODULE = "jerkfree.decbench"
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


def dec_summary(text):
    """Failures, least cases at one rate and words compared, from the decimator bench."""
    lines = re.findall(r"(?m)^bench decimator: failures (\d+) cases_min (\d+) words (\d+)\s*$", text)
    if len(lines) != 1:
        raise LogicRunError(f"the decimator bench printed {len(lines)} closing lines, not one")
    return {"failures": int(lines[0][0]), "cases_min": int(lines[0][1]), "words": int(lines[0][2])}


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


def reset_test(folder, sources=None):
    """Reset test of sdm_cal, or of the RTL and bench given in sources."""
    rtl, reset_bench = sources or (RTL, RESET_BENCH)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    run_tool(["iverilog", "-g2012", "-o", str(image), str(rtl), str(reset_bench)],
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


def dec_bench(folder):
    from cocotb_tools.runner import get_runner

    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    limited(COMPILE_SECONDS, runner.build, sources=[DEC_RTL], hdl_toplevel=DEC_TOPLEVEL, build_dir=folder,
            timescale=("1ns", "1ps"), always=True, log_file=folder / "build.log")
    log = folder / "bench.log"
    try:
        results = limited(SIMULATION_SECONDS, runner.test, test_module=DEC_MODULE, hdl_toplevel=DEC_TOPLEVEL,
                          build_dir=folder, test_dir=folder, seed=SEED, log_file=log)
    except RuntimeError as error:
        raise LogicRunError(f"decimator bench: {error}, see {log}") from None
    results_clean(results)
    text = log.read_text()
    return dec_summary(text), case_lines(text)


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

        cal_reset = reset_test(out / "reset")
        dec_reset = reset_test(out / "dec_reset", (DEC_RTL, DEC_RESET_BENCH))
        reset = {name: cal_reset[name] + dec_reset[name] for name in RESET_FIGURES}
        failures, cases = cal_reset["reset_errors"], 0
        for build in args.build or BUILDS:
            summary, lines = bench(out / build, build)
            for line in lines:
                print(f"{build} {line}")
            failures += summary["failures"]
            cases += summary["cases"]
        started = time.time()
        decimator, lines = dec_bench(out / "decimator")
        for line in lines:
            print(f"decimator {line}")
        print(f"decimator bench: {time.time() - started:.0f} s")

        print(f"reset_checks = {reset['checks']}")
        print(f"reset_errors = {reset['reset_errors']}")
        print(f"unknown_outputs = {reset['unknown_outputs']}")
        print(f"failures = {failures}")
        print(f"cases = {cases}")
        print(f"dec_failures = {decimator['failures'] + dec_reset['reset_errors']}")
        print(f"dec_cases_min = {decimator['cases_min']}")
        print(f"dec_words = {decimator['words']}")
    except (LogicRunError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
