"""Sampled loop model."""

from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

NOISE_SOURCES = ("reference", "pump_current", "vtune_voltage", "oscillator")


@dataclass
class LoopParameters:
    """Loop quantities at one corner, each taken from a block bench."""

    reference_hz: float
    divide_ratio: float
    icp_a: float
    kv_hz_per_v: float
    pfd_gain: float
    filter_num: tuple
    filter_den: tuple
    loop_delay_s: float = 0.0


def check(params):
    """Refuse parameters that no bench could have measured."""
    scalars = (params.reference_hz, params.divide_ratio, params.icp_a, params.kv_hz_per_v, params.pfd_gain)
    if not all(np.isfinite(value) and value > 0 for value in scalars):
        raise ValueError(f"loop parameters must be finite and positive: {scalars}")
    if not np.isfinite(params.loop_delay_s) or params.loop_delay_s < 0:
        raise ValueError(f"loop delay must be finite and not negative: {params.loop_delay_s}")
    num = np.atleast_1d(np.asarray(params.filter_num, dtype=float))
    den = np.atleast_1d(np.asarray(params.filter_den, dtype=float))
    if num.size == 0 or den.size < 2 or not (np.all(np.isfinite(num)) and np.all(np.isfinite(den))):
        raise ValueError("filter polynomials must be finite with at least one pole")
    if den[-1] != 0:
        raise ValueError("filter must integrate: Z(s) needs its pole at s = 0 (last denominator term 0)")
    if np.trim_zeros(num, "f").size > np.trim_zeros(den, "f").size:
        raise ValueError("filter transimpedance must be proper")


def filter_modes(params):
    """Z(s) = D + sum r_i / (s - p_i): residues, poles and direct resistance D of the filter."""
    residues, poles, direct = signal.residue(params.filter_num, params.filter_den)
    return residues, poles, float(np.real(direct[0])) if len(direct) else 0.0


def transimpedance(params, frequency_hz):
    """Z(j 2 pi f) = V(vtune) / I(pump)."""
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    return np.polyval(params.filter_num, s) / np.polyval(params.filter_den, s)


def open_loop_continuous(params, frequency_hz):
    """G(s) = Icp kpfd Kv Z(s) e^(-s tau) / (N s), the loop gain without sampling."""
    check(params)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    gain = params.icp_a * params.pfd_gain * params.kv_hz_per_v / params.divide_ratio
    return gain * transimpedance(params, frequency_hz) * np.exp(-s * params.loop_delay_s) / s


def open_loop(params, frequency_hz):
    """L(z) = Icp kpfd Kv T / N * sum_n h(nT - tau) z^-n, with h(t) the step response of Z(s) / s to a unit charge.

    Each reference edge leaves one charge packet, so the loop is the impulse-invariant image of
    Z(s) / s delayed by tau:  sum_i r_i / p_i^k terms in closed form, with z = exp(j 2 pi f T).
    """
    check(params)
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    period = 1.0 / params.reference_hz
    z = np.exp(2j * np.pi * frequency_hz * period)
    whole = np.floor(params.loop_delay_s / period)
    fraction = params.loop_delay_s - whole * period
    residues, poles, direct = filter_modes(params)

    # Sum the sampled ramp of each mode: h(t) = sum r_i (exp(p_i t) - 1) / p_i, or r_i t for p_i = 0
    total = direct / (z - 1)
    for r, p in zip(residues, poles):
        if abs(p) * period < 1e-9:
            # sum_{k>=1} (kT - d) z^-k = T z / (z - 1)^2 - d / (z - 1)
            total = total + r * (period * z / (z - 1) ** 2 - fraction / (z - 1))
        else:
            decay = np.exp(p * period)
            total = total + r / p * (np.exp(p * (period - fraction)) / (z - decay) - 1.0 / (z - 1))
    gain = params.icp_a * params.pfd_gain * params.kv_hz_per_v * period / params.divide_ratio
    return gain * total * z ** (-whole)


def closed_loop(params, frequency_hz):
    """H(f) = N L / (1 + L), reference phase to output phase."""
    loop = open_loop(params, frequency_hz)
    return params.divide_ratio * loop / (1 + loop)


def _relative_gain_db(params, frequency_hz):
    return 20 * np.log10(np.abs(closed_loop(params, frequency_hz)) / params.divide_ratio)


def bandwidth_hz(params, points=2000):
    """-3 dB frequency of |H| / N, the first crossing above the peak."""
    check(params)
    grid = np.logspace(3, np.log10(0.499 * params.reference_hz), points)
    gain = _relative_gain_db(params, grid)
    below = np.nonzero(gain < -3.0)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("closed loop has no -3 dB point between 1 kHz and half the reference")
    k = below[0]
    return optimize.brentq(lambda f: _relative_gain_db(params, f) + 3.0, grid[k - 1], grid[k], xtol=1e-3)


def peaking_db(params, points=2000):
    """max |H| / N in dB, at least 0."""
    check(params)
    grid = np.logspace(3, np.log10(0.499 * params.reference_hz), points)
    gain = _relative_gain_db(params, grid)
    k = int(np.argmax(gain))
    if 0 < k < grid.size - 1:
        best = optimize.minimize_scalar(lambda x: -_relative_gain_db(params, 10**x),
                                        bounds=(np.log10(grid[k - 1]), np.log10(grid[k + 1])), method="bounded")
        return max(0.0, -best.fun, gain[k])
    return max(0.0, gain[k])


def noise_transfer(params, source, frequency_hz):
    """Output phase (rad) per unit of a source, at frequency f.

    reference      rad/s:  2 pi N fref L / (1 + L), reference edge time in seconds
    pump_current   rad/A:  2 pi Kv Z(s) / s / (1 + L)
    vtune_voltage  rad/V:  2 pi Kv / s / (1 + L), voltage added at the varactors' control node
    oscillator     rad/rad:  1 / (1 + L)
    """
    if source not in NOISE_SOURCES:
        raise ValueError(f"unknown noise source {source!r}; expected one of {NOISE_SOURCES}")
    loop = open_loop(params, frequency_hz)
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    if source == "reference":
        return 2 * np.pi * params.divide_ratio * params.reference_hz * loop / (1 + loop)
    if source == "pump_current":
        return 2 * np.pi * params.kv_hz_per_v * transimpedance(params, frequency_hz) / s / (1 + loop)
    if source == "vtune_voltage":
        return 2 * np.pi * params.kv_hz_per_v / s / (1 + loop)
    return 1 / (1 + loop)


@dataclass
class CycleRun:
    """Per reference cycle: PFD input offset, vtune and oscillator state at the reference edge."""

    offsets_s: np.ndarray
    vtune_v: np.ndarray
    frequency_hz: np.ndarray
    phase_cycles: np.ndarray
    divided_edges_s: np.ndarray
    reference_edges_s: np.ndarray


def simulate_cycles(params, moduli, pump_charge, cycles, initial_phase_s, vtune0_v, free_running_hz=None,
                    reference_phase_s=None):
    """Nonlinear loop, one step a reference cycle.

    Edge n of the reference is at t_n = nT (+ reference_phase_s[n]). The divided edge n is where the
    oscillator phase reaches sum_{k<n} M_k cycles, with f(v) = f0 + Kv (v - v0) and v = sum of the
    filter's modes. The PFD offset e_n = t_div - t_ref gives the charge q_n = pump_charge(e_n),
    placed as an impulse at max(t_ref, t_div) + tau, which adds r_i q_n to mode i and moves the
    phase by Kv D q_n through any direct resistance D. Between events
    mode i decays as exp(p_i t). A positive offset (divided edge late) must give positive charge.
    """
    check(params)
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or moduli.size < cycles or not np.all(np.isfinite(moduli)) or np.any(moduli <= 0):
        raise ValueError(f"need {cycles} finite positive moduli, got {moduli.size}")
    if not callable(pump_charge):
        raise ValueError("pump_charge must be a callable offset_s -> coulomb")
    period = 1.0 / params.reference_hz
    f0 = free_running_hz if free_running_hz is not None else moduli[:cycles].mean() * params.reference_hz
    residues, poles, direct = filter_modes(params)
    integrator = np.abs(poles) * period < 1e-9
    if np.count_nonzero(integrator) != 1:
        raise ValueError("filter must have exactly one pole at s = 0")
    poles = np.where(integrator, 0.0, poles)
    kv = params.kv_hz_per_v

    # Start at rest: all the charge in the integrating mode
    modes = np.where(integrator, vtune0_v, 0.0).astype(complex)

    def advance(modes, step):
        return modes * np.exp(poles * step)

    def voltage(modes):
        return float(np.real(modes.sum()))

    def phase_gain(modes, step):
        """Oscillator cycles over step: f0 step + Kv (integral of v - v0)."""
        area = np.where(integrator, step, (np.exp(poles * step) - 1) / np.where(integrator, 1.0, poles))
        return f0 * step + kv * (float(np.real(np.sum(modes * area))) - vtune0_v * step)

    offsets = np.empty(cycles)
    vtune = np.empty(cycles)
    frequency = np.empty(cycles)
    phase_at_ref = np.empty(cycles)
    divided = np.empty(cycles)
    references = np.arange(cycles) * period
    if reference_phase_s is not None:
        references = references + np.asarray(reference_phase_s, dtype=float)[:cycles]

    # Phase and time of the last event
    now = 0.0
    phase = -initial_phase_s * f0
    target = 0.0
    for n in range(cycles):
        # Record the state at the reference edge
        lead = references[n] - now
        if lead >= 0:
            vtune[n] = voltage(advance(modes, lead))
            phase_at_ref[n] = phase + phase_gain(modes, lead)
        else:
            vtune[n] = voltage(modes)
            phase_at_ref[n] = phase
        frequency[n] = f0 + kv * (vtune[n] - vtune0_v)

        # Find the divided edge by Newton steps on the oscillator phase
        step = max((target - phase) / max(f0 + kv * (voltage(modes) - vtune0_v), 1.0), 0.0)
        for _ in range(30):
            error = phase + phase_gain(modes, step) - target
            rate = f0 + kv * (voltage(advance(modes, step)) - vtune0_v)
            if rate <= 0:
                raise ValueError("oscillator frequency fell to zero; vtune left the tuning range")
            step -= error / rate
            if abs(error) < 1e-9:
                break
        else:
            raise ValueError(f"divided edge {n} not found")
        divided[n] = now + step
        phase = target
        modes = advance(modes, step)
        now = divided[n]

        # Deliver the net charge after the later edge
        offsets[n] = divided[n] - references[n]
        charge = float(pump_charge(offsets[n]))
        if not np.isfinite(charge):
            raise ValueError(f"pump charge is not finite at offset {offsets[n]:.3e} s")
        instant = max(divided[n], references[n]) + params.loop_delay_s
        phase += phase_gain(modes, instant - now)
        modes = advance(modes, instant - now)
        now = instant
        modes = modes + residues * charge
        phase += kv * direct * charge
        target += moduli[n]

    return CycleRun(offsets, vtune, frequency, phase_at_ref, divided, references)


def window_frequencies(run, window_s, reference_hz):
    """Mean output frequency over each window of whole reference cycles, one per end cycle."""
    span = int(round(window_s * reference_hz))
    if span < 1 or run.phase_cycles.size <= span:
        raise ValueError("run shorter than one window")
    times = run.reference_edges_s
    return times[span:], (run.phase_cycles[span:] - run.phase_cycles[:-span]) / (times[span:] - times[:-span])


def settle_time_s(run, target_hz, reference_hz, window_s=1e-6, tolerance_ppm=1.0):
    """End of the first window from which every later window's mean stays within the tolerance."""
    ends, means = window_frequencies(run, window_s, reference_hz)
    error = np.abs(means / target_hz - 1) * 1e6
    outside = np.nonzero(error > tolerance_ppm)[0]
    if outside.size == 0:
        return ends[0]
    if outside[-1] == error.size - 1:
        raise ValueError(f"not settled within {tolerance_ppm} ppm by the end of the run "
                         f"(last window {error[-1]:.2f} ppm)")
    return ends[outside[-1] + 1]


def fit_transimpedance(frequency_hz, impedance):
    """Fit Z(s) = K (1 + s / wz) / (s (1 + s / wp1) (1 + s / wp2)) to an AC run; returns num, den, rms log error."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency_hz.size < 8 or frequency_hz.size != impedance.size:
        raise ValueError("need at least 8 matching frequency and impedance points")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(impedance))) or np.any(frequency_hz <= 0):
        raise ValueError("impedance data must be finite at positive frequencies")
    omega = 2 * np.pi * frequency_hz
    if np.any(np.abs(impedance) == 0):
        raise ValueError("impedance data has zeros")

    def model(x):
        gain, zero, pole1, pole2 = np.exp(x)
        s = 1j * omega
        return gain * (1 + s / zero) / (s * (1 + s / pole1) * (1 + s / pole2))

    def residual(x):
        error = np.log(model(x) / impedance)
        return np.concatenate([error.real, error.imag])

    # Start from the low-frequency capacitance and poles spread across the data
    gain0 = np.median((np.abs(impedance) * omega)[: max(2, omega.size // 20)])
    best = None
    for zero0 in (0.01, 0.1):
        for pole0 in (0.1, 0.5):
            start = np.log([gain0, zero0 * omega[-1] * 1e-2, pole0 * omega[-1] * 1e-1, omega[-1]])
            result = optimize.least_squares(residual, start, method="lm", max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    gain, zero, pole1, pole2 = np.exp(best.x)
    pole1, pole2 = sorted((pole1, pole2))
    num = gain * np.array([1 / zero, 1.0])
    den = np.polymul(np.polymul([1 / pole1, 1.0], [1 / pole2, 1.0]), [1.0, 0.0])
    rms = float(np.sqrt(np.mean(np.abs(np.log(model(np.log([gain, zero, pole1, pole2])) / impedance)) ** 2)))
    return tuple(num), tuple(den), rms


def worst(cases, key, sense):
    """The case whose key is largest (sense 'max') or smallest ('min'); cases are dicts."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if not cases:
        raise ValueError("no cases to choose from")
    values = [case[key] for case in cases]
    if not all(isinstance(value, (int, float)) and np.isfinite(value) for value in values):
        raise ValueError(f"{key} is missing or not finite in some case")
    pick = max if sense == "max" else min
    return pick(cases, key=lambda case: case[key])
