"""Self-checking cocotb bench of the wake-up counter, run by wasrel.logic in Icarus."""

import json
import os
import random
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, ReadOnly, RisingEdge, Timer, ValueChange

from wasrel.logic import read_clocks
from wasrel.wakeup_stimulus import CYCLES, build

MESSAGES = 20           # failures logged in full over the whole run


def now():
    return round(get_sim_time("ps"))


class Monitor:
    def __init__(self, dut, log):
        self.dut = dut
        self.log = log
        self.label = ""
        self.checks = 0
        self.failures = 0
        self.messages = []
        self.rises = 0               # clk_raw rising edges since reset was released
        self.last_en = None
        self.en_rises = []

    def level(self, signal):
        text = str(signal.value)
        return int(text) if text in ("0", "1") else text

    def reset(self):
        return self.level(self.dut.pd) == 1 or self.level(self.dut.por) == 1

    def check(self, passed, message):
        self.checks += 1
        if passed:
            return
        self.failures += 1
        if len(self.messages) < MESSAGES:
            text = f"{self.label} at {now()} ps: {message}"
            self.messages.append(text)
            self.log.error(text)

    async def outputs(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.en), ValueChange(dut.ready))
            await ReadOnly()
            en, ready = self.level(dut.en), self.level(dut.ready)
            self.check(en in (0, 1) and ready in (0, 1), f"unknown output, en {en}, ready {ready}")
            self.check(en == ready, f"ready {ready} differs from en {en}")
            if self.last_en == 0 and en == 1:
                clock = self.level(dut.clk_raw)
                self.check(not self.reset(), "en rose with pd or por asserted")
                self.check(clock == 0, f"en rose with clk_raw at {clock}")
                self.check(self.rises == CYCLES, f"en rose after {self.rises} rising edges of clk_raw")
                self.en_rises.append(now())
            elif self.last_en == 1 and en == 0:
                self.check(self.reset(), "en fell with pd and por low")
            self.last_en = en

    async def clock_rises(self):
        while True:
            await RisingEdge(self.dut.clk_raw)
            await ReadOnly()
            if not self.reset():
                self.rises += 1

    async def clock_falls(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk_raw)
            await ReadOnly()
            expected = 0 if self.reset() else int(self.rises >= CYCLES)
            en, ready = self.level(dut.en), self.level(dut.ready)
            self.check(en == expected and ready == expected,
                       f"en {en}, ready {ready} at a falling edge after {self.rises} rising edges, {expected} expected")

    async def resets(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.pd), ValueChange(dut.por))
            await ReadOnly()
            if self.reset():
                self.rises = 0
                en, ready = self.level(dut.en), self.level(dut.ready)
                self.check(en == 0 and ready == 0, f"en {en}, ready {ready} with pd or por asserted")


async def drive(dut, schedule):
    """Applies the schedule from the present time, every event of one time step together."""
    origin = now()
    elapsed = 0
    for time, name, value in schedule.events:
        if time > elapsed:
            await Timer(time - elapsed, unit="ps")
            elapsed = time
        getattr(dut, name).value = value
    await Timer(schedule.end_ps - elapsed + 1, unit="ps")
    return origin


@cocotb.test()
async def wakeup(dut):
    clocks = read_clocks(os.environ["WASREL_CLOCKS"])
    cases = int(os.environ["WASREL_CASES"])
    seed = int(os.environ["WASREL_SEED"])
    monitor = Monitor(dut, dut._log)
    for task in (monitor.outputs, monitor.clock_rises, monitor.clock_falls, monitor.resets):
        cocotb.start_soon(task())

    results = []
    for index, clock in enumerate(clocks):
        monitor.label = f"{clock.corner} code {clock.code}"
        checks, failures, messages = monitor.checks, monitor.failures, len(monitor.messages)
        schedule = build(clock, cases, random.Random(seed * 1000 + index))
        monitor.en_rises = []
        origin = await drive(dut, schedule)

        # Every en rise against the oscillator's expected edge, case by case.
        rises = [time - origin for time in monitor.en_rises]
        for case in schedule.cases:
            seen = [time for time in rises if case.release_ps <= time <= case.stop_ps]
            expected = [case.wake_ps] if case.wake_ps < case.stop_ps else []
            monitor.check(seen == expected,
                          f"case released at {case.release_ps} ps: en rose at {seen}, expected {expected}")

        results.append({
            "corner": clock.corner,
            "code": clock.code,
            "cases": len(schedule.cases),
            "checks": monitor.checks - checks,
            "failures": monitor.failures - failures,
            "messages": monitor.messages[messages:],
        })

    Path(os.environ["WASREL_RESULT"]).write_text(json.dumps(results, indent=1) + "\n")
