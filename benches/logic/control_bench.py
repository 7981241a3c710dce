import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from whinchat import logic, model

PERIOD_PS = 20834
DECISION_PS = 6000  # the comparator's decision time within the low phase
SEED = 1017


def outputs(dut):
    return {name: getattr(dut, name).value for name in logic.OUTPUTS}


def record(checker, case):
    with open(os.environ["WHINCHAT_LOGIC_SUMMARY"], "a") as stream:
        stream.write(json.dumps(checker.summary(case)) + "\n")
    for note in checker.notes:
        cocotb.log.warning("%s: %s", case, note)


async def start(dut):
    dut.decision.value = 0
    dut.rst_n.value = 1
    await Timer(2, unit="ns")
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    await FallingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await Timer(3, unit="ns")
    dut.rst_n.value = 1


async def run(dut, checker, conversions, extra_cycles=0):
    """Run until the checker has seen the given number of conversions end, then extra_cycles more cycles."""
    remaining = None
    limit = (conversions - checker.conversions + 2) * logic.CYCLES + extra_cycles
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        checker.rising(outputs(dut))

        await FallingEdge(dut.clk)
        await ReadOnly()
        decision = checker.falling(outputs(dut))
        if decision is not None:
            await Timer(DECISION_PS, unit="ps")
            dut.decision.value = int(decision)

        if remaining is None and checker.conversions >= conversions:
            remaining = extra_cycles
        if remaining is not None:
            if remaining == 0:
                return
            remaining -= 1
    checker.fail(f"{conversions} conversions did not end within {limit} cycles")


async def convert(dut, levels):
    await start(dut)
    checker = logic.Checker(levels)
    await run(dut, checker, len(levels))
    return checker


# CASES

@cocotb.test()
async def sine_60k(dut):
    record(await convert(dut, logic.sine(300, 59.97e3, phase=0.4)), "sine_60k")


@cocotb.test()
async def sine_95k(dut):
    record(await convert(dut, logic.sine(300, 95.03e3, phase=1.1)), "sine_95k")


@cocotb.test()
async def dc(dut):
    record(await convert(dut, [700.4] * 100), "dc")


@cocotb.test()
async def random(dut):
    record(await convert(dut, logic.band_limited(300, 100e3, SEED)), "random")


@cocotb.test()
async def step(dut):
    """Full-scale steps both ways, then steps of 300 and 301 codes from the preset and onto its clamps.

    A step that lands more than 300 codes from the preset misses, and the two conversions after it search in full.
    """
    length = 12
    held = [10.5, 1013.5, 10.5, 1013.5, 10.5, 400.5, 680.5, 400.5, 681.5, 360.5, 1016.5, 4.5]
    levels = logic.steps(held, length)
    checker = await convert(dut, levels)

    for index in range(1, len(held)):
        first = index * length
        if len(checker.history) < first + 3:
            break
        preset = model.preset_of(int(held[index - 1]), int(held[index - 1]))
        miss = abs(int(held[index]) - preset) > model.MISS_DISTANCE
        meeting, after, second = (conversion for _, conversion in checker.history[first:first + 3])
        recovered = (after.preset is None and second.preset is None) if miss else after.preset is not None
        if not (meeting.fallback and meeting.miss == miss and recovered):
            checker.fail(f"the step from {held[index - 1]} to {held[index]} gave {meeting}, {after}, {second}")
    record(checker, "step")


@cocotb.test()
async def reset(dut):
    """Resets of one to three cycles, each followed by six conversions from empty history.

    The resets fall in the error search (cycle 8), the full search (15), the result (22), just after the preset
    (5) and in track (3).
    """
    await start(dut)
    checker = logic.Checker(logic.sine(200, 59.97e3, phase=2.0))
    # cycles run into a new conversion, length in cycles, delay after the last falling edge in ps
    pulses = [(9, 1, 3000), (15, 2, 12000), (23, 3, 500), (6, 1, 500), (3, 2, 14000)]
    done = 0
    for cycles, length, offset in pulses:
        done += 6
        await run(dut, checker, done, extra_cycles=cycles)

        # RESET IN MID-CONVERSION
        await Timer(offset, unit="ps")
        dut.rst_n.value = 0
        for _ in range(length):
            await FallingEdge(dut.clk)
            await ReadOnly()
            checker.held_in_reset(outputs(dut))
            await RisingEdge(dut.clk)
            await ReadOnly()
            checker.held_in_reset(outputs(dut))
        await Timer(4000, unit="ps")
        dut.rst_n.value = 1
        checker.restart()
    await run(dut, checker, done + 6)
    record(checker, "reset")
