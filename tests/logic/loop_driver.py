# Loop model driver for the logic bench

import copy
import math

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.behaviour import REFERENCE_HZ, Loop

REFERENCE_PERIOD = 1 / REFERENCE_HZ
NEVER = math.inf
# Divided edges over which a shift of the divider's phase is spread
SHIFT_EDGES = 3


def resolved(signal, name):
    """Integer value of a signal, failing on X or Z."""
    value = signal.value
    if not value.is_resolvable:
        raise AssertionError(f"{name} is unknown: {value}")
    return int(value)


class Pfd:
    """Tri-state PFD, resetting when both outputs are high; edges during the reset are lost."""

    def __init__(self):
        self.up_on = False
        self.dn_on = False
        self.resetting = False

    def edge(self, time, side, reset_width):
        """Register an edge and return the end of the reset it starts, or None."""
        if self.resetting:
            return None
        other_on = self.dn_on if side == "up" else self.up_on
        if side == "up":
            self.up_on = True
        else:
            self.dn_on = True
        if other_on:
            self.resetting = True
            return time + reset_width
        return None

    def clear(self):
        self.up_on = self.dn_on = self.resetting = False


class Twin:
    """A copy of the loop whose divider counts the exact mean modulus, so that it has no quantization."""

    def __init__(self, loop, target, modulus):
        self.loop = loop
        self.target = target
        self.modulus = modulus
        self.pfd = Pfd()
        self.times = []
        self.phases = []


class LoopDriver:
    """Drives ref, fdiv, cmp, up_late and dn_late of synth_logic from the loop model."""

    def __init__(self, dut, parameters, log, mean_modulus=None, last_window_shift=0.0):
        self.dut = dut
        # Fraction of a modulus by which the divider's phase is moved on when the search's last window
        # starts, spread over the first edges of its hand-over so that no divided cycle shrinks by more
        # than a third; a shift of the oscillator's phase there has the same effect on the count
        self.last_window_shift = last_window_shift
        self.shift_edges = []
        self.final_window = 0
        self.reset_time = None
        self.clock = None
        self.mean_modulus = mean_modulus
        self.twin = None
        self.parameters = parameters
        self.log = log
        self.loop = Loop(parameters)
        self.events = {"ref_rise": 1e-9}
        self.after_read = False
        self.running = False
        self.target = None
        self.modulus = 24
        self.pfd = Pfd()
        self.calibration_charge = 0.0
        self.controls = dict(en=0, pre=0, cal=0, zero=0, band=8, trim=16, lock=0, cal_fail=0)
        self.close_time = None
        self.times = []
        self.phases = []
        self.locks = []
        self.fdiv_edges = 0
        self.event_count = 0
        self.origin = round(get_sim_time("ps"))

    # Keep the simulator in step with the model
    async def _wait_until(self, time):
        target = self.origin + round(time * 1e12)
        delta = target - round(get_sim_time("ps"))
        if self.after_read:
            delta = max(delta, 1)
        if delta > 0:
            await Timer(delta, "ps")
        self.after_read = False

    def _read_controls(self, time):
        dut = self.dut
        previous_pre = self.controls["pre"]
        self.controls = dict(
            en=resolved(dut.en, "en"), pre=resolved(dut.pre, "pre"), cal=resolved(dut.cal, "cal"),
            zero=resolved(dut.zero, "zero"), band=resolved(dut.band, "band"),
            trim=resolved(dut.trim, "trim"), lock=resolved(dut.lock, "lock"))
        final_window = resolved(dut.bank_search.final_window, "final_window")
        if final_window and not self.final_window and self.last_window_shift:
            self.shift_edges = [self.last_window_shift / SHIFT_EDGES] * SHIFT_EDGES
        self.final_window = final_window
        self.loop.band = self.controls["band"]
        self.loop.precharge = bool(self.controls["pre"])
        if self.twin is not None:
            self.twin.loop.band = self.controls["band"]
        if previous_pre and not self.controls["pre"]:
            self.close_time = time
            self.pfd.clear()
            self.events.pop("reset_end", None)
            if self.mean_modulus is not None and self.running:
                self.twin = Twin(copy.deepcopy(self.loop), self.target, self.mean_modulus)
                self.twin.loop.precharge = False
        if self.controls["en"] and not self.running and "start" not in self.events:
            self.events["start"] = time + self.parameters.osc_start

    def _pump_current(self, loop, pfd):
        c = self.controls
        if c["cal"] or c["pre"] or self.parameters.pump_dead:
            return 0.0
        return loop.up_current(c["trim"]) * pfd.up_on - self.parameters.icp * pfd.dn_on

    def _update_current(self):
        self.loop.current = self._pump_current(self.loop, self.pfd)
        if self.twin is not None:
            self.twin.loop.current = self._pump_current(self.twin.loop, self.twin.pfd)

    def _pfd_edge(self, time, side):
        end = self.pfd.edge(time, side, self.parameters.reset_width)
        if end is not None:
            self.events["reset_end"] = end

    def _twin_edge(self, time, side):
        end = self.twin.pfd.edge(time, side, self.parameters.reset_width)
        if end is not None:
            self.events["twin_reset_end"] = end

    async def run(self, duration):
        dut = self.dut
        while self.loop.time < duration:
            name, time = min(self.events.items(), key=lambda item: item[1])
            if self.running:
                edge = self.loop.time_of_phase(self.target, time)
                if edge is not None and edge <= time:
                    name, time = "fdiv_rise", edge
            if self.twin is not None:
                edge = self.twin.loop.time_of_phase(self.twin.target, time)
                if edge is not None and edge <= time:
                    name, time = "twin_fdiv", edge
            self.loop.advance(time)
            if self.twin is not None:
                self.twin.loop.advance(time)
            self.event_count += 1
            if self.event_count % 20000 == 0:
                self.log.info(f"model at {self.loop.time * 1e6:.2f} us, {self.event_count} events")
            await self._wait_until(time)
            if name not in ("fdiv_rise", "twin_fdiv"):
                del self.events[name]

            # Take the ref-domain controls half a cycle after the edge that set them
            if name == "ref_fall":
                self._read_controls(time)
            await getattr(self, "_on_" + name)(time)
            self._update_current()

        # Keep ref running for register reads after the model stops
        if self.after_read:
            await Timer(1, "ps")
        self.clock = cocotb.start_soon(Clock(dut.ref_clk, 10000, unit="ps").start(start_high=False))

    async def _on_ref_rise(self, time):
        dut = self.dut
        dut.ref_clk.value = 1
        self.events["ref_rise"] = time + REFERENCE_PERIOD
        self.events["ref_fall"] = time + REFERENCE_PERIOD / 2
        self.times.append(time)
        self.phases.append(self.loop.phase)
        self.locks.append(self.controls["lock"])
        if self.twin is not None:
            self.twin.times.append(time)
            self.twin.phases.append(self.twin.loop.phase)
            self._twin_edge(time, "up")
        if self.controls["cal"]:
            # Both PFD inputs take ref, and the pump charges the calibration capacitor
            if self.controls["zero"]:
                self.calibration_charge = 0.0
            else:
                self.calibration_charge += self.loop.calibration_charge(self.controls["trim"])
            dut.cmp.value = int(self.calibration_charge > 0 and not self.controls["zero"])
        else:
            dut.cmp.value = 0
            self._pfd_edge(time, "up")
        self.events["up_sample"] = time + self.parameters.window

    async def _on_ref_fall(self, time):
        self.dut.ref_clk.value = 0

    async def _on_start(self, time):
        self.running = True
        self.modulus = 16 + resolved(self.dut.p, "p")
        self.target = self.loop.phase + self.modulus

    async def _on_fdiv_rise(self, time):
        dut = self.dut
        dut.fdiv.value = 1
        self.fdiv_edges += 1
        frequency = max(self.loop.frequency_now(), 1e6)
        self.events["fdiv_fall"] = time + 0.5 * self.modulus / frequency
        if not self.controls["cal"]:
            self._pfd_edge(time, "dn")
        self.events["dn_sample"] = time + self.parameters.window

        # Take the modulus that the modulator registers on this edge
        await ReadOnly()
        self.after_read = True
        self.modulus = 16 + resolved(dut.p, "p")
        self.target += self.modulus
        if self.shift_edges:
            self.target -= self.shift_edges.pop() * self.modulus

    async def _on_fdiv_fall(self, time):
        self.dut.fdiv.value = 0

    async def _on_reset_end(self, time):
        self.pfd.clear()
        self.loop.kick(self.loop.switch_charge(self.controls["trim"]))

    async def _on_up_sample(self, time):
        self.dut.up_late.value = int(self.pfd.up_on and not self.controls["cal"])

    async def _on_dn_sample(self, time):
        self.dut.dn_late.value = int(self.pfd.dn_on and not self.controls["cal"])

    async def _on_twin_fdiv(self, time):
        self._twin_edge(time, "dn")
        self.twin.target += self.twin.modulus

    async def _on_twin_reset_end(self, time):
        self.twin.pfd.clear()
        self.twin.loop.kick(self.twin.loop.switch_charge(self.controls["trim"]))

    def lock_rise(self):
        """Time of the first ref edge with lock high, or None."""
        for time, lock in zip(self.times, self.locks):
            if lock:
                return time
        return None


async def start_inputs(dut):
    """Drive every input known with reset asserted."""
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    dut.fdiv.value = 0
    dut.cmp.value = 0
    dut.up_late.value = 0
    dut.dn_late.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0


async def release_reset(dut, cycles=4):
    """Release rst_n on a falling ref edge and wait out the reset synchroniser; return the release time in ps."""
    for _ in range(cycles):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    released = round(get_sim_time("ps"))
    for _ in range(3):
        await FallingEdge(dut.ref_clk)
    return released


async def write_register(dut, address, data):
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 1
    dut.reg_addr.value = address
    dut.reg_wdata.value = data
    await FallingEdge(dut.ref_clk)
    dut.reg_we.value = 0


async def read_register(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.reg_addr.value = address
    await Timer(1, "ps")
    return resolved(dut.reg_rdata, "reg_rdata")


def word(integer, fraction):
    return (integer << 20) | fraction


async def wait_ref_cycles(dut, count):
    for _ in range(count):
        await RisingEdge(dut.ref_clk)
