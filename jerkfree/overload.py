# ------------------------------------------------------------------------------
# overload.py    integrator peaks and overload recovery on transistors
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from jerkfree import model, wholerun
from jerkfree.wholerun import PERIOD, SAMPLE_PHASE, RunError

# The input is sampled onto Cs1 and the summer at the end of phase 1.
INPUT_PHASE = 0.5
NODES   = ("xdut.x1p", "xdut.x1n", "xdut.x2p", "xdut.x2n", "xdut.vcm")
COLUMNS = ("cycle", "d", "x1p_v", "x1n_v", "x2p_v", "x2n_v", "vcm_v")

# The normal range is what x1 and x2 span over the last TAIL cycles of the
# record, widened on both sides by MARGIN of that span. Without the margin a
# steady-state cycle that happens to peak a little above the tail would count
# as not yet recovered.
TAIL   = 256
MARGIN = 0.1


class OverloadError(Exception):
    """A record or deck that gives no figure."""


# ------------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------------

def read_waveform(path):
    """Columns of a waveform file written by the run command, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise OverloadError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].lstrip("# ").split() != list(COLUMNS):
        raise OverloadError(f"{path}: header is not '{' '.join(COLUMNS)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise OverloadError(f"{path}:{number}: not a number in {line!r}") from None
        if len(values) != len(COLUMNS):
            raise OverloadError(f"{path}:{number}: {len(values)} columns, not {len(COLUMNS)}")
        rows.append(values)
    if not rows:
        raise OverloadError(f"{path}: no cycles")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise OverloadError(f"{path}: a value is not finite")
    wave = {name: table[:, index] for index, name in enumerate(COLUMNS)}
    if not np.array_equal(wave["cycle"], np.arange(len(rows))):
        raise OverloadError(f"{path}: cycles are not numbered 0, 1, 2 and on")
    if not np.all((wave["d"] == 0) | (wave["d"] == 1)):
        raise OverloadError(f"{path}: d holds a value other than 0 and 1")
    return wave


def integrators(wave):
    """Differential x1 and x2 and each side against VCM, in volts."""
    return {
        name: {
            "diff": wave[f"{name}p_v"] - wave[f"{name}n_v"],
            "p": wave[f"{name}p_v"] - wave["vcm_v"],
            "n": wave[f"{name}n_v"] - wave["vcm_v"],
        }
        for name in ("x1", "x2")
    }


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def peaks(values):
    """Highest and lowest value of a non-empty record."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise OverloadError("no cycles to search for a peak")
    return float(values.max()), float(values.min())


def swing_figures(swings, window, prefix):
    """Differential and side peaks of x1 and x2 over a slice of cycles, in mV."""
    figures = {}
    for name, swing in swings.items():
        high, low = peaks(swing["diff"][window])
        side_high = max(peaks(swing["p"][window])[0], peaks(swing["n"][window])[0])
        side_low = min(peaks(swing["p"][window])[1], peaks(swing["n"][window])[1])
        figures[f"{prefix}{name}_diff_high_mv"] = 1e3 * high
        figures[f"{prefix}{name}_diff_low_mv"] = 1e3 * low
        figures[f"{prefix}{name}_side_high_mv"] = 1e3 * side_high
        figures[f"{prefix}{name}_side_low_mv"] = 1e3 * side_low
    return figures


def normal_range(values, tail=TAIL, margin=MARGIN):
    """Range of the last tail cycles, widened by margin of its span on each side."""
    values = np.asarray(values, dtype=float)
    if values.size < tail:
        raise OverloadError(f"only {values.size} cycles, fewer than the tail of {tail}")
    high, low = peaks(values[-tail:])
    span = high - low
    return low - margin * span, high + margin * span


def recovery(series, start, tail=TAIL, margin=MARGIN):
    """Cycles from start until every series stays inside its normal range to the end."""
    last_outside = start - 1
    for values in series:
        low, high = normal_range(values, tail, margin)
        outside = np.nonzero((values[start:] < low) | (values[start:] > high))[0]
        if outside.size:
            last_outside = max(last_outside, start + int(outside[-1]))
    return last_outside + 1 - start


def ones_density(bits, first, count):
    window = np.asarray(bits)[first:first + count]
    if first < 0 or window.size != count:
        raise OverloadError(f"only {window.size} of {count} cycles to count from cycle {first}")
    return float(np.mean(window))


def overload_figures(wave, reset, over, allowance, count, expect):
    """Peaks during and after the overload, recovery and the density after it."""
    cycles = wave["cycle"].size
    planned = reset + over + allowance + count
    if cycles != planned:
        raise OverloadError(f"record holds {cycles} cycles, not {reset} + {over} + {allowance} + {count}")
    swings = integrators(wave)
    step = reset + over
    figures = swing_figures(swings, slice(reset, step), "over_")
    figures |= swing_figures(swings, slice(step, cycles), "after_")
    for name, swing in swings.items():
        low, high = normal_range(swing["diff"])
        figures[f"{name}_normal_low_mv"] = 1e3 * low
        figures[f"{name}_normal_high_mv"] = 1e3 * high
    cycles_back = recovery([swings["x1"]["diff"], swings["x2"]["diff"]], step)
    figures["recovery_cycles"] = cycles_back
    if cycles_back > allowance:
        raise OverloadError(f"x1 and x2 took {cycles_back} cycles to return, more than the "
                            f"allowance of {allowance}", figures)
    density = ones_density(wave["d"], step + cycles_back, count)
    figures["density"] = density
    figures["density_err_pct"] = abs(density - expect) * 100
    return figures


# ------------------------------------------------------------------------------
# deck input and the model on it
# ------------------------------------------------------------------------------

def deck_scope(text):
    return wholerun.parameters(wholerun.join_continuations(text))


def source_points(text, name, scope):
    """Times and values of a PWL source of a deck."""
    text = wholerun.join_continuations(text)
    match = re.search(rf"(?im)^{re.escape(name)}\s+\S+\s+\S+\s+pwl\s*\((.*)\)\s*$", text)
    if not match:
        raise OverloadError(f"the deck has no PWL source {name}")
    words = re.findall(r"\{[^}]*\}|[^\s{}]+", match[1])
    if len(words) % 2 or not words:
        raise OverloadError(f"odd PWL list of {name}")
    try:
        points = [(wholerun.evaluate(time, scope), wholerun.evaluate(value, scope))
                  for time, value in zip(words[::2], words[1::2])]
    except RunError as error:
        raise OverloadError(f"{name}: {error}") from None
    times = np.array([point[0] for point in points])
    if np.any(np.diff(times) < 0):
        raise OverloadError(f"PWL times of {name} go back")
    return times, np.array([point[1] for point in points])


def sampled_input(text, cycles):
    """Differential input of every cycle at the end of its phase 1, in volts."""
    scope = deck_scope(text)
    instants = (np.arange(cycles) + INPUT_PHASE) * PERIOD
    positive = np.interp(instants, *source_points(text, "VINP", scope))
    negative = np.interp(instants, *source_points(text, "VINN", scope))
    return positive - negative


def model_swings(inputs, reset):
    """x1 and x2 of the ideal loop on the same inputs, held at zero for reset cycles."""
    loop = model.Modulator(model.ideal_parameters(), noise=False)
    x1 = np.zeros(len(inputs))
    x2 = np.zeros(len(inputs))
    bits = np.zeros(len(inputs), dtype=np.int8)
    for cycle, value in enumerate(inputs):
        loop.rsti = 1 if cycle < reset else 0
        bits[cycle] = loop.step(float(value))
        x1[cycle], x2[cycle] = loop.x1, loop.x2
    return bits, x1, x2


def sine_figures(wave, text):
    """Transistor and model peaks of x1 and x2 after the reset, in mV."""
    scope = deck_scope(text)
    if "rst" not in scope:
        raise OverloadError("the deck has no .param rst")
    reset, cycles = int(scope["rst"]), wave["cycle"].size
    if cycles <= reset:
        raise OverloadError(f"record of {cycles} cycles ends inside the reset")
    window = slice(reset, cycles)
    figures = swing_figures(integrators(wave), window, "")
    inputs = sampled_input(text, cycles)
    figures["input_high_mv"], figures["input_low_mv"] = (1e3 * value for value in peaks(inputs[window]))
    bits, x1, x2 = model_swings(inputs, reset)
    for name, values in (("x1", x1), ("x2", x2)):
        high, low = peaks(values[window])
        figures[f"model_{name}_diff_high_mv"] = 1e3 * high
        figures[f"model_{name}_diff_low_mv"] = 1e3 * low
    figures["density"] = float(np.mean(wave["d"][window]))
    figures["model_density"] = float(np.mean(bits[window]))
    return figures


# ------------------------------------------------------------------------------
# sine source
# ------------------------------------------------------------------------------

def sine_pwl(amplitude, frequency, cycles, reset, per_line=4):
    """VINP and VINN lines of a tone held at zero through the reset.

    One point a cycle at the end of phase 1, so the sampled input is the tone
    itself and the PWL only joins the samples.
    """
    lines = []
    for name, sign in (("VINP", 1), ("VINN", -1)):
        points = [("0", 0.6)]
        for cycle in range(cycles):
            phase = 2 * math.pi * frequency * (cycle - reset) * PERIOD
            value = amplitude * math.sin(phase) if cycle >= reset else 0.0
            points.append((f"{(cycle + INPUT_PHASE) * PERIOD * 1e9:.4f}n", 0.6 + sign * value / 2))
        words = [f"{time} {value:.6f}" for time, value in points]
        lines.append(f"{name:6} {name.lower()[1:]}s  0     pwl(" + " ".join(words[:per_line]))
        for first in range(per_line, len(words), per_line):
            lines.append("+      " + " ".join(words[first:first + per_line]))
        lines[-1] += ")"
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# whole-circuit run
# ------------------------------------------------------------------------------

def run(deck, cycles, waveform, settings):
    """Whole run through the driver, then the bit and both integrators at every cycle."""
    folder, vdd, netlist, known = wholerun.environment(deck)
    body = wholerun.override(wholerun.join_continuations(wholerun.strip_analysis(wholerun.expand(deck, known))),
                             settings)
    scope = {"vdd": vdd} | wholerun.parameters(body)
    scope["vdd"] = vdd
    vectors, seconds, stops = wholerun.simulate(body, cycles, folder, os.environ["SIGNOFF_HEADER"], netlist, scope)
    times = vectors["time"]
    instants = (np.arange(cycles) + SAMPLE_PHASE) * PERIOD
    for node in ("d", *NODES):
        if f"v({node})" not in vectors:
            raise RunError(f"no vector v({node})")
    bits = wholerun.bits_from(wholerun.sample(times, vectors["v(d)"], instants), vdd)
    columns = [np.arange(cycles), bits] + [wholerun.sample(times, vectors[f"v({node})"], instants) for node in NODES]
    np.savetxt(folder / waveform, np.column_stack(columns), header=" ".join(COLUMNS),
               fmt=["%d", "%d"] + ["%.6e"] * len(NODES))
    return seconds, stops


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.overload")
    commands = parser.add_subparsers(dest="command", required=True)

    running = commands.add_parser("run", help="whole-circuit run that records d, x1, x2 and VCM every cycle")
    running.add_argument("deck")
    running.add_argument("--cycles", type=int, required=True)
    running.add_argument("--waveform", required=True, help="file name in the run folder")
    running.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")

    stepping = commands.add_parser("step", help="figures of an overload record")
    stepping.add_argument("waveform")
    stepping.add_argument("--deck", required=True, help="deck that made the record, for rst and over")
    stepping.add_argument("--allowance", type=int, required=True)
    stepping.add_argument("--count", type=int, required=True)
    stepping.add_argument("--expect", type=float, required=True)

    tone = commands.add_parser("sine", help="figures of a tone record beside the ideal loop on the same input")
    tone.add_argument("waveform")
    tone.add_argument("--deck", required=True, help="deck that made the record, for rst and the input")

    writing = commands.add_parser("pwl", help="print the input sources of a tone held at zero through the reset")
    writing.add_argument("--amplitude", type=float, required=True, help="differential peak in V")
    writing.add_argument("--frequency", type=float, required=True)
    writing.add_argument("--cycles", type=int, required=True)
    writing.add_argument("--reset", type=int, required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            seconds, stops = run(args.deck, args.cycles, args.waveform, args.param)
            print(f"cpu_s_per_cycle = {seconds / args.cycles:.4f}")
            print(f"stops = {stops}")
        elif args.command == "step":
            scope = deck_scope(Path(args.deck).read_text())
            if "rst" not in scope or "over" not in scope:
                raise OverloadError(f"{args.deck} has no .param rst or over")
            show(overload_figures(read_waveform(args.waveform), int(scope["rst"]), int(scope["over"]),
                                  args.allowance, args.count, args.expect))
        elif args.command == "sine":
            show(sine_figures(read_waveform(args.waveform), Path(args.deck).read_text()))
        else:
            print(sine_pwl(args.amplitude, args.frequency, args.cycles, args.reset))
    except OverloadError as error:
        if len(error.args) > 1:
            show(error.args[1])
        print(f"overload: {error.args[0]}", file=sys.stderr)
        return 1
    except (RunError, OSError, ValueError) as error:
        print(f"overload: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
