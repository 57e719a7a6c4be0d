"""Divided-edge delay bench measurement tests."""

import re
from pathlib import Path

import pytest

from stand_in import run_deck

BENCH = Path(__file__).resolve().parents[1] / "benches" / "divider_delay.sp"
PERIOD_NS = 1 / 2.45

# Stand-ins for the kit cells and devices, so that only the measurement runs
STUBS = """
.param vdd=1.8
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
rstub Y VGND 1k
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
rstub X VGND 1k
.ends
.subckt sky130_fd_sc_hd__mux2_1 A0 A1 S VGND VNB VPB VPWR X
rstub X VGND 1k
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
rstub d s 1g
.ends
"""


def bench_sequence():
    # Read the moduli that the bench steps through
    match = re.search(r"compose sequence values ([0-9 ]+)", BENCH.read_text())
    return [int(word) for word in match.group(1).split()]


def edges(rises, width=2.0, high=1.8, ramp=0.02):
    # Build a PWL of pulses that cross half height at each rise, in ns
    points = ["0 0"]
    for rise in rises:
        points.append(f"{rise - ramp / 2:.5f}n 0 {rise + ramp / 2:.5f}n {high}")
        points.append(f"{rise + width - ramp / 2:.5f}n {high} {rise + width + ramp / 2:.5f}n 0")
    return "PWL(" + " ".join(points) + ")"


def stand_in_divider(extra_ps, stages_ps=(100, 100, 100, 100), short_cycle=None, drop_clk3=None):
    # Drive fdiv and the cell clocks with rises a known delay after the input edges
    sequence = bench_sequence()
    counts = [3, 27, 51]
    for modulus in sequence:
        counts.append(counts[-1] + modulus)
    if short_cycle is not None:
        counts = counts[:short_cycle] + [count - 1 for count in counts[short_cycle:]]
    moduli = [None, None, None] + sequence
    clocks = {"clk1": [], "clk2": [], "clk3": [], "fdiv": []}
    for count, modulus in zip(counts, moduli):
        time = count * PERIOD_NS + stages_ps[0] / 1e3
        clocks["clk1"].append(time)
        time += stages_ps[1] / 1e3
        clocks["clk2"].append(time)
        time += stages_ps[2] / 1e3
        clocks["clk3"].append(time)
        time += (stages_ps[3] + extra_ps(modulus)) / 1e3
        clocks["fdiv"].append(time)
    if drop_clk3 is not None:
        del clocks["clk3"][drop_clk3]
    lines = [".subckt divider vddd vss ib inp inn p3 p2 p1 p0 fdiv"]
    lines += ["rinp inp vss 1meg", "rinn inn vss 1meg"]
    for name, rises in clocks.items():
        lines.append(f"v{name} {name} vss {edges(rises)}")
    lines.append(".ends divider")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, **divider):
    # Run the bench's own lines on the stand-ins and collect its printed figures
    text = BENCH.read_text().splitlines(keepends=True)
    body = [line for line in text[1:] if not line.startswith((".include $ROOT", ".ic "))]
    deck = text[0] + STUBS + stand_in_divider(**divider) + "".join(body)
    figures, result = run_deck(tmp_path, "divider_delay_test.sp", deck, timeout=300)
    failed = "failed" in result.stdout + result.stderr
    return figures, failed


def lock_low(modulus):
    # Add 3 ps to moduli 22 and 23 and 10 ps to modulus 18
    return {22: 3.0, 23: 3.0, 18: 10.0}.get(modulus, 0.0)


def lock_high(modulus):
    # Add 3 ps to moduli 24 to 26 and 10 ps to modulus 30
    return {24: 3.0, 25: 3.0, 26: 3.0, 30: 10.0}.get(modulus, 0.0)


def test_known_answer(tmp_path):
    figures, failed = run_bench(tmp_path, extra_ps=lock_low)
    assert not failed
    assert figures["errors"] == 0
    assert figures["delay_spread_ps"] == pytest.approx(10.0, abs=0.2)
    assert figures["delay_spread_lock_ps"] == pytest.approx(3.0, abs=0.2)
    assert figures["delay_mean_lock_ps"] == pytest.approx(401.5, abs=0.5)


def test_spread_taken_in_both_orders(tmp_path):
    figures, failed = run_bench(tmp_path, extra_ps=lock_high)
    assert not failed
    assert figures["delay_spread_ps"] == pytest.approx(10.0, abs=0.2)
    assert figures["delay_spread_lock_ps"] == pytest.approx(3.0, abs=0.2)


def test_flat_delay_gives_no_spread(tmp_path):
    figures, failed = run_bench(tmp_path, extra_ps=lambda modulus: 0.0,
                                stages_ps=(150, 100, 120, 90))
    assert not failed
    assert figures["delay_spread_ps"] == pytest.approx(0.0, abs=0.2)
    assert figures["delay_mean_lock_ps"] == pytest.approx(460.0, abs=0.5)


def test_miscount_is_counted(tmp_path):
    figures, failed = run_bench(tmp_path, extra_ps=lambda modulus: 0.0, short_cycle=20)
    assert figures["errors"] >= 1


def test_missing_clock_edge_is_counted(tmp_path):
    figures, failed = run_bench(tmp_path, extra_ps=lambda modulus: 0.0, drop_clk3=30)
    assert figures["errors"] >= 1
