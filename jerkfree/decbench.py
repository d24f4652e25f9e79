# ------------------------------------------------------------------------------
# decbench.py    cocotb bench of sdm_dec against the reference
# ------------------------------------------------------------------------------

import bisect
import math
import random
import time
from dataclasses import dataclass, field

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import First, ReadOnly, Timer
from cocotb.utils import get_sim_time

from jerkfree.decimator import RATES, WITHHELD, Decimator, DecimatorError, decimate, signed_word
from jerkfree.model import Modulator, ideal_parameters

PERIOD_PS      = 1953000
# RSTN moves this long after the falling edge of CLKD, and a pulse lasts
# PULSE_PS, so both edges of a pulse fall between two rising edges.
RESET_DELAY_PS = 300000
PULSE_PS       = 200000
LOW_EDGES      = 3
READY_EDGE     = 8
TONE_VOLTS     = 0.25
SEED           = 11
REPORTED       = 5

DC_VOLTS = (0.3, -0.2, 0.45, -0.45, 0.1, -0.37, 0.21, -0.125)


def valid_words(rate):
    """Words compared after the three withheld, fewer at the slow rates to bound the run."""
    return max(1, min(16, 16384 // rate))


# ------------------------------------------------------------------------------
# cases
# ------------------------------------------------------------------------------

@dataclass
class Case:
    """Inputs edge by edge. pulses holds the edges that a short RSTN pulse precedes."""
    name: str
    code: int
    rstn: list = field(default_factory=list)
    ready: list = field(default_factory=list)
    rate: list = field(default_factory=list)
    d: list = field(default_factory=list)
    pulses: set = field(default_factory=set)

    def add(self, bits, code=None, ready=1, rstn=1):
        code = self.code if code is None else code
        for bit in bits:
            self.rstn.append(rstn)
            self.ready.append(ready)
            self.rate.append(code)
            self.d.append(int(bit))

    @property
    def edges(self):
        return len(self.d)


def garbage(generator, count):
    return [generator.getrandbits(1) for _ in range(count)]


def modulator_bits(inputs):
    modulator = Modulator(ideal_parameters())
    bits, _, _ = modulator.run(inputs)
    return [int(bit) for bit in bits]


def started(name, code, generator):
    """RSTN low for LOW_EDGES edges, READY low up to READY_EDGE, garbage on D meanwhile."""
    case = Case(name, code)
    case.add(garbage(generator, LOW_EDGES), rstn=0, ready=0)
    case.add(garbage(generator, READY_EDGE - LOW_EDGES), ready=0)
    return case


def cases_at(code):
    rate = RATES[code]
    generator = random.Random(SEED + code)
    length = rate * (WITHHELD + valid_words(rate))
    found = []

    # tone at an eighth of the output rate, in band at every rate
    case = started("tone", code, generator)
    tone = TONE_VOLTS * np.sin(2 * math.pi * np.arange(length) / (8 * rate))
    case.add(modulator_bits(tone))
    found.append(case)

    case = started("dc", code, generator)
    case.add(modulator_bits(np.full(length, DC_VOLTS[code])))
    found.append(case)

    for name, bits in (("ones", [1] * length), ("zeros", [0] * length), ("alternating", [1, 0] * (length // 2))):
        case = started(name, code, generator)
        case.add(bits)
        found.append(case)

    # half a word at this rate, five and a half at another, then a whole stream
    other = (code + 1) % (len(RATES) - 1) if code != len(RATES) - 1 else 0
    case = started("rate_change", code, generator)
    case.add(garbage(generator, rate // 2 + 5))
    case.add(garbage(generator, RATES[other] * 11 // 2), code=other)
    # the edge that sees the new RATE takes no sample
    case.add(garbage(generator, length + 1))
    found.append(case)

    # Part of the stream, then RSTN or READY low, then a whole stream. A short
    # pulse at even codes, five edges low at odd codes.
    before = rate * (WITHHELD + 1 + valid_words(rate) // 2) if rate <= 4096 else rate
    before += rate // 2 + 13
    case = started("reset_pulse", code, generator)
    case.add(garbage(generator, before))
    if code % 2:
        case.add(garbage(generator, 5), rstn=0)
    else:
        case.pulses.add(case.edges)
    # two edges in the synchroniser before the first sample
    case.add(garbage(generator, length + 2))
    found.append(case)

    case = started("ready_toggle", code, generator)
    case.add(garbage(generator, before))
    case.add(garbage(generator, 7), ready=0)
    case.add(garbage(generator, length))
    found.append(case)
    return found


# ------------------------------------------------------------------------------
# reference
# ------------------------------------------------------------------------------

def edge_time(edge):
    """Rising edges of a clock that starts low at time zero."""
    return edge * PERIOD_PS + PERIOD_PS // 2


def reference_events(case, first_edge, model):
    """(time, DOUT, DRDY) at every change of the reference, and the samples of the last run.

    The last run starts at the last edge that begins a fresh filter; its
    words must equal decimate() on its bits.
    """
    events = []
    state = (model.dout, model.drdy)
    previous_rstn = 1
    run_start = None
    for edge in range(case.edges):
        falling = (first_edge + edge) * PERIOD_PS
        if edge in case.pulses or (case.rstn[edge] == 0 and previous_rstn == 1):
            model.assert_reset()
            if (model.dout, model.drdy) != state:
                state = (model.dout, model.drdy)
                events.append((falling + RESET_DELAY_PS, *state))
        previous_rstn = case.rstn[edge]

        fresh = model.cic is None
        outputs = model.edge(case.rstn[edge], case.ready[edge], case.rate[edge], case.d[edge])
        if fresh and model.cic is not None:
            run_start = edge
        if outputs != state:
            state = outputs
            events.append((edge_time(first_edge + edge), *state))

    if run_start is None:
        raise DecimatorError(f"case {case.name}: the reference never started a filter")
    tail = case.d[run_start:]
    expected = decimate(tail, RATES[case.code])
    given = [signed_word(dout) for when, dout, drdy in events if drdy and when > edge_time(first_edge + run_start - 1)]
    if given != expected:
        raise DecimatorError(f"case {case.name}: cycle model gives {given[:3]}, decimate() {expected[:3]}")
    if not expected:
        raise DecimatorError(f"case {case.name}: no word to compare")
    return events


def moments(case, first_edge):
    """(time, pin, value) of every input change, D, READY and RATE at the falling edges."""
    found = []
    last = {"D": None, "READY": None, "RATE": None}
    for edge in range(case.edges):
        falling = (first_edge + edge) * PERIOD_PS
        if edge in case.pulses:
            found.append((falling + RESET_DELAY_PS, "RSTN", 0))
            found.append((falling + RESET_DELAY_PS + PULSE_PS, "RSTN", 1))
        if edge == 0 or case.rstn[edge] != case.rstn[edge - 1]:
            found.append((falling + RESET_DELAY_PS, "RSTN", case.rstn[edge]))
        for pin, value in (("D", case.d[edge]), ("READY", case.ready[edge]), ("RATE", case.rate[edge])):
            if value != last[pin]:
                found.append((falling, pin, value))
                last[pin] = value
    found.sort(key=lambda moment: moment[0])
    return found


# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------

def changes(events, state):
    """Events that change the state, as time -> (previous, new)."""
    found = {}
    for when, dout, drdy in events:
        new = (dout, drdy)
        if new != state:
            found[when] = (state, new)
            state = new
    return found, state


def tally(reference, actual, reference_state, actual_state):
    """Failures of the RTL events against the reference events over one case.

    Every state is (DOUT, DRDY), with None for a pin holding x or z.
    """
    counts = {"words": 0, "mismatched": 0, "missing": 0, "extra": 0, "drdy_length": 0,
              "unannounced": 0, "missed_clear": 0, "unknown": 0}
    expected, _ = changes(reference, reference_state)
    given, _ = changes(actual, actual_state)
    given_times = sorted(given)
    notes = []

    def given_at(when):
        index = bisect.bisect_right(given_times, when)
        return given[given_times[index - 1]][1] if index else actual_state

    def rise(change):
        return change[0][1] != 1 and change[1][1] == 1

    def fall(change):
        return change[0][1] == 1 and change[1][1] != 1

    for when, change in expected.items():
        if rise(change):
            if when in given and rise(given[when]):
                counts["words"] += 1
                if given[when][1][0] != change[1][0]:
                    counts["mismatched"] += 1
                    notes.append(f"word at {when} ps: RTL {given[when][1][0]} against {change[1][0]}")
            else:
                counts["missing"] += 1
                notes.append(f"word {change[1][0]} at {when} ps missing")
        elif change[0][0] != change[1][0]:
            if given_at(when)[0] != change[1][0]:
                counts["missed_clear"] += 1
                notes.append(f"DOUT not cleared at {when} ps")

    expected_falls = {when for when, change in expected.items() if fall(change)}
    for when, change in given.items():
        if None in change[1]:
            counts["unknown"] += 1
            notes.append(f"unknown output at {when} ps")
            continue
        if rise(change) and not (when in expected and rise(expected[when])):
            counts["extra"] += 1
            notes.append(f"DRDY at {when} ps with no word due")
        if fall(change) and when not in expected_falls:
            counts["drdy_length"] += 1
            notes.append(f"DRDY falls at {when} ps, not one cycle after rising")
        if change[0][0] != change[1][0] and not rise(change):
            if when not in expected or expected[when][1][0] != change[1][0]:
                counts["unannounced"] += 1
                notes.append(f"DOUT changes without DRDY at {when} ps")
    failures = sum(value for name, value in counts.items() if name != "words")
    return failures, counts, notes


# ------------------------------------------------------------------------------
# bench
# ------------------------------------------------------------------------------

def read(handle):
    try:
        return int(handle.value)
    except ValueError:
        return None


async def monitor(dut, events):
    while True:
        await First(dut.DOUT.value_change, dut.DRDY.value_change)
        await ReadOnly()
        events.append((get_sim_time(unit="ps"), read(dut.DOUT), read(dut.DRDY)))


async def drive(dut, schedule):
    pins = {"D": dut.D, "READY": dut.READY, "RATE": dut.RATE, "RSTN": dut.RSTN}
    now = get_sim_time(unit="ps")
    for when, pin, value in schedule:
        if when > now:
            await Timer(when - now, unit="ps")
            now = when
        pins[pin].value = value


@cocotb.test()
async def decimation(dut):
    dut.RSTN.value = 0
    dut.READY.value = 0
    dut.RATE.value = 0
    dut.D.value = 0
    Clock(dut.CLKD, PERIOD_PS // 1000, unit="ns").start(start_high=False)
    events = []
    cocotb.start_soon(monitor(dut, events))
    await Timer(1, unit="ps")

    model = Decimator()
    reference_state = actual_state = (0, 0)
    first_edge = 1
    failures = 0
    cases = {code: 0 for code in range(len(RATES))}
    words = 0
    for code in range(len(RATES)):
        for case in cases_at(code):
            started_at = time.process_time()
            expected = reference_events(case, first_edge, model)
            await drive(dut, moments(case, first_edge))
            end = (first_edge + case.edges) * PERIOD_PS
            await Timer(end - get_sim_time(unit="ps"), unit="ps")

            given = [event for event in events if event[0] < end]
            del events[:len(given)]
            case_failures, counts, notes = tally(expected, given, reference_state, actual_state)
            _, reference_state = changes(expected, reference_state)
            _, actual_state = changes(given, actual_state)
            for note in notes[:REPORTED]:
                print(f"  {RATES[code]} {case.name}: {note}", flush=True)

            failures += case_failures
            words += counts["words"]
            cases[code] += int(counts["words"] > 0)
            first_edge += case.edges
            details = ", ".join(f"{name} {value}" for name, value in counts.items() if name != "words")
            print(f"case R{RATES[code]}_{case.name} edges {case.edges}: words {counts['words']}, "
                  f"failures {case_failures} ({details}), {time.process_time() - started_at:.1f} s", flush=True)

    print(f"bench decimator: failures {failures} cases_min {min(cases.values())} words {words}", flush=True)
