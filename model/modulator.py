"""Time-variant MASH-111 modulator model."""

import numpy as np

WIDTH = 20
FULL_SCALE = 2**WIDTH
MID_SCALE = 2 ** (WIDTH - 1)
SCALE_SHIFT = 12
LFSR_BITS = 11
LFSR_PERIOD = 2**LFSR_BITS - 1
SIGN_TAPS = (0, 5, 10)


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


def scale_error(error, sign):
    """e' = clip(e + s * ((e - 2^19) >>> 12), 0, 2^20 - 1)."""
    scaled = error + sign * ((error - MID_SCALE) >> SCALE_SHIFT)
    return min(max(scaled, 0), FULL_SCALE - 1)


def simulate(int_word, frac, count, scaling=True, taps=SIGN_TAPS, internals=False):
    """Run the modulator from reset for count fdiv cycles.

    Returns y (-3 to +4) and P = INT + y - 16 for each cycle, in the order the
    P register presents them. With scaling=False the stages keep their plain
    residue (conventional MASH-111). With internals=True the stage-1 error e1
    and its scaling term d1 = e1' - e1 are returned as well.
    """
    if not 0 <= frac < FULL_SCALE:
        raise ValueError(f"fraction {frac} outside 0 to 2^20 - 1")
    signs = stage_signs(count, taps).tolist()
    y = np.empty(count, dtype=np.int64)
    error1_trace = np.empty(count, dtype=np.int64)
    term1_trace = np.empty(count, dtype=np.int64)
    residue1 = residue2 = residue3 = 0
    carry2_last = carry3_last = carry3_before = 0

    for n in range(count):
        sign1, sign2, sign3 = signs[n]

        # Accumulate the fraction, then each stage's unscaled error
        carry1, error1 = divmod(frac + residue1, FULL_SCALE)
        carry2, error2 = divmod(error1 + residue2, FULL_SCALE)
        carry3, error3 = divmod(error2 + residue3, FULL_SCALE)

        # Combine carries through (1 - z^-1) and (1 - z^-1)^2
        y[n] = (carry1
                + carry2 - carry2_last
                + carry3 - 2 * carry3_last + carry3_before)

        # Store the scaled residues
        if scaling:
            residue1 = scale_error(error1, sign1)
            residue2 = scale_error(error2, sign2)
            residue3 = scale_error(error3, sign3)
        else:
            residue1, residue2, residue3 = error1, error2, error3
        carry2_last = carry2
        carry3_before = carry3_last
        carry3_last = carry3

        error1_trace[n] = error1
        term1_trace[n] = residue1 - error1

    p = int_word + y - 16
    if internals:
        return y, p, error1_trace, term1_trace
    return y, p
