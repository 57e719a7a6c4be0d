# Logic bench cases around the loop model

import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from loop_driver import (LoopDriver, read_register, release_reset, resolved, start_inputs, wait_ref_cycles,
                         word, write_register)
from model.behaviour import REFERENCE_HZ, load_corner, settling_window_end
from model.search import search_word

CASES = Path(os.environ.get("LOGIC_CASES", Path(__file__).resolve().parents[1] / "cases"))
FREQ, CONTROL, STATUS = 0, 1, 2
FRACTION_1_512 = 1 << 11


OUTPUTS = ["reg_rdata", "lock", "en", "band", "trim", "cal", "zero", "pre", "p"]


@cocotb.test()
async def reset_known(dut):
    """With both clocks running, every output is known during and after reset."""
    await start_inputs(dut)
    cocotb.start_soon(Clock(dut.ref_clk, 10000, unit="ps").start())
    cocotb.start_soon(Clock(dut.fdiv, 10300, unit="ps").start(start_high=False))
    await wait_ref_cycles(dut, 3)
    checked = 0
    for cycle in range(400):
        if cycle == 8:
            await FallingEdge(dut.ref_clk)
            dut.rst_n.value = 1
        await RisingEdge(dut.ref_clk)
        dut.reg_addr.value = cycle % 4
        await Timer(5, "ns")
        for name in OUTPUTS:
            value = getattr(dut, name).value
            assert value.is_resolvable, f"{name} is {value} in cycle {cycle}"
            checked += 1
    dut._log.info(f"{checked} output samples known over 400 cycles")


def record_figure(name, value):
    """Append a figure for the logic bench to print, when it names a file for them."""
    path = os.environ.get("LOGIC_FIGURES")
    if path:
        with open(path, "a") as figures:
            figures.write(f"{name} = {value:.3f}\n")


def corner(name, **changes):
    parameters = load_corner(CASES / f"logic_{name}.json")
    for key, value in changes.items():
        setattr(parameters, key, value)
    return parameters


def at_measured_vmid(parameters, band):
    """Scale the bank so that band's frequency at vmid is the oscillator bench's own reading there.

    The table runs straight between the bench's points at 0.45 and 1.25 V, which misses the tuning
    curve's bend at vmid (0.08 % high for band 0 at ss).
    """
    measured = parameters.extra["band_at_vmid_hz"][str(band)]
    parameters.band_scale = 1.0
    parameters.band_scale = measured / parameters.frequency(band, parameters.vmid)[0]
    return parameters


def target_hz(integer, fraction):
    return (integer + fraction / 2**20) * REFERENCE_HZ


def status_fields(value):
    return dict(lock=value & 1, cal_fail=(value >> 1) & 1, word_error=(value >> 2) & 1,
                band=(value >> 3) & 15, trim=(value >> 7) & 31, state=(value >> 12) & 15)


def modulator_word(dut):
    """The word that the modulator takes, as (INT, F)."""
    return resolved(dut.modulator.int_word, "int_word"), resolved(dut.modulator.frac, "frac")


def expected_modulator_word(dut, integer, fraction):
    """The forms that the modulator may hold now, the one that pre selects once it has been steady."""
    synced = resolved(dut.registers.search_sync, "search_sync")
    pre = resolved(dut.pre, "pre")
    forms = [(integer, fraction), search_word(integer, fraction)]
    if synced in (0, 3) and synced == 3 * pre:
        return [forms[pre]]
    return forms


def control_word(band=None, trim=None, tv_plain=False):
    value = 0
    if band is not None:
        value |= band | (1 << 4)
    if trim is not None:
        value |= (trim << 5) | (1 << 10)
    if tv_plain:
        value |= 1 << 11
    return value


def offset_band(parameters, integer, fraction, offset):
    """Pick the nearest band and scale the curves so that it sits offset away from the target at vmid."""
    target = target_hz(integer, fraction)
    band, _ = parameters.nearest_band(target)
    parameters.band_scale = target * (1 + offset) / parameters.frequency(band, parameters.vmid)[0]
    return band


async def start_loop(dut, parameters, integer, fraction, duration, control=None, twin=False, last_window_shift=0.0):
    """Reset, program the word during the bias wait and run the loop model for duration seconds."""
    await start_inputs(dut)
    driver = LoopDriver(dut, parameters, dut._log, integer + fraction / 2**20 if twin else None, last_window_shift)
    task = cocotb.start_soon(driver.run(duration))
    driver.reset_time = (await release_reset(dut) - driver.origin) * 1e-12
    if control is not None:
        await write_register(dut, CONTROL, control)
    await write_register(dut, FREQ, word(integer, fraction))
    return driver, task


def report_start(dut, driver, label):
    lock = driver.lock_rise()
    close = driver.close_time
    dut._log.info(f"{label}: band {driver.controls['band']}, trim {driver.controls['trim']}, "
                  f"close {close * 1e6 if close else float('nan'):.2f} us, "
                  f"lock {lock * 1e6 if lock else float('nan'):.2f} us")
    return lock


async def check_start_up(dut, name, integer, fraction):
    parameters = corner(name)
    driver, task = await start_loop(dut, parameters, integer, fraction, 32e-6, twin=True)
    await task
    status = status_fields(await read_register(dut, STATUS))
    target = target_hz(integer, fraction)
    expected, errors = parameters.nearest_band(target)
    band = status["band"]
    lock = report_start(dut, driver, f"start-up at {name}")
    dut._log.info(f"nearest band {expected} ({errors[expected] * 100:+.2f} %), chosen {band} "
                  f"({errors[band] * 100:+.2f} %), pump bench code {parameters.extra['bench_trim_code']}")
    if driver.twin is not None:
        settled, _ = settling_window_end(driver.twin.times, driver.twin.phases, target)
        dut._log.info(f"1 us mean within 1 ppm, quantization removed, from "
                      f"{settled * 1e6 if settled else float('nan'):.2f} us (rst_n released at 0.04 us)")
    assert band == expected or (abs(band - expected) == 1 and abs(errors[band]) <= 0.0075), \
        f"band {band}, nearest {expected}"
    assert abs(status["trim"] - parameters.extra["bench_trim_code"]) <= 1, f"trim {status['trim']}"
    assert status["cal_fail"] == 0, "cal_fail high"
    assert lock is not None, "lock never rose"
    assert status["lock"] == 1, "lock fell again"


@cocotb.test()
async def start_up_tt(dut):
    """Start-up at tt, fraction 1/512."""
    await check_start_up(dut, "tt", 24, FRACTION_1_512)


@cocotb.test()
async def start_up_ss(dut):
    """Start-up at ss, word 24.5."""
    await check_start_up(dut, "ss", 24, 1 << 19)


@cocotb.test()
async def start_up_ff(dut):
    """Start-up at ff, word 25.0."""
    await check_start_up(dut, "ff", 25, 0)


@cocotb.test()
async def start_up_ss_top(dut):
    """Start-up at ss, word 25.0, the top of the range at the corner where the bank runs lowest."""
    await check_start_up(dut, "ss", 25, 0)


@cocotb.test()
async def start_up_ff_bottom(dut):
    """Start-up at ff, word 24.0, the bottom of the range at the corner where the bank runs highest."""
    await check_start_up(dut, "ff", 24, 0)


@cocotb.test()
async def offset_start_mismatch_ss(dut):
    """0.75 % start at ss, fraction 1/512, UP current 10 % over DN."""
    parameters = corner("ss", up_mismatch=0.10)
    band = offset_band(parameters, 24, FRACTION_1_512, 0.0075)
    driver, task = await start_loop(dut, parameters, 24, FRACTION_1_512, 32e-6, control_word(band=band))
    await task
    status = status_fields(await read_register(dut, STATUS))
    lock = report_start(dut, driver, "0.75 % start at ss with 10 % mismatch")
    assert abs(status["trim"] - parameters.extra["bench_trim_code"]) <= 1, f"trim {status['trim']}"
    assert status["cal_fail"] == 0, "cal_fail high"
    assert lock is not None, "lock never rose"


@cocotb.test()
async def lock_after_settling_ss(dut):
    """Lock rises only after the 1 us mean frequency, quantization removed, is within 1 ppm (ss, 0.75 % start)."""
    parameters = corner("ss")
    band = offset_band(parameters, 24, FRACTION_1_512, 0.0075)
    driver, task = await start_loop(dut, parameters, 24, FRACTION_1_512, 34e-6, control_word(band=band), twin=True)
    await task
    lock = report_start(dut, driver, "0.75 % start at ss, fraction 1/512")
    assert lock is not None, "lock never rose"
    assert driver.twin is not None, "loop never closed"
    target = target_hz(24, FRACTION_1_512)
    settled, errors = settling_window_end(driver.twin.times, driver.twin.phases, target)
    _, raw = settling_window_end(driver.times[-len(driver.twin.times):], driver.phases[-len(driver.twin.times):],
                                 target)
    wander = raw[-1000:] - errors[-1000:]
    dut._log.info(f"settled to 1 ppm at {settled * 1e6 if settled else float('nan'):.2f} us, lock at "
                  f"{lock * 1e6:.2f} us; last 10 us of windows {min(errors[-1000:]):+.3f} to "
                  f"{max(errors[-1000:]):+.3f} ppm, modulator wander {np.std(wander):.2f} ppm rms")
    assert settled is not None, "the 1 us mean frequency never stays within 1 ppm"
    assert lock >= settled, f"lock at {lock * 1e6:.2f} us before 1 ppm at {settled * 1e6:.2f} us"


async def sweep_words(dut, name, words):
    """Write each word after the last search; return the words whose band is more than 0.75 % off and the moves.

    Each entry of the result names the SAR's band and the band the last window left.
    """
    parameters = corner(name)
    driver, task = await start_loop(dut, parameters, *words[0], 120e-6)
    misses = []
    searches = []
    for index, (integer, fraction) in enumerate(words):
        if index:
            await write_register(dut, FREQ, word(integer, fraction))
        await wait_ref_cycles(dut, 4)
        while resolved(dut.sequencer.state, "state") not in (4, 5, 6, 7) and not task.done():
            if resolved(dut.bank_search.final_window, "final_window") and resolved(dut.bank_search.phase, "phase"):
                searched = resolved(dut.bank_search.code, "code")
            await RisingEdge(dut.ref_clk)
        band = resolved(dut.band, "band")
        searches.append((searched, band))
        target = target_hz(integer, fraction)
        nearest, errors = parameters.nearest_band(target)
        dut._log.info(f"{name}, word {integer + fraction / 2**20:.4f}: SAR band {searched}, final band {band} "
                      f"({errors[band] * 100:+.2f} %), nearest {nearest} ({errors[nearest] * 100:+.2f} %)")
        if abs(errors[band]) > 0.0075 or abs(band - nearest) > 1 or resolved(dut.sequencer.cal_fail, "cal_fail"):
            misses.append(integer + fraction / 2**20)
    task.cancel()
    moves = sum(searched != band for searched, band in searches)
    dut._log.info(f"{len(words)} searches at {name}, {moves} moved by the last window")
    return misses, searches


EVERY_EIGHTH = [(24, k << 17) for k in range(8)] + [(25, 0)]
# Phases of the divided clock at the start of the search's last window, in eighths of a divided period
LAST_WINDOW_PHASES = [k / 8 for k in range(8)]
SETTLING_LIMIT_S = 20e-6


@cocotb.test()
async def settling_last_window_phase_ss(dut):
    """Settling at ss, word 25.0, with the phase at the search's last window in eight steps of a divided period.

    Each start runs from reset with the divider's phase moved on by k/8 of a modulus as the last window
    starts. Every one must reach the first 1 us window whose mean frequency, quantization removed, stays
    within 1 ppm within 20 us of rst_n rising. The worst is written for the logic bench's row. Band 0,
    the one that the search must pick, sits at the oscillator bench's reading at vmid.
    """
    parameters = at_measured_vmid(corner("ss"), 0)
    target = target_hz(25, 0)
    nearest, errors = parameters.nearest_band(target)
    worst = 0.0
    for shift in LAST_WINDOW_PHASES:
        driver, task = await start_loop(dut, parameters, 25, 0, 28e-6, twin=True, last_window_shift=shift)
        await task
        driver.clock.cancel()
        band = driver.controls["band"]
        assert driver.twin is not None, f"loop never closed at phase {shift:.3f}"
        settled, _ = settling_window_end(driver.twin.times, driver.twin.phases, target)
        after = (settled - driver.reset_time) if settled is not None else float("inf")
        dut._log.info(f"phase {shift:.3f} of a divided period: band {band} ({errors[band] * 100:+.2f} %, nearest "
                      f"{nearest}), close {(driver.close_time - driver.reset_time) * 1e6:.2f} us, 1 ppm window "
                      f"ends {after * 1e6:.2f} us after rst_n")
        worst = max(worst, after)
    assert np.isfinite(worst), "a start never settled to 1 ppm within the run"
    record_figure("settle_last_window_phase_us", worst * 1e6)
    assert worst <= SETTLING_LIMIT_S, f"settling {worst * 1e6:.2f} us after rst_n at the worst phase, over 20 us"


@cocotb.test()
async def bank_search_sweep_tt(dut):
    """Words from 24.0 to 25.0 at tt, each written after the last search: every band sits within 0.75 %.

    The last word sits 0.7 % under band 7 at vmid, so the SAR ends on band 7 and the last window must
    move to band 8.
    """
    parameters = corner("tt")
    under = parameters.frequency(7, parameters.vmid)[0] / 1.007 / REFERENCE_HZ
    words = EVERY_EIGHTH + [(24, round((under - 24) * 2**20))]
    misses, searches = await sweep_words(dut, "tt", words)
    assert not misses, f"band more than 0.75 % off for words {misses}"
    assert searches[-1][1] != searches[-1][0], "the last window left band 7 in place"


@cocotb.test()
async def bank_search_sweep_ss(dut):
    """Words from 24.0 to 25.0 at ss: every band sits within 0.75 % and no search fails."""
    misses, _ = await sweep_words(dut, "ss", EVERY_EIGHTH)
    assert not misses, f"band more than 0.75 % off or cal_fail for words {misses}"


@cocotb.test()
async def bank_search_sweep_ff(dut):
    """Words from 24.0 to 25.0 at ff: every band sits within 0.75 % and no search fails."""
    misses, _ = await sweep_words(dut, "ff", EVERY_EIGHTH)
    assert not misses, f"band more than 0.75 % off or cal_fail for words {misses}"


async def check_dead_pump(dut, residue):
    parameters = corner("tt", pump_dead=True)
    band = offset_band(parameters, 24, FRACTION_1_512, residue)
    driver, task = await start_loop(dut, parameters, 24, FRACTION_1_512, 40e-6, control_word(band=band))
    await task
    lock = report_start(dut, driver, f"dead pump, residue {residue * 1e6:.0f} ppm")
    assert driver.close_time is not None, "loop never closed"
    assert lock is None, f"lock rose at {lock * 1e6:.2f} us with a dead pump"


@cocotb.test()
async def dead_pump_200_ppm(dut):
    """Pump disabled, 200 ppm residue: lock stays low."""
    await check_dead_pump(dut, 200e-6)


@cocotb.test()
async def dead_pump_900_ppm(dut):
    """Pump disabled, 900 ppm residue: lock stays low."""
    await check_dead_pump(dut, 900e-6)


async def check_rail(dut, level):
    parameters = corner("tt")
    driver, task = await start_loop(dut, parameters, 24, FRACTION_1_512, 60e-6)
    while driver.lock_rise() is None and not task.done():
        await wait_ref_cycles(dut, 64)
    assert driver.lock_rise() is not None, "lock never rose"
    await wait_ref_cycles(dut, 200)
    driver.loop.forced_vctrl = level * parameters.vdd
    forced = driver.loop.time
    while resolved(dut.lock, "lock") and not task.done():
        await RisingEdge(dut.ref_clk)
    fell = driver.loop.time
    task.cancel()
    dut._log.info(f"vctrl forced to {level * parameters.vdd:.2f} V: lock fell after {(fell - forced) * 1e9:.0f} ns")
    assert not resolved(dut.lock, "lock"), "lock stayed high"


@cocotb.test()
async def vctrl_rail_low(dut):
    """vctrl forced to vss after lock: lock falls."""
    await check_rail(dut, 0.0)


@cocotb.test()
async def vctrl_rail_high(dut):
    """vctrl forced to vdda after lock: lock falls."""
    await check_rail(dut, 1.0)


async def start_clocks(dut, fdiv_ps):
    await start_inputs(dut)
    cocotb.start_soon(Clock(dut.ref_clk, 10000, unit="ps").start())
    cocotb.start_soon(Clock(dut.fdiv, 2 * round(fdiv_ps / 2), unit="ps").start(start_high=False))
    await release_reset(dut)


async def check_counter(dut, ratio):
    fdiv_ps = 2 * round(5000 / ratio)
    await start_clocks(dut, fdiv_ps)
    await wait_ref_cycles(dut, 20)
    counts = []
    await RisingEdge(dut.ref_clk)
    first = resolved(dut.counter.count, "count")
    previous = first
    for _ in range(10):
        await wait_ref_cycles(dut, 160)
        value = resolved(dut.counter.count, "count")
        counts.append((value - previous) % 4096)
        previous = value
    expected = 160 * 10000 / fdiv_ps
    total = (previous - first) % 4096
    dut._log.info(f"fdiv at {10000 / fdiv_ps:.5f} of ref: windows {counts}, expected {expected:.2f} each")
    nominal = round(160 * ratio)
    assert max(set(counts), key=counts.count) == nominal, f"most windows read {counts}, not {nominal}"
    assert all(abs(c - expected) < 1 for c in counts), f"a window is off by a count or more: {counts}"
    assert abs(total - 10 * expected) < 1, f"ten windows count {total}, expected {10 * expected:.2f}"


@cocotb.test()
async def counter_slow(dut):
    """fdiv at 0.993 of ref reads 159 in 160 ref cycles."""
    await check_counter(dut, 0.993)


@cocotb.test()
async def counter_fast(dut):
    """fdiv at 1.007 of ref reads 161 in 160 ref cycles."""
    await check_counter(dut, 1.007)


@cocotb.test()
async def freq_write_modulus_29(dut):
    """FREQ written with fdiv at the period of modulus 29 at 2.4 GHz: each word reaches the modulator whole.

    While pre is high the modulator holds the search word, the word plus a sixteenth; either form counts
    as whole, and once pre has been steady through its synchroniser only the one it selects.
    """
    await start_clocks(dut, round(29 / 2.4e9 * 1e12))
    seen = []

    async def monitor():
        while True:
            await RisingEdge(dut.fdiv)
            seen.append(modulator_word(dut))

    cocotb.start_soon(monitor())
    words = [(24, 0x5A5A5), (25, 0), (24, 0xFFFFF), (24, 0x00001), (24, 0xA5A5A), (24, 0x80000), (25, 0)]
    current = (24, 0)
    for index, (integer, fraction) in enumerate(words):
        await Timer(1000 + 1700 * index, "ps")
        await write_register(dut, FREQ, word(integer, fraction))
        await wait_ref_cycles(dut, 12)
        arrived = modulator_word(dut)
        whole = [current, search_word(*current), (integer, fraction), search_word(integer, fraction)]
        torn = [value for value in seen if value not in whole]
        expected = expected_modulator_word(dut, integer, fraction)
        assert arrived in expected, f"modulator has {arrived}, written {(integer, fraction)}, expected {expected}"
        assert not torn, f"modulator saw a torn word {torn[0]}"
        current = (integer, fraction)
        seen.clear()
    dut._log.info(f"{len(words)} words reached the modulator whole")


async def check_calibration_fails(dut, parameters, integer, fraction, label):
    driver, task = await start_loop(dut, parameters, integer, fraction, 20e-6)
    while not task.done() and not resolved(dut.sequencer.cal_fail, "cal_fail"):
        await RisingEdge(dut.ref_clk)
    held = (resolved(dut.band, "band"), resolved(dut.trim, "trim"))
    await task
    status = status_fields(await read_register(dut, STATUS))
    report_start(dut, driver, label)
    assert status["cal_fail"] == 1, "cal_fail stayed low"
    assert driver.lock_rise() is None, "lock rose"
    assert (status["band"], status["trim"]) == held, f"band and trim moved from {held}"
    return status


@cocotb.test()
async def target_outside_bands(dut):
    """Target above every band: cal_fail rises, lock stays low, the last band stays."""
    parameters = corner("tt", band_scale=0.9)
    status = await check_calibration_fails(dut, parameters, 25, 0, "target above every band")
    assert status["band"] == 0, f"band {status['band']}, not the highest-frequency band 0"


@cocotb.test()
async def target_below_bands(dut):
    """Target below every band: cal_fail rises, lock stays low, band 15 stays."""
    parameters = corner("tt", band_scale=1.1)
    status = await check_calibration_fails(dut, parameters, 24, 0, "target below every band")
    assert status["band"] == 15, f"band {status['band']}, not the lowest-frequency band 15"


async def check_trim_ends_at(dut, zero_code, expected):
    """Run the calibration with the zero charge at zero_code until the trim search is done; return its code."""
    parameters = corner("tt", zero_code=zero_code)
    driver, task = await start_loop(dut, parameters, 24, FRACTION_1_512, 8e-6)
    while not task.done() and not resolved(dut.trim_done, "trim_done"):
        await RisingEdge(dut.ref_clk)
    done = resolved(dut.trim_done, "trim_done")
    code = resolved(dut.trim, "trim")
    await task
    dut._log.info(f"zero charge at code {zero_code}: trim search {'ended' if done else 'not done'} at {code}")
    assert done, "the trim search did not end within 8 us"
    assert code == expected, f"trim {code}, nearest code {expected}"
    assert resolved(dut.sequencer.cal_fail, "cal_fail") == 0, "cal_fail high"


@cocotb.test()
async def trim_nearest_below(dut):
    """Zero charge at code 13.3: the trim search ends at the nearest code, 13."""
    await check_trim_ends_at(dut, 13.3, 13)


@cocotb.test()
async def trim_nearest_above(dut):
    """Zero charge at code 13.7: the trim search ends at the nearest code, 14, not the code below it."""
    await check_trim_ends_at(dut, 13.7, 14)


@cocotb.test()
async def trim_end_low(dut):
    """Zero-charge code below 0: the trim search ends at 0 and cal_fail rises."""
    parameters = corner("tt", zero_code=-4.0)
    status = await check_calibration_fails(dut, parameters, 24, FRACTION_1_512, "trim search at 0")
    assert status["trim"] == 0, f"trim {status['trim']}"


@cocotb.test()
async def trim_end_high(dut):
    """Zero-charge code above 31: the trim search ends at 31 and cal_fail rises."""
    parameters = corner("tt", zero_code=36.0)
    status = await check_calibration_fails(dut, parameters, 24, FRACTION_1_512, "trim search at 31")
    assert status["trim"] == 31, f"trim {status['trim']}"


@cocotb.test()
async def illegal_words(dut):
    """INT 23, INT 25 with a fraction and INT 26 to 31 raise word_error and keep the last legal word."""
    await start_clocks(dut, 10100)
    legal = word(24, 0x12345)
    await write_register(dut, FREQ, legal)
    await wait_ref_cycles(dut, 12)
    illegal = [word(23, 0), word(23, 0xFFFFF), word(25, 1), word(25, 0x80000)]
    illegal += [word(integer, 0) for integer in range(26, 32)] + [word(0, 0), word(24, 0) | (1 << 25) - 1]
    for value in illegal:
        await write_register(dut, FREQ, value)
        await wait_ref_cycles(dut, 12)
        status = status_fields(await read_register(dut, STATUS))
        kept = await read_register(dut, FREQ)
        arrived = modulator_word(dut)
        assert status["word_error"] == 1, f"word_error low after {value:#x}"
        assert kept == legal, f"word {kept:#x}"
        assert arrived in expected_modulator_word(dut, legal >> 20, legal & (2**20 - 1)), f"modulator {arrived}"
    for value in (word(25, 0), word(24, 0xFFFFF)):
        await write_register(dut, FREQ, value)
        await wait_ref_cycles(dut, 12)
        status = status_fields(await read_register(dut, STATUS))
        assert status["word_error"] == 0 and await read_register(dut, FREQ) == value, f"{value:#x} refused"
    dut._log.info(f"{len(illegal)} illegal words refused, 25.0 and 24.99999 accepted")


@cocotb.test()
async def control_overrides(dut):
    """Band and trim overrides and tv_plain reach their ports, and the search does not move an override."""
    await start_clocks(dut, 10050)
    await write_register(dut, CONTROL, control_word(band=5, trim=27, tv_plain=True))
    await write_register(dut, FREQ, word(24, FRACTION_1_512))
    ports = set()
    for _ in range(1200):
        await RisingEdge(dut.ref_clk)
        ports.add((resolved(dut.band, "band"), resolved(dut.trim, "trim")))
    mode = resolved(dut.modulator.tv_plain, "tv_plain")
    status = status_fields(await read_register(dut, STATUS))
    assert ports == {(5, 27)}, f"band and trim ports took {sorted(ports)}"
    assert (status["band"], status["trim"]) == (5, 27), f"STATUS reads {status}"
    assert mode == 1, "tv_plain did not reach the modulator"
    await write_register(dut, CONTROL, 0)
    await wait_ref_cycles(dut, 8)
    assert resolved(dut.modulator.tv_plain, "tv_plain") == 0, "tv_plain stuck high"
    dut._log.info("overrides held through the search; tv_plain reached the modulator")
