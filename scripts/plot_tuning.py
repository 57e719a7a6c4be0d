#!/usr/bin/env python3
# Tuning curve plot

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
BANDS = 16
VCTRL_ENDS = (0.45, 1.25)
DEFAULT_LOG = "build/signoff/synth.sim.osc/spec/osc/{corner}/run.log"
VALUE = re.compile(r"^(f_lo_b|f_hi_b)(\d+)\s*=\s*(\S+)\s*$")


def read_band_edges(text, source="log"):
    # Collect every band's frequency at both ends of the control range
    low, high = {}, {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if not match:
            continue
        name, band, value = match.groups()
        try:
            frequency = float(value)
        except ValueError:
            raise ValueError(f"{source}: unreadable value in '{line.strip()}'")
        (low if name == "f_lo_b" else high)[int(band)] = frequency

    # Refuse a partial or implausible sweep
    missing = [k for k in range(BANDS) if k not in low or k not in high]
    if missing:
        raise ValueError(f"{source}: no band edges for bands {missing}")
    for k in range(BANDS):
        if not 1.0 < low[k] < high[k] < 5.0:
            raise ValueError(f"{source}: band {k} edges {low[k]} and {high[k]} GHz are not a rising curve")
    return [low[k] for k in range(BANDS)], [high[k] for k in range(BANDS)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", nargs="?", default="doc/tuning_curves.png")
    parser.add_argument("--log", action="append", default=[], metavar="CORNER=PATH",
                        help="osc bench run log of one corner (default: the signoff sim run folder)")
    parser.add_argument("--run", default="osc bench, signoff sim",
                        help="name of the runs, printed under the plot")
    args = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read the three corners
    logs = {corner: Path(DEFAULT_LOG.format(corner=corner)) for corner in CORNERS}
    for item in args.log:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path:
            sys.exit(f"error: --log wants CORNER=PATH with CORNER in {CORNERS}, not '{item}'")
        logs[corner] = Path(path)
    curves = {}
    for corner, path in logs.items():
        print(f"reading {corner} from {path}", flush=True)
        if not path.is_file():
            sys.exit(f"error: {path} is missing; run the osc bench at {corner} first")
        try:
            curves[corner] = read_band_edges(path.read_text(), str(path))
        except ValueError as error:
            sys.exit(f"error: {error}")

    # Draw one panel per corner
    figure, axes = plt.subplots(1, 3, sharey=True, figsize=(7.5, 3.2), dpi=90)
    for axis, corner in zip(axes, CORNERS):
        low, high = curves[corner]
        for k in range(BANDS):
            axis.plot(VCTRL_ENDS, (low[k], high[k]), color=plt.cm.viridis(k / (BANDS - 1)), linewidth=1)
        axis.axhspan(2.40, 2.50, color="0.85", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl, V", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("frequency, GHz", fontsize=8)
    figure.text(0.5, 0.01, f"16 bands, band 0 on top; grey: 2.40 to 2.50 GHz. Schematic, {args.run}.",
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(args.output)
    print(f"wrote {args.output}", flush=True)


if __name__ == "__main__":
    main()
