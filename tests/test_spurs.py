import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import comparisons, loop, modulator, spectrum, spurs  # noqa: E402


def design_point(kv=92e6, delay=0.0):
    """Loop with C1 68 pF, R1 17.5 kOhm, C2 1 pF and a 5 kOhm, 1.5 pF tuning input."""
    c1, r1, c2, r3, c3 = 68e-12, 17.5e3, 1e-12, 5e3, 1.5e-12
    zero1, zero3 = [r1 * c1, 1.0], [r3 * c3, 1.0]
    admittance = np.polyadd(np.polyadd(np.polymul([c1, 0.0], zero3), np.polymul(np.polymul([c2, 0.0], zero1), zero3)),
                            np.polymul([c3, 0.0], zero1))
    return loop.LoopParameters(reference_hz=100e6, divide_ratio=24.0, icp_a=72e-6, kv_hz_per_v=kv, pfd_gain=1.0,
                               filter_num=tuple(zero1), filter_den=tuple(admittance), loop_delay_s=delay)


def mismatched(ratio):
    def charge(offset):
        return 72e-6 * offset * (1 + ratio / 2 if offset > 0 else 1 - ratio / 2)

    return charge


def test_cycle_loop_agrees_with_the_per_cycle_model():
    params = design_point(delay=50e-12)
    y, _ = modulator.simulate(24, 2048, 3000)
    charge = mismatched(0.04)
    offsets, _ = spurs.cycle_loop(params, 24 + y, spurs.charge_table(charge), 3000)
    run = loop.simulate_cycles(params, 24 + y, charge, 3000, 0.0, 0.85)
    assert np.max(np.abs(offsets[500:] - run.offsets_s[500:])) < 1e-12
    assert np.std(offsets[500:]) > 1e-10


def test_cycle_loop_late_divider_gives_positive_offset_and_pulls_in():
    params = design_point()
    moduli = np.full(4000, 24.0)
    moduli[0] = 25.0
    offsets, phases = spurs.cycle_loop(params, moduli, spurs.charge_table(mismatched(0.0)), 4000)
    period = 1 / ((24 + 1 / 4000) * 100e6)
    assert offsets[1] == pytest.approx(period * (1 - 1 / 4000), rel=1e-3)
    assert abs(offsets[2000]) < 0.01 * period
    assert phases[2000] == pytest.approx(1 - 2000 / 4000, abs=0.01)


def test_cycle_loop_refuses_garbled_input():
    params = design_point()
    table = spurs.charge_table(mismatched(0.0))
    with pytest.raises(ValueError):
        spurs.cycle_loop(params, np.full(10, np.nan), table, 10)
    with pytest.raises(ValueError):
        spurs.cycle_loop(params, np.full(5, 24.0), table, 10)
    with pytest.raises(ValueError):
        spurs.charge_table(lambda offset: np.nan)
    with pytest.raises(ValueError):
        spurs.charge_table(3.0)


def test_pump_mismatch_raises_the_fractional_line():
    params = design_point()
    bandwidth = loop.bandwidth_hz(params)
    linear = spurs.fraction_lines(params, spurs.charge_table(mismatched(0.0)), 2048, False, 2**16, bandwidth)
    folded = spurs.fraction_lines(params, spurs.charge_table(mismatched(0.08)), 2048, False, 2**16, bandwidth)
    linear_level = linear["worst"].dbc if linear["worst"] else linear["ceiling_dbc"]
    assert folded["worst"] is not None
    assert folded["worst"].dbc > linear_level + 20
    assert folded["worst"].frequency == pytest.approx(2048 / 2**20 * 100e6, rel=0.01)


def test_band_ceiling_reads_a_known_line():
    count = 2**16
    index = np.arange(count)
    beta = 1e-3
    phase = beta * np.sin(2 * np.pi * 100e3 / 100e6 * index)
    assert spurs.band_ceiling(phase, 1e6, 100e6) == pytest.approx(20 * np.log10(beta / 2), abs=0.5)


def result(frac, level, ceiling=-90.0):
    worst = spectrum.Line(1e5, level, -100.0) if level is not None else None
    return {"frac": frac, "worst": worst, "ceiling_dbc": ceiling}


def test_worst_case_picks_the_strongest_line_in_either_order():
    one = [result(1, -50.0), result(2, -45.0)]
    assert spurs.worst_case(one)[0]["frac"] == 2
    assert spurs.worst_case(one[::-1])[0]["frac"] == 2
    assert spurs.worst_case([result(1, None, -80.0), result(2, -60.0)])[1] == -60.0


def test_worst_case_without_lines_gives_the_highest_ceiling():
    cases = [result(1, None, -85.0), result(2, None, -70.0)]
    for order in (cases, cases[::-1]):
        worst, level, is_line = spurs.worst_case(order)
        assert (worst["frac"], level, is_line) == (2, -70.0, False)
    with pytest.raises(ValueError):
        spurs.worst_case([])


def plain_mash(frac, count, dither):
    residues = [0, 0, 0]
    carry2_last = carry3_last = carry3_before = 0
    out = []
    for n in range(count):
        carry1, error1 = divmod(frac + int(dither[n]) + residues[0], 2**20)
        carry2, error2 = divmod(error1 + residues[1], 2**20)
        carry3, error3 = divmod(error2 + residues[2], 2**20)
        out.append(carry1 + carry2 - carry2_last + carry3 - 2 * carry3_last + carry3_before)
        residues = [error1, error2, error3]
        carry2_last, carry3_before, carry3_last = carry2, carry3_last, carry3
    return np.array(out)


@pytest.mark.parametrize("frac", [0, 1, 2048, 524288, 2**20 - 1])
def test_conventional_mash_matches_a_cycle_by_cycle_model(frac):
    dither = comparisons.lsb_dither(3000)
    np.testing.assert_array_equal(comparisons.mash111(frac, 3000, dither), plain_mash(frac, 3000, dither))


def test_conventional_mash_mean_is_the_fraction_and_dither_is_fixed():
    y = comparisons.mash111(2048, 2**16)
    assert np.mean(y) == pytest.approx(2048 / 2**20, abs=4 / 2**16)
    np.testing.assert_array_equal(comparisons.lsb_dither(100), comparisons.lsb_dither(100))
    with pytest.raises(ValueError):
        comparisons.mash111(2**20, 10)
    with pytest.raises(ValueError):
        comparisons.mash111(5, 10, dither=np.zeros(9))


def test_polynomial_and_dead_zone_known_values():
    assert comparisons.polynomial(2.0, 0.5, 0.25) == pytest.approx(2 * (1 + 1 + 1))
    pump = comparisons.dead_zone_pump(design_point(), 450e-12)
    assert pump(400e-12) == 0.0
    assert pump(1450e-12) == pytest.approx(72e-6 * 1e-9)
    assert pump(-1450e-12) == pytest.approx(-72e-6 * 1e-9)


def printed(text, name):
    values = [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} = ")]
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def test_sweep_judges_the_worse_curve_in_either_order(capsys):
    params = design_point()
    curves = {"nominal": mismatched(0.0), "small": mismatched(0.02), "large": mismatched(0.08)}
    fractions = (("1/512", 2048), ("2101/2^20", 2101))
    records = {"default": 2**16, "plain": 2**15}
    for judged in (("small", "large"), ("large", "small")):
        _, worst = spurs.sweep(params, curves, judged, sweep_fractions=fractions, records=records)
        text = capsys.readouterr().out
        assert worst == "large"
        assert printed(text, "frac_spur_dbc") == printed(text, "frac_spur_large_dbc")
        assert printed(text, "frac_spur_large_dbc") > printed(text, "frac_spur_small_dbc") + 6
        assert printed(text, "frac_spur_small_dbc") > printed(text, "frac_spur_nominal_dbc") + 6
    with pytest.raises(ValueError):
        spurs.sweep(params, curves, ("plus",), sweep_fractions=fractions, records=records)
    with pytest.raises(ValueError):
        spurs.sweep(params, curves, (), sweep_fractions=fractions, records=records)


def test_default_records_resolve_lines_from_1_khz():
    assert spectrum.lowest_resolved(spurs.RECORD["default"]) <= 1e3
