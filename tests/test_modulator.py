"""Modulator RTL against the Python model."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import modulator, spur_scan  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from logic_bench import compare_all, compare_case, compile_rtl, parse_rtl_output, read_cases  # noqa: E402

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_rtl(tmp_path_factory.mktemp("modulator"))


def test_model_mean_matches_fraction():
    count = 2**20
    for frac in (2048, 2101, 524288):
        y, _, _, term1 = modulator.simulate(24, frac, count, internals=True)

        # Telescope the stages: the outputs sum to N*F plus the stage-1 scaling terms, within two counts
        residue = term1[:-1].sum() / modulator.FULL_SCALE
        print(f"F {frac}: mean y - F/2^20 = {y.mean() - frac / modulator.FULL_SCALE:.3e}, "
              f"scaling residue {residue / count:.3e}", flush=True)
        assert abs(y.sum() - count * frac / modulator.FULL_SCALE - residue) <= 2
        assert abs(y.mean() - frac / modulator.FULL_SCALE) <= (2 + abs(residue)) / count


def test_conventional_mean_is_exact():
    count = 2**16
    y, _ = modulator.simulate(24, 2048, count, scaling=False)
    assert abs(y.sum() - count * 2048 / modulator.FULL_SCALE) <= 2


def test_lfsr_period():
    states = modulator.lfsr_states(3 * modulator.LFSR_PERIOD)
    assert states[0] == 1
    assert len(set(states[:modulator.LFSR_PERIOD].tolist())) == 2047
    assert np.array_equal(states[:modulator.LFSR_PERIOD], states[modulator.LFSR_PERIOD:2 * modulator.LFSR_PERIOD])
    assert np.nonzero(states[1:] == 1)[0][0] + 1 == 2047


def test_signs_are_balanced():
    signs = modulator.stage_signs(modulator.LFSR_PERIOD)
    assert signs.sum(axis=0).tolist() == [1, 1, 1]


def test_scale_error_ends():
    assert modulator.scale_error(0, +1) == 0
    assert modulator.scale_error(0, -1) == 128
    assert modulator.scale_error(2**20 - 1, +1) == 2**20 - 1
    assert modulator.scale_error(2**20 - 1, -1) == 2**20 - 1 - 127
    assert modulator.scale_error(2**19, +1) == 2**19
    assert modulator.scale_error(2**19 - 1, +1) == 2**19 - 2


def test_model_refuses_bad_fraction():
    with pytest.raises(ValueError):
        modulator.simulate(24, 2**20, 10)


def test_garbled_rtl_output_fails():
    with pytest.raises(ValueError):
        parse_rtl_output("0 8\n1 9\n", 2)
    with pytest.raises(ValueError):
        parse_rtl_output("0 8\nunknowns 0\n", 2)


def tone_increments(amplitudes, frequencies, count=2**18):
    """Return y - F/2^20 whose divider phase is a sum of sinusoids in radians."""
    time_axis = np.arange(count) / spur_scan.REFERENCE
    phase = sum(a * np.sin(2 * np.pi * f * time_axis) for a, f in zip(amplitudes, frequencies))
    return np.diff(np.concatenate([[0.0], phase])) / (2 * np.pi)


def test_spur_scan_reads_a_known_tone():
    increments = tone_increments([0.01], [20e3])
    frequency, level = spur_scan.line_spectrum(spur_scan.output_phase(increments, 0, loop=False))
    found, dbc, _ = spur_scan.strongest_line(frequency, level)
    assert abs(found - 20e3) < 2 * spur_scan.REFERENCE / len(increments)
    assert abs(dbc - 20 * np.log10(0.01 / 2)) < 1.0


def test_spur_scan_picks_the_larger_tone_in_either_order():
    for amplitudes, expected in (([0.01, 0.004], 10e3), ([0.004, 0.01], 300e3)):
        increments = tone_increments(amplitudes, [10e3, 300e3])
        frequency, level = spur_scan.line_spectrum(spur_scan.output_phase(increments, 0, loop=False))
        found, _, _ = spur_scan.strongest_line(frequency, level)
        assert abs(found - expected) < 2 * spur_scan.REFERENCE / len(increments)


def test_spur_scan_loop_passes_in_band_and_drops_out_of_band():
    assert abs(abs(spur_scan.closed_loop(np.array([1e6]))[0]) - 2**-0.5) < 1e-9
    increments = tone_increments([0.01, 0.01], [50e3, 8e6])
    frequency, level = spur_scan.line_spectrum(spur_scan.output_phase(increments, 0))
    found, dbc, _ = spur_scan.strongest_line(frequency, level, high=20e6)
    assert abs(found - 50e3) < 2 * spur_scan.REFERENCE / len(increments)
    assert abs(dbc - 20 * np.log10(0.01 / 2)) < 1.0


def test_corrected_variant_keeps_the_mean_fraction():
    count = 2**18
    y = spur_scan.simulate_variant(24, 2060, count, "corrected")
    plain, _ = modulator.simulate(24, 2060, count)
    assert abs(y.sum() - count * 2060 / modulator.FULL_SCALE) <= 3
    assert not np.array_equal(y, plain)

def test_spur_scan_refuses_bad_records():
    with pytest.raises(ValueError):
        spur_scan.output_phase(np.array([0.0, np.nan] * 1000), 0)
    with pytest.raises(ValueError):
        spur_scan.output_phase(np.zeros(10), 0)


def test_comparison_catches_conventional_model(image):
    _, failed = compare_case(image, 24, 2048, 4096, scaling=False)
    assert failed > 0


def test_rtl_matches_model(image):
    samples, mismatches = compare_all(image, read_cases())
    print(f"modulator_samples = {samples}")
    print(f"modulator_mismatches = {mismatches}")
    assert samples >= 100000
    assert mismatches == 0
