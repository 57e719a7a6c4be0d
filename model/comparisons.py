"""Conventional dithered MASH-111 against the time-variant modulator."""

import time

import numpy as np

from model import loop, modulator, spectrum, spurs

INTEGER = 24
WIDTH = 20
FULL_SCALE = 2**WIDTH

# Dither of the conventional modulator: one LSB of stage 1's input, from a fixed-seed generator
DITHER_SEED = 2026

# First comparison: a weak polynomial on the divider phase, at these fractions
POLYNOMIAL = (("a15", 2.0**-15), ("a13", 2.0**-13))
POLYNOMIAL_FRACTIONS = (2048, 524288)

# Second comparison: the loop with a dead zone of 4.5 % of the reference period
DEAD_ZONE = 0.045
DEAD_ZONE_FRACTION = 2048

RECORD = 2**17
WARMUP = 4096
MODULATORS = ("conventional", "default", "plain")


def log(message):
    print(f"[compare] {message}", flush=True)


def mash111(frac, count, dither=None):
    """Conventional MASH-111 from reset, with an optional per-cycle addition to stage 1's input.

    Each stage keeps e[n] = (e[n-1] + x[n]) mod 2^20 and carries c[n] out of it, so its
    accumulated input gives both; y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3.
    """
    if not 0 <= frac < FULL_SCALE:
        raise ValueError(f"fraction {frac} outside 0 to 2^20 - 1")
    inputs = np.full(count, frac, dtype=np.int64)
    if dither is not None:
        dither = np.asarray(dither, dtype=np.int64)
        if dither.shape != (count,):
            raise ValueError("dither must hold one value a cycle")
        inputs = inputs + dither

    def stage(values):
        total = np.cumsum(values)
        wraps = total >> WIDTH
        return np.diff(wraps, prepend=0), total & (FULL_SCALE - 1)

    carry1, error1 = stage(inputs)
    carry2, error2 = stage(error1)
    carry3, _ = stage(error2)
    return carry1 + np.diff(carry2, prepend=0) + np.diff(carry3, n=2, prepend=[0, 0])


def lsb_dither(count, seed=DITHER_SEED):
    """Zero or one LSB each cycle, uniformly, from numpy's generator with a fixed seed."""
    return np.random.default_rng(seed).integers(0, 2, size=count)


def sequence(kind, frac, count):
    """Modulator output y for one of the compared modulators."""
    if kind == "conventional":
        return mash111(frac, count, lsb_dither(count))
    if kind in ("default", "plain"):
        return modulator.simulate(INTEGER, frac, count, plain=kind == "plain")[0]
    raise ValueError(f"unknown modulator {kind!r}")


def divider_phase(y):
    """Divider phase error in oscillator cycles, X[n] = sum (y - mean y)."""
    y = np.asarray(y, float)
    return np.cumsum(y - y.mean())


def polynomial(x, alpha, beta):
    """Y = X (1 + alpha X + beta X^2)."""
    x = np.asarray(x, float)
    return x * (1 + alpha * x + beta * x**2)


def worst_dbc(phase_rad, bandwidth, reference_hz, transfer=None):
    """Strongest line up to the bandwidth, or the strongest lobe where no line stands out, in dBc."""
    lowest = spectrum.lowest_resolved(len(phase_rad), reference_hz)
    lines = spectrum.find_lines(phase_rad, bandwidth, kind="phase", transfer=transfer, reference=reference_hz,
                                lowest=lowest)
    worst = spectrum.worst_line(lines)
    if worst is not None:
        return worst.dbc, worst.frequency, True
    return spurs.band_ceiling(phase_rad, bandwidth, reference_hz, transfer), None, False


def describe(level, frequency, is_line):
    if is_line:
        return f"{level:6.1f} dBc at {frequency / 1e3:7.2f} kHz"
    return f"no line, lobes under {level:6.1f} dBc"


def dead_zone_pump(params, dead_zone_s):
    """Ideal pump that gives no charge within the dead zone and Icp times the rest beyond it."""
    gain = params.icp_a * params.pfd_gain

    def charge(offset):
        return gain * np.sign(offset) * max(abs(offset) - dead_zone_s, 0.0)

    return charge


def compare(params):
    """Print both comparisons for the three modulators; returns the figures by name."""
    started = time.process_time()
    bandwidth = loop.bandwidth_hz(params)

    # |H|/N, taken as 1 at DC where the loop's form divides by zero
    def closed(frequency):
        safe = np.maximum(frequency, 1.0)
        return np.where(frequency > 0, np.abs(loop.closed_loop(params, safe)) / params.divide_ratio, 1.0)

    figures = {}
    log(f"conventional MASH-111 dithered by one LSB at stage 1's input (numpy generator, seed {DITHER_SEED}); "
        f"lines through |H|/N up to {bandwidth / 1e6:.3f} MHz, {RECORD} cycles a record")

    # Through the polynomial
    for frac in POLYNOMIAL_FRACTIONS:
        phases = {kind: divider_phase(sequence(kind, frac, RECORD)) for kind in MODULATORS}
        for label, value in POLYNOMIAL:
            row = []
            for kind in MODULATORS:
                level, frequency, is_line = worst_dbc(2 * np.pi * polynomial(phases[kind], value, value), bandwidth,
                                                      params.reference_hz, closed)
                figures[f"cmp_poly_{frac}_{label}_{kind}_dbc"] = level
                row.append(f"{kind} {describe(level, frequency, is_line)}")
            log(f"Y = X(1 + aX + bX^2), a = b = {value:.3g}, F {frac}: {'; '.join(row)}")

    # In the loop with the dead zone
    dead_zone = DEAD_ZONE / params.reference_hz
    table = spurs.charge_table(dead_zone_pump(params, dead_zone))
    row = []
    for kind in MODULATORS:
        y = sequence(kind, DEAD_ZONE_FRACTION, WARMUP + RECORD)
        _, psi = spurs.cycle_loop(params, INTEGER + y, table, WARMUP + RECORD)
        level, frequency, is_line = worst_dbc(2 * np.pi * psi[WARMUP:], bandwidth, params.reference_hz)
        figures[f"cmp_deadzone_{DEAD_ZONE_FRACTION}_{kind}_dbc"] = level
        row.append(f"{kind} {describe(level, frequency, is_line)}")
    log(f"loop with a {dead_zone * 1e12:.0f} ps dead zone, F {DEAD_ZONE_FRACTION}: {'; '.join(row)}")

    for name, value in figures.items():
        print(f"{name} = {value:.2f}")
    print(f"compare_cpu_minutes = {(time.process_time() - started) / 60:.2f}")
    return figures
