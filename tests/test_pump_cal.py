"""Pump calibration bench measurement tests."""

from pathlib import Path

import pytest

from stand_in import pin_source_stubs, run_deck

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pump_cal.sp"

# Stand-ins for the kit cells and the blocks around the pump, so that only the bench's logic runs
STUBS = """
.param vdd=1.8
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
bstub Y VGND V = v(VPWR, VGND) - v(A, VGND)
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0
rstub d s 1g
.ends
.subckt bias vdda vss en ib_osc ib_cml ib_buf ib_amp iref vmid
bvmid vmid vss V = 0.9
riref iref vss 1meg
.ends
.subckt pfd_core vddd vss ref fdiv cal up upb dn dnb clkup clkdn qup qdn
rqbup qbup vss 1meg
rqbdn qbdn vss 1meg
rclkup clkup vss 1meg
rclkdn clkdn vss 1meg
rqup qup vss 1meg
rqdn qdn vss 1meg
rup up vss 1meg
rupb upb vss 1meg
rdn dn vss 1meg
rdnb dnb vss 1meg
.ends
.subckt filter vss vctrl c1top
cfilter vctrl vss 1p
.ends
.subckt pfd_window_pins vss clkup clkdn qup qdn
.ends
"""


def stand_in_pump(zero=12.85, cal_zero=12.5, flips_up=True, jump=0.0, capacitor=True, cap_gain=1e3, bow=0.0,
                  cmp_offset=0.0):
    # Net charge of 0.3 fC a code about zero in normal mode, and a capacitor that moves by
    # 10 uV a cycle a code about cal_zero in calibration mode (plus bow times the square of the codes
    # from cal_zero), with cmp following its sign against 0.9 V less cmp_offset
    sign = ">" if flips_up else "<"
    lines = [".subckt pump vdda vss up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 cal zero pre "
             "vmid out c1top cmp"]
    lines.append("bcode code vss V = 16*(v(trim4) > 0.9) + 8*(v(trim3) > 0.9) + 4*(v(trim2) > 0.9)"
                 " + 2*(v(trim1) > 0.9) + (v(trim0) > 0.9)")
    lines.append(f"bnet vss out I = (v(cal) < 0.9)*3e-8*(v(code) - {zero})")
    if capacitor:
        lines.append(f"bcap ccal vss V = 0.9 + {cap_gain}*((v(code) - {cal_zero})"
                     f" + {bow}*(v(code) - {cal_zero})*(v(code) - {cal_zero}))*time + {jump}*(time > 300.5n)")
        lines.append(f"bcmp cmp vss V = (v(cal) > 0.9)*(v(ccal) {sign} {0.9 - cmp_offset} ? 1.8 : 0)")
    else:
        lines.append("bcmp cmp vss V = 0")
    lines.append(".ends pump")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, **pump):
    # Run the bench's own lines on the stand-ins and collect its printed figures
    text = BENCH.read_text().splitlines(keepends=True)
    deck = text[0] + STUBS + pin_source_stubs() + stand_in_pump(**pump) + "".join(text[1:])
    figures, result = run_deck(tmp_path, "pump_cal_test.sp", deck, timeout=300)
    return figures, result.stdout


def test_known_answer(tmp_path):
    figures, _ = run_bench(tmp_path)
    assert figures["zero_charge_code"] == pytest.approx(12.85, abs=0.01)
    assert figures["search_runs"] <= 4
    assert figures["cmp_fraction_low"] < 0.2
    assert figures["cmp_fraction_high"] > 0.8
    assert figures["flip_offset_codes"] == pytest.approx(0.35, abs=0.01)
    assert figures["largest_cycle_move_mv"] == pytest.approx(0.005, abs=0.001)
    assert figures["still_code"] == pytest.approx(12.5, abs=0.01)
    assert figures["cal_offset_codes"] == pytest.approx(-0.35, abs=0.01)


def test_search_upwards(tmp_path):
    figures, _ = run_bench(tmp_path, zero=20.3, cal_zero=20.5)
    assert figures["zero_charge_code"] == pytest.approx(20.3, abs=0.01)
    assert figures["flip_offset_codes"] == pytest.approx(0.2, abs=0.01)
    assert figures["cal_offset_codes"] == pytest.approx(0.2, abs=0.01)


def test_third_code_above(tmp_path):
    figures, _ = run_bench(tmp_path, cal_zero=13.5)
    assert figures["flip_offset_codes"] == pytest.approx(0.65, abs=0.01)
    assert figures["still_code"] == pytest.approx(13.5, abs=0.01)
    assert figures["cal_offset_codes"] == pytest.approx(0.65, abs=0.01)


def test_third_code_below(tmp_path):
    figures, _ = run_bench(tmp_path, cal_zero=11.5)
    assert figures["flip_offset_codes"] == pytest.approx(1.35, abs=0.01)
    assert figures["still_code"] == pytest.approx(11.5, abs=0.01)
    assert figures["cal_offset_codes"] == pytest.approx(-1.35, abs=0.01)


def test_still_point_from_the_moves_not_the_comparator(tmp_path):
    print("comparator 0.1 mV low: high at code 14, where the capacitor falls 0.03 mV; bowed capacitor")
    figures, output = run_bench(tmp_path, zero=14.25, cal_zero=14.05, bow=0.5, cmp_offset=1e-4)
    assert figures["cmp_fraction_low"] > 0.8 and figures["cmp_fraction_high"] > 0.8
    # Codes 14 and 15 hold zero between their moves (-0.049 and +1.40 units): 14 + 0.049/1.450. The pair
    # 13 and 14, which the comparator's decisions point to, gives 14.108 by a line carried past 14.
    assert figures["still_code"] == pytest.approx(14.0336, abs=0.005)
    assert figures["cal_offset_codes"] == pytest.approx(14.0336 - 14.25, abs=0.005)
    assert "carried beyond" not in output


def test_still_point_carried_beyond_a_pair_says_so(tmp_path):
    print("comparator 1 mV low: every code run reads high, and every move is positive")
    figures, output = run_bench(tmp_path, zero=14.25, cal_zero=12.6, cmp_offset=1e-3)
    assert figures["still_code"] == pytest.approx(12.6, abs=0.01)
    assert "carried beyond" in output


def test_capacitor_that_ignores_the_code_gives_no_figure(tmp_path):
    figures, output = run_bench(tmp_path, cap_gain=0)
    assert "cal_offset_codes" not in figures
    assert "no still point" in output


def test_flip_downwards_fails(tmp_path):
    figures, _ = run_bench(tmp_path, flips_up=False)
    assert figures["flip_offset_codes"] == 2


def test_capacitor_jump_voids_the_run(tmp_path):
    figures, output = run_bench(tmp_path, jump=0.5)
    assert "flip_offset_codes" not in figures
    assert "error: the calibration capacitor moved" in output


def test_missing_capacitor_gives_no_figure(tmp_path):
    figures, _ = run_bench(tmp_path, capacitor=False)
    assert "flip_offset_codes" not in figures
    assert "cal_offset_codes" not in figures
