#!/usr/bin/env python3
# Model bench

import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import loopmeasure  # noqa: E402
import numpy as np  # noqa: E402
import loop_bench  # noqa: E402
from model import comparisons, decks, loop, mismatch, modulator, noise, search, spurs  # noqa: E402
from model.decks import render, write_stdcells  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_HZ = 100e6
PERIOD_S = 1 / REFERENCE_HZ

# PFD offsets of the divided edge behind the reference, one a cycle
# The ends of the control range run the first four offsets, which are all that their slope fit reads; the
# middle runs all eleven. The curves start on their first offset: a cycle after the operating point nets
# about 0.04 fC more than a later one, which at 1.5 ns is 0.04 % of the charge. The trim trials, which
# read charges near zero, still settle for a cycle.
OFFSETS_S = np.array([-1.5, -0.5, 0.5, 1.5, -0.1, 0.0, 0.1, -0.2, -0.03, 0.03, 0.2]) * 1e-9
END_OFFSETS = 4
SETTLING_CYCLES = 0
FIRST_EDGE_S = 3.5e-9
EDGE_S = 100e-12
# The divided clock's pin source takes about 137 ps more than the reference's at tt; its drive leads by that,
# and the offsets are read at the pins
DIVIDED_SOURCE_LEAD_S = 137e-12
PUMP_VCTRL_V = (0.45, 0.85, 1.25)
PUMP_STEP = "250p"

# Trim trials end 4 ns after their second reference edge, ahead of its falling edge: from 3 to 9 ns after
# the edge the pump nets 0.004 fC (ss, code 9), a sixtieth of a trim step.
TRIM_AFTER_S = 4e-9

# Time-step grid of the pump deck: a sine switched on around each cycle's rising edges
GRID_HZ = 8e9
GRID_BEFORE_S = 0.1e-9
GRID_AFTER_S = 1.3e-9
GRID_RAMP_S = 20e-12

# Oscillator runs, the count after the swing has settled
# Kv takes 100 steps a cycle at the top of the bank, the band table 50, corrected for the trapezoidal rule.
# At 100 steps Kv stays within 0.1 % of its figure at 200, and at 50 it falls by 1.5 %.
OSC_STEP_S = 3.6e-12
OSC_TABLE_STEP_S = 7e-12
OSC_SETTLE_S = 1.5e-9
OSC_CYCLES = 4
OSC_ENDS_V = (0.45, 1.25)
KV_SPAN_V = 0.1
BANDS = 16

# Divider drive: tank swing a side, and the stages from tank to fdiv
DIVIDER_SWING_V = 0.3
DIVIDER_STEP = "8p"
# Run 16 ns, so that fdiv has a rising edge after the settling time at every corner: at ff the first
# one came at 2.97 ns and the next only after 12 ns.
DIVIDER_STOP_S = 16e-9
DIVIDER_SETTLE_S = 3e-9
DIVIDER_STAGES = ("drive", "v(xdivider.clk1)", "v(xdivider.clk2)", "v(xdivider.clk3)", "v(fdiv)")

# Filter AC run; the choke is de-embedded exactly
CHOKE_H = 1e6
FIT_BAND_HZ = (1e3, 300e6)

# Loop cases and start-up
INTEGER = 24
FRACTION = 2048
TARGET_HZ = REFERENCE_HZ * (INTEGER + FRACTION / 2**20)
DIVIDE_RATIOS = (24.0, 25.0)
# The sequencer closes the loop 896 reference cycles after rst_n rises (bias wait, precharge, the five
# search windows and their hand-overs; datasheet, Sequencer), and settling runs from there
CLOSE_CYCLES = 896
RESIDUE = 0.0075
# The search runs at both ends of the range and at the loop cases' word, and a failed search's
# residue counts too, because the loop would have to pull in from it. Settling starts from the worst
# of these, 0.75 %, and half the largest band step around the bands picked plus the window's reading
# error, because the last window picks the nearer of two bands as its two readings order them.
SEARCH_WORDS = (24.0, INTEGER + FRACTION / 2**20, 25.0)
SEARCH_MARGIN = 0.005
SEARCH_MODULI_CYCLES = 2000
SEARCH_OFFSETS = 49
SEARCH_PHASES = 32
SETTLE_CYCLES = 2000
WANDER_CYCLES = 20000
WANDER_SKIP_CYCLES = 2000
WINDOW_S = 1e-6

# Offsets kept out of the slope fits, where the dead zone and reset pulse bend the curves
LINEAR_FROM_S = 0.3e-9

# Pump curves on which the spur and jitter rows are judged, the worse taken: UP stronger and UP weaker
SIGNS = ("plus", "minus")


BenchError = decks.DeckError


def log(message):
    print(f"[model] {message}", flush=True)


# Rendering and running decks

def run_ngspice(deck, folder, name):
    """Run one deck in the bench folder and return its log; a failed measure fails the bench too."""
    return decks.run_ngspice(deck, folder, name, log, decks.FAILURE + r"|measure.*failed", re.M | re.I)[0]


def read_figure(text, name):
    """The last 'name = number' line of a log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"no {name} in the log")
    try:
        value = float(found[-1])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[-1]!r}") from None
    if not np.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def pwl_text(points):
    """PWL pairs, four to a continuation line."""
    pairs = [f"{t:.6e} {v}" for t, v in points]
    lines = [" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return "\n+ ".join(lines)


def clock_points(edges_s, high_s, level):
    """Rising edges at the given times, each high for high_s, with 100 ps ramps."""
    points = [(0.0, 0)]
    for edge in edges_s:
        points += [(edge - EDGE_S / 2, 0), (edge + EDGE_S / 2, level),
                   (edge + high_s - EDGE_S / 2, level), (edge + high_s + EDGE_S / 2, 0)]
    return points


def inverted_clock_points(edges_s, high_s, level):
    """Drive for an inverting pin source: falling at the given times, low for high_s, with 100 ps ramps."""
    points = [(0.0, level)]
    for edge in edges_s:
        points += [(edge - EDGE_S / 2, level), (edge + EDGE_S / 2, 0),
                   (edge + high_s - EDGE_S / 2, 0), (edge + high_s + EDGE_S / 2, level)]
    return points


def grid_points(reference_edges_s, divided_edges_s):
    """Envelope of the time-step grid: high from before each cycle's first edge to after its second."""
    points = [(0.0, 0)]
    for reference, divided in zip(reference_edges_s, divided_edges_s):
        start, stop = min(reference, divided) - GRID_BEFORE_S, max(reference, divided) + GRID_AFTER_S
        points += [(start - GRID_RAMP_S, 0), (start, 1), (stop, 1), (stop + GRID_RAMP_S, 0)]
    return points


# Measurements

def cycle_windows(reference_edges_s, before_s=3e-9):
    """One reference period around each reference edge, starting before_s ahead of it."""
    starts = np.asarray(reference_edges_s, dtype=float) - before_s
    return np.stack([starts, starts + PERIOD_S], axis=1)


def integrate_windows(time_s, current_a, windows):
    """Charge of a current over each window, trapezoidal on the simulator's own points."""
    time_s = np.asarray(time_s, dtype=float)
    current_a = np.asarray(current_a, dtype=float)
    charges = []
    for start, stop in windows:
        if start < time_s[0] or stop > time_s[-1] or not stop > start:
            raise loopmeasure.MeasureError(f"window [{start:.4g}, {stop:.4g}] s is outside the record")
        inner = (time_s > start) & (time_s < stop)
        grid = np.concatenate(([start], time_s[inner], [stop]))
        samples = np.interp(grid, time_s, current_a)
        charges.append(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)))
    return np.array(charges)


def pulse_edges_in(time_s, wave, level, start, stop):
    """Rise and fall of the one high pulse that starts within [start, stop], or None if none starts there."""
    rises = loopmeasure.rising_crossings(time_s, wave, level)
    falls = loopmeasure.falling_crossings(time_s, wave, level)
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size == 0:
        return None
    if rises.size > 1:
        raise loopmeasure.MeasureError(f"{rises.size} pulses in [{start:.4g}, {stop:.4g}] s")
    after = falls[falls > rises[0]]
    if after.size == 0:
        raise loopmeasure.MeasureError(f"pulse at {rises[0]:.4g} s does not end")
    return rises[0], after[0]


def pulse_width_in(time_s, wave, level, start, stop):
    """Width of the one high pulse that starts within [start, stop], or 0 if none starts there."""
    edges = pulse_edges_in(time_s, wave, level, start, stop)
    return 0.0 if edges is None else edges[1] - edges[0]


def overlap_width(time_s, up, dn, level, start, stop):
    """Time that UP and DN are both high in the window, from the later rise to the earlier fall."""
    up_edges = pulse_edges_in(time_s, up, level, start, stop)
    dn_edges = pulse_edges_in(time_s, dn, level, start, stop)
    if up_edges is None or dn_edges is None:
        raise loopmeasure.MeasureError(f"no UP or no DN pulse in [{start:.4g}, {stop:.4g}] s")
    width = min(up_edges[1], dn_edges[1]) - max(up_edges[0], dn_edges[0])
    if not width > 0:
        raise loopmeasure.MeasureError(f"UP and DN do not overlap in [{start:.4g}, {stop:.4g}] s")
    return width


def measured_offsets(time_s, reference, divided, level, windows):
    """Input offset of each divided edge behind its reference edge, as the PFD saw it."""
    rises_reference = loopmeasure.rising_crossings(time_s, reference, level)
    rises_divided = loopmeasure.rising_crossings(time_s, divided, level)
    offsets = []
    for start, stop in windows:
        ref_edge = rises_reference[(rises_reference >= start) & (rises_reference < stop)]
        div_edge = rises_divided[(rises_divided >= start) & (rises_divided < stop)]
        if ref_edge.size != 1 or div_edge.size != 1:
            raise loopmeasure.MeasureError(f"need one edge of each input in [{start:.4g}, {stop:.4g}] s, found "
                                           f"{ref_edge.size} and {div_edge.size}")
        offsets.append(div_edge[0] - ref_edge[0])
    return np.array(offsets)


def slope_outside(x, y, inner):
    """Least-squares slope of y against x over the points with |x| >= inner."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    keep = np.abs(x) >= inner
    if np.count_nonzero(x[keep] > 0) < 2 or np.count_nonzero(x[keep] < 0) < 2:
        raise loopmeasure.MeasureError("need two points on each side for the slope")
    return np.polyfit(x[keep], y[keep], 1)[0]


def local_gain_deviation(offsets_s, charges_c, window_s=LINEAR_FROM_S):
    """Largest deviation of a charge curve's local gain within +-window_s of zero offset from its side slopes.

    The side slopes are the least-squares slopes of charge against offset over the points at or above
    +window_s (UP side) and at or below -window_s (DN side), as mismatch.side_slopes fits them. The local
    gain is the chord slope between each pair of neighbouring points, in offset order, that both lie within
    [-window_s, +window_s]. Each chord is compared with the chord of a curve that is straight on each side
    with its kink at zero offset: the UP slope above zero, the DN slope below, and across zero the two
    weighted by the chord's length on each side. The figure is the largest |chord / reference - 1| in per
    cent. Fewer than two chords in the window, a repeated offset or a non-finite input raise.

    Returns a dict with the figure (deviation_pct), up_slope and down_slope in C/s, and the chords as
    (start_s, stop_s, slope, reference) with the worst of them.
    """
    x, y = np.asarray(offsets_s, dtype=float), np.asarray(charges_c, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise loopmeasure.MeasureError("offsets and charges must be finite and match")
    up, down = mismatch.side_slopes(x, y, window_s)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise loopmeasure.MeasureError("pump curve repeats an offset")

    # Take each chord inside the window against the kinked reference
    chords = []
    for start, stop, low, high in zip(x[:-1], x[1:], y[:-1], y[1:]):
        if start < -window_s or stop > window_s:
            continue
        below = min(stop, 0.0) - min(start, 0.0)
        above = max(stop, 0.0) - max(start, 0.0)
        chords.append((start, stop, (high - low) / (stop - start), (down * below + up * above) / (stop - start)))
    if len(chords) < 2:
        raise loopmeasure.MeasureError(f"{len(chords)} chords within {window_s * 1e9:.2f} ns of zero offset, "
                                       f"need two")

    deviations = [abs(slope / reference - 1) * 100 for _, _, slope, reference in chords]
    worst = int(np.argmax(deviations))
    return {"deviation_pct": float(deviations[worst]), "up_slope": float(up), "down_slope": float(down),
            "chords": chords, "worst": chords[worst]}


def zero_crossing(x, y):
    """x where y crosses zero, by linear interpolation between the nearest pair."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    change = np.nonzero(np.sign(y[:-1]) != np.sign(y[1:]))[0]
    if change.size == 0:
        raise loopmeasure.MeasureError("curve does not cross zero")
    k = change[np.argmin(np.abs(x[change]))]
    return x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])


def spectral_line(time_s, value, frequency_hz, start, stop):
    """Amplitude of the line at frequency_hz over [start, stop], a whole number of its periods."""
    grid = np.linspace(start, stop, 4001)
    samples = np.interp(grid, time_s, value)
    weight = np.exp(-2j * np.pi * frequency_hz * grid)
    return 2 * abs(np.trapezoid(samples * weight, grid)) / (stop - start)


# Block benches

def measure_pump(folder, fields, code=None, ends=True, middle_v=PUMP_VCTRL_V[1]):
    """PFD transfer and net pump charge against input offset at each control voltage, at the trimmed code.

    With a code given, the deck runs at that code without searching; without ends, it runs the middle
    control voltage alone, which middle_v sets to the nearest 10 mV.
    """
    middle_v = round(middle_v, 2)
    cycles = SETTLING_CYCLES + OFFSETS_S.size
    reference_edges = FIRST_EDGE_S + PERIOD_S * np.arange(cycles)
    offsets = np.concatenate([np.zeros(SETTLING_CYCLES), OFFSETS_S])
    vdd = fields["VDD"]
    ends = (PUMP_VCTRL_V[0], PUMP_VCTRL_V[2]) if ends else ()
    end_cycles = SETTLING_CYCLES + END_OFFSETS
    deck = render((ROOT / "benches/model_pump.sp").read_text(), fields | {
        "REF_PWL": pwl_text(inverted_clock_points(reference_edges, PERIOD_S / 2, "{vdd}")),
        "DIV_PWL": pwl_text(inverted_clock_points(reference_edges + offsets - DIVIDED_SOURCE_LEAD_S, PERIOD_S / 2,
                                                  "{vdd}")),
        "TRIM_STOP": f"{reference_edges[1] + TRIM_AFTER_S:.4e}",
        "TRIM_FROM": f"{reference_edges[1] - 1e-9:.4e}", "TRIM_TO": f"{reference_edges[1] + TRIM_AFTER_S:.4e}",
        "VCTRL_ENDS": " ".join(f"{v:.2f}" for v in ends), "VCTRL_MIDDLE": f"{middle_v:.2f}",
        "STOP_ENDS": f"{reference_edges[end_cycles - 1] + PERIOD_S - 2e-9:.4e}",
        "STOP_MIDDLE": f"{reference_edges[-1] + PERIOD_S - 2e-9:.4e}", "MAX_STEP": PUMP_STEP,
        "GRID_PWL": pwl_text(grid_points(reference_edges, reference_edges + offsets)), "GRID_HZ": f"{GRID_HZ:.3e}",
        "START_CODE": 0 if code is None else int(code), "WEIGHTS": "16 8 4 2 1 0" if code is None else "",
        "SEARCH": 1 if code is None else 0})
    text = run_ngspice(deck, folder, "model_pump")
    code = int(read_figure(text, "trim_code"))

    curves = {}
    for vctrl in ends[:1] + (middle_v,) + ends[1:]:
        count = END_OFFSETS if vctrl in ends else OFFSETS_S.size
        windows = cycle_windows(reference_edges)[SETTLING_CYCLES:SETTLING_CYCLES + count]
        waves = loopmeasure.read_waveforms(Path(folder) / f"pump_{vctrl:.2f}")
        curves[vctrl] = curve_from_waves(waves, windows, vdd, "i(vhold)", with_reset=count == OFFSETS_S.size)
    return code, curves


def curve_from_waves(waves, windows, vdd, current, with_reset):
    """Net charge, PFD net width and offset of each cycle of a pump run, by offset; with the reset pulse if asked."""
    time_s = waves["time"]
    seen = measured_offsets(time_s, waves["v(ref)"], waves["v(fdiv)"], vdd / 2, windows)
    charge = integrate_windows(time_s, waves[current], windows)
    net_width = np.array([pulse_width_in(time_s, waves["v(up)"], vdd / 2, a, b)
                          - pulse_width_in(time_s, waves["v(dn)"], vdd / 2, a, b) for a, b in windows])
    order = np.argsort(seen)
    curve = {"offset_s": seen[order], "charge_c": charge[order], "net_width_s": net_width[order],
             "time_s": time_s, "current_a": waves[current], "windows": windows[order]}

    # Measure the reset pulse in the cycle nearest zero offset
    if with_reset:
        start, stop = windows[int(np.argmin(np.abs(seen)))]
        curve["reset_s"] = overlap_width(time_s, waves["v(up)"], waves["v(dn)"], vdd / 2, start, stop)
    return curve


def trapezoidal_correction(frequency_hz, step_s):
    """Undo the tank's slowing under trapezoidal integration, f (1 + (w h)^2 / 12)."""
    return frequency_hz * (1 + (2 * np.pi * frequency_hz * step_s) ** 2 / 12)


def parse_band_frequencies(text, step_s):
    """{(band, millivolts): Hz} from 'band_frequency SETTING = HZ' lines, SETTING = 10000 band + mV."""
    table = {}
    for setting, value in re.findall(r"^band_frequency\s+(\d+)\s*=\s*(\S+)\s*$", text, re.M):
        try:
            hertz = float(value)
        except ValueError:
            raise BenchError(f"band_frequency {setting} is not a number: {value!r}") from None
        if not np.isfinite(hertz) or not 1e9 < hertz < 5e9:
            raise BenchError(f"band_frequency {setting} = {value} is not an oscillator frequency")
        table[(int(setting) // 10000, int(setting) % 10000)] = trapezoidal_correction(hertz, step_s)
    return table


def run_oscillator(folder, fields, settings, name, step_s):
    # Repeat the first setting: the first run of a deck came out 0.4 % high, later repeats agree, and the
    # table keeps the last value of each setting
    runs = [settings[0]] + list(settings)
    deck = render((ROOT / "benches/model_osc.sp").read_text(), fields | {
        "SETTINGS": " ".join(f"{band * 10000 + millivolts}" for band, millivolts in runs),
        "STEP": f"{step_s:.3e}", "STOP": f"{OSC_SETTLE_S + (OSC_CYCLES + 1.5) / 2.1e9:.4e}",
        "SETTLE": f"{OSC_SETTLE_S:.3e}", "CYCLES": OSC_CYCLES, "LAST_RISE": OSC_CYCLES + 1})
    table = parse_band_frequencies(run_ngspice(deck, folder, name), step_s)
    missing = [setting for setting in settings if setting not in table]
    if missing:
        raise BenchError(f"no oscillator frequency for band and mV {missing}")
    return table


def band_holding(table, target_hz):
    """The band whose tuning range holds the target nearest its middle."""
    low, high = (round(v * 1000) for v in OSC_ENDS_V)
    holding = [band for band in range(BANDS) if table[(band, low)] <= target_hz <= table[(band, high)]]
    if not holding:
        raise BenchError(f"no band holds {target_hz / 1e9:.4f} GHz")
    return min(holding, key=lambda band: abs(table[(band, low)] + table[(band, high)] - 2 * target_hz))


def measure_oscillator(folder, fields):
    """Frequency of every band at both ends, and Kv at both ends of the band that holds 2.45 GHz."""
    ends = [round(v * 1000) for v in OSC_ENDS_V]
    table = run_oscillator(folder, fields, [(band, mv) for band in range(BANDS) for mv in ends], "model_osc",
                           OSC_TABLE_STEP_S)
    band = band_holding(table, 2.45e9)
    inner = [ends[0] + round(KV_SPAN_V * 1000), ends[1] - round(KV_SPAN_V * 1000)]
    fine = run_oscillator(folder, fields, [(band, mv) for mv in (ends[0], inner[0], inner[1], ends[1])],
                          "model_osc_kv", OSC_STEP_S)
    kv_low = (fine[(band, inner[0])] - fine[(band, ends[0])]) / KV_SPAN_V
    kv_high = (fine[(band, ends[1])] - fine[(band, inner[1])]) / KV_SPAN_V
    return table, fine, band, {OSC_ENDS_V[0]: kv_low, OSC_ENDS_V[1]: kv_high}


def stage_delay(time_s, source, stage, level_source, level_stage):
    """Mean delay from the nearest earlier crossing of the source, either way, to each rising edge of the stage."""
    inputs = np.sort(np.concatenate([loopmeasure.rising_crossings(time_s, source, level_source),
                                     loopmeasure.falling_crossings(time_s, source, level_source)]))
    outputs = loopmeasure.rising_crossings(time_s, stage, level_stage)
    outputs = outputs[outputs > DIVIDER_SETTLE_S]
    if inputs.size < 2 or outputs.size == 0:
        raise loopmeasure.MeasureError("no edges to measure a stage delay on")
    before = np.searchsorted(inputs, outputs) - 1
    if np.any(before < 0):
        raise loopmeasure.MeasureError("stage edge before any input edge")
    return float(np.mean(outputs - inputs[before]))


def measure_divider(folder, fields, frequency_hz):
    """Delay from the tank's edge to fdiv, stage by stage, at modulus 24."""
    deck = render((ROOT / "benches/model_divider.sp").read_text(), fields | {
        "SWING": DIVIDER_SWING_V, "FREQUENCY": f"{frequency_hz:.6e}", "STEP": DIVIDER_STEP,
        "STOP": f"{DIVIDER_STOP_S:.3e}"})
    run_ngspice(deck, folder, "model_divider")
    waves = loopmeasure.read_waveforms(Path(folder) / "divider_run")
    vdd = float(fields["VDD"])
    delays = []
    for source, stage in zip(DIVIDER_STAGES[:-1], DIVIDER_STAGES[1:]):
        level = 0.0 if source == "drive" else vdd / 2
        delays.append(stage_delay(waves["time"], waves[source], waves[stage], level, vdd / 2))
    return sum(delays), delays


def read_ac(path):
    """Frequency and the complex vtune and vctrl columns of the filter's AC run."""
    if not Path(path).is_file():
        raise loopmeasure.MeasureError(f"{path}: no such file")
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines or lines[0][:1] != ["frequency"]:
        raise loopmeasure.MeasureError(f"{path}: header is not frequency and the transfer columns")
    names = lines[0]
    try:
        table = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise loopmeasure.MeasureError(f"{path}: a row is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 8 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise loopmeasure.MeasureError(f"{path}: need at least 8 complete finite rows")
    column = {name: table[:, k] for k, name in enumerate(names)}
    missing = {"zr", "zi", "vr", "vi"} - set(column)
    if missing:
        raise loopmeasure.MeasureError(f"{path}: no column {sorted(missing)}")
    return column["frequency"], column["zr"] + 1j * column["zi"], column["vr"] + 1j * column["vi"]


def deembed_choke(frequency_hz, impedance, inductance_h):
    """Z with the parallel choke removed: 1 / (1 / Z_measured - 1 / (j w L))."""
    admittance = 1 / np.asarray(impedance) - 1 / (2j * np.pi * np.asarray(frequency_hz) * inductance_h)
    return 1 / admittance


def measure_filter(folder, fields, band, code, vctrl):
    """Transimpedance from the pump output to the varactors' control node, filter and oscillator together."""
    deck = render((ROOT / "benches/model_filter.sp").read_text(), fields | {
        "TRIM": " ".join("tie_hi" if (code >> k) & 1 else "tie_lo" for k in reversed(range(5))),
        "BAND": " ".join("tie_hi" if (band >> k) & 1 else "tie_lo" for k in reversed(range(4))),
        "VCTRL": f"{vctrl:.3f}", "CHOKE": f"{CHOKE_H:.1e}"})
    run_ngspice(deck, folder, "model_filter")
    frequency, at_vtune, at_vctrl = read_ac(Path(folder) / "filter_ac")

    # Take the choke off vctrl's impedance; the tuning input's division from vctrl to vtune does not see it
    return frequency, deembed_choke(frequency, at_vctrl, CHOKE_H) * at_vtune / at_vctrl


# Loop figures

def charge_curve(offsets_s, charges_c):
    """pump_charge(offset) from a measured curve, linear beyond its ends with the end slopes."""
    order = np.argsort(offsets_s)
    x, y = np.asarray(offsets_s, dtype=float)[order], np.asarray(charges_c, dtype=float)[order]
    if x.size < 4 or np.any(np.diff(x) <= 0):
        raise loopmeasure.MeasureError("pump curve needs at least four distinct offsets")
    low_slope = (y[1] - y[0]) / (x[1] - x[0])
    high_slope = (y[-1] - y[-2]) / (x[-1] - x[-2])

    def pump_charge(offset_s):
        if offset_s < x[0]:
            return y[0] + low_slope * (offset_s - x[0])
        if offset_s > x[-1]:
            return y[-1] + high_slope * (offset_s - x[-1])
        return float(np.interp(offset_s, x, y))

    return pump_charge


def loop_cases(icp_by_end, kv_by_end, pfd_gain, num, den, delay_s):
    """Bandwidth and peaking at each end of the control range and each divide ratio."""
    cases = []
    for end in OSC_ENDS_V:
        for ratio in DIVIDE_RATIOS:
            params = loop.LoopParameters(REFERENCE_HZ, ratio, icp_by_end[end], kv_by_end[end], pfd_gain, num, den,
                                         delay_s)
            bandwidth = loop.bandwidth_hz(params)
            cases.append({"name": f"{end:.2f} V, N {ratio:.1f}", "params": params, "bandwidth_hz": bandwidth,
                          "peaking_db": loop.peaking_db(params),
                          "bandwidth_margin": bandwidth_margin(bandwidth)})
    return cases


def bandwidth_margin(bandwidth_hz, low_hz=0.7e6, high_hz=1.4e6):
    """Distance to the nearer bandwidth limit, as a fraction of that limit; negative outside."""
    return min(bandwidth_hz / low_hz - 1, 1 - bandwidth_hz / high_hz)


def bank_search(band_hz, target_hz):
    """Band the search picks, its residue, and whether the search passed.

    band_hz[k] is band k's frequency with vctrl at vmid; a higher code is a lower frequency. The SAR
    keeps a bit while the band runs at or above the target, as the logic's slope fit does, so it ends on
    the band at or above the target with the band below it read slow. The last window moves to that
    band below when it lies nearer the target, or one band up when the band left is more than 0.5 %
    slow, and fails more than 0.5 % beyond either end of the bank. Its readings are taken as exact here;
    search_error bounds what the count adds.
    """
    code = 0
    for bit in (8, 4, 2, 1):
        if band_hz[code | bit] >= target_hz:
            code |= bit
    residue = band_hz[code] / target_hz - 1
    if code < BANDS - 1 and residue + (band_hz[code + 1] / target_hz - 1) > 0:
        code += 1
    elif code == BANDS - 1 and residue > SEARCH_MARGIN:
        return code, residue, False
    elif residue < -SEARCH_MARGIN:
        if code == 0:
            return code, residue, False
        code -= 1
    return code, band_hz[code] / target_hz - 1, True


def search_error(step, words=SEARCH_WORDS):
    """Largest error of one search window's reading over offsets within a band step of the target.

    The divider runs at the search word with the modulator's own moduli, from two starts of its
    sequence, and the oscillator's phase at the window's start takes SEARCH_PHASES values.
    """
    runs = []
    for word in words:
        whole = int(word)
        integer, fraction = search.search_word(whole, round((word - whole) * 2**20))
        moduli = 16 + np.asarray(modulator.simulate(integer, fraction, SEARCH_MODULI_CYCLES)[1])
        starts = (SEARCH_MODULI_CYCLES // 4, SEARCH_MODULI_CYCLES // 2)
        runs.append((word, [moduli[start:start + 2 * search.WINDOW] for start in starts]))
    offsets = np.linspace(-step, step, SEARCH_OFFSETS)
    return max(search.reading_error(word, offsets, moduli, SEARCH_PHASES) for word, moduli in runs)


def largest_step(band_hz, first, last):
    """Largest relative step between neighbouring bands from first to last, clipped to the bank.

    The last window leaves the nearer of the two bands around the target, so half this step, plus the
    window's reading error, bounds the residue.
    """
    first, last = max(first, 0), min(last, BANDS - 1)
    if last <= first:
        raise BenchError(f"no neighbouring bands between {first} and {last}")
    steps = [band_hz[k] / band_hz[k + 1] - 1 for k in range(first, last)]
    if not all(np.isfinite(step) and step > 0 for step in steps):
        raise BenchError(f"band frequencies do not fall with the code between bands {first} and {last}")
    return max(steps)


def settle_from_residue(params, pump_charge, vmid_v, residue):
    """Closed-loop settling from a frequency residue, quantization removed, in seconds after the loop closes."""
    ratio = TARGET_HZ / REFERENCE_HZ
    run = loop.simulate_cycles(params, np.full(SETTLE_CYCLES, ratio), pump_charge, SETTLE_CYCLES, 0.0, vmid_v,
                               free_running_hz=TARGET_HZ * (1 + residue))
    if np.max(np.abs(run.offsets_s)) > 0.5 * PERIOD_S:
        raise BenchError(f"phase error reached {np.max(np.abs(run.offsets_s)) * 1e9:.2f} ns: the PFD would slip")
    return loop.settle_time_s(run, TARGET_HZ, REFERENCE_HZ, WINDOW_S), run


def wander_ppm(params, pump_charge, vtune_v):
    """rms of the 1 us mean frequency in lock with the modulator running, from disjoint windows."""
    moduli = 16 + modulator.simulate(INTEGER, FRACTION, WANDER_CYCLES)[1]
    run = loop.simulate_cycles(params, moduli, pump_charge, WANDER_CYCLES, 0.0, vtune_v, free_running_hz=TARGET_HZ)
    span = int(round(WINDOW_S * REFERENCE_HZ))
    edges = np.arange(WANDER_SKIP_CYCLES, WANDER_CYCLES, span)
    phase = run.phase_cycles[edges]
    means = np.diff(phase) / (span * PERIOD_S)
    return float(np.sqrt(np.mean((means / TARGET_HZ - 1) ** 2)) * 1e6), run


def reference_spur_dbc(curve, frequency_hz, transfer, kv_hz_per_v):
    """Sideband from the pump's 100 MHz current line on vtune: 20 log(Kv V1 / (2 fref)), in the locked cycle."""
    k = int(np.argmin(np.abs(curve["charge_c"])))
    start, stop = curve["windows"][k]
    line_a = spectral_line(curve["time_s"], curve["current_a"], REFERENCE_HZ, start, stop)
    magnitude = np.exp(np.interp(np.log(REFERENCE_HZ), np.log(frequency_hz), np.log(np.abs(transfer))))
    ripple_v = line_a * magnitude
    return 20 * np.log10(kv_hz_per_v * ripple_v / (2 * REFERENCE_HZ)), line_a, ripple_v, curve["offset_s"][k]


def transistor_trajectory(figures, after_s):
    """Phase of each divided edge of the transistor settling run from the first after the hold, its moduli,
    and the reference edge that each is paired with."""
    ref_edges, fdiv_edges = figures["ref_edges_s"], figures["fdiv_edges_s"]
    moduli = np.asarray(figures["moduli"])
    first = int(np.argmax(fdiv_edges > after_s))
    if fdiv_edges[first] <= after_s:
        raise BenchError("no divided edge after the hold in the transistor run")
    last = int(np.searchsorted(fdiv_edges, ref_edges[-1] + 0.5 * PERIOD_S))
    phase = loopmeasure.phase_trajectory(ref_edges, fdiv_edges[first:last])
    counted = moduli[first:first + phase.size]
    if counted.size < phase.size:
        counted = np.append(counted, np.full(phase.size - counted.size, counted[-1]))
    return phase, counted, fdiv_edges[first:last] - phase


def step_cycles(paired_ref_s, window_start_s, step_edge_s):
    """Cycles from the window's start up to the step, and the index of the first cycle of the step."""
    paired_ref_s = np.asarray(paired_ref_s, dtype=float)
    before = np.nonzero((paired_ref_s >= window_start_s) & (paired_ref_s < step_edge_s - 0.5 * PERIOD_S))[0]
    stepped = np.nonzero(np.abs(paired_ref_s - step_edge_s) < 0.5 * PERIOD_S)[0]
    if before.size == 0 or stepped.size != 1:
        raise BenchError(f"no cycles before the step or no cycle at the step edge {step_edge_s:.6g} s")
    return before, int(stepped[0])


def agreement_pct(model_s, transistor_s, step_s, before, stepped, least=120):
    """Largest difference of two phase-step responses after the step, in per cent of the step.

    Each trajectory is taken less its own mean over the cycles before the step, so that static offsets
    cancel and any error after the step counts in full.
    """
    model_s, transistor_s = np.asarray(model_s, dtype=float), np.asarray(transistor_s, dtype=float)
    before = np.asarray(before)
    cycles = min(model_s.size, transistor_s.size)
    if cycles - stepped < least:
        raise BenchError(f"only {cycles - stepped} cycles after the step to compare, need {least}")
    if before.size == 0 or before.max() >= stepped or before.min() < 0:
        raise BenchError("the cycles before the step are empty or not before it")
    if not abs(step_s) > 0 or not np.all(np.isfinite(model_s[:cycles])) or not np.all(np.isfinite(transistor_s[:cycles])):
        raise BenchError("phase trajectories or step are not usable")
    model_s = model_s[:cycles] - np.mean(model_s[before])
    transistor_s = transistor_s[:cycles] - np.mean(transistor_s[before])
    return float(100 * np.max(np.abs(model_s[stepped:] - transistor_s[stepped:])) / abs(step_s))


def model_start_lag(pump_charge, moduli):
    """The model's own zero-charge lag over the cycles before the step, open loop."""
    _, steady = loop_bench.offset_cycles()
    return loop_bench.pump_zero_lag(pump_charge, loop_bench.quantization_phase(moduli), steady)


def compare_with_transistors(figures, blocks, corner, folder=None):
    """Run the model from the settling run's steady state through the same step and compare."""
    opened = figures["opened"]
    pump_charge, icp, pfd_gain, lock_offset, num, den = blocks
    transistor, moduli, paired_ref = transistor_trajectory(figures, loop_bench.HOLD_S)
    window = loop_bench.LOCK_WINDOW_S
    ref_edges = figures["ref_edges_s"]
    step_edge = float(ref_edges[np.argmax(ref_edges > loop_bench.STEP_AFTER_S)])
    before, stepped = step_cycles(paired_ref, window[0], step_edge)

    # Drive the model with the run's own line, its divider delay and the pump curve at its vctrl and code
    vtune0 = float(np.interp(paired_ref[0], figures["vctrl_t"], figures["vtune_v"]))
    line_hz = opened["hertz"][0] + opened["gain"] * (vtune0 - opened["vtune"][0])
    delay = figures["fdiv_delay_s"] + max(lock_offset, 0.0)
    params = loop.LoopParameters(REFERENCE_HZ, TARGET_HZ / REFERENCE_HZ, icp, opened["gain"], pfd_gain, num, den, delay)
    lag = model_start_lag(pump_charge, moduli)
    steps = np.where(np.arange(transistor.size) >= stepped, -loop_bench.REFERENCE_STEP_S, 0.0)
    run = loop.simulate_cycles(params, moduli, pump_charge, transistor.size, lag, vtune0, free_running_hz=line_hz,
                               reference_phase_s=steps)
    log(f"model: Kv {opened['gain'] / 1e6:.2f} MHz/V, {line_hz / 1e6:.4f} MHz at vtune {vtune0:.4f} V, loop delay "
        f"{delay * 1e12:.1f} ps, start lag {lag * 1e12:+.2f} ps (transistor deck {figures['start_lag_s'] * 1e12:+.2f} ps)")

    # Read the model's lock over the same window, its edges on the transistor run's time axis
    edges = run.divided_edges_s + paired_ref[0]
    model_hz = loopmeasure.frequency_from_moduli(edges, moduli[:edges.size - 1], *window)
    model_ppm = (model_hz / TARGET_HZ - 1) * 1e6
    transistor_ppm = (figures["freq_hz"] / TARGET_HZ - 1) * 1e6
    log(f"lock over {window[0] * 1e6:.1f} to {window[1] * 1e6:.1f} us: transistors {transistor_ppm:+.3f} ppm, "
        f"model {model_ppm:+.3f} ppm")

    # Compare after the step, each less its mean before it
    model_rel = run.offsets_s - np.mean(run.offsets_s[before])
    transistor_rel = transistor - np.mean(transistor[before])
    worst = stepped + int(np.argmax(np.abs(model_rel[stepped:] - transistor_rel[stepped:])))
    log(f"step at {step_edge * 1e9:.1f} ns, cycle {stepped}; {before.size} cycles before it, "
        f"{transistor.size - stepped} after; largest difference {(model_rel[worst] - transistor_rel[worst]) * 1e12:+.1f} ps "
        f"at cycle {worst}")
    for k in list(range(0, stepped, 20)) + list(range(stepped, transistor.size, 10)):
        log(f"cycle {k:4d}: transistors {transistor_rel[k] * 1e12:+8.1f} ps, model {model_rel[k] * 1e12:+8.1f} ps")

    # Keep both responses for the lock transient plot
    if folder is not None:
        cycles = min(transistor_rel.size, model_rel.size)
        table = np.column_stack([paired_ref[:cycles] * 1e6, transistor_rel[:cycles] * 1e12, model_rel[:cycles] * 1e12])
        np.savetxt(Path(folder) / "step_response.csv", table, delimiter=",", fmt="%.6f",
                   header="time_us,transistor_ps,model_ps", comments="")
        log(f"wrote {Path(folder) / 'step_response.csv'}, step at cycle {stepped}")
    print(f"model_freq_error_ppm = {abs(model_ppm):.4f}")
    print(f"phase_step_ps = {loop_bench.REFERENCE_STEP_S * 1e12:.2f}")
    print(f"agreement_pct = {agreement_pct(run.offsets_s, transistor, loop_bench.REFERENCE_STEP_S, before, stepped):.2f}")


def pump_figures(code, curves, middle_v=PUMP_VCTRL_V[1]):
    """Log the pump curves and print the PFD gain, Icp at each measured control voltage and the static offset."""
    for vctrl, curve in curves.items():
        for offset, charge, width in zip(curve["offset_s"], curve["charge_c"], curve["net_width_s"]):
            log(f"pump at {vctrl:.2f} V: offset {offset * 1e12:8.1f} ps, PFD net width {width * 1e12:8.1f} ps, "
                f"charge {charge * 1e15:9.3f} fC")
    middle = curves[round(middle_v, 2)]
    pfd_gain = slope_outside(middle["offset_s"], middle["net_width_s"], LINEAR_FROM_S)
    icp = {vctrl: slope_outside(curve["offset_s"], curve["charge_c"], LINEAR_FROM_S) / pfd_gain
           for vctrl, curve in curves.items()}
    lock_offset = zero_crossing(middle["offset_s"], middle["charge_c"])
    print(f"trim_code = {code}")
    print(f"pfd_gain = {pfd_gain:.4f}")
    for vctrl in curves:
        print(f"icp_ua_{round(vctrl * 100):03d} = {icp[vctrl] * 1e6:.2f}")
    print(f"static_offset_ps = {lock_offset * 1e12:.2f}")
    print(f"pfd_reset_ps = {middle['reset_s'] * 1e12:.1f}")
    return middle, pfd_gain, icp, lock_offset


def local_gain_figures(curve):
    """Log the curve's chords near zero offset against its side slopes and print the largest deviation."""
    gain = local_gain_deviation(curve["offset_s"], curve["charge_c"])
    log(f"side slopes of the nominal curve: UP {gain['up_slope'] * 1e6:.2f} uA, DN {gain['down_slope'] * 1e6:.2f} uA")
    for start, stop, slope, reference in gain["chords"]:
        log(f"chord {start * 1e12:7.1f} to {stop * 1e12:7.1f} ps: {slope * 1e6:7.2f} uA against "
            f"{reference * 1e6:7.2f} uA, {(slope / reference - 1) * 100:+7.2f} %")
    start, stop, _, _ = gain["worst"]
    log(f"largest local gain deviation on the chord {start * 1e12:.1f} to {stop * 1e12:.1f} ps")
    print(f"pump_local_gain_dev_pct = {gain['deviation_pct']:.2f}")
    return gain


def fitted_filter(folder, fields, band, code, vctrl):
    """Filter transimpedance from its AC run with the oscillator's tuning input, fitted and printed."""
    frequency, transfer = measure_filter(folder, fields, band, code, vctrl)
    fitted = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    num, den, fit_error = loop.fit_transimpedance(frequency[fitted], transfer[fitted])
    zero_hz = abs(np.roots(num)[0]) / (2 * np.pi)
    poles_hz = np.sort(np.abs(np.roots(den)[np.abs(np.roots(den)) > 0])) / (2 * np.pi)
    log(f"Z(s) fit at {vctrl:.3f} V: zero {zero_hz / 1e3:.1f} kHz, poles {poles_hz[0] / 1e6:.2f} and "
        f"{poles_hz[1] / 1e6:.1f} MHz, total capacitance {den[-2] / num[-1] * 1e12:.2f} pF, rms log error {fit_error:.4f}")
    if fit_error > 0.05:
        raise BenchError(f"filter fit misses the AC run by {fit_error:.3f} rms in log")
    return num, den


def divider_and_filter(folder, fields, band, code):
    """Divider delay and the fitted filter transimpedance, printed; returns them with the AC run."""
    divider_s, stages = measure_divider(folder, fields, 2.45e9)
    log("divider stage delays " + ", ".join(f"{d * 1e12:.0f} ps" for d in stages))
    print(f"divider_delay_ps = {divider_s * 1e12:.1f}")
    frequency, transfer = measure_filter(folder, fields, band, code, PUMP_VCTRL_V[1])
    fitted = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    num, den, fit_error = loop.fit_transimpedance(frequency[fitted], transfer[fitted])
    zero_hz = abs(np.roots(num)[0]) / (2 * np.pi)
    poles_hz = np.sort(np.abs(np.roots(den)[np.abs(np.roots(den)) > 0])) / (2 * np.pi)
    log(f"Z(s) fit: zero {zero_hz / 1e3:.1f} kHz, poles {poles_hz[0] / 1e6:.2f} and {poles_hz[1] / 1e6:.1f} MHz, "
        f"total capacitance {den[-2] / num[-1] * 1e12:.2f} pF, "
        f"rms log error {fit_error:.4f}")
    if fit_error > 0.05:
        raise BenchError(f"filter fit misses the AC run by {fit_error:.3f} rms in log")
    print(f"filter_cap_pf = {den[-2] / num[-1] * 1e12:.2f}")
    print(f"filter_zero_khz = {zero_hz / 1e3:.2f}")
    print(f"filter_pole1_mhz = {poles_hz[0] / 1e6:.3f}")
    print(f"filter_pole2_mhz = {poles_hz[1] / 1e6:.2f}")
    return divider_s, num, den, frequency, transfer


def loop_comparison(folder, fields, corner, vdd, form="split", settle_step=loop_bench.SETTLE_STEP):
    """Run the transistor loop with the blocks that the comparison needs beside it, then compare."""
    preset = loop_bench.PRESETS[corner]
    band, trim = preset["band"], preset["trim"]

    def blocks(vctrl):
        # Measure the PFD and pump at the loop's code and vctrl, then the filter with the tuning input there
        log(f"blocks at the loop bench's band {band}, trim {trim} and vctrl {vctrl:.3f} V")
        code, curves = measure_pump(folder, fields, code=trim, ends=False, middle_v=vctrl)
        middle, pfd_gain, icp, lock_offset = pump_figures(code, curves, vctrl)
        num, den = fitted_filter(folder, fields, band, code, vctrl)
        return (charge_curve(middle["offset_s"], middle["charge_c"]), icp[round(vctrl, 2)], pfd_gain, lock_offset,
                num, den)

    figures = loop_bench.run(corner, vdd, folder / "loop", os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                             form, settle_step=settle_step, blocks=blocks)
    for name, minutes in figures["cpu_by_run_minutes"].items():
        log(f"loop bench {name}: {minutes:.2f} CPU minutes")
    for name in ("freq_error_ppm", "freq_hz", "power_mw", "count_errors", "cycles_lag_ps", "correction_mv",
                 "correction_right", "settle_phase_error_ps", "vctrl_preset_v", "open_loop_gain_mhz_v"):
        if name in figures:
            print(f"{name} = {figures[name]:.4f}")
    print(f"start_lag_ps = {figures['start_lag_s'] * 1e12:.2f}")
    print(f"fdiv_delay_ps = {figures['fdiv_delay_s'] * 1e12:.2f}")
    compare_with_transistors(figures, figures["blocks"], corner, folder)


def print_loop_cases(cases):
    """Print bandwidth and peaking of each case and the worst of each."""
    for case, (end, ratio) in zip(cases, [(e, n) for e in OSC_ENDS_V for n in DIVIDE_RATIOS]):
        label = f"{round(end * 100):03d}_n{round(ratio)}"
        print(f"bandwidth_mhz_{label} = {case['bandwidth_hz'] / 1e6:.4f}")
        print(f"peaking_db_{label} = {case['peaking_db']:.4f}")
    narrow = loop.worst(cases, "bandwidth_margin", "min")
    peaked = loop.worst(cases, "peaking_db", "max")
    log(f"worst bandwidth at {narrow['name']}, worst peaking at {peaked['name']}")
    print(f"bandwidth_mhz = {narrow['bandwidth_hz'] / 1e6:.4f}")
    print(f"peaking_db = {peaked['peaking_db']:.4f}")
    return narrow, peaked


def loop_gain_figures(folder, fields):
    """Bandwidth and peaking from the pump at the middle control voltage, Kv, the divider and the filter."""
    # Measure the PFD and pump at the trimmed code, middle control voltage only
    code, curves = measure_pump(folder, fields, ends=False)
    _, pfd_gain, icp, lock_offset = pump_figures(code, curves)

    # Measure Kv at both ends of the band that holds 2.45 GHz
    _, _, band, kv = measure_oscillator(folder, fields)
    for end in OSC_ENDS_V:
        print(f"kv_mhz_per_v_{round(end * 100):03d} = {kv[end] / 1e6:.2f}")
    print(f"kv_band = {band}")

    # Work out bandwidth and peaking with Icp at the middle over Kv ends and divide ratios
    divider_s, num, den, _, _ = divider_and_filter(folder, fields, band, code)
    middle_icp = {end: icp[PUMP_VCTRL_V[1]] for end in OSC_ENDS_V}
    print_loop_cases(loop_cases(middle_icp, kv, pfd_gain, num, den, divider_s + max(lock_offset, 0.0)))


def model_figures(folder, fields, corner, vdd, netlist):
    """Every block bench at the corner and the model's figures from them."""
    vmid = vdd / 2

    # Measure the PFD and pump at the trimmed code
    code, curves = measure_pump(folder, fields)
    middle, pfd_gain, icp, lock_offset = pump_figures(code, curves)
    local_gain_figures(middle)

    # Measure the oscillator bands and Kv
    table, fine, band, kv = measure_oscillator(folder, fields)
    for k in range(BANDS):
        low, high = (table[(k, round(v * 1000))] for v in OSC_ENDS_V)
        log(f"band {k:2d}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    for (k, millivolts), hertz in sorted(fine.items()):
        log(f"band {k} at {millivolts} mV, 100 steps a cycle: {hertz / 1e9:.5f} GHz")
    for end in OSC_ENDS_V:
        print(f"kv_mhz_per_v_{round(end * 100):03d} = {kv[end] / 1e6:.2f}")
    print(f"kv_band = {band}")

    # Measure the divider delay and the filter with the tuning input
    divider_s, num, den, frequency, transfer = divider_and_filter(folder, fields, band, code)

    # Work out bandwidth and peaking over Kv ends and divide ratios
    delay = divider_s + max(lock_offset, 0.0)
    print_loop_cases(loop_cases(icp, kv, pfd_gain, num, den, delay))

    # Pick the band for the target as the search does
    at_vmid = [np.interp(vmid, OSC_ENDS_V, [table[(k, round(v * 1000))] for v in OSC_ENDS_V]) for k in range(BANDS)]
    residues = []
    picked = []
    for word in SEARCH_WORDS:
        chosen, residue, passed = bank_search(at_vmid, word * REFERENCE_HZ)
        log(f"bank search for {word:.6f} picks band {chosen}, {residue * 100:+.3f} % from the target at vmid"
            + ("" if passed else ", and fails"))
        residues.append(residue)
        picked.append(chosen)
    residue = max(residues, key=abs)
    print(f"search_residue_pct = {residue * 100:.3f}")
    step = largest_step(at_vmid, min(picked) - 1, max(picked) + 1)
    print(f"band_step_pct = {step * 100:.3f}")
    error = search_error(step)
    print(f"search_error_pct = {error * 100:.3f}")

    # Settle from the worst residue with the nonlinear cycle model
    started = time.process_time()
    pump_charge = charge_curve(middle["offset_s"], middle["charge_c"])
    worst_residue = max(RESIDUE, abs(residue), step / 2 + error)
    close_s = CLOSE_CYCLES * PERIOD_S
    settles = []
    for end in OSC_ENDS_V:
        params = loop.LoopParameters(REFERENCE_HZ, TARGET_HZ / REFERENCE_HZ, icp[end], kv[end], pfd_gain, num, den,
                                     delay)
        for sign in (-1, 1):
            closed, _ = settle_from_residue(params, pump_charge, vmid, sign * worst_residue)
            settles.append({"name": f"Kv at {end:.2f} V, residue {sign * worst_residue * 100:+.2f} %",
                            "settle_s": close_s + closed})
            log(f"settling, {settles[-1]['name']}: {closed * 1e6:.2f} us after close")
    slowest = loop.worst(settles, "settle_s", "max")
    log(f"slowest settling: {slowest['name']}")
    print(f"settle_us = {slowest['settle_s'] * 1e6:.3f}")

    # Run 200 us in lock with the modulator for the window wander
    params = loop.LoopParameters(REFERENCE_HZ, TARGET_HZ / REFERENCE_HZ, icp[PUMP_VCTRL_V[1]],
                                 np.mean(list(kv.values())), pfd_gain, num, den, delay)
    wander, _ = wander_ppm(params, pump_charge, PUMP_VCTRL_V[1])
    print(f"wander_ppm_rms = {wander:.3f}")
    log(f"settling and wander runs: {(time.process_time() - started) / 60:.2f} CPU minutes")

    # Reference spur from the pump's ripple on vtune
    spur, line_a, ripple_v, offset = reference_spur_dbc(middle, frequency, transfer, max(kv.values()))
    log(f"reference spur from the cycle at {offset * 1e12:.1f} ps: pump line {line_a * 1e6:.3f} uA, "
        f"vtune ripple {ripple_v * 1e6:.2f} uV")
    print(f"ref_spur_dbc = {spur:.2f}")

    # Jitter by source at the jitter row's corner, fractional spurs and the two comparisons
    curves = mismatched_curves(middle, pump_charge)
    if corner == "ss":
        noise.report_jitter(folder, fields["HEADER"], netlist, fields["STDCELLS"], corner, vdd, params, curves,
                            SIGNS, middle["reset_s"])
    spurs.sweep(params, curves, SIGNS)
    comparisons.compare(params)


def mismatched_curves(middle, pump_charge):
    """The nominal pump curve and its UP side scaled by the applied mismatch in each sign; prints the mismatch."""
    limit = mismatch.row_limit_pct()
    applied = mismatch.applied_pct(limit_pct=limit)
    signed, magnitude, own = mismatch.signed_curves(pump_charge, middle["offset_s"], middle["charge_c"], applied)
    source = mismatch.WORST_SAMPLE_RUN if applied > limit else f"the {limit:g} % limit of {mismatch.ROW}"
    log(f"static mismatch {magnitude * 100:.2f} % in both signs, from {source}; the nominal curve's own is "
        f"{own * 100:+.2f} % and is taken out, so that each sign has exactly that mismatch")
    changed = mismatch.changed_files()
    if changed:
        log(f"{', '.join(changed)} differ from the digests typed in with the mismatch: it needs measuring again")
    print(f"spur_mismatch_pct = {magnitude * 100:.2f}")
    print(f"pump_curve_mismatch_pct = {own * 100:.2f}")
    return {"nominal": pump_charge, **signed}


def main():
    parser = argparse.ArgumentParser()
    benches = parser.add_mutually_exclusive_group()
    benches.add_argument("--loop", action="store_true",
                         help="measure what the comparison needs, then run the transistor loop and the comparison")
    benches.add_argument("--loop-gain", action="store_true",
                         help="measure only what the closed-loop bandwidth and peaking need")
    parser.add_argument("--form", choices=["split", "settle"], default="split",
                        help="with --loop: settling run with ten cycles, or settling run alone")
    parser.add_argument("--settle-step", default=loop_bench.SETTLE_STEP, help="with --loop: largest step of the settling run")
    args = parser.parse_args()

    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    fields = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": netlist,
              "STDCELLS": write_stdcells(netlist, folder), "ROOT": ROOT, "VDD": vdd}
    log(f"corner {corner}, {vdd} V, target {TARGET_HZ / 1e6:.6f} MHz")
    if args.loop:
        loop_comparison(folder, fields, corner, vdd, args.form, args.settle_step)
    elif args.loop_gain:
        loop_gain_figures(folder, fields)
    else:
        model_figures(folder, fields, corner, vdd, netlist)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, loopmeasure.MeasureError, ValueError) as error:
        print(f"[model] error: {error}", flush=True)
        sys.exit(1)
