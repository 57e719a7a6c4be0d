"""Time-variant MASH-111 modulator model."""

import argparse
import functools
import sys
import time

import numpy as np

WIDTH = 20
FULL_SCALE = 2**WIDTH
MID_SCALE = 2 ** (WIDTH - 1)
RESIDUE_MASK = FULL_SCALE - 1
SCALE_SHIFT = 12
LFSR_BITS = 11
LFSR_PERIOD = 2**LFSR_BITS - 1
SIGN_TAPS = (0, 5, 10)
OUTPUT_LOW = -3
OUTPUT_HIGH = 4
LATENCY = 2


class OutputRangeError(ArithmeticError):
    """The modulator produced an output outside -3 to +4."""


def lfsr_states(count, seed=1):
    """LFSR state before each cycle, x^11 + x^9 + 1 shifting towards bit 10."""
    states = np.empty(count, dtype=np.int64)
    state = seed
    for n in range(count):
        states[n] = state
        feedback = ((state >> 10) ^ (state >> 8)) & 1
        state = ((state << 1) | feedback) & LFSR_PERIOD
    return states


def stage_signs(count, taps=SIGN_TAPS):
    """Signs s of the three stages, +1 where the tap bit is 1 and -1 where it is 0."""
    states = lfsr_states(min(count, LFSR_PERIOD))
    states = np.resize(states, count)
    return np.stack([2 * ((states >> tap) & 1) - 1 for tap in taps], axis=1)


@functools.lru_cache(maxsize=2)
def native_signs(count, taps=SIGN_TAPS):
    """stage_signs as the C modulator takes them, kept for the next fraction of a sweep."""
    signs = np.ascontiguousarray(stage_signs(count, taps), dtype=np.int8)
    signs.flags.writeable = False
    return signs


def scale_error(error, sign):
    """e' = clip(e + s * ((e - 2^19) >>> 12), 0, 2^20 - 1), for an int or an int64 array."""
    scaled = error + sign * ((error - MID_SCALE) >> SCALE_SHIFT)
    if isinstance(scaled, np.ndarray):
        return np.clip(scaled, 0, RESIDUE_MASK)
    return 0 if scaled < 0 else RESIDUE_MASK if scaled > RESIDUE_MASK else scaled


def run_many(fracs, count, plain=False, taps=SIGN_TAPS, extremes=False):
    """Step the modulator from reset for many fractions at once (int64 array).

    Returns y per cycle as int8, shaped (count, fractions). With extremes=True it
    also returns the lowest and highest stage-1 sum of each fraction.
    """
    fracs = np.asarray(fracs, dtype=np.int64)
    y = np.empty((count,) + fracs.shape, dtype=np.int8)
    signs = stage_signs(count, taps).tolist()
    zero = np.zeros_like(fracs)
    residue1 = residue2 = residue3 = zero
    term1_last = term1_before = zero
    carry2_last = carry3_last = carry3_before = zero
    sum_low = np.full_like(fracs, FULL_SCALE)
    sum_high = np.full_like(fracs, -FULL_SCALE)

    for n in range(count):
        sign1, sign2, sign3 = signs[n]

        # Stage 1 takes back its term of two cycles ago
        sum1 = fracs - term1_before + residue1
        carry1 = sum1 >> WIDTH
        error1 = sum1 & RESIDUE_MASK
        np.minimum(sum_low, sum1, out=sum_low)
        np.maximum(sum_high, sum1, out=sum_high)

        # Stages 2 and 3 on the unscaled errors
        sum2 = error1 + residue2
        carry2 = sum2 >> WIDTH
        error2 = sum2 & RESIDUE_MASK
        sum3 = error2 + residue3
        carry3 = sum3 >> WIDTH
        error3 = sum3 & RESIDUE_MASK

        # Combine carries through (1 - z^-1) and (1 - z^-1)^2
        y[n] = carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before

        # Store the scaled errors
        residue1 = scale_error(error1, sign1)
        residue2 = scale_error(error2, sign2)
        residue3 = scale_error(error3, sign3)
        term1_before = term1_last
        term1_last = zero if plain else residue1 - error1
        carry2_last, carry3_before, carry3_last = carry2, carry3_last, carry3

    if extremes:
        return y, sum_low, sum_high
    return y


def run(frac, count, plain=False, taps=SIGN_TAPS, trace=False):
    """Step the modulator from reset for one fraction; the arithmetic of run_many on Python ints.

    The steps are written out here because a call per cycle would triple the time.
    """
    frac = int(frac)
    y = [0] * count
    sums = [0] * count
    errors = [0] * count
    terms = [0] * count
    signs = stage_signs(count, taps).tolist()
    residue1 = residue2 = residue3 = 0
    term1_last = term1_before = 0
    carry2_last = carry3_last = carry3_before = 0
    n = 0

    for sign1, sign2, sign3 in signs:
        # Stage 1 takes back its term of two cycles ago
        sum1 = frac - term1_before + residue1
        error1 = sum1 & RESIDUE_MASK

        # Stages 2 and 3 on the unscaled errors
        sum2 = error1 + residue2
        error2 = sum2 & RESIDUE_MASK
        sum3 = error2 + residue3
        error3 = sum3 & RESIDUE_MASK
        carry2 = sum2 >> WIDTH
        carry3 = sum3 >> WIDTH

        # Combine carries through (1 - z^-1) and (1 - z^-1)^2
        y[n] = (sum1 >> WIDTH) + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before

        # Store the scaled errors
        scaled = error1 + sign1 * ((error1 - MID_SCALE) >> SCALE_SHIFT)
        residue1 = 0 if scaled < 0 else RESIDUE_MASK if scaled > RESIDUE_MASK else scaled
        scaled = error2 + sign2 * ((error2 - MID_SCALE) >> SCALE_SHIFT)
        residue2 = 0 if scaled < 0 else RESIDUE_MASK if scaled > RESIDUE_MASK else scaled
        scaled = error3 + sign3 * ((error3 - MID_SCALE) >> SCALE_SHIFT)
        residue3 = 0 if scaled < 0 else RESIDUE_MASK if scaled > RESIDUE_MASK else scaled
        if trace:
            sums[n], errors[n], terms[n] = sum1, error1, residue1 - error1
        term1_before = term1_last
        term1_last = 0 if plain else residue1 - error1
        carry2_last, carry3_before, carry3_last = carry2, carry3_last, carry3
        n += 1

    y = np.array(y, dtype=np.int64)
    if trace:
        return y, np.array(sums, dtype=np.int64), np.array(errors, dtype=np.int64), np.array(terms, dtype=np.int64)
    return y


def out_of_range(y):
    """Count outputs outside -3 to +4."""
    return int(np.count_nonzero((y < OUTPUT_LOW) | (y > OUTPUT_HIGH)))


def simulate(int_word, frac, count, plain=False, taps=SIGN_TAPS, internals=False, check_range=True, native=False):
    """Run the modulator from reset for count fdiv cycles.

    Returns y (-3 to +4) and P = INT + y - 16 for each cycle, in the order the P
    register presents them. The RTL runs stages 2 and 3 one and two cycles behind
    stage 1, so the first LATENCY outputs are 0. The default is the corrected stage 1.
    plain=True selects the specification's form, in which every stage scales its stored error and stage 1
    takes nothing back. Any output outside -3 to +4 raises OutputRangeError unless
    check_range is False, in which case the caller counts it with out_of_range. With
    internals=True the stage-1 sum, error e1 and term t1 of each arithmetic cycle are
    returned as well, without the latency. native=True steps the same arithmetic in C, without internals.
    """
    if not 0 <= frac < FULL_SCALE:
        raise ValueError(f"fraction {frac} outside 0 to 2^20 - 1")
    if native and internals:
        raise ValueError("the C modulator returns no internals")
    if native:
        from model import native as compiled

        result = compiled.mash_run(frac, count, native_signs(count, tuple(taps)), plain=plain)
    else:
        result = run(frac, count, plain=plain, taps=taps, trace=internals)
    arithmetic = result[0] if internals else result
    y = np.concatenate([np.zeros(LATENCY, dtype=np.int64), arithmetic])[:count]
    outside = out_of_range(y)
    if outside and check_range:
        first = int(np.nonzero((y < OUTPUT_LOW) | (y > OUTPUT_HIGH))[0][0])
        raise OutputRangeError(f"fraction {frac}: {outside} outputs outside -3..+4, first y = {y[first]} "
                               f"at cycle {first}")
    p = int_word + y - 16
    if internals:
        return (y, p) + tuple(result[1:])
    return y, p


def range_check(fracs, count, plain=False, chunk=1000):
    """Return, per fraction, the outputs outside -3..+4, the lowest and highest y and the stage-1 sum extremes."""
    fracs = np.asarray(fracs, dtype=np.int64)
    outside = np.empty(len(fracs), dtype=np.int64)
    lowest = np.empty(len(fracs), dtype=np.int64)
    highest = np.empty(len(fracs), dtype=np.int64)
    sum_low = np.empty(len(fracs), dtype=np.int64)
    sum_high = np.empty(len(fracs), dtype=np.int64)
    for first in range(0, len(fracs), chunk):
        part = slice(first, first + chunk)
        y, sum_low[part], sum_high[part] = run_many(fracs[part], count, plain=plain, extremes=True)
        outside[part] = np.count_nonzero((y < OUTPUT_LOW) | (y > OUTPUT_HIGH), axis=0)
        lowest[part] = y.min(axis=0)
        highest[part] = y.max(axis=0)
    return outside, lowest, highest, sum_low, sum_high


def main():
    parser = argparse.ArgumentParser(description="Modulator output range over many fractions")
    parser.add_argument("--random", type=int, default=3000, help="random fractions")
    parser.add_argument("--seed", type=int, default=1, help="seed of the random fractions")
    parser.add_argument("--edge", type=int, default=1024, help="fractions within this many LSB of 0 and of 1")
    parser.add_argument("--cycles", type=int, default=2**16, help="fdiv cycles a fraction")
    args = parser.parse_args()

    # Draw the fractions
    random = np.random.default_rng(args.seed).integers(0, FULL_SCALE, args.random)
    edges = np.concatenate([np.arange(args.edge), FULL_SCALE - 1 - np.arange(args.edge)])
    groups = ((f"{args.random} random fractions, seed {args.seed}", random),
              (f"fractions within {args.edge} LSB of 0 and of 1", edges))

    # Run each group in both modes
    failed = 0
    for label, fracs in groups:
        for plain in (False, True):
            started = time.process_time()
            outside, lowest, highest, sum_low, sum_high = range_check(fracs, args.cycles, plain)
            mode = "plain" if plain else "corrected"
            print(f"{label}, {mode}, {args.cycles} cycles each: y {lowest.min():+d} to {highest.max():+d}, "
                  f"{outside.sum()} outputs outside -3..+4 at {np.count_nonzero(outside)} fractions, "
                  f"stage-1 sum {sum_low.min()} to 2^21 {sum_high.max() - 2**21:+d}  "
                  f"[{time.process_time() - started:.0f} s]", flush=True)
            failed += int(outside.sum())
    print(f"outputs_outside = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
