#!/usr/bin/env python3
# Logic bench: modulator RTL against the Python model, and the logic around the loop model

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import time

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import modulator  # noqa: E402

CASES = ROOT / "tests" / "cases" / "modulator_fractions.txt"
SOURCES = [ROOT / "tests" / "modulator_tb.sv", ROOT / "rtl" / "modulator.sv", ROOT / "rtl" / "lfsr.sv"]
LOGIC_SOURCES = [ROOT / "rtl" / name for name in (
    "lfsr.sv", "modulator.sv", "fdiv_counter.sv", "registers.sv", "sequencer.sv", "bank_search.sv",
    "pump_trim.sv", "lock_detect.sv", "synth_logic.sv")]
LOGIC_TESTS = ROOT / "tests" / "logic"


def read_cases(path=CASES):
    cases = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        int_word, frac, count = (int(field) for field in line.split())
        cases.append((int_word, frac, count))
    if not cases:
        raise ValueError(f"no cases in {path}")
    return cases


def compile_rtl(folder):
    image = Path(folder) / "modulator_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in SOURCES], check=True)
    return image


def parse_rtl_output(text, count):
    """Return y and P per cycle from the testbench print, failing on anything malformed."""
    lines = text.strip().splitlines()
    if not lines or not lines[-1].startswith("unknowns "):
        raise ValueError("testbench output has no unknowns line")
    unknowns = int(lines[-1].split()[1])
    rows = [line.split() for line in lines[:-1]]
    if len(rows) != count or any(len(row) != 2 for row in rows):
        raise ValueError(f"expected {count} rows of y and P, got {len(rows)}")
    values = np.array(rows, dtype=np.int64)
    return values[:, 0], values[:, 1], unknowns


def run_rtl(image, int_word, frac, count):
    result = subprocess.run(["vvp", "-n", str(image), f"+int={int_word}", f"+frac={frac}", f"+count={count}"],
                            check=True, capture_output=True, text=True)
    return parse_rtl_output(result.stdout, count)


def compare_case(image, int_word, frac, count, scaling=True):
    """Return the number of outputs compared and the number that differ or leave -3..+4."""
    rtl_y, rtl_p, unknowns = run_rtl(image, int_word, frac, count)
    model_y, model_p = modulator.simulate(int_word, frac, count, scaling=scaling)
    out_of_range = np.count_nonzero((rtl_y < -3) | (rtl_y > 4)) + np.count_nonzero((model_y < -3) | (model_y > 4))
    differ = np.count_nonzero((rtl_y != model_y) | (rtl_p != model_p))
    return count, differ + out_of_range + unknowns


def compare_all(image, cases):
    samples = mismatches = 0
    for int_word, frac, count in cases:
        compared, failed = compare_case(image, int_word, frac, count)
        print(f"INT {int_word} F {frac}: {compared} outputs, {failed} mismatches", flush=True)
        samples += compared
        mismatches += failed
    return samples, mismatches


def read_results(path):
    """Return the cases run and the names of those that failed, from cocotb's JUnit file."""
    import xml.etree.ElementTree as ElementTree

    root = ElementTree.parse(path).getroot()
    cases = root.findall(".//testcase")
    if not cases:
        raise ValueError(f"no cases in {path}")
    failed = [case.get("name") for case in cases
              if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), failed


def declared_cases():
    """Number of cocotb cases in the test module."""
    return (LOGIC_TESTS / "test_synth_logic.py").read_text().count("@cocotb.test()")


def run_logic_cases(folder, testcase=None):
    """Build synth_logic in Icarus and run the cocotb cases; return the cases run and those failed."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = Path(folder) / "logic"
    runner.build(sources=LOGIC_SOURCES, hdl_toplevel="synth_logic", build_dir=build,
                 timescale=("1ns", "1ps"), always=True)
    results = runner.test(test_module="test_synth_logic", hdl_toplevel="synth_logic", build_dir=build,
                          test_dir=LOGIC_TESTS, testcase=testcase, results_xml=str(build / "results.xml"),
                          extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT), str(LOGIC_TESTS)]),
                                     "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1"})
    return read_results(results)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    start = time.process_time()
    with tempfile.TemporaryDirectory() as folder:
        print("compiling the modulator testbench", flush=True)
        samples, mismatches = compare_all(compile_rtl(folder), read_cases())
        print("running the logic cases around the loop model", flush=True)
        cases, failed = run_logic_cases(folder, arguments or None)
    if not arguments and cases != declared_cases():
        raise RuntimeError(f"{cases} cases reported, {declared_cases()} declared")
    children = os.times()
    cpu = time.process_time() - start + children.children_user + children.children_system
    for name in failed:
        print(f"listed miss: {name}")
    print(f"modulator_samples = {samples}")
    print(f"modulator_mismatches = {mismatches}")
    print(f"cases = {cases}")
    print(f"failures = {len(failed)}")
    print(f"cpu_minutes = {cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
