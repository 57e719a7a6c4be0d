"""Modulator model, RTL comparison and spectrum tools."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import modulator, spectrum  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
from logic_bench import (SOURCES, compare_case, compile_rtl, count_failures, four_state_cases,  # noqa: E402
                         parse_rtl_output, read_cases, run_rtl)

REFERENCE = spectrum.REFERENCE
RECORD = 2**21
BIN = REFERENCE / RECORD


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return compile_rtl(tmp_path_factory.mktemp("modulator"))


@pytest.fixture(scope="module")
def fast(tmp_path_factory):
    return compile_rtl(tmp_path_factory.mktemp("modulator_verilator"), "verilator")


# Model arithmetic

def test_first_cycles_by_hand():
    # F = 2^19 + 5 * 4096, signs +1, -1, -1 from taps of states 1, 2, 4
    frac = 2**19 + 5 * 4096
    _, _, sums, errors, terms = modulator.simulate(24, frac, 4, internals=True)
    assert sums[:3].tolist() == [544768, 1089541, 585846]
    assert terms[:3].tolist() == [5, 118, -15]
    _, _, sums, _, _ = modulator.simulate(24, frac, 4, plain=True, internals=True)
    assert sums[:3].tolist() == [544768, 1089541, 585851]


def test_corrected_stage_one_equations():
    count = 8192
    signs = modulator.stage_signs(count)[:, 0]
    for frac in (0, 2060, 524288, 2**20 - 1):
        _, _, sums, errors, terms = modulator.simulate(24, frac, count, internals=True)
        stored = errors + terms
        assert np.all((errors >= 0) & (errors < modulator.FULL_SCALE))
        assert np.array_equal(sums & modulator.RESIDUE_MASK, errors)
        assert np.array_equal(sums[2:], frac - terms[:-2] + stored[1:-1])
        step = (errors - modulator.MID_SCALE) >> modulator.SCALE_SHIFT
        assert np.array_equal(stored, np.clip(errors + signs * step, 0, modulator.FULL_SCALE - 1))


def test_plain_stage_one_takes_nothing_back():
    _, _, sums, errors, terms = modulator.simulate(24, 2060, 4096, plain=True, internals=True)
    assert np.array_equal(sums[1:], 2060 + errors[:-1] + terms[:-1])


def test_corrected_mean_is_exact():
    count = 2**17
    for frac in (1, 2060, 262144, 2**20 - 1):
        y = modulator.run(frac, count)
        print(f"F {frac}: sum of y {y.sum()} against {count * frac / modulator.FULL_SCALE:.2f}", flush=True)
        assert abs(y.sum() - count * frac / modulator.FULL_SCALE) <= 3


def test_plain_mean_follows_its_scaling_terms():
    count = 2**17
    for frac in (2048, 2101):
        y, _, _, terms = modulator.run(frac, count, plain=True, trace=True)
        residue = terms[:-1].sum() / modulator.FULL_SCALE
        assert abs(y.sum() - count * frac / modulator.FULL_SCALE - residue) <= 2


def test_output_follows_the_pipeline():
    arithmetic = modulator.run(2101, 4096)
    y, p = modulator.simulate(25, 2101, 4096)
    assert y[:2].tolist() == [0, 0]
    assert np.array_equal(y[2:], arithmetic[:-2])
    assert np.array_equal(p, 25 + y - 16)
    assert len(modulator.simulate(24, 2101, 1)[0]) == 1


def test_modes_differ():
    corrected, _ = modulator.simulate(24, 2060, 4096)
    plain, _ = modulator.simulate(24, 2060, 4096, plain=True)
    assert not np.array_equal(corrected, plain)


def test_vector_run_matches_scalar_run():
    fracs = np.array([0, 1, 2060, 262144, 524288, 2**20 - 256, 2**20 - 1])
    for plain in (False, True):
        many = modulator.run_many(fracs, 8192, plain=plain)
        for column, frac in enumerate(fracs):
            assert np.array_equal(many[:, column], modulator.run(frac, 8192, plain=plain))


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
    with pytest.raises(ValueError):
        modulator.simulate(24, -1, 10)


def test_model_flags_output_out_of_range(monkeypatch):
    monkeypatch.setattr(modulator, "run", lambda *args, **kwargs: np.array([0, 4, 5, -3, -4, 0, 0]))
    with pytest.raises(modulator.OutputRangeError):
        modulator.simulate(24, 0, 7)
    y, _ = modulator.simulate(24, 0, 7, check_range=False)
    assert modulator.out_of_range(y) == 2


# RTL comparison

def test_garbled_rtl_output_fails():
    with pytest.raises(ValueError):
        parse_rtl_output("0 8 0\n1 9 0\n", 2)
    with pytest.raises(ValueError):
        parse_rtl_output("0 8\n1 9\nunknowns 0\n", 2)
    with pytest.raises(ValueError):
        parse_rtl_output("0 8 0\nunknowns 0\n", 2)


def test_simulator_lines_are_dropped_and_others_fail():
    verilator = ("0 8 0\n5 8 1\n[115000] %Error: modulator.sv:216: Assertion failed in modulator_tb.dut: "
                 "modulator output 5 outside -3 to +4\n"
                 "-Info: rtl/modulator.sv:216: Verilog $stop, ignored due to +verilator+error+limit\n"
                 "1 9 0\nunknowns 0\n- tests/modulator_tb.sv:65: Verilog $finish\n")
    y, p, flag, unknowns = parse_rtl_output(verilator, 3)
    assert (y.tolist(), p.tolist(), flag.tolist(), unknowns) == ([0, 5, 1], [8, 8, 9], [0, 1, 0], 0)
    icarus = "0 8 0\nERROR: rtl/modulator.sv:216: modulator output 5 outside -3 to +4\n       Time: 115000\nunknowns 2\n"
    assert parse_rtl_output(icarus, 1)[3] == 2
    for line in ("%Error: modulator.sv:216: some other failure", "[5] %Error: tb.sv:3: Assertion failed in tb: other",
                 "- tests/modulator_tb.sv:65: Verilog $stop", "%Warning: something"):
        with pytest.raises(ValueError):
            parse_rtl_output(f"0 8 0\n{line}\nunknowns 0\n", 1)


def test_four_state_cases_take_the_first_of_each_mode():
    cases = [(24, 5, 100, False), (24, 7, 9000, True), (24, 9, 50, False), (24, 11, 10, True)]
    assert four_state_cases(cases, 2048) == [(24, 5, 100, False), (24, 7, 2048, True)]
    assert four_state_cases(cases[1:2], 64) == [(24, 7, 64, True)]


def test_unknown_simulator_fails(tmp_path):
    with pytest.raises(ValueError):
        compile_rtl(tmp_path, "nosim")


def test_garbled_case_file_fails(tmp_path):
    for text in ("24 2048 100\n", "24 2048 100 fast\n", "24 2048 x corrected\n", "24 1048576 100 plain\n", "# only\n"):
        path = tmp_path / "cases.txt"
        path.write_text(text)
        with pytest.raises(ValueError):
            read_cases(path)


def test_case_file_covers_both_modes():
    cases = read_cases()
    corrected = {frac for _, frac, _, plain in cases if not plain}
    plain = {frac for _, frac, _, plain in cases if plain}
    assert corrected == plain
    assert {0, 1, 2048, 2060, 2101, 262144, 524288, 2**20 - 1} <= corrected


def test_failure_count():
    y = np.array([0, 1, -3, 4])
    p = y + 8
    flag = np.zeros(4, dtype=int)
    assert count_failures(y, p, flag, y, p) == (0, 0)
    assert count_failures(y, p + np.array([0, 0, 1, 0]), flag, y, p) == (1, 0)
    assert count_failures(y, p, np.array([0, 1, 0, 0]), y, p) == (1, 1)
    wide = np.array([0, 5, -3, 4])
    assert count_failures(wide, p, flag, y, p) == (1, 1)
    assert count_failures(y, p, flag, wide, p) == (1, 1)


def test_rtl_matches_model_in_both_modes(image):
    for frac in (0, 2060, 2**20 - 1):
        for plain in (False, True):
            compared, failed, outside = compare_case(image, 24, frac, 1024, plain)
            print(f"F {frac} plain {plain}: {compared} outputs, {failed} mismatches", flush=True)
            assert (compared, failed, outside) == (1024, 0, 0)


def test_comparison_sees_the_mode(image):
    rtl_y, rtl_p, rtl_flag, _ = run_rtl(image, 24, 2060, 4096, plain=False)
    model_y, model_p = modulator.simulate(24, 2060, 4096, plain=True)
    failed, _ = count_failures(rtl_y, rtl_p, rtl_flag, model_y, model_p)
    assert failed > 0


def test_verilator_matches_icarus_and_model(image, fast):
    for frac in (0, 2060, 2**20 - 1):
        for plain in (False, True):
            assert compare_case(fast, 24, frac, 4096, plain) == (4096, 0, 0)
    fast_y, fast_p, fast_flag, _ = run_rtl(fast, 24, 2101, 2048)
    icarus_y, icarus_p, icarus_flag, _ = run_rtl(image, 24, 2101, 2048)
    assert (fast_y.tolist(), fast_p.tolist(), fast_flag.tolist()) == (icarus_y.tolist(), icarus_p.tolist(),
                                                                       icarus_flag.tolist())


def test_verilator_comparison_sees_the_mode(fast):
    rtl_y, rtl_p, rtl_flag, _ = run_rtl(fast, 24, 2060, 4096, plain=False)
    model_y, model_p = modulator.simulate(24, 2060, 4096, plain=True)
    assert count_failures(rtl_y, rtl_p, rtl_flag, model_y, model_p)[0] > 0


def test_verilator_flags_output_out_of_range_and_goes_on(tmp_path):
    forced = compile_rtl(tmp_path, "verilator", defines=["FORCE_OUTSIDE"])
    rtl_y, rtl_p, flag, _ = run_rtl(forced, 24, 2048, 16)
    assert flag.tolist().count(1) == 1
    model_y, model_p = modulator.simulate(24, 2048, 16)
    assert count_failures(rtl_y, rtl_p, flag, model_y, model_p) == (1, 1)


def test_rtl_flags_output_out_of_range(tmp_path):
    image = tmp_path / "forced.vvp"
    subprocess.run(["iverilog", "-g2012", "-DFORCE_OUTSIDE", "-o", str(image)] + [str(s) for s in SOURCES],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), "+int=24", "+frac=2048", "+count=16", "+plain=0"],
                            check=True, capture_output=True, text=True)
    assert "outside -3 to +4" in result.stdout
    rtl_y, rtl_p, flag, _ = parse_rtl_output(result.stdout, 16)
    assert flag.tolist().count(1) == 1
    model_y, model_p = modulator.simulate(24, 2048, 16)
    assert count_failures(rtl_y, rtl_p, flag, model_y, model_p) == (1, 1)


# Spectrum

def phase_tones(amplitudes, frequencies, count=RECORD):
    time_axis = np.arange(count) / REFERENCE
    return sum(a * np.sin(2 * np.pi * f * time_axis + 0.3) for a, f in zip(amplitudes, frequencies))


def test_known_line_level_and_frequency():
    for frequency in (1.0e3, 20.3e3, 777.7e3):
        lines = spectrum.find_lines(phase_tones([0.01], [frequency]), 1e6, kind="phase")
        assert len(lines) == 1
        assert abs(lines[0].frequency - frequency) < BIN
        assert abs(lines[0].dbc - 20 * np.log10(0.01 / 2)) < 0.2


def test_frequency_sequence_gives_the_same_line():
    phase = phase_tones([0.01], [50e3])
    cycles = np.diff(np.concatenate([[0.0], phase])) / (2 * np.pi) + 24.3
    line = spectrum.worst_line(spectrum.find_lines(cycles, 1e6, kind="frequency"))
    assert abs(line.frequency - 50e3) < BIN
    assert abs(line.dbc - 20 * np.log10(0.01 / 2)) < 0.2


def test_worst_line_in_either_order():
    for amplitudes, expected in (([0.01, 0.004], 10e3), ([0.004, 0.01], 300e3)):
        lines = spectrum.find_lines(phase_tones(amplitudes, [10e3, 300e3]), 1e6, kind="phase")
        assert len(lines) == 2
        assert abs(spectrum.worst_line(lines).frequency - expected) < BIN
    assert spectrum.worst_line([]) is None


def test_lines_stop_at_the_bandwidth():
    lines = spectrum.find_lines(phase_tones([0.01, 0.01], [50e3, 1.5e6]), 1e6, kind="phase")
    assert [round(line.frequency / 1e3) for line in lines] == [50]


def test_transfer_forms():
    phase = phase_tones([0.01, 0.01], [50e3, 500e3])
    plain = 20 * np.log10(0.01 / 2)

    def halve(frequency):
        return 0.5 * np.ones_like(frequency)

    table = np.array([[0.0, 100e3, 100e3 + 1, REFERENCE / 2], [1.0, 1.0, 0.1, 0.1]])
    bins = np.fft.rfftfreq(RECORD, 1 / REFERENCE)
    for transfer, expected in ((halve, [plain - 6.02, plain - 6.02]),
                               (table, [plain, plain - 20]),
                               (np.where(bins < 100e3, 0.1, 1.0), [plain - 20, plain])):
        lines = spectrum.find_lines(phase, 1e6, kind="phase", transfer=transfer)
        assert [round(line.frequency / 1e3) for line in lines] == [50, 500]
        assert np.allclose([line.dbc for line in lines], expected, atol=0.2)


def test_record_without_a_line():
    noise = np.random.default_rng(7).normal(0.0, 1e-4, RECORD)
    assert spectrum.find_lines(noise, 1e6, kind="phase") == []


def test_bad_records_fail():
    with pytest.raises(ValueError):
        spectrum.find_lines(np.zeros(10), 1e6)
    with pytest.raises(ValueError):
        spectrum.find_lines(np.array([0.0, np.nan] * 2**20), 1e6)
    with pytest.raises(ValueError):
        spectrum.find_lines(["24"] * 100 + ["x"], 1e6)
    with pytest.raises(ValueError):
        spectrum.find_lines(np.zeros((2, 2**20)), 1e6)
    with pytest.raises(ValueError):
        spectrum.find_lines(np.zeros(2**20), 1e6, kind="voltage")


def test_record_too_short_for_one_kilohertz_fails():
    with pytest.raises(ValueError):
        spectrum.find_lines(phase_tones([0.01], [50e3], count=2**20), 1e6, kind="phase")


def test_transfer_with_a_pole_at_dc():
    phase = phase_tones([0.01], [50e3])
    lines = spectrum.find_lines(phase, 1e6, kind="phase", transfer=lambda frequency: 50e3 / (1j * frequency))
    assert len(lines) == 1
    assert abs(lines[0].dbc - 20 * np.log10(0.01 / 2)) < 0.2


def test_bad_transfer_fails():
    phase = phase_tones([0.01], [50e3])
    with pytest.raises(ValueError):
        spectrum.find_lines(phase, 1e6, kind="phase", transfer=np.ones(100))
    with pytest.raises(ValueError):
        spectrum.find_lines(phase, 1e6, kind="phase", transfer=np.array([[1e3, 1e5], [1.0, 1.0]]))
    with pytest.raises(ValueError):
        spectrum.find_lines(phase, 1e6, kind="phase",
                            transfer=lambda frequency: np.where(frequency > 1e5, np.nan, 1.0))


# Period

def test_known_period_after_a_transient():
    random = np.random.default_rng(3)
    block = random.integers(-3, 5, 10235)
    sequence = np.concatenate([random.integers(-3, 5, 5000), np.tile(block, 8)])
    period = spectrum.sequence_period(sequence)
    assert period.cycles == 10235
    assert 4990 <= period.start <= 5000


def test_no_period_in_a_random_sequence():
    assert spectrum.sequence_period(np.random.default_rng(5).integers(-3, 5, 2**18)) is None


def test_period_over_the_longest_is_not_reported():
    block = np.random.default_rng(9).integers(-3, 5, 2047)
    assert spectrum.sequence_period(np.tile(block, 40), longest=2000) is None
    assert spectrum.sequence_period(np.tile(block, 40)).cycles == 2047


def test_period_refuses_bad_input():
    with pytest.raises(ValueError):
        spectrum.sequence_period(np.zeros(2**16))
    with pytest.raises(ValueError):
        spectrum.sequence_period(np.zeros(100, dtype=int))


def test_corrected_mode_periods():
    y, _ = modulator.simulate(24, 0, 2**16)
    assert spectrum.sequence_period(y).cycles == 10235
    y, _ = modulator.simulate(24, 262144, 1_800_000)
    period = spectrum.sequence_period(y)
    print(f"F 1/4: period {period.cycles} from cycle {period.start}", flush=True)
    assert period.cycles == 16376
