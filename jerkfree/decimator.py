# ------------------------------------------------------------------------------
# decimator.py    sinc3 decimator, reference of sdm_dec
# ------------------------------------------------------------------------------

import re
import subprocess
from collections import deque
from pathlib import Path

RATES      = (64, 128, 256, 512, 1024, 2048, 4096, 51200)
WIDTH      = 48
WORD_BITS  = 24
TOP        = 2 ** (WORD_BITS - 1) - 1
WITHHELD   = 3
ORDER      = 3

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sdm_dec.sv"
STREAM_BENCH = ROOT / "benches" / "sdm_dec_stream.sv"
# Safety limits only. A stream of a whole-circuit run takes well under a second.
COMPILE_SECONDS = 120
RUN_SECONDS = 600


class DecimatorError(Exception):
    pass


# ------------------------------------------------------------------------------
# word
# ------------------------------------------------------------------------------

def rate_of(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < len(RATES):
        raise DecimatorError(f"RATE code {code!r} outside 0 to {len(RATES) - 1}")
    return RATES[code]


def checked_rate(rate):
    if isinstance(rate, bool) or not isinstance(rate, int) or rate not in RATES:
        raise DecimatorError(f"decimation {rate!r} is none of {RATES}")
    return int(rate)


def word(total, rate):
    """DOUT for the CIC sum total at decimation rate."""
    rate = checked_rate(rate)
    if isinstance(total, bool) or not isinstance(total, int):
        raise DecimatorError(f"sum {total!r} is no whole number")
    if abs(total) > rate ** ORDER:
        raise DecimatorError(f"sum {total} outside +-{rate}^3")
    if rate & (rate - 1) == 0:
        shift = ORDER * (rate.bit_length() - 1) - (WORD_BITS - 1)
    else:
        # R = 51,200: R^3 / 2^47 = 0.954 of the power-of-two scale
        shift = 24
    value = total >> shift if shift > 0 else total << -shift
    return min(value, TOP)


# ------------------------------------------------------------------------------
# filter
# ------------------------------------------------------------------------------

class Cic:
    """Third-order integrator-comb filter in wrap-around arithmetic.

    width None keeps unbounded integers. differential_delay is the comb
    delay in output words, 1 in the product.
    """

    def __init__(self, rate, width=WIDTH, differential_delay=1):
        self.rate = checked_rate(rate)
        self.width = width
        self.mask = None if width is None else (1 << width) - 1
        self.integrators = [0] * ORDER
        self.combs = [deque([0] * differential_delay, maxlen=differential_delay) for _ in range(ORDER)]
        self.count = 0

    def signed(self, value):
        if self.mask is None:
            return value
        value &= self.mask
        return value - (1 << self.width) if value >> (self.width - 1) else value

    def push(self, bit):
        """Take one sample; the sum S after every rate samples, else None."""
        if bit not in (0, 1) or isinstance(bit, float):
            raise DecimatorError(f"bit {bit!r} is neither 0 nor 1")
        value = 1 if bit else -1
        for stage in range(ORDER):
            value = self.signed(self.integrators[stage] + value)
            self.integrators[stage] = value
        self.count += 1
        if self.count < self.rate:
            return None

        self.count = 0
        for comb in self.combs:
            delayed = comb[0]
            comb.append(value)
            value = self.signed(value - delayed)
        return value


def sums(bits, rate, width=WIDTH, differential_delay=1):
    """Every CIC sum of the stream, the first three included."""
    cic = Cic(rate, width, differential_delay)
    found = []
    for bit in bits:
        total = cic.push(bit)
        if total is not None:
            found.append(total)
    return found


def decimate(bits, rate):
    """Valid words of a stream that starts at the first sample after READY."""
    return [word(total, rate) for total in sums(bits, rate)[WITHHELD:]]


# ------------------------------------------------------------------------------
# cycle-level model of sdm_dec
# ------------------------------------------------------------------------------

class Decimator:
    """sdm_dec edge by edge: DOUT and DRDY after each rising edge of CLKD."""

    def __init__(self):
        self.assert_reset()

    def assert_reset(self):
        """RSTN low, which clears the synchroniser and the filter at once."""
        self.sync = 0
        self.clear()
        self.rate_held = 0
        self.rate_known = False

    def clear(self):
        self.cic = None
        self.words = 0
        self.dout = 0
        self.drdy = 0

    def edge(self, rstn, ready, rate_code, d):
        if rstn not in (0, 1) or ready not in (0, 1) or d not in (0, 1):
            raise DecimatorError(f"RSTN, READY and D must be 0 or 1, not {rstn!r}, {ready!r}, {d!r}")
        rate = rate_of(rate_code)
        if not rstn:
            self.assert_reset()
            return self.dout, self.drdy

        # the filter leaves reset one edge after the synchroniser's output rises
        released = self.sync >> 1
        self.sync = (self.sync << 1 | 1) & 3
        if not released:
            return self.dout, self.drdy

        restart = not ready or (self.rate_known and rate_code != self.rate_held)
        self.rate_held, self.rate_known = rate_code, True
        self.drdy = 0
        if restart:
            self.clear()
            return self.dout, self.drdy

        if self.cic is None:
            self.cic = Cic(rate)
        total = self.cic.push(d)
        if total is not None:
            if self.words == WITHHELD:
                self.dout, self.drdy = word(total, rate) & ((1 << WORD_BITS) - 1), 1
            else:
                self.words += 1
        return self.dout, self.drdy


def signed_word(value):
    """DOUT read as a two's-complement number."""
    return value - (1 << WORD_BITS) if value >> (WORD_BITS - 1) else value


# ------------------------------------------------------------------------------
# sdm_dec in Icarus on a stored stream
# ------------------------------------------------------------------------------

def stream_lines(text, samples):
    """Words of the stream bench's log; every line must be one it prints."""
    words = []
    ended = None
    for line in text.splitlines():
        if not line.strip() or re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\S+\)", line):
            continue
        found = re.fullmatch(r"word (-?\d+)", line)
        if found:
            words.append(int(found.group(1)))
            continue
        found = re.fullmatch(r"samples = (\d+)", line)
        if found and ended is None:
            ended = int(found.group(1))
            continue
        raise DecimatorError(f"stream bench printed {line!r}")
    if ended != samples:
        raise DecimatorError(f"stream bench took {ended} samples, not {samples}")
    if any(not -2 ** (WORD_BITS - 1) <= value <= TOP for value in words):
        raise DecimatorError("stream bench printed a word outside 24 bits")
    return words


def icarus_words(bits, rate_code, folder):
    """Words with DRDY of sdm_dec in Icarus on bits, READY high from the first sample."""
    rate_of(rate_code)
    bits = list(bits)
    if not bits:
        raise DecimatorError("no bits to stream")
    for bit in bits:
        if isinstance(bit, float) or bit not in (0, 1):
            raise DecimatorError(f"bit {bit!r} is neither 0 nor 1")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stream = folder / "bits.txt"
    stream.write_text("".join(f"{int(bit)}\n" for bit in bits))
    image = folder / "stream.vvp"

    def run(command, log, seconds):
        with open(log, "w") as out:
            try:
                result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=seconds)
            except subprocess.TimeoutExpired:
                raise DecimatorError(f"{command[0]} ran past {seconds} s, see {log}") from None
        if result.returncode:
            raise DecimatorError(f"{' '.join(map(str, command))} exited {result.returncode}, see {log}")
        return Path(log).read_text()

    run(["iverilog", "-g2012", "-o", str(image), "-s", "sdm_dec_stream", f"-Psdm_dec_stream.RATE_CODE={rate_code}",
         str(RTL), str(STREAM_BENCH)], folder / "compile.log", COMPILE_SECONDS)
    text = run(["vvp", "-n", str(image), f"+bits={stream}", f"+samples={len(bits)}"], folder / "stream.log",
               RUN_SECONDS)
    return stream_lines(text, len(bits))
