#!/usr/bin/env python3
# Spurs on a mismatch sample's own pump curve

import argparse
import re
import shutil
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loopmeasure  # noqa: E402
import model_bench  # noqa: E402
import numpy as np  # noqa: E402
from model import decks, loop, mismatch, modulator, noise, spurs  # noqa: E402

# The pump bench's stimulus sources, replaced by the model deck's offset sequence
STIMULUS = ("vrefin", "vdivin", "vcalin")
VCTRL_V = 0.85

# Grid and transient as in the model's pump deck
CONTROL = """.control
set num_threads=1
option method=trap klu
let vsup = {vdd}
{trim}
alter @vout[dc] = {vctrl}
set wr_singlescale
set wr_vecnames
tran 20p {stop:.4e} 0 {step}
wrdata pump_sample v(ref) v(fdiv) v(up) v(dn) i(vout)
rusage time
.endc
"""


def log(message):
    print(f"[sample] {message}", flush=True)


def read_figures(text):
    """Every 'name = number' line of a log, the last of each name."""
    return {name: float(value) for name, value in re.findall(r"^\s*(\w+) = (\S+)\s*$", text, re.M)
            if re.fullmatch(r"[-+0-9.eE]+", value)}


def sample_deck(bench_deck, vdd, code, reference_edges, offsets):
    """The pump bench's deck of one sample with the model deck's offsets in place of its stimulus and control.

    Every device line stays as it was and in its order, so that the sample's seed draws the same
    mismatch; only sources, which draw none, and the control block change.
    """
    head, control = bench_deck.split("\n.control\n", 1)
    tail = control.split("\n.endc\n", 1)[1]
    kept = [line for line in head.splitlines() if line.split()[:1] and line.split()[0].lower() not in STIMULUS]
    dropped = len(head.splitlines()) - len(kept)
    if dropped != len(STIMULUS):
        raise decks.DeckError(f"found {dropped} of the {len(STIMULUS)} stimulus sources in the bench deck")
    level = f"{{vdd}}"
    half = model_bench.PERIOD_S / 2
    divided = reference_edges + offsets - model_bench.DIVIDED_SOURCE_LEAD_S
    stimulus = [
        f"vrefin refin 0 pwl({model_bench.pwl_text(model_bench.inverted_clock_points(reference_edges, half, level))})",
        f"vdivin divin 0 pwl({model_bench.pwl_text(model_bench.inverted_clock_points(divided, half, level))})",
        "vcalin calin 0 0",
        f"venvelope envelope 0 pwl({model_bench.pwl_text(model_bench.grid_points(reference_edges, reference_edges + offsets))})",
        "renvelope envelope 0 1meg",
        f"bgrid grid 0 v=v(envelope)*sin(6.283185307*{model_bench.GRID_HZ:.3e}*time)",
        "cgrid grid 0 1p",
    ]
    trim = "\n".join(f"alter vtrim{bit} dc = {vdd * (1 - ((code >> bit) & 1)):.4f}" for bit in range(5))
    stop = reference_edges[-1] + model_bench.PERIOD_S - 2e-9
    return "\n".join(kept + stimulus) + "\n" + CONTROL.format(
        vdd=vdd, trim=trim, vctrl=VCTRL_V, stop=stop, step=model_bench.PUMP_STEP) + tail


def model_parameters(figures):
    """The loop parameters of the spur sweep from a model bench log's figures."""
    gain = 1 / (figures["filter_cap_pf"] * 1e-12)
    zero, pole1, pole2 = (2 * np.pi * figures[name] * scale for name, scale in
                          (("filter_zero_khz", 1e3), ("filter_pole1_mhz", 1e6), ("filter_pole2_mhz", 1e6)))
    num = gain * np.array([1 / zero, 1.0])
    den = np.polymul(np.polymul([1 / pole1, 1.0], [1 / pole2, 1.0]), [1.0, 0.0])
    kv = (figures["kv_mhz_per_v_045"] + figures["kv_mhz_per_v_125"]) / 2 * 1e6
    delay = (figures["divider_delay_ps"] + max(figures["static_offset_ps"], 0.0)) * 1e-12
    return loop.LoopParameters(model_bench.REFERENCE_HZ, model_bench.TARGET_HZ / model_bench.REFERENCE_HZ,
                               figures["icp_ua_085"] * 1e-6, kv, figures["pfd_gain"], tuple(num), tuple(den), delay)


def nominal_curve(text):
    """The model bench's logged pump curve at 0.85 V: offsets and charges."""
    points = re.findall(r"pump at 0\.85 V: offset\s+(\S+) ps, PFD net width\s+\S+ ps, charge\s+(\S+) fC", text)
    if len(points) != model_bench.OFFSETS_S.size:
        raise decks.DeckError(f"model log holds {len(points)} points of the 0.85 V curve, not {model_bench.OFFSETS_S.size}")
    values = np.array(points, dtype=float)
    return values[:, 0] * 1e-12, values[:, 1] * 1e-15


def main():
    parser = argparse.ArgumentParser(description="Spur sweep and pump jitter term on one pump bench sample's own curve")
    parser.add_argument("sample", type=Path, help="the pump bench's run folder of the sample (run.sp, cells.spice, run.log)")
    parser.add_argument("model_log", type=Path, help="the model bench's log at the same corner")
    parser.add_argument("out", type=Path, help="folder for the sample's deck and waveforms")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--jitter", action="store_true", help="also the pump curve's share of the jitter")
    args = parser.parse_args()
    started = time.process_time()

    # Read the sample's code and mismatch, and the model's loop at the corner
    bench = read_figures((args.sample / "run.log").read_text())
    code, worst_pct = int(bench["trim_code"]), bench["static_mismatch_pct"]
    model_text = args.model_log.read_text()
    params = model_parameters(read_figures(model_text))
    log(f"sample {args.sample.name}: code {code}, static mismatch {bench['static_mismatch_pct_045']:+.2f} / "
        f"{bench['static_mismatch_pct_085']:+.2f} / {bench['static_mismatch_pct_125']:+.2f} % at 0.45 / 0.85 / 1.25 V")

    # Run the sample's own deck with the model's offsets at its trimmed code
    args.out.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.sample / "cells.spice", args.out / "cells.spice")
    reference_edges = model_bench.FIRST_EDGE_S + model_bench.PERIOD_S * np.arange(model_bench.OFFSETS_S.size)
    deck = sample_deck((args.sample / "run.sp").read_text(), args.vdd, code, reference_edges, model_bench.OFFSETS_S)
    decks.run_ngspice(deck, args.out, "sample_pump", log)
    waves = loopmeasure.read_waveforms(args.out / "pump_sample")
    curve = model_bench.curve_from_waves(waves, model_bench.cycle_windows(reference_edges), args.vdd, "i(vout)", True)
    for offset, charge in zip(curve["offset_s"], curve["charge_c"]):
        log(f"sample curve: offset {offset * 1e12:8.1f} ps, charge {charge * 1e15:9.3f} fC")
    own = mismatch.curve_mismatch(curve["offset_s"], curve["charge_c"])
    print(f"sample_curve_mismatch_pct = {own * 100:.2f}")
    print(f"sample_reset_ps = {curve['reset_s'] * 1e12:.1f}")

    # Sweep the sample's curve beside the nominal one scaled to the sample's worst figure
    offsets, charges = nominal_curve(model_text)
    nominal = model_bench.charge_curve(offsets, charges)
    signed, magnitude, nominal_own = mismatch.signed_curves(nominal, offsets, charges, abs(worst_pct))
    log(f"nominal curve's own mismatch {nominal_own * 100:+.2f} %, scaled to {magnitude * 100:.2f} % each way")
    curves = {"sample": model_bench.charge_curve(curve["offset_s"], curve["charge_c"]), "nominal": nominal, **signed}
    spurs.sweep(params, curves, ("sample",))
    if args.jitter:
        moduli = 24 + modulator.simulate(24, 2048, noise.CYCLE_WARMUP + noise.CYCLE_RECORD)[0]
        for name, charge in curves.items():
            print(f"jitter_pump_nonlinearity_{name}_ps = {noise.nonlinearity_jitter_s(params, moduli, charge) * 1e12:.4f}")
    print(f"sample_cpu_minutes = {(time.process_time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.DeckError, loopmeasure.MeasureError, ValueError, KeyError) as error:
        print(f"[sample] error: {error}", flush=True)
        sys.exit(1)
