"""Loop model around hasp_ctrl in cocotb"""

import copy
import dataclasses
import heapq
import itertools
from dataclasses import dataclass

import cocotb
import cocotb.utils
from cocotb.triggers import Edge, Event, Lock, Timer

from model.loop import Controls, Loop

PERIOD_PS = 40_000
# clk_ref from hasp_div5 is high for one fs period, the first 8 ns of its 40
HIGH_PS = 8_000
EDGE_PS = 4_000
BUS_PERIOD_PS = 30_030
BUS_PHASE_PS = 7_300
BUS_TICKS = 64
RESET_CYCLES = 4
GEAR_P_TOP = 5

ADDRESS = {"target": 0, "control": 1, "status": 2, "result": 3, "gain": 4, "window": 5, "step": 6,
           "measure": 7}
CONTROL_NAMES = tuple(Controls.__dataclass_fields__)
ENABLE_NAMES = ("pd_en", "pp_en", "pi_en")
# a calibration pulse starts on a rising edge and may end on either edge
PULSE_NAMES = ("cal_up", "cal_dn")


class CaseFailure(Exception):
    """A check of the case failed."""


def level(handle):
    """Return the integer on handle, or None if any bit is x or z."""
    try:
        return int(handle.value)
    except ValueError:
        return None


def _before(edges, time_ps):
    return [(round(time_s * 1e12), value) for time_s, value in edges if round(time_s * 1e12) <= time_ps]


@dataclass
class Record:
    time_ps: int
    controls: Controls
    locked: int
    ref_lost: int
    cycle: object
    early: Controls
    # the calibration pulse of this period ended on its falling edge
    cal_cut: bool = False


class Harness:
    def __init__(self, dut, params, seed=1, vint_v=None, phase_s=0.0):
        self.dut = dut
        self.params = params
        self.loop = Loop(params, seed=seed, vint_v=vint_v, phase_s=phase_s)
        self.records = []
        self.faults = []
        self.count = 0
        self.reference_running = True
        self.tick = Event()
        self.bus_lock = Lock()
        self.queue = []
        self.order = itertools.count()
        self.release_ps = None
        self.release_count = None
        self.request_ps = None
        self.bus_period_ps = BUS_PERIOD_PS
        self.accesses = 0

    # start-up

    async def start(self):
        dut = self.dut
        for name in ("clk_ref", "clk_pre", "fb", "wide", "ref_lost", "reg_req", "reg_we"):
            getattr(dut, name).value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.rst_n.value = 0
        cocotb.start_soon(self._drive())
        cocotb.start_soon(self._watch_port())

        # release reset halfway between reference edges
        await self.cycles(RESET_CYCLES)
        await Timer(PERIOD_PS // 2, "ps")
        dut.rst_n.value = 1
        self.release_ps = self.now_ps()
        self.release_count = self.count

    def now_ps(self):
        return cocotb.utils.get_sim_time("ps")

    # reference edges and the model

    def _push(self, time_ps, name, value):
        heapq.heappush(self.queue, (time_ps, next(self.order), name, value))

    async def _run_queue(self, until_ps):
        while self.queue and self.queue[0][0] < until_ps:
            time_ps, _, name, value = heapq.heappop(self.queue)
            now = self.now_ps()
            if time_ps > now:
                await Timer(time_ps - now, "ps")
            getattr(self.dut, name).value = value
        now = self.now_ps()
        if until_ps > now:
            await Timer(until_ps - now, "ps")

    def read_controls(self):
        values = {}
        for name in CONTROL_NAMES:
            value = level(getattr(self.dut, name))
            if value is None:
                self.faults.append(f"{name} unknown at {self.now_ps() / 1e6:.3f} us")
                value = 0
            values[name] = value
        return Controls(**values)

    def _model_controls(self, controls, ref_lost):
        # The pumps take ref_lost directly, and the model's detector has no notion of a missing
        # reference, so both are switched off in the model while the reference is absent.
        seen = dataclasses.replace(controls)
        if seen.gear_p > GEAR_P_TOP:
            self.faults.append(f"gear_p {seen.gear_p} beyond x32 at {self.now_ps() / 1e6:.3f} us")
            seen.gear_p = GEAR_P_TOP
        if ref_lost or not self.reference_running:
            seen.pp_en = seen.pi_en = seen.cal_up = seen.cal_dn = 0
        if not self.reference_running:
            seen.pd_en = 0
        return seen

    async def _drive(self):
        dut = self.dut
        applied = Controls()
        while True:
            edge_ps = EDGE_PS + self.count * PERIOD_PS
            fall_ps = edge_ps + HIGH_PS
            await self._run_queue(edge_ps)
            if self.reference_running:
                dut.clk_ref.value = 1
            await Timer(1, "ps")

            # The enables change on the falling edge, so the period up to it is run on a
            # copy of the model with the old enables, which hold until then.
            early = self.read_controls()
            ahead = self._model_controls(early, level(dut.ref_lost) or 0)
            for name in ENABLE_NAMES:
                setattr(ahead, name, getattr(applied, name))
            preview = copy.deepcopy(self.loop).period(ahead)
            self._schedule(edge_ps, preview, first_half=True)

            await self._run_queue(fall_ps)
            if self.reference_running:
                dut.clk_ref.value = 0
            await Timer(1, "ps")

            # sample the logic after both of its edges
            controls = self.read_controls()
            locked = level(dut.locked)
            if locked is None:
                self.faults.append(f"locked unknown at {self.now_ps() / 1e6:.3f} us")
                locked = 0
            if locked and (controls.gear_p or controls.gear_i):
                self.faults.append(
                    f"locked at gears ({controls.gear_p}, {controls.gear_i}) at {edge_ps / 1e6:.3f} us")
            changed = [name for name in CONTROL_NAMES
                       if name not in ENABLE_NAMES + PULSE_NAMES and getattr(controls, name) != getattr(early, name)]
            changed += [name for name in PULSE_NAMES if getattr(controls, name) > getattr(early, name)]
            if changed:
                self.faults.append(f"{', '.join(changed)} changed off the rising edge at {edge_ps / 1e6:.3f} us")
            ref_lost = level(dut.ref_lost) or 0

            # run the model over the whole period, with a pulse that fell on the falling edge ending there
            cut = any(getattr(controls, name) < getattr(early, name) for name in PULSE_NAMES)
            for name in PULSE_NAMES:
                setattr(controls, name, getattr(early, name))
            applied = self._model_controls(controls, ref_lost)
            cycle = self.loop.period(dataclasses.replace(applied), enable_delay_s=HIGH_PS * 1e-12,
                                     cal_end_s=HIGH_PS * 1e-12 if cut else None)
            if _before(preview.fb_edges, fall_ps) != _before(cycle.fb_edges, fall_ps):
                self.faults.append(f"model preview differs from its period at {edge_ps / 1e6:.3f} us")
            self._schedule(edge_ps, cycle, first_half=False)
            self.records.append(Record(edge_ps, controls, locked, ref_lost, cycle, early, cut))
            self.count += 1

            # wake the cases
            tick, self.tick = self.tick, Event()
            tick.set()

    def _schedule(self, edge_ps, cycle, first_half):
        fall_ps = edge_ps + HIGH_PS
        now_ps = self.now_ps()

        def wanted(time_ps):
            return time_ps <= fall_ps if first_half else time_ps > fall_ps

        if self.reference_running:
            for time_s, value in cycle.fb_edges:
                time_ps = round(time_s * 1e12)
                if wanted(time_ps):
                    self._push(max(now_ps, time_ps), "fb", int(value))
            if not first_half:
                self._push(now_ps, "wide", int(cycle.wide))

        # clk_pre falls halfway to its next rise, which is 16 ring cycles away
        if cycle.prescaler_edges:
            half_ps = round(8.0 / cycle.frequency_hz * 1e12)
            for time_s in cycle.prescaler_edges:
                rise_ps = round(time_s * 1e12)
                if wanted(rise_ps):
                    self._push(max(now_ps, rise_ps), "clk_pre", 1)
                    self._push(max(now_ps, rise_ps) + half_ps, "clk_pre", 0)

    def stop_reference(self):
        """Stop clk_ref and fb where they are, as a lost fs does."""
        self.reference_running = False
        self.queue = [event for event in self.queue if event[2] not in ("fb", "wide")]
        heapq.heapify(self.queue)

    def start_reference(self):
        self.reference_running = True

    # waiting

    async def cycles(self, count):
        for _ in range(count):
            await self.tick.wait()

    async def until(self, condition, limit, what):
        """Wait for condition(record) on a reference edge, failing after limit edges."""
        for _ in range(limit):
            await self.tick.wait()
            if condition(self.records[-1]):
                return self.records[-1]
        raise CaseFailure(f"no {what} within {limit} reference cycles")

    async def wait_ps(self, time_ps):
        await Timer(time_ps, "ps")

    # register port

    async def _watch_port(self):
        dut = self.dut
        while True:
            await Edge(dut.reg_ack)
            ack, request = level(dut.reg_ack), level(dut.reg_req)
            if ack is None or ack != request:
                self.faults.append(f"reg_ack went to {ack} with reg_req at {request} at {self.now_ps() / 1e6:.3f} us")

    async def _bus_tick(self):
        now = self.now_ps()
        ticks = max(0, (now - BUS_PHASE_PS) // self.bus_period_ps + 1)
        await Timer(BUS_PHASE_PS + ticks * self.bus_period_ps - now, "ps")

    async def _access(self, address, write, data):
        dut = self.dut
        async with self.bus_lock:
            await self._bus_tick()
            dut.reg_addr.value = address
            dut.reg_we.value = int(write)
            dut.reg_wdata.value = data
            await self._bus_tick()
            dut.reg_req.value = 1
            self.request_ps = self.now_ps()
            self.accesses += 1
            for _ in range(BUS_TICKS):
                await self._bus_tick()
                if level(dut.reg_ack) == 1:
                    break
            else:
                raise CaseFailure(f"no reg_ack to address {address} within {BUS_TICKS} bus cycles")
            value = level(dut.reg_rdata)
            dut.reg_req.value = 0
            for _ in range(BUS_TICKS):
                await self._bus_tick()
                if level(dut.reg_ack) == 0:
                    break
            else:
                raise CaseFailure(f"reg_ack from address {address} stays high")
        if value is None and not write:
            raise CaseFailure(f"reg_rdata unknown at address {address}")
        return value

    async def write(self, name, data):
        await self._access(ADDRESS[name], True, data)

    async def read(self, name):
        return await self._access(ADDRESS[name], False, 0)

    async def status(self):
        value = await self.read("status")
        return {
            "locked": value & 1,
            "lost": value >> 1 & 1,
            "cal_fail": value >> 2 & 1,
            "refused": value >> 3 & 1,
            "ref_lost": value >> 4 & 1,
            "state": value >> 5 & 7,
        }
