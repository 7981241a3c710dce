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
    values = {name: getattr(dut, name).value for name in logic.OUTPUTS + logic.PINS}
    values["estimate"] = dut.estimate.value
    return values


def record(checker, case):
    with open(os.environ["WHINCHAT_LOGIC_SUMMARY"], "a") as stream:
        stream.write(json.dumps(checker.summary(case)) + "\n")
    for note in checker.notes:
        cocotb.log.warning("%s: %s", case, note)


async def start(dut, calibrate=False, trim=model.TRIM_MID):
    dut.decision.value = 0
    dut.calibrate.value = int(calibrate)
    dut.trim.value = trim
    dut.rst_n.value = 1
    await Timer(2, unit="ns")
    dut.rst_n.value = 0
    cocotb.start_soon(Clock(dut.clk, PERIOD_PS, unit="ps").start())
    await FallingEdge(dut.clk)
    await RisingEdge(dut.clk)
    await Timer(3, unit="ns")
    dut.rst_n.value = 1


async def run(dut, checker, conversions, extra_cycles=0, changes=None):
    """Run until the checker has seen the given number of conversions end, then extra_cycles more cycles.

    changes maps (conversion, cycle) to (delay in ps, calibrate, trim): the pins change that long after the
    falling edge of that cycle, conversions counted from 1 since the bench started.
    """
    changes = changes or {}
    remaining = None
    limit = (conversions - checker.conversions + 2) * logic.CYCLES + extra_cycles
    for _ in range(limit):
        await RisingEdge(dut.clk)
        await ReadOnly()
        checker.rising(outputs(dut))

        await FallingEdge(dut.clk)
        await ReadOnly()
        decision = checker.falling(outputs(dut))
        change = changes.get((checker.taken, checker.cycle))
        if change is not None:
            cocotb.start_soon(set_pins(dut, *change))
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


async def convert(dut, levels, calibrate=False, trim=model.TRIM_MID, gamma=logic.untrimmed):
    await start(dut, calibrate, trim)
    checker = logic.Checker(levels, gamma, logic.SHORT)
    await run(dut, checker, len(levels))
    return checker


async def set_pins(dut, delay_ps, calibrate, trim):
    await Timer(delay_ps, unit="ps")
    dut.calibrate.value = int(calibrate)
    dut.trim.value = trim


# CASES

@cocotb.test()
async def sine_60k(dut):
    record(await convert(dut, logic.sine(300, 59.97e3, phase=0.4)), "sine_60k")


@cocotb.test()
async def sine_95k(dut):
    record(await convert(dut, logic.sine(300, 95.03e3, phase=1.1), trim=3), "sine_95k")


@cocotb.test()
async def dc(dut):
    record(await convert(dut, [700.4] * 100, trim=12), "dc")


@cocotb.test()
async def random(dut):
    record(await convert(dut, logic.band_limited(300, 100e3, SEED), trim=15), "random")


@cocotb.test()
async def step(dut):
    """Full-scale steps both ways, then steps of 300 and 301 codes from the preset and onto its clamps.

    A step that lands more than 300 codes from the preset misses, and the two conversions after it search in full.
    """
    length = 12
    held = [10.5, 1013.5, 10.5, 1013.5, 10.5, 400.5, 680.5, 400.5, 681.5, 360.5, 1016.5, 4.5]
    levels = logic.steps(held, length)
    checker = await convert(dut, levels, trim=0)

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


async def reset_sequence(dut, calibrate, trim, gamma):
    """Resets of one to three cycles, each followed by six conversions from empty history.

    The resets fall in the error search (cycle 8), the full search (15), the result (22), just after the preset
    (5) and in track (3). With calibrate high the seventh conversion calibrates, so the resets in its full search
    and its last cycle fall in the LMS arithmetic.
    """
    await start(dut, calibrate, trim)
    checker = logic.Checker(logic.sine(200, 59.97e3, phase=2.0), gamma, logic.SHORT)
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
    return checker


@cocotb.test()
async def reset(dut):
    record(await reset_sequence(dut, False, 6, logic.untrimmed), "reset")


@cocotb.test()
async def reset_calibrating(dut):
    record(await reset_sequence(dut, True, 10, logic.bridge(1.0125)), "reset_calibrating")


@cocotb.test()
async def calibrate_tone(dut):
    """gamma of 1.0125 at code 8: acquisition moves the trim up, and tracking tries a code, returns and holds."""
    checker = await convert(dut, logic.sine(1200, 59.97e3, phase=0.4), True, model.TRIM_MID, logic.bridge(1.0125))
    record(checker, "calibrate_tone")


@cocotb.test()
async def calibrate_static(dut):
    """A static input leaves the estimate at 1 and the trim where the pins set it."""
    checker = await convert(dut, [600.4] * 420, True, 5, logic.bridge(0.985))
    record(checker, "calibrate_static")


@cocotb.test()
async def calibrate_pins(dut):
    """calibrate and trim[3:0] changed in mid-conversion, in the search, during the arithmetic that follows a
    calibration, and between a trim decision and the track start at which it lands."""
    changes = {
        (20, 8): (3000, True, 2),       # trim ignored while calibrating
        (63, 9): (1500, False, 4),      # calibrate falls before the decided trim lands
        (70, 0): (14000, False, 11),    # trim in the high phase of track
        (77, 16): (9000, True, 13),     # calibrate rises in the full search
        (140, 22): (7000, True, 1),
        (143, 3): (4000, False, 1),     # calibrate falls in the arithmetic after a calibration
        (146, 12): (2000, True, 9),
        (147, 5): (5000, False, 9),     # calibrate low for one conversion only
        (210, 19): (8000, True, 7),
        (300, 23): (2000, False, 14),
    }
    await start(dut, True, model.TRIM_MID)
    checker = logic.Checker(logic.sine(360, 95.03e3, phase=0.7), logic.bridge(0.985), logic.SHORT)
    await run(dut, checker, 360, changes=changes)
    record(checker, "calibrate_pins")
