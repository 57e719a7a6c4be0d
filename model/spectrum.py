"""Line spectrum and period of a modulator sequence."""

import argparse
import functools
import sys
import time
from collections import namedtuple
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import modulator  # noqa: E402

REFERENCE = 100e6
LOWEST = 1e3
GUARD = 5
FLOOR_SPAN = 16
LOBE = 4
LINE_MARGIN_DB = 15.0
SHORTEST_RECORD = 4 * FLOOR_SPAN
PERIOD_WINDOW = 4096
PERIOD_ATTEMPTS = 64
LONGEST_PERIOD = 2**20

Line = namedtuple("Line", "frequency dbc floor_dbc")
Period = namedtuple("Period", "cycles start")


@functools.lru_cache(maxsize=4)
def blackman_harris(length):
    k = 2 * np.pi * np.arange(length) / length
    window = 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)
    window.flags.writeable = False
    return window


def checked_record(sequence):
    """Return the sequence as a finite float array, failing on anything else."""
    try:
        values = np.asarray(sequence, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"sequence is not numeric: {error}") from None
    if values.ndim != 1 or len(values) < SHORTEST_RECORD:
        raise ValueError(f"sequence must be one-dimensional with at least {SHORTEST_RECORD} cycles")
    if not np.all(np.isfinite(values)):
        raise ValueError("sequence holds values that are not finite")
    return values


def output_phase(sequence, kind):
    """Phase in carrier radians per reference cycle, with its mean and slope removed.

    kind "phase" takes radians. kind "frequency" takes the output cycles of each
    reference cycle (the modulus y, or y - F/2^20); its mean is the carrier, and the
    rest accumulates into phase.
    """
    values = checked_record(sequence)
    if kind == "frequency":
        phase = 2 * np.pi * np.cumsum(values - values.mean())
    elif kind == "phase":
        phase = values.copy()
    else:
        raise ValueError(f"kind must be 'phase' or 'frequency', not {kind!r}")

    # Remove the straight line through the record so that it wraps without a step
    index = np.arange(len(phase)) - (len(phase) - 1) / 2
    slope = np.dot(index, phase) / np.dot(index, index)
    return phase - (slope * index + phase.mean())


def transfer_magnitude(transfer, frequency):
    """|H| at each frequency from None, a callable, an array over the bins, or a (frequency, |H|) table."""
    if transfer is None:
        return np.ones_like(frequency)
    if callable(transfer):
        # Leave DC out, where a loop transfer may divide by zero; the phase has no mean there
        magnitude = np.concatenate([[0.0], np.abs(np.asarray(transfer(frequency[1:]), dtype=complex))])
    else:
        table = np.asarray(transfer, dtype=float)
        if table.ndim == 1:
            if len(table) != len(frequency):
                raise ValueError(f"|H| array has {len(table)} points, the record has {len(frequency)} bins")
            magnitude = np.abs(table)
        elif table.ndim == 2 and table.shape[0] == 2:
            points, values = table
            if np.any(np.diff(points) <= 0):
                raise ValueError("|H| table frequencies must rise")
            magnitude = np.interp(frequency, points, np.abs(values), left=np.nan, right=np.nan)
        else:
            raise ValueError("|H| must be a callable, an array over the bins or a (frequency, |H|) table")
    if magnitude.shape != frequency.shape:
        raise ValueError("|H| does not match the bins")
    return magnitude


def spectrum(sequence, kind="frequency", transfer=None, reference=REFERENCE):
    """Return the bin frequencies and the windowed phase spectrum through |H|, scaled to peak radians."""
    phase = output_phase(sequence, kind)
    window = blackman_harris(len(phase))
    frequency = np.fft.rfftfreq(len(phase), 1 / reference)
    phase *= window
    transform = np.fft.rfft(phase)
    transform *= 2 / np.sqrt(len(phase) * np.dot(window, window))
    if transfer is not None:
        transform *= transfer_magnitude(transfer, frequency)
    return frequency, transform


def to_dbc(amplitude):
    """A phase sinusoid of amplitude beta radians puts each sideband at beta/2 of the carrier."""
    return 20 * np.log10(np.maximum(amplitude, 1e-30) / 2)


def lowest_resolved(count, reference=REFERENCE):
    """Lowest frequency at which a record of count cycles can tell a line from its floor."""
    return FLOOR_SPAN * reference / count


def find_lines(sequence, bandwidth, kind="frequency", transfer=None, reference=REFERENCE, lowest=LOWEST,
               margin=LINE_MARGIN_DB):
    """Return the discrete lines from the lowest resolved frequency to the bandwidth, in dBc, by frequency.

    A line is a local maximum of the spectrum that stands margin dB over the median
    of the bins on each side outside the window's main lobe, the higher side taken.
    Its level sums the power of its main lobe, so it does not depend on where the
    line falls between bins. The record must resolve lowest (1 kHz) or lower.
    """
    frequency, transform = spectrum(sequence, kind, transfer, reference)
    return lines_in(frequency, transform, bandwidth, lowest, margin)


def lines_in(frequency, transform, bandwidth, lowest=LOWEST, margin=LINE_MARGIN_DB):
    """The lines of a spectrum that spectrum() returned, as find_lines takes them."""
    if len(frequency) <= 2 * FLOOR_SPAN or frequency[FLOOR_SPAN] > lowest:
        raise ValueError(f"a record of {2 * (len(frequency) - 1)} cycles does not resolve lines at {lowest:.0f} Hz")
    first = FLOOR_SPAN
    last = min(np.searchsorted(frequency, bandwidth, side="right"), len(frequency) - FLOOR_SPAN)
    if last <= first:
        raise ValueError("the band holds no bins")
    if not np.all(np.isfinite(transform[:last + FLOOR_SPAN])):
        raise ValueError("|H| is not finite over the band, or its table does not cover it")
    power = np.abs(transform[:last + FLOOR_SPAN]) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-60))
    bins = np.arange(first, last)

    # Estimate the floor on each side outside the main lobe
    side = np.arange(GUARD + 1, FLOOR_SPAN + 1)
    below = np.median(level[bins[:, None] - side[None, :]], axis=1)
    above = np.median(level[bins[:, None] + side[None, :]], axis=1)
    floor = np.maximum(below, above)

    # Keep local maxima over the floor
    peak = (level[bins] > level[bins - 1]) & (level[bins] >= level[bins + 1])
    found = []
    for index in np.nonzero(peak & (level[bins] - floor >= margin))[0]:
        centre = bins[index]
        lobe = slice(centre - LOBE, centre + LOBE + 1)
        amplitude = np.sqrt(power[lobe].sum())
        centroid = np.sum(frequency[lobe] * power[lobe]) / power[lobe].sum()
        found.append(Line(float(centroid), float(to_dbc(amplitude)), float(floor[index] - 20 * np.log10(2))))
    return found


def worst_line(lines):
    """The strongest line, or None when there is none."""
    return max(lines, key=lambda line: line.dbc) if lines else None


def sequence_period(sequence, longest=LONGEST_PERIOD, window=PERIOD_WINDOW, attempts=PERIOD_ATTEMPTS):
    """Return the period of the steady end of an integer sequence, or None where none is seen up to longest.

    The last window cycles are matched against earlier positions, nearest first, and
    each shift found is checked over the whole record. A shift counts as the period
    when the stretch that repeats with it covers at least two periods and half the
    record.
    """
    values = np.asarray(sequence)
    if values.ndim != 1 or not np.issubdtype(values.dtype, np.integer):
        raise ValueError("the period needs a one-dimensional integer sequence")
    count = len(values)
    if count < 2 * window:
        raise ValueError(f"the period needs at least {2 * window} cycles, got {count}")
    # Code the values as bytes, by offset from the lowest where they span under 256
    low = values.min()
    if int(values.max()) - int(low) < 256:
        codes = values - low
    else:
        symbols, codes = np.unique(values, return_inverse=True)
        if len(symbols) > 256:
            raise ValueError("the sequence takes more than 256 values")
    data = codes.astype(np.uint8).tobytes()
    tail = data[count - window:]
    stop = count - 1

    # Search the tail window backwards and test each shift
    for _ in range(attempts):
        position = data.rfind(tail, 0, stop)
        if position < 0:
            return None
        shift = count - window - position
        if shift > longest:
            return None
        differ = np.nonzero(values[:count - shift] != values[shift:])[0]
        start = int(differ[-1]) + 1 if len(differ) else 0
        if count - start >= max(2 * shift, count // 2):
            return Period(shift, start)
        stop = position + window - 1
    return None


def describe(line):
    if line is None:
        return "no line over the floor"
    return f"{line.dbc:6.1f} dBc at {line.frequency / 1e3:8.2f} kHz (floor {line.floor_dbc:6.1f} dBc a bin)"


def main():
    parser = argparse.ArgumentParser(description="Modulator lines and periods with an ideal pump")
    parser.add_argument("fractions", type=int, nargs="+", help="fractions in LSB of 2^-20")
    parser.add_argument("--cycles", type=int, default=2**21 + 2**16, help="fdiv cycles a record")
    parser.add_argument("--bandwidth", type=float, default=1e6, help="highest line frequency in Hz")
    args = parser.parse_args()

    print(f"divider phase of {args.cycles} cycles at {REFERENCE / 1e6:.0f} MHz with |H| = 1, lines from "
          f"{lowest_resolved(args.cycles):.0f} Hz to {args.bandwidth / 1e3:.0f} kHz", flush=True)
    for frac in args.fractions:
        for plain in (False, True):
            started = time.process_time()
            y = modulator.run(frac, args.cycles, plain=plain)
            lines = find_lines(y, args.bandwidth)
            period = sequence_period(y)
            mode = "plain" if plain else "corrected"
            cycles = f"period {period.cycles} from cycle {period.start}" if period else "no period up to 2^20"
            print(f"F {frac:7d} {mode:9s} y {y.min():+d}..{y.max():+d}  {len(lines):3d} lines, worst "
                  f"{describe(worst_line(lines))}  {cycles}  [{time.process_time() - started:.0f} s]", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
