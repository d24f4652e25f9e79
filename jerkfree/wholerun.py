# ------------------------------------------------------------------------------
# wholerun.py    whole-circuit transient with restart on a stop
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

PERIOD = 1 / 512e3
# Output is interpolated on a quarter-period grid, so the state at every
# mid-phase-2 instant is in the raw file and a stopped run can go on from there.
GRID = PERIOD / 4
SAMPLE_PHASE = 0.75
# A run that stops with 'timestep too small' goes on from the last mid-phase-2
# state with the next setting for FALLBACK_CYCLES, then with the plain one.
SETTINGS = (
    ("20n", ""),
    ("10n", ""),
    ("5n", ""),
    ("10n", "maxord=1"),
)
FALLBACK_CYCLES = 16
MOST_STOPS = 12
# Every run leaves its bits and charge probes here, so that another bench of
# the same corner can judge them without a second whole-circuit run.
RESULT = "wholerun.json"
POLL_SECONDS = 15


class RunError(Exception):
    """A run that gives no figure."""


# ------------------------------------------------------------------------------
# deck text
# ------------------------------------------------------------------------------

def parameters(text):
    """Numeric .param values of a deck, in order, evaluated with the ones before."""
    found = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line):
            found[name.lower()] = evaluate(value, found)
    return found


def evaluate(expression, scope):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    text = expression.strip().strip("{}'")
    text = re.sub(r"(?i)(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])\b", lambda m: f"({m[1]}*{scale[m[2].lower()]})", text)
    try:
        return float(eval(text, {"__builtins__": {}}, dict(scope)))
    except Exception as error:
        raise RunError(f"cannot evaluate {expression!r}: {error}") from None


def known_cells(netlist_text, circuits):
    """Subcircuits of the netlist, with the helpers of each circuit file that defines one of them.

    An extracted cell comes flat, so its schematic file must be dropped whole,
    or ngspice meets the cell twice.
    """
    known = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text)}
    for path in sorted(Path(circuits).glob("*.spice")):
        defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text())}
        if defined & known:
            known |= defined
    return known


def expand(path, known, seen=()):
    """A deck with its project includes read in, less those that define a known subcircuit."""
    path = Path(path).resolve()
    text = path.read_text()
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    if defined and defined <= known:
        return ""
    out = []
    for line in text.splitlines():
        match = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line)
        if match and path not in seen:
            target = (path.parent / match[1]).resolve()
            if not target.is_file():
                raise RunError(f"{path}: no file {match[1]}")
            out.append(expand(target, known, (*seen, path)))
        elif not re.match(r"(?i)^\.end\s*$", line):
            out.append(line)
    return "\n".join(out)


def strip_analysis(text):
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b[^\n]*", "", text)
    text = re.sub(r"(?im)^\.meas(ure)?\b.*$", "", text)
    return re.sub(r"(?im)^\.tran\b.*$", "", text)


def join_continuations(text):
    return re.sub(r"\n\+", " ", text)


def override(text, settings):
    """The deck with some of its own .param values replaced, each NAME=VALUE."""
    for setting in settings:
        name, _, value = setting.partition("=")
        pattern = rf"(?im)^(\.param\s+{re.escape(name.strip())}\s*=\s*)\S+"
        if not value.strip() or not re.search(pattern, text):
            raise RunError(f"the deck has no .param {setting!r} to set")
        text = re.sub(pattern, lambda match: match[1] + value.strip(), text, count=1)
    return text


def shifted_pwl(line, scope, start):
    """A PWL source with its times moved so that start becomes 0."""
    head, body = re.match(r"(?is)^(.*?pwl)\s*\((.*)\)\s*$", line).groups()
    words = re.findall(r"\{[^}]*\}|[^\s{}]+", body)
    if len(words) % 2:
        raise RunError(f"odd PWL list: {line}")
    points = [(evaluate(time, scope), evaluate(value, scope)) for time, value in zip(words[::2], words[1::2])]
    if any(later[0] < earlier[0] for earlier, later in zip(points, points[1:])):
        raise RunError(f"PWL times go back: {line}")
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    kept = [(0.0, float(np.interp(start, times, values)))]
    kept += [(time - start, value) for time, value in points if time > start]
    return f"{head}(" + " ".join(f"{time:.9e} {value:.6g}" for time, value in kept) + ")"


def restart_body(text, scope, start):
    """The circuit moved to start: PWL sources shifted, the deck's own .ic lines dropped."""
    out = []
    for line in text.splitlines():
        if re.match(r"(?i)^\.ic\b", line):
            continue
        out.append(shifted_pwl(line, scope, start) if re.match(r"(?i)^v\S*\s.*\bpwl\s*\(", line) else line)
    return "\n".join(out)


def run_deck(lines, length, tmax, option):
    """Deck text of one run: a single analysis, every node saved on the grid."""
    control = [
        f".option {option}" if option else "",
        f".tran {GRID:.9e} {length:.9e} 0 {tmax}",
        ".control", "save all", "run", "rusage all", "write run.raw", ".endc", ".end",
    ]
    return "\n".join(lines + [line for line in control if line]) + "\n"


# ------------------------------------------------------------------------------
# results
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of a binary ngspice raw file, keyed by name."""
    data = Path(path).read_bytes() if Path(path).is_file() else b""
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RunError(f"{path}: no results written")
    header = data[:marker].decode(errors="replace")
    try:
        count = int(re.search(r"No\. Variables:\s*(\d+)", header)[1])
        points = int(re.search(r"No\. Points:\s*(\d+)", header)[1])
        listing = header.split("Variables:", 2)[2].strip().splitlines()
        names = [line.split()[1] for line in listing[:count]]
    except (TypeError, IndexError):
        raise RunError(f"{path}: unreadable raw header") from None
    body = data[marker + len(b"Binary:\n"):]
    if points < 1 or len(names) != count or len(body) < points * count * 8:
        raise RunError(f"{path}: cut-off raw file")
    table = np.frombuffer(body[:points * count * 8], dtype=np.float64).reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def node_state(vectors, row):
    """Plain node voltages at one row, for .ic lines."""
    state = {}
    for name, values in vectors.items():
        voltage = re.fullmatch(r"v\((.*)\)", name)
        node = voltage[1] if voltage else ""
        if not node or "#" in node or node.startswith("n.") or "," in node:
            continue
        if not np.isfinite(values[row]):
            raise RunError(f"node {node} is not finite at the restart point")
        state[node] = float(values[row])
    if not state:
        raise RunError("the state holds no node")
    return state


def restart_row(times, stop):
    """Row of the last mid-phase-2 grid point before the stop, or None."""
    phase = np.round(times / PERIOD - SAMPLE_PHASE, 6)
    whole = (phase >= 0) & (phase == np.round(phase)) & (times < stop)
    rows = np.nonzero(whole)[0]
    return int(rows[-1]) if rows.size else None


def sample(times, values, instants):
    """Values at given instants, which must lie on the run's span."""
    instants = np.asarray(instants)
    if times.size < 2 or instants.min() < times[0] - 1e-15 or instants.max() > times[-1] + 1e-15:
        raise RunError("a sample instant lies outside the simulated span")
    return np.interp(instants, times, values)


def bits_from(levels, vdd):
    share = np.asarray(levels) / vdd
    undecided = np.nonzero((share > 0.2) & (share < 0.8))[0]
    if undecided.size:
        raise RunError(f"D is between logic levels in {undecided.size} cycles")
    return share > 0.5


def density_error(bits, expect, skip, count):
    window = np.asarray(bits)[skip:skip + count]
    if window.size != count:
        raise RunError(f"only {window.size} of {count} cycles to count")
    density = float(np.mean(window))
    return density, abs(density - expect) * 100


def mean_current(times, charge, farad, skip, count):
    """Mean current in A over whole cycles, from the integrator node of a charge probe."""
    ends = sample(times, charge, [skip * PERIOD, (skip + count) * PERIOD])
    return (ends[1] - ends[0]) * farad / (count * PERIOD)


def stopped(log, returncode):
    problems = re.findall(r"(?im)^.*(timestep too small|error|failed!|singular matrix).*$", log)
    if problems:
        return problems[:2]
    return [f"exit code {returncode}"] if returncode else []


def analysis_seconds(log):
    # ngspice counts the transient time of a stopped run twice, so take the total
    found = re.findall(r"Total analysis time \(seconds\)\s*=\s*(\S+)", log)
    if not found:
        raise RunError("ngspice printed no analysis time")
    return sum(float(value) for value in found)


# ------------------------------------------------------------------------------
# runs shared between benches
# ------------------------------------------------------------------------------

def write_result(folder, record):
    """Result of this run, written whole or not at all."""
    partial = Path(folder) / (RESULT + ".part")
    partial.write_text(json.dumps(record))
    partial.replace(Path(folder) / RESULT)


def sibling(folder, bench):
    """Run folder of another bench at the same corner of this sign-off run, or None.

    signoff empties its output folder at the start of every run, so a folder
    found here belongs to the present run.
    """
    folder = Path(folder).resolve()
    other = folder.parent.parent / bench / folder.name
    return other if other.is_dir() else None


def await_result(other, poll=POLL_SECONDS):
    """Result of a sibling run, once it is written. The bench's own time-out bounds the wait."""
    path = Path(other) / RESULT
    while not path.is_file():
        time.sleep(poll)
    try:
        record = json.loads(path.read_text())
    except ValueError as error:
        raise RunError(f"{path}: unreadable result, {error}") from None
    if not isinstance(record, dict):
        raise RunError(f"{path}: no result record")
    if "error" in record:
        raise RunError(f"the run in {other} failed: {record['error']}")
    missing = [key for key in ("deck", "vdd", "parameters", "cycles", "bits", "charges", "seconds", "stops")
               if key not in record]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    if len(record["bits"]) != record["cycles"] or any(bit not in (0, 1) for bit in record["bits"]):
        raise RunError(f"{path}: {len(record['bits'])} bits for {record['cycles']} cycles, or a bit not 0 or 1")
    return record


def matching(record, deck, scope, cycles, names=("uin",)):
    """Refuse a sibling result whose input, supply or length differs from this bench's."""
    if abs(record["vdd"] - scope["vdd"]) > 1e-9:
        raise RunError(f"the shared run is at {record['vdd']} V, this bench at {scope['vdd']} V")
    for name in names:
        ours, theirs = scope.get(name, math.nan), record["parameters"].get(name, math.nan)
        if not abs(ours - theirs) <= 1e-12:
            raise RunError(f"{record['deck']} runs {name} = {theirs}, {Path(deck).name} {name} = {ours}")
    if record["cycles"] < cycles:
        raise RunError(f"the shared run has {record['cycles']} cycles, {cycles} needed")


def boundary_charges(times, vectors, cycles):
    """Charge-probe nodes (named q...) at every cycle boundary."""
    edges = np.arange(cycles + 1) * PERIOD
    edges[-1] = min(edges[-1], times[-1])
    return {key: sample(times, values, edges).tolist() for key, values in vectors.items()
            if re.fullmatch(r"v\(q\w*\)", key)}


# ------------------------------------------------------------------------------
# run
# ------------------------------------------------------------------------------

def simulate(body, cycles, folder, header, netlist, scope):
    """Whole run, going on from mid phase 2 after a stop. Returns vectors, seconds and stops."""
    end_time = cycles * PERIOD
    start, tries, stops, seconds, runs = 0.0, 0, 0, 0.0, 0
    parts, state = [], {}
    while True:
        tmax, option = SETTINGS[tries]
        # A fallback setting covers a few cycles past the stop, then the plain one takes over again.
        span_end = end_time if tries == 0 else min(end_time, start + FALLBACK_CYCLES * PERIOD)
        lines = [f"* whole run from {start:.9e} s", f'.include "{header}"', f'.include "{netlist}"']
        if start == 0:
            lines.append(body)
        else:
            # the clock and the breakpoint sources start tclk after the restart
            lines.append(override(restart_body(body, scope, start), [f"tclk={(-start) % PERIOD:.9e}"]))
            lines += [f".ic v({name})={value:.9e}" for name, value in sorted(state.items())]
        name = f"run{runs}"
        runs += 1
        # one grid step past the end, since ngspice may leave the last point off
        (folder / f"{name}.sp").write_text(run_deck(lines, span_end - start + GRID, tmax, option))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / f"{name}.log").write_text(log)
        seconds += analysis_seconds(log)
        vectors = read_raw(folder / "run.raw")
        vectors["time"] = vectors["time"] + start
        times = vectors["time"]
        problems = stopped(log, done.returncode)
        if not problems and span_end >= end_time:
            parts.append(vectors)
            break
        if not problems:
            row = restart_row(times, span_end + GRID / 2)
            if row is None or abs(times[row] - span_end) > GRID / 2:
                raise RunError(f"{name} holds no state at {span_end:.6e} s")
            tries = 0
        else:
            stops += 1
            row = restart_row(times, times[-1])
            if row is None or times[row] <= start + GRID / 2:
                row, tries = 0, tries + 1
            else:
                tries = 1
            if stops > MOST_STOPS or tries >= len(SETTINGS):
                raise RunError(f"stopped {stops} times, last at {times[-1]:.6e} s: {problems[0].strip()}")
            # ngspice's own words stay in the run's log, since signoff voids a run that prints them
            print(f"note: {name} ended at {times[-1]:.6e} s, short of its span; the run goes on "
                  f"from {times[row]:.6e} s with setting {tries}, see {name}.log")
        parts.append({key: values[:row] for key, values in vectors.items()})
        state = node_state(vectors, row)
        start = float(times[row])
    keys = set.intersection(*(set(part) for part in parts))
    joined = {key: np.concatenate([part[key] for part in parts]) for key in keys}
    return joined, seconds, stops


def environment(deck):
    """Run folder, supply, netlist and the cells it defines, from signoff's variables."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set")
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    known = known_cells(netlist.read_text(), Path(deck).resolve().parent.parent / "circuit")
    return folder, vdd, netlist, known


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.wholerun")
    parser.add_argument("deck")
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--density", action="append", default=[], metavar="NAME:EXPECT:SKIP:COUNT",
                        help="print |ones-density - EXPECT| in percent over COUNT cycles after SKIP")
    parser.add_argument("--supply", default="", metavar="NODE:FARAD:NAME:SKIP:COUNT",
                        help="print the mean current in uA from the charge probe NODE over COUNT cycles after SKIP")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="replace the value of one of the deck's own .param lines")
    parser.add_argument("--waveform", default="", help="write cycle, bit and x1 to this file in the run folder")
    parser.add_argument("--reuse", default="", metavar="BENCH",
                        help="judge the run of BENCH at this corner when this sign-off run holds one")
    args = parser.parse_args(argv)
    folder = None
    try:
        folder, vdd, netlist, known = environment(args.deck)
        body = override(join_continuations(strip_analysis(expand(args.deck, known))), args.param)
        scope = {"vdd": vdd} | parameters(body)
        scope["vdd"] = vdd
        other = sibling(folder, args.reuse) if args.reuse else None
        if other:
            record = await_result(other)
            matching(record, args.deck, scope, args.cycles)
            bits = np.array(record["bits"], dtype=bool)[:args.cycles]
            charges = {key: np.array(values[:args.cycles + 1]) for key, values in record["charges"].items()}
            seconds, stops = record["seconds"] * args.cycles / record["cycles"], record["stops"]
            print(f"note: bits and charge from the {record['deck']} run of this corner, {record['cycles']} cycles "
                  f"in {other}")
        else:
            vectors, seconds, stops = simulate(body, args.cycles, folder, os.environ["SIGNOFF_HEADER"], netlist, scope)
            times = vectors["time"]
            instants = (np.arange(args.cycles) + SAMPLE_PHASE) * PERIOD
            for node in ("v(d)", "v(xdut.x1p)", "v(xdut.x1n)"):
                if node not in vectors:
                    raise RunError(f"no vector {node}")
            bits = bits_from(sample(times, vectors["v(d)"], instants), vdd)
            charges = {key: np.array(values) for key, values in boundary_charges(times, vectors, args.cycles).items()}
            write_result(folder, {"deck": Path(args.deck).name, "vdd": vdd, "parameters": scope,
                                  "cycles": args.cycles, "bits": [int(bit) for bit in bits],
                                  "charges": {key: values.tolist() for key, values in charges.items()},
                                  "seconds": seconds, "stops": stops})
            if args.waveform:
                x1 = sample(times, vectors["v(xdut.x1p)"] - vectors["v(xdut.x1n)"], instants)
                np.savetxt(folder / args.waveform, np.column_stack([np.arange(args.cycles), bits, x1]),
                           header="cycle d x1_v", fmt=["%d", "%d", "%.6e"])
        print(f"cpu_s_per_cycle = {seconds / args.cycles:.4f}")
        print(f"stops = {stops}")
        for spec in args.density:
            name, expect, skip, count = spec.split(":")
            density, error = density_error(bits, float(expect), int(skip), int(count))
            print(f"{name.replace('_err_pct', '')} = {density:.6f}")
            print(f"{name} = {error:.6f}")
        if args.supply:
            node, farad, name, skip, count = args.supply.split(":")
            if f"v({node})" not in charges:
                raise RunError(f"no charge probe v({node})")
            edges = np.arange(len(charges[f"v({node})"])) * PERIOD
            current = mean_current(edges, charges[f"v({node})"], float(farad), int(skip), int(count))
            print(f"{name} = {current * 1e6:.4f}")
    except (RunError, OSError, ValueError) as error:
        print(f"wholerun: {error}", file=sys.stderr)
        if folder is not None and not args.reuse:
            try:
                write_result(folder, {"error": str(error)})
            except OSError:
                pass
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
