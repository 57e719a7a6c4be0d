"""PFD bench measurement tests."""

from pathlib import Path

import pytest

from stand_in import device_stubs, inverter_stubs, level_pwl, pin_source_stubs, run_deck

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pfd.sp"

# Stand-ins for the kit cells and the load devices, so that only the measurement runs
STUBS = ".param vdd=1.8\n" + inverter_stubs("inv_16", "inv_2") + device_stubs("nfet_01v8", "pfet_01v8")


def pulses(starts_widths):
    # Build a PWL of pulses, each (start, width) in ns
    return level_pwl([(start, start + width) for start, width in starts_widths])


def stand_in_pfd(up, dn):
    # Drive up and dn with known pulses; each argument lists (start, width) pairs in ns
    lines = [".subckt pfd_core vddd vss ref fdiv cal up upb dn dnb clkup clkdn qup qdn"]
    lines.append(f"vup up vss {pulses(up)}")
    lines.append(f"vdn dn vss {pulses(dn)}")
    for node in ("upb", "dnb", "clkup", "clkdn", "qup", "qdn", "qbup", "qbdn"):
        lines.append(f"r{node} {node} vss 1meg")
    lines.append(".ends pfd_core")
    lines.append(".subckt pfd_window_pins vss clkup clkdn qup qdn")
    lines.append(".ends pfd_window_pins")
    return "\n".join(lines) + "\n"


def pins(fdiv_late_ns=0.0, fdiv_rises=True):
    # Fixed pins: ref rises at 1, 5, 9 and 13 ns, fdiv with it at 9 and 13 ns, late by fdiv_late_ns
    ref = [(start, start + 2) for start in (1.0, 5.0, 9.0, 13.0)]
    fdiv = [(start + fdiv_late_ns, start + 2) for start in (9.0, 13.0)] if fdiv_rises else [(9.0, 11.0)]
    return {"ref": ref, "fdiv": fdiv}


def run_bench(tmp_path, up, dn, sources=None):
    # Run the bench's own lines on the stand-ins and collect its printed figures
    text = BENCH.read_text().splitlines(keepends=True)
    sources = pin_source_stubs() if sources is None else sources
    deck = text[0] + STUBS + sources + stand_in_pfd(up, dn) + "".join(text[1:])
    return run_deck(tmp_path, "pfd_test.sp", deck, timeout=120)


def test_known_answer(tmp_path):
    # UP 0.303 ns and DN 0.297 ns with cal high, UP 0.300 and DN 0.306 ns in lock
    figures, _ = run_bench(tmp_path, up=[(1.2, 0.3), (5.2, 0.303), (13.2, 0.300)],
                           dn=[(1.2, 0.3), (5.2, 0.297), (13.2, 0.306)])
    assert figures["up_width_ps"] == pytest.approx(303, abs=0.5)
    assert figures["dn_width_ps"] == pytest.approx(297, abs=0.5)
    assert figures["reset_ps"] == pytest.approx(300, abs=0.5)
    assert figures["width_mismatch_pct"] == pytest.approx(2.0, abs=0.05)
    assert figures["lock_offset_ps"] == pytest.approx(-12.0, abs=0.5)


def test_swapped_sides_change_sign(tmp_path):
    figures, _ = run_bench(tmp_path, up=[(1.2, 0.3), (5.2, 0.297), (13.2, 0.306)],
                           dn=[(1.2, 0.3), (5.2, 0.303), (13.2, 0.300)])
    assert figures["width_mismatch_pct"] == pytest.approx(-2.0, abs=0.05)
    assert figures["lock_offset_ps"] == pytest.approx(12.0, abs=0.5)


def test_missing_lock_pulse_fails(tmp_path):
    figures, result = run_bench(tmp_path, up=[(1.2, 0.3), (5.2, 0.3)], dn=[(1.2, 0.3), (5.2, 0.3), (13.2, 0.3)])
    assert "Error:" in result.stdout
    assert "width_mismatch_pct" not in figures


def test_pins_crossing_difference_is_taken_off(tmp_path):
    print("fdiv 20 ps late at the pins, UP 24 ps wider in lock and 6 ps wider with cal high")
    figures, _ = run_bench(tmp_path, up=[(1.2, 0.3), (5.2, 0.303), (13.2, 0.330)],
                           dn=[(1.2, 0.3), (5.2, 0.297), (13.2, 0.306)], sources=pin_source_stubs(pins=pins(0.02)))
    assert figures["pin_skew_ps"] == pytest.approx(20.0, abs=0.5)
    assert figures["lock_offset_ps"] == pytest.approx(-2.0, abs=0.5)
    assert figures["ref_edge_ps"] == pytest.approx(12.0, abs=1.0)
    assert figures["fdiv_edge_ps"] == pytest.approx(12.0, abs=1.0)


def test_pins_crossing_difference_other_order(tmp_path):
    print("fdiv 20 ps early at the pins, UP 4 ps narrower in lock")
    figures, _ = run_bench(tmp_path, up=[(1.2, 0.3), (5.2, 0.303), (13.2, 0.296)],
                           dn=[(1.2, 0.3), (5.2, 0.297), (13.2, 0.300)], sources=pin_source_stubs(pins=pins(-0.02)))
    assert figures["pin_skew_ps"] == pytest.approx(-20.0, abs=0.5)
    assert figures["lock_offset_ps"] == pytest.approx(10.0, abs=0.5)


def test_missing_pin_crossing_fails(tmp_path):
    print("fdiv does not rise for the read lock pair")
    figures, result = run_bench(tmp_path, up=[(1.2, 0.3), (5.2, 0.3), (13.2, 0.3)],
                                dn=[(1.2, 0.3), (5.2, 0.3), (13.2, 0.3)],
                                sources=pin_source_stubs(pins=pins(fdiv_rises=False)))
    assert result.returncode != 0
    assert "Error:" in result.stdout
    assert "lock_offset_ps" not in figures
