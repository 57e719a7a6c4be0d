"""Fractional spurs through the measured pump."""

import math
import time

import numpy as np

from model import loop, mismatch, modulator, native, spectrum

INTEGER = 24
FULL_SCALE = 2**20
LONGEST_PERIOD = 2**20

# Sweep of fractions, in LSB of 2^-20
SWEEP = (
    ("1/512", 2048),
    ("1/2", 524288),
    ("1 - 2^-9", 1046528),
    ("1 - 2^-20", 1048575),
    ("2^-20", 1),
    ("1/4 + 2^-20", 262145),
    ("near 1/3", 349525),
    ("2060/2^20", 2060),
    ("2101/2^20", 2101),
    ("near 1/2047", 512),
    ("near 4/2047", 2049),
    ("near 16/2047", 8196),
    ("near 1023/2047", 524032),
    ("0", 0),
    ("1/4", 262144),
    ("3/4", 786432),
    ("1/8", 131072),
    ("7/8", 917504),
)

# Records: warm-up cycles dropped before the spectrum, and the cycles kept in each mode
# The line finder needs 16 bins below a line, so 2^21 cycles resolve lines from 763 Hz and 2^17 from
# 12.2 kHz. The exact cycles of the default mode at 1/4 and 1/2 set in after about 858,000 cycles, so
# the default mode's records hold them too.
WARMUP = 4096
RECORD = {"default": 2**21, "plain": 2**17}

# Pump curve breakpoints: the curve is sampled once and interpolated linearly between them
CURVE_SPAN_S = 3e-9
CURVE_STEP_S = 5e-12


def log(message):
    print(f"[spurs] {message}", flush=True)


def charge_table(pump_charge, span_s=CURVE_SPAN_S, step_s=CURVE_STEP_S):
    """Sample the pump's charge curve at fixed breakpoints; returns offsets and charges as lists."""
    if not callable(pump_charge):
        raise ValueError("pump_charge must be a callable offset_s -> coulomb")
    offsets = np.arange(-span_s, span_s + step_s / 2, step_s)
    charges = np.array([float(pump_charge(offset)) for offset in offsets])
    if not np.all(np.isfinite(charges)):
        raise ValueError("pump charge curve is not finite over the sweep")
    return offsets.tolist(), charges.tolist()


def cycle_loop(params, moduli, table, cycles):
    """Loop stepped once a reference cycle, with the pump's charge curve kept nonlinear.

    e_n = (Phi_n - psi_n) / f0, with Phi_n = sum_{k<n} (M_k - Navg) the divider's excess cycles
    and psi_n the oscillator's excess cycles at reference edge n. The charge q_n = Q(e_n) lands
    d_n = max(e_n, 0) + tau after the reference edge and drives the filter's modes
    u_i' = exp(p_i T) u_i + r_i q_n exp(p_i (T - d_n)), so psi_{n+1} = psi_n + Kv (sum_i u_i A_i(T)
    + sum_i r_i q_n A_i(T - d_n) + D q_n), with A_i(t) = (exp(p_i t) - 1) / p_i. Timing enters only
    to first order, so the oscillator's gain is Kv at every vtune. Returns e_n (s) and psi_n (cycles).
    """
    loop.check(params)
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or moduli.size < cycles or not np.all(np.isfinite(moduli)):
        raise ValueError(f"need {cycles} finite moduli, got {moduli.size}")
    points, charges = table
    if len(points) < 2 or len(points) != len(charges):
        raise ValueError("charge table needs matching offsets and charges")
    residues, poles, direct = loop.filter_modes(params)
    if np.max(np.abs(np.imag(poles))) > 1e-6 * np.max(np.abs(poles)) or np.max(np.abs(np.imag(residues))) > 0:
        raise ValueError("filter modes must be real for the cycle loop")
    residues = np.real(residues).tolist()
    poles = np.real(poles).tolist()
    period = 1.0 / params.reference_hz
    average = float(np.mean(moduli[:cycles]))
    f0 = average * params.reference_hz
    kv = params.kv_hz_per_v
    delay = params.loop_delay_s
    excess = np.concatenate([[0.0], np.cumsum(moduli[:cycles] - average)])[:cycles]

    # Per-mode constants over one period
    integrating = [abs(p) * period < 1e-9 for p in poles]
    decay = [1.0 if flat else math.exp(p * period) for p, flat in zip(poles, integrating)]
    area = [period if flat else (math.exp(p * period) - 1) / p for p, flat in zip(poles, integrating)]

    # Step the cycles in C: the loop is the same arithmetic, about a hundred times faster than Python
    return native.cycle_loop(excess, f0, kv, delay, period, residues, poles, integrating, decay, area, direct, points,
                             charges)


def band_ceiling(phase_rad, bandwidth, reference, transfer=None):
    """Strongest main lobe of the phase spectrum in band, in dBc: a bound on any line the finder did not pick."""
    frequency, transform = spectrum.spectrum(phase_rad, "phase", transfer, reference)
    return ceiling_in(frequency, transform, len(phase_rad), bandwidth, reference)


def ceiling_in(frequency, transform, count, bandwidth, reference):
    """band_ceiling of a spectrum already taken.

    The power of each run of 2 LOBE + 1 bins is summed as the line finder sums a line's lobe, so a
    line reads at its level and noise reads somewhat above its floor.
    """
    lowest = spectrum.lowest_resolved(count, reference)
    band = (frequency >= lowest) & (frequency <= bandwidth)
    inside = np.nonzero(band)[0]
    if inside.size == 0:
        raise ValueError("the band holds no bins")
    first, last = max(inside[0] - spectrum.LOBE, 0), inside[-1] + spectrum.LOBE + 1
    lobe = np.convolve(np.abs(transform[first:last]) ** 2, np.ones(2 * spectrum.LOBE + 1), mode="same")
    return float(spectrum.to_dbc(np.sqrt(np.max(lobe[inside - first]))))


def record_lines(params, table, y, cycles, bandwidth):
    """Lines and ceiling of one modulator record through the cycle loop with one pump curve."""
    _, psi = cycle_loop(params, INTEGER + np.asarray(y), table, WARMUP + cycles)
    phase = 2 * np.pi * psi[WARMUP:]
    frequency, transform = spectrum.spectrum(phase, "phase", None, params.reference_hz)
    lowest = spectrum.lowest_resolved(cycles, params.reference_hz)
    lines = spectrum.lines_in(frequency, transform, bandwidth, lowest)
    return {"lines": lines, "worst": spectrum.worst_line(lines), "lowest_hz": lowest, "cycles": cycles,
            "ceiling_dbc": ceiling_in(frequency, transform, cycles, bandwidth, params.reference_hz)}


def fraction_lines(params, table, frac, plain, cycles, bandwidth):
    """Lines of one fraction and mode through the cycle loop; returns a dict of its figures."""
    y, _ = modulator.simulate(INTEGER, frac, WARMUP + cycles, plain=plain, native=True)
    period = spectrum.sequence_period(y[WARMUP:], longest=LONGEST_PERIOD)
    return {"frac": frac, "plain": plain, "period": period.cycles if period else None,
            **record_lines(params, table, y, cycles, bandwidth)}


def worst_case(results):
    """The result with the strongest line; where none has a line, the one with the highest ceiling.

    Returns the result and its level, and whether the level is a line (True) or only a ceiling.
    """
    if not results:
        raise ValueError("no spur results to choose from")
    with_lines = [result for result in results if result["worst"] is not None]
    if with_lines:
        worst = max(with_lines, key=lambda result: result["worst"].dbc)
        return worst, worst["worst"].dbc, True
    worst = max(results, key=lambda result: result["ceiling_dbc"])
    return worst, worst["ceiling_dbc"], False


def describe(result):
    worst = result["worst"]
    if worst:
        return f"{worst.dbc:6.1f} dBc at {worst.frequency / 1e3:7.2f} kHz"
    return f"no line, lobes under {result['ceiling_dbc']:6.1f} dBc"


def sweep(params, curves, judged, sweep_fractions=SWEEP, records=RECORD):
    """Both modes over the fraction sweep through each pump curve; prints the figures, returns all results.

    curves maps a name to a pump curve. The row's figure is the worse of the curves named in judged,
    and every curve's own worst is printed beside it as frac_spur_NAME_dbc.
    """
    if not judged or any(name not in curves for name in judged):
        raise ValueError(f"judged curves {judged} must be among {list(curves)}")
    started = time.process_time()
    tables = {name: charge_table(curve) for name, curve in curves.items()}
    bandwidth = loop.bandwidth_hz(params)
    log(f"fraction sweep through the cycle loop, pump curves {', '.join(curves)} linear between "
        f"{CURVE_STEP_S * 1e12:.0f} ps breakpoints over +-{CURVE_SPAN_S * 1e9:.1f} ns, lines up to the "
        f"{bandwidth / 1e6:.3f} MHz bandwidth")
    results = {name: {"default": [], "plain": []} for name in curves}
    for label, frac in sweep_fractions:
        period = None
        for mode in ("default", "plain"):
            y, _ = modulator.simulate(INTEGER, frac, WARMUP + records[mode], plain=mode == "plain", native=True)
            if mode == "default":
                found = spectrum.sequence_period(y[WARMUP:], longest=LONGEST_PERIOD)
                period = found.cycles if found else None
            row = []
            for name in curves:
                result = record_lines(params, tables[name], y, records[mode], bandwidth)
                result.update({"frac": frac, "plain": mode == "plain", "name": label, "period": period})
                results[name][mode].append(result)
                row.append(f"{name} {describe(result)}")
            log(f"F {frac:7d} ({label}), {mode}: {'; '.join(row)}")
        if period:
            log(f"F {frac:7d} ({label}): period {period} cycles")

    # Print each curve's worst and the row's figure, the worse of the judged curves
    figures = {mode: {name: worst_case(results[name][mode]) for name in curves} for mode in ("default", "plain")}
    for name in curves:
        print(f"frac_spur_{name}_dbc = {figures['default'][name][1]:.2f}")
        print(f"frac_spur_plain_{name}_dbc = {figures['plain'][name][1]:.2f}")
    judged_name = mismatch.worse({name: figures["default"][name][1] for name in judged})
    worst, level, is_line = figures["default"][judged_name]
    plain_name = mismatch.worse({name: figures["plain"][name][1] for name in judged})
    plain, plain_level, _ = figures["plain"][plain_name]
    log(f"judged on the {judged_name} curve, the worse of {', '.join(judged)}")
    print(f"frac_spur_dbc = {level:.2f}")
    print(f"frac_spur_frac = {worst['frac']}")
    if is_line:
        print(f"frac_spur_khz = {worst['worst'].frequency / 1e3:.3f}")
    else:
        log("no line in any default-mode record; the figure is the strongest lobe in band")
    print(f"frac_spur_plain_dbc = {plain_level:.2f}")
    print(f"frac_spur_plain_frac = {plain['frac']}")
    for result in results[judged_name]["default"]:
        if result["period"] is not None:
            print(f"frac_period_cycles_{result['frac']} = {result['period']}")
    first = results[judged_name]
    log(f"lines from {first['default'][0]['lowest_hz'] / 1e3:.2f} kHz (default) and "
        f"{first['plain'][0]['lowest_hz'] / 1e3:.1f} kHz (tv_plain); periods seen up to half a record")
    print(f"spur_cpu_minutes = {(time.process_time() - started) / 60:.2f}")
    return results, judged_name
