"""Pump bench: lock and calibration figures on stand-ins."""

from pathlib import Path

import pytest

from stand_in import device_stubs, inverter_stubs, level_pwl, pin_source_stubs, run_deck

BENCH = Path(__file__).resolve().parents[1] / "benches" / "pump.sp"
IDN = 70e-6
IUP_STEP = 0.01
ZERO_CODE = 14.4

# Stand-ins for the kit cells and the blocks around the pump, so that only the bench's measurements run
STUBS = ".param vdd=1.8\n" + inverter_stubs("inv_2", "inv_16") + device_stubs("nfet_01v8") + """
.subckt bias vdda vss en ib_osc ib_cml ib_buf ib_amp iref vmid
bvmid vmid vss V = 0.9
riref iref vss 1meg
.ends
.subckt pfd_window_pins vss clkup clkdn qup qdn
.ends
.subckt filter vss vctrl c1top
cfilter vctrl vss 1f
rc1top c1top vss 1meg
.ends
"""

# Edges of the PFD's outputs, in ns from the start of the run: the pair at 0.2 ns, the calibration pair
# at 2 ns, the lock pairs at 6 and 8.5 ns, UP held from 12 ns to the divided edge at 15 ns, and DN from 16.4 ns
CALIBRATION_AT = 2.7
WARM_AT = 6.7
LOCK_AT = 9.2


def widths(up_cal=0.25, dn_cal=0.25, up_lock=0.25, dn_lock=0.28, gate_extra=0.1, lock=True):
    # Widths in ns of each pulse at the PFD's outputs, the pump's gates adding gate_extra
    return {"up_cal": up_cal, "dn_cal": dn_cal, "up_lock": up_lock, "dn_lock": dn_lock,
            "gate_extra": gate_extra, "lock": lock}


def intervals(pulses, up, extra):
    # On-times of UP or DN at the outputs (extra 0) or at the gates
    name = "up" if up else "dn"
    shown = [(0.9, 1.15 + extra), (CALIBRATION_AT, CALIBRATION_AT + pulses[f"{name}_cal"] + extra)]
    if pulses["lock"]:
        shown.append((WARM_AT, WARM_AT + pulses[f"{name}_lock"] + extra))
        shown.append((LOCK_AT, LOCK_AT + pulses[f"{name}_lock"] + extra))
    if up:
        shown.append((12.7, 15.7 + extra))
    else:
        shown += [(15.7, 15.95 + extra), (17.1, 30.0)]
    return shown


def stand_ins(pulses, slope, gates=True, bow=0.0):
    # PFD outputs and pump gates on fixed PWLs; the pump's UP current grows 1 % a code and with the output,
    # by slope per volt and by bow per volt squared about 0.85 V
    extra = pulses["gate_extra"]
    lines = [".subckt pfd_core vddd vss ref fdiv cal up upb dn dnb clkup clkdn qup qdn",
             "rqbup qbup vss 1meg", "rqbdn qbdn vss 1meg"]
    for node in ("clkup", "clkdn", "qup", "qdn", "upb", "dnb"):
        lines.append(f"r{node} {node} vss 1meg")
    lines.append(f"vup up vss {level_pwl(intervals(pulses, True, 0.0))}")
    lines.append(f"vdn dn vss {level_pwl(intervals(pulses, False, 0.0))}")
    lines.append(".ends pfd_core")
    lines.append(".subckt pump vdda vss up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 cal zero pre "
                 "vmid out c1top cmp")
    lines.append("rup up vss 1meg")
    lines.append("rdn dn vss 1meg")
    lines.append("rcmp cmp vss 1meg")
    lines.append("bcode code vss V = 16*(v(trim4) > 0.9) + 8*(v(trim3) > 0.9) + 4*(v(trim2) > 0.9)"
                 " + 2*(v(trim1) > 0.9) + (v(trim0) > 0.9)")
    gate = "upl" if gates else "upx"
    lines.append(f"vupon upon vss {level_pwl(intervals(pulses, True, extra))}")
    lines.append(f"b{gate} {gate} vss V = 1.8 - v(upon)")
    lines.append(f"vdnh dnh vss {level_pwl(intervals(pulses, False, extra))}")
    lines.append(f"bup vss out I = {IDN}*(1 + {IUP_STEP}*(v(code) - {ZERO_CODE}) + {slope}*(v(out) - 0.85)"
                 f" + {bow}*(v(out) - 0.85)*(v(out) - 0.85))"
                 f"*(1.8 - v({gate}))/1.8")
    lines.append(f"bdn out vss I = {IDN}*v(dnh)/1.8")
    lines.append(".ends pump")
    return STUBS + "\n".join(lines) + "\n"


def run_bench(tmp_path, slope=0.0, gates=True, text=None, bow=0.0, sources=None, **pulses):
    # Run the bench's own lines on the stand-ins and collect its printed figures
    lines = (BENCH.read_text() if text is None else text).splitlines(keepends=True)
    sources = pin_source_stubs() if sources is None else sources
    deck = lines[0] + sources + stand_ins(widths(**pulses), slope, gates, bow) + "".join(lines[1:])
    figures, result = run_deck(tmp_path, "pump_lock_test.sp", deck, timeout=300)
    return figures, result


def expected(slope, code, bow=0.0, **pulses):
    # Phase figures in ps, by hand, at the three output voltages
    given = widths(**pulses)
    extra = given["gate_extra"]
    answers = {}
    for vo in (0.45, 0.85, 1.25):
        iup = IDN * (1 + IUP_STEP * (code - ZERO_CODE) + slope * (vo - 0.85) + bow * (vo - 0.85) ** 2)
        icp = (iup + IDN) / 2
        calibration = iup * (given["up_cal"] + extra) - IDN * (given["dn_cal"] + extra)
        lock = iup * (given["up_lock"] + extra) - IDN * (given["dn_lock"] + extra)
        answers[vo] = (1e3 * calibration / icp, 1e3 * lock / icp)
    return answers


def test_known_answer(tmp_path):
    print("lock pair with DN 30 ps wider than UP, calibration pair matched")
    figures, result = run_bench(tmp_path)
    assert result.returncode == 0, result.stdout[-2000:]
    assert figures["trim_code"] == 14
    answers = expected(0.0, 14)
    for vo, suffix in ((0.45, "045"), (0.85, "085"), (1.25, "125")):
        calibration, lock = answers[vo]
        assert figures[f"calibration_phase_ps_{suffix}"] == pytest.approx(calibration, abs=0.3)
        assert figures[f"phase_ps_{suffix}"] == pytest.approx(lock, abs=0.3)
        assert figures[f"lock_less_calibration_ps_{suffix}"] == pytest.approx(lock - calibration, abs=0.3)
    assert figures["phase_error_ps"] == pytest.approx(abs(answers[0.85][1]), abs=0.3)
    assert figures["up_width_ps"] == pytest.approx(250, abs=2)
    assert figures["dn_width_ps"] == pytest.approx(280, abs=2)
    assert figures["up_gate_width_ps"] == pytest.approx(350, abs=2)
    assert figures["dn_gate_width_ps"] == pytest.approx(380, abs=2)
    assert figures["iup_ua"] == pytest.approx(1e6 * IDN * (1 - 0.4 * IUP_STEP), rel=1e-3)
    assert figures["idn_ua"] == pytest.approx(1e6 * IDN, rel=1e-3)


def test_untrimmed_is_the_lock_pair(tmp_path):
    print("code 16 read on the lock pair, not on the calibration pair")
    figures, _ = run_bench(tmp_path, up_cal=0.3)
    code = figures["trim_code"]
    assert code != 16
    iup16 = IDN * (1 + IUP_STEP * (16 - ZERO_CODE))
    iup = IDN * (1 + IUP_STEP * (code - ZERO_CODE))
    lock16 = iup16 * 0.35 - IDN * 0.38
    assert figures["untrimmed_ps"] == pytest.approx(abs(1e3 * lock16 / ((iup + IDN) / 2)), abs=0.3)


def test_worst_in_both_orders(tmp_path):
    print("UP current falling and then rising with the output voltage")
    for slope in (-0.05, 0.05):
        figures, _ = run_bench(tmp_path, slope=slope, dn_lock=0.25)
        answers = expected(slope, figures["trim_code"], dn_lock=0.25)
        locks = [lock for _, lock in answers.values()]
        calibrations = [calibration for calibration, _ in answers.values()]
        shifts = [lock - calibration for calibration, lock in answers.values()]
        assert abs(locks[0]) != pytest.approx(abs(locks[2]), abs=1)
        assert figures["phase_error_ps"] == pytest.approx(max(map(abs, locks)), abs=0.3)
        assert figures["calibration_phase_ps"] == pytest.approx(max(map(abs, calibrations)), abs=0.3)
        assert figures["lock_less_calibration_ps"] == pytest.approx(max(map(abs, shifts)), abs=0.3)
        assert figures["trim_residue_ps"] == pytest.approx(abs(calibrations[1]), abs=0.3)


def test_tilt_worse_side_in_both_orders(tmp_path):
    print("UP current bowed over the output voltage, the larger tilt at 0.45 V and then at 1.25 V")
    for slope in (-0.05, 0.05):
        figures, _ = run_bench(tmp_path, slope=slope, bow=0.1, dn_lock=0.25)
        answers = expected(slope, figures["trim_code"], bow=0.1, dn_lock=0.25)
        calibrations = [calibration for calibration, _ in answers.values()]
        tilts = [abs(calibrations[0] - calibrations[1]), abs(calibrations[2] - calibrations[1])]
        assert abs(tilts[0] - tilts[1]) > 5
        assert figures["tilt_ps"] == pytest.approx(max(tilts), abs=0.3)
        assert figures["trim_residue_ps"] == pytest.approx(abs(calibrations[1]), abs=0.3)


def test_swapped_widths_show(tmp_path):
    print("UP wider than DN at the outputs, and the sign of the lock figure with it")
    figures, _ = run_bench(tmp_path, up_lock=0.3, dn_lock=0.25)
    assert figures["up_width_ps"] == pytest.approx(300, abs=2)
    assert figures["dn_width_ps"] == pytest.approx(250, abs=2)
    assert figures["phase_ps_085"] > 20


@pytest.mark.parametrize("case, change", [
    ("a pump without the node upl", {"gates": False}),
    ("no pulses after the calibration pair", {"lock": False}),
])
def test_missing_input_fails(tmp_path, case, change):
    print(case)
    figures, result = run_bench(tmp_path, **change)
    assert result.returncode != 0
    assert "Error:" in result.stdout
    assert "phase_error_ps" not in figures


@pytest.mark.parametrize("run, cut, says, missing", [
    ("tran 0.1n 19.4n 0 0.1n", "tran 0.1n 18.5n 0 0.1n", "Error:", "phase_error_ps"),
    ("tran 0.1n 11.5n 0 0.1n", "tran 0.1n 10.5n 0 0.1n", "Error: the code-16 run", "untrimmed_ps"),
])
def test_short_run_fails(tmp_path, run, cut, says, missing):
    print(f"runs cut from '{run}' to '{cut}'")
    text = BENCH.read_text()
    assert text.count(run) == 1
    figures, result = run_bench(tmp_path, text=text.replace(run, cut))
    assert result.returncode != 0
    assert says in result.stdout
    assert missing not in figures


def fixed_pins(fdiv_late_ns, fdiv_rises=True):
    # Pins that ignore their drives: ref rises at 8.6 ns and fdiv fdiv_late_ns after it
    fdiv = [(8.6 + fdiv_late_ns, 9.6)] if fdiv_rises else [(10.0, 11.0)]
    return pin_source_stubs(pins={"ref": [(8.6, 9.6)], "fdiv": fdiv})


@pytest.mark.parametrize("late_ns", [0.03, -0.03])
def test_lock_figure_read_against_the_pins(tmp_path, late_ns):
    print(f"fdiv {1e3 * late_ns:+.0f} ps from ref at the pins in every run")
    figures, result = run_bench(tmp_path, sources=fixed_pins(late_ns))
    assert result.returncode == 0, result.stdout[-2000:]
    answers = expected(0.0, figures["trim_code"])
    for vo, suffix in ((0.45, "045"), (0.85, "085"), (1.25, "125")):
        calibration, lock = answers[vo]
        assert figures[f"phase_ps_{suffix}"] == pytest.approx(lock - 1e3 * late_ns, abs=0.3)
        assert figures[f"calibration_phase_ps_{suffix}"] == pytest.approx(calibration, abs=0.3)
    assert figures["pin_skew_ps"] == pytest.approx(1e3 * late_ns, abs=0.3)


def test_missing_pin_crossing_fails(tmp_path):
    print("fdiv does not rise near the read lock pair")
    figures, result = run_bench(tmp_path, sources=fixed_pins(0.0, fdiv_rises=False))
    assert result.returncode != 0
    assert "Error: a pin of the lock pair" in result.stdout
    assert "phase_error_ps" not in figures
