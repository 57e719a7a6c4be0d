"""Fractional spur scan of the divider phase."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import modulator  # noqa: E402

REFERENCE = 100e6
BANDWIDTH = 1e6
LOW_EDGE = 100.0
HIGH_PASS_EDGE = 20e3
FLOOR_SPAN = 24
GUARD = 5
LINE_MARGIN_DB = 10.0
LIMIT_DBC = -42.0
MISMATCH = 0.05
FRACTIONS = (2101, 2048, 2060, 524288, 2**20 - 1)
VARIANTS = ("time-variant", "conventional", "corrected", "plain-stage-1")


def simulate_variant(int_word, frac, count, variant, taps=modulator.SIGN_TAPS):
    """Run a modulator that differs from the RTL in stage 1 only.

    "corrected" takes stage 1's scaling term d1 = e1' - e1 back out of its
    input one cycle after the residue has added it, so d1 reaches the output
    as (1 - z^-1) d1. The input can then leave 0 to 2^20 - 1 and the stage-1
    carry can reach -1 or 2. "plain-stage-1" leaves stage 1 unscaled and
    scales stages 2 and 3 only.
    """
    if variant not in ("corrected", "plain-stage-1"):
        raise ValueError(f"unknown variant {variant}")
    signs = modulator.stage_signs(count, taps).tolist()
    y = np.empty(count, dtype=np.int64)
    residue1 = residue2 = residue3 = 0
    term1_last = term1_before = 0
    carry2_last = carry3_last = carry3_before = 0

    for n in range(count):
        sign1, sign2, sign3 = signs[n]

        carry1, error1 = divmod(frac - term1_before + residue1, modulator.FULL_SCALE)
        carry2, error2 = divmod(error1 + residue2, modulator.FULL_SCALE)
        carry3, error3 = divmod(error2 + residue3, modulator.FULL_SCALE)

        y[n] = carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before

        if variant == "corrected":
            residue1 = modulator.scale_error(error1, sign1)
            term1_before = term1_last
            term1_last = residue1 - error1
        else:
            residue1 = error1
        residue2 = modulator.scale_error(error2, sign2)
        residue3 = modulator.scale_error(error3, sign3)
        carry2_last = carry2
        carry3_before = carry3_last
        carry3_last = carry3

    return y


def closed_loop(frequency, bandwidth=BANDWIDTH):
    """H(jf) of a second-order Butterworth low-pass, -3 dB at the bandwidth."""
    s = 1j * frequency / bandwidth
    return 1.0 / (s**2 + np.sqrt(2) * s + 1.0)


def blackman_harris(length):
    k = 2 * np.pi * np.arange(length) / length
    return 0.35875 - 0.48829 * np.cos(k) + 0.14128 * np.cos(2 * k) - 0.01168 * np.cos(3 * k)


def output_phase(y, frac, reference=REFERENCE, loop=True, mismatch=0.0):
    """Return the output phase in VCO radians that the divider phase 2 pi cumsum(y - F/2^20) leaves.

    With loop=True the phase passes the closed loop H. A pump mismatch acts on
    the PFD error (1 - H) times the divider phase, with UP stronger than DN by
    the given ratio, and its excess reaches the output through H as well.
    """
    if len(y) < 4 * FLOOR_SPAN or not np.all(np.isfinite(y)):
        raise ValueError("record too short or not finite")
    phase = 2 * np.pi * np.cumsum(y - frac / modulator.FULL_SCALE)

    # Remove the chord from first to last sample so that the record wraps without a step
    index = np.arange(len(phase))
    phase = phase - phase[0] - (phase[-1] - phase[0]) * index / (len(phase) - 1)
    if not loop:
        return phase

    transform = np.fft.rfft(phase)
    gain = closed_loop(np.fft.rfftfreq(len(phase), 1 / reference))
    if mismatch:
        error = np.fft.irfft(transform * (1 - gain), len(phase))
        pumped = error * (1 + 0.5 * mismatch * np.sign(error))
        transform = transform + np.fft.rfft(pumped - error)
    return np.fft.irfft(transform * gain, len(phase))


def line_spectrum(phase, reference=REFERENCE):
    """Return frequency and level in dBc per bin of a phase record in radians.

    A sinusoid of amplitude beta radians reads beta at its bin and is reported
    as 20 log10(beta / 2) dBc, the level of each of its sidebands.
    """
    window = blackman_harris(len(phase))
    amplitude = np.abs(np.fft.rfft((phase - phase.mean()) * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(len(phase), 1 / reference)
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-30) / 2)


def strongest_line(frequency, level, low=LOW_EDGE, high=BANDWIDTH, margin=LINE_MARGIN_DB):
    """Return (frequency, dBc, floor dBc) of the strongest discrete line in low..high, or None.

    A line is a local maximum that stands margin dB over the median of the bins
    on each side of it, leaving out the window's main lobe. Taking the higher
    side keeps a steep floor near DC from passing for a line.
    """
    first = max(np.searchsorted(frequency, low), FLOOR_SPAN)
    last = min(np.searchsorted(frequency, high, side="right"), len(level) - FLOOR_SPAN)
    if last <= first:
        raise ValueError("band holds no bins")
    bins = np.arange(first, last)

    # Estimate the floor on each side outside the main lobe
    side = np.arange(GUARD + 1, FLOOR_SPAN + 1)
    below = np.median(level[bins[:, None] - side[None, :]], axis=1)
    above = np.median(level[bins[:, None] + side[None, :]], axis=1)
    floor = np.maximum(below, above)

    # Keep local maxima over the floor
    peak = (level[bins] >= level[bins - 1]) & (level[bins] >= level[bins + 1])
    lines = np.nonzero(peak & (level[bins] - floor >= margin))[0]
    if len(lines) == 0:
        return None
    best = lines[np.argmax(level[bins[lines]])]
    return frequency[bins[best]], level[bins[best]], floor[best]


def describe(result):
    if result is None:
        return "no line over the floor"
    frequency, level, floor = result
    verdict = "over" if level > LIMIT_DBC else "under"
    return f"{level:6.1f} dBc at {frequency / 1e3:8.2f} kHz (floor {floor:6.1f}), {verdict} {LIMIT_DBC:.0f} dBc"


def run_case(label, frac, count, variant, mismatches=(0.0, MISMATCH)):
    """Print the strongest line for each pump mismatch."""
    start = time.time()
    if variant == "time-variant":
        y, _ = modulator.simulate(24, frac, count)
    elif variant == "conventional":
        y, _ = modulator.simulate(24, frac, count, scaling=False)
    else:
        y = simulate_variant(24, frac, count, variant)
    results = []
    for ratio in mismatches:
        frequency, level = line_spectrum(output_phase(y, frac, mismatch=ratio))
        results.append(strongest_line(frequency, level))
        print(f"{label:>8s} F {frac:7d} {variant:12s} y {y.min():+d}..{y.max():+d} pump mismatch {ratio:4.0%}  "
              f"{describe(results[-1])}", flush=True)
        print(f"{'':>48s} from {HIGH_PASS_EDGE / 1e3:.0f} kHz  "
              f"{describe(strongest_line(frequency, level, low=HIGH_PASS_EDGE))}", flush=True)
    offset = (y.sum() / count - frac / modulator.FULL_SCALE) * modulator.FULL_SCALE
    print(f"{'':>8s} mean fraction offset {offset:+.2f} LSB over the record  [{time.time() - start:.0f} s]", flush=True)
    return results


def sweep(count, channels, variant):
    """Scan channels spread by the golden ratio across the fraction and count lines over the limit."""
    fractions = (np.arange(1, channels + 1) * (np.sqrt(5) - 1) / 2 % 1 * modulator.FULL_SCALE).astype(int)
    lowest = max(LOW_EDGE, FLOOR_SPAN * REFERENCE / count)
    print(f"sweep of {channels} channels, {variant}, {count} cycles, lines from {lowest:.0f} Hz", flush=True)
    over = 0
    for frac in fractions:
        result = run_case("sweep", int(frac), count, variant, mismatches=(0.0,))[0]
        over += result is not None and result[1] > LIMIT_DBC
    print(f"sweep {variant}: {over} of {channels} channels with a line over {LIMIT_DBC:.0f} dBc", flush=True)
    return over


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=2**22, help="fdiv cycles a record")
    parser.add_argument("--sweep", type=int, default=0, help="channels in an extra sweep")
    parser.add_argument("--sweep-cycles", type=int, default=2**20, help="fdiv cycles a sweep record")
    parser.add_argument("--mismatch", type=float, default=MISMATCH, help="pump UP/DN mismatch ratio")
    parser.add_argument("--variants", nargs="+", default=list(VARIANTS), choices=VARIANTS)
    args = parser.parse_args()

    lowest = max(LOW_EDGE, FLOOR_SPAN * REFERENCE / args.cycles)
    print(f"output phase over {args.cycles} cycles at {REFERENCE / 1e6:.0f} MHz through a "
          f"{BANDWIDTH / 1e6:.0f} MHz second-order closed loop, lines from {lowest:.0f} Hz "
          f"to {BANDWIDTH / 1e6:.0f} MHz, levels in dBc, floor in dBc per "
          f"{REFERENCE / args.cycles:.0f} Hz bin", flush=True)
    for frac in FRACTIONS:
        for variant in args.variants:
            run_case("fraction", frac, args.cycles, variant, (0.0, args.mismatch))
    if args.sweep:
        for variant in args.variants:
            if variant != "conventional":
                sweep(args.sweep_cycles, args.sweep, variant)
    return 0


if __name__ == "__main__":
    sys.exit(main())
