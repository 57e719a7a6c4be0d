"""The benches' divided-clock source against the divider cell and the top level it stands for."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COPIED = ["Xmfx4p", "Xmfx5n", "Xmfx4n", "Xmdzna", "Xmdzpa", "Xmdmna", "Xmdmpa", "Xmxon", "Xmxop"]
LOADS = ["cw_fdiv", "cclock_root", "cw_clock_root"]


def subcircuit(path, name):
    # Lines of one subcircuit, by instance name
    text = Path(path).read_text()
    body = re.search(rf"^\.subckt {name}\b.*?$(.*?)^\.ends", text, re.M | re.S)
    if body is None:
        raise ValueError(f"{path} holds no subcircuit {name}")
    lines = [line.split("$")[0].split() for line in body.group(1).splitlines()]
    return {words[0]: words for words in lines if words and not words[0].startswith("*")}


def sizes(words):
    # Model and size parameters of a device line, without its nets
    return [word for word in words if "=" in word or word.startswith("sky130_")]


def value(words):
    return words[-1]


def test_output_stage_copies_the_cell():
    print("fdiv_source's devices against div_tspc23's")
    cell = subcircuit(ROOT / "spice/div_tspc23.spice", "div_tspc23")
    source = subcircuit(ROOT / "spice/pin_sources.spice", "fdiv_source")
    for name in COPIED:
        assert sizes(source[name]) == sizes(cell[name]), name
    assert value(source["cw_out"]) == value(cell["cw_out"])


def test_load_is_the_top_levels():
    print("fdiv_source's load against synth.spice's fdiv net")
    top = subcircuit(ROOT / "spice/synth.spice", "synth")
    source = subcircuit(ROOT / "spice/pin_sources.spice", "fdiv_source")
    for name in LOADS:
        assert top[name][1] == "fdiv", name
        assert value(source[name]) == value(top[name]), name


def test_a_changed_size_is_seen(tmp_path):
    print("a copy of the cell with one width changed")
    changed = tmp_path / "div_tspc23.spice"
    changed.write_text((ROOT / "spice/div_tspc23.spice").read_text().replace(
        "Xmxon out xb vss vss sky130_fd_pr__nfet_01v8 W=4 ", "Xmxon out xb vss vss sky130_fd_pr__nfet_01v8 W=3 "))
    cell = subcircuit(changed, "div_tspc23")
    source = subcircuit(ROOT / "spice/pin_sources.spice", "fdiv_source")
    assert sizes(source["Xmxon"]) != sizes(cell["Xmxon"])


def test_missing_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(ValueError):
        subcircuit(empty, "fdiv_source")
