#!/usr/bin/env python3
# Flow bench: the logic through the kit's OpenROAD flow

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
P_DELAY_FILE = FLOW / "p_delay.txt"
TYPICAL_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
DESIGN = "synth_logic"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")
CORNER_KEYS = ("setup_slack_ns", "hold_slack_ns", "p_setup_slack_ns", "p_hold_slack_ns",
               "p_arrival_max_ns", "p_arrival_min_ns")
CLOCKS = ("ref_clk", "fdiv")

# P delay of the loop runs at each loop corner, from the corner report that bounds it: the latest arrival at
# the slow Liberty for ss, the earliest at the fast one for ff, and the latest at the typical one for tt
LOOP_P_DELAY = {"tt": ("typical", "p_arrival_max_ns"), "ss": ("slow", "p_arrival_max_ns"),
                "ff": ("fast", "p_arrival_min_ns")}

TYPICAL_REPORT = """define_corners typical
read_liberty -corner typical {liberty}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
read_sdc {results}/6_final.sdc
set_propagated_clock [all_clocks]
source {script}
corner_report {report}
"""


def run_flow(work, cores):
    """Take the logic from RTL to routed layout in work; fail with the log's tail if any step fails."""
    Path(work).mkdir(parents=True, exist_ok=True)
    log = Path(work) / "flow.log"
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}"]
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                              env={**os.environ, "TMPDIR": "/tmp"})
    if done.returncode:
        tail = "".join(log.read_text().splitlines(keepends=True)[-30:])
        raise RuntimeError(f"flow failed with exit status {done.returncode}:\n{tail}")


def folders(work):
    base = Path(work)
    return {name: base / name / PLATFORM / DESIGN / "base" for name in ("results", "reports", "logs")}


def read_periods(sdc):
    """Return each clock's period in ns from an SDC text, failing on a clock with none."""
    periods = {}
    for line in sdc.splitlines():
        if line.startswith("create_clock"):
            name = re.search(r"-name\s+(\S+)", line)
            period = re.search(r"-period\s+([-+0-9.eE]+)", line)
            if not name or not period:
                raise ValueError(f"unparsed clock line: {line!r}")
            periods[name.group(1)] = float(period.group(1))
    missing = [clock for clock in CLOCKS if clock not in periods]
    if missing:
        raise ValueError(f"no period for clock {', '.join(missing)}")
    return periods


def read_derate_pct(sdc):
    """Return the smaller of the late and early derates, in percent, from an SDC text."""
    factors = {}
    for line in sdc.splitlines():
        if line.startswith("set_timing_derate"):
            fields = line.split()
            sides = [side for side in ("-early", "-late") if side in fields]
            value = re.fullmatch(r"[-+0-9.eE]+", fields[-1])
            if len(sides) != 1 or not value:
                raise ValueError(f"unparsed derate line: {line!r}")
            factors.setdefault(sides[0], []).append(float(fields[-1]))
    if set(factors) != {"-early", "-late"}:
        raise ValueError("the SDC sets no early or no late derate")
    late = min(factors["-late"]) - 1
    early = 1 - max(factors["-early"])
    return 100 * min(late, early)


def read_metric(metrics, key):
    value = json.loads(Path(metrics).read_text()).get(key)
    if not isinstance(value, (int, float)):
        raise ValueError(f"{metrics}: no figure {key}")
    return value


def read_corner_report(text, corners=CORNERS):
    """Return {corner: {figure: value}} from the corner report, failing on any unparsed or missing line."""
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 3 or fields[1] not in CORNER_KEYS:
            raise ValueError(f"unparsed corner report line: {line!r}")
        figures.setdefault(fields[0], {})[fields[1]] = float(fields[2])
    for corner in corners:
        missing = [key for key in CORNER_KEYS if key not in figures.get(corner, {})]
        if missing:
            raise ValueError(f"corner {corner}: no {', '.join(missing)}")
    return figures


def typical_report(work, results):
    """Time the routed logic at the typical Liberty alone, with the flow's parasitics and final SDC."""
    report = Path(work) / "typical_corners.rpt"
    script = Path(work) / "typical.tcl"
    script.write_text(TYPICAL_REPORT.format(liberty=Path(os.environ["PDK_ROOT"]) / TYPICAL_LIBERTY,
                                            results=results, script=FLOW / "corner_report.tcl", report=report))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=work, capture_output=True, text=True,
                          env={**os.environ, "CORNERS": "typical"})
    if done.returncode or not report.exists():
        raise RuntimeError(f"typical timing failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return read_corner_report(report.read_text(), corners=("typical",))


def loop_p_delays(figures):
    """Routed P delay in seconds at each loop corner."""
    return {corner: figures[name][key] * 1e-9 for corner, (name, key) in LOOP_P_DELAY.items()}


def write_p_delay(delays, path=P_DELAY_FILE):
    lines = ["# Routed delay from the fdiv pin to the P pins, in seconds, for the loop runs",
             "# Generated by scripts/flow_bench.py --record from the flow's corner reports; do not edit"]
    lines += [f"{corner} {delays[corner]:.4e}" for corner in LOOP_P_DELAY]
    Path(path).write_text("\n".join(lines) + "\n")


def read_p_delay(path=P_DELAY_FILE):
    """Return {loop corner: P delay in seconds} from the recorded file, failing on a garbled or short file."""
    delays = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in LOOP_P_DELAY:
            raise ValueError(f"{path}: unparsed line {line!r}")
        delays[fields[0]] = float(fields[1])
    missing = [corner for corner in LOOP_P_DELAY if corner not in delays]
    if missing:
        raise ValueError(f"{path}: no delay for {', '.join(missing)}")
    return delays


def measure(work):
    """Run the flow and return its figures, all read from the flow's own reports."""
    cores = int(os.environ.get("FLOW_CORES", "2"))
    print(f"running the flow on {cores} cores in {work}", flush=True)
    run_flow(work, cores)
    paths = folders(work)
    sdc = (paths["results"] / "6_final.sdc").read_text()
    corners = read_corner_report((paths["reports"] / "6_corners.rpt").read_text())
    print("timing the routed logic at the typical corner", flush=True)
    corners.update(typical_report(work, paths["results"]))
    figures = {
        "period_ns": max(read_periods(sdc).values()),
        "derate_pct": read_derate_pct(sdc),
        "route_violations": read_metric(paths["logs"] / "5_2_route.json", "detailedroute__route__drc_errors"),
        "flow_setup_slack_ns": read_metric(paths["logs"] / "6_report.json", "finish__timing__setup__ws"),
        "flow_hold_slack_ns": read_metric(paths["logs"] / "6_report.json", "finish__timing__hold__ws"),
    }
    for corner in CORNERS:
        for key in CORNER_KEYS:
            name = key.replace("slack_ns", f"slack_{corner}_ns").replace("arrival_", f"arrival_{corner}_")
            figures[name] = corners[corner][key]
    figures["p_arrival_typical_max_ns"] = corners["typical"]["p_arrival_max_ns"]
    return figures, loop_p_delays(corners)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the logic through the OpenROAD flow")
    parser.add_argument("--record", action="store_true", help="write the routed P delays to flow/p_delay.txt")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build")),
                        help="folder for the flow's results")
    options = parser.parse_args(arguments)
    figures, delays = measure(Path(options.work).resolve() / "flow")
    recorded = read_p_delay() if P_DELAY_FILE.exists() and not options.record else None
    if options.record:
        write_p_delay(delays)
        print(f"wrote {P_DELAY_FILE.relative_to(ROOT)}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    if recorded is not None:
        drift = max(abs(delays[corner] - recorded[corner]) for corner in LOOP_P_DELAY)
        print(f"p_delay_drift_ps = {drift * 1e12:.2f}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {sum(u.ru_utime + u.ru_stime for u in usage) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
