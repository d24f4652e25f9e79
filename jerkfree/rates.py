# ------------------------------------------------------------------------------
# rates.py    noise and response of the words at every rate
# ------------------------------------------------------------------------------

import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from jerkfree import calibration, model
from jerkfree.decimator import RATES, decimate, word
from jerkfree.modelrun import ones_counter

PARAMETER_FILE = "model_parameters_fulltrim.json"
FULL_SCALE_V   = 0.5
SPAN_V         = 1.0
WITHHELD       = 3

# -6 dBFS tone on an odd bin of the word record, with harmonics 2 and 3 in band
WORDS      = 128
LEAD       = 1024
AMPLITUDE  = 0.25
TONE_BIN   = 11
HARMONICS  = (2, 3)

# peak-to-peak over rms for noise-free resolution
NOISE_FREE = 6.6

COLUMNS = (
    ("R",                 "rate"),
    ("words/s",           "output_rate"),
    ("band (Hz)",         "band_hz"),
    ("words",             "words"),
    ("samples",           "samples"),
    ("flicker from (Hz)", "flicker_hz"),
    ("tone (Hz)",         "tone_hz"),
    ("SNR (dB)",          "snr_db"),
    ("noise (uV)",        "noise_uv"),
    ("noise (LSB)",       "noise_lsb"),
    ("effective (bit)",   "effective_bits"),
    ("noise-free (bit)",  "noise_free_bits"),
    ("mean (LSB)",        "mean_lsb"),
    ("offset (uV)",       "offset_uv"),
    ("droop (dB)",        "droop_db"),
    ("-3 dB (Hz)",        "corner_hz"),
    ("CPU (s)",           "cpu_s"),
)
FORMATS = {
    "rate": "{:d}", "output_rate": "{:g}", "band_hz": "{:g}", "words": "{:d}", "samples": "{:d}",
    "flicker_hz": "{:.3g}", "tone_hz": "{:.4g}", "snr_db": "{:.1f}", "noise_uv": "{:.3f}",
    "noise_lsb": "{:.1f}", "effective_bits": "{:.2f}", "noise_free_bits": "{:.2f}", "mean_lsb": "{:.1f}",
    "offset_uv": "{:.3f}", "droop_db": "{:.2f}", "corner_hz": "{:.4g}", "cpu_s": "{:.1f}",
}


class RatesError(Exception):
    """A parameter file, a record or a figure that the table cannot use."""


# ------------------------------------------------------------------------------
# parameters of a model bench run folder
# ------------------------------------------------------------------------------

def load_parameters(folder, name=PARAMETER_FILE):
    path = Path(folder) / name
    if not path.is_file():
        raise RatesError(f"{path}: no such parameter file")
    try:
        parameters = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RatesError(f"{path}: unreadable ({error})") from None
    try:
        return model.checked(parameters)
    except model.ModelError as error:
        raise RatesError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# word scale and filter response
# ------------------------------------------------------------------------------

def word_gain(rate):
    """Word steps per unit of the CIC sum, read from word() at a sum it maps exactly."""
    exact = 1 << ((rate ** 3 - 1).bit_length() - 1)
    return word(exact, rate) / exact


def volts_per_word(rate):
    """Input in volts for one step of the word, full scale mapping to R^3 in the sum."""
    return FULL_SCALE_V / (rate ** 3 * word_gain(rate))


def impulse_response(rate):
    """Taps of the sinc3 at the modulator rate, three boxcars of R in cascade.

    Each boxcar is a running sum in integers, exact and in linear time
    (np.convolve takes minutes at R = 51,200).
    """
    taps = np.ones(1, dtype=np.int64)
    for _ in range(3):
        total = np.cumsum(np.concatenate([taps, np.zeros(rate, dtype=np.int64)]))
        total[rate:] -= total[:-rate].copy()
        taps = total[:-1]
    return taps


def response_db(rate, frequency_hz, taps=None):
    """Gain of the sinc3 at frequency against its DC gain, from its taps."""
    taps = impulse_response(rate) if taps is None else taps
    phase = np.exp(-2j * math.pi * frequency_hz / model.SAMPLE_RATE * np.arange(taps.size))
    return 20 * math.log10(abs(np.dot(taps, phase)) / taps.sum())


def corner_hz(rate, taps=None):
    """-3 dB frequency, bisected on the main lobe below fs/(2R)."""
    taps = impulse_response(rate) if taps is None else taps
    low, high = 0.0, model.SAMPLE_RATE / (2 * rate)
    if response_db(rate, high, taps) > -3:
        raise RatesError(f"the sinc3 at R = {rate} is not 3 dB down at its band edge")
    for _ in range(48):
        middle = (low + high) / 2
        if response_db(rate, middle, taps) > -3:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# figures of a word record
# ------------------------------------------------------------------------------

def folded(index, length):
    index %= length
    return min(index, length - index)


def snr_db(words, tone_bin):
    """SNR of a coherent tone in the words, by a least-squares fit of the tone and its harmonics 2 and 3.

    The noise is what the fit leaves at every frequency but DC, so no window
    is needed. A mean over the bins clear of the tones would read the noise
    about 2 dB low at 128 words, because the words' noise falls towards the
    band edge and the bins left out lie low in the band.
    """
    samples = np.asarray(words, dtype=float)
    if samples.ndim != 1 or samples.size < 32 or not np.all(np.isfinite(samples)):
        raise RatesError("the SNR needs a finite record of at least 32 words")
    bins = [folded(order * tone_bin, samples.size) for order in (1,) + HARMONICS]
    if (not isinstance(tone_bin, int) or not 0 < tone_bin < samples.size / 2 or len(set(bins)) != len(bins)
            or min(bins) < 1 or max(bins) >= samples.size / 2):
        raise RatesError(f"tone bin {tone_bin} and its harmonics {bins[1:]} do not lie apart inside the "
                         f"{samples.size // 2} bins of the words")

    # DC, then cosine and sine of each tone
    phase = 2 * math.pi * np.arange(samples.size) / samples.size
    columns = [np.ones(samples.size)]
    for index in bins:
        columns += [np.cos(index * phase), np.sin(index * phase)]
    basis = np.column_stack(columns)
    weights = np.linalg.lstsq(basis, samples, rcond=None)[0]
    residual = samples - basis @ weights

    tone = (weights[1] ** 2 + weights[2] ** 2) / 2
    noise = float(residual @ residual) / (samples.size - basis.shape[1])
    if noise <= 0 or tone <= 0:
        raise RatesError("the words hold no tone or no noise")
    return 10 * math.log10(tone / noise)


def noise_figures(words, rate):
    """Mean and rms about it of the words, in steps and at the input, with both resolutions."""
    samples = np.asarray(words, dtype=float)
    if samples.ndim != 1 or samples.size < 2 or not np.all(np.isfinite(samples)):
        raise RatesError("the noise needs a finite record of at least 2 words")
    step = volts_per_word(rate)
    mean = float(samples.mean())
    rms = float(samples.std())
    volts = rms * step
    return {
        "mean_lsb": mean,
        "offset_uv": mean * step * 1e6,
        "noise_lsb": rms,
        "noise_uv": volts * 1e6,
        "effective_bits": math.log2(SPAN_V / volts) if volts > 0 else math.inf,
        "noise_free_bits": math.log2(SPAN_V / (NOISE_FREE * volts)) if volts > 0 else math.inf,
    }


# ------------------------------------------------------------------------------
# model runs
# ------------------------------------------------------------------------------

def calibrated(parameters, seed=model.SEED):
    """Trim code from the start-up search on the noisy model in CAL."""
    code, _ = calibration.search(ones_counter(parameters, noise=True, seed=seed))
    return code


def record_length(rate, words=WORDS, lead=LEAD):
    return lead + (WITHHELD + words) * rate


def stream(parameters, code, inputs, seed=model.SEED, lead=LEAD):
    """Bits of one run from empty integrators, the first lead cycles dropped."""
    modulator = model.Modulator(parameters, seed=seed)
    modulator.code = code
    bits, _, _ = modulator.run(inputs)
    return bits[lead:].tolist()


def rate_row(parameters, code, rate, words=WORDS, seed=model.SEED, lead=LEAD, tone_bin=TONE_BIN):
    """Every figure of one rate: tone record, shorted record and the filter."""
    start = time.process_time()
    length = record_length(rate, words, lead)
    span = words * rate

    # tone coherent over the words
    index = np.arange(length)
    tone = AMPLITUDE * np.sin(2 * math.pi * tone_bin * index / span)
    tone_words = decimate(stream(parameters, code, tone, seed, lead), rate)

    # inputs shorted after calibration
    quiet_words = decimate(stream(parameters, code, np.zeros(length), seed, lead), rate)
    if len(tone_words) != words or len(quiet_words) != words:
        raise RatesError(f"R = {rate} gave {len(tone_words)} and {len(quiet_words)} words, not {words}")

    taps = impulse_response(rate)
    band = model.SAMPLE_RATE / (2 * rate)
    row = {
        "rate": rate,
        "output_rate": model.SAMPLE_RATE / rate,
        "band_hz": band,
        "words": words,
        "samples": length,
        # a run shorter than a noise block still carries the whole block's flicker
        "flicker_hz": model.SAMPLE_RATE / max(length, model.NOISE_BLOCK),
        "tone_hz": tone_bin * model.SAMPLE_RATE / span,
        "snr_db": snr_db(tone_words, tone_bin),
        "droop_db": response_db(rate, band, taps),
        "corner_hz": corner_hz(rate, taps),
    }
    row.update(noise_figures(quiet_words, rate))
    row["cpu_s"] = time.process_time() - start
    return row


# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------

def cell(key, value):
    if isinstance(value, float) and math.isinf(value):
        return "inf"
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value != value:
        raise RatesError(f"figure {key} is {value!r}, not a number")
    if FORMATS[key] == "{:d}":
        if int(value) != value:
            raise RatesError(f"figure {key} is {value!r}, not a whole number")
        value = int(value)
    return FORMATS[key].format(value)


def table(rows):
    """Markdown table of the rows in the order of RATES, columns aligned."""
    order = {rate: index for index, rate in enumerate(RATES)}
    rates = [row.get("rate") for row in rows]
    if any(rate not in order for rate in rates) or len(set(rates)) != len(rates):
        raise RatesError(f"rows must hold distinct rates out of {RATES}, not {rates}")
    cells = [[title for title, _ in COLUMNS]]
    for row in sorted(rows, key=lambda row: order[row["rate"]]):
        missing = [key for _, key in COLUMNS if key not in row]
        if missing:
            raise RatesError(f"the row of R = {row['rate']} has no {', '.join(missing)}")
        cells.append([cell(key, row[key]) for _, key in COLUMNS])
    widths = [max(len(line[column]) for line in cells) for column in range(len(COLUMNS))]
    lines = ["| " + " | ".join(text.rjust(width) for text, width in zip(line, widths)) + " |" for line in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 1) + ":" for width in widths) + "|")
    return "\n".join(lines)


def report(folder, rows, seed, code, cpu_s):
    caption = (f"Run folder {folder} ({PARAMETER_FILE}), seed {seed}, trim code {code} from the search in CAL, "
               f"{cpu_s:.0f} s of CPU in all.")
    return caption + "\n\n" + table(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerkfree.rates",
                                     description="noise against rate of the words, from a model bench run folder")
    parser.add_argument("folder", metavar="RUN_FOLDER")
    parser.add_argument("--out", type=Path, help="also write the table to this file")
    parser.add_argument("--words", type=int, default=WORDS, help="valid words a record")
    parser.add_argument("--seed", type=int, default=model.SEED)
    parser.add_argument("--rates", type=int, nargs="+", default=list(RATES), help="a subset of the rates")
    args = parser.parse_args(argv)
    try:
        if args.words < WORDS:
            raise RatesError(f"at least {WORDS} words a record, to keep the noise bins clear of the tone's harmonics")
        unknown = [rate for rate in args.rates if rate not in RATES]
        if unknown:
            raise RatesError(f"rates {unknown} are none of {RATES}")
        start = time.process_time()
        parameters = load_parameters(args.folder)
        code = calibrated(parameters, args.seed)
        rows = []
        for rate in args.rates:
            rows.append(rate_row(parameters, code, rate, args.words, args.seed))
            print(f"note: R = {rate} took {rows[-1]['cpu_s']:.1f} s", file=sys.stderr)
        text = report(args.folder, rows, args.seed, code, time.process_time() - start)
        if args.out:
            args.out.parent.mkdir(parents=True, exist_ok=True)
            args.out.write_text(text)
    except (RatesError, model.ModelError, calibration.CalibrationError, OSError) as error:
        print(f"rates: {error}", file=sys.stderr)
        return 1
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
