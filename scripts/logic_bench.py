#!/usr/bin/env python3
# Logic bench: modulator RTL against the Python model, and the logic around the loop model

import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import modulator  # noqa: E402

CASES = ROOT / "tests" / "cases" / "modulator_fractions.txt"
SOURCES = [ROOT / "tests" / "modulator_tb.sv", ROOT / "rtl" / "modulator.sv", ROOT / "rtl" / "lfsr.sv",
           ROOT / "rtl" / "reset_sync.sv"]
MODES = {"corrected": False, "plain": True}
LOGIC_SOURCES = [ROOT / "rtl" / name for name in (
    "reset_sync.sv", "lfsr.sv", "modulator.sv", "fdiv_counter.sv", "registers.sv", "sequencer.sv", "bank_search.sv",
    "pump_trim.sv", "lock_detect.sv", "synth_logic.sv")]
LOGIC_TESTS = ROOT / "tests" / "logic"
# Outputs of the first case of each mode that also run in four-state Icarus, for unknowns after reset
FOUR_STATE_CYCLES = 2048
# Errors that a Verilator run prints before it stops, far above any case's length
VERILATOR_ERROR_LIMIT = 10**9
# Lines that the simulators print of their own, and the RTL's report of an output outside -3..+4
SIMULATOR_LINE = re.compile(r"^(ERROR: |\s*Time: |\[\d+\] %Error: \S+ Assertion failed in \S+: modulator output "
                            r"|-Info: \S+ Verilog \$stop, ignored due to \+verilator\+error\+limit$"
                            r"|- \S+ Verilog \$finish$)")
# Cases of the lock detector: a dead pump, a railed vctrl and lock after settling
LOCK_CASES = ("dead_pump_200_ppm", "dead_pump_900_ppm", "vctrl_rail_low", "vctrl_rail_high", "lock_after_settling_ss")
# Figures that logic cases write, each printed as the bench's own; a full run must give all of them
CASE_FIGURES = ("settle_last_window_phase_us",)
# Seed cocotb's random with a constant (COCOTB_RANDOM_SEED), because it otherwise comes from the clock
LOGIC_SEED = 1


def read_cases(path=CASES):
    """Return (INT, F, cycles, plain) for each line of the case file, failing on a garbled line."""
    cases = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[3] not in MODES:
            raise ValueError(f"{path}:{number}: expected INT F cycles corrected|plain, got {line!r}")
        int_word, frac, count = (int(field) for field in fields[:3])
        if not 0 <= frac < modulator.FULL_SCALE or count <= 0:
            raise ValueError(f"{path}:{number}: fraction or cycle count out of range in {line!r}")
        cases.append((int_word, frac, count, MODES[fields[3]]))
    if not cases:
        raise ValueError(f"no cases in {path}")
    return cases


def compile_rtl(folder, simulator="icarus", defines=()):
    """Build the modulator testbench; return the command that runs it, without its plusargs.

    Icarus keeps four states, so its runs see an unknown output. Verilator has two states and no unknowns,
    but runs the same testbench about a hundred times faster, so it carries the long comparisons.
    """
    folder = Path(folder)
    sources = [f"-D{name}" for name in defines] + [str(s) for s in SOURCES]
    if simulator == "icarus":
        image = folder / "modulator_tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
        return ["vvp", "-n", str(image)]
    if simulator == "verilator":
        build = folder / "verilator"
        done = subprocess.run(["verilator", "--binary", "--timing", "--build-jobs", "1",
                               "--top-module", "modulator_tb", "-Mdir", str(build), "-o", "modulator_tb"] + sources,
                              capture_output=True, text=True)
        if done.returncode:
            raise RuntimeError(f"verilator failed with exit status {done.returncode}:\n{done.stdout[-2000:]}"
                               f"{done.stderr[-2000:]}")
        # Let an output outside -3..+4 print its error and go on, as it does in Icarus
        return [str(build / "modulator_tb"), "+verilator+quiet", f"+verilator+error+limit+{VERILATOR_ERROR_LIMIT}"]
    raise ValueError(f"unknown simulator {simulator!r}")


def parse_rtl_output(text, count):
    """Return y, P and the range flag per cycle and the unknown count, failing on anything malformed.

    The RTL's own report of an output outside -3..+4 (Icarus: an ERROR line and its Time line;
    Verilator: an %Error line and the note that its stop was ignored) and Verilator's line at $finish
    are left out here, because the flag column counts that cycle. Any other line must parse.
    """
    lines = [line for line in text.strip().splitlines() if not SIMULATOR_LINE.match(line)]
    if not lines or not lines[-1].startswith("unknowns "):
        raise ValueError("testbench output has no unknowns line")
    unknowns = int(lines[-1].split()[1])
    rows = [line.split() for line in lines[:-1]]
    if len(rows) != count or any(len(row) != 3 for row in rows):
        raise ValueError(f"expected {count} rows of y, P and flag, got {len(rows)}")
    values = np.array(rows, dtype=np.int64)
    return values[:, 0], values[:, 1], values[:, 2], unknowns


def run_rtl(command, int_word, frac, count, plain=False):
    result = subprocess.run(list(command) + [f"+int={int_word}", f"+frac={frac}", f"+count={count}",
                                             f"+plain={int(plain)}"], check=True, capture_output=True, text=True)
    return parse_rtl_output(result.stdout, count)


def count_failures(rtl_y, rtl_p, rtl_flag, model_y, model_p):
    """Return the cycles that differ, or leave -3..+4 in either, or carry the RTL's range flag."""
    outside = (rtl_y < modulator.OUTPUT_LOW) | (rtl_y > modulator.OUTPUT_HIGH)
    outside |= (model_y < modulator.OUTPUT_LOW) | (model_y > modulator.OUTPUT_HIGH)
    outside |= rtl_flag != 0
    differ = (rtl_y != model_y) | (rtl_p != model_p)
    return int(np.count_nonzero(differ | outside)), int(np.count_nonzero(outside))


def compare_case(command, int_word, frac, count, plain=False):
    """Return the outputs compared, the failures and the outputs outside -3..+4."""
    rtl_y, rtl_p, rtl_flag, unknowns = run_rtl(command, int_word, frac, count, plain)
    model_y, model_p = modulator.simulate(int_word, frac, count, plain=plain, check_range=False)
    failed, outside = count_failures(rtl_y, rtl_p, rtl_flag, model_y, model_p)
    return count, failed + unknowns, outside


def compare_all(command, cases, label=""):
    samples = mismatches = 0
    for int_word, frac, count, plain in cases:
        compared, failed, outside = compare_case(command, int_word, frac, count, plain)
        mode = "plain" if plain else "corrected"
        print(f"{label}INT {int_word} F {frac:7d} {mode:9s}: {compared} outputs, {failed} mismatches, "
              f"{outside} outside -3..+4", flush=True)
        samples += compared
        mismatches += failed
    return samples, mismatches


def four_state_cases(cases, count=FOUR_STATE_CYCLES):
    """The first case of each mode, cut to count outputs, for the four-state runs."""
    first = {}
    for int_word, frac, cycles, plain in cases:
        first.setdefault(plain, (int_word, frac, min(cycles, count), plain))
    return [first[plain] for plain in sorted(first)]


def read_cases_run(path):
    """{name: failed} for every case in cocotb's JUnit file, failing on a file with no case."""
    import xml.etree.ElementTree as ElementTree

    cases = ElementTree.parse(path).getroot().findall(".//testcase")
    if not cases:
        raise ValueError(f"no cases in {path}")
    return {case.get("name"): case.find("failure") is not None or case.find("error") is not None for case in cases}


def read_results(path):
    """Return the cases run and the names of those that failed, from cocotb's JUnit file."""
    run = read_cases_run(path)
    return len(run), [name for name, failed in run.items() if failed]


def group_failures(path, group):
    """Failed cases of group in cocotb's JUnit file, failing when one of them was not run."""
    run = read_cases_run(path)
    missing = [name for name in group if name not in run]
    if missing:
        raise ValueError(f"{path}: cases {', '.join(missing)} were not run")
    return sum(run[name] for name in group)


def read_figures(path):
    """{name: value} from the lines 'name = value' that the cases wrote, failing on any other line."""
    figures = {}
    path = Path(path)
    if not path.exists():
        return figures
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: unparsed figure line {line!r}")
        if match[1] in figures:
            raise ValueError(f"{path}:{number}: figure {match[1]} written twice")
        figures[match[1]] = float(match[2])
    return figures


def declared_cases():
    """Number of cocotb cases in the test module."""
    return (LOGIC_TESTS / "logic_cases.py").read_text().count("@cocotb.test()")


def run_logic_cases(folder, testcase=None):
    """Build synth_logic in Icarus and run the cocotb cases; return the cases run and those failed."""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    build = Path(folder) / "logic"
    figures = Path(folder) / "figures.txt"
    runner.build(sources=LOGIC_SOURCES, hdl_toplevel="synth_logic", build_dir=build,
                 timescale=("1ns", "1ps"), always=True)
    results = runner.test(test_module="logic_cases", hdl_toplevel="synth_logic", build_dir=build,
                          test_dir=LOGIC_TESTS, testcase=testcase, results_xml=str(build / "results.xml"),
                          seed=LOGIC_SEED,
                          extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT), str(LOGIC_TESTS)]),
                                     "OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1",
                                     "LOGIC_FIGURES": str(figures)})
    cases, failed = read_results(results)
    lock_failed = group_failures(results, LOCK_CASES) if testcase is None else None
    return cases, failed, lock_failed, read_figures(figures)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    with tempfile.TemporaryDirectory() as folder:
        cases = read_cases()
        print("compiling the modulator testbench in Icarus and in Verilator", flush=True)
        icarus, verilator = compile_rtl(folder, "icarus"), compile_rtl(folder, "verilator")
        samples, mismatches = compare_all(verilator, cases)
        print("four-state runs in Icarus, whose unknown outputs count as mismatches", flush=True)
        checked, unknown = compare_all(icarus, four_state_cases(cases), "Icarus: ")
        mismatches += unknown
        print("running the logic cases around the loop model", flush=True)
        cases, failed, lock_failed, figures = run_logic_cases(folder, arguments or None)
    if not arguments and cases != declared_cases():
        raise RuntimeError(f"{cases} cases reported, {declared_cases()} declared")
    missing = [name for name in CASE_FIGURES if name not in figures]
    if not arguments and missing:
        raise RuntimeError(f"the cases wrote no figure {', '.join(missing)}")
    for name in failed:
        print(f"listed miss: {name}")
    print(f"modulator_samples = {samples}")
    print(f"modulator_four_state_samples = {checked}")
    print(f"modulator_mismatches = {mismatches}")
    print(f"cases = {cases}")
    print(f"failures = {len(failed)}")
    if lock_failed is not None:
        print(f"lock_failures = {lock_failed}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {sum(u.ru_utime + u.ru_stime for u in usage) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
