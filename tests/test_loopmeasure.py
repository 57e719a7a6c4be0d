"""Loop measurement tests."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "loopmeasure.py"
sys.path.insert(0, str(SCRIPT.parent))

import loopmeasure  # noqa: E402

VDD = 1.8
TARGET_HZ = 2.4001953125e9
REF_HZ = 100e6
COLUMNS = ["time", "v(clk_out)", "v(ref_in)", "v(fdiv)", "i(vdda_supply)", "i(vddd_supply)"]


def uneven_grid(stop, seed=11, shortest=1e-12, longest=8e-12):
    # Draw steps up to the loop run's 8 ps maximum step
    rng = np.random.default_rng(seed)
    count = int(1.1 * stop / (0.5 * (shortest + longest))) + 100
    steps = rng.uniform(shortest, longest, count)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def clock(time, frequency, delay=0.0, sharpness=4.0):
    # Rise through VDD/2 at delay + k/frequency with smooth edges
    phase = 2 * np.pi * frequency * (time - delay)
    return VDD / 2 * (1 + np.tanh(sharpness * np.sin(phase)))


def pulse_train(time, period, duty, ramp):
    # Make unit trapezoid pulses whose width at half height is duty * period
    position = np.mod(time, period)
    width = duty * period
    rise = np.clip((position + ramp / 2) / ramp, 0, 1)
    fall = np.clip((width + ramp / 2 - position) / ramp, 0, 1)
    wrapped = np.clip((position - period + ramp / 2) / ramp, 0, 1)
    return np.maximum(np.minimum(rise, fall), wrapped)


def write_waveforms(path, columns, waves):
    # Write in ngspice wrdata layout with one shared time column
    table = np.column_stack([waves[name] for name in columns])
    with open(path, "w") as stream:
        stream.write(" ".join(columns) + "\n")
        np.savetxt(stream, table, fmt="% .15e")
    return path


def loop_record(time, lag=0.0):
    return {
        "time": time,
        "v(clk_out)": clock(time, TARGET_HZ),
        "v(ref_in)": clock(time, REF_HZ, delay=1e-9),
        "v(fdiv)": clock(time, REF_HZ, delay=1e-9 + lag),
        "i(vdda_supply)": np.full(len(time), -5e-3),
        "i(vddd_supply)": -2e-3 * np.ones(len(time)),
    }


def run_command(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True)
    print(f"command exit {result.returncode}: {result.stdout.strip()} {result.stderr.strip()}")
    return result


def test_frequency_on_uneven_grid():
    print(f"check mean frequency of a {TARGET_HZ} Hz clock on an uneven grid within 0.1 ppm")
    time = uneven_grid(2.2e-6)
    value = clock(time, TARGET_HZ)
    for start, stop in [(0.5e-6, 1.5e-6), (1.0003e-6, 2.0007e-6)]:
        frequency = loopmeasure.mean_frequency(time, value, VDD / 2, start, stop)
        error = loopmeasure.freq_error_ppm(frequency, TARGET_HZ)
        print(f"  window {start:.4e} to {stop:.4e} s: {frequency:.6f} Hz, {error:.4f} ppm")
        assert error < 0.1


def test_double_frequency_is_caught():
    print("check that a clock at twice the target is a large error, not a pass")
    time = uneven_grid(0.3e-6)
    frequency = loopmeasure.mean_frequency(time, clock(time, 2 * TARGET_HZ), VDD / 2, 0.05e-6, 0.25e-6)
    error = loopmeasure.freq_error_ppm(frequency, TARGET_HZ)
    print(f"  measured {frequency:.6e} Hz, {error:.0f} ppm")
    assert error > 0.9e6
    assert frequency == pytest.approx(2 * TARGET_HZ, rel=10e-6)

    single = loopmeasure.mean_frequency(time, clock(time, TARGET_HZ), VDD / 2, 0.05e-6, 0.25e-6)
    print(f"  target clock measures {single:.6e} Hz, so both edges are not counted")
    assert single == pytest.approx(TARGET_HZ, rel=1e-6)


def test_inverted_clock_moves_rising_edges_by_half_period():
    print("check that falling edges are not taken as rising (inverted clock)")
    time = uneven_grid(20e-9)
    value = clock(time, TARGET_HZ)
    inverted = VDD - value
    period = 1 / TARGET_HZ

    original = loopmeasure.rising_crossings(time, value, VDD / 2)
    swapped = loopmeasure.rising_crossings(time, inverted, VDD / 2)
    falling = loopmeasure.falling_crossings(time, value, VDD / 2)
    expected = np.arange(1, len(original) + 1) / TARGET_HZ
    print(f"  {len(original)} rising edges, first at {original[0] * 1e12:.3f} ps")
    assert np.max(np.abs(original - expected[: len(original)])) < 0.2e-12

    # Pair each inverted rising edge with the original edge before it
    shift = swapped[swapped > original[0]][: len(original) - 1] - original[: len(original) - 1]
    print(f"  inverted shift {shift.mean() * 1e12:.3f} ps, half period {period / 2 * 1e12:.3f} ps")
    assert np.max(np.abs(shift - period / 2)) < 0.2e-12
    assert np.allclose(swapped, falling, rtol=0, atol=1e-18)


def test_power_of_known_current():
    print("check power of -5 mA DC plus a -1 mA pulse train at 30 % duty on 1.8 V within 1 %")
    duty = 0.3

    # Crowd the grid inside the pulses, as a simulator does, so that a plain sample mean is wrong
    coarse = uneven_grid(1.2e-6)
    fine = uneven_grid(1.2e-6, seed=12, shortest=0.5e-12, longest=1e-12)
    fine = fine[pulse_train(fine, 10e-9, duty, 50e-12) > 0]
    time = np.unique(np.concatenate((coarse, fine)))
    current = -5e-3 - 1e-3 * pulse_train(time, 10e-9, duty, 50e-12)
    power = loopmeasure.mean_power(time, {"vdda": current}, {"vdda": VDD}, 0.1e-6, 1.1e-6)
    expected = VDD * (5e-3 + duty * 1e-3)
    print(f"  {power * 1e3:.5f} mW, expected {expected * 1e3:.5f} mW")
    assert power == pytest.approx(expected, rel=0.01)

    # Catch a sign slip, since delivered power must come out positive
    assert power > 0


def test_power_of_two_supplies_in_both_orders():
    print("check that two unequal supplies give the same total in either order")
    time = uneven_grid(0.5e-6)
    analog = -5e-3 * np.ones(len(time))
    digital = -2e-3 - 1e-3 * pulse_train(time, 10e-9, 0.4, 50e-12)
    volts = {"vdda": 1.8, "vddd": 1.71}
    expected = 1.8 * 5e-3 + 1.71 * (2e-3 + 0.4e-3)

    forward = loopmeasure.mean_power(time, {"vdda": analog, "vddd": digital}, volts, 0.1e-6, 0.4e-6)
    backward = loopmeasure.mean_power(time, {"vddd": digital, "vdda": analog},
                                      {"vddd": 1.71, "vdda": 1.8}, 0.1e-6, 0.4e-6)
    each = sum(loopmeasure.mean_power(time, {name: current}, {name: volts[name]}, 0.1e-6, 0.4e-6)
               for name, current in [("vdda", analog), ("vddd", digital)])
    print(f"  forward {forward * 1e3:.5f} mW, backward {backward * 1e3:.5f} mW, "
          f"sum of parts {each * 1e3:.5f} mW, expected {expected * 1e3:.5f} mW")
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(each, rel=1e-12)
    assert forward == pytest.approx(expected, rel=0.01)


def test_power_rejects_unmatched_supplies():
    print("check that a supply without a voltage is refused")
    time = uneven_grid(20e-9)
    with pytest.raises(loopmeasure.MeasureError):
        loopmeasure.mean_power(time, {"vdda": np.zeros(len(time))}, {"vddd": 1.8}, 1e-9, 10e-9)


@pytest.mark.parametrize("lag", [150e-12, -150e-12])
def test_phase_error_sign(lag):
    print(f"check that an fdiv lag of {lag * 1e12:+.0f} ps is recovered within 1 ps")
    time = uneven_grid(0.25e-6)
    ref = clock(time, REF_HZ, delay=1e-9)
    fdiv = clock(time, REF_HZ, delay=1e-9 + lag)

    # Cut the window between a ref edge and its fdiv partner
    for start, stop in [(0.02e-6, 0.22e-6), (30.93e-9, 211.07e-9)]:
        error = loopmeasure.phase_error(time, ref, fdiv, VDD / 2, start, stop)
        print(f"  window {start:.5e} to {stop:.5e} s: {error * 1e12:+.3f} ps")
        assert error == pytest.approx(lag, abs=1e-12)


def test_phase_error_refuses_unpaired_edges():
    print("check that fdiv at three times the ref rate cannot be paired")
    time = uneven_grid(0.1e-6)
    ref = clock(time, REF_HZ)
    fdiv = clock(time, 3 * REF_HZ)
    with pytest.raises(loopmeasure.MeasureError, match="cannot pair"):
        loopmeasure.phase_error(time, ref, fdiv, VDD / 2, 0.01e-6, 0.09e-6)


def test_too_few_crossings():
    print("check that a window with fewer than 3 rising edges is refused")
    time = uneven_grid(50e-9)
    with pytest.raises(loopmeasure.MeasureError, match="need at least 3"):
        loopmeasure.mean_frequency(time, clock(time, REF_HZ), VDD / 2, 5e-9, 25e-9)


def test_command_prints_figures(tmp_path):
    print("check the command on a written loop record")
    time = uneven_grid(0.3e-6)
    path = write_waveforms(tmp_path / "loop.dat", COLUMNS, loop_record(time, lag=150e-12))
    result = run_command(path, "--target-hz", TARGET_HZ, "--vdda", 1.8, "--vddd", 1.8,
                         "--window", 0.05e-6, 0.25e-6)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"freq_error_ppm", "power_mw", "phase_error_ps", "freq_hz"}
    assert float(figures["freq_error_ppm"]) < 0.5
    assert float(figures["power_mw"]) == pytest.approx(1.8 * 7, rel=1e-9)
    assert float(figures["phase_error_ps"]) == pytest.approx(150, abs=1)


def test_branch_names_are_accepted(tmp_path):
    print("check that ngspice's name#branch columns are read as i(name)")
    time = uneven_grid(20e-9)
    waves = loop_record(time)
    columns = [name.replace("i(", "").replace(")", "#branch") if name.startswith("i(") else name
               for name in COLUMNS]
    renamed = dict(zip(columns, (waves[name] for name in COLUMNS)))
    path = write_waveforms(tmp_path / "loop.dat", columns, renamed)
    read = loopmeasure.read_waveforms(path)
    assert np.array_equal(read["i(vdda_supply)"], waves["i(vdda_supply)"])


def test_repeated_breakpoint_rows_keep_the_last(tmp_path):
    print("check that rows repeating a time point, as ngspice writes at breakpoints, keep the last value")
    lines = good_lines()
    repeated = lines[41].split()
    repeated[1] = "1.234000000000000e-01"
    lines.insert(42, " ".join(repeated))
    path = tmp_path / "loop.dat"
    path.write_text("\n".join(lines) + "\n")
    read = loopmeasure.read_waveforms(path)
    assert len(read["time"]) == len(lines) - 2
    assert np.all(np.diff(read["time"]) > 0)
    assert read["v(clk_out)"][40] == pytest.approx(0.1234)


def good_lines():
    time = uneven_grid(5e-9)
    waves = loop_record(time)
    lines = [" ".join(COLUMNS)]
    lines += [" ".join(f"{waves[name][k]: .15e}" for name in COLUMNS) for k in range(len(time))]
    return lines


def garble(lines):
    lines[40] = lines[40].replace("e-", "x-", 1)
    return lines


def truncate(lines):
    lines[40] = " ".join(lines[40].split()[:-2])
    return lines


def reverse_time(lines):
    lines[40], lines[41] = lines[41], lines[40]
    return lines


BROKEN = {
    "empty": lambda lines: [],
    "garbled line": garble,
    "truncated row": truncate,
    "truncated file": lambda lines: lines[:-1] + [lines[-1][: len(lines[-1]) // 2]],
    "no time column": lambda lines: [lines[0].replace("time", "when")] + lines[1:],
    "time not increasing": reverse_time,
    "too few rows": lambda lines: lines[:6],
    "not finite": lambda lines: lines[:30] + [lines[30].replace(lines[30].split()[1], "nan")] + lines[31:],
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_input_fails(tmp_path, case):
    print(f"check that a file with {case} is refused by the module and the command")
    path = tmp_path / "loop.dat"
    path.write_text("\n".join(BROKEN[case](good_lines())) + "\n")
    with pytest.raises(loopmeasure.MeasureError) as caught:
        loopmeasure.read_waveforms(path)
    print(f"  module: {caught.value}")
    result = run_command(path, "--target-hz", TARGET_HZ, "--vdda", 1.8, "--vddd", 1.8,
                         "--window", 1e-9, 4e-9)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_missing_file_fails(tmp_path):
    print("check that a missing file is refused by the module and the command")
    path = tmp_path / "absent.dat"
    with pytest.raises(loopmeasure.MeasureError, match="no such file"):
        loopmeasure.read_waveforms(path)
    result = run_command(path, "--target-hz", TARGET_HZ, "--vdda", 1.8, "--vddd", 1.8,
                         "--window", 1e-9, 4e-9)
    assert result.returncode != 0


def divided_edges(moduli, vco_hz, first=5e-9):
    # Place each divided edge after its cycle's count of oscillator periods
    return first + np.concatenate(([0], np.cumsum(moduli))) / vco_hz


@pytest.mark.parametrize("lag", [200e-12, -200e-12, 600e-12])
def test_phase_trajectory_sign_and_size(lag):
    print(f"check that a divided clock lagging by {lag * 1e12:+.0f} ps gives that phase at every edge")
    ref = 3e-9 + np.arange(40) / REF_HZ
    fdiv = ref[2:38] + lag
    phase = loopmeasure.phase_trajectory(ref, fdiv)
    print(f"  {len(phase)} edges, phase {phase.min() * 1e12:+.3f} to {phase.max() * 1e12:+.3f} ps")
    assert len(phase) == len(fdiv)
    assert np.allclose(phase, lag, rtol=0, atol=1e-15)

    # Swap the clocks, which must flip the sign
    swapped = loopmeasure.phase_trajectory(fdiv, ref[3:37])
    assert np.allclose(swapped, -lag, rtol=0, atol=1e-15)


def test_phase_trajectory_follows_a_decay():
    print("check that a decaying lag is followed edge by edge, not averaged")
    ref = np.arange(60) / REF_HZ
    lag = 200e-12 * np.exp(-np.arange(1, 59) / 10)
    phase = loopmeasure.phase_trajectory(ref, ref[1:59] + lag)
    print(f"  first {phase[0] * 1e12:.2f} ps, last {phase[-1] * 1e12:.4f} ps")
    assert np.allclose(phase, lag, rtol=0, atol=1e-15)


def test_phase_trajectory_refuses_slips_and_strays():
    print("check that two divided edges in one reference cycle, or one outside the record, are refused")
    ref = np.arange(20) / REF_HZ
    doubled = np.sort(np.concatenate((ref[2:10], [ref[5] + 3e-9])))
    with pytest.raises(loopmeasure.MeasureError, match="successive"):
        loopmeasure.phase_trajectory(ref, doubled)
    with pytest.raises(loopmeasure.MeasureError, match="half a period"):
        loopmeasure.phase_trajectory(ref, np.append(ref[2:10], ref[-1] + 7e-9))


@pytest.mark.parametrize("case", ["empty", "one reference edge", "not increasing", "not finite"])
def test_phase_trajectory_refuses_broken_edges(case):
    print(f"check that {case} edges are refused")
    ref = np.arange(10) / REF_HZ
    fdiv = ref[1:9] + 1e-10
    broken = {
        "empty": (ref, []),
        "one reference edge": (ref[:1], fdiv[:1]),
        "not increasing": (ref, fdiv[::-1]),
        "not finite": (ref, np.append(fdiv, np.nan)),
    }[case]
    with pytest.raises(loopmeasure.MeasureError):
        loopmeasure.phase_trajectory(*broken)


def test_frequency_from_moduli():
    print("check the mean frequency from counted moduli against the oscillator that made them")
    rng = np.random.default_rng(5)
    moduli = rng.integers(21, 30, 300)
    vco = 2.4001953e9
    edges = divided_edges(moduli, vco)
    for start, stop in [(0.0, 1.0), (0.5e-6, 2.5e-6), (1.0e-6 + 3e-9, 2.0e-6 - 3e-9)]:
        frequency = loopmeasure.frequency_from_moduli(edges, moduli, start, stop)
        print(f"  window {start:.4e} to {stop:.4e} s: {frequency:.3f} Hz")
        assert frequency == pytest.approx(vco, rel=1e-12)

    # Count a modulus short in every cycle, which must move the answer by about 4 %
    short = loopmeasure.frequency_from_moduli(edges, moduli - 1, 0.5e-6, 2.5e-6)
    print(f"  moduli one short: {short:.3f} Hz")
    assert short == pytest.approx(vco * (1 - 1 / moduli.mean()), rel=2e-3)


def test_frequency_from_moduli_refuses_bad_input():
    print("check that misaligned moduli, moduli out of range and an empty window are refused")
    moduli = np.full(50, 24)
    edges = divided_edges(moduli, 2.4e9)
    with pytest.raises(loopmeasure.MeasureError, match="one a cycle"):
        loopmeasure.frequency_from_moduli(edges, moduli[:-1], 0, 1)
    with pytest.raises(loopmeasure.MeasureError, match="range"):
        loopmeasure.frequency_from_moduli(edges, np.full(50, 40), 0, 1)
    with pytest.raises(loopmeasure.MeasureError, match="at least 2"):
        loopmeasure.frequency_from_moduli(edges, moduli, 1.0, 2.0)
