# Logic bench runs

Each row is one run of the logic bench (`python3 scripts/logic_bench.py`) through `signoff sim -j 1
signoff/synth.toml logic --corner tt`. The bench has no corner: its cases load the loop model's
parameters for tt, ss and ff from `tests/cases/logic_*.json`, which `scripts/logic_corners.py` wrote from
the oscillator and pump benches of this branch at tt, ss and ff (`--samples 0`). Every figure in the
cases comes from the behavioural loop model around the RTL in Icarus, not from transistors.

| Commit | Cases | Failures | Modulator outputs compared | Mismatches | CPU (min) |
|---|---|---|---|---|---|
| 461a46d | 19 | 0 | 679,936 | 0 | 2.78 |
| e9a2c5e (main merged, modulator as on main) | 19 | 0 | 679,936 | 0 | 2.86 |

## Cases at commit e9a2c5e

| Case | Result |
|---|---|
| reset_known | every output known over 400 cycles, reset asserted from time 0 |
| start_up_tt (24 + 1/512) | band 10 (nearest, −0.42 %), trim 13 (bench 13), close 9.00 µs, lock 20.48 µs |
| start_up_ss (24.5) | band 2 (nearest, +0.14 %), trim 13 (bench 14), close 9.00 µs, lock 19.50 µs |
| start_up_ff (25.0) | band 11 (nearest, −0.05 %), trim 12 (bench 13), close 9.00 µs, lock 19.35 µs |
| offset_start_mismatch_ss | band 4 held 0.75 % fast, UP 10 % over DN, trim 13, lock 15.70 µs, no cal_fail |
| lock_after_settling_ss | within 1 ppm (quantization removed) from 14.79 µs, lock at 15.74 µs; modulator wander 3.82 ppm rms |
| bank_search_sweep_tt | ten words from 24.0 to 25.0, every band the nearest, within 0.42 % |
| dead_pump_200_ppm, dead_pump_900_ppm | lock stays low for 35 µs after close |
| vctrl_rail_low, vctrl_rail_high | lock falls 641 ns and 1170 ns after vctrl is forced |
| counter_slow, counter_fast | windows read 159 (one 158) and 161 (one 162) |
| freq_write_modulus_29 | seven words reach the modulator whole at a 12.08 ns fdiv period |
| target_outside_bands | cal_fail, band 0 held, lock low |
| trim_end_low, trim_end_high | cal_fail, trim 0 and 31 held, lock low |
| illegal_words | twelve words refused with word_error, the last legal word kept |
| control_overrides | band 5 and trim 27 held through the search, tv_plain at the modulator |

The start-up cases also print when the 1 µs mean frequency, with the modulator's quantization removed
by a twin loop that divides by the exact mean modulus, stays within 1 ppm: 16.58 µs at tt, 18.62 µs at
ss and 14.95 µs at ff, counted from the start of the run with rst_n released at 0.04 µs.

## The modulator comparison in Verilator

The bench compares 679,936 modulator outputs with the Python model over the 64 cases of
`tests/cases/modulator_fractions.txt`. In Icarus the testbench took about 0.35 ms an output (6.4 s for
16,384 outputs), so the comparison took about 4.5 of the bench's minutes, and CI runs the bench three
times: once for its rows and once under each of the two faults that read it. The long comparison now
runs the same testbench and RTL built by Verilator 5 (`verilator --binary --timing`, its default C++
optimisation, one build job), which took 15 s to build and under 0.1 s for 16,384 outputs, with every
output equal to Icarus's (`tests/test_modulator.py`). Verilator has two states, so the first case of
each mode (2,048 outputs each, reset included) still runs in Icarus, whose unknown outputs count as
mismatches. The modulator fault (`tests/faults/modulator_scaled_about_zero.patch`) applied to a copy of
the tree gave 237 to 10,865 mismatches a case over the first six cases in the Verilator build.

| Tree | Speed reference (CPU s) | Bench CPU (min) | Cases | Failures | Outputs compared | Mismatches |
|---|---|---|---|---|---|---|
| 8e13901, Icarus alone | 30.69 and 29.85, two runs that day | 6.66 | 19 | 0 | 679,936 | 0 |
| 8e13901 with the comparison in Verilator | the same | 2.03 | 19 | 0 | 679,936 and 4,096 in Icarus | 0 |

Both rows are `signoff sim signoff/synth.toml logic` on the same 8-core machine, one after the other,
with the flow and loop benches beside the first and one OpenROAD run beside the second.

## The trim to the nearest code

pump_trim now integrates the first half of each comparison's cycles at the trial code and the second
half at the code below, so that the sign tells on which side of the two codes' midpoint the zero charge
lies and the SAR ends at the nearest code. Two cases were added, with the pump's zero charge placed at
13.3 and at 13.7 codes in the behavioural model (8 µs each): trim_nearest_below must end at 13 and
trim_nearest_above at 14. On the RTL before the change trim_nearest_above ended at 13 and failed (no
record of trim_nearest_below on that RTL was kept); both pass on the new RTL.

| Tree | Speed reference (CPU s) | Bench CPU (min) | Cases | Failures | Outputs compared | Mismatches |
|---|---|---|---|---|---|---|
| 83cdb13 with the nearest-code trim | 18.50 to 20.97 in the CI runs of fe72175 to eac1e5c, the same machine | 1.00 | 21 | 0 | 679,936 and 4,096 in Icarus | 0 |

`signoff sim signoff/synth.toml logic -j 2`, with three pump benches of ten samples beside it. What
moved in the cases:

| Case | Before (commit e9a2c5e) | Nearest-code trim |
|---|---|---|
| start_up_tt (zero charge at 13.496 codes) | trim 13, lock 20.48 µs | trim 14, lock 20.38 µs |
| start_up_ss | trim 13 (bench 14) | trim 14 (bench 14), lock 19.50 µs |
| start_up_ff | trim 12 (bench 13) | trim 13 (bench 13), lock 19.35 µs |
| offset_start_mismatch_ss | trim 13, lock 15.70 µs | trim 14, lock 15.72 µs |
| lock_after_settling_ss | 1 ppm from 14.79 µs, lock 15.74 µs | 1 ppm from 14.61 µs, lock 15.74 µs |
| trim_nearest_below, trim_nearest_above | not run | 13 and 14 |

The decision keeps its 75 cycles a bit, so the trim still ends 375 cycles after it starts, inside the
bank search's 825, and the start-up lengths are those of the bank search as before. start_up_tt's zero
charge sits 0.004 codes below the midpoint of 13 and 14 and the trim ended at 14, so in the model the
decision's midpoint lies a little below 13.5. One cycle more at either code moves it by 1/64 of a code
(0.016); how many cycles of each code the model's comparator had counted at the decision was not traced.

## The bank's ends

The tables of `tests/cases/logic_*.json` were written again by `scripts/logic_corners.py` from osc bench
runs with the top level's tank load and from nominal pump bench runs (`signoff sim signoff/synth.toml
pump --corner C --samples 0`) of the same tree. Five cases were added: start_up_ss_top (25.0 at ss),
start_up_ff_bottom (24.0 at ff), bank_search_sweep_ss and bank_search_sweep_ff (24.0 to 25.0 in
eighths), and target_below_bands (tt with every band 10 % high, word 24.0). Each row is `python3
scripts/logic_bench.py` with the project's venv on the PATH, on an 8-core machine with osc benches beside
it.

| Tables from | Cases | Failures | CPU (min) | Listed misses |
|---|---|---|---|---|
| the earlier bank (commit cf24d90), ten of the cases | 10 | 2 | 0.76 | start_up_ss_top, bank_search_sweep_ss |
| the widened bank (commit bba2793), every case | 26 | 1 | 1.12 | bank_search_sweep_tt |

On the earlier bank start_up_ss_top ended in Calibration failed with band 0 at −0.85 % at vmid, and
the ss sweep missed 24.75 (band 1 at −0.96 %), 24.875 and 25.0. On the widened bank:

| Case | Result |
|---|---|
| start_up_tt (24 + 1/512) | band 9 (nearest, −0.30 %), trim 14 (bench 13), lock 19.59 µs, 1 ppm from 14.96 µs |
| start_up_ss (24.5) | band 2 (nearest, −0.12 %), trim 11 (bench 11), lock 19.52 µs, 1 ppm from 15.31 µs |
| start_up_ff (25.0) | band 10 (nearest, +0.14 %), trim 14 (bench 14), lock 19.42 µs, 1 ppm from 13.87 µs |
| start_up_ss_top (25.0) | band 0 (nearest, +0.32 %), trim 11, lock 19.37 µs, 1 ppm from 18.67 µs |
| start_up_ff_bottom (24.0) | band 15 (nearest, −0.21 %), trim 14, lock 19.49 µs, 1 ppm from 14.17 µs |
| bank_search_sweep_ss | nine words, every band the nearest, within 0.59 % |
| bank_search_sweep_ff | nine words, within 0.47 %, 24.25 on band 13 at +0.47 % where band 14 sits at −0.41 % |
| bank_search_sweep_tt | **24.125 on band 9 at −0.80 %**, where band 8 sits at +0.18 %; every other word on the nearest band within 0.38 % |
| target_outside_bands, target_below_bands | cal_fail, band 0 and band 15 held, lock low |

The 1 ppm times are of the 1 µs mean frequency with the modulator's quantization removed, counted
from the start of the run with rst_n released at 0.04 µs.

The tt sweep's miss is the search's resolution and not the bank. A scratch case traced the last
window's edge counts for 24.125 at tt from four starting phases. Band 8 at +0.18 % read fast beyond
0.5 % in the three where the count's one boundary, which the modulator smears over a few dozen
cycles, fell well inside the window, and inside 0.5 % in the one where it fell in the window's last
fifth. The fit of a count that steps once reads 0 to 0.94 % according to where the
step falls, whatever the offset under one count, so the 0.5 % rule can move a band that sits nearly on
the target and leave a residue of up to one band step (about 1.2 % at the top of the bank).

## Settling with the last window's phase swept

The case settling_last_window_phase_ss starts the loop from reset at ss, word 25.0, eight times, with
the divided clock's phase moved on by k/8 of a modulus (k = 0 to 7) as the search's last window
starts, spread over its first three divided edges. Band 0 sits at the osc bench's reading at vmid
(2.50594 GHz, +0.24 %; the table's straight line read +0.32 %). Each start is judged on the end of the
first 1 µs window from which the mean frequency, quantization removed, stays within 1 ppm, after
rst_n rises, against 20 µs; the worst is the figure settle_last_window_phase_us. Runs are `python3
scripts/logic_bench.py` (and `python3 scripts/logic_bench.py settling_last_window_phase_ss` for the
case alone), with the tables regenerated from osc and nominal pump runs of commit 4717ac8's tree.

| Tree | Phases moved to band 1 | Settling, band 0 kept (µs) | Settling, moved (µs) | Worst (µs) |
|---|---|---|---|---|
| 4717ac8, search at the word (case alone, table unscaled: band 0 +0.32 %, band 1 −0.92 %, 24 phases) | 9 of 24 | 15.80 to 19.17 | 19.61 to 19.90 | 19.90 |
| 4717ac8, search at the word (commit 118ab87, band 0 at the osc bench's vmid) | 2 of 8 (k = 0, 1) | 15.78 to 18.82 | 19.72, 19.83 | 19.83 |
| search word at 17/16, nearer of two bands | 0 of 8 | 15.02 to 19.10 | — | 19.10 |

The case shows the move on the earlier search but does not miss 20 µs on the project's ss table: the
model bench, whose settling now starts at Close, does (20.26 µs at ss from a 1.34 % residue).

Full logic bench runs on the same tables:

| Tree | Cases | Failures | CPU (min) | Listed misses |
|---|---|---|---|---|
| commit 118ab87 (search at the word) | 27 | 1 | 2.30 | bank_search_sweep_tt (24.125 on band 9 at −0.80 %) |
| search word at 17/16, nearer of two bands, before the two word cases were changed | 27 | 2 | 1.97 | freq_write_modulus_29, illegal_words (both expected the written word in the modulator while pre was high) |

With the search word every sweep word at tt, ss and ff ends on its nearest band, except 24.625 at ss,
on band 2 at −0.62 % where band 1 sits at +0.59 %, a tie within the window's 0.10 %. The start-up
cases: tt band 9 (−0.30 %), 1 ppm from 14.45 µs; ss (24.5) band 2 (−0.12 %), 17.62 µs; ff band 10
(+0.14 %), 14.00 µs; ss at 25.0 band 0 (+0.32 % on the unscaled table), 18.11 µs; ff at 24.0 band 15
(−0.21 %), 13.61 µs, each counted from the run's start with rst_n released at 0.04 µs.

After the two word cases were changed to accept the search word while pre is high: 27 cases, 0
failures, lock_failures 0, settle_last_window_phase_us 19.095, 2.01 CPU minutes.

The CI run of 18fcad2 on a clean clone gave the same logic figures: 27 cases, 0 failures,
lock_failures 0, settle_last_window_phase_us 19.095, 2.15 CPU minutes.
