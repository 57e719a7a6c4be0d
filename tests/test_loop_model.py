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
    try:
        run = loop.simulate_cycles(params, np.full(cycles, 24.5), lambda offset: -72e-6 * offset, cycles,
                                   200e-12, 0.85)
    except ValueError:
        # The oscillator ran out of its tuning range, which is one way to diverge
        return
    assert not abs(run.offsets_s[-1]) < 200e-12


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


# Model bench measurements

sys.path.insert(0, str(ROOT / "scripts"))
import loop_bench  # noqa: E402
import model_bench  # noqa: E402
from loopmeasure import MeasureError  # noqa: E402


def pulse(time_s, start, width, level=1.8, ramp=20e-12):
    """Trapezoid rising through half height at start and falling at start + width."""
    rise = np.clip((time_s - start + ramp / 2) / ramp, 0, 1)
    fall = np.clip((start + width - time_s + ramp / 2) / ramp, 0, 1)
    return level * np.minimum(rise, fall)


def test_charge_of_a_known_current():
    time_s = np.linspace(0, 20e-9, 4001)
    current = np.where((time_s > 2e-9) & (time_s < 2.5e-9), 60e-6, 0.0)
    current -= np.where((time_s > 12e-9) & (time_s < 12.2e-9), 60e-6, 0.0)
    charges = model_bench.integrate_windows(time_s, current, [(0, 10e-9), (10e-9, 20e-9)])
    assert charges == pytest.approx([30e-15, -12e-15], rel=0.01)
    with pytest.raises(MeasureError):
        model_bench.integrate_windows(time_s, current, [(15e-9, 25e-9)])


def test_pulse_width_and_offsets():
    time_s = np.linspace(0, 20e-9, 20001)
    up = pulse(time_s, 2e-9, 300e-12)
    assert model_bench.pulse_width_in(time_s, up, 0.9, 0, 10e-9) == pytest.approx(300e-12, abs=2e-12)
    assert model_bench.pulse_width_in(time_s, up, 0.9, 10e-9, 20e-9) == 0.0
    reference = pulse(time_s, 2e-9, 5e-9) + pulse(time_s, 12e-9, 5e-9)
    divided = pulse(time_s, 2.2e-9, 5e-9) + pulse(time_s, 11.7e-9, 5e-9)
    offsets = model_bench.measured_offsets(time_s, reference, divided, 0.9, [(0, 9e-9), (9e-9, 19e-9)])
    # A late divided edge counts positive, an early one negative
    assert offsets == pytest.approx([200e-12, -300e-12], abs=2e-12)
    with pytest.raises(MeasureError):
        model_bench.measured_offsets(time_s, reference, reference * 0, 0.9, [(0, 9e-9)])


def test_reset_pulse_is_the_overlap_of_up_and_dn():
    time_s = np.linspace(0, 10e-9, 10001)
    up = pulse(time_s, 2.000e-9, 350e-12)
    dn = pulse(time_s, 2.010e-9, 342e-12)

    # DN rises 10 ps after UP and falls 2 ps after it, so both are on for 340 ps, whichever is named first
    assert model_bench.overlap_width(time_s, up, dn, 0.9, 0, 5e-9) == pytest.approx(340e-12, abs=2e-12)
    assert model_bench.overlap_width(time_s, dn, up, 0.9, 0, 5e-9) == pytest.approx(340e-12, abs=2e-12)
    assert model_bench.overlap_width(time_s, up, pulse(time_s, 1.9e-9, 200e-12), 0.9, 0, 5e-9) == pytest.approx(
        100e-12, abs=2e-12)
    with pytest.raises(MeasureError):
        model_bench.overlap_width(time_s, up, pulse(time_s, 3e-9, 200e-12), 0.9, 0, 5e-9)
    with pytest.raises(MeasureError):
        model_bench.overlap_width(time_s, up, dn * 0, 0.9, 0, 5e-9)
    with pytest.raises(MeasureError):
        model_bench.overlap_width(time_s, up, np.where(time_s > 2.1e-9, 1.8, dn), 0.9, 0, 5e-9)


def test_slope_and_zero_crossing():
    offsets = np.array([-1.5, -0.5, -0.1, 0, 0.1, 0.5, 1.5]) * 1e-9
    charges = 60e-6 * offsets + 0.3e-15
    assert model_bench.slope_outside(offsets, charges, 0.3e-9) == pytest.approx(60e-6, rel=1e-6)
    assert model_bench.zero_crossing(offsets, charges) == pytest.approx(-5e-12, rel=1e-3)
    assert model_bench.zero_crossing(offsets[::-1], charges[::-1]) == pytest.approx(-5e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        model_bench.zero_crossing(offsets, np.abs(charges) + 1e-15)
    with pytest.raises(MeasureError):
        model_bench.slope_outside(offsets[3:], charges[3:], 0.3e-9)


def test_charge_curve_extends_with_end_slopes():
    offsets = np.array([-1e-9, -0.1e-9, 0.0, 0.1e-9, 1e-9])
    curve = model_bench.charge_curve(offsets[::-1], 70e-6 * offsets[::-1])
    assert curve(0.05e-9) == pytest.approx(3.5e-15)
    assert curve(2e-9) == pytest.approx(140e-15)
    assert curve(-3e-9) == pytest.approx(-210e-15)
    with pytest.raises(MeasureError):
        model_bench.charge_curve([0.0, 0.0, 1e-9, 2e-9], [0.0, 0.0, 1e-15, 2e-15])


def test_spectral_line_amplitude():
    time_s = np.linspace(0, 10e-9, 2001)
    current = 0.5e-6 * np.cos(2 * np.pi * 100e6 * time_s) + 0.2e-6 * np.cos(2 * np.pi * 200e6 * time_s)
    assert model_bench.spectral_line(time_s, current, 100e6, 0, 10e-9) == pytest.approx(0.5e-6, rel=1e-3)


def test_trapezoidal_correction_raises_frequency():
    corrected = model_bench.trapezoidal_correction(2.45e9, 8e-12)
    assert corrected / 2.45e9 - 1 == pytest.approx(1260e-6, rel=0.05)


def test_band_table_parsing():
    text = "band_frequency 60450 = 2.41843E+09\nband_frequency 61250 = 2.49871E+09\nband_frequency 60450 = 2.42E+09\n"
    table = model_bench.parse_band_frequencies(text, 1e-15)
    assert table[(6, 450)] == pytest.approx(2.42e9)
    assert table[(6, 1250)] == pytest.approx(2.49871e9)
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_band_frequencies("band_frequency 60450 = 2.4E+03\n", 1e-15)
    with pytest.raises(model_bench.BenchError):
        model_bench.parse_band_frequencies("band_frequency 60450 = nan\n", 1e-15)


def test_band_holding_picks_nearest_middle():
    table = {}
    for band in range(16):
        table[(band, 450)] = 2.60e9 - band * 0.02e9
        table[(band, 1250)] = 2.68e9 - band * 0.02e9
    # 2.45 GHz is inside bands 8 to 11; band 9 spans 2.42 to 2.50 GHz with its middle 10 MHz off
    assert model_bench.band_holding(table, 2.45e9) == 9
    with pytest.raises(model_bench.BenchError):
        model_bench.band_holding(table, 3.0e9)


def test_bank_search_lands_near_target():
    bands = [2.66e9 - k * 0.024e9 for k in range(16)]
    for target in (2.40e9, 2.45e9, 2.50e9):
        code, residue, passed = model_bench.bank_search(bands, target)
        assert passed and abs(residue) < 0.0075
        assert abs(bands[code] - target) <= min(abs(b - target) for b in bands) + 0.024e9


def test_bank_search_moves_a_far_band():
    # Band 7 at 2.452 GHz sits 0.7 % over a 2.435 GHz target, so the last window moves to band 8
    bands = [2.62e9 - k * 0.024e9 for k in range(16)]
    target = bands[7] / 1.007
    code, residue, passed = model_bench.bank_search(bands, target)
    assert passed and code == 8
    assert residue == pytest.approx(bands[8] / target - 1)


def test_bank_search_takes_the_nearer_of_two_bands():
    # Band 7 at +0.45 % and band 8 at -0.30 %: the last window moves to band 8, though band 7 is under 0.5 %
    bands = [2.62e9 - k * 0.0183e9 for k in range(16)]
    target = bands[7] / 1.0045
    code, residue, passed = model_bench.bank_search(bands, target)
    assert passed and code == 8 and residue == pytest.approx(bands[8] / target - 1)
    # Band 7 at +0.30 % and band 8 at -0.45 %: band 7 stays
    target = bands[7] / 1.003
    code, residue, passed = model_bench.bank_search(bands, target)
    assert passed and code == 7 and residue == pytest.approx(0.003)


def test_search_error_is_a_tenth_of_a_percent_at_the_search_word():
    error = model_bench.search_error(0.012, words=(25.0,))
    assert 0.0002 < error < 0.0015


def test_bank_search_fails_beyond_either_end():
    bands = [2.66e9 - k * 0.024e9 for k in range(16)]
    code, residue, passed = model_bench.bank_search(bands, 2.66e9 * 1.006)
    assert (code, passed) == (0, False) and residue == pytest.approx(1 / 1.006 - 1)
    code, residue, passed = model_bench.bank_search(bands, bands[15] / 1.006)
    assert (code, passed) == (15, False) and residue == pytest.approx(0.006)
    # Within 0.5 % of an end band the search passes and keeps it
    code, residue, passed = model_bench.bank_search(bands, 2.66e9 * 1.004)
    assert (code, passed) == (0, True)


def test_largest_step_between_neighbours():
    # Steps of 1 % everywhere but 2 % from band 5 to band 6
    bands = [2.6e9]
    for k in range(15):
        bands.append(bands[-1] / (1.02 if k == 5 else 1.01))
    assert model_bench.largest_step(bands, 4, 7) == pytest.approx(0.02)
    assert model_bench.largest_step(bands, 0, 5) == pytest.approx(0.01)
    # Clipped to the bank at both ends
    assert model_bench.largest_step(bands, -1, 16) == pytest.approx(0.02)
    # The wide step found at the first pair of the range as well as at its last
    first = [2.6e9]
    for k in range(15):
        first.append(first[-1] / (1.02 if k == 0 else 1.01))
    assert model_bench.largest_step(first, 0, 6) == pytest.approx(0.02)
    assert model_bench.largest_step(bands, 0, 6) == pytest.approx(0.02)


def test_largest_step_refuses_a_garbled_table():
    bands = [2.6e9 / 1.01 ** k for k in range(16)]
    bands[3] = bands[2]
    with pytest.raises(model_bench.BenchError):
        model_bench.largest_step(bands, 0, 5)
    bands[3] = float("nan")
    with pytest.raises(model_bench.BenchError):
        model_bench.largest_step(bands, 0, 5)
    with pytest.raises(model_bench.BenchError):
        model_bench.largest_step(bands, 15, 16)


def test_bandwidth_margin_picks_the_nearer_limit():
    cases = [{"name": "narrow", "bandwidth_margin": model_bench.bandwidth_margin(0.75e6)},
             {"name": "middle", "bandwidth_margin": model_bench.bandwidth_margin(1.0e6)},
             {"name": "wide", "bandwidth_margin": model_bench.bandwidth_margin(1.35e6)}]
    assert loop.worst(cases, "bandwidth_margin", "min")["name"] == "wide"
    assert loop.worst(cases[::-1], "bandwidth_margin", "min")["name"] == "wide"
    assert model_bench.bandwidth_margin(1.5e6) < 0 and model_bench.bandwidth_margin(0.6e6) < 0


def test_stage_delay_from_nearest_edge():
    time_s = np.linspace(0, 12e-9, 24001)
    drive = np.sin(2 * np.pi * 2.5e9 * time_s)
    # Output rises 150 ps after every second rising zero crossing of the drive
    output = sum(pulse(time_s, k * 0.8e-9 + 0.15e-9, 0.4e-9) for k in range(15))
    assert model_bench.stage_delay(time_s, drive, output, 0.0, 0.9) == pytest.approx(150e-12, abs=3e-12)


def test_choke_is_removed_exactly():
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    wanted = 1 / (s * 70e-12) + 1e3
    measured = 1 / (1 / wanted + 1 / (s * 1e3))
    assert np.allclose(model_bench.deembed_choke(frequency, measured, 1e3), wanted, rtol=1e-9)


def test_ac_reader_rejects_garbled_files(tmp_path):
    good = tmp_path / "good"
    rows = "\n".join(f"{10**(3 + k / 2):.4e} 1 0 2 0" for k in range(10))
    good.write_text("frequency zr zi vr vi\n" + rows + "\n")
    frequency, vtune, vctrl = model_bench.read_ac(good)
    assert frequency.size == 10 and vtune[0] == 1 and vctrl[0] == 2
    bad = tmp_path / "bad"
    bad.write_text("frequency zr zi vr vi\n" + rows.replace("2 0", "x 0", 1) + "\n")
    with pytest.raises(MeasureError):
        model_bench.read_ac(bad)
    with pytest.raises(MeasureError):
        model_bench.read_ac(tmp_path / "missing")
    short = tmp_path / "short"
    short.write_text("frequency zr zi\n1e3 1 0\n")
    with pytest.raises(MeasureError):
        model_bench.read_ac(short)


def test_figures_and_fields():
    assert model_bench.read_figure("trim_code = 12\n", "trim_code") == 12
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figure("trim_code = x\n", "trim_code")
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figure("", "trim_code")
    with pytest.raises(model_bench.BenchError):
        model_bench.render("tran @STEP@ @STOP@", {"STEP": "1p"})


def step_response(cycles, stepped, decay, offset=0.0):
    """Divided-edge lag of a loop that answers a 200 ps step at cycle stepped with exp(-n / decay)."""
    n = np.arange(cycles) - stepped
    return offset + np.where(n >= 0, 200e-12 * np.exp(-np.maximum(n, 0) / decay), 0.0)


def test_agreement_in_both_orders():
    before = np.arange(20, 120)
    model = step_response(300, 120, 30.0, offset=35e-12)
    transistor = step_response(300, 120, 30.0, offset=-12e-12)
    transistor[150] += 10e-12
    transistor[190] -= 4e-12
    assert model_bench.agreement_pct(model, transistor, 200e-12, before, 120) == pytest.approx(5.0)
    assert model_bench.agreement_pct(transistor, model, 200e-12, before, 120) == pytest.approx(5.0)
    assert model_bench.agreement_pct(model, transistor, -200e-12, before, 120) == pytest.approx(5.0)


def test_agreement_catches_twice_the_loop_gain():
    # exp(-n/30) against exp(-n/15) differ by at most a quarter of the step, at n = 30 ln 2
    before = np.arange(20, 120)
    slow, fast = step_response(300, 120, 30.0), step_response(300, 120, 15.0)
    assert model_bench.agreement_pct(fast, slow, 200e-12, before, 120) == pytest.approx(25.0, abs=0.1)

    # A step answered the wrong way reads about twice the step
    assert model_bench.agreement_pct(-slow, slow, 200e-12, before, 120) == pytest.approx(200.0)


def test_agreement_keeps_an_offset_that_stays_after_the_step():
    # Means are taken before the step, so a difference that stays after it counts in full
    before = np.arange(20, 120)
    transistor = step_response(300, 120, 30.0)
    model = transistor + np.where(np.arange(300) >= 120, 20e-12, 0.0)
    assert model_bench.agreement_pct(model, transistor, 200e-12, before, 120) == pytest.approx(10.0)


def test_agreement_refuses_garbled_input():
    before = np.arange(20, 120)
    trajectory = step_response(300, 120, 30.0)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement_pct(trajectory[:239], trajectory[:239], 200e-12, before, 120)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement_pct(trajectory, trajectory, 0.0, before, 120)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement_pct(trajectory, trajectory, 200e-12, np.arange(100, 130), 120)
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement_pct(trajectory, trajectory, 200e-12, np.array([], dtype=int), 120)
    broken = trajectory.copy()
    broken[5] = np.nan
    with pytest.raises(model_bench.BenchError):
        model_bench.agreement_pct(trajectory, broken, 200e-12, before, 120)


def test_step_cycles_known_answer():
    paired = 14e-9 + 10e-9 * np.arange(250)
    paired[119:] -= 200e-12
    before, stepped = model_bench.step_cycles(paired, 0.2e-6, paired[119])
    assert stepped == 119
    assert before[0] == 19 and before[-1] == 118
    with pytest.raises(model_bench.BenchError):
        model_bench.step_cycles(paired, 0.2e-6, 3e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.step_cycles(paired, 1.5e-6, paired[119])


def test_model_start_lag_nets_no_charge_before_the_step():
    moduli = loop_bench.model_moduli(400, loop_bench.SETTLE_WARMUP)
    phase = loop_bench.quantization_phase(moduli)
    _, steady = loop_bench.offset_cycles()

    # A linear pump with its zero at +15 ps, and one with twice its current
    for icp in (72e-6, 144e-6):
        lag = model_bench.model_start_lag(lambda offset: icp * (offset - 15e-12), moduli)
        assert np.mean(phase[steady]) + lag == pytest.approx(15e-12, abs=1e-15)

    # A pump that pumps down when the divided edge is late is refused
    with pytest.raises(model_bench.BenchError):
        model_bench.model_start_lag(lambda offset: -72e-6 * offset, moduli)


def test_transistor_trajectory_starts_after_the_hold():
    ref_edges = 2e-9 + 10e-9 * np.arange(100)
    fdiv_edges = ref_edges + 200e-12 * np.exp(-np.arange(100) / 20.0)
    figures = {"ref_edges_s": ref_edges, "fdiv_edges_s": fdiv_edges, "moduli": np.full(99, 24)}
    phase, moduli, paired = model_bench.transistor_trajectory(figures, 10e-9)
    assert paired[0] == pytest.approx(ref_edges[1])
    assert paired == pytest.approx(ref_edges[1:])
    assert phase[0] == pytest.approx(200e-12 * np.exp(-1 / 20.0))
    assert phase.size == moduli.size == 99
    with pytest.raises(model_bench.BenchError):
        model_bench.transistor_trajectory(figures, 2e-6)


def test_pump_deck_searches_only_without_a_code(tmp_path, monkeypatch):
    decks = []

    def capture(deck, folder, name):
        decks.append(deck)
        raise model_bench.BenchError("deck captured")

    monkeypatch.setattr(model_bench, "run_ngspice", capture)
    fields = {"HEADER": "header", "NETLIST": "netlist", "STDCELLS": "cells", "ROOT": "root", "VDD": 1.8}
    for options in ({}, {"code": 17, "ends": False}):
        with pytest.raises(model_bench.BenchError):
            model_bench.measure_pump(tmp_path, fields, **options)
    searched, fixed = decks
    assert "set code = 0\n" in searched and "foreach weight 16 8 4 2 1 0\n" in searched
    assert "if 1 = 1\n" in searched
    assert "set code = 17\n" in fixed and "foreach weight \n" in fixed
    assert "if 0 = 1\n" in fixed
    assert "foreach vo 0.45 1.25\n" in searched
    assert "foreach vo \n" in fixed


def test_end_offsets_are_the_slope_points():
    ends = model_bench.OFFSETS_S[:model_bench.END_OFFSETS]
    rest = model_bench.OFFSETS_S[model_bench.END_OFFSETS:]
    assert np.all(np.abs(ends) >= model_bench.LINEAR_FROM_S)
    assert np.count_nonzero(ends > 0) == 2 and np.count_nonzero(ends < 0) == 2
    assert np.all(np.abs(rest) < model_bench.LINEAR_FROM_S)


def test_grid_covers_each_cycle_from_its_first_edge_to_after_its_second():
    # Divided edge late in the first cycle and early in the second
    points = model_bench.grid_points([2e-9, 12e-9], [2.5e-9, 11e-9])
    times = np.array([t for t, _ in points])
    levels = np.array([v for _, v in points])
    print("grid corners", np.round(times * 1e9, 3).tolist())
    assert np.all(np.diff(times) > 0)
    high = times[levels == 1]
    assert high[0] == pytest.approx(2e-9 - model_bench.GRID_BEFORE_S)
    assert high[1] == pytest.approx(2.5e-9 + model_bench.GRID_AFTER_S)
    assert high[2] == pytest.approx(11e-9 - model_bench.GRID_BEFORE_S)
    assert high[3] == pytest.approx(12e-9 + model_bench.GRID_AFTER_S)
    assert levels[0] == 0 and levels[-1] == 0


def test_grid_and_trim_window_in_the_rendered_deck(tmp_path, monkeypatch):
    captured = []

    def fake_run(deck, folder, name):
        captured.append(deck)
        raise model_bench.BenchError("stop after rendering")

    monkeypatch.setattr(model_bench, "run_ngspice", fake_run)
    fields = {"HEADER": "h.spice", "NETLIST": "n.spice", "STDCELLS": "s.spice", "ROOT": ROOT, "VDD": 1.8}
    with pytest.raises(model_bench.BenchError):
        model_bench.measure_pump(tmp_path, fields)
    deck = captured[0]
    assert "bgrid grid 0 v=v(envelope)*sin(6.283185307*8.000e+09*time)" in deck
    assert "tran 20p 1.7500e-08 0 250p" in deck
    assert "from=1.2500e-08 to=1.7500e-08" in deck
    assert "venvelope envelope 0 pwl(0.000000e+00 0 1.880000e-09 0 1.900000e-09 1" in deck


def test_comparison_of_the_model_with_itself(capsys):
    # A transistor run stood in for by the model from the same start agrees exactly and reads the same lock
    moduli = loop_bench.model_moduli(260, loop_bench.SETTLE_WARMUP)
    pump = lambda offset: 72e-6 * (offset - 15e-12)  # noqa: E731
    params = third_order(delay_s=0.215e-9)
    opened = {"hertz": (2.4018e9, 2.4038e9), "vtune": (1.0696, 1.0944), "gain": 77.8e6}
    vtune0 = opened["vtune"][0] + (loop_bench.TARGET_HZ - opened["hertz"][0]) / opened["gain"]
    params = replace(params, kv_hz_per_v=opened["gain"], loop_delay_s=0.215e-9)
    start = 14e-9
    stepped = int(np.argmax(start + 10e-9 * np.arange(260) > loop_bench.STEP_AFTER_S))
    steps = np.where(np.arange(250) >= stepped, -loop_bench.REFERENCE_STEP_S, 0.0)
    lag = model_bench.model_start_lag(pump, moduli)
    run = loop.simulate_cycles(params, moduli, pump, 250, lag, vtune0, free_running_hz=loop_bench.TARGET_HZ,
                               reference_phase_s=steps)
    edges = run.divided_edges_s + start
    hertz = model_bench.loopmeasure.frequency_from_moduli(edges, moduli[:249], *loop_bench.LOCK_WINDOW_S)
    figures = {"ref_edges_s": run.reference_edges_s + start, "fdiv_edges_s": edges, "moduli": moduli[:249],
               "vctrl_t": np.array([0.0, 3e-6]), "vtune_v": np.array([vtune0, vtune0]), "opened": opened,
               "freq_hz": hertz, "fdiv_delay_s": 0.215e-9, "start_lag_s": lag}
    blocks = (pump, 72e-6, 1.0, -1.0, THIRD_NUM, THIRD_DEN)
    model_bench.compare_with_transistors(figures, blocks, "tt")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["agreement_pct"]) == pytest.approx(0.0, abs=0.01)
    assert float(printed["model_freq_error_ppm"]) == pytest.approx(abs(hertz / loop_bench.TARGET_HZ - 1) * 1e6, abs=1e-3)


def printed_figures(text):
    """{name: value} of the 'name = number' lines."""
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("["))}


def test_loop_case_figures_pick_the_worst_in_both_orders(capsys):
    bandwidths, peakings = [1.0e6, 1.35e6, 0.75e6, 1.2e6], [1.1, 1.8, 0.9, 1.5]
    cases = [{"name": f"case {k}", "bandwidth_hz": b, "peaking_db": p,
              "bandwidth_margin": model_bench.bandwidth_margin(b)} for k, (b, p) in enumerate(zip(bandwidths, peakings))]
    for order in (cases, cases[::-1]):
        narrow, peaked = model_bench.print_loop_cases(order)
        figures = printed_figures(capsys.readouterr().out)
        print(figures)
        assert narrow["name"] == "case 1" and peaked["name"] == "case 1"
        assert figures["bandwidth_mhz"] == pytest.approx(1.35)
        assert figures["peaking_db"] == pytest.approx(1.8)
    assert figures["bandwidth_mhz_045_n24"] == pytest.approx(1.2)


def stub_loop_gain_benches(monkeypatch, charge_per_s, kv):
    """Replace the block benches of the loop gain bench by measured curves with known answers."""
    offsets = np.sort(model_bench.OFFSETS_S)
    curve = {"offset_s": offsets, "charge_c": charge_per_s * offsets, "net_width_s": offsets.copy(), "reset_s": 300e-12}
    monkeypatch.setattr(model_bench, "measure_pump", lambda folder, fields, ends=True: (13, {0.85: curve}))
    monkeypatch.setattr(model_bench, "measure_oscillator", lambda folder, fields: (None, None, 6, kv))
    monkeypatch.setattr(model_bench, "divider_and_filter",
                        lambda folder, fields, band, code: (0.3e-9, THIRD_NUM, THIRD_DEN, None, None))


def test_loop_gain_bench_known_answer(monkeypatch, capsys):
    expected = {}
    for end, kv in ((0.45, 92e6), (1.25, 110e6)):
        for ratio in (24.0, 25.0):
            params = loop.LoopParameters(100e6, ratio, 72e-6, kv, 1.0, THIRD_NUM, THIRD_DEN, 0.3e-9)
            expected[f"bandwidth_mhz_{round(end * 100):03d}_n{round(ratio)}"] = loop.bandwidth_hz(params) / 1e6
            expected[f"peaking_db_{round(end * 100):03d}_n{round(ratio)}"] = loop.peaking_db(params)
    narrowest = min((v for k, v in expected.items() if k.startswith("bandwidth")),
                    key=lambda mhz: model_bench.bandwidth_margin(mhz * 1e6))
    for kv in ({0.45: 92e6, 1.25: 110e6}, {0.45: 110e6, 1.25: 92e6}):
        stub_loop_gain_benches(monkeypatch, 72e-6, kv)
        model_bench.loop_gain_figures(None, {})
        figures = printed_figures(capsys.readouterr().out)
        print(figures)
        assert figures["icp_ua_085"] == pytest.approx(72.0)
        assert figures["pfd_reset_ps"] == pytest.approx(300.0)
        assert figures["kv_band"] == 6
        assert figures["bandwidth_mhz"] == pytest.approx(narrowest, abs=1e-4)
        assert figures["peaking_db"] == pytest.approx(max(v for k, v in expected.items() if k.startswith("peaking")),
                                                      abs=1e-4)
    assert figures["bandwidth_mhz_045_n25"] == pytest.approx(expected["bandwidth_mhz_125_n25"], abs=1e-4)

    # A pump curve that never crosses zero stops the bench
    stub_loop_gain_benches(monkeypatch, 72e-6, {0.45: 92e6, 1.25: 110e6})
    offsets = np.sort(model_bench.OFFSETS_S)
    monkeypatch.setattr(model_bench, "measure_pump", lambda folder, fields, ends=True: (
        13, {0.85: {"offset_s": offsets, "charge_c": 1e-15 + 0 * offsets, "net_width_s": offsets.copy(),
                    "reset_s": 300e-12}}))
    with pytest.raises(MeasureError):
        model_bench.loop_gain_figures(None, {})
