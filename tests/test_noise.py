import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import noise  # noqa: E402

CARRIER = 2.4e9


def test_white_phase_noise_integrates_to_known_jitter():
    frequency = np.logspace(4, np.log10(50e6), 300)
    psd = np.full_like(frequency, 1e-12)
    expected = np.sqrt(1e-12 * (50e6 - 10e3)) / (2 * np.pi * CARRIER)
    assert noise.integrated_jitter_s(frequency, psd, CARRIER) == pytest.approx(expected, rel=1e-6)


def test_falling_phase_noise_integrates_in_closed_form():
    # S = A / f^2 integrates to A (1/f1 - 1/f2); the log grid's trapezoids stay within 0.5 %
    frequency = np.logspace(4, np.log10(50e6), 2000)
    psd = 1e-2 / frequency**2
    expected = np.sqrt(1e-2 * (1 / 10e3 - 1 / 50e6)) / (2 * np.pi * CARRIER)
    assert noise.integrated_jitter_s(frequency, psd, CARRIER) == pytest.approx(expected, rel=5e-3)


def test_jitter_refuses_short_band_and_negative_noise():
    frequency = np.logspace(4, 7, 50)
    with pytest.raises(ValueError, match="cover"):
        noise.integrated_jitter_s(frequency, np.ones(50), CARRIER)
    frequency = np.logspace(4, np.log10(50e6), 50)
    psd = np.ones(50)
    psd[3] = -1
    with pytest.raises(ValueError, match="negative"):
        noise.integrated_jitter_s(frequency, psd, CARRIER)
    with pytest.raises(ValueError, match="match"):
        noise.integrated_jitter_s(frequency, np.ones(49), CARRIER)


def test_white_sequence_psd_level():
    rate = 100e6
    values = np.random.default_rng(7).normal(0, 1e-12, 2**17)
    grid = np.logspace(5, 7, 20)
    density = noise.sequence_psd(values, rate, grid)
    assert np.mean(density) == pytest.approx(2 * 1e-24 / rate, rel=0.05)


def test_sequence_psd_refuses_garbled_input():
    with pytest.raises(ValueError):
        noise.sequence_psd(np.full(4096, np.nan), 100e6, np.array([1e5]))
    with pytest.raises(ValueError):
        noise.sequence_psd(np.ones(100), 100e6, np.array([1e5]))


def test_crossings_rising_and_falling_not_swapped():
    time_s = np.linspace(0, 1e-9, 2001)
    value = np.sin(2 * np.pi * 4e9 * time_s + 0.3)
    rising = noise.crossings(time_s, value)
    falling = noise.crossings(time_s, value, rising=False)
    first_rising = (1 - 0.3 / (2 * np.pi)) / 4e9
    assert rising[0] == pytest.approx(first_rising, abs=1e-15)
    assert falling[0] == pytest.approx(first_rising - 0.5 / 4e9, abs=1e-15)


def test_timing_shifts_recover_known_kicks_with_their_sign():
    period = 400e-12
    centres = np.array([10.3, 30.7, 50.5]) * period
    shifts = np.array([1.5e-12, -0.7e-12, 0.2e-12])
    edges = np.arange(80) * period
    for centre, shift in zip(centres, shifts):
        edges = np.where(edges > centre, edges + shift, edges)
    phases, found = noise.timing_shifts(edges, centres, period)
    np.testing.assert_allclose(found, shifts, atol=1e-16)
    np.testing.assert_allclose(phases, [0.3, 0.7, 0.5], atol=0.02)


def test_timing_shifts_refuse_too_few_edges():
    with pytest.raises(ValueError):
        noise.timing_shifts(np.arange(5) * 1e-10, [2e-10], 1e-10)


def test_fourier_fit_returns_the_function():
    phases = np.linspace(0, 1, 20, endpoint=False)
    values = 80 * np.cos(2 * np.pi * phases) + 5
    fit = noise.fourier_fit(phases, values)
    np.testing.assert_allclose(fit(np.array([0.0, 0.25, 0.5])), [85, 5, -75], atol=1e-9)


def test_path_jitter_takes_the_noisier_gate_in_either_order():
    rates = {"a": 1e10, "b": 2e10}
    stages = {"a": 2, "b": 1}
    one = noise.path_jitter_s(stages, {"inv_2": 1e-3, "nand2_1": 2e-3}, rates)
    other = noise.path_jitter_s(stages, {"inv_2": 2e-3, "nand2_1": 1e-3}, rates)
    expected = np.sqrt(2 * (2e-3 / 1e10) ** 2 + (2e-3 / 2e10) ** 2)
    assert one == pytest.approx(expected)
    assert other == pytest.approx(expected)


def test_gate_noise_integrates_the_density():
    frequency = np.linspace(1e6, 1e9 + 1e6, 1001)
    density = np.full_like(frequency, 1e-7)
    assert noise.gate_noise_v((frequency, density)) == pytest.approx(1e-7 * np.sqrt(1e9))


def test_read_table_reads_columns_and_refuses_garbled_files(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text("time v(a)\n0 1\n1e-9 2\n")
    table = noise.read_table(good)
    np.testing.assert_allclose(table["v(a)"], [1, 2])
    bad = tmp_path / "bad.dat"
    bad.write_text("time v(a)\n0 1\n1e-9 nan\n")
    with pytest.raises(ValueError):
        noise.read_table(bad)
    with pytest.raises(OSError):
        noise.read_table(tmp_path / "missing.dat")


def test_render_refuses_unfilled_fields():
    assert noise.render("a @X@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(RuntimeError, match="unfilled"):
        noise.render("a @X@ @Y@", {"X": 1})


def test_kick_pwl_carries_the_charge():
    centres = noise.kick_times(400e-12, count=3, start_s=1e-9, spacing=10)
    text = noise.kick_pwl(centres, charge_c=10e-15, width_s=8e-12)
    values = np.array(text.split(), float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(3 * 10e-15, rel=1e-6)
    offsets = (centres - 1e-9) / 400e-12 % 1
    assert len(set(np.round(offsets, 3))) == 3


def test_linear_pump_passes_through_the_curve_ends():
    def curve(offset):
        return 70e-6 * offset * (1.04 if offset > 0 else 0.96) + 1e-16

    straight = noise.linear_pump(curve)
    assert straight(1e-9) == pytest.approx(curve(1e-9))
    assert straight(-1e-9) == pytest.approx(curve(-1e-9))


def test_run_ngspice_returns_the_log_and_fails_on_an_error(tmp_path):
    good = "divider\nv1 top 0 1\nr1 top mid 1k\nr2 mid 0 3k\n.control\nop\nprint v(mid)\n.endc\n.end\n"
    assert "7.500000e-01" in noise.run_ngspice(good, tmp_path, "good")
    with pytest.raises(RuntimeError):
        noise.run_ngspice("broken\nv1 top 0 1\nm1 top top 0 0 nomodel\n.control\nop\n.endc\n.end\n", tmp_path, "broken")


def quiet_sources(pump_density):
    """Measured sources with every one silent but the pump's white current noise."""
    frequency = np.logspace(3, 8, 60)
    silent = (frequency, np.zeros_like(frequency))
    phases = np.linspace(0, 1, 12, endpoint=False)
    return {
        "oscillator_hz": 2.4e9, "isf_phases": phases, "isf_s_per_c": np.zeros(12), "bias_phases": phases,
        "tank_a2_per_hz": np.zeros(12), "tail_hz_per_a": 0.0, "tail": silent,
        "pump": (frequency, np.full_like(frequency, pump_density)), "tune": silent,
        "gates": {"inv_2": silent, "nand2_1": silent},
        "edge_rates": {"ref_in": 1e10, "xpfd.refa": 1e10, "xpfd.refr": 1e10, "xpfd.selup": 1e10, "clkup": 1e10,
                       "fdiv_f": 1e10},
    }


def test_pump_term_follows_the_measured_reset_pulse(monkeypatch):
    from test_spurs import design_point

    # Shorten the cycle model, which this term does not use
    monkeypatch.setattr(noise, "CYCLE_WARMUP", 256)
    monkeypatch.setattr(noise, "CYCLE_RECORD", 2048)
    params = design_point()
    moduli = np.full(noise.CYCLE_WARMUP + noise.CYCLE_RECORD, 24.0)

    def pump(offset):
        return 72e-6 * offset

    budgets = {reset: noise.jitter_budget(params, quiet_sources(1e-11), moduli, pump, reset)
               for reset in (87e-12, 348e-12)}
    for reset, budget in budgets.items():
        print(f"reset {reset * 1e12:.0f} ps: pump term {budget['jitter_s']['pump'] * 1e15:.2f} fs")
        assert budget["on_time"] == pytest.approx(reset * 100e6)

    # Four times the on-time is twice the rms jitter
    ratio = budgets[348e-12]["jitter_s"]["pump"] / budgets[87e-12]["jitter_s"]["pump"]
    assert ratio == pytest.approx(2.0, rel=1e-9)
    for garbled in (float("nan"), 0.0, -200e-12, 6e-9):
        with pytest.raises(ValueError):
            noise.jitter_budget(params, quiet_sources(1e-11), moduli, pump, garbled)
