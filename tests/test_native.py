import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import loop, modulator, native, spurs  # noqa: E402
from test_spurs import design_point, mismatched  # noqa: E402


def python_cycle_loop(params, moduli, table, cycles):
    """The cycle loop written out in Python, step for step as native.c."""
    points, charges = table
    residues, poles, direct = loop.filter_modes(params)
    residues, poles = np.real(residues).tolist(), np.real(poles).tolist()
    period = 1.0 / params.reference_hz
    average = float(np.mean(moduli[:cycles]))
    f0 = average * params.reference_hz
    excess = np.concatenate([[0.0], np.cumsum(moduli[:cycles] - average)])[:cycles].tolist()
    integrating = [abs(p) * period < 1e-9 for p in poles]
    decay = [1.0 if flat else math.exp(p * period) for p, flat in zip(poles, integrating)]
    area = [period if flat else (math.exp(p * period) - 1) / p for p, flat in zip(poles, integrating)]
    modes = [0.0] * len(poles)
    first, last, step = points[0], points[-1], points[1] - points[0]
    per_f0, per_step = 1.0 / f0, 1.0 / step
    per_pole = [0.0 if flat else 1.0 / p for p, flat in zip(poles, integrating)]
    psi = 0.0
    offsets, phases = [0.0] * cycles, [0.0] * cycles
    for n in range(cycles):
        offset = (excess[n] - psi) * per_f0
        offsets[n], phases[n] = offset, psi
        if offset <= first:
            charge = charges[0]
        elif offset >= last:
            charge = charges[-1]
        else:
            k = min(int((offset - first) * per_step), len(points) - 2)
            charge = charges[k] + (offset - points[k]) * per_step * (charges[k + 1] - charges[k])
        lag = min(max(offset, 0.0) + params.loop_delay_s, period)
        remain = period - lag
        gained = direct * charge
        for i in range(len(modes)):
            r = residues[i] * charge
            if integrating[i]:
                gained += modes[i] * period + r * remain
                modes[i] += r
            else:
                tail = math.exp(poles[i] * remain)
                gained += modes[i] * area[i] + r * (tail - 1) * per_pole[i]
                modes[i] = modes[i] * decay[i] + r * tail
        psi += params.kv_hz_per_v * gained
    return np.array(offsets), np.array(phases)


@pytest.mark.parametrize("frac", [0, 1, 2048, 2101, 524288, 1048575])
@pytest.mark.parametrize("plain", [False, True])
def test_c_modulator_matches_python_bit_for_bit(frac, plain):
    # Run past the LFSR's 2047-cycle period, where the signs wrap
    count = 6000
    print(f"fraction {frac}, plain {plain}, {count} cycles")
    python = modulator.simulate(24, frac, count, plain=plain)
    compiled = modulator.simulate(24, frac, count, plain=plain, native=True)
    assert np.array_equal(python[0], compiled[0])
    assert np.array_equal(python[1], compiled[1])
    assert np.ptp(compiled[0]) > 0 or frac == 0


def test_c_modulator_modes_differ():
    corrected = modulator.simulate(24, 2060, 4096, native=True)[0]
    plain = modulator.simulate(24, 2060, 4096, plain=True, native=True)[0]
    assert not np.array_equal(corrected, plain)


@pytest.mark.parametrize("ratio, delay", [(0.04, 50e-12), (-0.08, 0.0), (0.0, 300e-12)])
def test_c_cycle_loop_matches_python_bit_for_bit(ratio, delay):
    params = design_point(delay=delay)
    y, _ = modulator.simulate(24, 2101, 5000)
    table = spurs.charge_table(mismatched(ratio))
    print(f"mismatch {ratio}, delay {delay * 1e12:.0f} ps")
    expected = python_cycle_loop(params, 24 + y, table, 5000)
    offsets, phases = spurs.cycle_loop(params, 24 + y, table, 5000)
    assert np.array_equal(offsets, expected[0])
    assert np.array_equal(phases, expected[1])
    assert np.std(offsets[1000:]) > 1e-10


def test_c_cycle_loop_reads_the_curve_ends_and_sign():
    params = design_point()

    # A divided edge three oscillator cycles late runs off the table's end and must pull the phase in
    moduli = np.full(3000, 24.0)
    moduli[0] = 27.0
    table = spurs.charge_table(mismatched(0.0), span_s=1e-9)
    offsets, phases = spurs.cycle_loop(params, moduli, table, 3000)
    expected = python_cycle_loop(params, moduli, table, 3000)
    assert np.array_equal(offsets, expected[0])
    assert offsets[1] > 1e-9
    assert abs(offsets[-1]) < 0.01 * offsets[1]


def test_c_cycle_loop_refuses_garbled_arrays():
    with pytest.raises(ValueError):
        native.cycle_loop([0.0] * 4, 2.4e9, 1e8, 0.0, 1e-8, [1.0], [0.0, -1e6], [1], [1.0], [1e-8], 0.0,
                          [0.0, 1e-12], [0.0, 1e-15])
    with pytest.raises(ValueError):
        native.cycle_loop([0.0] * 4, 2.4e9, 1e8, 0.0, 1e-8, [1.0], [0.0], [1], [1.0], [1e-8], 0.0,
                          [0.0, 1e-12], [0.0])
    with pytest.raises(ValueError):
        native.mash_run(2048, 10, np.ones((9, 3)))
