import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import modulator, search  # noqa: E402


def search_moduli(word, count=400, start=500):
    """The modulator's moduli at the search word, as the divider takes them during the search."""
    whole = int(word)
    integer, fraction = search.search_word(whole, round((word - whole) * 2**20))
    return 16 + np.asarray(modulator.simulate(integer, fraction, start + count)[1][start:])


def test_one_count_step_at_the_window_middle_reads_one_and_a_half_counts():
    # At the word itself, with the oscillator 0.3 % fast, the count gains one edge in the window; where
    # that edge falls at cycle 80 the fit reads 80 * 80 / Ideal = 0.9375 %
    moduli = np.full(200, 25.0)
    step_at_middle = [search.window_reading(25.0, 0.003, phase, moduli, scale=1.0)
                      for phase in np.arange(1000) / 1000]
    assert max(step_at_middle) == pytest.approx(6400 / search.IDEAL, abs=1e-9)
    assert min(step_at_middle) == pytest.approx(0.0, abs=1e-9)


def test_search_word_reads_the_offset_within_a_tenth_of_a_percent():
    moduli = search_moduli(25.0)
    for offset in (-0.006, -0.002, 0.0, 0.003, 0.006):
        readings = [search.window_reading(25.0, offset, phase, moduli) for phase in np.arange(16) / 16]
        assert max(abs(r - offset) for r in readings) < 0.0012, offset


def test_reading_keeps_the_sign_and_size_of_the_offset():
    moduli = search_moduli(24.0 + 2048 / 2**20)
    fast = search.window_reading(24.0 + 2048 / 2**20, 0.008, 0.3, moduli)
    slow = search.window_reading(24.0 + 2048 / 2**20, -0.008, 0.3, moduli)
    assert 0.0065 < fast < 0.0095
    assert -0.0095 < slow < -0.0065


def test_error_bound_takes_the_worst_over_offsets_in_either_order():
    moduli = [np.full(200, 25.0)]
    one = search.reading_error(25.0, [0.0, 0.003], moduli, phases=1000, scale=1.0)
    other = search.reading_error(25.0, [0.003, 0.0], moduli, phases=1000, scale=1.0)
    assert one == other == pytest.approx(6400 / search.IDEAL - 0.003, abs=1e-9)


def test_search_word_is_the_word_plus_a_sixteenth_cut_to_20_bits():
    assert search.search_word(25, 0) == (26, 9 << 16)
    assert search.search_word(24, 0) == (25, 1 << 19)
    integer, fraction = search.search_word(24, 2048)
    assert integer + fraction / 2**20 == pytest.approx((24 + 2048 / 2**20) * 17 / 16, abs=2**-20)
    with pytest.raises(ValueError):
        search.search_word(32, 0)
    with pytest.raises(ValueError):
        search.search_word(24, 2**20)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        search.window_reading(25.0, 0.0, 0.5, [])
    with pytest.raises(ValueError):
        search.window_reading(25.0, 0.0, 1.5, np.full(200, 25.0))
    with pytest.raises(ValueError):
        search.window_reading(25.0, float("nan"), 0.5, np.full(200, 25.0))
    with pytest.raises(ValueError):
        search.window_reading(25.0, 0.0, 0.5, np.full(100, 25.0))
