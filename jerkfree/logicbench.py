# ------------------------------------------------------------------------------
# logicbench.py    cocotb bench of sdm_cal with the model in the loop
# ------------------------------------------------------------------------------

import os
import time

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, First, Timer
from cocotb.utils import get_sim_time

from jerkfree import calibration
from jerkfree.calibration import CalibrationError, Logic, Outputs
from jerkfree.logicloop import (CASES, Loop, garbage_bits, pins_code, reference, residual_mv, scaled_margin,
                                settled)

PERIOD_NS      = 1953
# RSTN moves this long after the falling edge of CLKD, and a pulse lasts
# PULSE_NS, so both edges of RSTN fall between two rising edges.
RESET_DELAY_NS = 300
PULSE_NS       = 200
EXTRA_EDGES    = 16
REPORTED       = 5


def sample(dut):
    """RTL outputs as Outputs, or None while any bit is unknown."""
    try:
        return Outputs(cal=int(dut.CAL.value), rsti=int(dut.RSTI.value), tsign=int(dut.TSIGN.value),
                       tmag=int(dut.TMAG.value), ready=int(dut.READY.value))
    except ValueError:
        return None


def parameter(dut, name):
    return int(getattr(dut, name).value)


async def watch_changes(dut, tally):
    """Counts output changes away from a rising edge of CLKD while RSTN is high.

    The clock starts low at time zero, so its rising edges fall at odd
    multiples of half a period.
    """
    outputs = (dut.CAL, dut.RSTI, dut.TSIGN, dut.TMAG, dut.READY)
    period_ps = PERIOD_NS * 1000
    while True:
        await First(*(handle.value_change for handle in outputs))
        at_edge = (get_sim_time(unit="ps") - period_ps // 2) % period_ps == 0
        if not at_edge and str(dut.RSTN.value) != "0":
            tally["off_edge"] += 1
            if tally["off_edge"] <= REPORTED:
                print(f"  output change at {get_sim_time(unit='ns')} ns, away from a CLKD edge", flush=True)


class Run:
    """One calibration case driven on the RTL and on the reference together."""

    def __init__(self, dut, case, sizes):
        self.dut, self.case, self.sizes = dut, case, sizes
        self.logic = Logic(count=sizes["count"], margin=sizes["margin"], wait=sizes["wait"],
                           reset_cycles=sizes["reset_cycles"], hold_cycles=sizes["hold_cycles"])
        self.loop = Loop(case.offset_mv, case.weights)
        self.garbage = garbage_bits(case) if case.garbage else None
        self.mismatches = 0
        self.compares = 0
        self.rstn = 0
        self.released = False

    def compare(self, expected, when):
        actual = sample(self.dut)
        self.compares += 1
        if actual != expected:
            self.mismatches += 1
            if self.mismatches <= REPORTED:
                print(f"  {self.case.name}: {when}: RTL {actual} against reference {expected}", flush=True)
        return actual

    def next_bit(self, actual, expected):
        # The loop follows the pins that the RTL drives, or the reference
        # where those are unknown or no trim code.
        pins = actual if actual is not None else expected
        try:
            code = pins_code(pins.tsign, pins.tmag)
        except CalibrationError:
            code = pins_code(expected.tsign, expected.tmag)
        if self.garbage and (not self.released or expected.rsti):
            return self.garbage()
        return self.loop.bit(code, pins.rsti)

    async def assert_reset(self, when):
        await Timer(RESET_DELAY_NS, unit="ns")
        self.dut.RSTN.value = 0
        self.rstn = 0
        await Timer(1, unit="ns")
        return self.compare(self.logic.force_reset(), f"{when}, RSTN asserted")

    async def release(self):
        await Timer(RESET_DELAY_NS, unit="ns")
        self.dut.RSTN.value = 1
        self.rstn = 1
        self.released = True

    async def clock(self, actual, expected, when):
        """Drive D for the next rising edge, then compare at the falling edge after it."""
        bit = self.next_bit(actual, expected)
        self.dut.D.value = bit
        expected = self.logic.step(self.rstn, bit)
        await FallingEdge(self.dut.CLKD)
        return self.compare(expected, when), expected

    async def hold_low(self, cycles, when):
        actual = await self.assert_reset(when)
        expected = self.logic.outputs()
        for cycle in range(cycles):
            actual, expected = await self.clock(actual, expected, f"{when}, low cycle {cycle}")
        if cycles == 0:
            await Timer(PULSE_NS, unit="ns")
        await self.release()
        return actual, expected

    async def run(self):
        actual, expected = await self.hold_low(self.case.low_cycles, "start")
        events = dict(self.case.resets)
        last = max(events, default=0)
        limit = last + calibration.calibration_cycles(self.sizes["count"], self.sizes["wait"],
                                                      self.sizes["reset_cycles"],
                                                      self.sizes["hold_cycles"]) + EXTRA_EDGES
        ready_edges = 0
        for edge in range(1, limit + 1):
            actual, expected = await self.clock(actual, expected, f"edge {edge}")
            if edge in events:
                actual, expected = await self.hold_low(events[edge], f"edge {edge}")
            if edge > last and actual is not None and actual.ready:
                ready_edges += 1
                if ready_edges == EXTRA_EDGES:
                    break
        return actual


@cocotb.test()
async def calibrations(dut):
    build = os.environ.get("LOGIC_BUILD", "")
    if build not in CASES:
        raise CalibrationError(f"LOGIC_BUILD {build!r} names no case set ({', '.join(CASES)})")
    sizes = {"count": parameter(dut, "COUNT_CYCLES"), "margin": parameter(dut, "MARGIN"),
             "wait": parameter(dut, "WAIT_CYCLES"), "reset_cycles": parameter(dut, "RESET_CYCLES"),
             "hold_cycles": parameter(dut, "HOLD_CYCLES")}
    if sizes["margin"] != scaled_margin(sizes["count"]):
        raise CalibrationError(f"MARGIN {sizes['margin']} does not scale with COUNT_CYCLES {sizes['count']}")
    print(f"build {build}: " + ", ".join(f"{name} {value}" for name, value in sizes.items()), flush=True)

    # inputs unknown-free from time zero, RSTN low before the first edge
    dut.RSTN.value = 0
    dut.D.value = 0
    Clock(dut.CLKD, PERIOD_NS, unit="ns").start(start_high=False)
    await FallingEdge(dut.CLKD)
    tally = {"off_edge": 0}
    cocotb.start_soon(watch_changes(dut, tally))

    failures = 0
    cases = 0
    for case in CASES[build]:
        started = time.process_time()
        run = Run(dut, case, sizes)
        final = await run.run()
        expected_code, trace = reference(case.offset_mv, case.weights, sizes["count"], sizes["margin"],
                                         sizes["wait"])

        completed = final is not None and final.ready and not final.cal and not final.rsti
        try:
            code = pins_code(final.tsign, final.tmag) if final is not None else None
        except CalibrationError:
            code = None
        wrong = 0
        if code != expected_code:
            wrong += 1
        if code is None or not settled(case.offset_mv, case.weights, code, sizes["count"], sizes["margin"]):
            wrong += 1
        failures += run.mismatches + wrong
        cases += int(completed)

        residual = f"{residual_mv(case.offset_mv, case.weights, code):+.3f}" if code is not None else "none"
        print(f"case {case.name} offset {case.offset_mv:+.2f} mV: code {code} search {expected_code} "
              f"residual {residual} mV, compares {run.compares}, mismatches {run.mismatches}, "
              f"wrong {wrong}, completed {int(completed)}, "
              f"{time.process_time() - started:.1f} s", flush=True)

    print(f"output changes away from a CLKD edge: {tally['off_edge']}", flush=True)
    failures += tally["off_edge"]
    print(f"bench {build}: failures {failures} cases {cases}", flush=True)
