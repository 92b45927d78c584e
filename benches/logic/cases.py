"""Logic bench cases"""

import json
import os
import pickle
from pathlib import Path

import cocotb
import numpy as np

from figures import format_result, held_cycles, lock_time, mean_frequency, on_target, settle_time, target_hz
from harness import HIGH_PS, PERIOD_PS, CaseFailure, Harness, level

COLD_LIMIT_CYCLES = 1250
HOLD_CYCLES = 64
COLD_START_LIMIT_US = 30.0
RELOCK_LIMIT_US = 1.2
RELOCK_BAND_S = 25e-12
RELOCK_CYCLES = 250
COUNT_HZ = 3.125e6
PRESCALE = 16
SETTLE_PERIOD_S = 40e-9
GAIN_TOLERANCE = 0.25
COUNT_CYCLES = {1: 32, 2: 128}
STANDBY_US = 20.0
LOCK_COUNT_CYCLES = 32
WRONG_M_HZ = 12.5e6

ENABLE = 0x01
STANDBY = 0x02
RECALIBRATE = 0x04
LADDER = [(5, 7), (4, 5), (3, 3), (2, 2), (1, 1), (0, 0)]
SWAP_CODES = (0, 1, 5, 6)
DIV2_CODES = (0, 4, 5, 9)

CASES = {}


def case(function):
    CASES[function.__name__] = function
    return function


class Context:
    def __init__(self, dut, params, args):
        self.dut = dut
        self.params = params
        self.args = args
        self.figures = {}
        self.problems = []
        self.harnesses = []

    def harness(self, seed=1, **kwargs):
        bench = Harness(self.dut, self.params, seed=seed, **kwargs)
        self.harnesses.append(bench)
        return bench

    def check(self, condition, message):
        if not condition:
            self.problems.append(message)
        return condition


# common steps

def cycles_of_us(time_us):
    return round(time_us * 1e6 / PERIOD_PS)


def since(bench, time_ps):
    return [record for record in bench.records if record.time_ps >= time_ps]


def locked_held(bench, count=HOLD_CYCLES):
    return held_cycles(record.locked for record in bench.records[-count:]) >= count


async def cold_lock(ctx, bench, code, limit=COLD_LIMIT_CYCLES):
    """Enable the loop at code k and return the lock time in s once locked has held 64 cycles."""
    await enable(ctx, bench, code)
    return await wait_lock(ctx, bench, limit)


async def enable(ctx, bench, code):
    """Write TUNING_GAIN if the case sets it, then TARGET, then CONTROL.enable."""
    if "tuning_gain" in ctx.args:
        await bench.write("gain", ctx.args["tuning_gain"])
    await bench.write("target", code)
    await bench.write("control", ENABLE)


async def wait_lock(ctx, bench, limit=COLD_LIMIT_CYCLES):
    """Return the lock time in s from reset release once locked has held 64 cycles."""
    used = bench.count - bench.release_count
    try:
        await bench.until(lambda record: locked_held(bench), limit - used, "lock held 64 cycles")
    except CaseFailure:
        ctx.figures["lock_us"] = float("inf")
        ctx.figures["right"] = 0
        raise
    samples = [(record.time_ps * 1e-12, record.locked) for record in since(bench, bench.release_ps)]
    return lock_time(samples, bench.release_ps * 1e-12)


def final_frequency(bench):
    return mean_frequency(record.cycle.frequency_hz for record in bench.records)


async def check_locked_on(ctx, bench, code):
    """Check frequency, RESULT and STATUS of a loop locked at code k."""
    frequency = final_frequency(bench)
    right = on_target(frequency, code)
    ctx.figures["frequency_mhz"] = frequency / 1e6
    ctx.figures["right"] = int(right)
    ctx.check(right, f"locked at {frequency / 1e6:.3f} MHz, target {target_hz(code) / 1e6:.0f} MHz")

    result = await bench.read("result")
    swap, div2 = result >> 4 & 1, result >> 5 & 1
    ctx.check(swap == int(code in SWAP_CODES), f"RESULT.swap {swap} at code {code}")
    ctx.check(div2 == int(code in DIV2_CODES), f"RESULT.div2 {div2} at code {code}")
    ctx.check(result & 15 == bench.records[-1].controls.band, "RESULT.band is not the band driven")

    status = await bench.status()
    ctx.check(status["state"] == 4 and status["locked"] == 1, f"STATUS reads state {status['state']}, locked {status['locked']}")


async def enter_standby(ctx, bench):
    """Put the loop in standby and check that the pumps stop before the ring."""
    before = bench.records[-1].controls
    await bench.write("control", ENABLE | STANDBY)
    request_ps = bench.request_ps
    await bench.cycles(4)
    stops = [record for record in since(bench, request_ps) if record.early.run == 0]
    if not stops:
        raise CaseFailure("run still high four cycles after the standby write")
    ctx.check(not (stops[0].early.pp_en or stops[0].early.pi_en), "run fell before the pumps were off")
    now = bench.records[-1].controls
    ctx.check(not (now.pp_en or now.pi_en or now.pd_en), "pumps or detector on in standby")
    ctx.check((now.band, now.swap, now.div2) == (before.band, before.swap, before.div2),
              "band, swap or div2 changed in standby")
    ctx.check(now.preset == 0 and now.cal == 0, "preset or cal in standby")
    status = await bench.status()
    ctx.check(status["state"] == 6, f"STATUS reads state {status['state']} in standby")


async def wake(bench):
    """Clear standby and return the time of the request in ps."""
    await bench.write("control", ENABLE)
    return bench.request_ps


def relock_figure(bench, wake_ps):
    """Return the relock time in us from wake_ps, inf if the phase never settles."""
    samples = [(record.time_ps * 1e-12, record.cycle.error_s)
               for record in since(bench, wake_ps) if record.controls.run == 1]
    settled = settle_time(samples, wake_ps * 1e-12, RELOCK_BAND_S)
    return float("inf") if settled is None else settled * 1e6


def calibration_pulses(records):
    """Return the signed lengths in reference cycles of the calibration pulses, up positive; a period
    whose pulse ended on its falling edge counts for the time clk_ref is high, 0.2 of a cycle."""
    pulses = []
    previous = 0
    for record in records:
        controls = record.controls
        level = controls.cal_up - controls.cal_dn
        if level and level != previous:
            pulses.append(0)
        if level:
            pulses[-1] += level * (HIGH_PS / PERIOD_PS if record.cal_cut else 1)
        previous = 0 if record.cal_cut else level
    return pulses


def failed_once(records):
    """Return True when the ring stopped after it first ran, which in a cold start is FAIL."""
    started = False
    for record in records:
        if record.controls.run:
            started = True
        elif started:
            return True
    return False


async def watch_measurement(ctx, bench):
    """Keep the number of calibration pulses given when the logic takes its measurement."""
    before = 0
    while True:
        await bench.tick.wait()
        now = level(ctx.dut.measured)
        if now == 1 and before != 1 and "measured_step" not in ctx.figures:
            ctx.figures["measured_step"] = len(calibration_pulses(since(bench, bench.release_ps)))
        before = now


async def check_calibration(ctx, bench):
    """Record the calibration pulses and the step gain that the logic reports."""
    records = since(bench, bench.release_ps)
    pulses = calibration_pulses(records)
    ctx.figures["steps"] = len(pulses)
    for index, pulse in enumerate(pulses, 1):
        ctx.figures[f"step_{index}_cycles"] = pulse
    step = await bench.read("step")
    measure = await bench.read("measure")
    ctx.figures["step_gain"] = step / 16
    ctx.figures["measured"] = measure & 1
    ctx.figures["clamped"] = measure >> 1 & 1
    ctx.figures["doubled"] = measure >> 2 & 1
    ctx.check(not failed_once(records), "the loop passed through FAIL")
    if "clamped_gain" in ctx.args:
        ctx.check(step == ctx.args["clamped_gain"] and measure & 3 == 3,
                  f"step gain {step}/16 with flags {measure}, not clamped to {ctx.args['clamped_gain']}/16")

    # a measurement is of its own step's direction
    if measure & 3 == 1 and "up_counts" in ctx.args:
        measured_step = int(ctx.figures.get("measured_step", 0))
        if ctx.check(1 <= measured_step <= len(pulses), f"measured after {measured_step} of {len(pulses)} steps"):
            counts = ctx.args["up_counts"] if pulses[measured_step - 1] > 0 else ctx.args["down_counts"]
            ctx.figures["gain_error"] = step / 16 * counts - 1
            ctx.check(abs(ctx.figures["gain_error"]) <= GAIN_TOLERANCE,
                      f"measured gain {step / 16:g} against {1 / counts:.3f} cycles a count")


def ladder_of(records):
    """Return the gear pairs that the enabled pumps went through, in order, without repeats."""
    steps = []
    for record in records:
        controls = record.controls
        if controls.pp_en or controls.pi_en:
            pair = (controls.gear_p, controls.gear_i)
            if not steps or steps[-1] != pair:
                steps.append(pair)
    return steps


# cases

@case
async def cold(ctx):
    code = ctx.args["code"]
    bench = ctx.harness(seed=ctx.args.get("seed", 1))
    await bench.start()
    cocotb.start_soon(watch_measurement(ctx, bench))
    try:
        lock_s = await cold_lock(ctx, bench, code, ctx.args.get("limit", COLD_LIMIT_CYCLES))
    finally:
        await check_calibration(ctx, bench)
    ctx.figures["lock_us"] = lock_s * 1e6
    await check_locked_on(ctx, bench, code)
    if ctx.args.get("budget", True):
        ctx.check(lock_s * 1e6 <= COLD_START_LIMIT_US, f"lock after {lock_s * 1e6:.2f} us")


async def force_count_phase(bench, phase):
    """Place the prescaler so that the count opening on the second edge from now starts at phase.

    The model stands at the next reference edge, and the count opens one period later."""
    loop = bench.loop
    advance = loop.params.frequency_hz(loop.controls.band, loop.vint_v) * SETTLE_PERIOD_S / PRESCALE
    loop.force(prescaler_phase=(phase - advance) % 1.0)


@case
async def forced_start(ctx):
    code = ctx.args["code"]
    phases = list(ctx.args.get("phases", []))
    bench = ctx.harness(seed=ctx.args.get("seed", 1))
    await bench.start()
    cocotb.start_soon(watch_measurement(ctx, bench))
    await enable(ctx, bench, code)

    # set the first count's error and phase as STEP begins
    await bench.until(lambda record: record.controls.cal and not record.controls.preset, COLD_LIMIT_CYCLES,
                      "entry to STEP")
    loop = bench.loop
    error_hz = ctx.args["error_counts"] * COUNT_HZ
    loop.force(vint_v=ctx.params.vint_for(loop.controls.band, target_hz(code) + error_hz))
    if phases:
        await force_count_phase(bench, phases.pop(0))

    # give each later count its phase as its calibration pulse ends
    stepping = 0
    for _ in range(COLD_LIMIT_CYCLES):
        if locked_held(bench) or not phases:
            break
        await bench.cycles(1)
        controls = bench.records[-1].controls
        if stepping and not (controls.cal_up or controls.cal_dn):
            await force_count_phase(bench, phases.pop(0))
        stepping = controls.cal_up or controls.cal_dn

    try:
        lock_s = await wait_lock(ctx, bench)
    finally:
        await check_calibration(ctx, bench)
    ctx.figures["lock_us"] = lock_s * 1e6
    await check_locked_on(ctx, bench, code)
    if ctx.args.get("budget", True):
        ctx.check(lock_s * 1e6 <= COLD_START_LIMIT_US, f"lock after {lock_s * 1e6:.2f} us")


@case
async def half_counts(ctx):
    code = ctx.args["code"]
    dut = ctx.dut
    bench = ctx.harness()
    await bench.start()
    await enable(ctx, bench, code)

    # read each count of BAND and STEP as the sequencer takes it, against the ring's frequency
    worst = 0.0
    odd = 0
    readings = 0
    while readings < ctx.args.get("readings", 6):
        await bench.until(lambda record: level(dut.count_ready) == 1, COLD_LIMIT_CYCLES, "a count")
        state = level(dut.state)
        if state not in COUNT_CYCLES:
            break
        reading = level(dut.count)
        frequency = bench.records[-1].cycle.frequency_hz
        expected = 2 * frequency * COUNT_CYCLES[state] * SETTLE_PERIOD_S / PRESCALE
        worst = max(worst, abs(reading - expected))
        odd += reading % 2
        readings += 1
    ctx.figures["readings"] = readings
    ctx.figures["worst_half_counts"] = worst
    ctx.figures["odd_readings"] = odd
    ctx.check(readings >= 5, f"{readings} counts read")
    ctx.check(worst < 1.0, f"a reading {worst:.2f} half-counts from the ring's frequency")
    ctx.check(odd > 0, "no reading is odd, so the counts are whole")


@case
async def refused(ctx):
    code = ctx.args["code"]
    bench = ctx.harness()
    await bench.start()
    await cold_lock(ctx, bench, code)
    start_ps = bench.now_ps()
    for bad in (2, 7, 10, 11, 12, 13, 14, 15):
        await bench.write("target", bad)
        status = await bench.status()
        kept = await bench.read("target")
        ctx.check(status["refused"] == 1, f"code {bad} not refused")
        ctx.check(kept & 15 == code, f"TARGET reads {kept} after code {bad}")
        await bench.write("status", 0x08)
        status = await bench.status()
        ctx.check(status["refused"] == 0, "STATUS.refused not cleared by a write of 1")
    await bench.cycles(4)
    ctx.check(all(record.locked for record in since(bench, start_ps)), "lock dropped on a refused code")
    await check_locked_on(ctx, bench, code)


@case
async def unreachable(ctx):
    code = ctx.args["code"]
    bench = ctx.harness()
    await bench.start()
    await bench.write("target", code)
    await bench.write("control", ENABLE)
    await bench.cycles(COLD_LIMIT_CYCLES - (bench.count - bench.release_count))
    status = await bench.status()
    ctx.figures["state"] = status["state"]
    ctx.check(status["state"] == 5, f"STATUS reads state {status['state']}, not FAIL")
    ctx.check(status["cal_fail"] == 1, "STATUS.cal_fail not set")
    ctx.check(not any(record.locked for record in bench.records), "locked rose on an unreachable target")
    ctx.check(status["locked"] == 0, "STATUS.locked set")

    # a railed vint may give a measurement, but only a clamped one
    step = await bench.read("step")
    measure = await bench.read("measure")
    ctx.figures["step_gain"] = step / 16
    ctx.figures["measured"] = measure & 1
    ctx.check(4 <= step <= 64, f"step gain {step / 16:g} outside 0.25 to 4 times TUNING_GAIN")


@case
async def ladder(ctx):
    code = ctx.args["code"]
    bench = ctx.harness()
    await bench.start()
    lock_s = await cold_lock(ctx, bench, code)
    ctx.figures["lock_us"] = lock_s * 1e6
    records = since(bench, bench.release_ps)
    steps = ladder_of(records)
    ctx.check(steps[:len(LADDER)] == LADDER, f"gear ladder {steps}")

    # count the cycles at (x1, x1) before the first lock
    first = next(index for index, record in enumerate(records) if record.locked)
    at_x1 = 0
    while at_x1 < first:
        controls = records[first - 1 - at_x1].controls
        if (controls.gear_p, controls.gear_i) != (0, 0) or not controls.pp_en:
            break
        at_x1 += 1
    ctx.figures["cycles_at_x1"] = at_x1
    ctx.check(at_x1 >= LOCK_COUNT_CYCLES, f"locked after {at_x1} cycles at (x1, x1)")
    await check_locked_on(ctx, bench, code)


@case
async def relock(ctx):
    code = ctx.args["code"]
    standby_us = ctx.args.get("standby_us", STANDBY_US)
    ctx.figures["relock_us"] = float("inf")
    bench = ctx.harness(seed=ctx.args.get("seed", 1))
    await bench.start()
    await cold_lock(ctx, bench, code)

    # a first standby and wake, then standby again during the relock
    after_wake_us = ctx.args.get("after_wake_us")
    if after_wake_us is not None:
        await enter_standby(ctx, bench)
        await bench.cycles(cycles_of_us(standby_us))
        first_wake_ps = await wake(bench)
        await bench.wait_ps(round(after_wake_us * 1e6) - (bench.now_ps() - first_wake_ps))
        status = await bench.status()
        ctx.figures["state_at_standby"] = status["state"]
        ctx.check(status["state"] == 3, f"state {status['state']} at the second standby, not TRACK")

    await enter_standby(ctx, bench)
    await bench.cycles(cycles_of_us(standby_us))
    wake_ps = await wake(bench)
    try:
        await bench.until(lambda record: locked_held(bench), RELOCK_CYCLES, "lock held after wake")
    except CaseFailure as failure:
        ctx.problems.append(str(failure))
        await bench.cycles(max(0, RELOCK_CYCLES - len(since(bench, wake_ps))))

    # wake into TRACK at x1 on pump_i
    after = since(bench, wake_ps)
    relock_us = relock_figure(bench, wake_ps)
    ctx.figures["relock_us"] = relock_us
    ctx.check(relock_us <= RELOCK_LIMIT_US, f"relock in {relock_us:.3f} us")
    ctx.check(not any(record.controls.cal for record in after), "wake went through calibration")
    ctx.check(all(record.controls.gear_i == 0 for record in after), "pump_i left x1 after wake")
    steps = ladder_of(after)
    ctx.check(steps[:1] == [(5, 0)], f"relock ladder {steps}")
    if bench.records[-1].locked:
        await check_locked_on(ctx, bench, code)


@case
async def standby_track(ctx):
    code = ctx.args["code"]
    bench = ctx.harness()
    await bench.start()
    await bench.write("target", code)
    await bench.write("control", ENABLE)
    await bench.until(lambda record: record.controls.pp_en == 1, COLD_LIMIT_CYCLES, "pumps on in TRACK")
    await bench.cycles(4)
    status = await bench.status()
    ctx.check(status["state"] == 3, f"state {status['state']} at standby, not TRACK")
    await enter_standby(ctx, bench)
    await bench.cycles(cycles_of_us(2.0))
    wake_ps = await wake(bench)
    await bench.until(lambda record: locked_held(bench), COLD_LIMIT_CYCLES, "lock held after wake")

    # the whole acquisition ladder, with no calibration
    after = since(bench, wake_ps)
    steps = ladder_of(after)
    ctx.check(steps[:len(LADDER)] == LADDER, f"ladder after wake {steps}")
    ctx.check(not any(record.controls.cal for record in after), "wake went through calibration")
    await check_locked_on(ctx, bench, code)


async def wake_through_band(ctx, bench, code, wake_ps):
    await bench.until(lambda record: locked_held(bench), COLD_LIMIT_CYCLES, "lock held after wake")
    after = since(bench, wake_ps)
    ctx.check(any(record.controls.cal for record in after), "wake skipped calibration")
    first_band = next((record for record in after if record.controls.cal), None)
    if first_band is not None:
        ctx.check(first_band.controls.preset == 1, "calibration after wake without preset")
    await check_locked_on(ctx, bench, code)


@case
async def target_in_standby(ctx):
    code, new_code = ctx.args["code"], ctx.args["new_code"]
    bench = ctx.harness()
    await bench.start()
    await cold_lock(ctx, bench, code)
    await enter_standby(ctx, bench)
    await bench.write("target", new_code)
    await bench.cycles(cycles_of_us(2.0))
    wake_ps = await wake(bench)
    await wake_through_band(ctx, bench, new_code, wake_ps)


@case
async def long_standby(ctx):
    code = ctx.args["code"]
    bench = ctx.harness()
    await bench.start()
    await cold_lock(ctx, bench, code)
    await enter_standby(ctx, bench)
    await bench.cycles(cycles_of_us(ctx.args["standby_us"]))
    wake_ps = await wake(bench)
    await wake_through_band(ctx, bench, code, wake_ps)


@case
async def reference_loss(ctx):
    code = ctx.args["code"]
    dut = ctx.dut
    bench = ctx.harness()
    await bench.start()
    await cold_lock(ctx, bench, code)

    # stop fs after a falling reference edge, then trip the timer five periods later
    await bench.cycles(1)
    await bench.wait_ps(25_000)
    bench.stop_reference()
    await bench.wait_ps(5 * PERIOD_PS)
    dut.ref_lost.value = 1
    await bench.wait_ps(1_000)
    ctx.check(level(dut.locked) == 0, "locked still high 1 ns after ref_lost with no clock")
    ctx.check(level(dut.pp_en) == 0 and level(dut.pi_en) == 0, "pumps enabled 1 ns after ref_lost with no clock")
    await bench.wait_ps(5 * PERIOD_PS)
    ctx.check(level(dut.locked) == 0, "locked high while the reference is absent")

    # reference back, ref_lost held over three edges
    bench.start_reference()
    return_ps = bench.now_ps()
    await bench.cycles(3)
    for record in since(bench, return_ps):
        pumps = [controls.pp_en or controls.pi_en for controls in (record.early, record.controls)]
        ctx.check(not any(pumps), f"pumps enabled at {record.time_ps / 1e6:.3f} us under ref_lost")
    dut.ref_lost.value = 0
    first = await bench.status()
    await bench.cycles(16)
    second = await bench.status()
    ctx.check(first["ref_lost"] == 1 and second["ref_lost"] == 1, "STATUS.ref_lost not held")

    # lock again and clear the sticky bit
    try:
        await bench.until(lambda record: locked_held(bench), COLD_LIMIT_CYCLES, "lock held after the reference returned")
        samples = [(record.time_ps * 1e-12, record.locked) for record in since(bench, return_ps)]
        ctx.figures["relock_us"] = lock_time(samples, return_ps * 1e-12) * 1e6
    except CaseFailure as failure:
        ctx.problems.append(str(failure))
    status = await bench.status()
    ctx.check(status["ref_lost"] == 1, "STATUS.ref_lost cleared without a write")
    await bench.write("status", 0x10)
    status = await bench.status()
    ctx.check(status["ref_lost"] == 0, "STATUS.ref_lost not cleared by a write of 1")


@case
async def wrong_m(ctx):
    code, forced_code = ctx.args["code"], ctx.args["forced_code"]
    bench = ctx.harness()
    await bench.start()
    await cold_lock(ctx, bench, code)

    # move the ring to the other M of the same swap and div2
    record = bench.records[-1]
    shift_v = (target_hz(forced_code) - record.cycle.frequency_hz) / ctx.params.kvco_i_hz_per_v
    bench.loop.force(vint_v=record.cycle.vint_v + shift_v)
    force_ps = bench.now_ps()
    await bench.cycles(4)
    ctx.figures["forced_mhz"] = bench.records[-1].cycle.frequency_hz / 1e6
    ctx.check(abs(bench.records[-1].cycle.frequency_hz - target_hz(forced_code)) < WRONG_M_HZ,
              "the model did not take the forced frequency")

    def settled(record):
        return locked_held(bench) and on_target(final_frequency(bench), code)

    try:
        await bench.until(settled, 2 * COLD_LIMIT_CYCLES, "lock held on the target after the forced M")
    except CaseFailure as failure:
        ctx.problems.append(str(failure))

    # count every rise of locked away from the target
    after = since(bench, force_ps)
    rises = [current for previous, current in zip(after, after[1:]) if current.locked and not previous.locked]
    wrong = [record for record in rises if abs(record.cycle.frequency_hz - target_hz(code)) > WRONG_M_HZ]
    ctx.figures["wrong_locks"] = len(wrong)
    ctx.figures["recalibrated"] = int(any(record.controls.cal for record in after))
    ctx.check(not wrong, f"locked rose {len(wrong)} times on the wrong M")
    ctx.check(ctx.figures["recalibrated"] == 1, "no count ran after the forced M")
    if bench.records[-1].locked:
        await check_locked_on(ctx, bench, code)


@case
async def register_port(ctx):
    bench = ctx.harness()
    await bench.start()
    rng = np.random.default_rng(ctx.args.get("seed", 7))

    # reset values
    gain = await bench.read("gain")
    window = await bench.read("window")
    ctx.check(gain == 16, f"TUNING_GAIN resets to {gain}")
    ctx.check(window == 0x48, f"TUNING_WINDOW resets to {window:#04x}")

    # the step gain in use is TUNING_GAIN until a measurement, and ignores writes
    step = await bench.read("step")
    measure = await bench.read("measure")
    ctx.check(step == 16 and measure == 0, f"step gain {step:#04x} and flags {measure:#04x} after reset")
    await bench.write("gain", 0x25)
    await bench.write("step", 0x90)
    await bench.write("measure", 0x03)
    step = await bench.read("step")
    measure = await bench.read("measure")
    ctx.check(step == 0x25, f"step gain reads {step:#04x} with TUNING_GAIN at 0x25")
    ctx.check(measure == 0, f"a write set the measurement flags to {measure:#04x}")

    for bus_period_ps in ctx.args.get("bus_periods_ps", [30_030]):
        bench.bus_period_ps = bus_period_ps

        # read back what was written
        for _ in range(ctx.args.get("accesses", 12)):
            name = ("target", "gain", "window")[rng.integers(3)]
            if name == "target":
                value = int(rng.choice([0, 1, 3, 4, 5, 6, 8, 9]))
            else:
                value = int(rng.integers(1, 256))
            await bench.write(name, value)
            back = await bench.read(name)
            mask = 15 if name == "target" else 255
            ctx.check(back & mask == value, f"{name} reads {back:#04x} after {value:#04x} at a {bus_period_ps} ps bus")

        # control, status and result
        await bench.write("control", RECALIBRATE)
        control = await bench.read("control")
        ctx.check(control & 7 == 0, f"CONTROL reads {control:#04x} after a recalibrate while disabled")
        result = await bench.read("result")
        await bench.write("result", result ^ 0x3F)
        again = await bench.read("result")
        ctx.check(again == result, "a write changed RESULT")
        await bench.write("status", 0x1A)
        status = await bench.status()
        ctx.check(status["refused"] == 0 and status["lost"] == 0 and status["ref_lost"] == 0,
                  "sticky bits set after a clear")
        ctx.check(status["state"] == 0, f"state {status['state']} while disabled")
    await bench.write("gain", 16)
    await bench.write("window", 0x48)
    ctx.figures["accesses"] = bench.accesses


# cocotb entry

@cocotb.test()
async def logic_case(dut):
    name = os.environ["LOGIC_CASE"]
    args = json.loads(os.environ.get("LOGIC_ARGS", "{}"))
    with open(os.environ["LOGIC_PARAMS"], "rb") as handle:
        params = pickle.load(handle)
    ctx = Context(dut, params, args)
    try:
        await CASES[name](ctx)
    except CaseFailure as failure:
        ctx.problems.append(str(failure))
    for bench in ctx.harnesses:
        ctx.problems.extend(bench.faults[:3])
    verdict = "fail" if ctx.problems else "pass"
    text = format_result(name, verdict, "; ".join(ctx.problems), ctx.figures)
    Path(os.environ["LOGIC_RESULT"]).write_text(text)
