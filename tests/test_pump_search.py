"""Trim search of the pump bench."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pump.sp"
FEMTO = 1e-15

TRIAL_RUN = "  tran 0.1n 5n 0 0.1n\n"
TRIAL_MEASURE = "  meas tran qcycle integ i(vout) from=2.2n to=5n\n"


def table_search(text, ends_with, trial_run, trial_measure, indent):
    """A deck's trim search, from its heading to the line that reports the code, each trial read from a table."""
    start = text.find("* Search the trim code")
    end = text.find(ends_with, start)
    if start < 0 or end < 0:
        raise ValueError("the deck holds no trim search")
    block = text[start:text.index("\n", end) + 1]
    if block.count(trial_run) != 1 or block.count(trial_measure) != 1:
        raise ValueError("the search's trial run is not the one this test replaces")
    return block.replace(trial_run, f"{indent}let qcycle = charges[$&trial]\n").replace(trial_measure, "")


def run_table_deck(deck, text, ends):
    """Run a control deck in ngspice. Returns the match of the regex ends and the codes tried, failing on a
    nonzero exit, an error line, an index past the table or no match."""
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    found = re.search(ends, done.stdout)
    # Reject an index past the table, which ngspice only warns about and clamps
    garbled = re.search(r"(?m)^\s*error|limit \d+ should be", done.stdout + done.stderr, re.I)
    if done.returncode != 0 or garbled or not found:
        raise RuntimeError(f"search failed:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return found, [int(code) for code in re.findall(r"trial code (\d+):", done.stdout)]


def search_block(text):
    """The pump bench's search on a table."""
    return table_search(text, 'echo "search ends', TRIAL_RUN, TRIAL_MEASURE, "  ")


def run_search(tmp_path, charges, code16_085, code16_125, vsupply=1.8, text=None):
    """Run the deck's search on a table of 32 charges in coulombs. Returns (code, trials, codes tried)."""
    block = search_block(DECK.read_text() if text is None else text)
    values = " ".join(f"({value:.6e})" for value in charges)
    found, tried = run_table_deck(
        tmp_path / "search.sp",
        "Trim search on a table\n"
        "Vout hold 0 0.85\nRhold hold 0 1k\n"
        + "".join(f"Vtrim{bit} t{bit} 0 0\nRtrim{bit} t{bit} 0 1k\n" for bit in range(5))
        + ".control\n"
        "op\ndestroy all\n"
        f"compose charges values {values}\n"
        f"set vsup = {vsupply}\nset vhalf = {vsupply / 2}\n"
        f'set quntrimmed085 = "{code16_085:.6e}"\nset quntrimmed125 = "{code16_125:.6e}"\n'
        + block
        + ".endc\n.end\n",
        r"search ends at code (\d+) after (\d+) trials")
    return int(found[1]), int(found[2]), tried


def chip_search(charges):
    """pump_trim's search: MSB first, each trial decided on the sum of its charge and the code below's."""
    code = 0
    for weight in (16, 8, 4, 2, 1):
        trial = code + weight
        if charges[trial] + charges[trial - 1] <= 0:
            code = trial
    return code


def trim_table(crossing, step_fc=0.22):
    """Charges of a monotone trim whose step across the MSB is short, zero at the code crossing."""
    msb_short_fc = min(0.2, 0.9 * step_fc)

    def charge(code):
        return step_fc * (code - crossing) - msb_short_fc * ((code >= 16) - (crossing >= 16))
    return [charge(code) * FEMTO for code in range(32)]


def code16_estimate(charges):
    """Code-16 charges at 0.85 and 1.25 V that carry the table's code 16 to mid-supply."""
    return charges[16], charges[16]


# Check the search against hand answers
def test_picks_the_nearest_code(tmp_path):
    print("crossing at 12.7 and 12.3 codes, 0.2 fC a code")
    above = [0.2 * (code - 12.7) * FEMTO for code in range(32)]
    below = [0.2 * (code - 12.3) * FEMTO for code in range(32)]
    assert run_search(tmp_path, above, *code16_estimate(above))[0] == 13
    assert run_search(tmp_path, below, *code16_estimate(below))[0] == 12


def test_ends_of_the_range(tmp_path):
    print("every charge positive, then every charge negative")
    positive = [(0.1 + 0.2 * code) * FEMTO for code in range(32)]
    negative = [(-6.5 + 0.2 * code) * FEMTO for code in range(32)]
    code, _, tried = run_search(tmp_path, positive, *code16_estimate(positive))
    assert code == 0 and tried[-1] == 0
    assert run_search(tmp_path, negative, *code16_estimate(negative))[0] == 31


def test_code_zero_runs_when_code_one_is_positive(tmp_path):
    print("crossings at 0.3 and 0.7 codes: code 0 is run and the nearest code kept")
    for crossing, expected in ((0.3, 0), (0.7, 1)):
        charges = [0.2 * (code - crossing) * FEMTO for code in range(32)]
        code, _, tried = run_search(tmp_path, charges, *code16_estimate(charges))
        assert (code, tried.count(0)) == (expected, 1), crossing


def test_a_tie_keeps_the_higher_code_as_the_chip_does(tmp_path):
    print("codes 12 and 13 at -0.1 and +0.1 fC")
    charges = [0.2 * (code - 12.5) * FEMTO for code in range(32)]
    assert charges[12] + charges[13] == 0
    assert chip_search(charges) == 13
    assert run_search(tmp_path, charges, *code16_estimate(charges))[0] == 13


def test_equal_to_the_chip_search_over_the_range(tmp_path):
    print("crossings from -0.5 to 31.0 codes at three steps a code")
    for step in (0.12, 0.22, 0.35):
        for crossing in [x / 4 - 0.5 for x in range(0, 129, 3)]:
            charges = trim_table(crossing, step)
            code, trials, _ = run_search(tmp_path, charges, *code16_estimate(charges))
            assert code == chip_search(charges), (step, crossing)
            assert trials <= 10


def test_far_guess_still_closes(tmp_path):
    print("code-16 estimate 4 fC off in both directions")
    charges = trim_table(9.4)
    for offset in (-4, 4):
        code, trials, _ = run_search(tmp_path, charges, charges[16] + offset * FEMTO, charges[16] + offset * FEMTO)
        assert code == chip_search(charges) == 9
        assert trials <= 9


def test_nominal_trim_takes_two_or_three_trials(tmp_path):
    print("charges recorded at tt, ss and ff carried onto a full table")
    for crossing in (12.83, 13.44, 13.29, 19.56, 11.70, 3.74):
        charges = trim_table(crossing)
        assert run_search(tmp_path, charges, *code16_estimate(charges))[1] <= 3, crossing


def test_deck_without_a_search_fails(tmp_path):
    print("a deck whose search is missing or whose trial run is changed")
    with pytest.raises(ValueError):
        search_block("* Pump bench\n.control\n.endc\n")
    changed = DECK.read_text().replace(TRIAL_RUN, "  tran 0.1n 6n 0 0.1n\n")
    with pytest.raises(ValueError):
        search_block(changed)


def test_garbled_charge_fails(tmp_path):
    print("a table with a missing charge")
    charges = trim_table(12.5)[:12]
    with pytest.raises(RuntimeError):
        run_search(tmp_path, charges, 0.4e-15, 0.4e-15)
