"""Settling run: step control, start at the zero-charge lag, reference step."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parents[1] / "scripts"
sys.path.insert(0, str(SCRIPTS))

import loop_bench  # noqa: E402


def gate_at(points, x):
    xs, ys = zip(*points)
    return np.interp(x, xs, ys)


def test_windows_known_answer():
    points = loop_bench.windows([10.0, 30.0], 1.0, 3.0, 0.5)
    assert points[0][1] == 0.0
    assert np.all(np.diff([x for x, _ in points]) > 0)

    # Open from 1 before to 3 after each centre, closed half a unit further out
    assert gate_at(points, [9.0, 10.0, 13.0, 29.0, 33.0]) == pytest.approx([1, 1, 1, 1, 1])
    assert gate_at(points, [8.5, 13.5, 20.0, 28.5, 33.5]) == pytest.approx([0, 0, 0, 0, 0])
    assert gate_at(points, [8.75, 13.25]) == pytest.approx([0.5, 0.5])

    # Before and after are not swapped
    assert gate_at(points, 12.0) == pytest.approx(1.0)
    assert gate_at(points, 8.0) == pytest.approx(0.0)


def test_windows_take_unsorted_edges():
    assert loop_bench.windows([30.0, 10.0], 1.0, 3.0, 0.5) == loop_bench.windows([10.0, 30.0], 1.0, 3.0, 0.5)


@pytest.mark.parametrize("centres, before, after, ramp", [
    ([], 1.0, 3.0, 0.5),
    ([10.0, np.nan], 1.0, 3.0, 0.5),
    ([10.0, 14.0], 1.0, 3.0, 0.5),
    ([10.0, 30.0], -1.0, 3.0, 0.5),
    ([[10.0, 30.0]], 1.0, 3.0, 0.5),
])
def test_windows_refuse_bad_input(centres, before, after, ramp):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.windows(centres, before, after, ramp)


def test_step_control_gates_every_edge():
    counts = loop_bench.TARGET_HZ * 14e-9 + np.cumsum([0, 24, 25, 23])
    reference = 13.9e-9
    text = loop_bench.step_control(counts, reference + 10e-9 * np.arange(6))
    lines = text.splitlines()

    # One sense source and capacitor a node, each behind the gate
    senses = [line for line in lines if line.startswith("bsense")]
    assert len(senses) == len(loop_bench.SENSE_NODES)
    assert all("v(gate)*v(" in line for line in senses)
    assert sum(line.startswith("csense") for line in lines) == len(loop_bench.SENSE_NODES)

    # The reference gate opens before each reference edge and closes after the pulse
    ref_text = text.split("bgate_ref gate_ref 0 v=pwl(time, ", 1)[1].split(")", 1)[0]
    numbers = [float(x) for x in re.findall(r"[-+0-9.e]+", ref_text.replace("\n+", " "))]
    ref_points = list(zip(numbers[0::2], numbers[1::2]))
    before, after = loop_bench.SENSE_REF_WINDOW_S
    for k in range(4):
        edge = reference + 10e-9 * k
        assert gate_at(ref_points, edge - 0.5 * before) == pytest.approx(1.0)
        assert gate_at(ref_points, edge + after - 1e-12) == pytest.approx(1.0)
        assert gate_at(ref_points, edge + after + loop_bench.SENSE_RAMP_S + 1e-12) == pytest.approx(0.0)
        assert gate_at(ref_points, edge - before - loop_bench.SENSE_RAMP_S - 1e-12) == pytest.approx(0.0)

    # The fdiv gate is in output cycles, centred on the divider table's counts
    fdiv_text = text.split("*time+v(theta), ", 1)[1].split(")", 1)[0]
    numbers = [float(x) for x in re.findall(r"[-+0-9.e]+", fdiv_text.replace("\n+", " "))]
    fdiv_points = list(zip(numbers[0::2], numbers[1::2]))
    lead = loop_bench.SENSE_FDIV_WINDOW_S[0] * loop_bench.TARGET_HZ
    for count in counts:
        assert gate_at(fdiv_points, count) == pytest.approx(1.0)
        assert gate_at(fdiv_points, count - lead - loop_bench.SENSE_RAMP_S * loop_bench.TARGET_HZ - 0.01) == \
            pytest.approx(0.0)


@pytest.mark.parametrize("sense", [False, True])
def test_settle_deck_renders_its_settings(tmp_path, sense):
    fields = {"HEADER": "header.spice", "NETLIST": "cells.spice", "STDCELLS": "stdcells.spice",
              "BAND": "tie_hi tie_lo tie_lo tie_hi", "TRIM": "tie_hi tie_lo tie_lo tie_lo tie_hi"}
    opened = {"hertz": (2.4018e9, 2.4038e9), "vtune": (1.0696, 1.0944), "gain": 77.8e6}
    deck = loop_bench.settle_deck(fields, opened, 1.0485, 1.8, 2.5e-6, 0.0, "50p", 3.5, sense)
    assert "tran 50p 2.5e-06 0 50p" in deck
    assert "option trtol=3.5" in deck
    assert ("bsense0 sense0 0" in deck) == sense
    assert not re.search(r"@[A-Z_0-9]+@", deck)


def test_settle_deck_defaults_keep_the_bench_settings(tmp_path):
    fields = {"HEADER": "h", "NETLIST": "n", "STDCELLS": "s", "BAND": "b", "TRIM": "t"}
    opened = {"hertz": (2.4018e9, 2.4038e9), "vtune": (1.0696, 1.0944), "gain": 77.8e6}
    deck = loop_bench.settle_deck(fields, opened, 1.0485, 1.8, 2.5e-6, 0.0)
    assert "tran 50p 2.5e-06 0 50p" in deck
    assert "option trtol=7" in deck
    assert "option chgtol=1e-16" in deck
    # The charge path alone, no instance of the whole cell or of its lock window
    assert re.search(r"^xpfd .* pfd_core$", deck, re.M)
    assert not re.search(r"^x\S* .* (pfd|pfd_window)$", deck, re.M | re.I)
    assert "bsense" not in deck


# Start at the zero-charge lag

def test_zero_charge_lag_known_answer():
    # 0.072 fC a ps about a zero at +13 ps, trials on either side and both beyond it
    lags = np.array([-40e-12, 40e-12])
    charges = 72e-6 * (lags - 13e-12)
    assert loop_bench.zero_charge_lag(lags, charges) == pytest.approx(13e-12, abs=1e-15)
    assert loop_bench.zero_charge_lag(lags[::-1], charges[::-1]) == pytest.approx(13e-12, abs=1e-15)
    assert loop_bench.zero_charge_lag([20e-12, 40e-12], 72e-6 * (np.array([20e-12, 40e-12]) - 13e-12)) == \
        pytest.approx(13e-12, abs=1e-15)

    # Three trials take the straight line through them; twice the pump current moves nothing
    lags3 = np.array([-40e-12, 0.0, 40e-12])
    assert loop_bench.zero_charge_lag(lags3, 144e-6 * (lags3 + 25e-12)) == pytest.approx(-25e-12, abs=1e-15)


def test_zero_charge_lag_refuses_a_wrong_sign_and_garbled_trials():
    lags = np.array([-40e-12, 40e-12])
    for charges in (-72e-6 * lags, np.zeros(2), 72e-6 * (lags - 200e-12)):
        with pytest.raises(loop_bench.BenchError):
            loop_bench.zero_charge_lag(lags, charges)
    for bad_lags, bad_charges in (([10e-12], [1e-15]), ([10e-12, 10e-12], [0.0, 1e-15]),
                                  ([0.0, np.nan], [0.0, 1e-15]), ([0.0, 1e-12], [0.0])):
        with pytest.raises(loop_bench.BenchError):
            loop_bench.zero_charge_lag(bad_lags, bad_charges)


def test_quantization_phase_known_answer():
    ratio = loop_bench.TARGET_HZ / loop_bench.REFERENCE_HZ
    moduli = np.array([25, 23, 24, 25])
    phase = loop_bench.quantization_phase(moduli)
    expected = np.concatenate(([0], np.cumsum(moduli - ratio))) / loop_bench.TARGET_HZ
    assert phase == pytest.approx(expected)
    # One cycle long is a late edge, about 417 ps
    assert phase[1] == pytest.approx((25 - ratio) / loop_bench.TARGET_HZ)
    assert phase[1] > 0.4e-9
    with pytest.raises(loop_bench.BenchError):
        loop_bench.quantization_phase([])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.quantization_phase([24, np.nan])


def test_steady_lag_moves_by_the_difference_of_phase_means():
    phase = np.array([0.0, 100e-12, -100e-12, 300e-12, 50e-12, 50e-12])
    # Trials over cycles 1 and 2 (mean 0), steady over 3 to 5 (mean 133.3 ps): the zero moves down by it
    assert loop_bench.steady_lag(10e-12, phase, [1, 2], [3, 4, 5]) == pytest.approx(10e-12 - 400e-12 / 3)
    assert loop_bench.steady_lag(10e-12, phase, [3, 4, 5], [1, 2]) == pytest.approx(10e-12 + 400e-12 / 3)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.steady_lag(0.0, phase, [], [1])
    with pytest.raises(loop_bench.BenchError):
        loop_bench.steady_lag(0.0, phase, [1], [6])


def test_steady_lag_nets_no_charge_on_a_linear_pump():
    _, moduli, _ = loop_bench.divider_table(loop_bench.SETTLE_FIRST_EDGE_S, loop_bench.SETTLE_STOP_S, 1.8)
    phase = loop_bench.quantization_phase(moduli)
    window, steady = loop_bench.offset_cycles()
    assert window[0] == 1 and window.size == loop_bench.OFFSET_CYCLES
    assert steady[0] == 1 and 110 <= steady.size <= 120

    # Trials read the mean charge over their cycles; the moved lag zeroes it over the steady cycles
    def mean_charge(lag, cycles):
        return np.mean(72e-6 * (lag + phase[cycles] - 20e-12))

    trials = loop_bench.trial_lags(phase)
    assert np.mean(trials) == pytest.approx(-np.mean(phase[window]))
    zero = loop_bench.zero_charge_lag(trials, [mean_charge(lag, window) for lag in trials])
    lag = loop_bench.steady_lag(zero, phase, window, steady)
    assert mean_charge(lag, steady) == pytest.approx(0.0, abs=1e-21)
    print(f"zero over the trials {zero * 1e12:+.2f} ps, steady {lag * 1e12:+.2f} ps")


def test_pump_zero_lag_exact_and_by_trials():
    phase = np.array([0.0, 300e-12, -500e-12, 100e-12, 200e-12])
    cycles = [1, 2, 3, 4]

    # A pump 20 % stronger up than down, zero at +15 ps: the mean charge vanishes at the exact zero
    def pump(offset):
        x = offset - 15e-12
        return 72e-6 * x * (1.2 if x > 0 else 1.0)

    zero = loop_bench.pump_zero_lag(pump, phase, cycles)
    assert np.mean([pump(zero + phase[k]) for k in cycles]) == pytest.approx(0.0, abs=1e-22)
    # Half the mismatch is not the answer: the three up cycles and one down cycle weigh in differently
    linear = 15e-12 - np.mean(phase[cycles])
    assert abs(zero - linear) > 5e-12

    # Trials take the straight line through their means, as the deck's trials do
    trials = [linear - 40e-12, linear + 40e-12]
    by_trials = loop_bench.pump_zero_lag(pump, phase, cycles, trials)
    charges = [np.mean([pump(lag + phase[k]) for k in cycles]) for lag in trials]
    assert by_trials == pytest.approx(loop_bench.zero_charge_lag(trials, charges))

    # A pump that never nets charge up is refused
    with pytest.raises(loop_bench.BenchError):
        loop_bench.pump_zero_lag(lambda offset: -1e-15, phase, cycles)


def test_settle_moduli_are_warmed_up():
    _, moduli, counts = loop_bench.divider_table(loop_bench.SETTLE_FIRST_EDGE_S, 300e-9, 1.8)
    fresh = loop_bench.model_moduli(moduli.size + loop_bench.SETTLE_WARMUP)
    assert list(moduli) == list(fresh[loop_bench.SETTLE_WARMUP:])
    assert counts[0] == pytest.approx(loop_bench.TARGET_HZ * loop_bench.SETTLE_FIRST_EDGE_S)


# Reference step

def test_reference_step_placement():
    edges, stepped = loop_bench.reference_edges(13.9e-9, 2.5e-6, 1.2e-6, 200e-12)
    period = np.diff(edges)

    # The first edge after 1.2 us comes 200 ps early, and only that cycle is short
    assert edges[stepped - 1] <= 1.2e-6 < edges[stepped] + 200e-12
    assert edges[stepped] == pytest.approx(13.9e-9 + 10e-9 * stepped - 200e-12)
    assert period[stepped - 1] == pytest.approx(9.8e-9)
    assert np.delete(period, stepped - 1) == pytest.approx(np.full(period.size - 1, 10e-9))
    assert edges[stepped] > loop_bench.LOCK_WINDOW_S[1]
    assert edges[-1] <= 2.5e-6

    # A negative step is a late reference, and no step leaves the period alone
    late, same = loop_bench.reference_edges(13.9e-9, 2.5e-6, 1.2e-6, -200e-12)
    assert late[same] - edges[stepped] == pytest.approx(400e-12)
    plain, none = loop_bench.reference_edges(13.9e-9, 2.5e-6)
    assert none is None and np.diff(plain) == pytest.approx(np.full(plain.size - 1, 10e-9))


@pytest.mark.parametrize("first, stop, after, step", [
    (0.0, 2.5e-6, 1.2e-6, 200e-12),
    (13.9e-9, 1e-9, None, 0.0),
    (13.9e-9, 2.5e-6, 3e-6, 200e-12),
    (13.9e-9, 2.5e-6, 1e-9, 200e-12),
    (13.9e-9, 2.5e-6, 1.2e-6, 6e-9),
])
def test_reference_step_refuses_bad_placement(first, stop, after, step):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.reference_edges(first, stop, after, step)


def test_settle_deck_steps_closed_and_meters_open_loop():
    fields = {"HEADER": "h", "NETLIST": "n", "STDCELLS": "s", "BAND": "b", "TRIM": "t"}
    opened = {"hertz": (2.4018e9, 2.4038e9), "vtune": (1.0696, 1.0944), "gain": 77.8e6}

    def source_edges(deck):
        # The reference source inverts, so its drive falls at each reference edge
        text = deck.split("vref_src ref_src 0 pwl(", 1)[1].split(")", 1)[0]
        numbers = np.array([float(x) for x in text.replace("\n+", " ").split()])
        times, levels = numbers[0::2], numbers[1::2]
        return times[1:][(levels[1:] > 0) & (np.append(levels[2:], 1) == 0)]

    closed = loop_bench.settle_deck(fields, opened, 1.0485, 1.8, loop_bench.SETTLE_STOP_S, 30e-12)
    edges = source_edges(closed)
    lead = loop_bench.SETTLE_FIRST_EDGE_S + loop_bench.FDIV_BUFFER_S - loop_bench.REF_BUFFER_S - 30e-12
    assert edges[0] == pytest.approx(lead, abs=1e-15)
    assert np.min(np.diff(edges)) == pytest.approx(10e-9 - loop_bench.REFERENCE_STEP_S, abs=1e-15)
    assert "vmeter" not in closed and "tie_lo vmid vctrl c1top cmp pump" in closed
    assert "+7.780000e+07*(" in closed

    # A larger lag puts the reference earlier; open loop the oscillator sits at the target
    opened_deck = loop_bench.settle_deck(fields, opened, 1.0485, 1.8, loop_bench.offset_stop_s(), 70e-12,
                                         open_loop=True)
    open_edges = source_edges(opened_deck)
    assert open_edges[0] == pytest.approx(lead - 40e-12, abs=1e-15)
    assert np.diff(open_edges) == pytest.approx(np.full(open_edges.size - 1, 10e-9), abs=1e-15)
    assert open_edges.size >= loop_bench.OFFSET_CYCLES + 1
    assert "vmeter pump_out vctrl 0" in opened_deck and "i(vmeter)" in opened_deck
    assert "btheta 0 theta i=1e-9*(2.400195e+09+0*(" in opened_deck


def test_offset_charge_reads_the_metered_cycles(tmp_path, monkeypatch):
    # A 72 uA pulse of 100 ps every cycle, 7.2 fC, and a pulse twice as big outside the read cycles
    monkeypatch.setattr(loop_bench, "OFFSET_CYCLES", 4)
    edges, _ = loop_bench.reference_edges(loop_bench.SETTLE_FIRST_EDGE_S + loop_bench.FDIV_BUFFER_S
                                          - loop_bench.REF_BUFFER_S - 10e-12, loop_bench.offset_stop_s())
    times, current = [0.0], [0.0]
    for k, edge in enumerate(edges):
        level = 72e-6 if 1 <= k <= 4 else 144e-6
        times += [edge + 0.1e-9, edge + 0.11e-9, edge + 0.2e-9, edge + 0.21e-9]
        current += [0.0, level, level, 0.0]
    times.append(edges[-1] + 9e-9)
    current.append(0.0)
    run = tmp_path / "offset0"
    run.mkdir()
    lines = ["time i(vmeter)"] + [f"{x:.12e} {y:.6e}" for x, y in zip(times, current)]
    (run / "offset0.dat").write_text("\n".join(lines) + "\n")
    assert loop_bench.offset_charge(tmp_path, "offset0", 10e-12) == pytest.approx(72e-6 * 100e-12, rel=1e-6)

    # A garbled record fails
    (run / "offset0.dat").write_text("time i(vmeter)\n0 x\n")
    with pytest.raises(Exception):
        loop_bench.offset_charge(tmp_path, "offset0", 10e-12)


# Lock window

def test_lock_window_reads_its_own_microsecond():
    # Output 10 ppm fast until 1.2 us and 30 ppm slow after; constant modulus 24
    period = 24 / (loop_bench.TARGET_HZ * (1 + 10e-6))
    edges = 14e-9 + period * np.arange(120)
    late = edges[-1] + 24 / (loop_bench.TARGET_HZ * (1 - 30e-6)) * np.arange(1, 130)
    edges = np.concatenate((edges, late))
    moduli = np.full(edges.size - 1, 24)
    hertz = loop_bench.loopmeasure.frequency_from_moduli(edges, moduli, *loop_bench.LOCK_WINDOW_S)
    assert loop_bench.loopmeasure.freq_error_ppm(hertz, loop_bench.TARGET_HZ) == pytest.approx(10.0, abs=1e-6)
    assert loop_bench.LOCK_WINDOW_S == (0.2e-6, 1.2e-6)
    assert loop_bench.STEP_AFTER_S >= loop_bench.LOCK_WINDOW_S[1]


def test_window_mean_known_answer():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    ramp = np.array([0.0, 2.0, 4.0, 6.0])
    assert loop_bench.loopmeasure.window_mean(time, ramp, 0.5, 2.5) == pytest.approx(3.0)
    assert loop_bench.loopmeasure.window_mean(time, ramp, 1.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(loop_bench.loopmeasure.MeasureError):
        loop_bench.loopmeasure.window_mean(time, ramp, 2.5, 4.0)
    with pytest.raises(loop_bench.loopmeasure.MeasureError):
        loop_bench.loopmeasure.window_mean(time, ramp, 2.0, 2.0)
