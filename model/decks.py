"""Deck helpers shared by the benches."""

import os
import re
from pathlib import Path

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class DeckError(RuntimeError):
    pass


def write_stdcells(netlist, folder):
    """Copy the kit's cell netlist less the cells that the signoff netlist already defines."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I))
    kept, skip = [], False
    for line in STDCELLS.read_text().splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if match:
            skip = match.group(1) in defined
        if not skip:
            kept.append(line)
        if re.match(r"\s*\.ends", line, re.I):
            skip = False
    path = Path(folder) / "stdcells.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def render(template, fields):
    """Fill the @FIELD@ slots of a deck template; every slot must be filled."""
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise DeckError(f"deck has unfilled fields {sorted(set(left))}")
    return text
