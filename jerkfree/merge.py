# ------------------------------------------------------------------------------
# merge.py    parallel MOS fingers of an extracted netlist
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(Exception):
    """A netlist that cannot be merged."""


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", word.lower())
    if not match:
        raise MergeError(f"{word!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def parse_mos(line):
    words = line.split()
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise MergeError(f"unreadable MOS line {line!r}")
    name, drain, gate, source, bulk, model = positional
    values = OrderedDict(word.split("=", 1) for word in words if "=" in word)
    for key in ("w", "l"):
        if key not in values:
            raise MergeError(f"{name}: no {key}")
    return name, drain, gate, source, bulk, model, values


def merge_body(lines):
    """Lines of one subcircuit body, with fingers that share every net and L joined.

    A finger drawn with drain and source swapped is turned round, so its drain
    area and perimeter count on the source side of the first finger.
    """
    groups = OrderedDict()
    order = []
    for line in lines:
        words = line.split()
        if words and words[0][:1].lower() == "x" and any(word.lower() in MOS for word in words):
            name, drain, gate, source, bulk, model, values = parse_mos(line)
            fixed = tuple(sorted((key, value) for key, value in values.items() if key not in SUMMED and key != "ng"))
            key = (model.lower(), gate, bulk, frozenset((drain, source)), fixed)
            if key not in groups:
                groups[key] = {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                               "model": model, "values": values, "sums": dict.fromkeys(SUMMED, 0.0), "ng": 0}
                order.append(("mos", key))
            group = groups[key]
            turned = drain != group["drain"]
            for item in SUMMED:
                source_item = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if turned else item
                group["sums"][item] += number(values.get(source_item, "0"))
            group["ng"] += int(number(values.get("ng", "1")))
        else:
            order.append(("line", line))
    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        group = groups[item]
        values = OrderedDict(group["values"])
        for name in SUMMED:
            values[name] = f"{group['sums'][name]:.6g}"
        values["ng"] = str(group["ng"])
        words = [group["name"], group["drain"], group["gate"], group["source"], group["bulk"], group["model"]]
        merged.append(" ".join(words + [f"{key}={value}" for key, value in values.items()]))
    return merged


def merge_netlist(text):
    text = re.sub(r"\n\+", " ", text)
    lines = text.split("\n")
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("the netlist has no subcircuit")
    out, body, inside = [], [], False
    for line in lines:
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            if inside:
                raise MergeError("nested .subckt")
            inside, body = True, []
            out.append(line)
        elif lower.startswith(".ends"):
            if not inside:
                raise MergeError(".ends without .subckt")
            out.extend(merge_body(body))
            out.append(line)
            inside = False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise MergeError("a subcircuit has no .ends")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.merge")
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        merged = merge_netlist(text)
        before = sum(1 for line in text.split("\n") if any(word.lower() in MOS for word in line.split()))
        after = sum(1 for line in merged.split("\n") if any(word.lower() in MOS for word in line.split()))
        Path(args.output).write_text(f"* {Path(args.netlist).name} with parallel MOS fingers merged by jerkfree.merge\n" + merged)
        print(f"{args.output}: {before} MOS fingers as {after} devices")
    except (MergeError, OSError, ValueError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
