"""The bank search's reading of one window: the least-squares slope of the fdiv count, as the logic forms it.

During the search the divider runs at the search word, the programmed word plus a sixteenth, so that at
the target fdiv runs at 16/17 of the reference and its count crosses about nine boundaries in a window.
The count's steps then fall at every phase of the reference, and the fit resolves about 0.1 % where a
divider at the word itself, whose count crosses at most one boundary near the target, resolves only
0 to 0.94 % (one step at the window's middle adds 1.5 / 160).
"""

import numpy as np

WINDOW = 160
SEARCH_SCALE = 17 / 16
# Least-squares sum of the count against the cycle at a slope of one edge a cycle: sum k (W - k)
IDEAL = WINDOW * (WINDOW * WINDOW - 1) // 6


def search_word(integer, fraction):
    """The word that the modulator takes while pre is high, as (INT, F): the 25-bit word plus itself
    shifted right by four, as registers forms it."""
    if not 0 <= integer < 32 or not 0 <= fraction < 2**20:
        raise ValueError(f"word {integer}, {fraction} outside 5 integer and 20 fraction bits")
    value = (integer << 20) | fraction
    value += value >> 4
    return value >> 20, value & (2**20 - 1)


def fdiv_edges(word, offset, phase, moduli):
    """Times of the divided edges in reference periods, the first a modulus after phase.

    The oscillator runs offset (relative) from word times the reference; phase is the oscillator's
    position at the window's first reference edge, in reference periods.
    """
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or moduli.size == 0 or np.any(moduli <= 0):
        raise ValueError("moduli must be a non-empty list of positive counts")
    if not word > 0 or not np.isfinite(offset) or not 0 <= phase < 1:
        raise ValueError(f"word {word}, offset {offset} or phase {phase} out of range")
    return phase + np.cumsum(moduli) / (word * (1 + offset))


def window_reading(word, offset, phase, moduli, window=WINDOW, scale=SEARCH_SCALE):
    """Relative frequency offset that one window's fit reads.

    The divider runs at word times scale with the given moduli; each cycle k of the window adds
    k (window - k) for every edge it counts, and the sum is held against its value at the target.
    """
    edges = fdiv_edges(word, offset, phase, moduli)
    if edges[-1] < window:
        raise ValueError(f"{len(edges)} moduli end at {edges[-1]:.1f} reference periods, inside the window")
    counts = np.searchsorted(edges, np.arange(window + 1), side="right")
    cycles = np.arange(window)
    total = np.sum(cycles * (window - cycles) * np.diff(counts))
    ideal = window * (window * window - 1) / 6 / scale
    return total / ideal - 1


def reading_error(word, offsets, moduli_runs, phases=16, window=WINDOW, scale=SEARCH_SCALE):
    """Largest difference between the reading and the true offset over offsets, phases and moduli runs."""
    worst = 0.0
    for offset in offsets:
        for moduli in moduli_runs:
            for phase in np.arange(phases) / phases:
                worst = max(worst, abs(window_reading(word, offset, phase, moduli, window, scale) - offset))
    return worst
