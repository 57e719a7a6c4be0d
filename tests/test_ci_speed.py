# CI speed reference

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import ci_speed  # noqa: E402

RC_DECK = """Known period
v1 a 0 1
r1 a 0 1k
.control
op
let period_ps = 1234.5
echo "ring_period_ps = $&period_ps"
.endc
.end
"""

RING_DECK = """Ring of 3 inverters
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd vdd 0 1.8
x1 n0 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_1
x2 n1 0 0 vdd vdd n2 sky130_fd_sc_hd__inv_1
x3 n2 0 0 vdd vdd n0 sky130_fd_sc_hd__inv_1
.ic v(n0)=0
.control
set num_threads=1
option method=trap
tran 1p 3n 0 5p
meas tran period trig v(n0) val=0.9 rise=3 targ v(n0) val=0.9 rise=4
let period_ps = period*1e12
echo "ring_period_ps = $&period_ps"
.endc
.end
"""


def write(folder, text, name="deck.sp"):
    path = Path(folder) / name
    path.write_text(text)
    return path


# Times parsing

def test_times_sum_known():
    assert ci_speed.parse_times("0m1.500s 0m0.500s\n1m0.000s 0m30.000s\n") == pytest.approx(92.0)


def test_times_minutes_not_seconds():
    assert ci_speed.parse_times("0m0.000s 0m0.000s\n2m3.000s 0m0.000s") == pytest.approx(123.0)


def test_times_comma_decimal():
    assert ci_speed.parse_times("0m1,500s 0m0,500s\n1m0,000s 0m30,000s") == pytest.approx(92.0)


@pytest.mark.parametrize("text", [
    "0m1.500s 0m0.500s\n1m0.000s 0m30.000",
    "0m1.500s 0m0.500s\n1m0.000s",
    "0m1.500s 0m0.500s\nuser 1m0.000s 0m30.000s",
    "0m1.500s 0m0.500s\n1.0s 0m30.000s",
    "0m1.500s 0m0.500s",
    "0m1.500s 0m0.500s\n1m0.000s 0m30.000s\n0m1.000s 0m0.000s",
    "",
])
def test_times_garbled_raises(text):
    with pytest.raises(ValueError):
        ci_speed.parse_times(text)


def test_times_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        ci_speed.read_times(tmp_path / "missing.txt")


# Units

def test_units_known():
    assert ci_speed.units(5004.0, 20.0) == pytest.approx(250.2)
    assert ci_speed.units(20.0, 5004.0) == pytest.approx(20.0 / 5004.0)


@pytest.mark.parametrize("reference", [0.0, -20.0, float("nan"), float("inf")])
def test_units_bad_reference_raises(reference):
    with pytest.raises(ValueError):
        ci_speed.units(5004.0, reference)


def test_units_negative_cpu_raises():
    with pytest.raises(ValueError):
        ci_speed.units(-1.0, 20.0)


# Report

def test_report_known(tmp_path, capsys):
    times = write(tmp_path, "0m4.000s 0m0.000s\n83m20.000s 0m0.000s\n", "times.txt")
    assert ci_speed.main(["report", str(times), "20"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("cpu: 83.4 min")
    assert lines[1].startswith("cpu in reference units: 250.2 against a budget of 190")


def test_report_without_reference_fails(tmp_path, capsys):
    times = write(tmp_path, "0m4.000s 0m0.000s\n83m20.000s 0m0.000s\n", "times.txt")
    assert ci_speed.main(["report", str(times)]) != 0
    output = capsys.readouterr().out
    assert "cpu: 83.4 min" in output
    assert "cpu in reference units: not known" in output


@pytest.mark.parametrize("reference", ["0", "-20", "nan", "twenty"])
def test_report_bad_reference_fails(tmp_path, capsys, reference):
    times = write(tmp_path, "0m4.000s 0m0.000s\n83m20.000s 0m0.000s\n", "times.txt")
    assert ci_speed.main(["report", str(times), reference]) != 0
    output = capsys.readouterr().out
    assert "cpu: 83.4 min" in output
    assert "cpu in reference units: not known" in output


def test_report_missing_times_fails(tmp_path, capsys):
    assert ci_speed.main(["report", str(tmp_path / "missing.txt"), "20"]) != 0
    assert "cpu in reference units" not in capsys.readouterr().out


# Deck runner

def test_runner_known_period(tmp_path):
    cpu, period = ci_speed.run_reference(write(tmp_path, RC_DECK))
    assert period == pytest.approx(1234.5)
    assert cpu > 0


def test_runner_kit_ring(tmp_path):
    print("running a ring of 3 kit inverters")
    cpu, period = ci_speed.run_reference(write(tmp_path, RING_DECK))
    assert 130 < period < 180
    assert cpu > 0


@pytest.mark.parametrize("deck", [
    RC_DECK.replace('echo "ring_period_ps = $&period_ps"\n', ""),
    RC_DECK.replace("1234.5", "-1234.5"),
    RC_DECK.replace('echo "ring_period_ps = $&period_ps"', 'echo "ring_period_ps = fast"'),
    RC_DECK.replace("v1 a 0 1\n", "v1 a 0 1\n.include nokit.spice\n"),
    RC_DECK.replace("op\n", "op\necho \"ring_period_ps = 1\"\n"),
    RING_DECK.replace("rise=4", "rise=400"),
])
def test_runner_bad_deck_raises(tmp_path, deck):
    with pytest.raises(RuntimeError):
        ci_speed.run_reference(write(tmp_path, deck))


def test_runner_missing_deck_raises(tmp_path):
    with pytest.raises(OSError):
        ci_speed.run_reference(tmp_path / "missing.sp")


def test_runner_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(OSError):
        ci_speed.run_reference(write(tmp_path, RC_DECK))


def test_reference_deck_is_the_defined_ring():
    text = ci_speed.DECK.read_text()
    assert text.count("sky130_fd_sc_hd__inv_1\n") == 31
    assert "sky130.lib.spice tt" in text
    assert "vdd vdd 0 1.8" in text
    assert "tran 1p 200n 0 5p" in text
    assert "set num_threads=1" in text
    assert "option method=trap" in text
    assert ".ic v(n0)=0" in text
