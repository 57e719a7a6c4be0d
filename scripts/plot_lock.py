#!/usr/bin/env python3
# Lock transient plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopmeasure  # noqa: E402


def read_step_response(path):
    """Columns time_us, transistor_ps and model_ps of the loop bench's step_response.csv."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "time_us,transistor_ps,model_ps":
        raise ValueError(f"{path} is not a step response table")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != 3 or not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path} holds no usable step response")
    return data[:, 0], data[:, 1], data[:, 2]


def running_mean(values, cycles):
    """Mean over each run of the given number of cycles, which averages out the modulator's phase steps."""
    if cycles < 1 or len(values) < cycles:
        raise ValueError(f"cannot average {len(values)} values over {cycles} cycles")
    return np.convolve(values, np.ones(cycles) / cycles, mode="valid")


def plot_step(path, output, title, cycles=16):
    """Draw the settling run's phase through the reference step with the model's response beside it."""
    print(f"reading {path}", flush=True)
    time_us, transistor, model = read_step_response(path)
    centres = running_mean(time_us, cycles)
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time_us, transistor, linewidth=0.4, color="0.75", label="settling run, each cycle")
    axis.plot(centres, running_mean(transistor, cycles), linewidth=1.2, label=f"settling run, {cycles}-cycle mean")
    axis.plot(centres, running_mean(model, cycles), linewidth=1.2, linestyle="--", label=f"loop model, {cycles}-cycle mean")
    axis.set_xlabel("time, µs")
    axis.set_ylabel("divided-edge lag, ps")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("waveforms", help="step_response.csv, settle.dat or loop.dat from a loop bench run folder")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--target-hz", type=float, default=100e6 * (24 + 2048 / 2**20))
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--bin-ns", type=float, default=100.0)
    parser.add_argument("--title", default="Loop lock transient")
    args = parser.parse_args()
    if args.waveforms.endswith(".csv"):
        plot_step(args.waveforms, args.output, args.title)
        return

    # Read the run
    print(f"reading {args.waveforms}", flush=True)
    waves = loopmeasure.read_waveforms(args.waveforms)
    time = waves["time"]

    # Average the output frequency over fixed bins
    edges = loopmeasure.rising_crossings(time, waves["v(clk_out)"], args.vdd / 2)
    width = args.bin_ns * 1e-9
    centres, errors = [], []
    for start in np.arange(edges[0], edges[-1] - width, width):
        inside = edges[(edges >= start) & (edges < start + width)]
        if len(inside) > 2:
            frequency = (len(inside) - 1) / (inside[-1] - inside[0])
            centres.append((start + width / 2) * 1e6)
            errors.append((frequency - args.target_hz) / args.target_hz * 1e6)

    # Draw frequency error and control voltage
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(centres, errors, ".-", markersize=3)
    top.axhline(0, color="gray", linewidth=0.5)
    top.set_ylabel(f"error, ppm ({args.bin_ns:.0f} ns mean)")
    top.set_yscale("symlog", linthresh=10)
    top.set_title(args.title, fontsize=9)
    # Average vctrl over each reference cycle
    cycle = 10e-9
    bounds = np.arange(time[0], time[-1], cycle)
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (waves["v(vctrl)"][1:] + waves["v(vctrl)"][:-1]))))
    means = np.diff(np.interp(bounds, time, integral)) / cycle
    bottom.plot((bounds[:-1] + cycle / 2) * 1e6, means, linewidth=0.8)
    bottom.set_ylabel("vctrl, V (cycle mean)")
    bottom.set_xlabel("time, µs")
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}", flush=True)


if __name__ == "__main__":
    main()
