# ------------------------------------------------------------------------------
# modelrun.py    model, agree and cal command benches
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from jerkfree import calibration, decimator, model, noise, wholerun

ROOT = Path(__file__).resolve().parent.parent
DECKS = {
    "ota1":              "benches/ota1.sp",
    "ota2":              "benches/ota2.sp",
    "settle":            "benches/settle.sp",
    "trim":              "benches/trim.sp",
    "offset":            "benches/offset.sp",
    "comparator_offset": "benches/comparator_offset.sp",
    "noise":             "benches/noise.sp",
    "mod_dc":            "benches/mod_dc.sp",
    "swing1":            "benches/swing1.sp",
    "swing2":            "benches/swing2.sp",
}
LEVELS = ("circuit/int1.spice", "circuit/int2.spice", "circuit/sdm.spice")
DECK_TIMEOUT = 3600

# -6 dBFS tone with its second and third harmonics in band
AMPLITUDE = 0.25
TONE_HZ   = 523.0
RECORD    = 1 << 16
LEAD      = 1024
SEEDS     = 8

# Integrator peaks are searched over eight tones across the band. x1 is held
# to -0.5 dBFS. x2 is held to -1 dBFS, above which it grows past what a folded
# cascode carries at 1.08 V (271 mV a side at -0.5 dBFS).
PEAK_LEVELS = (-6.0, -4.0, -3.0, -2.0, -1.5, -1.0, -0.5)
PEAK_TONES  = (131.0, 263.0, 523.0, 787.0, 1049.0, 1301.0, 1567.0, 1901.0)
PEAK_TOP    = {"x1": -0.5, "x2": -1.0}

# SNDR against level at code 32
LEVELS_DBFS = (-60.0, -40.0, -20.0, -10.0, -6.0, -3.0, -1.0, 0.0)

# overload, then the -6 dBFS tone
OVERLOAD_V      = 0.6
OVERLOAD_CYCLES = 2000
RECOVERY_RECORD = 2048
RECOVERY_MARGIN = 0.10

# swing and settle deck output
SWING_HEADER   = "swing a side (mV)   gain (dB)   output CM error (mV)"
SWING_END      = "gain at -S"
SWING_TROUBLE  = re.compile(r"(?m)^.*(servo missed|bisection missed|no gain_db).*$")
SAMPLE_LINE    = re.compile(r"^\s*sweep sample (\d+): INP (\S+) V, error (\S+) %\s*$")
SAMPLE_COUNT   = 42
INPUT_COMMON_V = 0.6
FULL_SCALE_V   = 0.5

# Below 20 dB the output devices of the OTA are in triode and its output moves
# by less than ten times its input, so the output is taken as stopped where the
# gain crosses this floor. Beyond the last row of a table nothing is known of
# the OTA, whose cascodes are already leaving saturation there (2 to 5 dB less
# gain for each 25 mV), and the output is held at that row.
GAIN_FLOOR_DB = 20.0

# whole circuit at +1/4 full scale, as the mod_dc bench counts it
AGREE_INPUT  = 0.125
AGREE_CYCLES = 528
AGREE_SKIP   = 16
AGREE_COUNT  = 512
RESET_CYCLES = 8
# decimation of the transistor bits, the rate with the most words in 512 cycles
DEC_RATE     = 64

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf)\s*$")
# ngspice goes on after a failed gmin or source stepping, so those warnings pass
TROUBLE = re.compile(r"(?im)^\s*error\b.*$|^.*(fatal|no such vector|singular matrix|timestep too small|"
                     r"failed!|out of interval|aborted).*$")


class BenchError(Exception):
    """A run, a measure or a figure that the bench cannot give."""


# ------------------------------------------------------------------------------
# block decks through the corner's header and netlist
# ------------------------------------------------------------------------------

def read_figures(text):
    """Last value printed under each name; a bench prefix such as 'ota2.' is dropped."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match[1].split(".")[-1].lower()] = float(match[2])
    return found


def need(figures, name, bench):
    if name not in figures:
        raise BenchError(f"{bench} printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise BenchError(f"{bench} printed {name} = {value}")
    return value


def deck_text(deck, header, netlist, title):
    """A block deck with the netlist's cells in place of its own includes."""
    body = wholerun.expand(ROOT / deck, wholerun.known_cells(Path(netlist).read_text(), ROOT / "circuit"))
    return f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n.end\n"


def start_deck(bench, folder, header, netlist, settings=()):
    text = deck_text(DECKS[bench], header, netlist, f"{bench} for the model")
    if settings:
        text = wholerun.override(text, settings)
    path = Path(folder) / f"model_{bench}.sp"
    path.write_text(text)
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                               stderr=subprocess.PIPE, text=True)
    return bench, process, time.monotonic()


def finish_deck(folder, started):
    """Printed output of a started deck; any ngspice trouble raises."""
    bench, process, start = started
    try:
        stdout, stderr = process.communicate(timeout=DECK_TIMEOUT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise
    (Path(folder) / f"model_{bench}.log").write_text(stdout + stderr)
    trouble = TROUBLE.search(stdout + stderr)
    if process.returncode or trouble:
        raise BenchError(f"ngspice failed on model_{bench}.sp: "
                         f"{trouble[0].strip() if trouble else process.returncode}")
    print(f"note: {bench} deck took {time.monotonic() - start:.0f} s")
    return stdout


def deck_output(bench, folder, header, netlist, settings=()):
    return finish_deck(folder, start_deck(bench, folder, header, netlist, settings))


def run_deck(bench, folder, header, netlist, settings=()):
    """Figures of one block deck, run in folder; any ngspice trouble raises."""
    return read_figures(deck_output(bench, folder, header, netlist, settings))


# ------------------------------------------------------------------------------
# integrator swing and input sampling from their decks
# ------------------------------------------------------------------------------

def _float(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {text!r} is not finite")
    return value


def swing_table(text, bench):
    """Gain against swing a side from a swing deck, as {"swing_mv": [...], "gain_db": [...]}.

    ngspice prints its own lines between the rows, so only rows of three
    numbers count. A missed servo point, a failed bisection or an unfinished
    table voids the whole table.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == SWING_HEADER]
    if len(starts) != 1:
        raise BenchError(f"{bench} printed {len(starts)} gain tables, not one")
    trouble = SWING_TROUBLE.search(text)
    if trouble:
        raise BenchError(f"{bench}: {trouble[0].strip()}")

    swings, gains = [], []
    for line in lines[starts[0] + 1:]:
        if line.strip().startswith(SWING_END):
            break
        words = line.split()
        if len(words) != 3 or not re.fullmatch(r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?", words[0]):
            continue
        swings.append(_float(words[0], f"{bench} swing"))
        gains.append(_float(words[1], f"{bench} gain at {words[0]} mV"))
    else:
        raise BenchError(f"{bench}: the gain table has no end")

    if len(swings) < 5:
        raise BenchError(f"{bench}: {len(swings)} table rows, at least 5 needed")
    if any(later <= earlier for earlier, later in zip(swings, swings[1:])):
        raise BenchError(f"{bench}: the swing column does not rise")
    if not swings[0] < 0 < swings[-1] or 0.0 not in swings:
        raise BenchError(f"{bench}: the table must hold zero swing and both sides")
    if any(gain > 1e8 for gain in gains):
        raise BenchError(f"{bench}: a gain analysis failed")
    return {"swing_mv": swings, "gain_db": gains}


def swing_limits(table, floor=GAIN_FLOOR_DB):
    """Lowest and highest swing a side (mV) out to which the gain stays at or above floor.

    Each side is walked out from zero swing. Where the gain crosses the
    floor the limit is interpolated there, otherwise it is the last row.
    """
    swings, gains = table["swing_mv"], table["gain_db"]
    centre = swings.index(0.0)
    if gains[centre] < floor:
        raise BenchError(f"the OTA has {gains[centre]:.1f} dB at zero swing, below the {floor:g} dB floor")
    limits = []
    for step in (-1, 1):
        index = centre
        limit = swings[-1] if step > 0 else swings[0]
        while 0 <= index + step < len(swings):
            following = index + step
            if gains[following] < floor:
                share = (gains[index] - floor) / (gains[index] - gains[following])
                limit = swings[index] + share * (swings[following] - swings[index])
                break
            index = following
        limits.append(limit)
    return limits


def sampling_errors(text):
    """Worst input sampling error (% of full scale) at each INP level of the settle deck.

    Each level is sampled after both DAC levels, and the larger error is
    kept. The deck prints sizes only, without their sign.
    """
    found = {}
    for line in text.splitlines():
        match = SAMPLE_LINE.match(line)
        if match:
            index = int(match[1])
            if index in found:
                raise BenchError(f"settle printed sweep sample {index} twice")
            found[index] = (_float(match[2], f"sweep sample {index} INP"),
                            _float(match[3], f"sweep sample {index} error"))
    if sorted(found) != list(range(SAMPLE_COUNT)):
        raise BenchError(f"settle printed {len(found)} of its {SAMPLE_COUNT} sweep samples")
    worst = {}
    for level, error in found.values():
        if error < 0:
            raise BenchError(f"settle printed a negative error at INP {level} V")
        key = round(level, 6)
        worst[key] = max(worst.get(key, 0.0), error)
    if len(worst) < 3:
        raise BenchError("settle swept fewer than three input levels")
    return worst


def input_gain_error(errors, common=INPUT_COMMON_V, full_scale=FULL_SCALE_V):
    """Shortfall of the sampled input against the differential input, from the per-level errors.

    The settle deck gives the size of the error but not its sign, so every
    error is taken as a sample that falls short of its input. The level at
    the common mode carries no input and is left out.
    """
    rows = []
    for level, error_pct in errors.items():
        differential = 2 * (level - common)
        if abs(differential) < 1e-9:
            continue
        rows.append((round(differential, 9), error_pct / 100 * full_scale / abs(differential)))
    rows.sort()
    if len(rows) < 2 or not rows[0][0] < 0 < rows[-1][0]:
        raise BenchError("the sampling errors do not cover both signs of the input")
    return {"input_v": [row[0] for row in rows], "error": [row[1] for row in rows]}


def swing_parameters(folder, header, netlist):
    """Gain tables and limits of both integrators, from their swing decks run side by side."""
    started = [start_deck(bench, folder, header, netlist) for bench in ("swing1", "swing2")]
    try:
        outputs = [finish_deck(folder, deck) for deck in started]
    finally:
        for _, process, _ in started:
            if process.poll() is None:
                process.kill()
                process.wait()
    result = {}
    for (bench, _, _), output, ota, state in zip(started, outputs, ("ota1", "ota2"), ("x1", "x2")):
        table = swing_table(output, bench)
        result[f"{ota}_swing_gain"] = table
        result[f"{state}_limits_mv"] = swing_limits(table)
    return result


# ------------------------------------------------------------------------------
# comparator threshold from the staircase
# ------------------------------------------------------------------------------

def read_columns(path, count):
    """Columns of wrdata output (time and value for each vector)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name}: unreadable ({error})") from None
    if data.shape[1] != 2 * count or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: expected {2 * count} finite columns")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def decisions(times, clock, output, sensed, vdd, settle=40e-9):
    """Comparator input at each rising edge of PHC, and D settle after it."""
    high = clock > vdd / 2
    edges = np.nonzero(~high[:-1] & high[1:])[0]
    if edges.size < 4:
        raise BenchError("fewer than four comparator decisions")
    instants = times[edges] + (vdd / 2 - clock[edges]) / (clock[edges + 1] - clock[edges]) * (times[edges + 1] - times[edges])
    late = instants + settle <= times[-1]
    instants = instants[late]
    inputs = np.interp(instants, times, sensed)
    levels = np.interp(instants + settle, times, output) / vdd
    if np.any((levels > 0.2) & (levels < 0.8)):
        raise BenchError("D is between logic levels after a decision")
    return inputs, (levels > 0.5).astype(int)


def threshold(inputs, bits):
    """Offset and hysteresis of the threshold comparator that best explains the decisions.

    Every pair on a grid of half the input step is played through the record,
    each decision moving the next threshold by half the hysteresis, and the
    centre of the pairs with the fewest misses is taken. The hysteresis is the
    rising threshold minus the falling one, and it is negative for a memory
    that favours the other decision. Returns (offset, hysteresis, misses). The
    input must rise to one peak and fall back, or fall to one trough and rise,
    and each slope must hold both decisions.
    """
    inputs, bits = np.asarray(inputs, dtype=float), np.asarray(bits)
    if inputs.ndim != 1 or inputs.size != bits.size or inputs.size < 4:
        raise BenchError("inputs and decisions do not pair up")
    if not np.all(np.isfinite(inputs)) or not np.all((bits == 0) | (bits == 1)):
        raise BenchError("inputs must be finite and decisions 0 or 1")
    turn = int(np.argmax(inputs)) if inputs[1] > inputs[0] else int(np.argmin(inputs))
    slopes = (np.diff(inputs[:turn + 1]), np.diff(inputs[turn:]))
    if turn in (0, inputs.size - 1) or not (np.all(slopes[0] * slopes[0][0] > 0) and np.all(slopes[1] * slopes[0][0] < 0)):
        raise BenchError("the input is not one rise and one fall")
    for part in (bits[:turn + 1], bits[turn:]):
        if part.min() == part.max():
            raise BenchError("D never changes on one slope of the triangle")

    step = float(np.median(np.abs(np.diff(inputs)))) / 2
    low, high = inputs.min(), inputs.max()
    reach = int(np.ceil((high - low) / step))
    offsets, widths = np.meshgrid(np.arange(low, high + step / 2, step), step * np.arange(-reach, reach + 1))
    offsets, widths = offsets.ravel(), widths.ravel()
    last = np.zeros(offsets.size, dtype=bool)
    misses = np.zeros(offsets.size, dtype=int)
    for value, bit in zip(inputs, bits):
        last = value > offsets + np.where(last, -widths, widths) / 2
        misses += last != bool(bit)
    best = misses == misses.min()
    return float(offsets[best].mean()), float(widths[best].mean()), int(misses.min())


def comparator_figures(folder, header, netlist, vdd):
    run_deck("comparator_offset", folder, header, netlist)
    times, (clock, output, sensed) = read_columns(Path(folder) / "comparator_offset.txt", 3)
    inputs, bits = decisions(times, clock, output, sensed, vdd)
    offset, hysteresis, misses = threshold(inputs, bits)
    step = np.median(np.abs(np.diff(inputs)))
    return {"comparator_offset_mv": offset * 1e3, "comparator_hysteresis_mv": hysteresis * 1e3,
            "comparator_step_mv": step * 1e3, "comparator_misses": misses, "comparator_decisions": inputs.size}


# ------------------------------------------------------------------------------
# capacitors of the netlist
# ------------------------------------------------------------------------------

def netlist_capacitors(header_text, netlist, temperature, kit_root):
    """Loop capacitors of the flattened modulator at the corner's temperature, in pF."""
    text = Path(netlist).read_text() + "\n" + "\n".join((ROOT / level).read_text() for level in LEVELS)
    cells = noise.subcircuits(text)
    kit = noise.kit_capacitors(header_text, kit_root)
    found = noise.capacitors(cells, "sdm", kit, temperature)
    between = lambda first, second: noise.capacitance_between(found, first, second)
    on = lambda net, besides=(): noise.capacitance_on(found, net, besides)

    values = {}
    for side, other in (("p", "n"), ("n", "p")):
        x1, x2, y = f"x1{side}", f"x2{side}", f"y{side}"
        top1, bottom1 = f"xint1.xsc.top{side}", f"xint1.xsc.bot{side}"
        top2, bottom2 = f"xint2.xsc.top{side}", f"xint2.xsc.plate{side}"
        sum1, sum2 = f"sum{side}", f"xint2.sum{side}"
        part = {
            "cs1_pf": between(top1, bottom1),
            "ci1_pf": between(sum1, x1),
            "cp1_pf": on(sum1, [x1]) + on(top1, [bottom1]),
            "cs2_pf": between(top2, bottom2),
            "ci2_pf": between(sum2, x2),
            "cp2_pf": on(sum2, [x2]) + on(top2, [bottom2]),
            "summer_u_pf": between(y, f"xsum.bu{side}"),
            "summer_x1_pf": between(y, f"xsum.b1{side}"),
            "summer_x2_pf": between(y, f"xsum.b2{side}"),
            "summer_total_pf": on(y),
        }
        units = [between(f"xtrim.ut{side}{bit}", f"xtrim.ub{side}{bit}") for bit in range(calibration.BITS)]
        for name, farads in part.items():
            if farads <= 0 and not name.startswith("cp"):
                raise BenchError(f"the netlist gives no {name} on the {side.upper()} side")
            values.setdefault(name, []).append(farads * 1e12)
        if min(units) <= 0:
            raise BenchError(f"the netlist lacks a trim unit on the {side.upper()} side")
        values.setdefault("trim_units_pf", []).append([unit * 1e12 for unit in units])
    result = {name: sum(pair) / 2 for name, pair in values.items() if name != "trim_units_pf"}
    result["trim_units_pf"] = [sum(pair) / 2 for pair in zip(*values["trim_units_pf"])]
    return result


# ------------------------------------------------------------------------------
# noise bench terms
# ------------------------------------------------------------------------------

def noise_terms(folder, header, netlist, temperature, kit_root):
    """In-band white and flicker rms of each trim case, in uV, from the noise bench's own estimate."""
    header_text = Path(header).read_text()
    cells = noise.subcircuits(Path(netlist).read_text())
    kit = noise.kit_capacitors(header_text, kit_root)
    int1_caps = noise.capacitors(cells, noise.SAMPLING_CELL, kit, temperature)
    trim_caps = noise.capacitors(cells, noise.TRIM_CELL, kit, temperature)
    result = {}
    for case, setting in noise.CASES.items():
        sampling, weights, carried = noise.probe_weights(int1_caps, trim_caps, setting["bits"])
        mean = sum(sampling.values()) / 2
        others = sum(carried.values()) / 2
        frequency, charge = noise.run_case(ROOT / DECKS["noise"], case, weights, Path(folder), header, netlist)
        white = (noise.sampling_variance(temperature, mean, others) + noise.sampled_white_variance(frequency, charge)
                 + noise.LATER_STAGES ** 2)
        result[case] = {"white": math.sqrt(white) * 1e6,
                        "flicker": math.sqrt(noise.flicker_variance(frequency, charge)) * 1e6}
    return result


# ------------------------------------------------------------------------------
# parameters from the block benches
# ------------------------------------------------------------------------------

def ota_parameters(folder, header, netlist):
    first = run_deck("ota1", folder, header, netlist)
    second = run_deck("ota2", folder, header, netlist)
    return {
        "ota1_gain_db": need(first, "dc_gain_db", "ota1"),
        "ota1_crossover_mhz": need(first, "ugf_mhz", "ota1"),
        "ota2_gain_db": need(second, "dc_gain_db", "ota2"),
        "ota2_crossover_mhz": need(second, "ugf_mhz", "ota2"),
    }


def trim_weights(figures, bench="trim"):
    return {sign: [need(figures, f"w{bit}{sign}_mv", bench) for bit in range(calibration.BITS)] for sign in "pn"}


def loop_parameters(measured, capacitors):
    """Model parameters: the plan's values for what no bench measures, then the measured ones."""
    parameters = model.ideal_parameters()
    parameters.update(capacitors)
    parameters.update(measured)
    return model.checked(parameters)


def parameter_table(parameters, sources):
    lines = ["| parameter | value | unit | source |", "|---|---|---|---|"]
    described = model.PARAMETERS | {name: model.OPTIONAL[name] for name in model.OPTIONAL if name in parameters}
    for name, (unit, _) in described.items():
        value = parameters[name]
        if name in model.TABLE_KEYS:
            first, second = model.TABLE_KEYS[name]
            text = ", ".join(f"{point:.4g}: {item:.4g}" for point, item in zip(value[first], value[second]))
        elif isinstance(value, dict):
            text = "p " + " ".join(f"{weight:.4f}" for weight in value["p"]) + ", n " + " ".join(f"{weight:.4f}" for weight in value["n"])
        elif isinstance(value, list):
            text = " ".join(f"{item:.5f}" for item in value)
        else:
            text = f"{value:.6g}"
        lines.append(f"| {name} | {text} | {unit} | {sources.get(name, 'plan value, not measured')} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# model runs
# ------------------------------------------------------------------------------

def spectrum_run(parameters, code, seed=model.SEED):
    """SNDR at -6 dBFS with the trim at code, and the peak swing of each integrator a side in mV."""
    modulator = model.Modulator(parameters, seed=seed)
    modulator.code = code
    tone = model.coherent_bin(TONE_HZ, RECORD)
    bits, x1, x2 = modulator.run(model.sine(AMPLITUDE, tone, RECORD, LEAD))
    output = model.bits_to_volts(bits[LEAD:], parameters["reference_v"])
    return {
        "sndr": model.sndr_db(output, tone),
        "x1_swing_mv": 500 * float(np.max(np.abs(x1[LEAD:]))),
        "x2_swing_mv": 500 * float(np.max(np.abs(x2[LEAD:]))),
        "power": model.power_spectrum(output),
        "tone": tone,
    }


def peak_swings(parameters, code, levels=PEAK_LEVELS, tones=PEAK_TONES, top=PEAK_TOP):
    """Largest x1 and x2 a side in mV, with the level and tone of each.

    One record of each tone at each level; an integrator counts only levels up
    to its own top in dBFS.
    """
    peaks = {name: (0.0, None, None) for name in top}
    for level in levels:
        for frequency in tones:
            modulator = model.Modulator(parameters)
            modulator.code = code
            amplitude = parameters["reference_v"] * 10 ** (level / 20)
            tone = model.coherent_bin(frequency, RECORD)
            _, x1, x2 = modulator.run(model.sine(amplitude, tone, RECORD, LEAD))
            for name, swing in (("x1", x1), ("x2", x2)):
                if name not in top or level > top[name]:
                    continue
                peak = 500 * float(np.max(np.abs(swing[LEAD:])))
                if peak > peaks[name][0]:
                    peaks[name] = (peak, level, frequency)
    return peaks


def sndr_levels(parameters, code, levels=LEVELS_DBFS):
    """SNDR of one record at each level in dBFS."""
    tone = model.coherent_bin(TONE_HZ, RECORD)
    result = {}
    for level in levels:
        modulator = model.Modulator(parameters)
        modulator.code = code
        amplitude = parameters["reference_v"] * 10 ** (level / 20)
        bits, _, _ = modulator.run(model.sine(amplitude, tone, RECORD, LEAD))
        result[level] = model.sndr_db(model.bits_to_volts(bits[LEAD:], parameters["reference_v"]), tone)
    return result


def recovery_cycles(x1, x2, peaks):
    """Cycles until x1 and x2 stay within their peaks to the end of the record.

    x1 and x2 are the states after each cycle, peaks their largest size in
    the same unit. Returns None where the last cycle is still outside.
    """
    x1, x2 = np.asarray(x1, dtype=float), np.asarray(x2, dtype=float)
    if x1.ndim != 1 or x1.shape != x2.shape or x1.size == 0:
        raise BenchError("x1 and x2 must be records of the same length")
    if not (np.all(np.isfinite(x1)) and np.all(np.isfinite(x2))):
        raise BenchError("x1 and x2 must be finite")
    if len(peaks) != 2 or not all(isinstance(peak, (int, float)) and math.isfinite(peak) and peak > 0
                                  for peak in peaks):
        raise BenchError(f"peaks {peaks!r} must be two positive sizes")
    outside = (np.abs(x1) > peaks[0]) | (np.abs(x2) > peaks[1])
    if outside[-1]:
        return None
    late = np.nonzero(outside)[0]
    return int(late[-1]) + 1 if late.size else 0


def normal_peaks(records, margin=RECOVERY_MARGIN):
    """x1 and x2 bounds of normal operation, in volts differential, from -6 dBFS records.

    The peak of a noisy loop is a tail figure, so a settled loop after the
    overload can pass the largest of the records by a fraction of a mV and
    read as no recovery. The bounds are the largest peak of all records,
    widened by margin.
    """
    if not records:
        raise BenchError("no -6 dBFS record for the normal peaks")
    peaks = []
    for name in ("x1", "x2"):
        values = [record.get(f"{name}_swing_mv") for record in records]
        if any(not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0 for value in values):
            raise BenchError(f"a -6 dBFS record has no {name} peak")
        peaks.append(max(values) * (1 + margin) / 500)
    return tuple(peaks)


def overload_run(parameters, code, cycles=OVERLOAD_CYCLES, record=RECOVERY_RECORD, level=OVERLOAD_V):
    """x1 and x2 through the -6 dBFS tone that follows cycles at level."""
    modulator = model.Modulator(parameters)
    modulator.code = code
    tone = model.coherent_bin(TONE_HZ, RECORD)
    modulator.run(np.full(cycles, level))
    overload = (modulator.x1, modulator.x2)
    _, x1, x2 = modulator.run(model.sine(AMPLITUDE, tone, RECORD)[:record])
    return x1, x2, overload


def dc_density(parameters, level, cycles, skip, count, reset_cycles=RESET_CYCLES):
    """Ones-density of the noiseless model over count cycles after skip, RSTI for the first cycles."""
    if skip + count > cycles:
        raise BenchError(f"{skip} + {count} cycles do not fit in {cycles}")
    modulator = model.Modulator(parameters, noise=False)
    bits = []
    for cycle in range(cycles):
        modulator.rsti = int(cycle < reset_cycles)
        bits.append(modulator.step(level))
    return float(np.mean(bits[skip:skip + count]))


def ones_counter(parameters, noise=False, seed=model.SEED):
    """count_ones for the search: the model in CAL, running on from trial to trial."""
    modulator = model.Modulator(parameters, seed=seed, noise=noise)
    modulator.cal = 1

    def count_ones(code, wait, count):
        modulator.code = code
        for _ in range(wait):
            modulator.step(0.0)
        return int(sum(modulator.step(0.0) for _ in range(count)))

    return count_ones


# ------------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------------

def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "kit": os.environ.get("PDK_ROOT", "/opt/pdk"),
    }


def show(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def bench_model(env, args):
    folder, header, netlist = env["folder"], env["header"], env["netlist"]
    measured, sources = {}, {}

    measured.update(ota_parameters(folder, header, netlist))
    sources.update(dict.fromkeys(["ota1_gain_db", "ota1_crossover_mhz"], "ota1 bench (dc_gain_db, ugf_mhz)"))
    sources.update(dict.fromkeys(["ota2_gain_db", "ota2_crossover_mhz"], "ota2 bench (dc_gain_db, ugf_mhz)"))

    measured.update(swing_parameters(folder, header, netlist))
    sources.update(dict.fromkeys(["ota1_swing_gain", "x1_limits_mv"], "swing1 deck table"))
    sources.update(dict.fromkeys(["ota2_swing_gain", "x2_limits_mv"], "swing2 deck table"))

    settle_output = deck_output("settle", folder, header, netlist)
    settle = read_figures(settle_output)
    measured["ota1_slew_v_per_us"] = need(settle, "slew_v_per_us", "settle")
    sources["ota1_slew_v_per_us"] = "settle bench, largest step"
    need(settle, "sample_err_pct", "settle")
    errors = sampling_errors(settle_output)
    measured["input_gain_error"] = input_gain_error(errors)
    sources["input_gain_error"] = "settle bench sweep samples, worst of both DAC levels, taken as a shortfall"

    comparator = comparator_figures(folder, header, netlist, env["vdd"])
    measured["comparator_offset_mv"] = comparator["comparator_offset_mv"]
    measured["comparator_hysteresis_mv"] = comparator["comparator_hysteresis_mv"]
    sources.update(dict.fromkeys(["comparator_offset_mv", "comparator_hysteresis_mv"], "comparator_offset deck"))

    trim = run_deck("trim", folder, header, netlist)
    measured["a1"] = need(trim, "a1", "trim")
    measured["offset_mv"] = need(trim, "offset_mv", "trim")
    measured["trim_weights_mv"] = trim_weights(trim)
    sources.update(dict.fromkeys(["a1", "offset_mv", "trim_weights_mv"], "trim bench"))

    terms = noise_terms(folder, header, netlist, env["temperature"], env["kit"])
    capacitors = netlist_capacitors(Path(header).read_text(), netlist, env["temperature"], env["kit"])
    sources.update(dict.fromkeys(capacitors, "netlist capacitors"))
    sources.update(dict.fromkeys(["noise_white_uvrms", "noise_flicker_uvrms"], "noise bench terms of the case"))

    print("note: SNDR from the Python model with this corner's block parameters; the noise terms are the "
          "noise bench's estimate from .noise plus kT/C")
    results = {}
    levels, recovery = {}, {}
    for case, code in (("code32", calibration.MID_CODE), ("fulltrim", 0)):
        case_measured = dict(measured)
        case_measured["noise_white_uvrms"] = terms[case]["white"]
        case_measured["noise_flicker_uvrms"] = terms[case]["flicker"]
        # the full-trim part is one whose front-end offset takes the whole trim
        if case == "fulltrim":
            case_measured["offset_mv"] = calibration.trim_mv(code, measured["trim_weights_mv"])
        parameters = loop_parameters(case_measured, capacitors)
        results[case] = spectrum_run(parameters, code)
        results[case]["peaks"] = peak_swings(parameters, code)
        # One record scatters by about a dB with its noise seed, so the judged
        # figure is the lowest of SEEDS records, each of RECORD samples.
        scatter = [results[case]] + [spectrum_run(parameters, code, seed) for seed in range(2, SEEDS + 1)]
        results[case]["seeds"] = [run["sndr"] for run in scatter]
        if case == "code32":
            levels = sndr_levels(parameters, code)
            peaks = normal_peaks(scatter)
            x1, x2, overload = overload_run(parameters, code)
            recovery = {"cycles": recovery_cycles(x1, x2, peaks), "overload": overload}
        table = parameter_table(parameters, sources)
        (folder / f"model_parameters_{case}.md").write_text(table + "\n")
        (folder / f"model_parameters_{case}.json").write_text(json.dumps(parameters, indent=1) + "\n")
        power = results[case]["power"]
        frequency = np.arange(power.size) * model.SAMPLE_RATE / RECORD
        np.savetxt(folder / f"model_spectrum_{case}.txt", np.column_stack([frequency, power]),
                   header="frequency_hz power_v2_per_bin", fmt="%.6e")
        print(f"\nparameters of the {case} run\n{table}\n")

    show("a1", measured["a1"])
    show("cs1_over_ci1", capacitors["cs1_pf"] / capacitors["ci1_pf"])
    show("slew_v_per_us", measured["ota1_slew_v_per_us"])
    show("comparator_offset_mv", comparator["comparator_offset_mv"])
    show("comparator_hysteresis_mv", comparator["comparator_hysteresis_mv"])
    show("comparator_step_mv", comparator["comparator_step_mv"])
    show("comparator_misses", comparator["comparator_misses"])
    show("comparator_decisions", comparator["comparator_decisions"])
    for case in results:
        show(f"{case}_white_uvrms", terms[case]["white"])
        show(f"{case}_flicker_uvrms", terms[case]["flicker"])
        show(f"x1_swing_{case}_mv", results[case]["x1_swing_mv"])
        show(f"x2_swing_{case}_mv", results[case]["x2_swing_mv"])
        show(f"sndr_{case}_db", results[case]["sndr"])
        show(f"sndr_{case}_seed_mean_db", float(np.mean(results[case]["seeds"])))
        show(f"sndr_{case}_seed_min_db", float(np.min(results[case]["seeds"])))
    show("x1_swing_mv", max(result["x1_swing_mv"] for result in results.values()))
    show("x2_swing_mv", max(result["x2_swing_mv"] for result in results.values()))
    for name in ("x1", "x2"):
        peak, level, frequency, case = max((result["peaks"][name] + (case,) for case, result in results.items()),
                                           key=lambda item: item[0])
        print(f"note: largest {name} a side over {len(PEAK_TONES)} tones from {PEAK_LEVELS[0]:g} to "
              f"{PEAK_TOP[name]:g} dBFS is at {level:g} dBFS and {frequency:g} Hz, {case}")
        show(f"{name}_peak_mv", peak)
    show("sndr_db", min(min(result["seeds"]) for result in results.values()))

    # conditions of use
    for ota, state in (("ota1", "x1"), ("ota2", "x2")):
        table = measured[f"{ota}_swing_gain"]
        low, high = measured[f"{state}_limits_mv"]
        show(f"{state}_limit_low_mv", low)
        show(f"{state}_limit_high_mv", high)
        show(f"{ota}_gain_at_limit_db", min(model.swing_gain_db(table, low), model.swing_gain_db(table, high)))
    show("input_gain_error_ppm", 1e6 * max(measured["input_gain_error"]["error"]))
    rows = [f"{level:6.1f}  {value:8.3f}" for level, value in levels.items()]
    (folder / "model_sndr_levels.txt").write_text("# level_dbfs  sndr_db, code 32, one record of "
                                                  f"{RECORD} samples\n" + "\n".join(rows) + "\n")
    for level, value in levels.items():
        show(f"sndr_at_{'m' if level < 0 else ''}{abs(level):g}_dbfs", value)
    print(f"note: overload of {OVERLOAD_V} V for {OVERLOAD_CYCLES} cycles left x1 at "
          f"{500 * recovery['overload'][0]:.1f} mV and x2 at {500 * recovery['overload'][1]:.1f} mV a side")
    if recovery["cycles"] is None:
        print(f"note: the integrators were still outside their -6 dBFS peaks after {RECOVERY_RECORD} cycles")
        show("recovery_cycles", RECOVERY_RECORD)
    else:
        show("recovery_cycles", recovery["cycles"])


def bench_agree(env, args):
    folder, header, netlist = env["folder"], env["header"], env["netlist"]
    # the whole run first, since the mod_dc and supply benches wait for it
    bits, seconds, stops = whole_bits(folder, header, netlist, env["vdd"], args.cycles)
    measured = ota_parameters(folder, header, netlist)
    settle = run_deck("settle", folder, header, netlist)
    measured["ota1_slew_v_per_us"] = need(settle, "slew_v_per_us", "settle")
    comparator = comparator_figures(folder, header, netlist, env["vdd"])
    measured["comparator_offset_mv"] = comparator["comparator_offset_mv"]
    measured["comparator_hysteresis_mv"] = comparator["comparator_hysteresis_mv"]
    offset = run_deck("offset", folder, header, netlist)
    measured["a1"] = need(offset, "a1", "offset")
    measured["offset_mv"] = need(offset, "offset_mv", "offset")
    capacitors = netlist_capacitors(Path(header).read_text(), netlist, env["temperature"], env["kit"])
    parameters = loop_parameters(measured, capacitors)
    sources = dict.fromkeys(capacitors, "netlist capacitors")
    sources.update(dict.fromkeys(["ota1_gain_db", "ota1_crossover_mhz"], "ota1 bench (dc_gain_db, ugf_mhz)"))
    sources.update(dict.fromkeys(["ota2_gain_db", "ota2_crossover_mhz"], "ota2 bench (dc_gain_db, ugf_mhz)"))
    sources["ota1_slew_v_per_us"] = "settle bench, largest step"
    sources.update(dict.fromkeys(["comparator_offset_mv", "comparator_hysteresis_mv"], "comparator_offset deck"))
    sources.update(dict.fromkeys(["a1", "offset_mv"], "offset bench"))
    sources.update(dict.fromkeys(["noise_white_uvrms", "noise_flicker_uvrms"], "none, the transient is noiseless"))
    print(parameter_table(parameters, sources))

    count = min(AGREE_COUNT, args.cycles - AGREE_SKIP)
    expected = model.ideal_parameters()
    model_density = dc_density(parameters, AGREE_INPUT, args.cycles, AGREE_SKIP, count)
    ideal_density = dc_density(expected, AGREE_INPUT, args.cycles, AGREE_SKIP, count)
    transistor_density, _ = wholerun.density_error(bits, 0.5 + AGREE_INPUT, AGREE_SKIP, count)
    words, reference, mismatches = decimated(bits[AGREE_SKIP:AGREE_SKIP + count], folder)

    print("note: the model runs without noise, because the transistors are silent in an ngspice transient")
    print(f"note: ones-density over cycles {AGREE_SKIP} to {AGREE_SKIP + count - 1} at +1/4 full scale, "
          f"RSTI for the first {RESET_CYCLES} cycles")
    print(f"note: sdm_dec at R = {DEC_RATE} takes the same {count} bits with READY from cycle {AGREE_SKIP}")
    for index, (got, want) in enumerate(zip(words, reference)):
        print(f"note: word {index}, sdm_dec {got}, reference {want}")
    print(f"stops = {stops}")
    show("a1", measured["a1"])
    show("offset_mv", measured["offset_mv"])
    show("ideal_density", ideal_density)
    show("model_density", model_density)
    show("transistor_density", transistor_density)
    show("cpu_s_per_cycle", seconds / args.cycles, 4)
    show("density_diff_pct", 100 * abs(model_density - transistor_density))
    print(f"dec_words = {len(words)}")
    print(f"dec_mismatches = {mismatches}")


def whole_bits(folder, header, netlist, vdd, cycles):
    """Bits of the whole circuit on mod_dc, run as the mod_dc bench would run it.

    The run's bits and charge probe are left in the folder, where the mod_dc
    and supply benches of the same corner read them.
    """
    known = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    # the deck text exactly as the mod_dc bench gives it to wholerun
    body = wholerun.join_continuations(wholerun.strip_analysis(wholerun.expand(ROOT / DECKS["mod_dc"], known)))
    scope = wholerun.parameters(body)
    scope["vdd"] = vdd
    try:
        if abs(scope.get("uin", math.nan) - AGREE_INPUT) > 1e-9:
            raise BenchError(f"mod_dc drives uin = {scope.get('uin')}, not {AGREE_INPUT} V")
        vectors, seconds, stops = wholerun.simulate(body, cycles, folder, header, Path(netlist), scope)
        times = vectors["time"]
        if "v(d)" not in vectors:
            raise BenchError("the whole run saved no v(d)")
        instants = (np.arange(cycles) + wholerun.SAMPLE_PHASE) * wholerun.PERIOD
        bits = wholerun.bits_from(wholerun.sample(times, vectors["v(d)"], instants), vdd)
        charges = wholerun.boundary_charges(times, vectors, cycles)
    except (BenchError, wholerun.RunError, OSError, ValueError) as error:
        wholerun.write_result(folder, {"error": str(error)})
        raise
    wholerun.write_result(folder, {"deck": Path(DECKS["mod_dc"]).name, "vdd": vdd, "parameters": scope,
                                   "cycles": cycles, "bits": [int(bit) for bit in bits], "charges": charges,
                                   "seconds": seconds, "stops": stops})
    return bits, seconds, stops


def decimated(bits, folder):
    """Words of sdm_dec in Icarus at R = 64 on the transistor bits, against the reference."""
    expected = decimator.decimate([int(bit) for bit in bits], DEC_RATE)
    words = decimator.icarus_words([int(bit) for bit in bits], decimator.RATES.index(DEC_RATE), folder / "dec")
    mismatches = sum(1 for got, want in zip(words, expected) if got != want) + abs(len(words) - len(expected))
    return words, expected, mismatches


def bench_cal(env, args):
    folder, header, netlist = env["folder"], env["header"], env["netlist"]
    trim = run_deck("trim", folder, header, netlist)
    a1 = need(trim, "a1", "trim")
    offset_mv = need(trim, "offset_mv", "trim")
    weights = trim_weights(trim)
    parameters = model.ideal_parameters()
    parameters.update({"a1": a1, "offset_mv": offset_mv, "trim_weights_mv": weights})
    parameters = model.checked(parameters)

    code, trace = calibration.search(ones_counter(parameters), count=args.count)
    residual = calibration.trim_mv(code, weights) - offset_mv
    print("note: measured on this sample: front-end offset, trim bit weights and a1 (trim bench); "
          "ideal: OTA gain and speed, capacitors, comparator, noise")
    for step in trace:
        print(f"note: trial code {step.code}, N1 {step.ones} of {args.count}, {'kept' if step.kept else 'dropped'}")
    show("offset_before_mv", offset_mv)
    show("a1", a1)
    show("step_mv", need(trim, "step_mv", "trim"))
    show("weight_err_lsb", need(trim, "weight_err_lsb", "trim"))
    print(f"code = {code}")
    show("residual_signed_mv", residual)
    show("residual_mv", abs(residual))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.modelrun")
    parser.add_argument("bench", choices=["model", "agree", "cal"])
    parser.add_argument("--cycles", type=int, default=AGREE_CYCLES,
                        help="agree only: whole-circuit cycles (shorter runs are for trying the bench)")
    parser.add_argument("--count", type=int, default=calibration.COUNT_CYCLES,
                        help="cal only: cycles counted a search step")
    args = parser.parse_args(argv)
    try:
        if args.cycles <= AGREE_SKIP + 1 or args.count < 2:
            raise BenchError("too few cycles")
        env = environment()
        start = time.monotonic()
        {"model": bench_model, "agree": bench_agree, "cal": bench_cal}[args.bench](env, args)
        print(f"note: {args.bench} bench took {time.monotonic() - start:.0f} s")
    except (BenchError, model.ModelError, calibration.CalibrationError, noise.NoiseError, wholerun.RunError,
            decimator.DecimatorError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"modelrun: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
