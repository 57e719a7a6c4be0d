"""Loop model and logic bench measurement tests."""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import logic_bench  # noqa: E402
import logic_corners  # noqa: E402
from model.behaviour import Loop, load_corner, settling_window_end  # noqa: E402

CORNER = ROOT / "tests" / "cases" / "logic_tt.json"
TARGET = 2.4e9
STEP = 10e-9


def phase_record(errors_ppm, stop=12e-6):
    """Phase in cycles at 10 ns steps for a frequency error that is piecewise constant in time."""
    times = np.arange(0, stop + STEP / 2, STEP)
    frequency = np.full(len(times), TARGET)
    for start, error in errors_ppm:
        frequency[times >= start] = TARGET * (1 + error * 1e-6)
    phases = np.concatenate(([0.0], np.cumsum(frequency[:-1] * STEP)))
    return times, phases


# Settling window
def test_settling_after_a_step():
    times, phases = phase_record([(0, 10.0), (5e-6, 0.0)])
    settled, errors = settling_window_end(times, phases, TARGET)
    # The window is within 1 ppm once no more than a tenth of it sees the 10 ppm error
    assert settled == pytest.approx(5.9e-6, abs=STEP * 1.01)
    assert errors[0] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("error, settles", [(0.5, True), (2.0, False), (-2.0, False), (-0.5, True)])
def test_settling_limit_both_signs(error, settles):
    times, phases = phase_record([(0, error)])
    settled, errors = settling_window_end(times, phases, TARGET)
    assert (settled is not None) == settles
    assert np.median(errors) == pytest.approx(error, rel=1e-6)


@pytest.mark.parametrize("first, second", [(3.0, -3.0), (-3.0, 3.0)])
def test_settling_waits_for_the_last_excursion(first, second):
    times, phases = phase_record([(0, 0.0), (2e-6, first), (3e-6, 0.0), (6e-6, second), (7e-6, 0.0)])
    settled, _ = settling_window_end(times, phases, TARGET)
    assert settled == pytest.approx(7e-6 + 2e-6 / 3, abs=STEP * 1.01)


def test_settling_rejects_bad_records():
    times, phases = phase_record([(0, 0.0)])
    with pytest.raises(ValueError):
        settling_window_end(times, phases[:-1], TARGET)
    with pytest.raises(ValueError):
        settling_window_end(times[::-1], phases, TARGET)
    with pytest.raises(ValueError):
        settling_window_end(times[:50], phases[:50], TARGET)


# Corner files
def test_corner_file_loads():
    parameters = load_corner(CORNER)
    assert parameters.corner == "tt"
    assert len(parameters.band_low_hz) == 16
    assert parameters.band_low_hz[0] > parameters.band_low_hz[15]


@pytest.mark.parametrize("change", [
    lambda data: data.pop("icp"),
    lambda data: data["band_high_hz"].pop(),
    lambda data: data.__setitem__("r1", "17.5k"),
    lambda data: data.__setitem__("c1", float("nan")),
])
def test_corner_file_rejects_garbled_entries(tmp_path, change):
    data = json.loads(CORNER.read_text())
    change(data)
    path = tmp_path / "logic_nokit.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        load_corner(path)


# Loop physics
def quiet_loop(band=3, vtune=0.45):
    loop = Loop(load_corner(CORNER))
    loop.precharge = False
    loop.band = band
    loop.voltages[:] = vtune
    return loop


def test_oscillator_runs_at_the_band_frequency():
    loop = quiet_loop()
    loop.advance(1e-6)
    assert loop.phase == pytest.approx(loop.parameters.band_low_hz[3] * 1e-6, rel=1e-9)
    high = quiet_loop(vtune=1.25)
    high.advance(1e-6)
    assert high.phase == pytest.approx(high.parameters.band_high_hz[3] * 1e-6, rel=1e-9)


def test_charge_shares_over_the_filter():
    loop = quiet_loop(vtune=0.8)
    p = loop.parameters
    charge = 50e-15
    loop.kick(charge)
    loop.advance(5e-6)
    expected = 0.8 + charge / (p.c1 + p.c2 + p.c_tune)
    assert loop.voltages == pytest.approx(np.full(3, expected), abs=1e-7)


def test_pump_current_raises_the_frequency():
    loop = quiet_loop(vtune=0.8)
    start = loop.frequency_now()
    loop.current = 50e-6
    loop.advance(1e-9)
    loop.current = 0.0
    loop.advance(5e-6)
    rise = loop.voltages[2] - 0.8
    assert rise == pytest.approx(50e-15 / (loop.parameters.c1 + loop.parameters.c2 + loop.parameters.c_tune),
                                 rel=1e-3)
    assert loop.frequency_now() > start


def test_edge_time_at_a_constant_frequency():
    loop = quiet_loop()
    frequency = loop.frequency_now()
    edge = loop.time_of_phase(24.0, 20e-9)
    assert edge == pytest.approx(24.0 / frequency, rel=1e-9)
    assert loop.time_of_phase(24.0, 5e-9) is None


def test_calibration_charge_sign_follows_the_code():
    loop = quiet_loop()
    zero = loop.parameters.zero_code
    assert loop.calibration_charge(int(zero) + 1) > 0
    assert loop.calibration_charge(int(zero)) <= 0
    assert loop.calibration_charge(31) - loop.calibration_charge(0) == pytest.approx(
        31 * loop.parameters.charge_per_code)


# Pump search trials
def trial_log(tmp_path, trials):
    text = "\n".join(f"trial code {code}: {charge:.5E} C" for code, charge in trials)
    path = tmp_path / "run.log"
    path.write_text(text + "\niup_ua = 60.0\n")
    return path


def test_zero_crossing_interpolates(tmp_path):
    path = trial_log(tmp_path, [(16, 4e-16), (8, -4e-16), (12, -1e-16), (14, 3e-16), (13, 1e-16)])
    zero, slope = logic_corners.zero_crossing(path)
    assert zero == pytest.approx(12.5)
    assert slope == pytest.approx(2e-16)


def test_zero_crossing_rejects_one_sided_trials(tmp_path):
    with pytest.raises(ValueError):
        logic_corners.zero_crossing(trial_log(tmp_path, [(16, 4e-16), (8, 1e-16)]))
    with pytest.raises(ValueError):
        logic_corners.zero_crossing(trial_log(tmp_path, [(16, -4e-16), (8, 1e-16)]))


def test_figures_read_the_last_value(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("f_lo_b0 = 2.1\nnoise line\nf_lo_b0 = 2.5\ntrim_code = 13\n")
    assert logic_corners.read_figures(path) == {"f_lo_b0": 2.5, "trim_code": 13.0}


# cocotb results
def junit(tmp_path, body):
    path = tmp_path / "results.xml"
    path.write_text(f'<testsuites><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def test_results_count_cases_and_failures(tmp_path):
    body = ('<testcase name="start_up_tt"/><testcase name="dead_pump_200_ppm"><failure message="lock rose"/>'
            '</testcase><testcase name="reset_known"><error message="crash"/></testcase>')
    cases, failed = logic_bench.read_results(junit(tmp_path, body))
    assert cases == 3
    assert failed == ["dead_pump_200_ppm", "reset_known"]


def test_group_failures_count_only_the_group(tmp_path):
    body = ('<testcase name="start_up_tt"><failure message="band"/></testcase><testcase name="dead_pump_200_ppm">'
            '<failure message="lock rose"/></testcase><testcase name="vctrl_rail_low"><error message="crash"/>'
            '</testcase><testcase name="vctrl_rail_high"/>')
    path = junit(tmp_path, body)
    assert logic_bench.group_failures(path, ("dead_pump_200_ppm", "vctrl_rail_low", "vctrl_rail_high")) == 2
    assert logic_bench.group_failures(path, ("vctrl_rail_high",)) == 0
    with pytest.raises(ValueError):
        logic_bench.group_failures(path, ("vctrl_rail_high", "dead_pump_900_ppm"))


def test_results_reject_empty_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        logic_bench.read_results(junit(tmp_path, ""))
    path = tmp_path / "broken.xml"
    path.write_text("<testsuites><testcase")
    with pytest.raises(Exception):
        logic_bench.read_results(path)
    with pytest.raises(FileNotFoundError):
        logic_bench.read_results(tmp_path / "missing.xml")


def test_every_case_is_counted():
    assert logic_bench.declared_cases() >= 9


def test_case_figures_read_back(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("settle_last_window_phase_us = 20.160\nother = -1.5\n")
    assert logic_bench.read_figures(path) == {"settle_last_window_phase_us": 20.16, "other": -1.5}
    assert logic_bench.read_figures(tmp_path / "absent.txt") == {}


@pytest.mark.parametrize("text", ["settle_last_window_phase_us = 20.1 us\n", "settle_last_window_phase_us = inf\n",
                                  "a = 1.0\na = 2.0\n"])
def test_case_figures_reject_garbled_or_repeated(tmp_path, text):
    path = tmp_path / "figures.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic_bench.read_figures(path)
