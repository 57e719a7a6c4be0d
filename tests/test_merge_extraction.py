"""Merged extraction of the drawn pump."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import merge_extraction as merge  # noqa: E402

FLAT = ROOT / "build" / "extracted" / "pump.spice"
MERGED = ROOT / "build" / "layout" / "pump_merged.spice"

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def netlist(*elements):
    return "* made-up cell\n.subckt cell a b g vdd vss\n" + "\n".join(elements) + "\n.ends cell\n"


def finger(name, drain, gate, source, bulk, model=NFET, w=2, l=0.5, ad=0.58, as_=0.29, pd=4.58, ps=2.29):
    return (f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} "
            f"w={w} l={l}")


def merged_devices(text):
    cell = merge.parse(text)
    devices = merge.merge(cell)
    print(f"{len(cell['mos'])} fingers merged into {len(devices)} devices")
    return cell, devices


# Merge rules on made-up netlists
def test_swapped_fingers_merge_with_their_junctions_swapped():
    cell, devices = merged_devices(netlist(
        finger("X1", "a", "g", "b", "vss", ad=0.58, as_=0.29, pd=4.58, ps=2.29),
        finger("X2", "b", "g", "a", "vss", ad=0.10, as_=0.20, pd=1.0, ps=2.0),
    ))
    assert len(devices) == 1
    device = devices[0]
    assert (device["drain"], device["source"]) == ("a", "b")
    assert device["values"]["w"] == pytest.approx(4)
    assert device["values"]["nf"] == 2
    assert device["values"]["ad"] == pytest.approx(0.58 + 0.20)
    assert device["values"]["as"] == pytest.approx(0.29 + 0.10)
    assert device["values"]["pd"] == pytest.approx(4.58 + 2.0)
    assert device["values"]["ps"] == pytest.approx(2.29 + 1.0)


def test_fingers_with_other_length_bulk_gate_or_model_stay_apart():
    _, devices = merged_devices(netlist(
        finger("X1", "a", "g", "b", "vss"),
        finger("X2", "a", "g", "b", "vss", l=1),
        finger("X3", "a", "g", "b", "vdd"),
        finger("X4", "a", "vdd", "b", "vss"),
        finger("X5", "a", "g", "b", "vss", model=PFET),
        finger("X6", "a", "g", "vss", "vss"),
    ))
    assert [device["name"] for device in devices] == ["X1", "X2", "X3", "X4", "X5", "X6"]
    assert all(device["values"]["nf"] == 1 for device in devices)


def test_nf_of_inputs_adds_and_no_multiplier_is_written():
    cell, devices = merged_devices(netlist(
        finger("X1", "a", "g", "b", "vss") + " nf=2",
        finger("X2", "a", "g", "b", "vss"),
        finger("X3", "b", "g", "a", "vss"),
    ))
    text = merge.render(cell, devices, "made-up")
    line = next(line for line in text.splitlines() if line.startswith("X1 "))
    assert "nf=4" in line and "w=6 " in line
    assert " m=" not in text and "mult" not in text


def test_capacitors_and_other_elements_are_kept():
    text = netlist(
        finger("X1", "a", "g", "b", "vss"),
        finger("X2", "a", "g", "b", "vss"),
        "X3 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10",
        "Cw0 a b 1.5e-15",
        "Cw1 a vss 2.5e-16",
    )
    cell, devices = merged_devices(text)
    merged = merge.parse(merge.render(cell, devices, "made-up"))
    assert len(merged["mos"]) == 1
    assert [c["value"] for c in merged["capacitors"]] == [1.5e-15, 2.5e-16]
    assert [element["model"] for element in merged["others"]] == ["sky130_fd_pr__cap_mim_m3_1"]
    assert merge.compare(cell, merged) == []


# Comparison against the flat extraction
def test_compare_finds_a_lost_finger_and_a_lost_capacitor():
    flat = merge.parse(netlist(
        finger("X1", "a", "g", "b", "vss"),
        finger("X2", "b", "g", "a", "vss"),
        "Cw0 a b 1e-15",
        "Cw1 g vss 3e-16",
    ))
    short = merge.parse(netlist(finger("X1", "a", "g", "b", "vss", w=2) + " nf=1", "Cw0 a b 1e-15"))
    problems = merge.compare(flat, short)
    print("\n".join(problems))
    assert any(problem.startswith("width of") for problem in problems)
    assert any("capacitance on g" in problem for problem in problems)
    assert any("capacitance on vss" in problem for problem in problems)


def test_compare_finds_fingers_left_unmerged_and_a_moved_terminal():
    flat = merge.parse(netlist(finger("X1", "a", "g", "b", "vss"), finger("X2", "a", "g", "b", "vss")))
    assert merge.compare(flat, flat) == ["the merged netlist still holds parallel fingers"]
    moved = merge.parse(netlist(finger("X1", "a", "g", "vdd", "vss", w=4) + " nf=2"))
    assert len(merge.compare(flat, moved)) == 2


@pytest.mark.parametrize("text, message", [
    ("", "empty netlist"),
    ("* header only\n", "no .subckt"),
    (".subckt cell a b\nX1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5\n", "no .ends"),
    (netlist("X1 a g b sky130_fd_pr__nfet_01v8 w=2 l=0.5"), "four nets"),
    (netlist("X1 a g b vss sky130_fd_pr__nfet_01v8 w=2u l=0.5"), "not a plain number"),
    (netlist("X1 a g b vss sky130_fd_pr__nfet_01v8 l=0.5"), "no w or l"),
    (netlist("X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=4"), "ngspice's m"),
    (netlist("X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5", "Cw0 a b"), "two nets and a value"),
    (netlist("X1 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.5", "Q1 a b c npn"), "unknown kind"),
    (netlist("Cw0 a b 1e-15"), "no MOS"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(merge.ExtractionError, match=message):
        merge.parse(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(merge.ExtractionError, match="no such file"):
        merge.read(tmp_path / "absent.spice")
    assert merge.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


def test_command_writes_and_checks(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(netlist(finger("X1", "a", "g", "b", "vss"), finger("X2", "b", "g", "a", "vss"),
                            "Cw0 a b 1e-15"))
    merged = tmp_path / "merged.spice"
    assert merge.main([str(flat), str(merged)]) == 0
    assert merge.main([str(flat), str(merged), "--check"]) == 0
    merged.write_text(merged.read_text().replace("Cw0 a b 1e-15", "Cw0 a b 2e-15"))
    assert merge.main([str(flat), str(merged), "--check"]) == 1


# The build's own netlists
def test_build_netlist_matches_magic_extraction():
    flat = merge.read(FLAT)
    merged = merge.read(MERGED)
    problems = merge.compare(flat, merged)
    print(f"{FLAT.name}: {len(flat['mos'])} fingers, {MERGED.name}: {len(merged['mos'])} devices")
    assert problems == []
    assert len(merged["mos"]) < len(flat["mos"]) / 2
    assert len(merged["capacitors"]) == len(flat["capacitors"])
