"""Tuning curve reader tests."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plot_tuning  # noqa: E402


def sweep_log(skip=None, swap=None):
    # Write a log with known edges, band k from 2.6 - 0.02 k to 2.68 - 0.02 k GHz
    lines = ["Doing analysis at TEMP = 27.000000", "ta = 1.0e-08"]
    for k in range(16):
        if k == skip:
            continue
        low, high = 2.6 - 0.02 * k, 2.68 - 0.02 * k
        if k == swap:
            low, high = high, low
        lines += [f"f_lo_b{k} = {low}", f"f_hi_b{k} = {high}", f"kv_mhz_per_v_b{k} = 100"]
    return "\n".join(lines)


def test_known_edges():
    low, high = plot_tuning.read_band_edges(sweep_log())
    assert low[0] == pytest.approx(2.6)
    assert high[15] == pytest.approx(2.38)
    assert all(h - l == pytest.approx(0.08) for l, h in zip(low, high))


def test_missing_band_fails():
    with pytest.raises(ValueError, match="bands \\[7\\]"):
        plot_tuning.read_band_edges(sweep_log(skip=7))


def test_swapped_ends_fail():
    with pytest.raises(ValueError, match="band 3"):
        plot_tuning.read_band_edges(sweep_log(swap=3))


def test_garbled_value_fails():
    text = sweep_log().replace("f_hi_b5 = 2.58", "f_hi_b5 = 2.5x8")
    with pytest.raises(ValueError):
        plot_tuning.read_band_edges(text)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        plot_tuning.read_band_edges("")
