# ------------------------------------------------------------------------------
# noise.py    in-band input noise estimate of the first integrator
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 512e3
OSR = 128
BAND = (1.0, SAMPLE_RATE / (2 * OSR))
# White noise of the OTA and switches is sampled at the end of phase 2; below
# this frequency the spectrum belongs to the in-band flicker term instead.
SAMPLED_FROM = 10e3
PLATEAU = (10e3, 10e6)
SWEEP_TO = 10e9
# int2, summer and comparator enter as an allowance. kT/C of Cs2 in both
# phases reaches the input first-order shaped and divided by a1, 1.41 uV at
# 85 C with a1 = 1/4, and the summer and comparator add little to that.
LATER_STAGES = 1.5e-6
TRIM_BITS = 6

# "bits" are the trim bits whose units join the summing node in phase 2. At
# code 32 no unit steps, but the units of bit 4 still join with their bottom
# plates at VCM (trim block), so they carry charge and add kT/C.
CASES = {
    "code32": {"tsign": 0, "tmag5": 0, "bits": (4,)},
    "fulltrim": {"tsign": 1, "tmag5": 1, "bits": (5,)},
}
SAMPLING_CELL = "int1_sc"
TRIM_CELL = "trim"
SIDES = ("p", "n")


class NoiseError(Exception):
    """An input or a run that gives no noise figure."""


# ------------------------------------------------------------------------------
# kit
# ------------------------------------------------------------------------------

def _number(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
    text = word.lower().strip("'\"")
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)[a-z]*", text)
    if not match:
        raise NoiseError(f"{word!r} is not a number")
    return float(match[1]) * scale[match[2]]


def _product(text):
    return math.prod(_number(part) for part in text.split("*"))


def kit_capacitors(header, kit_root):
    """Area, perimeter and temperature terms of cap_cmim and the cparasitic factor at the header's corner."""
    match = re.search(r"(?im)^\.lib\s+(\S*cornerCAP\.lib)\s+(cap_\w+)", header)
    if not match:
        raise NoiseError("the header loads no cap section of cornerCAP.lib")
    path = Path(match[1].replace("$PDK_ROOT", kit_root))
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    section = re.search(rf"(?ims)^\.lib\s+{match[2]}\s*$(.*?)^\.endl", path.read_text())
    if not section:
        raise NoiseError(f"{path}: no section {match[2]}")
    values = {}
    for name in ("cap_carea", "cap_cpara"):
        value = re.search(rf"(?im)^\s*\.param\s+{name}\s*=\s*([0-9.eE*+-]+)\s*$", section[1])
        if not value:
            raise NoiseError(f"{path}: no {name} in section {match[2]}")
        values[name] = _product(value[1])
    included = re.search(r"(?im)^\s*\.include\s+(\S+)", section[1])
    model_path = included and path.parent / included[1].strip("'\"")
    if not model_path or not model_path.is_file():
        raise NoiseError(f"{path}: section {match[2]} includes no model file")
    model = re.search(r"(?im)^\.model\s+cmim_core\s+c\s*\((.*?)\)", model_path.read_text())
    if not model:
        raise NoiseError(f"{model_path}: no cmim_core model")
    terms = dict((key.lower(), word) for key, word in re.findall(r"(\w+)\s*=\s*(\S+)", model[1]))
    if terms.get("cj", "").lower() != "cap_carea" or "cjsw" not in terms:
        raise NoiseError(f"{model_path}: cmim_core is not CJ=cap_carea with CJSW")
    return {
        "area": values["cap_carea"],
        "perimeter": _number(terms["cjsw"]),
        "tc1": _number(terms.get("tc1", "0")),
        "tc2": _number(terms.get("tc2", "0")),
        "tnom": _number(terms.get("tnom", "27")),
        "cpara": values["cap_cpara"],
    }


def mim_capacitance(width_um, length_um, kit, temperature):
    """cap_cmim as the kit's model computes it, with w and l in µm."""
    delta = temperature - kit["tnom"]
    drift = 1 + kit["tc1"] * delta + kit["tc2"] * delta ** 2
    return (kit["area"] * width_um * length_um + 2 * kit["perimeter"] * (width_um + length_um)) * drift


# ------------------------------------------------------------------------------
# capacitors of a subcircuit, by the nets they join
# ------------------------------------------------------------------------------

def subcircuits(netlist):
    """Ports and element lines of every subcircuit, with comments and continuations resolved."""
    lines = []
    for line in netlist.splitlines():
        line = re.sub(r"\s\$.*$|;.*$", "", line).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word.lower() for word in words[2:] if "=" not in word]
            current = cells[words[1].lower()] = (ports, [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current[1].append(line)
    return cells


def _split(line):
    text = re.sub(r"\s*=\s*", "=", line)
    words = text.split()
    plain = [word.lower() for word in words if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words if "=" in word)
    return plain, values


def _mim(values, kit, temperature, where):
    if "w" not in values or "l" not in values:
        raise NoiseError(f"{where}: cap_cmim without w and l")
    return mim_capacitance(_number(values["w"]) * 1e6, _number(values["l"]) * 1e6, kit, temperature)


def capacitors(netlist, cell, kit, temperature):
    """(net, net, farads) of every capacitor inside cell, own subcircuits flattened.

    Schematic cells carry cap_cmim and cparasitic instances, extracted ones plain
    C elements too. Nets inside a nested instance get its path as prefix.
    """
    cells = subcircuits(netlist) if isinstance(netlist, str) else netlist
    if cell not in cells:
        raise NoiseError(f"the netlist has no subcircuit {cell}")
    found = []
    for line in cells[cell][1]:
        plain, values = _split(line)
        name = plain[0]
        if name.startswith("c"):
            if len(plain) < 3:
                raise NoiseError(f"{cell}: unreadable capacitor {line!r}")
            if len(plain) >= 4 and plain[3] == "cap_cmim":
                farads = _mim(values, kit, temperature, f"{cell}.{name}")
            elif len(plain) >= 4:
                farads = _number(plain[3])
            elif "c" in values:
                farads = _number(values["c"])
            else:
                raise NoiseError(f"{cell}: capacitor without a value {line!r}")
            found.append((plain[1], plain[2], farads))
        elif name.startswith("x"):
            model = plain[-1]
            nets = plain[1:-1]
            if model == "cap_cmim":
                found.append((nets[0], nets[1], _mim(values, kit, temperature, f"{cell}.{name}")))
            elif model == "cparasitic":
                if "c" not in values:
                    raise NoiseError(f"{cell}.{name}: cparasitic without c")
                found.append((nets[0], nets[1], _number(values["c"]) * kit["cpara"]))
            elif model in cells:
                ports = cells[model][0]
                if len(ports) != len(nets):
                    raise NoiseError(f"{cell}.{name}: {len(nets)} nets for the {len(ports)} ports of {model}")
                mapping = dict(zip(ports, nets))
                for first, second, farads in capacitors(cells, model, kit, temperature):
                    found.append((mapping.get(first, f"{name}.{first}"), mapping.get(second, f"{name}.{second}"), farads))
    return found


def capacitance_between(found, first, second):
    pair = {first.lower(), second.lower()}
    return sum(farads for a, b, farads in found if {a, b} == pair)


def capacitance_on(found, net, besides=()):
    """Every capacitance on net except that to the nets in besides."""
    net, besides = net.lower(), {other.lower() for other in besides}
    return sum(farads for a, b, farads in found if (a == net) != (b == net) and ({a, b} - {net}).isdisjoint(besides))


def probe_weights(int1_caps, trim_caps, bits):
    """Cs1 of each side and the weights of the charge probe, each capacitance over Cs1."""
    sampling, weights, carried = {}, {}, {}
    for side in SIDES:
        top, bottom = f"top{side}", f"bot{side}"
        sampling[side] = capacitance_between(int1_caps, top, bottom)
        if sampling[side] <= 0:
            raise NoiseError(f"no capacitor joins {top.upper()} and {bottom.upper()} in {SAMPLING_CELL}")
        wire = capacitance_on(int1_caps, top, besides=[bottom])
        trim_wire = capacitance_on(trim_caps, top)
        weights[f"kw{side}"] = wire / sampling[side]
        weights[f"kwt{side}"] = trim_wire / sampling[side]
        carried[side] = wire + trim_wire
        for bit in range(TRIM_BITS):
            unit_top, unit_bottom = f"ut{side}{bit}", f"ub{side}{bit}"
            trim = capacitance_between(trim_caps, unit_top, unit_bottom)
            if trim <= 0:
                raise NoiseError(f"no capacitor joins {unit_top.upper()} and {unit_bottom.upper()} in {TRIM_CELL}")
            active = trim if bit in bits else 0.0
            weights[f"kt{side}{bit}"] = active / sampling[side]
            carried[side] += active
    return sampling, weights, carried


# ------------------------------------------------------------------------------
# noise terms (variances in V², differential, referred to the modulator input)
# ------------------------------------------------------------------------------

def sampling_variance(temperature, sampling, others=0.0):
    """Phase-1 kT/C of the charge on Cs1 and on the other capacitors it carries, both sides, in band.

    Every top-plate net is reset to VCMI in phase 1, so its charge holds
    kT times its own capacitance, and over Cs1 that is kT(Cs1 + others)/Cs1².
    """
    thermal = BOLTZMANN * (temperature + 273.15)
    return 2 * thermal * (sampling + others) / sampling ** 2 / OSR


def sampled_white_variance(frequency, density):
    """Phase-2 charge noise held at the end of the phase, folded in band."""
    keep = frequency >= SAMPLED_FROM
    if keep.sum() < 2:
        raise NoiseError("the spectrum has no points above the flicker region")
    if frequency[-1] < 0.99 * SWEEP_TO:
        raise NoiseError(f"the spectrum ends at {frequency[-1]:.3g} Hz, short of {SWEEP_TO:.3g} Hz")
    return float(np.trapezoid(density[keep], frequency[keep])) / OSR


def tail_share(frequency, density):
    """Share of the sampled variance in the last decade of the sweep."""
    keep = frequency >= SAMPLED_FROM
    tail = frequency >= frequency[-1] / 10
    return float(np.trapezoid(density[tail], frequency[tail]) / np.trapezoid(density[keep], frequency[keep]))


def flicker_variance(frequency, density):
    """In-band excess of the charge noise over its white plateau.

    Slow OTA noise moves every capacitor that leaves the summing node, so the
    charge spectrum carries it as 1 + Ct/Cs1 and is taken in band as it is.
    """
    plateau = (frequency >= PLATEAU[0]) & (frequency <= PLATEAU[1])
    band = (frequency >= BAND[0]) & (frequency <= BAND[1])
    if plateau.sum() < 2 or band.sum() < 2:
        raise NoiseError("the spectrum does not cover the band and the white plateau")
    white = float(np.min(density[plateau]))
    excess = np.clip(density[band] - white, 0, None)
    return float(np.trapezoid(excess, frequency[band]))


def read_spectrum(path):
    """frequency and charge-probe noise density in V²/Hz from wrdata of onoise_spectrum."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no spectrum written")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        words = line.split()
        if len(words) != 2:
            raise NoiseError(f"{path}: unreadable line {line!r}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseError(f"{path}: unreadable line {line!r}") from None
    data = np.array(rows)
    if len(data) < 10 or not np.all(np.isfinite(data)) or np.any(data[:, 1] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: not a noise spectrum")
    return data[:, 0], data[:, 1] ** 2


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

def run_case(deck, case, weights, folder, header, netlist):
    # The cells come from the netlist, so the deck's own includes of them are dropped.
    body = Path(deck).read_text().split("\n", 1)[1]
    body = re.sub(r"(?im)^\.include\s+\S*circuit/\S+\s*$", "", body)
    settings = {name: value for name, value in CASES[case].items() if name != "bits"} | weights
    parameters = "\n".join(f".param {name}={value:.6g}" for name, value in settings.items())
    # The deck keeps its own defaults for a run of ngspice alone, and the last .param wins.
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    text = f"* noise {case}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}\n{parameters}\n.end\n"
    text = text.replace("noise_spectrum.txt", f"noise_{case}.txt")
    path = folder / f"noise_{case}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"noise_{case}.log").write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines() if re.search(r"(?i)^\s*error|fatal|no such vector|singular", line)]
    if done.returncode or failed:
        raise NoiseError(f"ngspice failed on {path}: {failed[:1] or done.returncode}")
    return read_spectrum(folder / f"noise_{case}.txt")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.noise")
    parser.add_argument("deck")
    args = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP") if not os.environ.get(name)]
        if missing:
            raise NoiseError(f"{', '.join(missing)} not set")
        folder, temperature = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        kit = kit_capacitors(header, os.environ.get("PDK_ROOT", "/opt/pdk"))
        int1_caps = capacitors(cells, SAMPLING_CELL, kit, temperature)
        trim_caps = capacitors(cells, TRIM_CELL, kit, temperature)
        print("note: estimate from .noise of int1 in phase 2 plus kT/C; ngspice has no periodic noise analysis")
        results = {}
        for case, setting in CASES.items():
            sampling, weights, carried = probe_weights(int1_caps, trim_caps, setting["bits"])
            mean = sum(sampling.values()) / 2
            others = sum(carried.values()) / 2
            if case == "code32":
                print(f"cs1_pf = {mean * 1e12:.4f}")
                print(f"cw_ff = {weights['kwp'] * sampling['p'] * 1e15:.2f}")
                print(f"cw_trim_ff = {weights['kwtp'] * sampling['p'] * 1e15:.2f}")
            print(f"{case}_ct_over_cs1 = {sum(weights[f'ktp{bit}'] for bit in range(TRIM_BITS)):.4f}")
            frequency, charge = run_case(args.deck, case, weights, folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
            terms = {
                "ktc": sampling_variance(temperature, mean, others),
                "sampled": sampled_white_variance(frequency, charge),
                "flicker": flicker_variance(frequency, charge),
                "later": LATER_STAGES ** 2,
            }
            for name, variance in terms.items():
                print(f"{case}_{name}_uvrms = {math.sqrt(variance) * 1e6:.4f}")
            print(f"{case}_tail_pct = {100 * tail_share(frequency, charge):.3f}")
            results[case] = math.sqrt(sum(terms.values())) * 1e6
            print(f"{case}_uvrms = {results[case]:.4f}")
        for case in CASES:
            print(f"inband_uvrms = {results[case]:.4f}")
    except (NoiseError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
