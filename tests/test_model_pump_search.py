"""Trim search of the model bench's pump deck, against pump_trim's rule."""

from pathlib import Path

import pytest

from test_pump_search import chip_search, run_table_deck, table_search, trim_table

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "model_pump.sp"

TRIAL_RUN = "    tran 20p @TRIM_STOP@ 0 @MAX_STEP@\n"
TRIAL_MEASURE = "    meas tran qcycle integ i(vhold) from=@TRIM_FROM@ to=@TRIM_TO@\n"


def run_search(tmp_path, charges, weights="16 8 4 2 1 0", start=0, search=1, text=None):
    """Run the deck's search on a table of 32 charges in coulombs. Returns (code, codes tried)."""
    block = table_search(DECK.read_text() if text is None else text, 'echo "trim_code = $code"',
                         TRIAL_RUN, TRIAL_MEASURE, "    ")
    block = (block.replace("@START_CODE@", str(start)).replace("@WEIGHTS@", weights)
             .replace("@SEARCH@", str(search)))
    if "@" in block.replace("@vtrim", ""):
        raise ValueError("the search holds a field this test does not fill")
    values = " ".join(f"({value:.6e})" for value in charges)
    found, tried = run_table_deck(
        tmp_path / "model_search.sp",
        "Model pump trim search on a table\n"
        + "".join(f"vtrim{bit} tin{bit} 0 1.8\nrtrim{bit} tin{bit} 0 1k\n" for bit in range(5))
        + ".control\n"
        "op\ndestroy all\n"
        f"compose charges values {values}\n"
        "let vsup = 1.8\n"
        + block
        + ".endc\n.end\n",
        r"(?m)^trim_code = (\d+)\s*$")
    return int(found[1]), tried


def test_nearest_code_either_side(tmp_path):
    print("zero charge at 13.3 and at 13.7 codes")
    assert run_search(tmp_path, trim_table(13.3))[0] == 13
    assert run_search(tmp_path, trim_table(13.7))[0] == 14


def test_equal_to_the_chip_search_over_the_range(tmp_path):
    print("zero charge from -0.4 to 31.9 codes in steps of 0.3, against pump_trim's rule on the same table")
    for tenth in range(-4, 320, 3):
        charges = trim_table(tenth / 10)
        code, tried = run_search(tmp_path, charges)
        assert code == chip_search(charges), (tenth / 10, tried)
        assert len(tried) <= 6


def test_code_zero_runs_only_when_every_trial_is_positive(tmp_path):
    print("every code positive, then code 1 negative")
    code, tried = run_search(tmp_path, trim_table(-0.4))
    assert code == 0 and tried[-1] == 0
    code, tried = run_search(tmp_path, trim_table(1.2))
    assert code == 1 and 0 not in tried


def test_fixed_code_runs_no_trial(tmp_path):
    print("the loop bench's fixed code, no weights and no search")
    code, tried = run_search(tmp_path, trim_table(13.7), weights="", start=21, search=0)
    assert code == 21 and tried == []


def test_missing_neighbour_fails(tmp_path):
    print("the search's weights cut short, so the code above the end has no charge")
    with pytest.raises(RuntimeError, match="has no charge"):
        run_search(tmp_path, trim_table(13.7), weights="16 8")
