"""PFD window bench measurement tests."""

from pathlib import Path

import pytest

from stand_in import pin_source_stubs, run_deck

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pfd_window.sp"

# Stand-ins for the kit cells and the pump-gate loads, so that only the measurement runs
STUBS = """
.param vdd=1.8
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
rstub Y VGND 1k
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
rstub X VGND 1k
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
rstub d s 1g
.ends
"""


def edges(rises, width=4.0, high=1.8, ramp=0.02):
    # Build a PWL of pulses that cross half height at each rise and width ns later
    points = ["0 0"]
    for rise in rises:
        points.append(f"{rise - ramp / 2:.4f}n 0 {rise + ramp / 2:.4f}n {high}")
        points.append(f"{rise + width - ramp / 2:.4f}n {high} {rise + width + ramp / 2:.4f}n 0")
    return "PWL(" + " ".join(points) + ")"


def level(intervals, high=1.8, ramp=0.02):
    # Build a PWL that is high inside each (start, stop) interval in ns
    points = ["0 0"]
    for start, stop in intervals:
        points.append(f"{start:.4f}n 0 {start + ramp:.4f}n {high}")
        points.append(f"{stop:.4f}n {high} {stop + ramp:.4f}n 0")
    points.append("40n 0")
    return "PWL(" + " ".join(points) + ")"


def stand_in_pfd(up_window=2.4, dn_window=2.3, up_width=0.25, dn_width=0.26,
                 up_late=((4.0, 13.9),), dn_late=((24.7, 34.7),), winr7=True):
    # Drive the nodes that the bench reads with known waveforms
    cycles = [1.3 + 10 * k for k in range(4)]
    clkdn = [2.3 + 10 * k for k in range(4)]
    # The window's chain ends inside its own leaf, as in the pfd cell
    lines = [".subckt pfd_window vddd vss clkup clkdn qup qdn up_late dn_late"]
    if winr7:
        lines.append(f"vwinr7 winr7 vss {edges([c + up_window for c in cycles])}")
    else:
        lines.append("vwinr7 winr7 vss 0")
    lines.append(f"vwind7 wind7 vss {edges([c + dn_window for c in clkdn])}")
    lines.append(".ends pfd_window")
    lines.append(".subckt pfd vddd vss ref fdiv cal up upb dn dnb up_late dn_late")
    lines.append(f"vclkup clkup vss {edges(cycles)}")
    lines.append(f"vclkdn clkdn vss {edges(clkdn)}")
    lines.append("Xwindow vddd vss clkup clkdn qup qdn up_late_chain dn_late_chain pfd_window")
    lines.append(f"vup up vss {edges([11.70], width=up_width)}")
    lines.append(f"vdn dn vss {edges([11.70], width=dn_width)}")
    lines.append(f"vuplate up_late vss {level(up_late)}")
    lines.append(f"vdnlate dn_late vss {level(dn_late)}")
    lines.append("rupb upb vss 1meg")
    lines.append("rdnb dnb vss 1meg")
    lines.append(".ends pfd")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, **pfd):
    # Run the bench's own lines on the stand-ins and collect its printed figures
    text = BENCH.read_text().splitlines(keepends=True)
    deck = text[0] + STUBS + pin_source_stubs() + stand_in_pfd(**pfd) + "".join(text[1:])
    return run_deck(tmp_path, "pfd_window_test.sp", deck, timeout=120)[0]


def test_known_answer(tmp_path):
    figures = run_bench(tmp_path)
    assert figures["window_ns"] == pytest.approx(2.3, abs=0.005)
    assert figures["min_width_ps"] == pytest.approx(250, abs=1)
    assert figures["max_width_ps"] == pytest.approx(260, abs=1)
    assert figures["window_min_pass"] == 1


def test_shorter_side_taken_in_both_orders(tmp_path):
    figures = run_bench(tmp_path, up_window=2.2, dn_window=2.6, up_width=0.26, dn_width=0.25)
    assert figures["window_ns"] == pytest.approx(2.2, abs=0.005)
    assert figures["min_width_ps"] == pytest.approx(250, abs=1)
    assert figures["max_width_ps"] == pytest.approx(260, abs=1)


def test_flag_left_high_in_lock_fails(tmp_path):
    figures = run_bench(tmp_path, up_late=((4.0, 23.9),))
    assert figures["late_up_0p86"] == 1
    assert figures["window_min_pass"] == 0


def test_flag_never_set_fails(tmp_path):
    figures = run_bench(tmp_path, dn_late=())
    assert figures["late_dn_2p5"] == 0
    assert figures["window_min_pass"] == 0


def test_wrong_flag_set_fails(tmp_path):
    figures = run_bench(tmp_path, dn_late=((4.0, 13.9), (24.7, 34.7)))
    assert figures["window_min_pass"] == 0


def test_missing_window_clock_gives_no_figure(tmp_path):
    figures = run_bench(tmp_path, winr7=False)
    assert "window_ns" not in figures
