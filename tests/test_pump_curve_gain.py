"""Pump curve gain near zero offset."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402

# The pump deck's offsets, and a measured set whose zero lies 0.4 ps late
OFFSETS_S = model_bench.OFFSETS_S
MEASURED_S = np.array([-1501.0, -500.2, 499.8, 1500.3, -101.2, 0.4, 100.6, -202.1, -30.3, 29.4, 200.2]) * 1e-12
UP_A = 60e-6


def kinked(up_a, down_a):
    """Charge of a pump with UP slope up_a above zero offset and DN slope down_a below."""
    return lambda offset_s: (up_a if offset_s > 0 else down_a) * offset_s


def bent(curve, start_s, stop_s, extra):
    """The curve with its slope raised by the fraction extra between start_s and stop_s, offset beyond."""
    def charge(offset_s):
        inside = np.clip(offset_s, start_s, stop_s) - np.clip(0.0, start_s, stop_s)
        slope = curve(stop_s) - curve(start_s)
        return curve(offset_s) + extra * slope * inside / (stop_s - start_s)

    return charge


def sampled(curve, offsets_s=OFFSETS_S):
    return offsets_s, np.array([curve(offset) for offset in offsets_s])


def test_straight_curve_has_no_deviation():
    for offsets_s in (OFFSETS_S, MEASURED_S):
        gain = model_bench.local_gain_deviation(*sampled(kinked(UP_A, UP_A), offsets_s))
        print(f"straight curve: {gain['deviation_pct']:.3e} % over {len(gain['chords'])} chords", flush=True)
        assert gain["deviation_pct"] == pytest.approx(0.0, abs=1e-9)
        assert gain["up_slope"] == pytest.approx(UP_A, rel=1e-9)
        assert gain["down_slope"] == pytest.approx(UP_A, rel=1e-9)
        assert len(gain["chords"]) == 6


def test_slope_ten_percent_higher_near_zero():
    # Raise the slope by 10 % across the whole window; beyond it the curve keeps the side slopes
    def curve(offset_s):
        inside = np.clip(offset_s, -0.3e-9, 0.3e-9)
        return UP_A * offset_s + 0.1 * UP_A * inside

    for offsets_s in (OFFSETS_S, MEASURED_S):
        gain = model_bench.local_gain_deviation(*sampled(curve, offsets_s))
        print(f"10 % steeper near zero: {gain['deviation_pct']:.4f} %", flush=True)
        assert gain["deviation_pct"] == pytest.approx(10.0, abs=0.1)
        assert gain["up_slope"] == pytest.approx(UP_A, rel=1e-9)


def test_each_chord_is_taken_against_its_own_side():
    # DN 20 % weaker than UP, straight on each side: the chord across zero sees both slopes
    for offsets_s in (OFFSETS_S, MEASURED_S):
        gain = model_bench.local_gain_deviation(*sampled(kinked(UP_A, 0.8 * UP_A), offsets_s))
        print(f"DN 20 % weaker: {gain['deviation_pct']:.3e} %", flush=True)
        assert gain["deviation_pct"] == pytest.approx(0.0, abs=1e-6)
        assert gain["down_slope"] == pytest.approx(0.8 * UP_A, rel=1e-9)
    across = [chord for chord in gain["chords"] if chord[0] < 0 < chord[1]]
    assert len(across) == 1 and 0.8 * UP_A < across[0][3] < 0.81 * UP_A


def test_the_larger_bend_is_picked_on_either_side():
    base = kinked(UP_A, 0.9 * UP_A)
    cases = [(0.15, -0.08, (0.1e-9, 0.2e-9)), (0.08, -0.15, (-0.2e-9, -0.1e-9)),
             (-0.15, 0.08, (0.1e-9, 0.2e-9)), (-0.08, 0.15, (-0.2e-9, -0.1e-9))]
    for up_extra, down_extra, interval in cases:
        curve = bent(bent(base, 0.1e-9, 0.2e-9, up_extra), -0.2e-9, -0.1e-9, down_extra)
        gain = model_bench.local_gain_deviation(*sampled(curve))
        print(f"UP bend {up_extra:+.2f}, DN bend {down_extra:+.2f}: {gain['deviation_pct']:.3f} % on "
              f"{gain['worst'][0] * 1e9:+.2f} to {gain['worst'][1] * 1e9:+.2f} ns", flush=True)
        assert gain["deviation_pct"] == pytest.approx(15.0, abs=1e-6)
        assert gain["worst"][:2] == pytest.approx(interval, abs=1e-15)


def test_side_slopes_are_not_swapped():
    gain = model_bench.local_gain_deviation(*sampled(kinked(UP_A, 0.5 * UP_A)))
    assert gain["up_slope"] == pytest.approx(UP_A, rel=1e-9)
    assert gain["down_slope"] == pytest.approx(0.5 * UP_A, rel=1e-9)
    above = [chord for chord in gain["chords"] if chord[0] >= 0]
    below = [chord for chord in gain["chords"] if chord[1] <= 0]
    assert all(chord[3] == pytest.approx(UP_A, rel=1e-9) for chord in above)
    assert all(chord[3] == pytest.approx(0.5 * UP_A, rel=1e-9) for chord in below)


def test_too_few_chords_in_the_window_fail():
    for offsets_s in (np.array([-1.5, -0.5, 0.0, 0.5, 1.5]) * 1e-9, np.array([-1.5, -0.5, 0.0, 0.1, 0.5, 1.5]) * 1e-9):
        with pytest.raises(ValueError, match="chords"):
            model_bench.local_gain_deviation(*sampled(kinked(UP_A, UP_A), offsets_s))
    with pytest.raises(ValueError):
        model_bench.local_gain_deviation(*sampled(kinked(UP_A, UP_A), OFFSETS_S[2:]))


def test_garbled_curve_fails():
    offsets_s, charges_c = sampled(kinked(UP_A, UP_A))
    for k in (5, 0):
        broken = charges_c.copy()
        broken[k] = np.nan
        with pytest.raises(ValueError):
            model_bench.local_gain_deviation(offsets_s, broken)
    broken = offsets_s.copy()
    broken[6] = np.inf
    with pytest.raises(ValueError):
        model_bench.local_gain_deviation(broken, charges_c)
    repeated = offsets_s.copy()
    repeated[9] = repeated[6]
    with pytest.raises(ValueError):
        model_bench.local_gain_deviation(repeated, charges_c)
    with pytest.raises(ValueError):
        model_bench.local_gain_deviation(offsets_s, charges_c[:-1])
    with pytest.raises(ValueError):
        model_bench.local_gain_deviation(offsets_s, -charges_c)
    with pytest.raises(ValueError):
        model_bench.local_gain_deviation(offsets_s, ["x"] * offsets_s.size)
