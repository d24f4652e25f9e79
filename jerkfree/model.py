# ------------------------------------------------------------------------------
# model.py    behavioural model of the CIFF modulator loop
# ------------------------------------------------------------------------------

import bisect
import math

import numpy as np
from scipy.signal import windows

from jerkfree import calibration

SAMPLE_RATE = 512e3
OSR         = 128
BAND_HZ     = SAMPLE_RATE / (2 * OSR)
FLICKER_HZ  = 1.0
# one noise block covers a whole spectrum run, lead included
NOISE_BLOCK = 1 << 17
SEED        = 1

# Blackman-Harris main lobe, in bins either side of a tone
LOBE = 4


class ModelError(Exception):
    """A parameter or an input that the model cannot use."""


# ------------------------------------------------------------------------------
# parameters
# ------------------------------------------------------------------------------

# name: (unit, meaning)
PARAMETERS = {
    "a1":                       ("",     "first integrator coefficient, charge over Ci1 per volt at the input"),
    "cs1_pf":                   ("pF",   "Cs1, one side"),
    "ci1_pf":                   ("pF",   "Ci1, one side"),
    "cp1_pf":                   ("pF",   "other capacitance on the first summing node, one side"),
    "trim_units_pf":            ("pF",   "trim capacitor of each TMAG bit, one side"),
    "cs2_pf":                   ("pF",   "Cs2, one side"),
    "ci2_pf":                   ("pF",   "Ci2, one side"),
    "cp2_pf":                   ("pF",   "other capacitance on the second summing node, one side"),
    "summer_u_pf":              ("pF",   "summer capacitor of u"),
    "summer_x1_pf":             ("pF",   "summer capacitor of x1"),
    "summer_x2_pf":             ("pF",   "summer capacitor of x2"),
    "summer_total_pf":          ("pF",   "every capacitance on the summer top plate"),
    "ota1_gain_db":             ("dB",   "first OTA DC gain"),
    "ota1_crossover_mhz":       ("MHz",  "first loop crossover in phase 2 at code 32"),
    "ota1_slew_v_per_us":       ("V/us", "first integrator output slew rate, differential"),
    "ota2_gain_db":             ("dB",   "second OTA DC gain"),
    "ota2_crossover_mhz":       ("MHz",  "second loop crossover in phase 2"),
    "integrate_ns":             ("ns",   "integrating window of phase 2"),
    "reference_v":              ("V",    "DAC level, VREFP - VREFN"),
    "comparator_offset_mv":     ("mV",   "comparator threshold at its own input"),
    "comparator_hysteresis_mv": ("mV",   "comparator threshold rising minus falling"),
    "offset_mv":                ("mV",   "input that cancels the front-end offset"),
    "trim_weights_mv":          ("mV",   "trim of each TMAG bit at the input, p and n signs"),
    "noise_white_uvrms":        ("uV",   "white input noise in band"),
    "noise_flicker_uvrms":      ("uV",   "flicker input noise from 1 Hz to the band edge"),
}

# Conditions of use, each optional. Without them the loop runs as above, with
# no compression, no limit and a perfect input sample.
OPTIONAL = {
    "ota1_swing_gain":  ("mV, dB", "first OTA incremental DC gain against output swing a side"),
    "ota2_swing_gain":  ("mV, dB", "second OTA incremental DC gain against output swing a side"),
    "x1_limits_mv":     ("mV",     "lowest and highest x1 a side"),
    "x2_limits_mv":     ("mV",     "lowest and highest x2 a side"),
    "input_gain_error": ("V, 1",   "shortfall of the sampled input, against the differential input"),
}
TABLE_KEYS = {"ota1_swing_gain": ("swing_mv", "gain_db"), "ota2_swing_gain": ("swing_mv", "gain_db"),
              "input_gain_error": ("input_v", "error")}

POSITIVE = {"cs1_pf", "ci1_pf", "cs2_pf", "ci2_pf", "summer_u_pf", "summer_x1_pf", "summer_x2_pf",
            "summer_total_pf", "ota1_gain_db", "ota1_crossover_mhz", "ota1_slew_v_per_us",
            "ota2_gain_db", "ota2_crossover_mhz", "integrate_ns", "reference_v", "a1"}
NOT_NEGATIVE = {"cp1_pf", "cp2_pf", "noise_white_uvrms", "noise_flicker_uvrms"}


def ideal_parameters():
    """Every parameter of the loop of the plan, with no error."""
    binary = [0.5 * 2 ** bit for bit in range(calibration.BITS)]
    return {
        "a1": 0.25,
        "cs1_pf": 2.5,
        "ci1_pf": 10.0,
        "cp1_pf": 0.0,
        "trim_units_pf": [0.0278 * 2 ** bit for bit in range(calibration.BITS)],
        "cs2_pf": 0.25,
        "ci2_pf": 1.0,
        "cp2_pf": 0.0,
        "summer_u_pf": 0.06,
        "summer_x1_pf": 0.48,
        "summer_x2_pf": 0.96,
        "summer_total_pf": 1.5,
        "ota1_gain_db": math.inf,
        "ota1_crossover_mhz": math.inf,
        "ota1_slew_v_per_us": math.inf,
        "ota2_gain_db": math.inf,
        "ota2_crossover_mhz": math.inf,
        "integrate_ns": 949.5,
        "reference_v": 0.5,
        "comparator_offset_mv": 0.0,
        "comparator_hysteresis_mv": 0.0,
        "offset_mv": 0.0,
        "trim_weights_mv": {"p": binary, "n": [-weight for weight in binary]},
        "noise_white_uvrms": 0.0,
        "noise_flicker_uvrms": 0.0,
    }


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ModelError(f"parameter {name} is {value!r}, not a number")
    return float(value)


def _table(name, value):
    """Two equal lists, the first rising strictly, as a dict of float lists."""
    keys = TABLE_KEYS[name]
    if not isinstance(value, dict) or set(value) != set(keys):
        raise ModelError(f"{name} needs exactly {keys[0]!r} and {keys[1]!r} lists")
    columns = []
    for key in keys:
        if not isinstance(value[key], (list, tuple)):
            raise ModelError(f"{name}.{key} is not a list")
        columns.append([_number(f"{name}.{key}", item) for item in value[key]])
    if len(columns[0]) != len(columns[1]) or len(columns[0]) < 2:
        raise ModelError(f"{name} needs two lists of the same length, at least 2")
    if any(not math.isfinite(item) for column in columns for item in column):
        raise ModelError(f"{name} holds an infinite value")
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise ModelError(f"{name}.{keys[0]} must rise strictly")
    return dict(zip(keys, columns))


def _optional(name, value):
    if name in TABLE_KEYS:
        table = _table(name, value)
        if name.endswith("swing_gain") and not table["swing_mv"][0] <= 0 <= table["swing_mv"][-1]:
            raise ModelError(f"{name} must reach both sides of zero swing")
        if name == "input_gain_error" and any(abs(error) >= 1 for error in table["error"]):
            raise ModelError("input_gain_error holds an error of 100 % or more")
        return table
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise ModelError(f"{name} needs the lowest and the highest value")
    low, high = (_number(name, item) for item in value)
    if not (math.isfinite(low) and math.isfinite(high) and low < 0 < high):
        raise ModelError(f"{name} must hold a finite negative and a finite positive limit")
    return [low, high]


def checked(parameters):
    """A copy of parameters with every value tested; anything missing, extra or garbled raises."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a dict")
    missing = sorted(set(PARAMETERS) - set(parameters))
    extra = sorted(set(parameters) - set(PARAMETERS) - set(OPTIONAL))
    if missing or extra:
        raise ModelError(f"parameters missing {missing}, unknown {extra}")
    result = {}
    for name, value in parameters.items():
        if name in OPTIONAL:
            result[name] = _optional(name, value)
            continue
        if name == "trim_weights_mv":
            if not isinstance(value, dict) or set(value) != {"p", "n"}:
                raise ModelError("trim_weights_mv needs exactly 'p' and 'n' lists")
            result[name] = {sign: [_number(f"{name}.{sign}", weight) for weight in value[sign]] for sign in "pn"}
            if any(len(result[name][sign]) != calibration.BITS for sign in "pn"):
                raise ModelError(f"trim_weights_mv needs {calibration.BITS} weights a sign")
            continue
        if name == "trim_units_pf":
            if not isinstance(value, (list, tuple)) or len(value) != calibration.BITS:
                raise ModelError(f"trim_units_pf needs {calibration.BITS} values")
            result[name] = [_number(name, unit) for unit in value]
            if any(unit < 0 for unit in result[name]):
                raise ModelError("trim_units_pf holds a negative capacitance")
            continue
        number = _number(name, value)
        if name in POSITIVE and not number > 0:
            raise ModelError(f"parameter {name} = {number} must be positive")
        if name in NOT_NEGATIVE and number < 0:
            raise ModelError(f"parameter {name} = {number} must not be negative")
        if math.isinf(number) and name not in {"ota1_gain_db", "ota1_crossover_mhz", "ota1_slew_v_per_us",
                                               "ota2_gain_db", "ota2_crossover_mhz"}:
            raise ModelError(f"parameter {name} is infinite")
        result[name] = number
    if result["summer_total_pf"] < result["summer_u_pf"] + result["summer_x1_pf"] + result["summer_x2_pf"]:
        raise ModelError("summer_total_pf is less than its three capacitors")
    return result


# ------------------------------------------------------------------------------
# error mechanisms
# ------------------------------------------------------------------------------

def leaky_integrator(gain_db, sampling, integrating, parasitic):
    """Pole p and gain g of an SC integrator whose OTA has finite DC gain.

    Charge conservation at the summing node with the OTA input at -vo/A
    (SIMSIDES User Guide, section 2.3.1, finite OTA DC gain with parasitic
    input capacitance). Returns (p, g) of x[n+1] = p x[n] + g u[n].
    """
    ratio = sampling / integrating
    if math.isinf(gain_db):
        return 1.0, ratio
    gain = 10 ** (gain_db / 20)
    load = 1 + (1 + parasitic / integrating) / gain
    total = 1 + (1 + (sampling + parasitic) / integrating) / gain
    return load / total, ratio / total


def interpolated(points, values, position):
    """Linear interpolation in a table, held at its ends."""
    index = bisect.bisect_right(points, position)
    if index == 0:
        return values[0]
    if index == len(points):
        return values[-1]
    start, end = points[index - 1], points[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (position - start) / (end - start)


def swing_gain_db(table, swing_mv):
    """Incremental gain at a swing a side, the lower of the two output polarities.

    The OTA DC gain falls as the output leaves its centre (SIMSIDES User
    Guide, section 2.3.1, Table 2.2, finite and nonlinear OTA DC gain).
    """
    size = abs(swing_mv)
    return min(interpolated(table["swing_mv"], table["gain_db"], size),
               interpolated(table["swing_mv"], table["gain_db"], -size))


def settled(step, tau, slew, time):
    """Part of an output step reached after time, single pole with a slew limit.

    The output slews at its limit while the linear slope would exceed it,
    then settles exponentially (SIMSIDES User Guide, section 2.3.1,
    incomplete settling with slew rate).
    """
    if tau <= 0:
        return step
    size = abs(step)
    if size <= slew * tau:
        return step * (1 - math.exp(-time / tau))
    slewing = size / slew - tau
    if slewing >= time:
        return math.copysign(slew * time, step)
    return step - math.copysign(slew * tau * math.exp(-(time - slewing) / tau), step)


def flicker_noise(rng, length, inband_vrms):
    """1/f noise shaped from seeded white noise.

    Its density K/f integrates to inband_vrms squared from FLICKER_HZ to the
    band edge and holds on below FLICKER_HZ. Nothing is made below the first
    bin, 1/length (3.9 Hz for a block of NOISE_BLOCK samples), and the
    sequence repeats over length.
    """
    if inband_vrms == 0:
        return np.zeros(length)
    density = inband_vrms ** 2 / math.log(BAND_HZ / FLICKER_HZ)
    spectrum = np.fft.rfft(rng.standard_normal(length))
    frequency = np.fft.rfftfreq(length, 1 / SAMPLE_RATE)
    shape = np.zeros_like(frequency)
    shape[1:] = 1 / np.sqrt(frequency[1:])
    # unit white noise has a one-sided density of 2/fs
    return np.fft.irfft(spectrum * shape, length) * math.sqrt(density * SAMPLE_RATE / 2)


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

class Modulator:
    """The loop cycle by cycle. step(u) is one clock period and returns D.

    Controls: cal (1 shorts the first integrator input), rsti (1 holds both
    integrators at zero) and code (trim code 0 to 63), changed between steps
    as the logic changes them early in phase 1.
    """

    def __init__(self, parameters, seed=SEED, noise=True):
        self.parameters = checked(parameters)
        self.seed = seed
        self.noise = noise
        p = self.parameters

        # coefficients, capacitor ratios and finite gain
        self.p1, self.gain1 = leaky_integrator(p["ota1_gain_db"], p["cs1_pf"], p["ci1_pf"], p["cp1_pf"])
        # a1 is measured on the transistors and holds the gain error already
        self.g1 = p["a1"]
        self.p2, self.g2 = leaky_integrator(p["ota2_gain_db"], p["cs2_pf"], p["ci2_pf"], p["cp2_pf"])

        # conditions of use, x in differential volts
        self.swing1 = p.get("ota1_swing_gain")
        self.swing2 = p.get("ota2_swing_gain")
        self.limits1 = [limit / 500 for limit in p.get("x1_limits_mv", [-math.inf, math.inf])]
        self.limits2 = [limit / 500 for limit in p.get("x2_limits_mv", [-math.inf, math.inf])]
        self.input_error = p.get("input_gain_error")

        # summer weights
        self.ku = p["summer_u_pf"] / p["summer_total_pf"]
        self.k1 = p["summer_x1_pf"] / p["summer_total_pf"]
        self.k2 = p["summer_x2_pf"] / p["summer_total_pf"]

        # settling, the feedback factor following the active trim capacitance
        self.time = p["integrate_ns"] * 1e-9
        self.slew1 = p["ota1_slew_v_per_us"] * 1e6
        self.tau2 = 1 / (2 * math.pi * p["ota2_crossover_mhz"] * 1e6)
        self.tau1_at = {}
        self.trim_at = {}
        base = self.feedback(0.0)
        for code in range(2 ** calibration.BITS):
            tsign, tmag = calibration.code_pins(code)
            active = sum(unit for bit, unit in enumerate(p["trim_units_pf"]) if tmag >> bit & 1)
            crossover = p["ota1_crossover_mhz"] * 1e6 * self.feedback(active) / base
            self.tau1_at[code] = 1 / (2 * math.pi * crossover)
            self.trim_at[code] = calibration.trim_mv(code, p["trim_weights_mv"]) * 1e-3

        # comparator, at its own input
        self.threshold = p["comparator_offset_mv"] * 1e-3
        self.hysteresis = p["comparator_hysteresis_mv"] * 1e-3
        self.frontend = -p["offset_mv"] * 1e-3
        self.reference = p["reference_v"]
        self.reset()

    def first_coefficients(self):
        """Pole and gain of int1 at the present x1."""
        if self.swing1 is None:
            return self.p1, self.g1
        p = self.parameters
        gain_db = swing_gain_db(self.swing1, 500 * self.x1)
        pole, gain = leaky_integrator(gain_db, p["cs1_pf"], p["ci1_pf"], p["cp1_pf"])
        # a1 was measured near zero swing, so only the change of gain error is applied
        return pole, self.g1 * gain / self.gain1

    def second_coefficients(self):
        """Pole and gain of int2 at the present x2."""
        if self.swing2 is None:
            return self.p2, self.g2
        p = self.parameters
        gain_db = swing_gain_db(self.swing2, 500 * self.x2)
        return leaky_integrator(gain_db, p["cs2_pf"], p["ci2_pf"], p["cp2_pf"])

    def sample(self, u_volts):
        """The input as Cs1 holds it at the end of phase 1.

        The input gate's resistance follows the input level, so the sample
        falls short by a level-dependent part (SIMSIDES User Guide, section
        2.3.1, Table 2.2, nonlinear switch on-resistance).
        """
        if self.input_error is None:
            return u_volts
        table = self.input_error
        return u_volts * (1 - interpolated(table["input_v"], table["error"], u_volts))

    def feedback(self, trim_pf):
        p = self.parameters
        return p["ci1_pf"] / (p["ci1_pf"] + p["cs1_pf"] + p["cp1_pf"] + trim_pf)

    def reset(self):
        """State after power-up: integrators empty, noise restarted from its seed."""
        self.x1 = 0.0
        self.x2 = 0.0
        self.bit = 0
        self.cal = 0
        self.rsti = 0
        self.code = calibration.MID_CODE
        self.rng = np.random.default_rng(self.seed)
        self.noise_left = np.zeros(0)
        self.position = 0
        self.block = NOISE_BLOCK

    def fit_noise(self, length):
        """Size the next noise block for a run of length steps.

        What is left of the present block is used first. Where the rest needs
        more than NOISE_BLOCK samples it becomes one block, so its flicker
        reaches down to 1/(its length) instead of stopping at 3.9 Hz in
        independent blocks. Shorter runs draw the same blocks as before.
        """
        self.block = max(NOISE_BLOCK, length - (self.noise_left.size - self.position))

    def next_noise(self):
        if self.position >= self.noise_left.size:
            p = self.parameters
            length, self.block = self.block, NOISE_BLOCK
            white = self.rng.standard_normal(length) * p["noise_white_uvrms"] * 1e-6 * math.sqrt(OSR)
            self.noise_left = white + flicker_noise(self.rng, length, p["noise_flicker_uvrms"] * 1e-6)
            self.position = 0
        value = self.noise_left[self.position]
        self.position += 1
        return float(value)

    def step(self, u_volts):
        if not isinstance(u_volts, (int, float)) or not math.isfinite(u_volts):
            raise ModelError(f"input {u_volts!r} is not a finite number of volts")
        if self.code not in self.trim_at:
            raise ModelError(f"trim code {self.code!r} outside 0 to 63")

        # phase 1: summer and comparator
        y = self.ku * u_volts + self.k1 * self.x1 + self.k2 * self.x2
        threshold = self.threshold + (self.hysteresis if self.bit == 0 else -self.hysteresis) / 2
        self.bit = 1 if y > threshold else 0
        if self.rsti:
            self.x1 = self.x2 = 0.0
            return self.bit

        # phase 2: both integrators
        dac = self.reference if self.bit else -self.reference
        sampled = (0.0 if self.cal else self.sample(u_volts)) + self.frontend + self.trim_at[self.code]
        if self.noise:
            sampled += self.next_noise()
        p1, g1 = self.first_coefficients()
        p2, g2 = self.second_coefficients()
        step1 = (p1 - 1) * self.x1 + g1 * (sampled - dac)
        step2 = (p2 - 1) * self.x2 + g2 * self.x1
        self.x1 += settled(step1, self.tau1_at[self.code], self.slew1, self.time)
        self.x2 += settled(step2, self.tau2, math.inf, self.time)

        # output swing limits (SIMSIDES User Guide, section 2.3.1, Table 2.3, output swing)
        self.x1 = min(max(self.x1, self.limits1[0]), self.limits1[1])
        self.x2 = min(max(self.x2, self.limits2[0]), self.limits2[1])
        return self.bit

    def run(self, inputs):
        """Bits, x1 and x2 (after each cycle) for a sequence of inputs in volts.

        A run longer than NOISE_BLOCK gets its flicker over the whole run
        (see fit_noise).
        """
        inputs = np.asarray(inputs, dtype=float)
        if inputs.ndim != 1 or not np.all(np.isfinite(inputs)):
            raise ModelError("inputs must be a finite sequence of volts")
        self.fit_noise(inputs.size)
        bits = np.zeros(inputs.size, dtype=np.int8)
        x1 = np.zeros(inputs.size)
        x2 = np.zeros(inputs.size)
        for index, value in enumerate(inputs.tolist()):
            bits[index] = self.step(value)
            x1[index], x2[index] = self.x1, self.x2
        self.block = NOISE_BLOCK
        return bits, x1, x2


# ------------------------------------------------------------------------------
# spectrum
# ------------------------------------------------------------------------------

def coherent_bin(frequency_hz, length):
    """Odd bin nearest the frequency, so the tone repeats exactly over the record."""
    index = int(round(frequency_hz * length / SAMPLE_RATE))
    return index if index % 2 else index + 1


def sine(amplitude, signal_bin, length, lead=0):
    """lead + length samples of a tone that repeats exactly over the last length."""
    return amplitude * np.sin(2 * math.pi * signal_bin * np.arange(-lead, length) / length)


def power_spectrum(samples):
    """One-sided power a bin with a Blackman-Harris window, in V² (white noise sums to its variance)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 1024 or not np.all(np.isfinite(samples)):
        raise ModelError("the spectrum needs a finite record of at least 1024 samples")
    window = windows.blackmanharris(samples.size, sym=False)
    transform = np.fft.rfft((samples - samples.mean()) * window)
    power = np.abs(transform) ** 2 / (samples.size * np.sum(window ** 2))
    power[1:] *= 2
    return power


def sndr_db(samples, signal_bin, band_hz=BAND_HZ):
    """SNDR in the band, the tone's main lobe against every other bin above DC.

    Bins near DC and under the tone are left out, and the noise of the bins
    counted is spread over the whole band by its mean.
    """
    power = power_spectrum(samples)
    band = int(math.floor(band_hz * (2 * (power.size - 1)) / SAMPLE_RATE))
    if not (LOBE < signal_bin - LOBE and signal_bin + LOBE <= band):
        raise ModelError(f"signal bin {signal_bin} is not clear inside the band of {band} bins")
    tone = power[signal_bin - LOBE:signal_bin + LOBE + 1].sum()
    counted = np.ones(band + 1, dtype=bool)
    counted[:LOBE + 1] = False
    counted[signal_bin - LOBE:signal_bin + LOBE + 1] = False
    noise = power[:band + 1][counted].mean() * band
    if noise <= 0 or tone <= 0:
        raise ModelError("the record holds no tone or no noise")
    return 10 * math.log10(tone / noise)


def bits_to_volts(bits, reference):
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("a bitstream holds only 0 and 1")
    return (2.0 * bits - 1) * reference
