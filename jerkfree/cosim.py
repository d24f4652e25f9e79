# ------------------------------------------------------------------------------
# cosim.py    whole modulator with its logic in the loop
# ------------------------------------------------------------------------------

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from jerkfree import calibration, decimator, wholerun
from jerkfree.calibration import Outputs
from jerkfree.wholerun import GRID, PERIOD, SAMPLE_PHASE, RunError

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = ROOT / "benches" / "sdm_logic_cosim.sv"
RTL = [ROOT / "rtl" / name for name in ("sdm_logic.sv", "sdm_cal.sv", "sdm_dec.sv")]
VVP = "sdm_logic.vvp"
WORDS = "words.txt"
# R = 64, the rate with the most words after the hand-over
RATE_CODE = 0
HANDOVER_LIMIT_PCT = 1.0
TRIM_STEP = 0.5e-3
# the ones-density moves by 1 over 1 V at the input
FULL_SWING = 1.0

CONTROLS = ("cal", "rsti", "tsign", "tmag0", "tmag1", "tmag2", "tmag3", "tmag4", "tmag5", "ready")
SAVED = ("d", "rstn", *CONTROLS, "xdut.x1p", "xdut.x1n")


@dataclass
class Settings:
    count: int
    wait: int
    reset: int
    hold: int
    margin: int

    def parameters(self):
        return {"COUNT_CYCLES": self.count, "WAIT_CYCLES": self.wait, "RESET_CYCLES": self.reset,
                "HOLD_CYCLES": self.hold, "MARGIN": self.margin}


@dataclass
class Step:
    first: int
    code: int
    ones: int
    kept: bool


@dataclass
class Result:
    command: str
    settings: Settings
    planned: int
    settle: int
    measured: int
    expect: float
    simulated: int = 0
    cpu_s: float = 0.0
    stop: str = ""
    reversals: int = 0
    tmax: str = "20n"
    trtol: int = 0
    steps: list = field(default_factory=list)
    final_code: int = -1
    release: int = -1
    ready: int = -1
    ready_expected: int = -1
    mismatches: list = field(default_factory=list)
    density: float = float("nan")
    words: list = field(default_factory=list)
    words_expected: list = field(default_factory=list)
    error: str = ""

    def trimmed(self):
        return trimmed_density(self.expect, self.final_code) if self.final_code >= 0 else float("nan")

    def word_mismatches(self):
        differ = sum(1 for one, other in zip(self.words, self.words_expected) if one != other)
        return differ + abs(len(self.words) - len(self.words_expected))


# ------------------------------------------------------------------------------
# logic and its reference
# ------------------------------------------------------------------------------

def compile_logic(folder, settings):
    command = ["iverilog", "-g2012", "-s", "sdm_logic_cosim", "-o", str(folder / VVP)]
    parameters = settings.parameters() | {"RATE_CODE": RATE_CODE}
    command += [f"-Psdm_logic_cosim.{name}={value}" for name, value in parameters.items()]
    command += [str(WRAPPER)] + [str(path) for path in RTL]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode:
        raise RunError(f"iverilog failed: {(done.stdout + done.stderr).strip()}")


def reference(rstn, bits, settings):
    """Outputs of the cycle reference after the CLKD edge of each cycle.

    The edge of cycle k samples the decision made in the gap of cycle k - 1.
    """
    logic = calibration.Logic(count=settings.count, margin=settings.margin, wait=settings.wait,
                              reset_cycles=settings.reset, hold_cycles=settings.hold)
    outputs = []
    for cycle, level in enumerate(rstn):
        decision = int(bits[cycle - 1]) if cycle else 0
        outputs.append(logic.step(int(level), decision))
    return outputs


def reference_words(rstn, bits, outputs):
    """Rising edge and word of every DRDY of sdm_dec, from the cycle model.

    sdm_dec reads READY as sdm_cal drove it before the edge, and the same
    decision as sdm_cal.
    """
    model = decimator.Decimator()
    found = []
    for cycle, level in enumerate(rstn):
        ready = outputs[cycle - 1].ready if cycle else 0
        decision = int(bits[cycle - 1]) if cycle else 0
        dout, drdy = model.edge(int(level), int(ready), RATE_CODE, decision)
        if drdy:
            found.append((cycle, decimator.signed_word(dout)))
    return found


def logged_words(text, cycles):
    """Edge and word of every line that the wrapper wrote, each a plain DRDY with a known word."""
    found = []
    for line in text.splitlines():
        parts = line.split()
        if len(parts) != 4 or not re.fullmatch(r"\d+", parts[0]) or not re.fullmatch(r"-?\d+", parts[1]):
            raise RunError(f"{WORDS}: unreadable line {line!r}")
        if parts[2] != "1" or not re.fullmatch(r"[01]{24}", parts[3]):
            raise RunError(f"{WORDS}: DRDY {parts[2]} with DOUT {parts[3]}, an unknown output")
        edge, word = int(parts[0]), int(parts[1])
        if decimator.signed_word(int(parts[3], 2)) != word:
            raise RunError(f"{WORDS}: {word} is not the word {parts[3]}")
        if edge < cycles:
            found.append((edge, word))
    return found


def planned_cycles(release, settings, settle, measured):
    """READY cycle of the reference with RSTN high from cycle release, and the cycles to simulate."""
    length = release + calibration.calibration_cycles(settings.count, settings.wait, settings.reset, settings.hold) + 1
    ready = first_ready(reference([0] * release + [1] * (length - release), [0] * length, settings))
    if ready < 0:
        raise RunError("the reference never asserts READY")
    return ready, ready + settle + measured


# ------------------------------------------------------------------------------
# measurement
# ------------------------------------------------------------------------------

def levels(times, values, instants, vdd):
    share = wholerun.sample(times, values, instants) / vdd
    undecided = np.nonzero((share > 0.2) & (share < 0.8))[0]
    if undecided.size:
        raise RunError(f"a logic level lies between 0 and 1 in {undecided.size} cycles, first at cycle {undecided[0]}")
    return (share > 0.5).astype(int)


def recorded(pins):
    """Outputs per cycle from the sampled control levels, keyed as CONTROLS."""
    tmag = sum(np.asarray(pins[f"tmag{bit}"]) << bit for bit in range(6))
    return [Outputs(cal=int(cal), rsti=int(rsti), tsign=int(tsign), tmag=int(magnitude), ready=int(ready))
            for cal, rsti, tsign, magnitude, ready in zip(pins["cal"], pins["rsti"], pins["tsign"], tmag, pins["ready"])]


def code_of(outputs):
    if outputs.tsign:
        return calibration.MID_CODE - outputs.tmag
    return calibration.MID_CODE + outputs.tmag


def trim_v(code):
    return (code - calibration.MID_CODE) * TRIM_STEP


def trimmed_density(expect, code):
    """Ones-density expected once the trim of the final code is added to the input."""
    return expect + trim_v(code) / FULL_SWING


def mismatches(actual, expected):
    if len(actual) != len(expected):
        raise RunError(f"{len(actual)} recorded cycles against {len(expected)} of the reference")
    return [cycle for cycle, (one, other) in enumerate(zip(actual, expected)) if one != other]


def first_ready(outputs):
    return next((cycle for cycle, value in enumerate(outputs) if value.ready), -1)


def steps(outputs, bits, settings):
    """Search steps as applied: first cycle, trial code and the ones that the logic counted.

    A trial code shown from cycle a is counted on the edges of cycles
    a + 1 + wait to a + wait + count, which sample the decisions of cycles
    a + wait to a + wait + count - 1.
    """
    found = []
    cycle = 0
    while cycle < len(outputs):
        if not outputs[cycle].cal:
            cycle += 1
            continue
        code = code_of(outputs[cycle])
        start = cycle + settings.wait
        window = bits[start:start + settings.count]
        if len(window) != settings.count:
            break
        ones = int(np.sum(window))
        found.append(Step(cycle, code, ones, ones <= calibration.threshold(settings.count, settings.margin)))
        cycle += settings.wait + settings.count
    return found


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def run_deck(lines, length, tmax, trtol=0):
    """Deck text of the run. XSPICE drops trtol to 1 once an A device is
    present, and a trtol above 0 overrides that."""
    control = [
        f".tran {GRID:.9e} {length:.9e} 0 {tmax}",
        ".control", f"set xtrtol={trtol}" if trtol else "",
        "save " + " ".join(f"v({node})" for node in SAVED), "run", "rusage all",
        "write run.raw", ".endc", ".end",
    ]
    return "\n".join(lines + [line for line in control if line]) + "\n"


def simulate(body, cycles, folder, header, netlist, tmax, trtol=0):
    """One analysis with no restart, since a restart would lose the logic's state."""
    lines = ["* whole modulator with sdm_cal in the loop", f'.include "{header}"', f'.include "{netlist}"', body]
    (folder / "cosim.run.sp").write_text(run_deck(lines, (cycles + 1) * PERIOD, tmax, trtol))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "cosim.run.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "cosim.log").write_text(log)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    reversals, log = shim_reversals(log)
    problems = wholerun.stopped(log, done.returncode)
    vectors = wholerun.read_raw(folder / "run.raw")
    return vectors, seconds, problems[0].strip() if problems else "", reversals


def shim_reversals(log):
    """Count of the Icarus shim's time reversals, and the log without them.

    The shim reports one whenever the analog solver rejects a step that a logic
    event had already reached. VVP cannot go back, so the logic keeps its state,
    and the comparison with the reference in every cycle shows whether that
    mattered.
    """
    pattern = r"(?m)^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!\n?"
    return len(re.findall(pattern, log)), re.sub(pattern, "", log)


def measure(result, vectors, vdd, folder):
    times = vectors["time"]
    for node in SAVED:
        if f"v({node})" not in vectors:
            raise RunError(f"no vector v({node})")
    whole = int(np.floor((times[-1] + 1e-12) / PERIOD - SAMPLE_PHASE)) + 1
    result.simulated = min(whole, result.planned)
    cycles = np.arange(result.simulated)
    decided = (cycles + SAMPLE_PHASE) * PERIOD
    bits = levels(times, vectors["v(d)"], decided, vdd)
    # RSTN is read as CLK rises, 30 ns ahead of CLKD, and the deck changes it mid-cycle
    rstn = levels(times, vectors["v(rstn)"], cycles * PERIOD, vdd)
    pins = {name: levels(times, vectors[f"v({name})"], decided, vdd) for name in CONTROLS}
    actual = recorded(pins)

    expected = reference(rstn, bits, result.settings)
    result.mismatches = mismatches(actual, expected)
    result.release = int(np.argmax(rstn)) if rstn.any() else -1
    result.ready = first_ready(actual)
    result.ready_expected = first_ready(expected)
    result.steps = steps(actual, bits, result.settings)
    if result.ready >= 0:
        result.final_code = code_of(actual[result.ready])
        first = result.ready + result.settle
        if first + result.measured <= result.simulated:
            result.density, _ = wholerun.density_error(bits, result.expect, first, result.measured)
    result.words_expected = reference_words(rstn, bits, actual)
    path = folder / WORDS
    if not path.is_file():
        raise RunError(f"the logic wrote no {WORDS}")
    result.words = logged_words(path.read_text(), result.simulated)


# ------------------------------------------------------------------------------
# record
# ------------------------------------------------------------------------------

def render(result):
    settings = result.settings
    threshold = calibration.threshold(settings.count, settings.margin)
    failed = result.error or result.stop or result.mismatches or result.density != result.density
    lines = [
        "# Whole-circuit run with the logic in the loop",
        "",
        "<!-- generated by python3 -m jerkfree.cosim (make cosim) from its last run; not edited by hand -->",
        "",
        "The whole modulator was simulated on transistors in ngspice with the digital block sdm_logic "
        "(the calibration logic sdm_cal and the decimator sdm_dec) in the loop. ngspice's d_cosim ran the RTL in "
        "Icarus Verilog (simulation ivlng). CLKD, D and RSTN reach the logic through adc_bridge at mid-supply, and "
        "CAL, RSTI, TSIGN and TMAG[5:0] leave it through dac_bridge with 2 ns edges and drive the modulator "
        "through 1 kOhm each. sdm_dec runs at R = 64 and its words are written by the Icarus wrapper, since "
        "they have no analog load. The search is shortened through the RTL parameters, so the count cannot "
        "resolve the offset (one trim step of 0.5 mV moves a count of "
        f"{settings.count} cycles by {settings.count * 0.0005:.3f} ones). The hand-over is therefore judged "
        "against the input plus the trim of the code that the logic chose. The calibration result itself is "
        "judged by the logic and cal benches.",
        "",
        "## 1 Run",
        "",
        "The run and its cost are given in the table below.",
        "",
        "| item | value |",
        "|---|---|",
        f"| command | `{result.command}` |",
        "| circuit | every leaf from its schematic, benches/cosim.sp on benches/sdm_fixture.spice |",
        f"| corner | tt models, 1.2 V, 27 C, one thread, largest step {result.tmax}, "
        f"trtol {result.trtol or '1 (XSPICE)'} |",
        f"| logic parameters | COUNT_CYCLES {settings.count}, WAIT_CYCLES {settings.wait}, RESET_CYCLES "
        f"{settings.reset}, HOLD_CYCLES {settings.hold}, MARGIN {settings.margin} |",
        f"| input | {result.expect - 0.5:+.3f} V differential, ones-density {result.expect:.3f} expected |",
        f"| cycles | {result.simulated} simulated of {result.planned} |",
        f"| CPU time | {result.cpu_s:.0f} s, {result.cpu_s / max(result.simulated, 1):.2f} s a cycle |",
        f"| ngspice stops | {'none' if not result.stop else result.stop} |",
        f"| steps rejected after a logic event | {result.reversals} (time reversals of the Icarus shim) |",
        f"| run | {'failed' if failed else 'complete'}{': ' + result.error if result.error else ''} |",
        "",
        "## 2 Calibration sequence",
        "",
        f"RSTN was released before the CLKD edge of cycle {result.release}. The table below lists each search "
        f"step as the logic applied it, with the ones counted over its {settings.count} cycles (a bit is kept "
        f"when N1 is at most {threshold}).",
        "",
        "| step | first cycle | trial code | N1 | kept |",
        "|---|---|---|---|---|",
    ]
    lines += [f"| {index} | {step.first} | {step.code} | {step.ones} | {'yes' if step.kept else 'no'} |"
              for index, step in enumerate(result.steps, 1)]
    if not result.steps:
        lines.append("| none | | | | |")
    ready = f"rose in cycle {result.ready}" if result.ready >= 0 else "never rose"
    expected_ready = f"cycle {result.ready_expected}" if result.ready_expected >= 0 else "never"
    compared = (f"matched the cycle reference of the logic (jerkfree.calibration) in every one of the "
                f"{result.simulated} cycles" if not result.mismatches else
                f"differed from the cycle reference of the logic in {len(result.mismatches)} cycles, first in "
                f"cycle {result.mismatches[0]}")
    final = str(result.final_code) if result.final_code >= 0 else "none"
    lines += [
        "",
        f"The final code is {final}. READY {ready} ({expected_ready} in the reference). The sampled "
        f"CAL, RSTI, TSIGN, TMAG and READY {compared}.",
        "",
        "## 3 Hand-over",
        "",
    ]
    if result.density == result.density and result.final_code >= 0:
        trimmed = result.trimmed()
        error = abs(result.density - trimmed) * 100
        verdict = "within" if error <= HANDOVER_LIMIT_PCT else "outside"
        lines.append(f"The final code adds {trim_v(result.final_code) * 1e3:+.1f} mV at the input with the "
                     f"nominal step of 0.5 mV, so the loop should give a ones-density of {trimmed:.4f} after the "
                     f"hand-over. Over the {result.measured} cycles that start {result.settle} cycles after READY "
                     f"the ones-density is {result.density:.4f}, an error of {error:.2f} %, {verdict} the 1 % of "
                     f"the handover row of the specification. Against the untrimmed {result.expect:.3f} the "
                     f"error is {abs(result.density - result.expect) * 100:.2f} %.")
    elif result.density == result.density:
        lines.append(f"Over the {result.measured} cycles that start {result.settle} cycles after READY the "
                     f"ones-density is {result.density:.4f}. No final code was read, so no trimmed density "
                     "was judged.")
    else:
        lines.append("No ones-density was measured after READY.")
    lines += [
        "",
        "## 4 Words",
        "",
        "The words of sdm_dec at R = 64 are compared below with the cycle model of the decimator "
        "(jerkfree.decimator) on the sampled decisions, RSTN and READY of the same run. A word of 2^23 stands "
        "for +0.5 V at the input.",
        "",
        "| rising edge | sdm_dec | reference | input (mV) |",
        "|---|---|---|---|",
    ]
    logged = dict(result.words)
    expected = dict(result.words_expected)
    for edge in sorted(set(logged) | set(expected)):
        one, other = logged.get(edge), expected.get(edge)
        volts = f"{(one if one is not None else other) / 2 ** 23 * 500:+.2f}"
        lines.append(f"| {edge} | {one if one is not None else 'none'} | "
                     f"{other if other is not None else 'none'} | {volts} |")
    if not logged and not expected:
        lines.append("| none | | | |")
    count = result.word_mismatches()
    lines += ["", f"{len(result.words)} words were written and {len(result.words_expected)} expected, with "
              f"{count} {'mismatch' if count == 1 else 'mismatches'}."]
    return "\n".join(lines) + "\n"


def report_lines(result):
    values = {
        "cycles": result.simulated,
        "cpu_s": f"{result.cpu_s:.0f}",
        "cpu_s_per_cycle": f"{result.cpu_s / max(result.simulated, 1):.3f}",
        "stops": int(bool(result.stop)),
        "time_reversals": result.reversals,
        "mismatches": len(result.mismatches),
        "final_code": result.final_code,
        "ready_cycle": result.ready,
        "ready_cycle_reference": result.ready_expected,
        "density": f"{result.density:.6f}",
        "density_err_pct": f"{abs(result.density - result.expect) * 100:.4f}",
    }
    if result.final_code >= 0:
        values["trimmed_density"] = f"{result.trimmed():.6f}"
        values["trimmed_density_err_pct"] = f"{abs(result.density - result.trimmed()) * 100:.4f}"
    values["words"] = len(result.words)
    values["word_mismatches"] = result.word_mismatches()
    return [f"{name} = {value}" for name, value in values.items()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.cosim")
    parser.add_argument("deck")
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--wait", type=int, required=True)
    parser.add_argument("--reset", type=int, required=True)
    parser.add_argument("--hold", type=int, required=True)
    parser.add_argument("--margin", type=int, required=True)
    parser.add_argument("--settle", type=int, default=8, help="cycles after READY before counting")
    parser.add_argument("--measured", type=int, default=128, help="cycles counted after READY")
    parser.add_argument("--trtol", type=int, default=0, help="trtol in place of the 1 that XSPICE sets")
    parser.add_argument("--tmax", default="20n", help="largest time step")
    parser.add_argument("--doc", default="", help="write the recorded result here as well")
    args = parser.parse_args(argv)
    command = "python3 -m jerkfree.cosim " + " ".join(argv if argv is not None else sys.argv[1:])
    settings = Settings(args.count, args.wait, args.reset, args.hold, args.margin)
    result = None
    try:
        folder, vdd, netlist, known = wholerun.environment(args.deck)
        body = wholerun.join_continuations(wholerun.strip_analysis(wholerun.expand(args.deck, known)))
        scope = wholerun.parameters(body) | {"vdd": vdd}
        release = int(np.ceil(scope["trstn"] / PERIOD))
        _, planned = planned_cycles(release, settings, args.settle, args.measured)
        result = Result(command, settings, planned, args.settle, args.measured, 0.5 + scope["uin"],
                        tmax=args.tmax, trtol=args.trtol)

        compile_logic(folder, settings)
        vectors, result.cpu_s, result.stop, result.reversals = simulate(body, planned, folder, os.environ["SIGNOFF_HEADER"], netlist,
                                                                        args.tmax, args.trtol)
        measure(result, vectors, vdd, folder)
        if result.stop:
            raise RunError(f"ngspice stopped: {result.stop}")
        if result.mismatches:
            raise RunError(f"the logic differs from its reference in {len(result.mismatches)} cycles")
        if result.density != result.density:
            raise RunError("no ones-density after READY")
        if result.word_mismatches():
            raise RunError(f"sdm_dec differs from its reference in {result.word_mismatches()} words")
        if abs(result.density - result.trimmed()) * 100 > HANDOVER_LIMIT_PCT:
            raise RunError(f"the density after hand-over misses the trimmed {result.trimmed():.4f} by more than "
                           f"{HANDOVER_LIMIT_PCT:g} %")
    except (RunError, calibration.CalibrationError, OSError, ValueError, KeyError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        if result is not None:
            result.error = str(error)
    if result is not None:
        text = "\n".join(report_lines(result)) + "\n"
        (Path(os.environ["SIGNOFF_DIR"]) / "report.txt").write_text(text)
        print(text, end="")
        if args.doc:
            Path(args.doc).write_text(render(result))
    return 1 if result is None or result.error else 0


if __name__ == "__main__":
    sys.exit(main())
