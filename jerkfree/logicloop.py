# ------------------------------------------------------------------------------
# logicloop.py    modulator loop and cases of the logic bench
# ------------------------------------------------------------------------------

import random
from dataclasses import dataclass, field

from jerkfree import calibration
from jerkfree.calibration import BITS, MID_CODE, CalibrationError, search, trim_mv
from jerkfree.model import Modulator, ideal_parameters

BINARY = {"p": [0.5 * 2 ** bit for bit in range(BITS)],
          "n": [-0.5 * 2 ** bit for bit in range(BITS)]}

# A count error of two ones is allowed where the residual is checked, the
# change of x1 over a step plus the count's own resolution.
SLACK_COUNTS = 2


def scaled_margin(count):
    """Margin that keeps the threshold at the product's net offset of 0.244 mV."""
    margin = calibration.MARGIN * count / calibration.COUNT_CYCLES
    if count < 2 or margin != int(margin):
        raise CalibrationError(f"a count of {count} gives no whole margin, use a multiple of "
                               f"{calibration.COUNT_CYCLES // calibration.MARGIN}")
    return int(margin)


def weights_off(sign, bit, factor):
    """Binary weights with one bit of one sign scaled by factor."""
    weights = {side: list(values) for side, values in BINARY.items()}
    weights[sign][bit] *= factor
    return weights


# ------------------------------------------------------------------------------
# pins and loop
# ------------------------------------------------------------------------------

def pins_code(tsign, tmag):
    """Offset-binary code of the TSIGN and TMAG pair, as in the trim table."""
    if tsign == 0 and 0 <= tmag < MID_CODE:
        return MID_CODE + tmag
    if tsign == 1 and 0 < tmag <= MID_CODE:
        return MID_CODE - tmag
    raise CalibrationError(f"TSIGN {tsign!r} with TMAG {tmag!r} is no trim code")


def apparent_input(offset_mv, weights, code):
    """Input in volts that the modulator sees in CAL with this code applied."""
    return (-offset_mv + trim_mv(code, weights)) / 1000


class Loop:
    """The behavioural modulator with its inputs shorted and the trim applied.

    While RSTI is asserted the integrators are held in reset, so every step
    then starts from and returns to the reset state.
    """

    def __init__(self, offset_mv, weights=BINARY, parameters=None):
        self.offset_mv, self.weights = offset_mv, weights
        self.modulator = Modulator(ideal_parameters() if parameters is None else parameters)
        self.modulator.reset()

    def bit(self, code, rsti=0):
        u = apparent_input(self.offset_mv, self.weights, code)
        if rsti:
            self.modulator.reset()
            bit = self.modulator.step(u)
            self.modulator.reset()
        else:
            bit = self.modulator.step(u)
        if bit not in (0, 1):
            raise CalibrationError(f"modulator gave bit {bit!r}")
        return bit


def reference(offset_mv, weights, count, margin, wait, parameters=None):
    """search() on a loop that leaves reset as the trial steps begin."""
    loop = Loop(offset_mv, weights, parameters)

    def count_ones(code, wait, count):
        bits = [loop.bit(code) for _ in range(wait + count)]
        return sum(bits[wait:])

    return search(count_ones, count=count, margin=margin, wait=wait)


def residual_mv(offset_mv, weights, code):
    return -offset_mv + trim_mv(code, weights)


def settled(offset_mv, weights, code, count, margin, slack_counts=SLACK_COUNTS):
    """True when code is the largest whose net offset is at most the threshold.

    Code 0 is accepted above the threshold and code 63 below it, where the
    offset lies beyond the span.
    """
    threshold_mv = margin * 1000 / count
    slack_mv = slack_counts * 1000 / count
    low_ok = code == 0 or residual_mv(offset_mv, weights, code) <= threshold_mv + slack_mv
    high_ok = code == 2 ** BITS - 1 or residual_mv(offset_mv, weights, code + 1) > threshold_mv - slack_mv
    return low_ok and high_ok


# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------

@dataclass
class Case:
    name: str
    offset_mv: float
    weights: dict = field(default_factory=lambda: BINARY)
    # D while RSTN is low and through the reset phase after: None for the
    # loop, "random" for seeded random bits, "stuck" for D stuck at 1
    garbage: str = None
    low_cycles: int = 4
    # (edge after release, cycles low), 0 cycles for a pulse between two edges
    resets: tuple = ()
    seed: int = 1


def garbage_bits(case):
    if case.garbage == "random":
        generator = random.Random(case.seed)
        return lambda: generator.getrandbits(1)
    if case.garbage == "stuck":
        return lambda: 1
    raise CalibrationError(f"case {case.name}: no garbage of kind {case.garbage!r}")


# The product build runs the product's step, the short one a quarter of it
# with the margin scaled alike (scaled_margin), so the threshold stays at
# +0.244 mV of net offset.
BUILDS = {
    "product": {"COUNT_CYCLES": 16384, "MARGIN": 4},
    "short": {"COUNT_CYCLES": 4096, "MARGIN": 1},
}
STEP = calibration.WAIT_CYCLES + BUILDS["short"]["COUNT_CYCLES"]

CASES = {
    # R2 boundaries at the product count, 0.1 mV (1.6 counts) each side of
    # the +0.244 mV threshold, both signs
    "product": (
        Case("boundary_p_above", 3.35),
        Case("boundary_p_below", 3.15),
        Case("boundary_n_above", -3.15),
        Case("boundary_n_below", -3.35),
        Case("zero", 0.0),
        Case("garbage_random", 2.6, garbage="random", low_cycles=300, seed=7),
        # the last trial counts exactly the threshold, which keeps the bit
        Case("threshold_tie_last", 3.26),
    ),
    "short": (
        # the first trial counts exactly the threshold
        Case("threshold_tie_first", -0.25),
        Case("boundary_small_above", 0.35),
        Case("boundary_small_below", -0.15),
        Case("span_top", 15.5),
        Case("span_bottom", -16.0),
        Case("beyond_top", 17.0),
        Case("beyond_bottom", -17.0),
        Case("weight_p3_high", 4.1, weights_off("p", 3, 1.1)),
        Case("weight_n3_low", -4.1, weights_off("n", 3, 0.9)),
        Case("reset_in_search", -6.1, resets=((STEP + 1000, 0), (3 * STEP + 77, 5))),
        Case("garbage_stuck", -9.7, garbage="stuck", low_cycles=300),
    ),
}
