#!/usr/bin/env python3
# CI speed reference

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "speed_reference.sp"
BUDGET_UNITS = 190
LIMIT_SECONDS = 600

# ngspice log lines that fail a run whatever its exit status
FAILURE = re.compile(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small|fatal error", re.M)
PERIOD = re.compile(r"^ring_period_ps = (\S+)\s*$", re.M)
TIMES_FIELD = re.compile(r"(\d+)m(\d+(?:[.,]\d+)?)s")


def run_reference(deck=DECK, limit=LIMIT_SECONDS):
    """Run the deck once in batch mode in a temporary folder; return its CPU seconds and ring period in ps."""
    text = Path(deck).read_text()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    with tempfile.TemporaryDirectory(prefix="ci_speed_") as folder:
        folder = Path(folder)
        (folder / "reference.sp").write_text(text)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")

        # Run ngspice and take its CPU from the child's rusage
        with open(folder / "reference.log", "w") as stream:
            process = subprocess.Popen(["ngspice", "-b", "reference.sp"], cwd=folder, env=environment,
                                       stdout=stream, stderr=subprocess.STDOUT)
            timer = threading.Timer(limit, process.kill)
            timer.start()
            try:
                _, status, usage = os.wait4(process.pid, 0)
            finally:
                timer.cancel()
        # Mark the process reaped, because wait4 collected it behind Popen's back
        process.returncode = os.waitstatus_to_exitcode(status)
        log = (folder / "reference.log").read_text(errors="replace")

    # Fail on a time-out, an exit status, an error line or a missing period
    if process.returncode < 0:
        raise RuntimeError(f"ngspice stopped by signal {-process.returncode} (time limit {limit} s) on {deck}")
    if process.returncode != 0:
        raise RuntimeError(f"ngspice exited with status {process.returncode} on {deck}:\n{log[-2000:]}")
    error = FAILURE.search(log)
    if error:
        raise RuntimeError(f"ngspice reported an error on {deck}: {error.group(0).strip()}\n{log[-2000:]}")
    periods = PERIOD.findall(log)
    if len(periods) != 1:
        raise RuntimeError(f"expected one ring_period_ps line from {deck}, found {len(periods)}")
    try:
        period = float(periods[0])
    except ValueError:
        period = math.nan
    if not math.isfinite(period) or period <= 0:
        raise RuntimeError(f"ring period {periods[0]} ps from {deck} is not a positive number")
    cpu = usage.ru_utime + usage.ru_stime
    if cpu <= 0:
        raise RuntimeError(f"ngspice reported no CPU time for {deck}")
    return cpu, period


def parse_times(text):
    """Return the CPU seconds in bash's times output: user and system of the shell, then of its children."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise ValueError(f"expected the two lines of bash times, got {len(lines)}")
    total = 0.0
    for line in lines:
        fields = line.split()
        matches = [TIMES_FIELD.fullmatch(field) for field in fields]
        if len(fields) != 2 or not all(matches):
            raise ValueError(f"not a line of bash times: {line!r}")
        for match in matches:
            total += int(match.group(1)) * 60 + float(match.group(2).replace(",", "."))
    return total


def read_times(path):
    return parse_times(Path(path).read_text())


def units(ci_seconds, reference_seconds):
    """CI's CPU in units of the speed reference's CPU."""
    if not math.isfinite(reference_seconds) or reference_seconds <= 0:
        raise ValueError(f"reference CPU must be a positive number of seconds, got {reference_seconds}")
    if not math.isfinite(ci_seconds) or ci_seconds < 0:
        raise ValueError(f"CI CPU must be a number of seconds of at least zero, got {ci_seconds}")
    return ci_seconds / reference_seconds


def report(times_path, reference=None):
    """Print CI's CPU in minutes and in reference units; return 1 when the units are not known."""
    seconds = read_times(times_path)
    print(f"cpu: {seconds / 60:.1f} min (user and system of the shell and its children)")
    if reference is None:
        print(f"cpu in reference units: not known, because the speed reference did not complete "
              f"(budget {BUDGET_UNITS} units)")
        return 1
    try:
        reference_seconds = float(reference)
        value = units(seconds, reference_seconds)
    except ValueError as error:
        print(f"cpu in reference units: not known ({error}), budget {BUDGET_UNITS} units")
        return 1
    print(f"cpu in reference units: {value:.1f} against a budget of {BUDGET_UNITS} "
          f"(speed reference {reference_seconds:.2f} CPU s)")
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Time CI's speed reference and report CI's CPU in its units.")
    commands = parser.add_subparsers(dest="command", required=True)
    reference = commands.add_parser("reference", help="run the speed reference once and write its CPU seconds")
    reference.add_argument("output", help="file that receives the reference's CPU seconds")
    reference.add_argument("--deck", default=str(DECK))
    summary = commands.add_parser("report", help="print CI's CPU in minutes and in reference units")
    summary.add_argument("times", help="file that holds the output of bash times")
    summary.add_argument("reference_seconds", nargs="?",
                         help="the reference's CPU seconds; without it the units are reported as not known")
    options = parser.parse_args(arguments)

    try:
        if options.command == "reference":
            print(f"running the speed reference {options.deck} in ngspice", flush=True)
            cpu, period = run_reference(options.deck)
            Path(options.output).write_text(f"{cpu:.3f}\n")
            print(f"speed reference: {cpu:.2f} CPU s, ring period {period:.1f} ps", flush=True)
            return 0
        return report(options.times, options.reference_seconds)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"ci_speed: {error}", file=sys.stderr, flush=True)
        return 2


if __name__ == "__main__":
    sys.exit(main())
