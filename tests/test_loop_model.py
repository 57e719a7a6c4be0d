"""Sampled loop model."""

import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402

# Second-order loop: Z(s) = R + 1/(sC)
R, C = 10e3, 100e-12
ICP, KV, N = 100e-6, 100e6, 25.0


def second_order(reference_hz=10e9, delay_s=0.0):
    return loop.LoopParameters(reference_hz, N, ICP, KV, 1.0, (R * C, 1.0), (C, 0.0), delay_s)


def hand_answer():
    """wn^2 = Icp Kv / (N C), 2 zeta wn = Icp Kv R / N, and the textbook -3 dB and peak of the type-II loop."""
    wn = np.sqrt(ICP * KV / (N * C))
    zeta = ICP * KV * R / N / (2 * wn)
    a = 1 + 2 * zeta**2
    bandwidth = wn * np.sqrt(a + np.sqrt(a**2 + 1)) / (2 * np.pi)
    x = (np.sqrt(1 + 8 * zeta**2) - 1) / (4 * zeta**2)
    peak = (1 + 4 * zeta**2 * x) / ((1 - x) ** 2 + 4 * zeta**2 * x)
    return bandwidth, 10 * np.log10(peak)


# Third-order network with poles at 0, 3.4 and 59 MHz and its zero at 134 kHz
THIRD_NUM = (16879.43, 14184397163.12)
THIRD_DEN = (1.2659574468085134e-16, 4.9539007092198646e-08, 1.0, 0.0)


def third_order(delay_s=0.3e-9):
    return loop.LoopParameters(100e6, 24.5, 72e-6, 92e6, 1.0, THIRD_NUM, THIRD_DEN, delay_s)


def test_bandwidth_and_peaking_match_hand_answer():
    bandwidth, peaking = hand_answer()
    params = second_order()
    print(f"hand: {bandwidth / 1e6:.4f} MHz, {peaking:.4f} dB; model: "
          f"{loop.bandwidth_hz(params) / 1e6:.4f} MHz, {loop.peaking_db(params):.4f} dB", flush=True)
    assert loop.bandwidth_hz(params) == pytest.approx(bandwidth, rel=0.01)
    assert loop.peaking_db(params) == pytest.approx(peaking, abs=0.02)


def test_bandwidth_follows_loop_gain():
    base = loop.bandwidth_hz(second_order())
    doubled = loop.bandwidth_hz(replace(second_order(), icp_a=2 * ICP))
    assert 1.6 < doubled / base < 2.2


def test_closed_loop_tends_to_divide_ratio_with_negative_feedback():
    params = second_order()
    low = loop.closed_loop(params, 1e3)
    assert abs(low) == pytest.approx(N, rel=1e-3)
    assert abs(np.angle(low)) < 0.01
    assert np.angle(loop.open_loop(params, 1e3), deg=True) == pytest.approx(-180, abs=2)


def test_sampled_loop_matches_continuous_well_below_reference():
    params = third_order()
    frequency = np.logspace(4, 6.5, 20)
    ratio = loop.open_loop(params, frequency) / loop.open_loop_continuous(params, frequency)
    assert np.all(np.abs(ratio - 1) < 0.01)


def test_delay_lowers_phase():
    quick = loop.open_loop(third_order(0.0), 1e6)
    slow = loop.open_loop(third_order(2e-9), 1e6)
    lag = np.angle(quick / slow, deg=True)
    assert lag == pytest.approx(360 * 1e6 * 2e-9, abs=0.05)


def test_noise_transfers_have_their_limits():
    params = third_order()
    assert abs(loop.noise_transfer(params, "oscillator", 1e3)) < 1e-3
    assert abs(loop.noise_transfer(params, "oscillator", 40e6)) == pytest.approx(1, abs=0.05)
    reference = loop.noise_transfer(params, "reference", 1e3)
    assert abs(reference) == pytest.approx(2 * np.pi * 24.5 * 100e6, rel=1e-3)
    vtune = loop.noise_transfer(params, "vtune_voltage", 40e6)
    assert abs(vtune) == pytest.approx(92e6 / 40e6, rel=0.05)
    pump = loop.noise_transfer(params, "pump_current", 1e3)
    # In band a pump current i shifts the divided phase by 2 pi i / Icp, and the output by N times that
    assert abs(pump) == pytest.approx(2 * np.pi * 24.5 / 72e-6, rel=0.01)


def test_phase_step_matches_linear_response():
    control = pytest.importorskip("control")
    params = third_order(0.0)
    cycles = 400
    run = loop.simulate_cycles(params, np.full(cycles, 24.5), lambda offset: 72e-6 * offset, cycles, 200e-12, 0.85)
    s = control.tf("s")
    gain = 72e-6 * 92e6 / 24.5 * control.tf(list(THIRD_NUM), list(THIRD_DEN)) / s
    _, linear = control.step_response(1 / (1 + gain), np.arange(cycles) / 100e6)
    difference = np.max(np.abs(run.offsets_s - 200e-12 * linear))
    print(f"largest difference from the linear step response: {difference * 1e12:.2f} ps", flush=True)
    assert difference < 4e-12
    assert run.offsets_s[0] == pytest.approx(200e-12, rel=1e-6)
    assert np.min(run.offsets_s) < -15e-12


def test_wrong_pump_sign_does_not_settle():
    params = third_order()
    cycles = 300
    with pytest.raises(ValueError):
        run = loop.simulate_cycles(params, np.full(cycles, 24.5), lambda offset: -72e-6 * offset, cycles,
                                   200e-12, 0.85)
        if np.abs(run.offsets_s[-1]) > 200e-12 or not np.all(np.isfinite(run.offsets_s)):
            raise ValueError("diverged")


def test_frequency_offset_pulls_in():
    params = third_order()
    cycles = 1500
    target = 24.5 * 100e6
    run = loop.simulate_cycles(params, np.full(cycles, 24.5), lambda offset: 72e-6 * offset, cycles, 0.0, 0.85,
                               free_running_hz=target * 0.999)
    assert run.vtune_v[-1] == pytest.approx(0.85 + target * 0.001 / 92e6, abs=1e-3)
    settled = loop.settle_time_s(run, target, 100e6)
    assert 1e-6 < settled < 14e-6


def test_settle_time_known_answer():
    # Phase that runs 15 ppm fast until 3 us: windows holding 6 fast cycles or fewer pass
    times = np.arange(1000) * 1e-8
    frequency = np.where(times < 3e-6, 1.000015, 1.0) * 2.45e9
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * 1e-8)])
    run = loop.CycleRun(np.zeros(1000), np.zeros(1000), frequency, phase, times, times)
    assert loop.settle_time_s(run, 2.45e9, 100e6) == pytest.approx(3.94e-6, abs=2e-9)
    late = loop.CycleRun(np.zeros(1000), np.zeros(1000), frequency, phase * 1.00001, times, times)
    with pytest.raises(ValueError):
        loop.settle_time_s(late, 2.45e9, 100e6)


def test_fit_recovers_network():
    frequency = np.logspace(3, 8.5, 60)
    s = 2j * np.pi * frequency
    impedance = np.polyval(THIRD_NUM, s) / np.polyval(THIRD_DEN, s)
    num, den, rms = loop.fit_transimpedance(frequency, impedance)
    assert rms < 1e-3
    assert np.sort(np.abs(np.roots(den)))[1:] / (2 * np.pi) == pytest.approx([3.398e6, 58.88e6], rel=0.01)
    assert abs(np.roots(num)[0]) / (2 * np.pi) == pytest.approx(133.7e3, rel=0.01)


def test_worst_in_both_orders():
    cases = [{"name": "a", "peaking_db": 1.2}, {"name": "b", "peaking_db": 1.9}]
    assert loop.worst(cases, "peaking_db", "max")["name"] == "b"
    assert loop.worst(cases[::-1], "peaking_db", "max")["name"] == "b"
    assert loop.worst(cases, "peaking_db", "min")["name"] == "a"
    assert loop.worst(cases[::-1], "peaking_db", "min")["name"] == "a"


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        loop.bandwidth_hz(replace(second_order(), icp_a=-1e-6))
    with pytest.raises(ValueError):
        loop.bandwidth_hz(replace(second_order(), kv_hz_per_v=float("nan")))
    with pytest.raises(ValueError):
        loop.peaking_db(replace(second_order(), filter_den=(C, 1.0)))
    with pytest.raises(ValueError):
        loop.open_loop(replace(second_order(), filter_num=(1.0, 2.0, 3.0)), 1e6)
    with pytest.raises(ValueError):
        loop.noise_transfer(second_order(), "divider", 1e6)
    with pytest.raises(ValueError):
        loop.simulate_cycles(third_order(), [24.5] * 10, lambda offset: 0.0, 20, 0.0, 0.85)
    with pytest.raises(ValueError):
        loop.simulate_cycles(third_order(), [24.5] * 10, 72e-6, 10, 0.0, 0.85)
    with pytest.raises(ValueError):
        loop.fit_transimpedance(np.logspace(3, 8, 20), np.full(20, np.nan))
    with pytest.raises(ValueError):
        loop.worst([{"peaking_db": 1.0}, {"peaking_db": None}], "peaking_db", "max")
    with pytest.raises(ValueError):
        loop.worst([], "peaking_db", "max")
