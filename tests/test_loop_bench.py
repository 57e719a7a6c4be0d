"""Settling run step control."""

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
    text = loop_bench.step_control(counts, reference, 40e-9)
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
    deck = loop_bench.settle_deck(fields, opened, 1.0485, 1.8, 100e-9, tmp_path, "50p", 3.5, sense)
    assert "tran 50p 1e-07 0 50p" in deck
    assert "option trtol=3.5" in deck
    assert ("bsense0 sense0 0" in deck) == sense
    assert not re.search(r"@[A-Z_0-9]+@", deck)


def test_settle_deck_defaults_keep_the_bench_settings(tmp_path):
    fields = {"HEADER": "h", "NETLIST": "n", "STDCELLS": "s", "BAND": "b", "TRIM": "t"}
    opened = {"hertz": (2.4018e9, 2.4038e9), "vtune": (1.0696, 1.0944), "gain": 77.8e6}
    deck = loop_bench.settle_deck(fields, opened, 1.0485, 1.8, 100e-9, tmp_path)
    assert "tran 100p 1e-07 0 100p" in deck
    assert "option trtol=7" in deck
    assert "bsense" not in deck
