#!/usr/bin/env python3
"""Merged extraction of a drawn cell."""

import argparse
import math
import re
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
SUMMED = ("w", "nf", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
TOLERANCE = 1e-9


class ExtractionError(ValueError):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise ExtractionError(f"{where}: {text!r} is not a plain number")
    return float(text)


def formatted(value):
    return f"{value:.10g}"


def logical_lines(text):
    """Lines with continuations joined, each with the number of its first physical line."""
    joined = []
    for number_, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not joined:
                raise ExtractionError(f"line {number_}: continuation with nothing before it")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:].strip())
        else:
            joined.append((number_, stripped))
    return joined


def parse(text):
    """Read a flat subcircuit: its header, MOS devices, capacitors and other elements."""
    if not text.strip():
        raise ExtractionError("empty netlist")

    cell = {"subckt": None, "comments": [], "mos": [], "capacitors": [], "others": []}
    ended = False
    for number_, line in logical_lines(text):
        where = f"line {number_}"
        if not line:
            continue
        if line.startswith("*"):
            if cell["subckt"] is None:
                cell["comments"].append(line)
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if cell["subckt"] is not None:
                raise ExtractionError(f"{where}: a second .subckt")
            if len(words) < 3:
                raise ExtractionError(f"{where}: .subckt with no ports")
            cell["subckt"] = words[1:]
            continue
        if cell["subckt"] is None:
            raise ExtractionError(f"{where}: element before .subckt: {line!r}")
        if ended:
            raise ExtractionError(f"{where}: element after .ends: {line!r}")
        if keyword == ".ends":
            ended = True
            continue
        if keyword.startswith("."):
            raise ExtractionError(f"{where}: unexpected control line {line!r}")

        # Sort each element by its kind
        kind = keyword[0]
        if kind == "c":
            if len(words) != 4:
                raise ExtractionError(f"{where}: capacitor needs two nets and a value: {line!r}")
            value = number(words[3], where)
            if value < 0:
                raise ExtractionError(f"{where}: negative capacitance {line!r}")
            cell["capacitors"].append({"name": words[0], "nets": words[1:3], "value": value})
        elif kind == "x":
            positional = [word for word in words if "=" not in word]
            params = {}
            for word in words[len(positional):]:
                if "=" not in word:
                    raise ExtractionError(f"{where}: net after parameters: {line!r}")
                key, _, value = word.partition("=")
                params[key.lower()] = value
            if len(positional) < 3:
                raise ExtractionError(f"{where}: subcircuit call with no model: {line!r}")
            model = positional[-1]
            nets = positional[1:-1]
            if MOS_MODEL.match(model):
                cell["mos"].append(mos_device(words[0], nets, model, params, where))
            else:
                cell["others"].append({"name": words[0], "nets": nets, "model": model,
                                       "params": params, "line": line})
        elif kind in "rd":
            cell["others"].append({"name": words[0], "nets": words[1:3], "model": words[0][0],
                                   "params": {}, "line": line})
        else:
            raise ExtractionError(f"{where}: element of unknown kind {line!r}")

    if cell["subckt"] is None:
        raise ExtractionError("no .subckt line")
    if not ended:
        raise ExtractionError("no .ends line")
    if not cell["mos"]:
        raise ExtractionError("no MOS device")
    return cell


def mos_device(name, nets, model, params, where):
    if len(nets) != 4:
        raise ExtractionError(f"{where}: {name} needs four nets (d g s b), has {len(nets)}")
    if "m" in params:
        raise ExtractionError(f"{where}: {name} carries ngspice's m=")
    if "w" not in params or "l" not in params:
        raise ExtractionError(f"{where}: {name} has no w or l")
    values = {key: number(params.get(key, "0" if key != "nf" else "1"), where) for key in SUMMED}
    if values["w"] <= 0 or values["nf"] < 1:
        raise ExtractionError(f"{where}: {name} has w {values['w']} and nf {values['nf']}")
    others = tuple(sorted((key, value) for key, value in params.items()
                          if key not in SUMMED and key != "l"))
    drain, gate, source, bulk = nets
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "l": number(params["l"], where), "values": values, "others": others}


def group_key(device):
    """Devices with this key are parallel fingers of one device."""
    return (device["model"], round(device["l"], 6), device["gate"], device["bulk"],
            tuple(sorted({device["drain"], device["source"]})), device["others"])


def merge(cell):
    """Merge parallel fingers into devices of summed w, nf and junctions, in order of first finger."""
    # Sum nf with w, never use m or mult: the kit's drain resistance takes nf/w and its mismatch sigma
    # takes w, and ngspice under the kit's start-up (ngbehavior=hsa) picks the model bin on w/nf.
    merged = {}
    for device in cell["mos"]:
        key = group_key(device)
        if key not in merged:
            merged[key] = {**device, "values": dict(device["values"]), "fingers": 1}
            continue
        target = merged[key]
        flipped = device["drain"] != target["drain"]
        for name, value in device["values"].items():
            # Swap the junctions of a finger drawn with drain and source the other way round
            into = SWAPPED.get(name, name) if flipped else name
            target["values"][into] += value
        target["fingers"] += 1
    return list(merged.values())


def render(cell, devices, source_name):
    ports = " ".join(cell["subckt"])
    lines = [f"* {cell['subckt'][0]}, parallel fingers merged from {source_name}",
             "* generated by scripts/merge_extraction.py at build time",
             f".subckt {ports}"]
    for device in devices:
        values = device["values"]
        extra = " ".join(f"{key}={value}" for key, value in device["others"])
        line = (f"{device['name']} {device['drain']} {device['gate']} {device['source']} {device['bulk']} "
                f"{device['model']} ad={formatted(values['ad'])} pd={formatted(values['pd'])} "
                f"as={formatted(values['as'])} ps={formatted(values['ps'])} "
                f"w={formatted(values['w'])} l={formatted(device['l'])} nf={formatted(values['nf'])}")
        lines.append(line + (" " + extra if extra else ""))
    lines.extend(element["line"] for element in cell["others"])
    lines.extend(f"{c['name']} {c['nets'][0]} {c['nets'][1]} {formatted(c['value'])}"
                 for c in cell["capacitors"])
    lines.append(f".ends {cell['subckt'][0]}")
    return "\n".join(lines) + "\n"


def width_by_terminals(cell):
    totals = defaultdict(float)
    fingers = defaultdict(float)
    for device in cell["mos"]:
        key = (device["model"], round(device["l"], 6), device["gate"], device["bulk"],
               tuple(sorted({device["drain"], device["source"]})))
        totals[key] += device["values"]["w"]
        fingers[key] += device["values"]["nf"]
    return totals, fingers


def capacitance_by_net(cell):
    totals = defaultdict(float)
    for capacitor in cell["capacitors"]:
        for net in set(capacitor["nets"]):
            totals[net] += capacitor["value"]
    return totals


def other_elements(cell):
    return sorted((element["model"], tuple(element["nets"]),
                   tuple(sorted(element["params"].items()))) for element in cell["others"])


def close(a, b):
    return math.isclose(a, b, rel_tol=TOLERANCE, abs_tol=1e-24)


def compare(flat, merged):
    """Differences between a flat extraction and its merged netlist, as lines; none when they agree."""
    problems = []
    if flat["subckt"] != merged["subckt"]:
        problems.append(f"ports differ: {flat['subckt']} against {merged['subckt']}")

    # Compare width and fingers by model, l and terminals
    flat_width, flat_fingers = width_by_terminals(flat)
    merged_width, merged_fingers = width_by_terminals(merged)
    for key in sorted(set(flat_width) | set(merged_width)):
        a, b = flat_width.get(key, 0.0), merged_width.get(key, 0.0)
        if not close(a, b):
            problems.append(f"width of {key}: {a:.6g} flat against {b:.6g} merged")
        elif not close(flat_fingers.get(key, 0.0), merged_fingers.get(key, 0.0)):
            problems.append(f"fingers of {key}: {flat_fingers.get(key, 0.0):g} flat against "
                            f"{merged_fingers.get(key, 0.0):g} merged")

    # Compare capacitance by net
    flat_caps, merged_caps = capacitance_by_net(flat), capacitance_by_net(merged)
    for net in sorted(set(flat_caps) | set(merged_caps)):
        a, b = flat_caps.get(net, 0.0), merged_caps.get(net, 0.0)
        if not close(a, b):
            problems.append(f"capacitance on {net}: {a:.6g} F flat against {b:.6g} F merged")

    if other_elements(flat) != other_elements(merged):
        problems.append("the other elements (MIM capacitors, resistors, diodes) differ")

    # Check that every group became one device
    keys = [group_key(device) for device in merged["mos"]]
    if len(keys) != len(set(keys)):
        problems.append("the merged netlist still holds parallel fingers")
    return problems


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such file")
    try:
        return parse(path.read_text())
    except ExtractionError as error:
        raise ExtractionError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("flat", help="Magic's flat extraction")
    parser.add_argument("merged", help="merged netlist to write, or to check with --check")
    parser.add_argument("--check", action="store_true", help="compare an existing merged netlist")
    args = parser.parse_args(argv)

    try:
        flat = read(args.flat)
        print(f"read {args.flat}: {len(flat['mos'])} MOS fingers, {len(flat['capacitors'])} capacitors, "
              f"{len(flat['others'])} other elements")
        if not args.check:
            devices = merge(flat)
            Path(args.merged).write_text(render(flat, devices, Path(args.flat).name))
            print(f"wrote {args.merged}: {len(devices)} MOS devices")
        merged = read(args.merged)
        problems = compare(flat, merged)
    except ExtractionError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"error: {problem}", file=sys.stderr)
    if problems:
        return 1
    total = sum(capacitance_by_net(flat).values())
    print(f"checked {args.merged}: width by terminals and capacitance by net agree "
          f"({len(merged['mos'])} devices, {total * 1e15:.1f} fF of net capacitance counted on both ends)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
