# Flow bench report readers

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_bench  # noqa: E402

SDC = """current_design synth_logic
create_clock -name ref_clk -period 8.0000 [get_ports {ref_clk}]
create_clock -name fdiv -period 7.5000 [get_ports {fdiv}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""

CORNER_REPORT = """slow setup_slack_ns 0.1200
slow hold_slack_ns 0.3000
slow p_setup_slack_ns 0.9000
slow p_hold_slack_ns 3.9000
slow p_arrival_max_ns 1.6100
slow p_arrival_min_ns 1.2000
fast setup_slack_ns 2.5000
fast hold_slack_ns 0.1100
fast p_setup_slack_ns 2.0000
fast p_hold_slack_ns 3.3000
fast p_arrival_max_ns 0.5100
fast p_arrival_min_ns 0.3300
"""


def test_periods_and_longest():
    periods = flow_bench.read_periods(SDC)
    assert periods == {"ref_clk": 8.0, "fdiv": 7.5}
    assert max(periods.values()) == 8.0


def test_missing_clock_fails():
    with pytest.raises(ValueError, match="fdiv"):
        flow_bench.read_periods(SDC.replace("-name fdiv", "-name other"))


def test_garbled_clock_fails():
    with pytest.raises(ValueError, match="unparsed"):
        flow_bench.read_periods(SDC.replace("-period 7.5000", "-period"))


def test_derate_takes_the_smaller_side():
    assert flow_bench.read_derate_pct(SDC) == pytest.approx(5.0)
    uneven = SDC.replace("-early 0.9500", "-early 0.9000")
    assert flow_bench.read_derate_pct(uneven) == pytest.approx(5.0)
    uneven = SDC.replace("-late 1.0500", "-late 1.1000")
    assert flow_bench.read_derate_pct(uneven) == pytest.approx(5.0)
    low = SDC.replace("-late 1.0500", "-late 1.0200")
    assert flow_bench.read_derate_pct(low) == pytest.approx(2.0)


def test_missing_or_garbled_derate_fails():
    with pytest.raises(ValueError, match="early"):
        flow_bench.read_derate_pct(SDC.replace("set_timing_derate -early 0.9500\n", ""))
    with pytest.raises(ValueError, match="unparsed"):
        flow_bench.read_derate_pct(SDC.replace("-late 1.0500", "-late x"))


def test_corner_report():
    figures = flow_bench.read_corner_report(CORNER_REPORT)
    assert figures["slow"]["setup_slack_ns"] == 0.12
    assert figures["fast"]["hold_slack_ns"] == 0.11
    assert figures["slow"]["p_arrival_max_ns"] == 1.61


def test_corner_report_garbled_or_short_fails():
    with pytest.raises(ValueError, match="unparsed"):
        flow_bench.read_corner_report(CORNER_REPORT + "slow setup_slack_ns\n")
    with pytest.raises(ValueError, match="unparsed"):
        flow_bench.read_corner_report(CORNER_REPORT + "slow total_slack_ns 1.0\n")
    with pytest.raises(ValueError, match="fast"):
        flow_bench.read_corner_report(CORNER_REPORT.replace("fast hold_slack_ns 0.1100\n", ""))
    with pytest.raises(ValueError, match="slow"):
        flow_bench.read_corner_report("")


def test_loop_delays_take_the_late_and_early_bounds():
    figures = flow_bench.read_corner_report(CORNER_REPORT)
    figures["typical"] = {"p_arrival_max_ns": 0.9, "p_arrival_min_ns": 0.7}
    delays = flow_bench.loop_p_delays(figures)
    assert delays["ss"] == pytest.approx(1.61e-9)
    assert delays["ff"] == pytest.approx(0.33e-9)
    assert delays["tt"] == pytest.approx(0.9e-9)


def test_p_delay_file_round_trip(tmp_path):
    path = tmp_path / "p_delay.txt"
    flow_bench.write_p_delay({"tt": 0.9e-9, "ss": 1.61e-9, "ff": 0.33e-9}, path)
    assert flow_bench.read_p_delay(path) == pytest.approx({"tt": 0.9e-9, "ss": 1.61e-9, "ff": 0.33e-9})
    assert path.read_text().startswith("#")


def test_p_delay_file_garbled_or_short_fails(tmp_path):
    path = tmp_path / "p_delay.txt"
    path.write_text("tt 0.9e-9\nss 1.6e-9\n")
    with pytest.raises(ValueError, match="ff"):
        flow_bench.read_p_delay(path)
    path.write_text("tt 0.9e-9\nss 1.6e-9\nff\n")
    with pytest.raises(ValueError, match="unparsed"):
        flow_bench.read_p_delay(path)
    with pytest.raises(FileNotFoundError):
        flow_bench.read_p_delay(tmp_path / "missing.txt")


def test_committed_p_delays_are_ordered():
    delays = flow_bench.read_p_delay()
    assert 0 < delays["ff"] < delays["tt"] < delays["ss"] < 2.5e-9
