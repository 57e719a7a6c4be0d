#!/usr/bin/env python3
# Transistor loop bench

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loopmeasure  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REFERENCE_HZ = 100e6
INTEGER = 24
FRACTION = 2048
TARGET_HZ = REFERENCE_HZ * (INTEGER + FRACTION / 2**20)
STEP = "8p"
PHASE_ERROR_S = 200e-12

# Band and trim presets for the target at each corner, read off the osc and pump benches
PRESETS = {
    "tt": {"band": 9, "trim": 14, "vctrl": 0.90},
    "ss": {"band": 4, "trim": 14, "vctrl": 0.85},
    "ff": {"band": 15, "trim": 13, "vctrl": 0.85},
}

# Whole transistor loop, or the settling run with the ten-cycle run where the whole run is too long
FORM = "split"
SETTLE_STEP = "100p"
TEN_CYCLES_S = 100e-9
DIVIDER_DELAY_S = 0.6e-9
RESET_RELEASE_S = 3.05e-9

# Step the modulator past its first carries at reset, so that ten cycles see the modulus move
WARMUP_STEPS = 40

# Modulus register clock-to-Q at each corner (kit dfrtp_1 into buf_2), less half the bridge's 80 ps edge
P_DELAY_S = {"tt": 200e-12, "ss": 300e-12, "ff": 150e-12}

# Start with both phase-detector flops clear, so that the operating point leaves no pump pulse pending
PFD_CLEAR = "v({top}xpfd.qup)=0 v({top}xpfd.qdn)=0 v({top}xpfd.kill)=0"

# Open-loop preset run: two vctrl plateaus, frequency read in the second half of each
PRESET_STOP_S = 300e-9
PLATEAU_S = 150e-9
PLATEAU_OFFSET_V = 0.05


def log(message):
    print(f"[loop] {message}", flush=True)


def bits(value, width):
    return ["tie_hi" if (value >> index) & 1 else "tie_lo" for index in reversed(range(width))]


def write_stdcells(netlist, folder):
    """Copy the kit's cell netlist less the cells that the signoff netlist already defines."""
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", netlist.read_text(), re.M | re.I))
    kept, skip = [], False
    for line in STDCELLS.read_text().splitlines():
        match = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
        if match:
            skip = match.group(1) in defined
        if not skip:
            kept.append(line)
        if re.match(r"\s*\.ends", line, re.I):
            skip = False
    path = folder / "stdcells.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def build_cosim(folder, top, wrapper, extra=()):
    """Compile a cosimulation wrapper around the modulator for this run."""
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top, f"-P{top}.INT={INTEGER}", f"-P{top}.FRAC={FRACTION}",
               *extra, str(ROOT / "rtl/lfsr.sv"), str(ROOT / "rtl/modulator.sv"), str(wrapper)]
    subprocess.run(command, check=True)
    return output


def render(template, fields):
    text = template
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise SystemExit(f"loop deck has unfilled fields {sorted(set(left))}")
    return text


def run_ngspice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    started = time.time()
    with open(folder / f"{name}.log", "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|simulation\(s\) aborted|Timestep too small", text, re.M):
        raise SystemExit(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    log(f"{name} finished in {time.time() - started:.0f} s")


def count_errors(waves, vdd, start, stop):
    """Oscillator cycles in each divided cycle against the modulator model's moduli."""
    from model import modulator

    clock = loopmeasure.rising_crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    divided = loopmeasure.rising_crossings(waves["time"], waves["v(fdiv)"], vdd / 2)
    divided = divided[(divided > start) & (divided < stop)]
    counts = [int(np.count_nonzero((clock > a) & (clock <= b))) for a, b in zip(divided[:-1], divided[1:])]
    moduli = 16 + modulator.simulate(INTEGER, FRACTION, 4096)[1]
    text = "".join(chr(ord("A") + m - 16) for m in moduli)
    found = "".join(chr(ord("A") + c - 16) if 16 <= c <= 31 else "?" for c in counts)
    return counts, (0 if found and found in text else len(counts))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=["full", "split"], default=FORM)
    parser.add_argument("--stop-us", type=float, default=4.0)
    parser.add_argument("--window-us", type=float, default=1.0)
    args = parser.parse_args()

    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    preset = PRESETS[corner]
    log(f"corner {corner}, {vdd} V, target {TARGET_HZ / 1e6:.6f} MHz, band {preset['band']}, "
        f"trim {preset['trim']}, {args.form} form")

    loop_deck = (ROOT / "benches/loop.sp").read_text()
    fields = {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": write_stdcells(netlist, folder), "ROOT": ROOT,
        "VDD": vdd, "VTH": vdd / 2, "VVP": build_cosim(folder, "loop_cosim", ROOT / "benches/loop_cosim.sv", [f"-Ploop_cosim.WARMUP={WARMUP_STEPS}"]),
        "BAND": " ".join(bits(preset["band"], 4)), "TRIM": " ".join(bits(preset["trim"], 5)),
        "P_DELAY": f"{P_DELAY_S[corner]:.3e}", "RST_RELEASE": f"{RESET_RELEASE_S - 50e-12:.3e}", "RST_RELEASE_END": f"{RESET_RELEASE_S + 50e-12:.3e}", "STEP": STEP,
    }
    kick = "v(xtop.tankp)={0} v(xtop.tankn)={1} {2}".format(vdd + 0.05, vdd - 0.05, PFD_CLEAR.format(top="xtop."))

    # Find the vctrl that gives the target, open loop on the whole netlist
    low, high = preset["vctrl"] - PLATEAU_OFFSET_V, preset["vctrl"] + PLATEAU_OFFSET_V
    force = f"vforce vctrl 0 pwl(0 {low} {PLATEAU_S} {low} {PLATEAU_S + 1e-9} {high} {PRESET_STOP_S} {high})"
    deck = render(loop_deck, fields | {
        "REF_DELAY": "2n", "STOP": f"{PRESET_STOP_S}", "DATA": "preset.dat", "FORCE": force,
        "INITIAL": f"{kick} v(xtop.c1top)={preset['vctrl']}"})
    run_ngspice(deck, folder, "preset")
    waves = loopmeasure.read_waveforms(folder / "preset.dat")
    time_s, clock = waves["time"], waves["v(clk_out)"]
    f_low = loopmeasure.mean_frequency(time_s, clock, vdd / 2, PLATEAU_S / 2, PLATEAU_S)
    f_high = loopmeasure.mean_frequency(time_s, clock, vdd / 2, PLATEAU_S + PLATEAU_S / 2, PRESET_STOP_S)
    gain = (f_high - f_low) / (high - low)
    vctrl = low + (TARGET_HZ - f_low) / gain
    log(f"open loop: {f_low / 1e6:.3f} MHz at {low:.3f} V, {f_high / 1e6:.3f} MHz at {high:.3f} V, "
        f"gain {gain / 1e6:.1f} MHz/V, preset {vctrl:.4f} V")
    if not 0.3 < vctrl < 1.5:
        raise SystemExit(f"preset vctrl {vctrl:.3f} V is outside the pump's range; band {preset['band']} is wrong here")

    # Place the reference 200 ps ahead of the divided clock
    edges = loopmeasure.rising_crossings(time_s, waves["v(fdiv)"], vdd / 2)
    edges = edges[edges > 20e-9]
    if len(edges) == 0:
        raise SystemExit("no divided-clock edge in the preset run")
    reference_delay = (edges[0] - PHASE_ERROR_S) % 10e-9
    initial = f"v(vctrl)={vctrl:.5f} v(xtop.c1top)={vctrl:.5f}"
    stop = args.stop_us * 1e-6
    start = stop - args.window_us * 1e-6

    if args.form == "full":
        # Close the loop on transistors
        deck = render(loop_deck, fields | {
            "REF_DELAY": f"{reference_delay:.4e}", "STOP": f"{stop}", "DATA": "loop.dat", "FORCE": "",
            "INITIAL": f"{kick} {initial}"})
        run_ngspice(deck, folder, "loop")
        settled = loopmeasure.read_waveforms(folder / "loop.dat")
        powered, power_start, power_stop = settled, start, stop
    else:
        # Settle with the oscillator and divider fitted to the open-loop run
        volts = [0.0, low, high, vdd]
        hertz = [f_low + gain * (volt - low) for volt in volts]
        first_edge = np.ceil(RESET_RELEASE_S * TARGET_HZ) / TARGET_HZ + DIVIDER_DELAY_S
        settle_deck = (ROOT / "benches/settle.sp").read_text()
        deck = render(settle_deck, fields | {
            "REF_DELAY": f"{(first_edge - PHASE_ERROR_S) % 10e-9:.4e}", "STOP": f"{stop}",
            "DATA": "settle.dat", "STEP": SETTLE_STEP, "DIV_DELAY": f"{DIVIDER_DELAY_S:.3e}",
            "VVP": build_cosim(folder, "settle_cosim", ROOT / "benches/settle_cosim.sv"),
            "CNTL": " ".join(f"{volt:.4f}" for volt in volts), "FREQ": " ".join(f"{value:.6e}" for value in hertz),
            "INITIAL": f"{PFD_CLEAR.format(top='')} v(vctrl)={vctrl:.5f} v(c1top)={vctrl:.5f}"})
        run_ngspice(deck, folder, "settle")
        settled = loopmeasure.read_waveforms(folder / "settle.dat")

        # Run ten reference cycles on transistors alone, from lock, once with the reference ahead and once behind
        short = TEN_CYCLES_S + 20e-9
        moves, lags = {}, {}
        for name, shift in (("ahead", -PHASE_ERROR_S), ("behind", PHASE_ERROR_S)):
            deck = render(loop_deck, fields | {
                "REF_DELAY": f"{(edges[0] + shift) % 10e-9:.4e}", "STOP": f"{short}", "DATA": f"cycles_{name}.dat",
                "FORCE": "", "INITIAL": f"{kick} {initial}"})
            run_ngspice(deck, folder, f"cycles_{name}")
            record = loopmeasure.read_waveforms(folder / f"cycles_{name}.dat")
            counts, errors = count_errors(record, vdd, 20e-9, short)
            lags[name] = loopmeasure.phase_error(record["time"], record["v(ref_in)"], record["v(fdiv)"], vdd / 2,
                                                 20e-9, short)
            before, after = np.interp([20e-9, short], record["time"], record["v(vctrl)"])
            moves[name] = after - before
            log(f"ten cycles, reference {name}: counts {counts}, divided clock lags by {lags[name] * 1e12:+.1f} ps "
                f"on average, vctrl moved {moves[name] * 1e3:+.2f} mV")
            print(f"count_errors_{name} = {errors}")
            print(f"cycles_lag_{name}_ps = {lags[name] * 1e12:.2f}")
            if name == "ahead":
                powered, power_start, power_stop = record, 20e-9, short

        # Compare the two runs, so that the start-up transient that both share cancels
        correction = moves["ahead"] - moves["behind"]
        right = correction * (lags["ahead"] - lags["behind"]) > 0
        log(f"correction {correction * 1e3:+.2f} mV for {(lags['ahead'] - lags['behind']) * 1e12:+.1f} ps more lag, "
            f"{'the right' if right else 'the wrong'} sign")
        print(f"correction_mv = {correction * 1e3:.3f}")
        print(f"correction_right = {int(right)}")

    # Measure the last window
    frequency = loopmeasure.mean_frequency(settled["time"], settled["v(clk_out)"], vdd / 2, start, stop)
    phase = loopmeasure.phase_error(settled["time"], settled["v(ref_in)"], settled["v(fdiv)"], vdd / 2, start, stop)
    power = loopmeasure.mean_power(
        powered["time"], {"vdda": powered["i(vdda_supply)"], "vddd": powered["i(vddd_supply)"]},
        {"vdda": vdd, "vddd": vdd}, power_start, power_stop)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"freq_hz = {frequency:.3f}")
    print(f"freq_error_ppm = {loopmeasure.freq_error_ppm(frequency, TARGET_HZ):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"phase_error_ps = {phase * 1e12:.2f}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"cpu_minutes = {cpu / 60:.1f}")


if __name__ == "__main__":
    main()
