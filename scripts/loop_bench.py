#!/usr/bin/env python3
# Transistor loop bench

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import flow_bench  # noqa: E402
import loopmeasure  # noqa: E402
import numpy as np  # noqa: E402
from scipy import optimize  # noqa: E402
from model import decks  # noqa: E402
from model.decks import render, write_stdcells  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_HZ = 100e6
INTEGER = 24
FRACTION = 2048
TARGET_HZ = REFERENCE_HZ * (INTEGER + FRACTION / 2**20)
STEP = "8p"

# Ten cycles on transistors start this far from lock, so that a dead pump cannot pass their correction check
PHASE_ERROR_S = 200e-12
# Runs side by side; LOOP_PARALLEL_RUNS=1 keeps the bench on one core while other work shares the machine
PARALLEL_RUNS = int(os.environ.get("LOOP_PARALLEL_RUNS", "3"))

# Band, trim and vctrl guess for the target at each corner, read off the osc and pump benches. The guess sits
# just below the preset that the runs found (1.047, 0.889 and 0.929 V), so that the two plateaus straddle it
# rather than extrapolate the fitted line.
PRESETS = {
    "tt": {"band": 9, "trim": 17, "vctrl": 1.04},
    "ss": {"band": 3, "trim": 12, "vctrl": 0.87},
    "ff": {"band": 15, "trim": 20, "vctrl": 0.91},
}

# Settling run and ten-cycle run; the settling run's first divided edge comes after the hold
SETTLE_STEP = "50p"
SETTLE_TRTOL = 7
SETTLE_FIRST_EDGE_S = 14e-9
# Delays of the pin sources to the PFD's pins at tt: the reference's from the start of its drive's 100 ps ramp
# through its kit inverters, and the divided clock's from the middle of its table's ramp, one output cycle long,
# through the settling deck's 1 kohm and 20 fF and the TSPC output stage. The second is the 252 ps of a 100 ps
# ramp plus the 70 ps by which the open-loop zero at tt lay beyond the model's. The settling deck finds its own
# zero-charge lag, so these constants only place its trials.
FDIV_BUFFER_S = 0.32e-9
REF_BUFFER_S = 0.136e-9
CYCLES_REF_BUFFER_S = 0.136e-9
CYCLES_STOP_S = 115e-9

# Settling run: lock read over the window, then a step of the reference phase and the comparison after it
SETTLE_STOP_S = 2.5e-6
LOCK_WINDOW_S = (0.2e-6, 1.2e-6)
STEP_AFTER_S = 1.2e-6
REFERENCE_STEP_S = 200e-12

# Skip the modulator's first 1080 outputs in the settling run. Started at the open-loop zero, the loop still
# carries a transient from its filter starting at rest against the modulator's last few charges, which the
# lock window reads at about 0.5 ppm a ps of start phase. From this output on the model reads within 1.8 ppm
# over the window with Kv x0.8 and x1.25, the filter at tt and ff, and pumps with 10 % mismatch or a 20 ps
# dead zone; from most other outputs it reads 4 to 9 ppm.
SETTLE_WARMUP = 1080

# Open-loop runs of the settling deck for its zero-charge lag, about the lag that cancels the modulator's mean
# phase over the cycles read, which follow the first
OFFSET_LAGS_S = (-40e-12, 40e-12)
OFFSET_CYCLES = 16
OFFSET_WINDOW_S = (3e-9, 7e-9)

RESET_RELEASE_S = 3.05e-9

# Hold vctrl while the tank's swing and the varactors' charge settle, so that only the phase step remains.
# The varactors draw charge through the tuning input as the swing builds up, which a W=1 gate could not
# supply: vctrl fell about 140 mV during a 6 ns hold (ten-cycle run, tt).
HOLD_S = 10e-9

# Step the modulator 14 times as reset releases. The ten cycles after the hold then count moduli 25 22 25 24
# 25 22 26 22 26 22, whose phase about the mean spacing averages +0.1 period, so the 200 ps step sets the
# sign of the correction.
WARMUP_STEPS = 14

# The modulus bits follow fdiv by the routed logic's delay from its fdiv pin to its P pins (flow/p_delay.txt,
# from the OpenROAD flow), less half the bridge's 80 ps edge. The deck's buf_2 on fdiv and on each P bit add
# their own delay on top, so P changes a little later than routed, toward the late edge of the divider's window.
BRIDGE_HALF_EDGE_S = 40e-12


def p_delay(corner):
    return flow_bench.read_p_delay()[corner] - BRIDGE_HALF_EDGE_S


# Start with both phase-detector flops clear, so that the operating point leaves no pump pulse pending: in the
# whole netlist through the pfd cell's nets, in the settling deck through the nets of its pfd_core. The arming
# nodes start low too, the one state that agrees with a clear flop whatever the clock's level: at ff the whole
# netlist's operating point failed gmin and source stepping with them left free.
PFD_CLEAR = ("v(xtop.xpfd.qup)=0 v(xtop.xpfd.qdn)=0 v(xtop.xpfd.xcore.qbup)={high} "
             "v(xtop.xpfd.xcore.qbdn)={high} v(xtop.xpfd.xcore.armup)=0 v(xtop.xpfd.xcore.armdn)=0")
PFD_CORE_CLEAR = "v(pfd_qup)=0 v(pfd_qdn)=0 v(xpfd.qbup)={high} v(xpfd.qbdn)={high} v(xpfd.armup)=0 v(xpfd.armdn)=0"

# Divider state for the operating point, as in the divider bench. With the clocks static each flop loop
# has only a metastable DC solution, and at ff the preset run's operating point failed source stepping
# without it after the TSPC output stages grew to 3/6 um. The CML cell's state puts its output, the first
# TSPC cell's clock, high, so that cell's y nodes start as a high clock leaves them; the later cells see
# their clocks low. The TSPC states are guesses (.nodeset), not forced: forced, they held the first cell
# against its own clock, and at ff the ten-cycle run then failed source stepping with the 4/8 um stages.
CML_STATE = ("v({cell}.mxp)={high} v({cell}.mxn)={low} v({cell}.xp)={high} v({cell}.xn)={low} "
             "v({cell}.mzp)={low} v({cell}.mzn)={high} v({cell}.zp)={low} v({cell}.zn)={high}")
TSPC_STATE_CLOCK_HIGH = ("v({cell}.fxx)=0 v({cell}.fxy)=0 v({cell}.xb)={high} v({cell}.fzx)={high} v({cell}.fzy)=0 "
                         "v({cell}.zb)={high} v({cell}.fmx)={high} v({cell}.fmy)={high} v({cell}.mb)={high}")
TSPC_STATE = ("v({cell}.fxx)=0 v({cell}.fxy)={high} v({cell}.xb)={high} v({cell}.fzx)={high} v({cell}.fzy)={high} "
              "v({cell}.zb)={high} v({cell}.fmx)={high} v({cell}.fmy)=0 v({cell}.mb)={high}")

# Open-loop preset run: two vctrl plateaus, frequency and mean vtune read in each window
# The first window starts once the tank's swing and frequency have settled from the kick (9 ns at tt)
PLATEAU_S = 16e-9
PRESET_STOP_S = 2 * PLATEAU_S
PRESET_WINDOWS = ((9e-9, PLATEAU_S), (PLATEAU_S + 3e-9, PRESET_STOP_S))
PLATEAU_OFFSET_V = 0.03

# Modulator in Icarus on the divided clock, its modulus bits through kit buffers. The preset run keeps it
# too: without its event nodes the mean step grew from about 6.8 to 7.8 ps, the tank's trapezoidal slowing
# grew, and the preset run read 180 ppm below the closed runs' step at the same vtune (tt).
MODULATOR = """* modulator in Icarus, on the divided clock
.model fdiv_adc adc_bridge(in_low=@VTH@ in_high=@VTH@ rise_delay=1p fall_delay=1p)
.model p_dac dac_bridge(out_low=0 out_high=@VDD@ out_undef=@VTH@ t_rise=80p t_fall=80p input_load=1e-15)
.model modulator_model d_cosim(simulation="ivlng" sim_args=["@VVP@"] delay=@P_DELAY@)
vrst rst_src 0 pwl(0 0 @RST_RELEASE@ 0 @RST_RELEASE_END@ {vdd})
aadc [fdiv_buf rst_src] [fdiv_d rst_d] fdiv_adc
amod [rst_d fdiv_d] [p3_d p2_d p1_d p0_d] modulator_model
adac [p3_d p2_d p1_d p0_d] [p3_raw p2_raw p1_raw p0_raw] p_dac
xfdiv_buf fdiv 0 0 vlogic vlogic fdiv_buf sky130_fd_sc_hd__buf_2
xp3_buf p3_raw 0 0 vlogic vlogic p3 sky130_fd_sc_hd__buf_2
xp2_buf p2_raw 0 0 vlogic vlogic p2 sky130_fd_sc_hd__buf_2
xp1_buf p1_raw 0 0 vlogic vlogic p1 sky130_fd_sc_hd__buf_2
xp0_buf p0_raw 0 0 vlogic vlogic p0 sky130_fd_sc_hd__buf_2"""

# Optional step control of the settling run, from before the deck set chgtol. At the 100 ps limit and the default
# chgtol, ngspice's truncation check let the phase detector's gates switch within one or two 70 ps steps, which
# left its edges 43 to 57 ps late against a 5 ps grid (tt). Copies of the nodes on its ref and fdiv paths, gated to
# the windows round each rising edge, sit on 1 pF each, so that their own truncation check sets the step there.
# Over the whole tt run it took 41.8 CPU minutes, more than halving the step (28.1). The deck's chgtol of 0.1 fC now
# does the same for every node, so the bench runs without the copies; --settle-sense still adds them. The step
# limit stays at 100 ps or below either way, since a longer step can cross the divided ramp.
SENSE_NODES = (["ref_b", "ref_in", "fdiv_raw", "fdiv", "up", "dn", "upb", "dnb"]
               + [f"pfd_{node}" for node in ("clkup", "clkdn", "qup", "qdn")]
               + [f"xpfd.{node}" for node in ("calb", "calon", "selup", "seldn", "armup", "armdn", "qbup", "qbdn",
                                              "rstn", "rst", "upn", "dnn")]
               + [f"xpump.{node}" for node in ("upl", "upm", "dnh", "dnm")])
SENSE_REF_WINDOW_S = (0.1e-9, 1.5e-9)
SENSE_FDIV_WINDOW_S = (0.33e-9, 1.5e-9)
SENSE_RAMP_S = 0.5e-9

# Correction judged undecided below this mean lag
LEAST_LAG_S = 50e-12


BenchError = decks.DeckError


def log(message):
    print(f"[loop] {message}", flush=True)


def bits(value, width):
    return ["tie_hi" if (value >> index) & 1 else "tie_lo" for index in reversed(range(width))]


def build_cosim(folder, top, wrapper, extra=()):
    """Compile a cosimulation wrapper around the modulator for this run."""
    output = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output), "-s", top, f"-P{top}.INT={INTEGER}", f"-P{top}.FRAC={FRACTION}",
               *extra, str(ROOT / "rtl/reset_sync.sv"), str(ROOT / "rtl/lfsr.sv"),
               str(ROOT / "rtl/modulator.sv"), str(wrapper)]
    subprocess.run(command, check=True)
    return output


def hold(volts, vdd):
    """Bench fixture that holds vctrl through a kit transmission gate until HOLD_S."""
    return "\n".join([
        "* vctrl hold: a kit transmission gate from a bench source, opened through kit inverters",
        f"vhold_src hold_src 0 {volts:.5f}",
        f"vhold_ctl hold_ctl 0 pwl(0 {vdd} {HOLD_S:.3e} {vdd} {HOLD_S + 100e-12:.3e} 0)",
        "xhold_inv1 hold_ctl 0 0 vlogic vlogic hold_off sky130_fd_sc_hd__inv_2",
        "xhold_inv2 hold_off 0 0 vlogic vlogic hold_on sky130_fd_sc_hd__inv_2",
        "xhold_n hold_src hold_on vctrl 0 sky130_fd_pr__nfet_01v8 W=30 L=0.15 nf=3 ad=4.35 as=5.8 pd=32.9 ps=43.87",
        "xhold_p hold_src hold_off vctrl vlogic sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=3 ad=4.35 as=5.8 pd=32.9 ps=43.87",
    ])


def run_ngspice(deck, folder, name):
    """Run one deck in its own folder on one thread and return its CPU seconds."""
    work = folder / name
    work.mkdir(parents=True, exist_ok=True)
    log(f"{name} started")
    return decks.run_ngspice(deck, work, name, log)[1]


def run_side_by_side(jobs):
    """Run (deck, folder, name) jobs at most PARALLEL_RUNS at once; return CPU seconds by name."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = {name: pool.submit(run_ngspice, deck, folder, name) for deck, folder, name in jobs}
        return {name: future.result() for name, future in futures.items()}


def model_moduli(count=4096, skip=0):
    from model import modulator

    return 16 + np.asarray(modulator.simulate(INTEGER, FRACTION, count + skip)[1][skip:])


def quantization_phase(moduli):
    """Time of each divided edge against a clock at the target, from the first edge: q[0] = 0."""
    moduli = np.asarray(moduli, dtype=float)
    if moduli.ndim != 1 or moduli.size == 0 or not np.all(np.isfinite(moduli)):
        raise BenchError("quantization phase needs a list of finite moduli")
    ratio = TARGET_HZ / REFERENCE_HZ
    return np.concatenate(([0.0], np.cumsum(moduli - ratio))) / TARGET_HZ


def zero_charge_lag(lags_s, charges_c):
    """Lag at which the mean charge a cycle is zero, on the straight line through the trial runs.

    The charge must rise with the lag (a late divided edge pumps up), and the zero may lie at most one
    span of the trials outside them.
    """
    lags = np.asarray(lags_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    if lags.ndim != 1 or lags.shape != charges.shape or lags.size < 2:
        raise BenchError(f"need at least two trial lags with a charge each, got {lags.size} and {charges.size}")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
        raise BenchError("a trial lag or charge is not finite")
    span = np.ptp(lags)
    if not span > 0:
        raise BenchError("trial lags must differ")
    slope, intercept = np.polyfit(lags, charges, 1)
    if not slope > 0:
        raise BenchError(f"charge falls as the divided edge lags ({slope * 1e3:.3f} fC/ps): the pump's sign is wrong")
    zero = -intercept / slope
    if not lags.min() - span <= zero <= lags.max() + span:
        raise BenchError(f"zero-charge lag {zero * 1e12:.1f} ps is far outside the trials "
                         f"{lags.min() * 1e12:.1f} to {lags.max() * 1e12:.1f} ps")
    return float(zero)


def steady_lag(window_zero_s, phase_s, window, steady):
    """Move a zero-charge lag found over the cycles in window to the cycles in steady.

    Over a cycle set the pump sees the lag plus the modulator's phase, so the lag that nets no charge
    moves by the difference of that phase's means over the two sets.
    """
    phase_s = np.asarray(phase_s, dtype=float)
    window, steady = np.asarray(window), np.asarray(steady)
    if window.size == 0 or steady.size == 0 or max(window.max(), steady.max()) >= phase_s.size or \
            min(window.min(), steady.min()) < 0:
        raise BenchError("cycle sets for the steady lag are empty or outside the modulator's phase")
    return float(window_zero_s + np.mean(phase_s[window]) - np.mean(phase_s[steady]))


def pump_zero_lag(pump_charge, phase_s, cycles, lags_s=None):
    """Lag at which a pump curve nets no charge over the given cycles, open loop.

    With trial lags, the zero of the straight line through their mean charges, as the deck's trials read
    it; without, the exact zero.
    """
    phase = np.asarray(phase_s, dtype=float)[np.asarray(cycles)]

    def mean_charge(lag):
        return float(np.mean([pump_charge(lag + value) for value in phase]))

    if lags_s is not None:
        return zero_charge_lag(lags_s, [mean_charge(lag) for lag in lags_s])
    centre = -float(np.mean(phase))
    low, high = centre - 2e-9, centre + 2e-9
    if not mean_charge(low) < 0 < mean_charge(high):
        raise BenchError("the pump curve does not cross zero charge within 2 ns of the modulator's mean phase")
    return float(optimize.brentq(mean_charge, low, high, xtol=1e-15))


def reference_edges(first_s, stop_s, step_after_s=None, step_s=0.0):
    """Reference edges every period from first_s; from the first edge after step_after_s on, step_s earlier.

    Returns the edges and the index of the first stepped edge (None without a step).
    """
    period = 1 / REFERENCE_HZ
    if not 0 < first_s < stop_s or not abs(step_s) < 0.5 * period:
        raise BenchError("reference edges need 0 < first < stop and a step under half a period")
    edges = first_s + period * np.arange(int((stop_s - first_s) / period) + 1)
    if step_after_s is None:
        return edges, None
    stepped = int(np.argmax(edges > step_after_s))
    if not edges[stepped] > step_after_s or stepped == 0:
        raise BenchError(f"no reference edge between the first and {stop_s:.3g} s to step after {step_after_s:.3g} s")
    edges[stepped:] -= step_s
    return edges, stepped


def reference_pwl(edges, vdd):
    """Drive of the inverting reference source: 100 ps ramps falling at the given edges, low for 4.9 ns."""
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge, vdd), (edge + 100e-12, 0.0), (edge + 5e-9, 0.0), (edge + 5.1e-9, vdd)]
    lines = [" ".join(f"{x:.6e} {y:g}" for x, y in points[k:k + 4]) for k in range(0, len(points), 4)]
    return "\n+ ".join(lines)


def count_errors(waves, vdd, start, stop):
    """Oscillator cycles in each divided cycle against the modulator model's moduli."""
    clock = loopmeasure.rising_crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    divided = loopmeasure.rising_crossings(waves["time"], waves["v(fdiv)"], vdd / 2)
    divided = divided[(divided > start) & (divided < stop)]
    counts = [int(np.count_nonzero((clock > a) & (clock <= b))) for a, b in zip(divided[:-1], divided[1:])]
    text = "".join(chr(ord("A") + m - 16) for m in model_moduli())
    found = "".join(chr(ord("A") + c - 16) if 16 <= c <= 31 else "?" for c in counts)
    return counts, (0 if found and found in text else len(counts))


def window_mean(waves, name, start, stop):
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    return float(np.trapezoid(waves[name][inside], waves["time"][inside]) / (stop - start))


def prepare(corner, vdd, folder, header, netlist):
    preset = PRESETS[corner]
    return preset, {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": write_stdcells(netlist, folder), "ROOT": ROOT,
        "VDD": vdd, "VTH": vdd / 2,
        "VVP": build_cosim(folder, "loop_cosim", ROOT / "benches/loop_cosim.sv", [f"-Ploop_cosim.WARMUP={WARMUP_STEPS}"]),
        "BAND": " ".join(bits(preset["band"], 4)), "TRIM": " ".join(bits(preset["trim"], 5)),
        "P_DELAY": f"{p_delay(corner):.3e}", "RST_RELEASE": f"{RESET_RELEASE_S - 50e-12:.3e}",
        "RST_RELEASE_END": f"{RESET_RELEASE_S + 50e-12:.3e}", "STEP": STEP,
    }


def start_state(vdd):
    """Initial conditions of a whole-netlist run: the tank kicked, the PFD clear, the CML cell's latches set.

    Returns the .ic list and the .nodeset list of the TSPC cells' states.
    """
    cml = CML_STATE.format(cell="xtop.xdivider.xcell0", high=vdd, low=round(vdd - 0.52, 4))
    tspc = [TSPC_STATE_CLOCK_HIGH.format(cell="xtop.xdivider.xcell1", high=vdd)]
    tspc += [TSPC_STATE.format(cell=f"xtop.xdivider.xcell{index}", high=vdd) for index in (2, 3)]
    kick = f"v(xtop.tankp)={vdd + 0.05:.4f} v(xtop.tankn)={vdd - 0.05:.4f}"
    return " ".join([kick, PFD_CLEAR.format(high=vdd), cml]), " ".join(tspc)


def preset_run(fields, preset, vdd, folder, cpu):
    """Find the vtune curve and the vctrl that gives the target, open loop on the whole netlist."""
    low, high = preset["vctrl"], preset["vctrl"] + PLATEAU_OFFSET_V
    force = f"vforce vctrl 0 pwl(0 {low} {PLATEAU_S} {low} {PLATEAU_S + 1e-9} {high} {PRESET_STOP_S} {high})"
    kick, guess = start_state(vdd)
    deck = render((ROOT / "benches/loop.sp").read_text().replace("@MODULATOR@", MODULATOR), fields | {
        "REF_DELAY": "2n", "STOP": f"{PRESET_STOP_S}", "DATA": "preset.dat", "FORCE": force, "HOLD": "",
        "INITIAL": f"{kick} v(xtop.c1top)={low}", "GUESS": guess})
    cpu |= run_side_by_side([(deck, folder, "preset")])
    waves = loopmeasure.read_waveforms(folder / "preset/preset.dat")

    # Read frequency against the mean of vtune in each window, which still moves behind the tuning input
    points = []
    for start, stop in PRESET_WINDOWS:
        edges = loopmeasure.rising_crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
        edges = edges[(edges >= start) & (edges <= stop)]
        if len(edges) < 10:
            raise BenchError(f"{len(edges)} output edges in the preset window from {start:.3g} s")
        hertz = (len(edges) - 1) / (edges[-1] - edges[0])
        points.append((window_mean(waves, "v(xtop.xosc.vtune)", edges[0], edges[-1]), hertz))
    (vtune_low, f_low), (vtune_high, f_high) = points
    gain = (f_high - f_low) / (vtune_high - vtune_low)
    vctrl = vtune_low + (TARGET_HZ - f_low) / gain
    log(f"open loop: {f_low / 1e6:.3f} MHz at vtune {vtune_low:.4f} V, {f_high / 1e6:.3f} MHz at {vtune_high:.4f} V, "
        f"gain {gain / 1e6:.1f} MHz/V, preset {vctrl:.4f} V")
    if not 0.3 < vctrl < 1.5 or gain <= 0:
        raise BenchError(f"preset vctrl {vctrl:.3f} V or gain {gain / 1e6:.1f} MHz/V is out of range; "
                         f"band {preset['band']} is wrong here")

    # Find the first divided edge after the hold and move it to where a run at the target would place it,
    # counting the output cycles that the preset run needed to reach it
    edges = loopmeasure.rising_crossings(waves["time"], waves["v(fdiv)"], vdd / 2)
    edges = edges[edges > HOLD_S]
    clock = loopmeasure.rising_crossings(waves["time"], waves["v(clk_out)"], vdd / 2)
    if len(edges) == 0:
        raise BenchError("no divided-clock edge in the preset run after the hold")
    start = PRESET_WINDOWS[0][0]
    cycles = np.interp([start, edges[0]], clock, np.arange(len(clock)))
    first_edge = start * f_low / TARGET_HZ + (cycles[1] - cycles[0]) / TARGET_HZ
    return {"vtune": (vtune_low, vtune_high), "hertz": (f_low, f_high), "gain": gain, "vctrl": vctrl,
            "first_edge": first_edge}


def divider_table(first_edge, stop, vdd):
    """Drive of the inverting divided-clock source against output cycles: a ramp one cycle wide at each edge,
    falling once a modulus, so that the divided clock rises there."""
    moduli = model_moduli(int(stop * REFERENCE_HZ * 1.2) + 20, SETTLE_WARMUP)
    counts = TARGET_HZ * first_edge + np.concatenate(([0], np.cumsum(moduli)))
    points = [(-1e9, vdd)]
    for count, modulus in zip(counts[:-1], moduli):
        points += [(count - 0.5, vdd), (count + 0.5, 0.0), (count + modulus // 2 - 0.5, 0.0),
                   (count + modulus // 2 + 0.5, vdd)]
    lines = [", ".join(f"{count:.6f}, {level:.4f}" for count, level in points[k:k + 6])
             for k in range(0, len(points), 6)]
    return ",\n+ ".join(lines), moduli, counts


def pwl_pairs(points):
    lines = [", ".join(f"{x:.9g}, {y:g}" for x, y in points[k:k + 6]) for k in range(0, len(points), 6)]
    return ",\n+ ".join(lines)


def windows(centres, before, after, ramp):
    """Gate that is 1 from before each centre to after it, with linear ramps outside."""
    centres = np.sort(np.asarray(centres, dtype=float))
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)):
        raise BenchError("step control needs at least one finite edge")
    if min(before, after, ramp) < 0 or np.any(np.diff(centres) <= before + after + 2 * ramp):
        raise BenchError("step control windows overlap or have a negative width")
    points = [(float(centres[0] - before - ramp - 1.0), 0.0)]
    for centre in centres:
        points += [(centre - before - ramp, 0.0), (centre - before, 1.0), (centre + after, 1.0),
                   (centre + after + ramp, 0.0)]
    return points


def step_control(counts, ref_edges):
    """Sense copies of the phase detector's nodes, gated around every rising ref and fdiv edge."""
    ref_gate = windows(ref_edges, *SENSE_REF_WINDOW_S, SENSE_RAMP_S)
    fdiv_gate = windows(counts, SENSE_FDIV_WINDOW_S[0] * TARGET_HZ, SENSE_FDIV_WINDOW_S[1] * TARGET_HZ,
                        SENSE_RAMP_S * TARGET_HZ)
    lines = [f"bgate_ref gate_ref 0 v=pwl(time, {pwl_pairs(ref_gate)})",
             f"bgate_fdiv gate_fdiv 0 v=pwl({TARGET_HZ:.6e}*time+v(theta), {pwl_pairs(fdiv_gate)})",
             "bgate gate 0 v=max(v(gate_ref), v(gate_fdiv))"]
    for k, node in enumerate(SENSE_NODES):
        lines += [f"bsense{k} sense{k} 0 v=v(gate)*v({node})", f"csense{k} sense{k} 0 1p"]
    return "\n".join(lines)


def settle_deck(fields, opened, vctrl, vdd, stop, lag_s, step=SETTLE_STEP, trtol=SETTLE_TRTOL, sense=False,
                open_loop=False, data="settle.dat"):
    """Settling deck with its divided edges lagging the reference by lag_s at zero modulator phase.

    The deck has no vctrl hold: its tank does not oscillate, so nothing pulls vctrl at the start, and the
    hold's transmission gate put about 20 fC on vctrl as it opened.

    Closed, the reference steps after the lock window. Open loop, the oscillator runs at the target
    whatever vtune does, the reference does not step, and the pump's output current is saved.
    """
    table, _, counts = divider_table(SETTLE_FIRST_EDGE_S, stop, vdd)
    first = SETTLE_FIRST_EDGE_S + FDIV_BUFFER_S - lag_s - REF_BUFFER_S
    if open_loop:
        edges, _ = reference_edges(first, stop)
        line = {"F0": f"{TARGET_HZ:.6e}", "V0": f"{vctrl:.6f}", "GAIN": "0"}
        meter = {"PUMP_OUT": "pump_out", "METER": "* pump output meter, open-loop runs only\nvmeter pump_out vctrl 0",
                 "SAVE": "i(vmeter)"}
    else:
        edges, _ = reference_edges(first, stop, STEP_AFTER_S, REFERENCE_STEP_S)
        line = {"F0": f"{opened['hertz'][0]:.6e}", "V0": f"{opened['vtune'][0]:.6f}", "GAIN": f"{opened['gain']:.6e}"}
        meter = {"PUMP_OUT": "vctrl", "METER": "", "SAVE": ""}
    return render((ROOT / "benches/settle.sp").read_text(), fields | line | meter | {
        "REF_PWL": reference_pwl(edges, vdd), "STOP": f"{stop}", "DATA": data, "STEP": step, "TRTOL": trtol,
        "STEP_CONTROL": step_control(counts[:-1], edges) if sense else "",
        "FT": f"{TARGET_HZ:.6e}", "FDIV_TABLE": table,
        "INITIAL": f"{PFD_CORE_CLEAR.format(high=vdd)} v(vctrl)={vctrl:.5f} v(c1top)={vctrl:.5f} "
                   f"v(xosc.vtune)={vctrl:.5f} v(theta)=0"})


def offset_stop_s():
    return SETTLE_FIRST_EDGE_S + (OFFSET_CYCLES + 1) / REFERENCE_HZ


def offset_charge(folder, name, lag_s):
    """Mean pump charge a cycle of an open-loop run, over the cycles after its first."""
    waves = loopmeasure.read_waveforms(folder / name / f"{name}.dat")
    edges, _ = reference_edges(SETTLE_FIRST_EDGE_S + FDIV_BUFFER_S - lag_s - REF_BUFFER_S, offset_stop_s())
    before, after = OFFSET_WINDOW_S
    charges = [loopmeasure.window_mean(waves["time"], waves["i(vmeter)"], edge - before, edge + after) * (before + after)
               for edge in edges[1:OFFSET_CYCLES + 1]]
    if len(charges) < OFFSET_CYCLES:
        raise BenchError(f"{name}: {len(charges)} cycles, need {OFFSET_CYCLES}")
    return float(np.mean(charges))


def trial_lags(phase_s):
    """Trial lags about the one that cancels the modulator's mean phase over the cycles that the trials read."""
    window, _ = offset_cycles()
    return [float(lag - np.mean(np.asarray(phase_s)[window])) for lag in OFFSET_LAGS_S]


def offset_cycles():
    """Cycles whose charge the open-loop runs read, and the cycles before the step that the lock window spans."""
    window = np.arange(1, OFFSET_CYCLES + 1)
    steady = np.arange(1, int((STEP_AFTER_S - SETTLE_FIRST_EDGE_S) * REFERENCE_HZ) + 1)
    return window, steady


def closed_deck(fields, opened, vctrl, vdd, stop, data):
    kick, guess = start_state(vdd)
    initial = f"v(vctrl)={vctrl:.5f} v(xtop.c1top)={vctrl:.5f} v(xtop.xosc.vtune)={vctrl:.5f}"
    return render((ROOT / "benches/loop.sp").read_text().replace("@MODULATOR@", MODULATOR), fields | {
        "REF_DELAY": f"{(opened['first_edge'] - PHASE_ERROR_S - CYCLES_REF_BUFFER_S) % 10e-9:.4e}", "STOP": f"{stop}", "DATA": data,
        "FORCE": "", "HOLD": hold(vctrl, vdd), "INITIAL": f"{kick} {initial}", "GUESS": guess})


def settle_figures(folder, vdd, stop):
    """Output frequency over the lock window and the phase-step response of the settling run."""
    waves = loopmeasure.read_waveforms(folder / "settle/settle.dat")
    ref_edges = loopmeasure.rising_crossings(waves["time"], waves["v(ref_in)"], vdd / 2)
    fdiv_edges = loopmeasure.rising_crossings(waves["time"], waves["v(fdiv)"], vdd / 2)

    # Place the divider model's edges where the output has run through each modulus
    _, moduli, counts = divider_table(SETTLE_FIRST_EDGE_S, stop, vdd)
    cycles = TARGET_HZ * waves["time"] + waves["v(theta)"]
    inside = counts <= cycles[-1]
    model_edges = np.interp(counts[inside], cycles, waves["time"])
    frequency = loopmeasure.frequency_from_moduli(model_edges, moduli[:len(model_edges) - 1], *LOCK_WINDOW_S)

    # Check that each buffered edge follows its model edge, then pair the moduli with them
    paired = min(len(fdiv_edges), len(model_edges))
    delay = fdiv_edges[:paired] - model_edges[:paired]
    log(f"divided edges follow the divider model by {np.min(delay) * 1e12:.1f} to {np.max(delay) * 1e12:.1f} ps, "
        f"median {np.median(delay) * 1e12:.1f} ps")
    if paired < 10 or np.ptp(delay) > 100e-12 or not 0 < np.median(delay) < 1e-9:
        raise BenchError(f"divided edges do not follow the divider model: delay {np.min(delay) * 1e12:.1f} "
                         f"to {np.max(delay) * 1e12:.1f} ps over {paired} edges")
    fdiv_edges = fdiv_edges[:paired]
    phase = loopmeasure.phase_trajectory(ref_edges, fdiv_edges)
    inside = (fdiv_edges >= LOCK_WINDOW_S[0]) & (fdiv_edges <= LOCK_WINDOW_S[1])
    return {
        "settle_freq_hz": frequency, "settle_phase_error_ps": float(np.mean(phase[inside])) * 1e12,
        "ref_edges_s": ref_edges, "fdiv_edges_s": fdiv_edges, "moduli": moduli[:paired - 1],
        "vctrl_t": waves["time"], "vctrl_v": waves["v(vctrl)"], "vtune_v": waves["v(xosc.vtune)"],
        "fdiv_delay_s": float(np.median(delay)), "fdiv_delay_spread_ps": float(np.ptp(delay)) * 1e12,
    }


def cycles_figures(folder, vdd):
    """Counts, correction and power of the ten-cycle run on transistors."""
    record = loopmeasure.read_waveforms(folder / "cycles/cycles.dat")
    counts, errors = count_errors(record, vdd, HOLD_S, CYCLES_STOP_S)
    ref_edges = loopmeasure.rising_crossings(record["time"], record["v(ref_in)"], vdd / 2)
    fdiv_edges = loopmeasure.rising_crossings(record["time"], record["v(fdiv)"], vdd / 2)
    fdiv_edges = fdiv_edges[(fdiv_edges > HOLD_S) & (fdiv_edges < ref_edges[-1] + 5e-9)]
    lags = loopmeasure.phase_trajectory(ref_edges, fdiv_edges)
    lag = float(np.mean(lags))
    before, after = np.interp([HOLD_S + 1e-9, CYCLES_STOP_S], record["time"], record["v(xtop.c1top)"])
    correction = after - before
    decided = abs(lag) >= LEAST_LAG_S
    right = decided and correction * lag > 0
    power = loopmeasure.mean_power(
        record["time"], {"vdda": record["i(vdda_supply)"], "vddd": record["i(vddd_supply)"]},
        {"vdda": vdd, "vddd": vdd}, HOLD_S + 4e-9, CYCLES_STOP_S)
    log(f"ten cycles: counts {counts}, divided clock lags by {lag * 1e12:+.1f} ps on average "
        f"({', '.join(f'{value * 1e12:+.0f}' for value in lags)} ps), C1 moved {correction * 1e3:+.3f} mV, "
        f"{'the right sign' if right else 'undecided' if not decided else 'the wrong sign'}")
    return {"counts": counts, "count_errors": errors, "cycles_lag_ps": lag * 1e12, "correction_mv": correction * 1e3,
            "correction_right": int(right), "power_mw": power * 1e3}


def settle_runs(pool, fields, opened, vctrl, vdd, folder, step, trtol, sense, cpu, side=None, queued=()):
    """Find the settling deck's zero-charge lag open loop, then start the settling run at it.

    The queued (deck, folder, name) runs go in behind the trials, so that the trials start first.

    The trials read a few cycles, so their zero is moved to the cycles before the step: by the model's pump
    curve where the blocks give one (side), or else by the modulator's mean phase alone.
    """
    stop = offset_stop_s()
    _, moduli, _ = divider_table(SETTLE_FIRST_EDGE_S, SETTLE_STOP_S, vdd)
    phase = quantization_phase(moduli)
    trials = {f"offset{k}": lag for k, lag in enumerate(trial_lags(phase))}
    futures = {name: pool.submit(run_ngspice, settle_deck(fields, opened, vctrl, vdd, stop, lag, step, trtol, sense,
                                                          open_loop=True, data=f"{name}.dat"), folder, name)
               for name, lag in trials.items()}
    others = {name: pool.submit(run_ngspice, deck, where, name) for deck, where, name in queued}
    cpu |= {name: future.result() for name, future in futures.items()}
    charges = [offset_charge(folder, name, lag) for name, lag in trials.items()]
    window_zero = zero_charge_lag(list(trials.values()), charges)
    log("open loop: " + ", ".join(f"{charge * 1e15:+.3f} fC a cycle at {trial * 1e12:+.1f} ps"
                                  for trial, charge in zip(trials.values(), charges))
        + f"; zero charge at {window_zero * 1e12:+.2f} ps over cycles 1 to {OFFSET_CYCLES}")

    # Move the zero from the trials' cycles to the cycles before the step
    window, steady = offset_cycles()
    blocks = side.result() if side else None
    if blocks:
        pump_charge = blocks[0]
        model_window = pump_zero_lag(pump_charge, phase, window, list(trials.values()))
        model_steady = pump_zero_lag(pump_charge, phase, steady)
        lag = window_zero + model_steady - model_window
        log(f"model pump curve: zero {model_window * 1e12:+.2f} ps by the trials, {model_steady * 1e12:+.2f} ps "
            f"over the {steady.size} cycles before the step")
    else:
        lag = steady_lag(window_zero, phase, window, steady)
    log(f"settling run starts at {lag * 1e12:+.2f} ps")
    deck = settle_deck(fields, opened, vctrl, vdd, SETTLE_STOP_S, lag, step, trtol, sense)
    return pool.submit(run_ngspice, deck, folder, "settle"), {"offset_lags_s": list(trials.values()),
                                                             "offset_charges_c": charges, "window_zero_lag_s": window_zero,
                                                             "start_lag_s": lag, "blocks": blocks}, others


def run(corner, vdd, folder, header, netlist, form="split", preset_offset_v=0.0, settle_step=SETTLE_STEP,
        settle_trtol=SETTLE_TRTOL, settle_sense=False, blocks=None, full_stop_us=4.0):
    """Run the loop bench at one corner and return its figures and the settling run's arrays.

    blocks, if given, is called with the preset vctrl in a slot of its own beside the loop runs. Its result,
    whose first item is the model's pump curve, is returned as figures["blocks"].
    """
    folder, header, netlist = Path(folder).resolve(), Path(header).resolve(), Path(netlist).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    preset, fields = prepare(corner, vdd, folder, header, netlist)
    log(f"corner {corner}, {vdd} V, target {TARGET_HZ / 1e6:.6f} MHz, band {preset['band']}, "
        f"trim {preset['trim']}, {form} form")
    cpu = {}
    opened = preset_run(fields, preset, vdd, folder, cpu)
    vctrl = opened["vctrl"] + preset_offset_v
    if preset_offset_v:
        log(f"loop runs start {preset_offset_v * 1e3:+.1f} mV from the preset, at {vctrl:.4f} V")
    figures = {"vctrl_preset_v": opened["vctrl"], "open_loop_gain_mhz_v": opened["gain"] / 1e6, "opened": opened,
               "vctrl_start_v": vctrl}

    if form == "full":
        # Close the loop on transistors and read the last microsecond
        stop = full_stop_us * 1e-6
        start = stop - 1e-6
        cpu |= run_side_by_side([(closed_deck(fields, opened, vctrl, vdd, stop, "loop.dat"), folder, "loop")])
        waves = loopmeasure.read_waveforms(folder / "loop/loop.dat")
        frequency = loopmeasure.mean_frequency(waves["time"], waves["v(clk_out)"], vdd / 2, start, stop)
        power = loopmeasure.mean_power(
            waves["time"], {"vdda": waves["i(vdda_supply)"], "vddd": waves["i(vddd_supply)"]},
            {"vdda": vdd, "vddd": vdd}, start, stop)
        figures |= {"freq_hz": frequency, "power_mw": power * 1e3,
                    "vctrl_end_v": float(np.interp(stop, waves["time"], waves["v(vctrl)"])),
                    "vtune_end_v": float(np.interp(stop, waves["time"], waves["v(xtop.xosc.vtune)"])),
                    "mean_step_ps": float(np.mean(np.diff(waves["time"]))) * 1e12}
    else:
        # Run the blocks, the open-loop trials and the ten cycles beside one another, then the settling run
        log(f"settling run at up to {settle_step} a step, trtol {settle_trtol}"
            f"{', step control on the phase detector' if settle_sense else ''}")
        with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
            side = pool.submit(blocks, vctrl) if blocks else None
            queued = []
            if form == "split":
                queued.append((closed_deck(fields, opened, vctrl, vdd, CYCLES_STOP_S, "cycles.dat"), folder, "cycles"))
            settle, start, others = settle_runs(pool, fields, opened, vctrl, vdd, folder, settle_step, settle_trtol,
                                                settle_sense, cpu, side, queued)
            cpu["settle"] = settle.result()
            cpu |= {name: future.result() for name, future in others.items()}
        figures |= start | settle_figures(folder, vdd, SETTLE_STOP_S)
        figures["freq_hz"] = figures["settle_freq_hz"]
        if form == "split":
            figures |= cycles_figures(folder, vdd)

    figures["freq_error_ppm"] = loopmeasure.freq_error_ppm(figures["freq_hz"], TARGET_HZ)
    figures["cpu_by_run_minutes"] = {name: seconds / 60 for name, seconds in cpu.items()}
    figures["cpu_minutes"] = sum(cpu.values()) / 60
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--form", choices=["full", "split", "settle"], default="split",
                        help="whole transistor loop, settling run with ten cycles, or settling run alone")
    parser.add_argument("--stop-us", type=float, default=4.0, help="length of the whole transistor loop run")
    parser.add_argument("--preset-offset-mv", type=float, default=0.0)
    parser.add_argument("--settle-step", default=SETTLE_STEP, help="largest step of the settling run")
    parser.add_argument("--settle-trtol", type=float, default=SETTLE_TRTOL,
                        help="truncation error factor of the settling run")
    parser.add_argument("--settle-sense", action="store_true",
                        help="hold the phase detector's edges to the truncation check in the settling run")
    args = parser.parse_args()

    try:
        figures = run(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"],
                      os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.form,
                      args.preset_offset_mv * 1e-3, args.settle_step, args.settle_trtol, args.settle_sense,
                      full_stop_us=args.stop_us)
    except (BenchError, loopmeasure.MeasureError, subprocess.CalledProcessError) as error:
        print(f"[loop] error: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the figures
    for name, minutes in figures["cpu_by_run_minutes"].items():
        log(f"{name}: {minutes:.2f} CPU minutes")
    names = ["freq_error_ppm", "freq_hz", "power_mw", "count_errors", "cycles_lag_ps", "correction_mv",
             "correction_right", "settle_phase_error_ps", "vctrl_preset_v", "open_loop_gain_mhz_v", "vctrl_end_v",
             "vtune_end_v", "mean_step_ps", "cpu_minutes"]
    for name in names:
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    if "start_lag_s" in figures:
        print(f"start_lag_ps = {figures['start_lag_s'] * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
