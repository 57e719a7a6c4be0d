import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))

import model_bench  # noqa: E402
import sample_spurs  # noqa: E402
from model import decks, loop  # noqa: E402

BENCH_DECK = """* run at ss
.option seed=5
Vdda vdda 0 {vdd}
Vrefin refin 0 PWL(0 0 0.2n 0 0.3n {vdd})
Xref1 refin 0 0 vddd vddd refn sky130_fd_sc_hd__inv_2
Vdivin divin 0 PWL(0 0 8.5n 0 8.6n {vdd})
Xpfd vddd 0 ref fdiv pfdcal up upb dn dnb up_late dn_late pfd
Vcalin calin 0 PWL(0 {vdd} 5.1n {vdd} 5.2n 0)
Xpump vdda 0 up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 low low low vmid out c1top cmp pump
Vout hold 0 0.85
.control
tran 0.1n 5n
echo "static_mismatch_pct = 3"
.endc
.param vdd=1.71
.end
"""


def edges():
    return model_bench.FIRST_EDGE_S + model_bench.PERIOD_S * np.arange(model_bench.OFFSETS_S.size)


def test_sample_deck_keeps_every_device_and_the_seed():
    deck = sample_spurs.sample_deck(BENCH_DECK, 1.71, 21, edges(), model_bench.OFFSETS_S)
    devices = [line for line in deck.splitlines() if line[:1] in "Xx"]
    assert devices == [line for line in BENCH_DECK.splitlines() if line[:1] in "Xx"]
    assert ".option seed=5" in deck
    assert "vcalin calin 0 0" in deck and "5.1n" not in deck and "8.5n" not in deck
    assert 'echo "static_mismatch_pct' not in deck
    assert deck.rstrip().endswith(".end") and ".param vdd=1.71" in deck

    # Code 21 is 10101: an inverter drives each bit, so a set bit takes 0 V at its input
    assert "alter vtrim0 dc = 0.0000" in deck and "alter vtrim1 dc = 1.7100" in deck
    assert "alter vtrim4 dc = 0.0000" in deck and "alter vtrim3 dc = 1.7100" in deck


def test_sample_deck_refuses_a_deck_without_its_stimulus():
    with pytest.raises(decks.DeckError):
        sample_spurs.sample_deck(BENCH_DECK.replace("Vcalin", "Vcal"), 1.71, 21, edges(), model_bench.OFFSETS_S)


def test_model_parameters_rebuild_the_filter():
    figures = {"filter_cap_pf": 2.5, "filter_zero_khz": 134.0, "filter_pole1_mhz": 3.4, "filter_pole2_mhz": 59.0,
               "kv_mhz_per_v_045": 90.0, "kv_mhz_per_v_125": 94.0, "divider_delay_ps": 900.0,
               "static_offset_ps": -3.0, "icp_ua_085": 72.0, "pfd_gain": 1.0}
    params = sample_spurs.model_parameters(figures)
    assert params.kv_hz_per_v == pytest.approx(92e6)
    assert params.loop_delay_s == pytest.approx(900e-12)
    # Well below the zero the filter is its total capacitance
    assert abs(loop.transimpedance(params, 1e3)) == pytest.approx(1 / (2 * np.pi * 1e3 * 2.5e-12), rel=0.01)
    with pytest.raises(KeyError):
        sample_spurs.model_parameters({key: value for key, value in figures.items() if key != "pfd_gain"})


def test_nominal_curve_read_from_the_model_log():
    lines = [f"[model] pump at 0.85 V: offset {offset * 1e12:8.1f} ps, PFD net width {offset * 1e12:8.1f} ps, "
             f"charge {offset * 72e-6 * 1e15:9.3f} fC" for offset in model_bench.OFFSETS_S]
    offsets, charges = sample_spurs.nominal_curve("\n".join(lines))
    assert charges == pytest.approx(offsets * 72e-6, abs=1e-18)
    with pytest.raises(decks.DeckError):
        sample_spurs.nominal_curve("\n".join(lines[:-1]))
