"""Results table from sign-off output."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import results_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "results_table"
RUN = "CI run of 0000000 on a clean clone"


def table(*folders):
    print(f"table of {', '.join(folders)}")
    return results_table.results_table([CASES / folder for folder in folders], RUN, root=CASES)


def rows(text):
    found = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| ") and cells[0] not in ("Row",):
            found[cells[0]] = dict(zip(["limit", "tt", "ss", "ff", "unit", "status", "source"], cells[1:]))
    return found


# Known values
def test_known_least_and_greatest_per_corner():
    found = rows(table("known/demo/spec"))
    assert found["gain"]["tt"] == "12.5"
    assert found["gain"]["ss"] == "10.25"
    assert found["gain"]["ff"] == "14"
    assert found["spur"]["ss"] == "−41"
    assert found["offset"]["ss"] == "8 to 31.25"
    assert found["offset"]["ff"] == "−4.5 to 12"


def test_limits_units_and_status():
    found = rows(table("known/demo/spec"))
    assert found["gain"]["limit"] == "≥ 10"
    assert found["spur"]["limit"] == "≤ −40"
    assert found["offset"]["unit"] == "ps"
    assert found["gain"]["status"] == "met"
    assert found["offset"]["status"] == "missed"


def test_values_in_both_orders_agree():
    forward = table("known/demo/spec")
    backward = table("reversed/demo/spec")
    assert forward == backward
    assert rows(backward)["offset"]["ss"] == "8 to 31.25"


def test_one_corner_row_shows_dashes_elsewhere():
    found = rows(table("known/demo/spec"))
    assert (found["power"]["tt"], found["power"]["ss"], found["power"]["ff"]) == ("12.75", "—", "—")


def test_row_not_measured():
    found = rows(table("known/demo/spec"))
    assert found["slack"]["status"] == "not measured"
    assert (found["slack"]["tt"], found["slack"]["ss"], found["slack"]["ff"]) == ("—", "—", "—")


def test_sources_by_bench():
    found = rows(table("known/demo/spec"))
    assert found["gain"]["source"] == "schematic"
    assert found["spur"]["source"] == "model"
    assert found["power"]["source"] == "extracted pump"
    assert found["slack"]["source"] == "routed logic"
    assert found["offset"]["source"] == "extracted pump"


def test_two_configurations_join_one_row():
    found = rows(table("known/demo/spec", "known/pump/spec"))
    assert found["offset"]["tt"] == "9.5 to 14"
    assert found["offset"]["ss"] == "8 to 31.25"
    assert found["offset"]["status"] == "missed (demo), met (pump)"


def test_run_named_above_and_below():
    lines = table("known/demo/spec").splitlines()
    assert "scripts/results_table.py" in lines[0] and RUN in lines[0]
    assert lines[-1] == f"Run: {RUN}."


# Inputs that must fail
@pytest.mark.parametrize("folder, reason", [
    ("missing_values/demo/spec", "values.csv: missing"),
    ("garbled_values/demo/spec", "values.csv:6: 3 fields"),
    ("garbled_table/demo/spec", "table.md:4: not a table line"),
    ("extra_row/demo/spec", "rows drift are not in table.md"),
])
def test_bad_input_fails(folder, reason):
    with pytest.raises(results_table.ResultsError, match=reason):
        table(folder)


@pytest.mark.parametrize("folder", ["missing_values/demo/spec", "extra_row/demo/spec"])
def test_bad_input_prints_no_table(folder, capsys):
    status = results_table.main([str(CASES / folder), "--run", RUN, "--root", str(CASES)])
    assert status == 1
    assert capsys.readouterr().out == ""


def test_bad_second_folder_prints_no_table(capsys):
    status = results_table.main([str(CASES / "known/demo/spec"), str(CASES / "extra_row/demo/spec"),
                                 "--run", RUN, "--root", str(CASES)])
    assert status == 1
    assert capsys.readouterr().out == ""


# README markers
def test_readme_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"# Title\n\n{results_table.BEGIN}\nold table\n{results_table.END}\n\nMore.\n")
    status = results_table.main([str(CASES / "known/demo/spec"), "--run", RUN, "--root", str(CASES),
                                 "--readme", str(readme)])
    text = readme.read_text()
    assert status == 0
    assert "old table" not in text
    assert text.startswith(f"# Title\n\n{results_table.BEGIN}\nThis table was generated")
    assert text.endswith(f"Run: {RUN}.\n{results_table.END}\n\nMore.\n")


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\nNo table here.\n")
    status = results_table.main([str(CASES / "known/demo/spec"), "--run", RUN, "--root", str(CASES),
                                 "--readme", str(readme)])
    assert status == 1
    assert readme.read_text() == "# Title\n\nNo table here.\n"
