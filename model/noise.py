"""Jitter by source."""

import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import decks  # noqa: E402
from model.decks import render, write_stdcells  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# Lock point at each corner for fraction 1/512, read off the osc bench's band table
LOCK_POINT = {
    "tt": {"band": 9, "vctrl": 0.90},
    "ss": {"band": 4, "vctrl": 0.85},
    "ff": {"band": 15, "vctrl": 0.85},
}

# Pump trim at mid-range for its on-state noise, which the code moves by well under its 16 % span
PUMP_TRIM = 16
NOMINAL_PERIOD_S = 1 / 2.4e9

# Impulse sensitivity run
# Twelve kicks fit the four harmonics as well as twenty did: the free-running phase noise at 1 MHz moved
# by 0.03 dB and the ISF's rms by 0.4 % at ss, for two thirds of the run.
KICKS = 12
KICK_CHARGE_C = 15e-15
KICK_WIDTH_S = 8e-12
KICK_SPACING_CYCLES = 12
KICK_START_S = 21e-9
ISF_STEP = "2.5p"
BASELINE_WINDOW_S = (12e-9, 20e-9)
EXTRA_BIAS_A = 1e-6
BIAS_POINTS = 12
ISF_HARMONICS = 4

# Fit windows around each kick, in cycles: before it, and after the amplitude has settled
BEFORE_CYCLES = (-5.0, -0.5)
AFTER_CYCLES = (6.0, 11.5)


def log(message):
    print(f"[noise] {message}", flush=True)


def run_ngspice(deck, folder, name):
    """Run one deck in batch mode and return its log; a singular matrix fails it too."""
    return decks.run_ngspice(deck, folder, name, log, decks.FAILURE + r"|singular matrix")[0]


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into named columns."""
    path = Path(path)
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} is empty or garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time_s, value, rising=True):
    """Times where value crosses zero upwards (or downwards), by linear interpolation."""
    time_s = np.asarray(time_s, float)
    value = np.asarray(value, float)
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = value[index] / (value[index] - value[index + 1])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def kick_times(period_s, count=KICKS, start_s=KICK_START_S, spacing=KICK_SPACING_CYCLES):
    """Kick centres spread over the cycle by golden-ratio offsets."""
    offsets = np.mod(np.arange(count) * 0.6180339887, 1.0)
    return start_s + (np.arange(count) * spacing + offsets) * period_s


def kick_pwl(centres, charge_c=KICK_CHARGE_C, width_s=KICK_WIDTH_S):
    """Triangular current pulses of the given charge at the given centres."""
    peak = 2 * charge_c / width_s
    points = ["0 0"]
    for centre in centres:
        points += [f"{centre - width_s / 2:.6e} 0", f"{centre:.6e} {peak:.6e}", f"{centre + width_s / 2:.6e} 0"]
    return " ".join(points)


def timing_shifts(edges_s, centres_s, period_s):
    """Edge-time shift that each kick leaves, from line fits to the edges before and after it.

    Returns the kick phase in cycles (0 at a rising differential zero crossing) and
    the shift in seconds (positive when later edges come late).
    """
    edges_s = np.asarray(edges_s, float)
    if len(edges_s) < 8 or np.any(np.diff(edges_s) <= 0):
        raise ValueError("too few or unordered oscillator edges")
    phases, shifts = [], []
    for centre in centres_s:
        before = edges_s[(edges_s > centre + BEFORE_CYCLES[0] * period_s) & (edges_s < centre + BEFORE_CYCLES[1] * period_s)]
        after = edges_s[(edges_s > centre + AFTER_CYCLES[0] * period_s) & (edges_s < centre + AFTER_CYCLES[1] * period_s)]
        if len(before) < 3 or len(after) < 3:
            raise ValueError(f"kick at {centre * 1e9:.3f} ns has too few edges around it")

        # Fit both sides with one slope, so that the shift is the step between two parallel lines
        count_before = np.round((before - before[0]) / period_s)
        count_after = np.round((after - before[0]) / period_s)
        design = np.zeros((len(before) + len(after), 3))
        design[:, 0] = np.concatenate([count_before, count_after])
        design[: len(before), 1] = 1
        design[len(before):, 2] = 1
        solution = np.linalg.lstsq(design, np.concatenate([before, after]), rcond=None)[0]
        shifts.append(solution[2] - solution[1])
        last = before[before < centre][-1]
        phases.append(((centre - last) / solution[0]) % 1.0)
    return np.array(phases), np.array(shifts)


def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series of a function of phase in cycles; returns a callable."""
    phases = np.asarray(phases, float)
    if len(phases) < 2 * harmonics + 1:
        raise ValueError("too few points for the Fourier fit")

    def basis(phase):
        phase = np.atleast_1d(np.asarray(phase, float))
        columns = [np.ones_like(phase)]
        for k in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * k * phase), np.sin(2 * np.pi * k * phase)]
        return np.stack(columns, axis=1)

    coefficients = np.linalg.lstsq(basis(phases), np.asarray(values, float), rcond=None)[0]
    return lambda phase: basis(phase) @ coefficients


def band_nodes(band):
    """Band bits, most significant first, as kit tie-cell nodes."""
    return " ".join("tie_hi" if (band >> bit) & 1 else "tie_lo" for bit in (3, 2, 1, 0))


def edge_rate(time_s, value, vdd, start_s):
    """Mean 20 to 80 % rise rate in V/s of the rising edges after start_s."""
    low = crossings(time_s, value - 0.2 * vdd)
    high = crossings(time_s, value - 0.8 * vdd)
    low = low[low > start_s]
    rises = []
    for t_low in low:
        later = high[high > t_low]
        if len(later):
            rises.append(later[0] - t_low)
    if not rises:
        raise ValueError("no rising edge to time")
    return 0.6 * vdd / np.median(rises)


def measure_isf(folder, header, netlist, stdcells, corner, vdd):
    """Run the kick transient and return the oscillator's impulse sensitivity and operating cycle."""
    point = LOCK_POINT[corner]
    centres = kick_times(NOMINAL_PERIOD_S)
    stop = centres[-1] + (KICK_SPACING_CYCLES + 1) * NOMINAL_PERIOD_S
    fields = {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": stdcells, "ROOT": ROOT, "VCTRL": point["vctrl"],
        "BAND": band_nodes(point["band"]), "KICKS": kick_pwl(centres), "STEP": ISF_STEP, "STOP": f"{stop:.4e}",
        "STOP2": f"{BASELINE_WINDOW_S[1]:.4e}", "EXTRA": f"{EXTRA_BIAS_A:.3e}", "DATA": "isf.dat", "DATA2": "isf_extra.dat",
    }
    run_ngspice(render((ROOT / "benches/noise_isf.sp").read_text(), fields), folder, "noise_isf")
    return analyse_isf(folder, centres)


def analyse_isf(folder, centres):
    """Impulse sensitivity, tail sensitivity and bias points from the kick run's records."""
    waves = read_table(Path(folder) / "isf.dat")
    extra = read_table(Path(folder) / "isf_extra.dat")
    time_s = waves["time"]
    differential = waves["v(outp)"] - waves["v(outn)"]

    # Edges and period in the baseline window before the first kick
    rising = crossings(time_s, differential)
    window = (rising > BASELINE_WINDOW_S[0]) & (rising < BASELINE_WINDOW_S[1])
    if np.count_nonzero(window) < 10:
        raise ValueError("the oscillator did not start in the baseline window")
    period = np.polyfit(np.arange(np.count_nonzero(window)), rising[window], 1)[0]

    # Shift per kick over the cycle
    phases, shifts = timing_shifts(rising, centres, period)
    sensitivity = shifts / KICK_CHARGE_C

    # Tail sensitivity from the two baseline windows
    extra_rising = crossings(extra["time"], extra["v(outp)"] - extra["v(outn)"])
    extra_window = (extra_rising > BASELINE_WINDOW_S[0]) & (extra_rising < BASELINE_WINDOW_S[1])
    extra_period = np.polyfit(np.arange(np.count_nonzero(extra_window)), extra_rising[extra_window], 1)[0]
    in_window = (time_s > BASELINE_WINDOW_S[0]) & (time_s < BASELINE_WINDOW_S[1])
    extra_in_window = (extra["time"] > BASELINE_WINDOW_S[0]) & (extra["time"] < BASELINE_WINDOW_S[1])
    supply = -np.trapezoid(waves["i(vosc)"][in_window], time_s[in_window]) / np.ptp(time_s[in_window])
    extra_supply = -np.trapezoid(extra["i(vosc)"][extra_in_window], extra["time"][extra_in_window]) / np.ptp(extra["time"][extra_in_window])
    tail_step = extra_supply - supply
    tail_hz_per_a = (1 / extra_period - 1 / period) / tail_step

    # Bias points over one cycle, from the last full cycle of the baseline window
    start = rising[window][-2]
    points = start + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    bias = {
        "phase": np.arange(BIAS_POINTS) / BIAS_POINTS,
        "outp": np.interp(points, time_s, waves["v(outp)"]),
        "outn": np.interp(points, time_s, waves["v(outn)"]),
    }
    cycle = (time_s >= start) & (time_s < start + period)
    common = float(np.mean((waves["v(outp)"][cycle] + waves["v(outn)"][cycle]) / 2))

    log(f"oscillator {1 / period / 1e9:.4f} GHz, supply {supply * 1e3:.3f} mA, "
        f"tail sensitivity {tail_hz_per_a * 1e-9:.2f} kHz/uA over a {tail_step * 1e6:.1f} uA step")
    return {
        "frequency_hz": 1 / period, "phases": phases, "sensitivity_s_per_c": sensitivity,
        "tail_hz_per_a": tail_hz_per_a, "bias": bias, "common_v": common,
    }


# Sweeps of the noise run
SWEEP = "dec 10 1e3 5e7"
GATE_SWEEP = "dec 10 1e6 2e10"


def noise_analyses(bias, frequency_hz):
    """Unrolled .noise commands, each writing its spectrum to a file; returns the deck text and file names."""
    lines, files = [], {}
    count = 0

    def analysis(output, sweep, name):
        nonlocal count
        count += 1
        lines.append(f"noise {output} vnoise_in {sweep}")
        lines.append(f"setplot noise{2 * count - 1}")
        lines.append(f"wrdata {name}.dat onoise_spectrum")
        files[name] = f"{name}.dat"

    # Tank held at each bias point, at the oscillation frequency
    for index, (outp, outn) in enumerate(zip(bias["outp"], bias["outn"])):
        lines.append(f"alter vhold_p dc = {outp:.5f}")
        lines.append(f"alter vhold_n dc = {outn:.5f}")
        analysis("v(sense_p,sense_n)", f"lin 2 {frequency_hz:.6e} {frequency_hz * 1.001:.6e}", f"tank_{index}")

    # Low-frequency sources through the loop
    analysis("v(sense_b)", SWEEP, "tail")
    analysis("v(sense_c)", SWEEP, "pump")
    analysis("v(xosc_d.vtune)", SWEEP, "tune")
    analysis("v(out_inv)", GATE_SWEEP, "gate_inv")
    analysis("v(out_nand)", GATE_SWEEP, "gate_nand")
    return "\n".join(lines), files


def read_spectrum(path):
    """Frequency and noise density (unit per root hertz) from a wrdata file of onoise_spectrum."""
    table = read_table(path)
    if "onoise_spectrum" not in table:
        raise ValueError(f"{path} holds no noise spectrum")
    return table["frequency"], table["onoise_spectrum"]


def measure_noise(folder, header, netlist, stdcells, corner, vdd, isf):
    """Run the .noise deck at the oscillator's bias points and read every spectrum and edge rate."""
    point = LOCK_POINT[corner]
    trim = " ".join("tie_hi" if (PUMP_TRIM >> bit) & 1 else "tie_lo" for bit in (4, 3, 2, 1, 0))
    analyses, files = noise_analyses(isf["bias"], isf["frequency_hz"])
    fields = {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": stdcells, "VCTRL": point["vctrl"], "VDD": vdd,
        "BAND": band_nodes(point["band"]), "TRIM": trim, "COMMON": f"{isf['common_v']:.5f}", "ANALYSES": analyses,
    }
    run_ngspice(render((ROOT / "benches/noise_sources.sp").read_text(), fields), folder, "noise_sources")
    spectra = {name: read_spectrum(Path(folder) / file) for name, file in files.items()}
    run_ngspice(render((ROOT / "benches/noise_edges.sp").read_text(), fields), folder, "noise_edges")
    edges = read_table(Path(folder) / "edges.dat")
    rates = {name: edge_rate(edges["time"], edges[f"v({name})"], vdd, 3e-9)
             for name in ("ref_in", "xpfd.refa", "xpfd.refr", "xpfd.selup", "clkup", "fdiv_f")}
    return spectra, rates


def measure_sources(folder, header, netlist, stdcells, corner, vdd):
    """Run the noise decks at a corner and return every measured source for jitter_budget."""
    isf = measure_isf(folder, header, netlist, stdcells, corner, vdd)
    spectra, rates = measure_noise(folder, header, netlist, stdcells, corner, vdd, isf)
    tank = np.array([spectra[f"tank_{index}"][1][0] ** 2 for index in range(len(isf["bias"]["phase"]))])
    return {
        "oscillator_hz": isf["frequency_hz"], "isf_phases": isf["phases"], "isf_s_per_c": isf["sensitivity_s_per_c"],
        "bias_phases": isf["bias"]["phase"], "tank_a2_per_hz": tank, "tail_hz_per_a": isf["tail_hz_per_a"],
        "tail": spectra["tail"], "pump": spectra["pump"], "tune": spectra["tune"],
        "gates": {"inv_2": spectra["gate_inv"], "nand2_1": spectra["gate_nand"]}, "edge_rates": rates,
    }


# Integration band and grid of the jitter figure
BAND_HZ = (10e3, 50e6)
GRID_POINTS = 400

# Assumed reference floor
REFERENCE_FLOOR_DBC = -150.0

# Gate stages in each timing path, for the bounded buffer and divider terms
# The PFD's two pin receivers are alike, so the divided path takes the reference receiver's edges.
REFERENCE_STAGES = {"ref_in": 1, "xpfd.refa": 1, "xpfd.refr": 1, "xpfd.selup": 1, "clkup": 2}
DIVIDER_STAGES = {"fdiv_f": 11, "xpfd.refa": 1, "xpfd.refr": 1, "xpfd.selup": 1, "clkup": 2}

# Cycle-model records for the pump's nonlinearity
CYCLE_WARMUP = 2048
CYCLE_RECORD = 2**14


def integrated_jitter_s(frequency_hz, phase_psd, carrier_hz, band=BAND_HZ):
    """rms jitter sqrt(int S_phi df) / (2 pi f0) over the band, S_phi single-sided in rad^2/Hz."""
    frequency_hz = np.asarray(frequency_hz, float)
    phase_psd = np.asarray(phase_psd, float)
    if frequency_hz.shape != phase_psd.shape or frequency_hz.size < 2:
        raise ValueError("frequency and phase noise must match and hold at least two points")
    if not (np.all(np.isfinite(phase_psd)) and np.all(phase_psd >= 0)) or np.any(np.diff(frequency_hz) <= 0):
        raise ValueError("phase noise must be finite and not negative on a rising grid")
    if frequency_hz[0] > band[0] * 1.0001 or frequency_hz[-1] < band[1] * 0.9999:
        raise ValueError("phase noise does not cover the integration band")
    inside = (frequency_hz >= band[0] * 0.9999) & (frequency_hz <= band[1] * 1.0001)
    power = np.trapezoid(phase_psd[inside], frequency_hz[inside])
    return np.sqrt(power) / (2 * np.pi * carrier_hz)


def sequence_psd(values, rate_hz, frequency_hz):
    """Single-sided PSD of a sampled sequence by Welch's method, interpolated onto the grid."""
    from scipy import signal

    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < 1024 or not np.all(np.isfinite(values)):
        raise ValueError("sequence must be finite with at least 1024 samples")
    segment = min(2**14, values.size)
    bins, density = signal.welch(values, fs=rate_hz, window="hann", nperseg=segment, detrend="linear")
    return np.interp(frequency_hz, bins[1:], density[1:])


def gate_noise_v(spectrum):
    """rms output noise of a gate at its trip point, integrated over its sweep."""
    frequency, density = spectrum
    return np.sqrt(np.trapezoid(np.asarray(density) ** 2, frequency))


def path_jitter_s(stages, gates, rates):
    """RSS over a path's stages of the noisier gate's rms noise over the edge rate at each stage's place."""
    worst = max(gates.values())
    return np.sqrt(sum(count * (worst / rates[name]) ** 2 for name, count in stages.items()))


def output_phase_psd(run, reference_hz, frequency_hz):
    """Output phase PSD of a cycle-model run, from its oscillator phase at the reference edges."""
    excess = run.phase_cycles - np.mean(np.diff(run.phase_cycles)) * np.arange(run.phase_cycles.size)
    return sequence_psd(2 * np.pi * excess, reference_hz, frequency_hz)


def linear_pump(pump_charge, span_s=1e-9):
    """The straight pump through the curve's values at -span and +span."""
    low, high = float(pump_charge(-span_s)), float(pump_charge(span_s))
    slope = (high - low) / (2 * span_s)
    middle = (high + low) / 2
    return lambda offset: middle + slope * offset


def cycle_model_psd(params, sequence, pump_charge, frequency, vtune0_v=0.85):
    """Output phase PSD of the cycle model with the pump curve ("measured") and with a straight one ("linear")."""
    from model import loop

    count = CYCLE_WARMUP + CYCLE_RECORD
    if sequence.size < count:
        raise ValueError(f"the jitter needs {count} moduli, got {sequence.size}")
    runs = {}
    for name, charge in (("measured", pump_charge), ("linear", linear_pump(pump_charge))):
        run = loop.simulate_cycles(params, sequence[:count], charge, count, 0.0, vtune0_v)
        cut = loop.CycleRun(*(getattr(run, field)[CYCLE_WARMUP:] for field in
                              ("offsets_s", "vtune_v", "frequency_hz", "phase_cycles", "divided_edges_s",
                               "reference_edges_s")))
        runs[name] = output_phase_psd(cut, params.reference_hz, frequency)
    return runs


def nonlinearity_jitter_s(params, sequence, pump_charge, vtune0_v=0.85):
    """The pump curve's share of the jitter: quadrature difference of the cycle model with it and with a straight one."""
    frequency = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), GRID_POINTS)
    carrier = params.divide_ratio * params.reference_hz
    runs = cycle_model_psd(params, np.asarray(sequence, float), pump_charge, frequency, vtune0_v)
    measured, linear = (integrated_jitter_s(frequency, runs[name], carrier) for name in ("measured", "linear"))
    return np.sqrt(max(measured**2 - linear**2, 0.0))


def jitter_budget(params, sources, sequence, pump_charge, reset_s, vtune0_v=0.85):
    """Phase noise and integrated jitter of each source at the output, and their root sum of squares.

    sources is what measure_sources returns; sequence holds the moduli at the jitter row's fraction;
    pump_charge is the net charge against PFD offset; reset_s is the PFD's reset pulse measured at
    the corner, the time both UP and DN are on at zero offset. Every figure is an estimate from
    .noise and simulated sensitivities.
    """
    from model import loop

    if not np.isfinite(reset_s) or not 0 < reset_s < 0.5 / params.reference_hz:
        raise ValueError(f"reset pulse {reset_s!r} s is not a measured pulse width")
    sequence = np.asarray(sequence, float)
    frequency = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), GRID_POINTS)
    carrier = params.divide_ratio * params.reference_hz
    reference_gain = np.abs(loop.noise_transfer(params, "reference", frequency)) ** 2
    oscillator_gain = np.abs(loop.noise_transfer(params, "oscillator", frequency)) ** 2
    psd = {}

    # Oscillator devices through the impulse sensitivity, white noise at the oscillation frequency
    isf = fourier_fit(sources["isf_phases"], sources["isf_s_per_c"])
    weights = isf(sources["bias_phases"]) ** 2 * np.asarray(sources["tank_a2_per_hz"]) / 4
    timing_psd = np.mean(weights) / (2 * np.pi * frequency) ** 2
    psd["oscillator"] = (2 * np.pi * sources["oscillator_hz"]) ** 2 * timing_psd * oscillator_gain

    # Tail current noise through the measured sensitivity
    tail = np.interp(frequency, sources["tail"][0], np.asarray(sources["tail"][1]) ** 2)
    psd["oscillator_tail"] = sources["tail_hz_per_a"] ** 2 * tail / frequency**2 * oscillator_gain

    # Pump current noise for the fraction of the cycle it conducts
    moduli_excess = np.cumsum(sequence - sequence.mean()) / carrier
    on_time = (reset_s + np.mean(np.abs(moduli_excess - moduli_excess.mean()))) * params.reference_hz
    pump = np.interp(frequency, sources["pump"][0], np.asarray(sources["pump"][1]) ** 2) * on_time
    psd["pump"] = pump * np.abs(loop.noise_transfer(params, "pump_current", frequency)) ** 2

    # Filter and tuning-input resistors at vtune with the pump open
    tune = np.interp(frequency, sources["tune"][0], np.asarray(sources["tune"][1]) ** 2)
    psd["filter"] = tune * np.abs(loop.noise_transfer(params, "vtune_voltage", frequency)) ** 2

    # Reference floor and its buffer, white edge-time noise
    floor = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) / (2 * np.pi * params.reference_hz) ** 2
    gates = {name: gate_noise_v(spectrum) for name, spectrum in sources["gates"].items()}
    buffer = path_jitter_s(REFERENCE_STAGES, gates, sources["edge_rates"])
    psd["reference"] = (floor + 2 * buffer**2 / params.reference_hz) * reference_gain

    # Divider, a bound from the noisier kit gate at the divider's edge rate
    divider = path_jitter_s(DIVIDER_STAGES, gates, sources["edge_rates"])
    psd["divider"] = 2 * divider**2 / params.reference_hz * reference_gain

    # Modulator phase error through the loop
    psd["modulator"] = sequence_psd(moduli_excess, params.reference_hz, frequency) * reference_gain

    # Pump nonlinearity: the measured curve against a straight one in the cycle model
    runs = cycle_model_psd(params, sequence, pump_charge, frequency, vtune0_v)
    psd["pump_nonlinearity"] = np.maximum(runs["measured"] - runs["linear"], 0.0)
    cycle_model = {name: integrated_jitter_s(frequency, value, carrier) for name, value in runs.items()}

    # Take the nonlinearity as the quadrature difference of the two integrated figures
    jitter = {name: integrated_jitter_s(frequency, value, carrier) for name, value in psd.items()}
    jitter["pump_nonlinearity"] = np.sqrt(max(cycle_model["measured"] ** 2 - cycle_model["linear"] ** 2, 0.0))
    total = np.sqrt(sum(value**2 for value in jitter.values()))
    return {
        "frequency_hz": frequency, "psd": psd, "jitter_s": jitter, "total_s": total, "on_time": on_time,
        "buffer_s": buffer, "divider_s": divider, "cycle_model_s": cycle_model,
    }


def time_variant_jitter_s(params, frac, count):
    """Quadrature excess of the default modulator's jitter over a plain, undithered MASH-111 at the same fraction.

    The two sequences decorrelate within a few cycles, so their difference is no measure of the
    scaling term; their integrated jitters are compared instead.
    """
    from model import comparisons, loop, modulator

    frequency = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), GRID_POINTS)
    carrier = params.divide_ratio * params.reference_hz
    gain = np.abs(loop.noise_transfer(params, "reference", frequency)) ** 2
    jitter = []
    for y in (modulator.simulate(24, frac, count)[0], comparisons.mash111(frac, count)):
        phase = comparisons.divider_phase(y) / carrier
        jitter.append(integrated_jitter_s(frequency, sequence_psd(phase, params.reference_hz, frequency) * gain, carrier))
    return np.sqrt(max(jitter[0] ** 2 - jitter[1] ** 2, 0.0)), jitter[1]


def free_running_dbc(sources, offset_hz):
    """Free-running oscillator phase noise at an offset from its devices and tail, L = S_phi / 2, in dBc/Hz."""
    isf = fourier_fit(sources["isf_phases"], sources["isf_s_per_c"])
    timing = np.mean(isf(sources["bias_phases"]) ** 2 * np.asarray(sources["tank_a2_per_hz"]) / 4)
    devices = (2 * np.pi * sources["oscillator_hz"]) ** 2 * timing / (2 * np.pi * offset_hz) ** 2
    tail = sources["tail_hz_per_a"] ** 2 * np.interp(offset_hz, sources["tail"][0], np.asarray(sources["tail"][1]) ** 2)
    return 10 * np.log10((devices + tail / offset_hz**2) / 2)


def write_phase_noise(path, budget):
    """Write the phase noise of each source at the output as CSV, for the plot."""
    names = list(budget["psd"])
    rows = np.column_stack([budget["frequency_hz"]] + [budget["psd"][name] for name in names])
    np.savetxt(path, rows, delimiter=",", header="frequency_hz," + ",".join(names), comments="", fmt="%.6e")


def report_jitter(folder, header, netlist, stdcells, corner, vdd, params, curves, judged, reset_s, frac=2048,
                  count=2**15):
    """Measure the sources once, print the jitter through each pump curve and write the judged one's phase noise.

    curves maps a name to a pump curve; the row's figure is the worse of the curves named in judged,
    and each curve's total is printed as jitter_NAME_ps beside it.
    """
    from model import mismatch, modulator

    if not judged or any(name not in curves for name in judged):
        raise ValueError(f"judged curves {judged} must be among {list(curves)}")
    started = time.process_time()
    sources = measure_sources(folder, header, netlist, stdcells, corner, vdd)
    moduli = 24 + modulator.simulate(24, frac, max(count, CYCLE_WARMUP + CYCLE_RECORD))[0]
    budgets = {name: jitter_budget(params, sources, moduli, curve, reset_s) for name, curve in curves.items()}
    log("jitter is an estimate from .noise and simulated sensitivities: ngspice devices are silent in transient")
    for name, budget in budgets.items():
        print(f"jitter_{name}_ps = {budget['total_s'] * 1e12:.4f}")
        print(f"jitter_pump_nonlinearity_{name}_ps = {budget['jitter_s']['pump_nonlinearity'] * 1e12:.4f}")
    worst = mismatch.worse({name: budgets[name]["total_s"] for name in judged})
    budget = budgets[worst]
    log(f"judged on the {worst} curve, the worse of {', '.join(judged)}; its sources follow")
    for name, value in budget["jitter_s"].items():
        print(f"jitter_{name}_ps = {value * 1e12:.4f}")
    print(f"jitter_ps = {budget['total_s'] * 1e12:.4f}")
    varying, plain = time_variant_jitter_s(params, frac, count)
    print(f"jitter_time_variant_ps = {varying * 1e12:.4f}")
    print(f"jitter_plain_mash_ps = {plain * 1e12:.4f}")
    print(f"tail_sens_khz_per_ua = {sources['tail_hz_per_a'] * 1e-9:.3f}")
    print(f"osc_pn_1mhz_dbc = {free_running_dbc(sources, 1e6):.2f}")
    print(f"pump_on_fraction = {budget['on_time']:.4f}")
    log(f"reference floor {REFERENCE_FLOOR_DBC:.0f} dBc/Hz assumed; buffer {budget['buffer_s'] * 1e15:.1f} fs and "
        f"divider bound {budget['divider_s'] * 1e15:.1f} fs an edge; pump on for the {reset_s * 1e12:.1f} ps reset "
        f"pulse and the mean offset; cycle model {budget['cycle_model_s']['measured'] * 1e12:.3f} ps with the "
        f"{worst} curve against {budget['cycle_model_s']['linear'] * 1e12:.3f} ps with a straight one")
    write_phase_noise(Path(folder) / "phase_noise.csv", budget)
    print(f"jitter_cpu_minutes = {(time.process_time() - started) / 60:.2f}")
    return budgets, worst


def main():
    import resource

    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    sources = measure_sources(folder, os.environ["SIGNOFF_HEADER"], netlist, write_stdcells(netlist, folder),
                              os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))
    print(f"osc_ghz = {sources['oscillator_hz'] / 1e9:.5f}")
    print(f"tail_sens_khz_per_ua = {sources['tail_hz_per_a'] * 1e-9:.3f}")
    print(f"osc_pn_1mhz_dbc = {free_running_dbc(sources, 1e6):.2f}")
    print(f"isf_peak_ps_per_fc = {np.max(np.abs(sources['isf_s_per_c'])) * 1e-3:.4f}")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_minutes = {(cpu.ru_utime + cpu.ru_stime + own.ru_utime + own.ru_stime) / 60:.2f}")


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    main()
