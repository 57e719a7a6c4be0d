#!/usr/bin/env python3
"""Loop run measurements."""

import argparse
import os
import sys
from array import array

import numpy as np

MIN_ROWS = 16


class MeasureError(ValueError):
    pass


def normalize_name(name):
    # Accept ngspice's name#branch spelling of i(name), which some versions write
    name = name.strip().lower()
    if name.endswith("#branch"):
        return "i(" + name[: -len("#branch")] + ")"
    return name


def read_waveforms(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")

    with open(path, errors="replace") as stream:
        numbered = ((number, line) for number, line in enumerate(stream, start=1)
                    if line.strip())
        header_number, header = next(numbered, (0, ""))
        if not header:
            raise MeasureError(f"{path}: empty file")

        names = [normalize_name(name) for name in header.split()]
        if "time" not in names:
            raise MeasureError(
                f"{path}:{header_number}: header has no time column: {header.strip()!r}")
        if len(set(names)) != len(names):
            raise MeasureError(f"{path}:{header_number}: repeated column name in header")

        # Parse rows
        values = array("d")
        line_numbers = array("q")
        for number, line in numbered:
            fields = line.split()
            if len(fields) != len(names):
                raise MeasureError(
                    f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
            try:
                values.extend(float(field) for field in fields)
            except ValueError:
                raise MeasureError(
                    f"{path}:{number}: not a number: {line.strip()!r}") from None
            line_numbers.append(number)

    if len(line_numbers) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(line_numbers)} rows, need at least {MIN_ROWS}")

    table = np.frombuffer(values, dtype=float).reshape(-1, len(names))
    bad = ~np.all(np.isfinite(table), axis=1)
    if np.any(bad):
        raise MeasureError(f"{path}:{line_numbers[int(np.argmax(bad))]}: value is not finite")
    waves = {name: table[:, k].copy() for k, name in enumerate(names)}

    # Check time order
    steps = np.diff(waves["time"])
    if np.any(steps < 0):
        number = line_numbers[int(np.argmax(steps < 0)) + 1]
        raise MeasureError(f"{path}:{number}: time goes backwards")

    # Keep the last of repeated time points, which ngspice writes at breakpoints
    keep = np.append(steps > 0, True)
    return {name: wave[keep] for name, wave in waves.items()}


def column(waves, name):
    key = normalize_name(name)
    if key not in waves:
        raise MeasureError(f"no column {name!r} (have {', '.join(waves)})")
    return waves[key]


def _crossings(time, value, threshold, rising):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before, after = value[:-1], value[1:]
    if rising:
        hits = np.nonzero((before < threshold) & (after >= threshold))[0]
    else:
        hits = np.nonzero((before > threshold) & (after <= threshold))[0]
    fraction = (threshold - before[hits]) / (after[hits] - before[hits])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def rising_crossings(time, value, threshold):
    return _crossings(time, value, threshold, rising=True)


def falling_crossings(time, value, threshold):
    return _crossings(time, value, threshold, rising=False)


def _inside(edges, start, stop):
    return edges[(edges >= start) & (edges <= stop)]


def mean_frequency(time, value, threshold, start, stop):
    edges = _inside(rising_crossings(time, value, threshold), start, stop)
    if len(edges) < 3:
        raise MeasureError(
            f"{len(edges)} rising crossings of {threshold} V in "
            f"[{start:.6g}, {stop:.6g}] s, need at least 3")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def freq_error_ppm(measured, target):
    if target <= 0:
        raise MeasureError(f"target frequency must be positive, got {target}")
    return abs(measured - target) / target * 1e6


def _window_mean(time, value, start, stop):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not stop > start:
        raise MeasureError(f"window [{start:.6g}, {stop:.6g}] s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(
            f"window [{start:.9g}, {stop:.9g}] s is outside the record "
            f"[{time[0]:.9g}, {time[-1]:.9g}] s")

    # Add the window ends by interpolation so that the grid needs no point there
    inner = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inner], [stop]))
    samples = np.interp(grid, time, value)
    area = np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid))
    return area / (stop - start)


def window_mean(time, value, start, stop):
    """Time average of a waveform over [start, stop], trapezoidal on its own points."""
    return _window_mean(time, value, start, stop)


def mean_power(time, currents_by_supply, volts_by_supply, start, stop):
    if set(currents_by_supply) != set(volts_by_supply):
        raise MeasureError(
            f"supplies differ: currents {sorted(currents_by_supply)}, "
            f"volts {sorted(volts_by_supply)}")
    if not currents_by_supply:
        raise MeasureError("no supply given")

    # Count delivered power as positive, since ngspice's i(source) flows into the source
    power = np.zeros(len(time))
    for supply, current in currents_by_supply.items():
        power -= volts_by_supply[supply] * np.asarray(current, dtype=float)
    return _window_mean(time, power, start, stop)


def phase_error(time, ref, fdiv, threshold, start, stop):
    ref_all = rising_crossings(time, ref, threshold)
    fdiv_all = rising_crossings(time, fdiv, threshold)
    ref_edges = _inside(ref_all, start, stop)
    fdiv_edges = _inside(fdiv_all, start, stop)
    if len(ref_edges) == 0 or len(fdiv_edges) == 0:
        raise MeasureError(
            f"no edges to pair in [{start:.6g}, {stop:.6g}] s "
            f"(ref {len(ref_edges)}, fdiv {len(fdiv_edges)})")
    if abs(len(ref_edges) - len(fdiv_edges)) > 1:
        raise MeasureError(
            f"cannot pair edges in [{start:.6g}, {stop:.6g}] s: "
            f"ref {len(ref_edges)}, fdiv {len(fdiv_edges)}")

    # Pair against every fdiv edge, so that a partner just outside the window is found
    after = np.clip(np.searchsorted(fdiv_all, ref_edges), 1, len(fdiv_all) - 1)
    before = after - 1
    nearest = np.where(np.abs(fdiv_all[after] - ref_edges) < np.abs(fdiv_all[before] - ref_edges),
                       after, before)
    return float(np.mean(fdiv_all[nearest] - ref_edges))


def _edge_array(edges, name):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0:
        raise MeasureError(f"{name}: no edges")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError(f"{name}: edge times do not increase")
    return edges


def phase_trajectory(ref_edges, fdiv_edges):
    """Phase error of each divided edge against its reference edge, positive when fdiv lags."""
    ref_edges = _edge_array(ref_edges, "reference")
    fdiv_edges = _edge_array(fdiv_edges, "divided clock")
    if len(ref_edges) < 2:
        raise MeasureError("reference: need at least 2 edges to know its period")
    period = float(np.median(np.diff(ref_edges)))

    # Pair each divided edge with the nearest reference edge
    after = np.clip(np.searchsorted(ref_edges, fdiv_edges), 1, len(ref_edges) - 1)
    before = after - 1
    nearest = np.where(np.abs(ref_edges[after] - fdiv_edges) < np.abs(ref_edges[before] - fdiv_edges),
                       after, before)
    phase = fdiv_edges - ref_edges[nearest]

    # Refuse edges outside the reference record and cycles that slipped
    outside = np.abs(phase) > period / 2
    if np.any(outside):
        first = int(np.argmax(outside))
        raise MeasureError(f"divided edge at {fdiv_edges[first]:.6g} s has no reference edge within half a period")
    if np.any(np.diff(nearest) != 1):
        first = int(np.argmax(np.diff(nearest) != 1))
        raise MeasureError(f"divided edges at {fdiv_edges[first]:.6g} and {fdiv_edges[first + 1]:.6g} s "
                           "do not pair with successive reference edges")
    return phase


def frequency_from_moduli(fdiv_edges, moduli, start, stop):
    """Mean oscillator frequency from the moduli counted between divided edges inside a window."""
    fdiv_edges = _edge_array(fdiv_edges, "divided clock")
    moduli = np.asarray(moduli)
    if moduli.ndim != 1 or len(moduli) != len(fdiv_edges) - 1:
        raise MeasureError(f"{len(moduli)} moduli for {len(fdiv_edges)} divided edges, need one a cycle")
    if np.any(moduli != np.round(moduli)) or np.any((moduli < 16) | (moduli > 31)):
        raise MeasureError("a modulus is outside the divider's range of 16 to 31")

    # Bound the window with the first and last divided edges inside it
    inside = np.nonzero((fdiv_edges >= start) & (fdiv_edges <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"{len(inside)} divided edges in [{start:.6g}, {stop:.6g}] s, need at least 2")
    first, last = inside[0], inside[-1]
    return float(np.sum(moduli[first:last])) / (fdiv_edges[last] - fdiv_edges[first])


def measure(waves, target_hz, vdda, vddd, start, stop, threshold=None):
    time = waves["time"]
    if threshold is None:
        threshold = vddd / 2

    frequency = mean_frequency(time, column(waves, "v(clk_out)"), threshold, start, stop)
    currents = {"vdda": column(waves, "i(vdda_supply)"),
                "vddd": column(waves, "i(vddd_supply)")}
    power = mean_power(time, currents, {"vdda": vdda, "vddd": vddd}, start, stop)
    phase = phase_error(time, column(waves, "v(ref_in)"), column(waves, "v(fdiv)"),
                        threshold, start, stop)
    return {
        "freq_error_ppm": freq_error_ppm(frequency, target_hz),
        "power_mw": power * 1e3,
        "phase_error_ps": phase * 1e12,
        "freq_hz": frequency,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure a transistor loop run.")
    parser.add_argument("path", help="wrdata file of the loop run")
    parser.add_argument("--target-hz", type=float, required=True)
    parser.add_argument("--vdda", type=float, required=True)
    parser.add_argument("--vddd", type=float, required=True)
    parser.add_argument("--window", type=float, nargs=2, required=True,
                        metavar=("START", "STOP"))
    parser.add_argument("--threshold", type=float, default=None,
                        help="edge threshold in V (default vddd/2)")
    args = parser.parse_args(argv)

    try:
        waves = read_waveforms(args.path)
        print(f"loopmeasure: read {len(waves['time'])} rows of {len(waves)} columns "
              f"from {args.path}", file=sys.stderr)
        figures = measure(waves, args.target_hz, args.vdda, args.vddd,
                          args.window[0], args.window[1], args.threshold)
    except MeasureError as error:
        print(f"loopmeasure: error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.12g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
