# Loop model driver for the logic bench

import math

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.behaviour import REFERENCE_HZ, Loop

REFERENCE_PERIOD = 1 / REFERENCE_HZ
NEVER = math.inf


def resolved(signal, name):
    """Integer value of a signal, failing on X or Z."""
    value = signal.value
    if not value.is_resolvable:
        raise AssertionError(f"{name} is unknown: {value}")
    return int(value)


class LoopDriver:
    """Drives ref, fdiv, cmp, up_late and dn_late of synth_logic from the loop model."""

    def __init__(self, dut, parameters, log):
        self.dut = dut
        self.parameters = parameters
        self.log = log
        self.loop = Loop(parameters)
        self.events = {"ref_rise": 1e-9}
        self.after_read = False
        self.running = False
        self.target = None
        self.modulus = 24
        self.up_on = False
        self.dn_on = False
        self.resetting = False
        self.calibration_charge = 0.0
        self.controls = dict(en=0, pre=1, cal=0, zero=0, band=8, trim=16, lock=0, cal_fail=0)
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
        self.loop.band = self.controls["band"]
        self.loop.precharge = bool(self.controls["pre"])
        if previous_pre and not self.controls["pre"]:
            self.close_time = time
            self.up_on = self.dn_on = self.resetting = False
            self.events.pop("reset_end", None)
        if self.controls["en"] and not self.running and "start" not in self.events:
            self.events["start"] = time + self.parameters.osc_start

    def _update_current(self):
        c = self.controls
        if c["cal"] or c["pre"] or self.parameters.pump_dead:
            self.loop.current = 0.0
        else:
            self.loop.current = (self.loop.up_current(c["trim"]) * self.up_on
                                 - self.parameters.icp * self.dn_on)

    # Tri-state PFD, resetting when both outputs are high
    def _pfd_edge(self, time, side):
        if self.resetting:
            return
        other_on = self.dn_on if side == "up" else self.up_on
        if side == "up":
            self.up_on = True
        else:
            self.dn_on = True
        if other_on:
            self.resetting = True
            self.events["reset_end"] = time + self.parameters.reset_width

    async def run(self, duration):
        dut = self.dut
        while self.loop.time < duration:
            name, time = min(self.events.items(), key=lambda item: item[1])
            if self.running:
                edge = self.loop.time_of_phase(self.target, time)
                if edge is not None and edge <= time:
                    name, time = "fdiv_rise", edge
            self.loop.advance(time)
            self.event_count += 1
            if self.event_count % 20000 == 0:
                self.log.info(f"model at {self.loop.time * 1e6:.2f} us, {self.event_count} events")
            await self._wait_until(time)
            if name != "fdiv_rise":
                del self.events[name]

            # Take the ref-domain controls half a cycle after the edge that set them
            if name == "ref_fall":
                self._read_controls(time)
            await getattr(self, "_on_" + name)(time)
            self._update_current()

        # Keep ref running for register reads after the model stops
        cocotb.start_soon(Clock(dut.ref_clk, 10000, unit="ps").start(start_high=False))

    async def _on_ref_rise(self, time):
        dut = self.dut
        dut.ref_clk.value = 1
        self.events["ref_rise"] = time + REFERENCE_PERIOD
        self.events["ref_fall"] = time + REFERENCE_PERIOD / 2
        self.times.append(time)
        self.phases.append(self.loop.phase)
        self.locks.append(self.controls["lock"])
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

    async def _on_fdiv_fall(self, time):
        self.dut.fdiv.value = 0

    async def _on_reset_end(self, time):
        self.up_on = self.dn_on = self.resetting = False
        self.loop.kick(self.loop.switch_charge())

    async def _on_up_sample(self, time):
        self.dut.up_late.value = int(self.up_on and not self.controls["cal"])

    async def _on_dn_sample(self, time):
        self.dut.dn_late.value = int(self.dn_on and not self.controls["cal"])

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
    for _ in range(cycles):
        await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1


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
