"""Deck helpers shared by the benches."""

import os
import re
import subprocess
import time
from pathlib import Path

STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


# ngspice log lines that fail a run whatever its exit status
FAILURE = r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small"


class DeckError(RuntimeError):
    pass


def run_ngspice(deck, folder, name, log, failure=FAILURE, flags=re.M):
    """Run one deck in batch mode in its folder and return its log and CPU seconds; any error fails."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    started = time.time()
    with open(folder / f"{name}.log", "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    cpu = usage.ru_utime + usage.ru_stime
    text = (folder / f"{name}.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search(failure, text, flags):
        raise DeckError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    log(f"{name} finished in {time.time() - started:.0f} s, {cpu / 60:.2f} CPU minutes")
    return text, cpu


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
