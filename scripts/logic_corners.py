#!/usr/bin/env python3
# Loop model parameters from the block bench logs

import argparse
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Supply and passive corners; the filter's corner factors are the design's stated spreads, not a bench figure
SUPPLY = {"tt": 1.8, "ss": 1.71, "ff": 1.89}
RESISTOR_FACTOR = {"tt": 1.0, "ss": 1.18, "ff": 0.82}
CAPACITOR_FACTOR = {"tt": 1.0, "ss": 1.11, "ff": 0.89}

# Filter and tuning input as drawn in the filter and tune netlists
C1, R1, C2 = 68e-12, 17.5e3, 1e-12
R_TUNE, C_TUNE = 5e3, 1.5e-12

# PFD and pump design values
RESET_WIDTH = 200e-12
WINDOW = 1.5e-9
TRIM_UNIT_WIDTH = 0.48
UP_WIDTH_AT_CODE_16 = 39.2 + 7.68


def read_figures(path):
    """name = value lines of an ngspice log, last value wins."""
    figures = {}
    pattern = re.compile(r"^([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)\s*$")
    for line in Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def zero_crossing(path):
    """Zero-charge code and charge per code, interpolated between the two search trials that straddle zero."""
    trials = {}
    for match in re.finditer(r"^trial code (\d+): ([-+0-9.eE]+) C", Path(path).read_text(), re.MULTILINE):
        trials[int(match.group(1))] = float(match.group(2))
    below = [code for code, charge in trials.items() if charge <= 0]
    above = [code for code, charge in trials.items() if charge > 0]
    if not below or not above:
        raise ValueError(f"{path}: the search trials do not straddle zero charge")
    low, high = max(below), min(above)
    if high <= low:
        raise ValueError(f"{path}: the trial charges do not rise with the code")
    slope = (trials[high] - trials[low]) / (high - low)
    return low - trials[low] / slope, slope


def corner_parameters(corner, osc_log, pump_log):
    osc = read_figures(osc_log)
    pump = read_figures(pump_log)
    try:
        low = [osc[f"f_lo_b{band}"] * 1e9 for band in range(16)]
        high = [osc[f"f_hi_b{band}"] * 1e9 for band in range(16)]
        at_vmid = {str(band): osc[f"f_vmid_b{band}"] * 1e9 for band in (0, 15)}
        up, down, code = pump["iup_ua"] * 1e-6, pump["idn_ua"] * 1e-6, int(pump["trim_code"])
    except KeyError as missing:
        raise ValueError(f"{corner}: {missing} not in the bench logs") from None

    zero_code, charge_per_code = zero_crossing(pump_log)

    # Static mismatch at the bench's code, with each trim code worth its share of the UP source
    step = up * TRIM_UNIT_WIDTH / UP_WIDTH_AT_CODE_16 / down
    mismatch = up / down - 1 + step * (code - 16)
    vdd = SUPPLY[corner]
    return {
        "corner": corner,
        "sources": [f"signoff sim signoff/synth.toml osc --corner {corner} (f_lo_b*, f_hi_b*, f_vmid_b0, f_vmid_b15)",
                    f"signoff sim signoff/synth.toml pump --corner {corner} --samples 0 "
                    f"(iup_ua, idn_ua, trim_code, trial charges)"],
        "generator": "scripts/logic_corners.py",
        "band_low_hz": low,
        "band_high_hz": high,
        "band_at_vmid_hz": at_vmid,
        "vdd": vdd,
        "vmid": vdd / 2,
        "icp": down,
        "up_mismatch": round(mismatch, 5),
        "zero_code": round(zero_code, 3),
        "charge_per_code": charge_per_code,
        "bench_trim_code": code,
        "trim_step": round(step, 5),
        "reset_width": RESET_WIDTH,
        "window": WINDOW,
        "c1": C1 * CAPACITOR_FACTOR[corner],
        "r1": R1 * RESISTOR_FACTOR[corner],
        "c2": C2 * CAPACITOR_FACTOR[corner],
        "r_tune": R_TUNE * RESISTOR_FACTOR[corner],
        "c_tune": C_TUNE * CAPACITOR_FACTOR[corner],
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=sorted(SUPPLY))
    parser.add_argument("osc_log")
    parser.add_argument("pump_log")
    options = parser.parse_args(arguments)
    parameters = corner_parameters(options.corner, options.osc_log, options.pump_log)
    output = ROOT / "tests" / "cases" / f"logic_{options.corner}.json"
    output.write_text(json.dumps(parameters, indent=2) + "\n")
    print(f"wrote {output.relative_to(ROOT)}: trim code {parameters['bench_trim_code']}, "
          f"mismatch {parameters['up_mismatch'] * 100:+.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
