"""cocotb cases of the GILFI logic bench."""

import json
import os
import random
import sys
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.types import Logic

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import sequencer_checks as checks  # noqa: E402
from gilfi_model.residue import THRESHOLD, comparator_inputs, fold, threshold_distance  # noqa: E402

PERIOD_NS = 2.5
SEED = 20

# Comparator decision time after the strobe rises, and the wrong level it takes once the strobe has
# fallen, so a decision taken at any other time than the strobe's fall reads a wrong level
DECISION_NS = 3.0
RELEASE_NS = 1.0

# Least distance of a level from any decision threshold
MARGIN = 0.005

RANDOM_CONVERSIONS = 32

# Failures listed in the log for each kind of check
LOGGED = 12

INPUTS = ("clk", "rst_n", "start", "mode", "sleep", "dcmp")
TRACED = checks.PHASE_LINES + ("pd", "pd_preamp", "busy", "dout")

# Held by reset: X side at VCM, every other switch open, no strobe or transfer, pd and pd_preamp high
RESET_STATE = {"smp": 0, "cmx": 1, "sx": 1, "az": 1, "fin": 0, "fb": 0, "prf": 0, "rfl": 0, "rfh": 0,
               "cmp_clk": 0, "xfer": 0, "pd": 1, "pd_preamp": 1, "busy": 0, "dout": 0}

# Lines that stay low while no conversion runs
IDLE_LOW = ("smp", "fin", "fb", "prf", "rfl", "rfh", "cmp_clk", "xfer")

MODE_PIN = {6: 1, 1: 0}

# Steps into a conversion at which sleep or reset cuts in, by mode
CUT = {6: 150, 1: 75}


def number(value):
    """A traced value as a whole number, or -1 when any bit is unknown."""
    bits = str(value)
    return int(bits, 2) if bits and set(bits) <= {"0", "1"} else -1


@dataclass
class Conversion:
    origin: int
    samples: int
    level: float
    label: str
    stop: int | None = None

    @property
    def slot(self):
        return checks.SLOT[self.samples]

    @property
    def end(self):
        return self.origin + self.slot if self.stop is None else self.stop

    def decisions(self):
        return [int(value > THRESHOLD) for value in comparator_inputs(self.level, self.samples)]

    def code(self):
        return fold(self.level, self.samples)[1]


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.log = dut._log
        self.edge = -1
        self.trace = {name: [] for name in TRACED}
        self.in_reset = []
        self.conversions = []
        self.expected = []
        self.strobes = 0
        self.failures = {}
        self.checks = 0
        self.random = random.Random(SEED)

    # Bookkeeping
    def count(self, group, failed, what=""):
        self.checks += 1
        if failed:
            self.failures[group] = self.failures.get(group, 0) + 1
            if self.failures[group] <= LOGGED:
                self.log.warning("FAIL %s: %s", group, what)
            elif self.failures[group] == LOGGED + 1:
                self.log.warning("FAIL %s: more failures of this kind are counted, not listed", group)

    def convert(self, origin, samples, level, label):
        conversion = Conversion(origin, samples, level, label)
        self.conversions.append(conversion)
        return conversion

    def expect(self, step, line, value, what):
        self.expected.append((step, line, value, what))

    def active(self, step):
        started = [conversion for conversion in self.conversions if conversion.origin <= step]
        return max(started, key=lambda conversion: conversion.origin) if started else None

    def level(self, samples):
        for _ in range(100):
            level = round(self.random.uniform(0.0, 1.0), 4)
            if threshold_distance(level, samples) >= MARGIN:
                return level
        raise RuntimeError(f"no level {MARGIN * 1e3:.0f} mV from every threshold at M = {samples} in 100 draws")

    # Background tasks
    async def monitor(self):
        handles = [(name, getattr(self.dut, name)) for name in TRACED]
        while True:
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            self.edge += 1
            for name, handle in handles:
                self.trace[name].append(number(handle.value))
            self.in_reset.append(str(self.dut.rst_n.value) != "1")

    async def inits(self):
        while True:
            await RisingEdge(self.dut.fin)
            self.strobes = 0

    async def comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            await Timer(DECISION_NS, "ns")
            decision = 0
            conversion = self.active(self.edge)
            if conversion is not None:
                inputs = comparator_inputs(conversion.level, conversion.samples)
                if self.strobes < len(inputs):
                    decision = int(inputs[self.strobes] > THRESHOLD)
            self.strobes += 1
            dut.dcmp.value = decision
            await FallingEdge(dut.cmp_clk)
            await Timer(RELEASE_NS, "ns")
            dut.dcmp.value = 1 - decision

    # Stimulus; every step below starts just after a falling clock edge
    async def step(self, count=1):
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def until(self, edge):
        while self.edge < edge:
            await FallingEdge(self.dut.clk)

    async def pulse(self, samples, width=2, after=None):
        """Start with the mode pin set for M = samples; return the edge that takes the pulse."""
        self.dut.mode.value = MODE_PIN[samples]
        self.dut.start.value = 1
        taken = self.edge + 1
        await self.step(width)
        self.dut.start.value = 0
        if after is not None:
            self.dut.mode.value = MODE_PIN[after]
        return taken

    async def reset(self, steps=3):
        """Assert rst_n mid-step for some steps and check the reset state; return the edge that releases pd."""
        self.dut.rst_n.value = 0
        await Timer(0.5, "ns")
        for name, value in RESET_STATE.items():
            read = number(getattr(self.dut, name).value)
            self.count("reset state", read != value, f"{name} = {read} in reset at edge {self.edge}")
        await self.step(steps)
        self.dut.rst_n.value = 1
        released = self.edge + 1
        self.expect(released - 1, "pd", 1, "pd high up to the first clock after reset")
        self.expect(released, "pd", 0, "pd falls at the first clock after reset")
        self.expect_preamp_release(released, "after reset")
        return released

    def expect_preamp_release(self, released, what):
        """pd_preamp high from the edge on which pd falls until it falls PREAMP_STEPS edges later."""
        self.expect(released, "pd_preamp", 1, f"pd_preamp held as pd falls {what}")
        self.expect(released + checks.PREAMP_STEPS - 1, "pd_preamp", 1, f"pd_preamp held to the last step {what}")
        self.expect(released + checks.PREAMP_STEPS, "pd_preamp", 0, f"pd_preamp falls 0.4 us after pd {what}")

    async def sleep_one_step(self, what):
        """Raise sleep for exactly one edge and check pd and pd_preamp; return the edge on which pd falls."""
        self.dut.sleep.value = 1
        asleep = self.edge + 1
        await self.step()
        self.dut.sleep.value = 0
        self.expect(asleep, "pd", 1, f"pd high for the one-step sleep {what}")
        self.expect(asleep, "pd_preamp", 1, f"pd_preamp rises with pd for the one-step sleep {what}")
        self.expect(asleep + 1, "pd", 0, f"pd falls after one step {what}")
        self.expect_preamp_release(asleep + 1, what)
        return asleep + 1

    async def idle_after(self, conversion, steps=4):
        await self.until(conversion.origin + conversion.slot + steps)

    # Cases
    async def start_after_reset(self):
        self.log.info("case: start at once after reset")
        released = await self.reset()
        taken = await self.pulse(6)
        conversion = self.convert(released + checks.WAKE_STEPS, 6, self.level(6), "start at once after reset")
        self.expect(taken + 1, "busy", 0, "start held over during the wake count")
        await self.idle_after(conversion)

    async def random_levels(self):
        self.log.info("case: %d random levels in both modes", RANDOM_CONVERSIONS)
        previous = None
        for index in range(RANDOM_CONVERSIONS):
            samples = self.random.choice((6, 1))
            other = 7 - samples
            level = self.level(samples)
            if previous is not None and self.random.random() < 0.4:
                # Held over from a pulse in the previous slot; the mode pin then changes
                taken = self.random.randint(previous.origin + 3, previous.origin + previous.slot)
                await self.until(taken - 1)
                await self.pulse(samples, after=other)
                origin = previous.origin + previous.slot
            else:
                # From idle, with the mode set between slots
                if previous is not None:
                    await self.until(previous.origin + previous.slot + self.random.randint(1, 12))
                origin = await self.pulse(samples, after=self.random.choice((6, 1)))
            previous = self.convert(origin, samples, level, f"random {index}")
            if (index + 1) % 8 == 0:
                self.log.info("  %d conversions given", index + 1)
        await self.idle_after(previous)

    async def start_held_long(self):
        self.log.info("case: start held high for three slots")
        origin = self.edge + 1
        conversion = self.convert(origin, 6, self.level(6), "start held long")
        await self.pulse(6, width=3 * checks.SLOT[6])
        await self.step(2)
        self.count("start held long", self.edge < conversion.origin + conversion.slot, "pulse shorter than a slot")

    async def start_during_conversion(self):
        self.log.info("case: starts during a conversion, with the mode pin changed after each pulse")
        first = self.convert(await self.pulse(6), 6, self.level(6), "before a held fast start")
        await self.until(first.origin + 119)
        await self.pulse(1, after=6)
        second = self.convert(first.origin + first.slot, 1, self.level(1), "held fast start")
        await self.until(second.origin + second.slot - 2)
        await self.pulse(6, after=1)
        third = self.convert(second.origin + second.slot, 6, self.level(6), "held start in the last steps")
        await self.until(third.origin + third.slot - 1)
        await self.pulse(1, after=6)
        fourth = self.convert(third.origin + third.slot, 1, self.level(1), "start at the slot end")
        await self.idle_after(fourth)

    async def mode_changes(self):
        self.log.info("case: mode changes between slots")
        previous = None
        for samples in (1, 6, 1, 6):
            if previous is not None:
                await self.idle_after(previous, 3)
            previous = self.convert(await self.pulse(samples), samples, self.level(samples), "mode change")
        await self.idle_after(previous)

    async def sleep_during_conversion(self, during=6, after=1):
        self.log.info("case: sleep during a conversion at M = %d, then a start at M = %d at once as sleep falls",
                      during, after)
        conversion = self.convert(await self.pulse(during), during, self.level(during), "sleep during it")
        await self.until(conversion.origin + CUT[during])
        self.dut.sleep.value = 1
        end = conversion.origin + conversion.slot
        self.expect(end, "pd", 0, "pd low up to the slot end")
        self.expect(end + 1, "pd", 1, "pd rises once the slot has ended")
        self.expect(end, "pd_preamp", 0, "pd_preamp low up to the slot end")
        self.expect(end + 1, "pd_preamp", 1, "pd_preamp rises with pd")
        await self.until(end + 40)
        self.expect(self.edge, "pd", 1, "pd held while asleep")
        self.dut.sleep.value = 0
        released = self.edge + 1
        self.expect(released, "pd", 0, "pd falls as sleep falls")
        self.expect_preamp_release(released, "after sleep")
        await self.pulse(after)
        conversion = self.convert(released + checks.WAKE_STEPS, after, self.level(after), "start at once after sleep")
        await self.idle_after(conversion)

    async def sleep_during_wake(self):
        self.log.info("case: sleep again during the wake count")
        self.dut.sleep.value = 1
        await self.step(10)
        self.dut.sleep.value = 0
        await self.step(100)
        self.dut.sleep.value = 1
        self.expect(self.edge + 1, "pd", 1, "pd rises again during the wake count")
        self.expect(self.edge, "pd_preamp", 1, "pd_preamp still held 100 steps into the wake count")
        await self.step(50)
        self.dut.sleep.value = 0
        released = self.edge + 1
        self.expect(released, "pd", 0, "pd falls for the second time")
        self.expect_preamp_release(released, "for the second time")
        await self.step(20)
        await self.pulse(6)
        conversion = self.convert(released + checks.WAKE_STEPS, 6, self.level(6), "start after a restarted count")
        await self.idle_after(conversion)

    async def sleep_pulse_after_preamp(self):
        self.log.info("case: a one-step sleep after the preamplifier wakes and before the wake count ends")
        self.dut.sleep.value = 1
        await self.step(10)
        self.dut.sleep.value = 0
        released = self.edge + 1
        self.expect_preamp_release(released, "before the sleep pulse")
        await self.until(released + checks.PREAMP_STEPS + 20)
        released = await self.sleep_one_step("after a one-step sleep")
        self.expect(released - 2, "pd_preamp", 0, "pd_preamp low before the sleep pulse")
        await self.pulse(6)
        conversion = self.convert(released + checks.WAKE_STEPS, 6, self.level(6), "start after a one-step sleep")
        await self.idle_after(conversion)

    async def sleep_pulse_when_awake(self):
        self.log.info("case: a one-step sleep while idle and awake, then a start on the next step")
        await self.step(4)
        released = await self.sleep_one_step("after a one-step sleep while awake")
        self.expect(released - 2, "pd", 0, "pd low before the sleep pulse")
        await self.pulse(6)
        self.expect(released, "busy", 0, "no start on the edge on which pd falls")
        self.expect(released + checks.WAKE_STEPS - 1, "busy", 0, "start held to the end of the wake count")
        conversion = self.convert(released + checks.WAKE_STEPS, 6, self.level(6), "one-step sleep while awake")
        await self.idle_after(conversion)

    async def reset_mid_conversion(self, during=6, after=1):
        self.log.info("case: reset in the middle of a conversion at M = %d, then a start at M = %d", during, after)
        cut = self.convert(await self.pulse(during), during, self.level(during), "cut by reset")
        await self.until(cut.origin + CUT[during])
        cut.stop = self.edge
        released = await self.reset()
        await self.step(20)
        await self.pulse(after)
        conversion = self.convert(released + checks.WAKE_STEPS, after, self.level(after), "start after a reset")
        await self.idle_after(conversion)

    # Checks on the trace
    def check_conversions(self):
        trace = self.trace
        ends = {conversion.origin + conversion.slot for conversion in self.conversions if conversion.stop is None}
        origins = {conversion.origin for conversion in self.conversions}
        groups = {"rfl": "references", "rfh": "references", "cmp_clk": "strobes", "xfer": "transfer window"}
        for conversion in self.conversions:
            first, end = conversion.origin + 1, min(conversion.end, self.edge)
            name = f"{conversion.label} (M = {conversion.samples}, {conversion.level:.4f} V, edge {conversion.origin})"
            windows = checks.expected_windows(conversion.samples, conversion.decisions())
            for line in checks.PHASE_LINES:
                expected = checks.levels(windows[line], 1, end - conversion.origin)
                wrong = checks.edge_faults(expected, trace[line][first:end + 1], first)
                self.checks += len(checks.edges(expected, first))
                for step, value in wrong:
                    self.count(groups.get(line, "phase edges"), True,
                               f"{line} {'rises' if value == 1 else 'falls'} at step {step - conversion.origin} of {name}, "
                               f"edge {'unexpected' if (step, value) not in checks.edges(expected, first) else 'missing'}")

            busy = trace["busy"]
            self.count("busy", any(value != 1 for value in busy[conversion.origin:end]), f"busy drops in {name}")
            if conversion.origin not in ends:
                self.count("busy", busy[conversion.origin - 1] != 0, f"busy not low before {name}")
            if conversion.stop is None and end == conversion.origin + conversion.slot:
                follows = int(end in origins)
                self.count("busy", busy[end] != follows, f"busy = {busy[end]} after {name}")
            self.count("pd", any(value != 0 for value in trace["pd"][conversion.origin:end + 1]), f"pd high in {name}")
            self.count("pd_preamp", any(value != 0 for value in trace["pd_preamp"][conversion.origin:end + 1]),
                       f"pd_preamp high in {name}")

            if conversion.stop is None:
                codes = [trace["dout"][step] for step in range(first, end + 1) if trace["xfer"][step] == 1]
                code = conversion.code()
                self.count("DOUT", not codes or any(value != code for value in codes),
                           f"DOUT {sorted(set(codes))} against the model's {code} in {name}")

        expected = {conversion.origin + checks.FIN_RISE for conversion in self.conversions
                    if conversion.end >= conversion.origin + checks.FIN_RISE}
        started = set(checks.rises(trace["fin"]))
        self.checks += len(expected)
        for step in sorted(expected ^ started):
            self.count("conversions started", True,
                       f"INIT {'missing' if step in expected else 'unexpected'} at edge {step}")

    def check_idle(self):
        inside = set()
        for conversion in self.conversions:
            inside.update(range(conversion.origin + 1, min(conversion.end, self.edge) + 1))
        for line in IDLE_LOW:
            stretch = False
            for step, value in enumerate(self.trace[line]):
                if step in inside:
                    stretch = False
                elif value != 0 and not stretch:
                    stretch = True
                    self.count("idle lines", True, f"{line} = {value} at edge {step} with no conversion running")
            self.checks += 1

    def check_trace(self):
        in_reset = {step for step, held in enumerate(self.in_reset) if held}
        for step, node, closing, opening in checks.gap_faults(self.trace):
            # Reset closes the X side and opens every other switch at once, by design
            if step not in in_reset:
                self.count("gaps", True, f"{closing} closes as {opening} opens on {node} at edge {step}")
        for step, node, on in checks.overlap_faults(self.trace):
            self.count("overlaps", True, f"{' and '.join(on)} on together on {node} at edge {step}")
        for what, step in checks.transfer_faults(self.trace["xfer"], self.trace["fb"]):
            if step not in in_reset:
                self.count("xfer lead", True, f"{what} at edge {step}")
        self.checks += 3 * len(self.trace["fb"])

        # Every pd_preamp edge at its step after the traced pd; the pd edges have checks of their own
        try:
            expected = checks.preamp_levels(self.trace["pd"])
        except ValueError as error:
            self.count("pd_preamp", True, f"no expected pd_preamp: {error}")
        else:
            self.checks += len(checks.edges(expected, 0))
            for step, value in checks.edge_faults(expected, self.trace["pd_preamp"], 0):
                self.count("pd_preamp", True, f"pd_preamp edge to {value} at edge {step} is out of place")

        for step, line, value, what in self.expected:
            read = self.trace[line][step] if step <= self.edge else None
            self.count("case expectations", read != value, f"{what}: {line} = {read} at edge {step}, not {value}")


async def start_clock(dut):
    Clock(dut.clk, PERIOD_NS, "ns").start(start_high=False)


@cocotb.test()
async def checked_conversions(dut):
    """Random levels in both modes and the start, sleep, mode and reset cases, checked step by step."""
    for name in ("rst_n", "start", "mode", "sleep", "dcmp"):
        getattr(dut, name).value = 0
    bench = Bench(dut)
    await start_clock(dut)
    cocotb.start_soon(bench.monitor())
    cocotb.start_soon(bench.inits())
    cocotb.start_soon(bench.comparator())
    await bench.step(4)

    cases = (bench.start_after_reset, bench.random_levels, bench.start_held_long, bench.start_during_conversion,
             bench.mode_changes,
             lambda: bench.sleep_during_conversion(6, 1), lambda: bench.sleep_during_conversion(1, 6),
             bench.sleep_during_wake, bench.sleep_pulse_after_preamp, bench.sleep_pulse_when_awake,
             lambda: bench.reset_mid_conversion(6, 1), lambda: bench.reset_mid_conversion(1, 6))
    for case in cases:
        await case()
        bench.log.info("  done at edge %d, %d conversions so far", bench.edge, len(bench.conversions))

    bench.log.info("checking %d conversions over %d steps", len(bench.conversions), bench.edge + 1)
    bench.check_conversions()
    bench.check_idle()
    bench.check_trace()
    for group, failed in sorted(bench.failures.items()):
        bench.log.info("  %s: %d failed", group, failed)
    failures = sum(bench.failures.values())
    bench.log.info("%d checks, %d failed", bench.checks, failures)
    Path(os.environ["SEQUENCER_RESULT"]).write_text(json.dumps({"failures": failures, "checks": bench.checks}))


@cocotb.test()
async def reset_from_unknown(dut):
    """Every input unknown until rst_n is asserted, then known; every output bit must be 0 or 1 after."""
    for name in INPUTS:
        getattr(dut, name).value = Logic("X")
    await Timer(20, "ns")
    dut.rst_n.value = 0
    await Timer(1, "ns")
    for name in ("start", "mode", "sleep", "dcmp"):
        getattr(dut, name).value = 0
    dut.mode.value = 1
    await start_clock(dut)

    ports = json.loads(os.environ["SEQUENCER_PORTS"])
    handles = {f"{instance}.{name}": getattr(getattr(dut, instance), name)
               for instance, names in ports.items() for name, _ in names}
    unknown = set()

    def sample():
        unknown.update(checks.unknown_bits({name: str(handle.value) for name, handle in handles.items()}))

    sample()
    steps = 0

    async def run(count):
        nonlocal steps
        for _ in range(count):
            await FallingEdge(dut.clk)
            sample()
            steps += 1

    # Reset, the wake count and one conversion in each mode
    await run(4)
    dut.rst_n.value = 1
    await run(checks.WAKE_STEPS + 4)
    for mode in (1, 0):
        dut.mode.value = mode
        dut.start.value = 1
        await run(2)
        dut.start.value = 0
        await run(checks.SLOT[6] + 8)

    dut._log.info("sampled %d output bits at %d steps, unknown: %s",
                  sum(len(str(handle.value)) for handle in handles.values()), steps, sorted(unknown) or "none")
    Path(os.environ["SEQUENCER_RESULT"]).write_text(json.dumps({"unknown_outputs": len(unknown)}))
