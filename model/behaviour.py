# Behavioural loop model for the logic bench

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REFERENCE_HZ = 100e6
BAND_LOW_V = 0.45
BAND_HIGH_V = 1.25
BAND_COUNT = 16


@dataclass
class CornerParameters:
    corner: str
    sources: list
    band_low_hz: list
    band_high_hz: list
    vdd: float
    vmid: float
    icp: float
    up_mismatch: float
    zero_code: float
    charge_per_code: float
    trim_step: float
    reset_width: float
    window: float
    c1: float
    r1: float
    c2: float
    r_tune: float
    c_tune: float
    osc_start: float = 200e-9
    band_scale: float = 1.0
    pump_dead: bool = False
    extra: dict = field(default_factory=dict)

    def frequency(self, band, vtune):
        """Oscillator frequency of a band at a tuning voltage, straight through the bench's two points."""
        low = self.band_low_hz[band] * self.band_scale
        high = self.band_high_hz[band] * self.band_scale
        gain = (high - low) / (BAND_HIGH_V - BAND_LOW_V)
        return low + gain * (vtune - BAND_LOW_V), gain

    def nearest_band(self, target_hz):
        """Band whose frequency at vmid is closest to the target, with its relative error."""
        errors = [self.frequency(band, self.vmid)[0] / target_hz - 1 for band in range(BAND_COUNT)]
        band = int(np.argmin(np.abs(errors)))
        return band, errors


REQUIRED = ["corner", "sources", "band_low_hz", "band_high_hz", "vdd", "vmid", "icp", "up_mismatch",
            "zero_code", "charge_per_code", "trim_step", "reset_width", "window", "c1", "r1", "c2", "r_tune", "c_tune"]


def load_corner(path):
    """Read one corner's parameter file, failing on a missing or malformed entry."""
    data = json.loads(Path(path).read_text())
    missing = [key for key in REQUIRED if key not in data]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    for key in ("band_low_hz", "band_high_hz"):
        if len(data[key]) != BAND_COUNT:
            raise ValueError(f"{path}: {key} needs {BAND_COUNT} bands")
    for key in REQUIRED[4:]:
        if not isinstance(data[key], (int, float)) or not np.isfinite(data[key]):
            raise ValueError(f"{path}: {key} is not a number")
    known = {key: data[key] for key in REQUIRED}
    return CornerParameters(**known, extra={k: v for k, v in data.items() if k not in REQUIRED})


class Loop:
    """Filter, oscillator, PFD and pump between events, integrated exactly for a constant pump current.

    State: C1 top, vctrl, the varactors' node behind the tuning resistor, and the oscillator phase in
    cycles.
    """

    def __init__(self, parameters):
        self.parameters = parameters
        p = parameters
        conductance_1 = 1 / p.r1
        conductance_tune = 1 / p.r_tune
        self.filter_matrix = np.array([
            [-conductance_1 / p.c1, conductance_1 / p.c1, 0],
            [conductance_1 / p.c2, -(conductance_1 + conductance_tune) / p.c2, conductance_tune / p.c2],
            [0, conductance_tune / p.c_tune, -conductance_tune / p.c_tune],
        ])
        self.voltages = np.full(3, p.vmid)
        self.phase = 0.0
        self.time = 0.0
        self.band = 8
        self.current = 0.0
        self.precharge = True
        self.forced_vctrl = None

    def _modes(self):
        """Eigen-decomposition of the filter, for exact steps without a matrix exponential."""
        if not hasattr(self, "_eigen"):
            values, vectors = np.linalg.eig(self.filter_matrix)
            self._eigen = (values.real, vectors.real, np.linalg.inv(vectors.real))
        return self._eigen

    def _step(self, step):
        """Voltages and phase after step seconds at the present band and pump current."""
        values, vectors, inverse = self._modes()
        offset, gain = self.parameters.frequency(self.band, 0.0)
        drive = inverse @ np.array([0.0, self.current / self.parameters.c2, 0.0])
        start = inverse @ self.voltages
        scaled = values * step
        small = np.abs(scaled) < 1e-9
        safe = np.where(small, 1.0, values)
        growth = np.exp(scaled)
        first = np.where(small, step, (growth - 1) / safe)
        second = np.where(small, step * step / 2, (growth - 1 - scaled) / (safe * safe))
        modes = growth * start + drive * first
        integral = start * first + drive * second
        voltages = vectors @ modes
        phase = self.phase + offset * step + gain * (vectors[2] @ integral)
        return voltages, phase

    def peek(self, step):
        """Phase after step seconds, without moving the state."""
        if step <= 0:
            return self.phase
        return self._step(step)[1]

    def advance(self, until):
        step = until - self.time
        if step > 0:
            self.voltages, self.phase = self._step(step)
        self.time = until
        self._hold()

    def _hold(self):
        p = self.parameters
        if self.precharge:
            self.voltages[0] = p.vmid
            self.voltages[1] = p.vmid
        if self.forced_vctrl is not None:
            self.voltages[1] = self.forced_vctrl
        self.voltages = np.clip(self.voltages, 0.0, p.vdd)

    def kick(self, charge):
        """Add a charge impulse to vctrl."""
        if not self.parameters.pump_dead and not self.precharge:
            self.voltages[1] += charge / self.parameters.c2
        self._hold()

    def frequency_now(self):
        return self.parameters.frequency(self.band, self.voltages[2])[0]

    def time_of_phase(self, target, horizon):
        """Time at which the phase reaches target, or None if it does not before horizon."""
        frequency = self.frequency_now()
        if self.phase + 1.1 * max(frequency, 0.0) * (horizon - self.time) + 2 < target:
            return None
        if self.peek(horizon - self.time) < target:
            return None
        low, high = self.time, horizon
        guess = self.time + (target - self.phase) / max(frequency, 1e6)
        guess = min(max(guess, low), high)
        for _ in range(60):
            voltages, reached = self._step(guess - self.time)
            if abs(reached - target) < 1e-7:
                return guess
            if reached > target:
                high = guess
            else:
                low = guess
            slope = max(self.parameters.frequency(self.band, voltages[2])[0], 1e6)
            candidate = guess + (target - reached) / slope
            guess = candidate if low < candidate < high else (low + high) / 2
        return high

    def up_current(self, trim):
        p = self.parameters
        return p.icp * (1 + p.up_mismatch + p.trim_step * (trim - p.zero_code))

    def calibration_charge(self, trim):
        """Net charge of one cycle with both PFD inputs on the reference, as the pump bench's search found it."""
        p = self.parameters
        return p.charge_per_code * (trim - p.zero_code)

    def switch_charge(self, trim):
        """Charge at each reset, so that a zero-phase cycle in lock nets the calibration charge."""
        p = self.parameters
        return self.calibration_charge(trim) - (self.up_current(trim) - p.icp) * p.reset_width


def settling_window_end(times, phases, target_hz, window=1e-6, limit_ppm=1.0):
    """End of the first window from which every later window's mean frequency stays within limit_ppm.

    times and phases are the oscillator phase in cycles sampled at reference edges. Returns the end time
    and the error of every window in ppm, or None if the last window is outside the limit.
    """
    times = np.asarray(times, dtype=float)
    phases = np.asarray(phases, dtype=float)
    if len(times) < 2 or len(times) != len(phases):
        raise ValueError("need matching phase and time samples")
    steps = np.diff(times)
    if np.any(steps <= 0):
        raise ValueError("sample times must rise")
    span = int(round(window / np.median(steps)))
    if span < 1 or span >= len(times):
        raise ValueError("record shorter than one window")
    ends = np.arange(span, len(times))
    mean = (phases[ends] - phases[ends - span]) / (times[ends] - times[ends - span])
    errors = (mean / target_hz - 1) * 1e6
    outside = np.nonzero(np.abs(errors) > limit_ppm)[0]
    if len(outside) == 0:
        return times[ends[0]], errors
    if outside[-1] == len(ends) - 1:
        return None, errors
    return times[ends[outside[-1] + 1]], errors
