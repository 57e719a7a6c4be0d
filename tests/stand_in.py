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
