"""Modulator RTL against the Python model."""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import modulator, spur_scan  # noqa: E402

CASES = ROOT / "tests" / "cases" / "modulator_fractions.txt"
SOURCES = [ROOT / "tests" / "modulator_tb.sv", ROOT / "rtl" / "modulator.sv", ROOT / "rtl" / "lfsr.sv"]


def read_cases(path=CASES):
    cases = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        int_word, frac, count = (int(field) for field in line.split())
        cases.append((int_word, frac, count))
    if not cases:
        raise ValueError(f"no cases in {path}")
    return cases


def compile_rtl(folder):
    image = Path(folder) / "modulator_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES], check=True)
    return image


def parse_rtl_output(text, count):
    """Return y and P per cycle from the testbench print, failing on anything malformed."""
    lines = text.strip().splitlines()
    if not lines or not lines[-1].startswith("unknowns "):
        raise ValueError("testbench output has no unknowns line")
    unknowns = int(lines[-1].split()[1])
    rows = [line.split() for line in lines[:-1]]
    if len(rows) != count or any(len(row) != 2 for row in rows):
        raise ValueError(f"expected {count} rows of y and P, got {len(rows)}")
    values = np.array(rows, dtype=np.int64)
    return values[:, 0], values[:, 1], unknowns


def run_rtl(image, int_word, frac, count):
    result = subprocess.run(["vvp", "-n", str(image), f"+int={int_word}", f"+frac={frac}", f"+count={count}"],
                            check=True, capture_output=True, text=True)
    return parse_rtl_output(result.stdout, count)


def compare_case(image, int_word, frac, count, scaling=True):
    """Return the number of outputs compared and the number that differ or leave -3..+4."""
    rtl_y, rtl_p, unknowns = run_rtl(image, int_word, frac, count)
    model_y, model_p = modulator.simulate(int_word, frac, count, scaling=scaling)
    out_of_range = np.count_nonzero((rtl_y < -3) | (rtl_y > 4)) + np.count_nonzero((model_y < -3) | (model_y > 4))
    differ = np.count_nonzero((rtl_y != model_y) | (rtl_p != model_p))
    return count, differ + out_of_range + unknowns


def compare_all(image, cases):
    samples = mismatches = 0
    for int_word, frac, count in cases:
        compared, failed = compare_case(image, int_word, frac, count)
        print(f"INT {int_word} F {frac}: {compared} outputs, {failed} mismatches", flush=True)
        samples += compared
        mismatches += failed
    return samples, mismatches


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_rtl(tmp_path_factory.mktemp("modulator"))


def test_model_mean_matches_fraction():
    count = 2**20
    for frac in (2048, 2101, 524288):
        y, _, _, term1 = modulator.simulate(24, frac, count, internals=True)

        # Telescope stage 1: the carries hold N*F plus the scaling terms, less end values below 3 * 2^20
        expected = (count * frac + term1[:-1].sum()) / modulator.FULL_SCALE
        print(f"F {frac}: mean y - F/2^20 = {y.mean() - frac / modulator.FULL_SCALE:.3e}, "
              f"scaling residue {term1[:-1].mean() / modulator.FULL_SCALE:.3e}", flush=True)
        assert abs(y.sum() - expected) <= 2
        assert abs(y.mean() - frac / modulator.FULL_SCALE) <= 2 / count + abs(term1.mean()) / modulator.FULL_SCALE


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


def main():
    print("compiling the modulator testbench", flush=True)
    with tempfile.TemporaryDirectory() as folder:
        samples, mismatches = compare_all(compile_rtl(folder), read_cases())
    print(f"modulator_samples = {samples}")
    print(f"modulator_mismatches = {mismatches}")
    return 0 if mismatches == 0 and samples >= 100000 else 1


if __name__ == "__main__":
    sys.exit(main())
