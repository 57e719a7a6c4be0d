"""Run a bench deck on stand-in blocks."""

import re
import shutil
import subprocess

import pytest

FIGURE = re.compile(r"^(\w+) ?= ?(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)$")


def run_deck(tmp_path, name, deck, timeout):
    """Write the deck, run it in ngspice, and return its printed figures and the finished process."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    path = tmp_path / name
    path.write_text(deck)
    print(f"running {path.name}")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                            cwd=tmp_path, timeout=timeout)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result


def inverter_stubs(*cells):
    """Kit inverters as ideal inverters from VPWR, one subcircuit a cell name."""
    return "".join(f".subckt sky130_fd_sc_hd__{cell} A VGND VNB VPB VPWR Y\n"
                   "bstub Y VGND V = v(VPWR, VGND) - v(A, VGND)\n.ends\n" for cell in cells)


def device_stubs(*models):
    """Kit MOS devices as open switches, one subcircuit a model name."""
    return "".join(f".subckt sky130_fd_pr__{model} d g s b W=1 L=1 nf=1 ad=0 as=0 pd=0 ps=0\n"
                   "rstub d s 1g\n.ends\n" for model in models)


def level_pwl(intervals, high=1.8, ramp=0.02):
    """PWL that is high inside each (start, stop) interval in ns, crossing half height at both ends."""
    points = ["0 0"]
    for start, stop in intervals:
        points.append(f"{start - ramp / 2:.4f}n 0 {start + ramp / 2:.4f}n {high}")
        points.append(f"{stop - ramp / 2:.4f}n {high} {stop + ramp / 2:.4f}n 0")
    return "PWL(" + " ".join(points) + ")"


def pin_source_stubs(lead_ns=0.137, pins=None):
    """Stand-ins for the PFD's pin sources, ref_source and fdiv_source.

    Without pins each source inverts its drive as an ideal gate, the divided clock's behind an ideal line of
    lead_ns, so that drives that lead by that meet at the pins. With pins, a dict of (start, stop) intervals
    in ns under 'ref' and 'fdiv', each pin follows its own fixed PWL and ignores its drive.
    """
    if pins is not None:
        return "".join(f".subckt {name}_source vdd vss drive {name}\nvpin {name} vss {level_pwl(pins[name])}\n"
                       f"rdrive drive vss 1meg\n.ends\n" for name in ("ref", "fdiv"))
    return (".subckt ref_source vdd vss drive ref\nbstub ref vss V = v(vdd, vss) - v(drive, vss)\n.ends\n"
            ".subckt fdiv_source vdd vss drive fdiv\nbstub inverted vss V = v(vdd, vss) - v(drive, vss)\n"
            "rsend inverted sent 50\n"
            f"tline sent vss far vss z0=50 td={lead_ns}n\n"
            "rfar far vss 50\neout fdiv vss far vss 2\n.ends\n")
