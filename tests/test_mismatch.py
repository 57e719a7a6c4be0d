import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import mismatch  # noqa: E402

OFFSETS_S = np.array([-1.5, -0.5, 0.5, 1.5, -0.1, 0.0, 0.1, -0.2, -0.03, 0.03, 0.2]) * 1e-9


def straight(up_a, down_a, zero_s=0.0):
    """Net charge of a pump with static currents up_a and down_a, balanced at zero_s."""
    def charge(offset_s):
        return (up_a if offset_s > zero_s else down_a) * (offset_s - zero_s)

    return charge


def sampled(curve):
    return OFFSETS_S, np.array([curve(offset) for offset in OFFSETS_S])


def bench_mismatch(up_a, down_a):
    """The pump bench's figure: (Iup - Idn) over their mean."""
    return (up_a - down_a) / ((up_a + down_a) / 2)


def test_pump_files_match_the_digests_of_the_mismatch_run():
    # The typed figure holds for this pump only: after a change of the pump, measure the samples again
    changed = mismatch.changed_files()
    print(f"mismatch {mismatch.WORST_SAMPLE_PCT} % from {mismatch.WORST_SAMPLE_RUN}; changed: {changed}")
    assert changed == [], f"{changed} changed since {mismatch.WORST_SAMPLE_RUN}: measure the mismatch again"


def test_changed_files_sees_one_changed_byte(tmp_path):
    for name in mismatch.PUMP_FILES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_bytes((ROOT / name).read_bytes())
    assert mismatch.changed_files(tmp_path) == []
    text = (tmp_path / "layout/pump.tcl").read_bytes()
    (tmp_path / "layout/pump.tcl").write_bytes(text.replace(b"1", b"2", 1))
    assert mismatch.changed_files(tmp_path) == ["layout/pump.tcl"]
    (tmp_path / "spice/pump.spice").unlink()
    with pytest.raises(FileNotFoundError):
        mismatch.changed_files(tmp_path)


def test_applied_mismatch_is_the_larger_of_limit_and_worst_sample():
    assert mismatch.row_limit_pct() == 2.0
    assert mismatch.applied_pct(14.72, 2.0) == 14.72
    assert mismatch.applied_pct(1.3, 2.0) == 2.0
    assert mismatch.applied_pct() == mismatch.WORST_SAMPLE_PCT
    for garbled in (float("nan"), -1.0, "14.72", None, True):
        with pytest.raises(ValueError):
            mismatch.applied_pct(garbled, 2.0)


def test_row_limit_read_from_the_configuration(tmp_path):
    config = tmp_path / "synth.toml"
    config.write_text('[[spec]]\nname = "other"\nmax = 9\n\n[[spec]]\nname = "pump_static_mismatch"\nmax = 3\n')
    assert mismatch.row_limit_pct(config) == 3.0
    config.write_text('[[spec]]\nname = "pump_static_mismatch"\nmin = 3\n')
    with pytest.raises(ValueError):
        mismatch.row_limit_pct(config)
    config.write_text('[[spec]]\nname = "other"\nmax = 3\n')
    with pytest.raises(ValueError):
        mismatch.row_limit_pct(config)
    config.write_text('[[spec]\nname = "pump_static_mismatch"\n')
    with pytest.raises(ValueError):
        mismatch.row_limit_pct(config)


def test_current_ratio_known_answer():
    # 10 % by the bench's definition is 105 against 95
    assert mismatch.current_ratio(0.10) == pytest.approx(105 / 95)
    assert mismatch.current_ratio(-0.10) == pytest.approx(95 / 105)
    assert mismatch.current_ratio(0.0) == 1.0
    with pytest.raises(ValueError):
        mismatch.current_ratio(2.0)


def test_up_side_scaled_and_down_side_kept():
    curve = mismatch.with_up_scaled(straight(50e-6, 50e-6), 1.2)
    assert curve(1e-9) == pytest.approx(60e-15)
    assert curve(-1e-9) == pytest.approx(-50e-15)
    assert curve(0.0) == 0.0

    # Scaled about the curve's own zero, so that the lock point stays where the trim put it
    shifted = mismatch.with_up_scaled(straight(50e-6, 50e-6, zero_s=20e-12), 1.2)
    assert shifted(20e-12) == pytest.approx(0.0, abs=1e-30)
    assert shifted(1.02e-9) == pytest.approx(60e-15)
    assert shifted(10e-12) == pytest.approx(-0.5e-15)
    with pytest.raises(ValueError):
        mismatch.with_up_scaled(3.0, 1.2)
    with pytest.raises(ValueError):
        mismatch.with_up_scaled(straight(50e-6, 50e-6), 0.0)


def test_curve_mismatch_reads_the_side_slopes():
    offsets, charges = sampled(straight(52.5e-6, 47.5e-6, zero_s=5e-12))
    assert mismatch.curve_mismatch(offsets, charges) == pytest.approx(0.10)
    offsets, charges = sampled(straight(47.5e-6, 52.5e-6))
    assert mismatch.curve_mismatch(offsets, charges) == pytest.approx(-0.10)


def test_each_sign_gets_exactly_the_applied_mismatch():
    # A curve with 4 % of its own, UP stronger: both signs must read 14.72 % by the bench's definition
    nominal = straight(51e-6, 49e-6)
    offsets, charges = sampled(nominal)
    curves, magnitude, own = mismatch.signed_curves(nominal, offsets, charges, 14.72)
    assert own == pytest.approx(0.04)
    assert magnitude == pytest.approx(0.1472)
    for sign, expected in (("plus", 0.1472), ("minus", -0.1472)):
        up = curves[sign](1e-9) / 1e-9
        down = -curves[sign](-1e-9) / 1e-9
        print(f"{sign}: UP {up * 1e6:.3f} uA, DN {down * 1e6:.3f} uA")
        assert down == pytest.approx(49e-6)
        assert bench_mismatch(up, down) == pytest.approx(expected)


def test_a_curve_worse_than_the_applied_figure_sets_the_magnitude():
    nominal = straight(45e-6, 55e-6)
    offsets, charges = sampled(nominal)
    curves, magnitude, own = mismatch.signed_curves(nominal, offsets, charges, 2.0)
    assert own == pytest.approx(-0.2)
    assert magnitude == pytest.approx(0.2)
    assert bench_mismatch(curves["plus"](1e-9) / 1e-9, 55e-6) == pytest.approx(0.2)
    assert bench_mismatch(curves["minus"](1e-9) / 1e-9, 55e-6) == pytest.approx(-0.2)


def test_garbled_curves_fail():
    offsets, charges = sampled(straight(50e-6, 50e-6))
    with pytest.raises(ValueError):
        mismatch.curve_mismatch(offsets, charges[:-1])
    with pytest.raises(ValueError):
        mismatch.curve_mismatch(offsets, np.where(offsets > 1e-9, np.nan, charges))
    with pytest.raises(ValueError):
        mismatch.curve_mismatch(offsets[4:], charges[4:])
    with pytest.raises(ValueError):
        mismatch.curve_mismatch(offsets, -charges)


def test_worse_picks_the_larger_in_either_order():
    assert mismatch.worse({"plus": -38.2, "minus": -36.9}) == "minus"
    assert mismatch.worse({"minus": -36.9, "plus": -38.2}) == "minus"
    assert mismatch.worse({"plus": 2.9, "minus": 2.1}) == "plus"
    assert mismatch.worse({"minus": 2.1, "plus": 2.9}) == "plus"
    for garbled in ({}, {"plus": float("nan"), "minus": 1.0}, {"plus": None}, {"plus": "3"}):
        with pytest.raises(ValueError):
            mismatch.worse(garbled)
