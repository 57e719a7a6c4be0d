#!/usr/bin/env python3
# Phase noise by source

import argparse
import sys
from pathlib import Path

import numpy as np

LABELS = {
    "oscillator": "oscillator devices (ISF)",
    "oscillator_tail": "oscillator tail current",
    "pump": "pump and PFD",
    "filter": "filter and tuning resistors",
    "reference": "reference (-150 dBc/Hz assumed) and buffer",
    "divider": "divider (bound)",
    "modulator": "modulator",
    "pump_nonlinearity": "pump nonlinearity",
}


def read_csv(path):
    """Columns of the phase-noise CSV that the model bench writes, by name."""
    path = Path(path)
    names = path.read_text().splitlines()[0].split(",")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if names[0] != "frequency_hz" or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} is not a phase-noise table")
    return {name: data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="Plot the output phase noise by source")
    parser.add_argument("csv", help="phase_noise.csv from a model bench run")
    parser.add_argument("--run", required=True, help="name of the run, printed on the plot")
    parser.add_argument("--out", default="doc/phase_noise.png")
    args = parser.parse_args()

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Read the run and sum the sources
    table = read_csv(args.csv)
    frequency = table.pop("frequency_hz")
    total = sum(table.values())
    print(f"[plot] {len(table)} sources over {frequency[0]:.0f} Hz to {frequency[-1] / 1e6:.0f} MHz", flush=True)

    # Draw L(f) = S_phi / 2 for each source and the total
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=90)
    for name, values in table.items():
        level = 10 * np.log10(np.maximum(values, 1e-30) / 2)
        axes.semilogx(frequency, level, linewidth=1.2, label=LABELS.get(name, name))
    axes.semilogx(frequency, 10 * np.log10(total / 2), "k", linewidth=2.0, label="total")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset from 2.4002 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Output phase noise by source, ss, fraction 1/512, estimate\n{args.run}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left", ncol=2)
    figure.tight_layout()
    figure.savefig(args.out)
    size = Path(args.out).stat().st_size
    print(f"[plot] wrote {args.out}, {size / 1024:.0f} kB", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
