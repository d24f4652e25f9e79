# ------------------------------------------------------------------------------
# calibration.py    start-up offset search, reference of sdm_cal
# ------------------------------------------------------------------------------

from dataclasses import dataclass

BITS          = 6
MID_CODE      = 32
RESET_CYCLES  = 256
WAIT_CYCLES   = 32
COUNT_CYCLES  = 16384
MARGIN        = 4
HOLD_CYCLES   = 64
SYNC_STAGES   = 2


class CalibrationError(Exception):
    pass


# ------------------------------------------------------------------------------
# trim code
# ------------------------------------------------------------------------------

def code_pins(code):
    """TSIGN and TMAG for the offset-binary code c (0 to 63)."""
    if not isinstance(code, int) or not 0 <= code < 2 ** BITS:
        raise CalibrationError(f"trim code {code!r} outside 0 to {2 ** BITS - 1}")
    if code >= MID_CODE:
        return 0, code - MID_CODE
    return 1, MID_CODE - code


def trim_mv(code, weights):
    """Trim at the input in mV, from each bit's measured weight of the sign in use."""
    try:
        positive, negative = list(weights["p"]), list(weights["n"])
    except (KeyError, TypeError) as error:
        raise CalibrationError(f"trim weights need 'p' and 'n' lists: {error}") from None
    if len(positive) != BITS or len(negative) != BITS:
        raise CalibrationError(f"trim weights need {BITS} values a sign")
    tsign, tmag = code_pins(code)
    side = negative if tsign else positive
    total = 0.0
    for bit in range(BITS):
        if tmag >> bit & 1:
            weight = float(side[bit])
            if weight != weight:
                raise CalibrationError(f"trim weight of bit {bit} is not a number")
            total += weight
    return total


def threshold(count=COUNT_CYCLES, margin=MARGIN):
    """A bit is kept while N1 is at most this."""
    return count // 2 + margin


# ------------------------------------------------------------------------------
# search, step by step
# ------------------------------------------------------------------------------

@dataclass
class Step:
    code: int
    ones: int
    kept: bool


def search(count_ones, count=COUNT_CYCLES, margin=MARGIN, wait=WAIT_CYCLES):
    """Successive approximation of the trim code from bit 5 down.

    count_ones(code, wait, count) gives N1 over count cycles after wait cycles
    with that trial code applied. Returns the final code and one Step a bit.
    """
    code, trace = 0, []
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        ones = count_ones(trial, wait, count)
        if not isinstance(ones, int) or not 0 <= ones <= count:
            raise CalibrationError(f"count of ones {ones!r} outside 0 to {count}")
        kept = ones <= threshold(count, margin)
        trace.append(Step(trial, ones, kept))
        if kept:
            code = trial
    return code, trace


# ------------------------------------------------------------------------------
# cycle reference of the logic
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Outputs:
    cal: int
    rsti: int
    tsign: int
    tmag: int
    ready: int


class Logic:
    """sdm_cal cycle by cycle: step() is one rising edge of CLKD.

    RSTN passes SYNC_STAGES flip-flops first. Their output low holds the
    state in reset, which drives RSTI high, CAL low and code 32.
    """

    def __init__(self, count=COUNT_CYCLES, margin=MARGIN, wait=WAIT_CYCLES,
                 reset_cycles=RESET_CYCLES, hold_cycles=HOLD_CYCLES):
        if count < 2 or wait < 0 or reset_cycles < 1 or hold_cycles < 1:
            raise CalibrationError("step, wait, reset and hold lengths must be positive")
        self.count, self.margin, self.wait = count, margin, wait
        self.reset_cycles, self.hold_cycles = reset_cycles, hold_cycles
        self.sync = [0] * SYNC_STAGES
        self.clear()

    def clear(self):
        self.state = "reset"
        self.cycle = 0
        self.bit = BITS - 1
        self.code = 0
        self.ones = 0

    def applied_code(self):
        if self.state == "search":
            return self.code | 1 << self.bit
        if self.state in ("hold", "ready"):
            return self.code
        return MID_CODE

    def outputs(self):
        tsign, tmag = code_pins(self.applied_code())
        return Outputs(cal=int(self.state == "search"), rsti=int(self.state == "reset"),
                       tsign=tsign, tmag=tmag, ready=int(self.state == "ready"))

    def force_reset(self):
        """RSTN low: asynchronous, so it acts between edges too."""
        self.sync = [0] * SYNC_STAGES
        self.clear()
        return self.outputs()

    def step(self, rstn, d):
        if rstn not in (0, 1) or d not in (0, 1):
            raise CalibrationError(f"RSTN and D must be 0 or 1, not {rstn!r} and {d!r}")
        if not rstn:
            return self.force_reset()
        released = self.sync[-1]
        self.sync = [1] + self.sync[:-1]
        if not released:
            return self.outputs()

        if self.state == "reset":
            self.cycle += 1
            if self.cycle == self.reset_cycles:
                self.state, self.cycle, self.ones = "search", 0, 0
        elif self.state == "search":
            if self.cycle >= self.wait:
                self.ones += d
            self.cycle += 1
            if self.cycle == self.wait + self.count:
                if self.ones <= threshold(self.count, self.margin):
                    self.code |= 1 << self.bit
                self.cycle, self.ones = 0, 0
                if self.bit == 0:
                    self.state = "hold"
                else:
                    self.bit -= 1
        elif self.state == "hold":
            self.cycle += 1
            if self.cycle == self.hold_cycles:
                self.state = "ready"
        return self.outputs()


def calibration_cycles(count=COUNT_CYCLES, wait=WAIT_CYCLES, reset_cycles=RESET_CYCLES,
                       hold_cycles=HOLD_CYCLES):
    """Edges of CLKD from RSTN high to READY high."""
    return SYNC_STAGES + reset_cycles + BITS * (wait + count) + hold_cycles
