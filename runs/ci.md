# CI runs

Each row is one run of `.ci/run` on a clean clone, with an empty HOME, on the 8-core machine. The
wall time and CPU are what `.ci/run` prints at its end (bash's `times`, the shell and its children).

| Commit | Verdict | Wall | CPU | Notes |
|---|---|---|---|---|
| 2dffc8a | SIGNOFF OPEN, exit 0 | 47 min | not printed | before the model, logic and noise benches |
| c97de85 | SIGNOFF OPEN, exit 0: spec 29 of 44 items passed, every failed item on the pending list; faults 4 of 4 caught | 79 min (spec check 53 min, faults 25 min) | 376 min | 162 tests passed; started while two loop benches of the same tree ran beside it. Its `cpu total` line read 0.0, because `times` ran in a subshell; the figure here is the sum of the `times` lines it printed, and `.ci/run` now sums in its own shell |
| 8fa42b6 | SIGNOFF OPEN: spec 30 of 44 items passed, every failed item on the pending list; faults 4 of 4 caught; exit 0, as SIGNOFF OPEN gives | 73 min (spec check 45 min, faults 27 min) | 294.8 min | 170 tests passed. The loop bench at ff stopped in its preset run's operating point. For its first 17 minutes the machine also ran a loop bench at tt and the whole-loop run outside CI, and from its 41st minute a loop bench at ff |
| 781bb0d | pump.toml: SIGNOFF OPEN (lock, drc, lvs, pex pass; layout fault caught; its tt row pending). synth.toml: SIGNOFF OPEN, spec 31 of 44 items passed, every failed item on the pending list; faults 4 of 4 caught; exit 0 | 104 min (spec check 82 min, faults 15 min) | 412.9 min | 215 tests passed. First run with the pump extracted in every bench. The loop bench at ff reached its 70-minute time-out in its settling run; the loop bench took 55.4 / 48.2 CPU minutes at tt / ss and the model bench 7.8 / 8.5 / 9.9 |
| db2657a | pump.toml: SIGNOFF OPEN (pex, lvs, drc pass; layout fault caught; its static phase error and mismatch rows pending). synth.toml: SIGNOFF FAIL, spec 37 of 51 items passed; every failed row was on the pending list, and the three failed items were the pending rows of lock_typical, lock and model_agreement, under which nothing failed; faults 4 of 4 caught; exit status 2 | 64 min 19 s (spec check 57 min, faults 4.5 min) | 403.2 min | 277 tests passed. First run with the merged extraction, the settling run from steady state, the mismatch in the spur and jitter rows, the filter fault on the loop_gain bench and both configurations side by side. No bench reached its time-out. The three stale rows were then removed from `signoff/pending` (no other change) |
| a1f437c | pump.toml: SIGNOFF OPEN. synth.toml: SIGNOFF FAIL, spec 36 of 48 items passed: the locked bandwidth row failed at 1.84 MHz at ss, because the model's pump deck read 105.99 µA at 0.45 V from an operating point with a PFD flip-flop set; every other failed row was pending; faults 4 of 4 caught; exit status 2 | 38 min 7 s (spec check 32 min, faults 4.9 min) | 215.7 min | 277 tests passed. First run with the charge-path benches, the settling run at 50 ps and chgtol 0.1 fC and pump_cal started clear. No bench reached its time-out. The model's pump deck then got its flip-flop start and chgtol 0.1 fC (commit 0f5208b) |
| 636fcaf | pump.toml: SIGNOFF OPEN (pex, lvs, drc pass; layout fault caught; its static phase error and mismatch rows pending). synth.toml: SIGNOFF OPEN, spec 37 of 48 items passed, every failed row on the pending list; faults 4 of 4 caught; exit status 0 | 41 min 47 s (spec check 35.6 min, faults 4.3 min) | 239.3 min | 277 tests passed. No bench reached its time-out. The same benches ran about 10 % longer than in the run of a1f437c (the loop bench's settling runs 21.47 / 20.25 / 22.50 against 20.25 / 19.01 / 20.32 CPU minutes on the same decks) |
| 73f07b5 | pump.toml: SIGNOFF OPEN; synth.toml: SIGNOFF OPEN, spec 37 of 48 items passed, every failed row on the pending list; faults 4 of 4 caught; exit status 0 | 33 min 12 s (spec check 28.2 min, faults 3.7 min) | 193.4 min | 277 tests passed. The tree of 636fcaf with its docs, pending reasons and one log string of the model bench changed; every figure the same as in that run. The same benches took about 20 % less CPU (loop 31.53 / 28.22 / 34.06, settling runs 16.99 / 15.66 / 16.90; pump_cal 5.81 / 5.55 / 6.07 by ngspice's count; model 5.31 / 6.39 / 6.12), so the machine's speed varies by that much from run to run |
| a3e9f23 | pump.toml: SIGNOFF OPEN (pex, lvs, drc pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF FAIL, spec 47 of 51 items passed, every failed row on the pending list; faults 3 of 4 caught, and the fourth, modulator_scaled_about_zero, could not run because its patch no longer applied to the reworked modulator; exit status 2 | 42 min 14 s (spec check 33.9 min, faults 6.8 min) | 222.9 min | 305 tests passed. First run with the flow bench (27.72 CPU minutes), whose rows are all met, and with the loop runs on the routed P delay. The two whole-loop runs at ss and ff ran beside it on two cores. The fault's patch was rewritten for the new modulator and checked to make the RTL differ from the model (`tests/test_modulator.py` fails on the patched copy) |
| b85112c | pump.toml: SIGNOFF OPEN (pex, lvs, drc pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF OPEN, spec 47 of 51 items passed, every failed row on the pending list; faults 4 of 4 caught; exit status 0 | 38 min 35 s (spec check 30.6 min, faults 6.0 min) | 209.4 min | 305 tests passed. The tree of a3e9f23 with the modulator fault's patch rewritten and its docs; every row figure the same as in that run (`spec/values.csv` equal). No bench reached its time-out. The flow bench took 23.10 CPU minutes and the loop bench 29.58 / 26.04 / 31.87. The whole-loop run at ff ran beside it on one core |
| dfecc74 | stopped by hand after about 45 minutes, with no verdict of the synthesizer's configuration: the loop bench at ff had been in ngspice's transient operating point for 27 minutes, after gmin and source stepping failed on the whole netlist's preset run. pump.toml: SIGNOFF OPEN (pex, lvs, drc pass; layout fault caught; its tt rows pending) | not printed | not printed | 358 tests passed. First run with the hand-sized PFD charge path. The loop bench took 9.70 and 8.72 CPU minutes at tt and ss, the model bench 1.74 / 2.23 / 1.92, pump_cal 1.98 / 1.80 / 2.86 (ngspice's analysis time), the pump bench 10.5 for its 20 ss and ff samples, logic 3.54 and flow 12.42. The loop runs now start the PFD's arming nodes low (`doc/design_notes.rst`) |
| 1770631 | pump.toml: SIGNOFF OPEN (lock, pex, lvs, drc pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF OPEN, spec 49 of 53 items passed, every failed row on the pending list; faults 4 of 4 caught; exit status 0 | 17 min 17 s | 98.7 min, 310.9 units (reference 19.04 s) | 365 tests passed. The loop runs' fixes for ff (arming nodes, the settling deck's shunt, the ten-cycle run's inv_16) in place; no bench reached its time-out. The reference ran while a pytest run of the same tree shared the machine |
| b1498b1 | as 1770631, spec 49 of 53 items passed; faults 4 of 4 caught; exit status 0 | 16 min 26 s | 91.6 min, 205.7 units (reference 26.72 s) | 365 tests passed. The PFD bench on the charge path with the window's pins as load. Its two rows had run at tt alone, because a sampled row runs at the typical corner unless its corners are given |
| aec35fc | pump.toml: SIGNOFF OPEN (lock, pex, lvs, drc pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF OPEN, spec 49 of 53 items passed, every failed row on the pending list; faults 4 of 4 caught; exit status 0 | 15 min 49 s | 89.7 min, 256.9 units (reference 20.96 s) | 365 tests passed. The PFD rows at every corner. No bench reached its time-out. The README's table comes from this run |
| 976908e | as aec35fc: both configurations SIGNOFF OPEN, synth spec 49 of 53 items passed, every failed row on the pending list; faults 4 of 4 caught and the layout fault caught; exit status 0 | 16 min 4 s | 91.3 min, 265.0 units (reference 20.66 s) | 366 tests passed. Comments and tests only since aec35fc; `spec/values.csv` equal to that run's. No bench reached its time-out |
| 183d1a9 | as 976908e: both configurations SIGNOFF OPEN, synth spec 49 of 53 items passed, every failed row on the pending list; faults 4 of 4 caught and the layout fault caught; exit status 0 | 18 min 30 s | 101.0 min, 256.8 units (reference 23.59 s) | 366 tests passed. Docs, pending reasons and one comment of the pump bench since 976908e; `spec/values.csv` equal to that of aec35fc. No bench reached its time-out |
| 4c466a8 | as 183d1a9: both configurations SIGNOFF OPEN, synth spec 49 of 53 items passed, every failed row on the pending list; faults 4 of 4 caught and the layout fault caught; exit status 0 | 20 min 0 s | 110.5 min, 251.8 units (reference 26.33 s) | 366 tests passed. Comments and digests only since 183d1a9; `spec/values.csv` equal to that of aec35fc. No bench reached its time-out |
| 1f3e66d | as 4c466a8: both configurations SIGNOFF OPEN, synth spec 49 of 53 items passed, every failed row on the pending list; faults 4 of 4 caught and the layout fault caught; exit status 0 | 33 min 49 s (spec check 27.8 min, faults 3.6 min) | 222.1 min, 439.2 units (reference 30.34 s) | 372 tests passed. No bench reached its time-out; every static phase error, mismatch, spur and jitter figure equal to the run of aec35fc. First run on a slower machine (below), with the logic bench's long modulator comparison in Verilator (2.79 CPU minutes for its rows, against 3.48 in the run of aec35fc on the faster machine). The flow bench ended last, at 26.3 minutes of the spec check, and the loop bench at ff at 25.3 |
| fe72175 | pump.toml: SIGNOFF OPEN (lock, drc, lvs, pex pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF FAIL, spec 49 of 54 items passed: row flow_p_delay_recorded failed at 207.5 ps against 20, because pump_trim's added flop placed the logic again and moved the routed P delays from those recorded; every other failed row was on the pending list; faults 4 of 4 caught; exit status 2 | 14 min 59 s | 78.7 min, 255.2 units (reference 18.50 s) | The tests passed. The reference took 18.50 s here against 30.34 s in the run of 1f3e66d, so the run had a faster machine. `flow/p_delay.txt` was recorded again (`runs/flow.md`, run 5) and CI run once more |
| 07b19a7 | pump.toml: SIGNOFF OPEN (lock, pex, lvs, drc pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF OPEN, spec 50 of 54 items passed, every failed row on the pending list; faults 4 of 4 caught; exit status 0 | 15 min 48 s | 85.7 min, 245.3 units (reference 20.97 s) | 381 tests passed. The trim to the nearest code with `flow/p_delay.txt` recorded again; row pump_cal_offset met at every corner (+0.007 / −0.000 / −0.204 codes). No bench reached its time-out. CPU by bench: loop 9.61 / 8.54 / 10.63, flow 11.18, model 1.61 / 2.09 / 1.92, loop_gain 1.18, logic 1.05 |
| eac1e5c | as 07b19a7: both configurations SIGNOFF OPEN, synth spec 50 of 54 items passed, every failed row on the pending list; faults 4 of 4 caught and the layout fault caught; exit status 0 | 15 min 30 s | 85.1 min, 262.1 units (reference 19.49 s) | 381 tests passed. Docs, a design note and the two trim-search tests' shared runner since 07b19a7; the results table from its folders equals that of 07b19a7. No bench reached its time-out. CPU by bench: loop 9.92 / 8.77 / 11.29, flow 11.63, model 1.71 / 2.30 / 2.01, loop_gain 1.15, logic 1.18. Against 07b19a7 the CPU differs by 0.7 % and the reference by 7 %, so the units moved from 245.3 to 262.1 with the reference's own run |
| 7da8ffd | as eac1e5c: both configurations SIGNOFF OPEN, synth spec 50 of 54 items passed, every failed row on the pending list; faults 4 of 4 caught and the layout fault caught; exit status 0 | 15 min 43 s | 81.5 min, 239.8 units (reference 20.40 s) | 383 tests passed. pump_cal's still point now from the pair of codes whose capacitor moves hold zero: pump_cal_offset at ff −0.212 codes (−0.2045 before); every other figure of the results table as in 07b19a7. No bench reached its time-out. CPU by bench: loop 8.62 / 7.45 / 10.52, flow 12.16, model 1.46 / 1.95 / 1.70, loop_gain 1.20, logic 0.98 |
| 3c3c112 | pump.toml: SIGNOFF OPEN (lock, drc, lvs, pex pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF FAIL, spec 47 of 54 items passed: the loop bench at ff stopped, because its ten-cycle run's operating point failed source stepping and its transient operating point then failed, so lock, model_agreement, loop_count_errors and loop_correction_right had no ff value; every other failed row on the pending list; faults 4 of 4 caught; exit status 2 | 14 min 29 s | 82.8 min, 269.6 units (reference 18.43 s) | First run with the PFD's pin receivers and the chip's pin sources. pfd_width_mismatch and pfd_lock_offset met at every corner. The divider's state at the whole netlist's operating point was forced with its first TSPC cell held against its own high clock; it is now a .nodeset guess with that cell's clock-high state (design note). CPU by bench: loop 9.03 / 8.08 / ff stopped, flow 10.70, model 1.65 / 2.07 / 1.84, loop_gain 1.13, logic 1.04; pump bench 4.3 CPU minutes at tt and 9.3 at ss and ff together, pump_cal 6.4, from the ngspice logs |
| c8cbe16 | pump.toml: SIGNOFF OPEN (lock, drc, lvs, pex pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF FAIL, spec 51 of 55 items passed: the jitter row was met (2.305 ps at ss) under its pending row, which signoff then counts as a failure; every failed row on the pending list; faults 4 of 4 caught; exit status 2 | 15 min 42 s | 90.3 min, 262.6 units (reference 20.63 s) | 389 tests passed. The loop bench met every row at tt, ss and ff with the divider's state as a .nodeset guess. pfd_width_mismatch and pfd_lock_offset met at every corner with the pins' receivers and the chip's sources (−0.42 to 0.48 %, −2.96 to 4.31 ps). No bench reached its time-out. CPU by bench: loop 10.12 / 9.05 / 12.45 (settling run 5.25 to 6.28 a corner, against 4.5 to 4.7 before the pins' sources), flow 12.33, model 1.79 / 2.18 / 1.99, loop_gain 1.56, logic 0.95; pump bench 4.0 CPU minutes at tt and 8.4 at ss and ff together, pump_cal 7.5, from the ngspice logs. The jitter row was then taken off the pending list |
| 54090aa | pump.toml: SIGNOFF OPEN (lock, drc, lvs, pex pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF OPEN, spec 51 of 54 items passed, every failed row on the pending list; faults 4 of 4 caught; exit status 0 | 14 min 33 s | 83.7 min, 267.4 units (reference 18.78 s) | 393 tests passed. The same benches as c8cbe16, and the results table equals its own. No bench reached its time-out. CPU by bench: loop 9.45 / 8.70 / 10.78 (settling run 4.60 to 5.24 a corner), flow 10.12, model 1.87 / 2.37 / 2.08, loop_gain 1.11, logic 1.07; pump bench 4.5 CPU minutes at tt and 9.1 at ss and ff together, pump_cal 6.2, from the ngspice logs. The CPU minutes lie inside the 81.5 to 85.7 of the runs of 07b19a7 to 7da8ffd, before the pins' receivers, and the units above their 239.8 to 262.1, because the reference's own run took 18.78 s against 19.49 to 20.97 s |
| e10edc4 | pump.toml: SIGNOFF OPEN (lock, drc, lvs, pex pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF OPEN, spec 51 of 54 items passed, every failed row on the pending list; faults 4 of 4 caught; exit status 0 | 15 min 36 s | 86.6 min, 267.0 units (reference 19.47 s) | 393 tests passed. The product as in 54090aa; docs, runs, pending reasons and design notes changed since. No bench reached its time-out. CPU by bench: loop 9.34 / 8.24 / 10.97 (settling run 4.45 to 5.50, ten-cycle run 2.01 to 3.01 a corner), flow 10.61, model 1.70 / 2.17 / 1.90, loop_gain 1.21, logic 1.05; pump bench 4.7 CPU minutes at tt and 10.0 at ss and ff together, pump_cal 6.6, from the ngspice logs. The units are again above the 262 of the runs before the pins' receivers |
| 989f818 | pump.toml: SIGNOFF OPEN (lock, drc, lvs, pex pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF FAIL, spec 52 of 56 items passed, every failed row on the pending list; faults 3 of 4: lock_window_flags_anded read row logic_bench, which the tt word sweep's listed miss fails without the fault, so it could catch nothing; exit status 2 | 35 min 11 s (spec check 20.5 min, faults 13.0 min) | 167.6 min, 522.7 units (reference 19.24 s) | 397 tests passed. First run with the top level's tank load in the osc bench and the widened bank. No bench reached its time-out. The loop bench took 18.92 / 16.59 / 20.01 CPU minutes at tt / ss / ff (settling run 9.05 to 9.72, ten cycles 4.35 to 6.43), where the same decks took 9.76 / 8.58 / 10.89 run three at a time on the same machine an hour before (signoff sim signoff/synth.toml loop --corner tt,ss,ff -j 3, commit 989f818's tree less its model change); the osc bench took 3.2 / 3.1 / 5.1 CPU minutes alone at tt / ss / ff, against about 2.1 / 2.1 / 2.6 before the divider and buffer load, and it runs again at three corners under its fault. Why the loop decks' CPU doubled in this run was not traced; the machine's clock jumped several times that hour |
| b64d3e5 | pump.toml: SIGNOFF OPEN (lock, drc, lvs, pex pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF OPEN, spec 53 of 57 items passed, every failed row on the pending list; faults 4 of 4 caught, lock_window_flags_anded on row logic_lock_cases; exit status 0 | 27 min 51 s (spec check 13.6 min, faults 12.7 min) | 116.2 min, 376.5 units (reference 18.52 s) | 398 tests passed. No bench reached its time-out. Every figure of the results table equals that of 989f818. CPU by bench from the command logs: loop 11.08 / 9.91 / 12.78 at tt / ss / ff, flow 11.49, model 1.71 / 2.12 / 2.05, loop_gain 1.19, logic 1.35 |
| 18fcad2 | pump.toml: SIGNOFF OPEN (lock, drc, lvs, pex pass; layout fault caught; its tt rows pending). synth.toml: SIGNOFF OPEN, spec 55 of 58 items passed, every failed row on the pending list; faults 4 of 4 caught; exit status 0 | 28 min 49 s | 113.8 min, 361.7 units (reference 18.88 s) | 409 tests passed. No bench reached its time-out. First run with the search word and the logic case settling_last_window_phase_ss; settling 16.92 / 19.54 / 14.61 µs and the logic bench with no failure. The loop runs' new P delays moved lock to 1.339 / 0.622 / 1.884 ppm and model_agreement to 1.65 / 1.52 / 2.97 %. CPU by bench from the command logs: loop 9.91 / 9.01 / 11.52 at tt / ss / ff, flow 14.26, model 1.67 / 2.18 / 1.99, loop_gain 1.28, logic 2.15 |

## Speed reference

CPU minutes do not compare across machines. The CI run of bd17160 took 83.4 CPU minutes on one machine,
and the same benches took 209.4 on the machine of b85112c. `.ci/run` therefore also prints CI's CPU in
units of a fixed speed reference, `benches/speed_reference.sp`. The reference is a ring of 31
sky130_fd_sc_hd__inv_1 at tt and 1.8 V, with the kit's combined library (section tt) and the cells' own
netlist, one node started low, simulated for 200 ns with trapezoidal integration (`tran 1p 200n 0 5p`) on
one ngspice thread.

`.ci/run` runs the reference once with `python3 scripts/ci_speed.py reference`, after the tool check and
before the build, while the machine is quiet. Its CPU is taken from the rusage of the ngspice process and
kept in `build/ci_reference_cpu.txt` for the report at exit. A unit is CI's CPU seconds (bash's `times`,
the shell and its children) divided by the reference's CPU seconds, and the reference's own run counts
in CI's CPU as about 1 unit. When the reference cannot run, `.ci/run` stops with a nonzero status and
prints the units as not known.

The budget is 190 units, which is 160 CPU minutes on the machine of b85112c and about 63 CPU minutes
where the reference takes 20 s. On the machine where the CI run of bd17160 took 83.4 CPU minutes, the
reference took 19.3 to 22.1 s, so that run was about 250 units.

| Date | Cores | Reference CPU (s) | Notes |
|---|---|---|---|
| 2026-12-22 | 8 | 29.59, 22.69, 28.94 | Three runs of `python3 scripts/ci_speed.py reference`, one after another, on the tree of bd17160 with the deck added. Other benches and the logic bench ran beside them (load average 3.4 to 5.6), so the spread shows how much other work moves the unit |
| 2026-12-22 | 8 | 25.17, 19.04, 26.72, 20.96, 20.66, 23.59, 26.33 | The reference's own run at the start of `.ci/run` in the clean-clone runs of dfecc74, 1770631, b1498b1, aec35fc, 976908e, 183d1a9 and 4c466a8, one after another on one machine |
| 2026-12-22 | 8 | 30.69, 29.85, 30.34 | A second machine of the same kind, later that day: two runs of `python3 scripts/ci_speed.py reference` with the machine otherwise idle, and the reference's run at the start of `.ci/run` for 1f3e66d |
| 2026-12-22 | 8 | 44.37, 41.26, 31.38, 30.85, 37.02, 32.77, 43.82, 40.74 | The same second machine, eight references at once: 37.8 s on average, 1.26 times the reference alone |

## CPU by bench, commit aec35fc

From each bench's own `cpu_minutes`, or ngspice's analysis time, in the CI run of aec35fc on a clean
clone, against the shares of the architecture's budget (CPU minutes on the slowest machine seen, and
the same share in units of the speed reference, 20.96 CPU s in this run).

| Bench | CPU in CI (min) | Units | Share (min of 160) | Share (units) |
|---|---|---|---|---|
| loop, tt / ss / ff | 9.64 / 8.78 / 11.40, 29.82 in all | 85.4 | 54 | 64.1 |
| pump, 10 samples at ss and ff here and at tt in `signoff/pump.toml` | 9.02 and 4.27, 13.29 in all | 38.0 | 36 | 42.8 |
| flow | 11.19 | 32.0 | 6 | 7.1 |
| pump_cal, tt / ss / ff | 2.00 / 1.52 / 2.42, 5.95 in all | 17.0 | 18 | 21.4 |
| model, tt / ss / ff, and loop_gain | 1.52 / 2.08 / 1.77 and 1.08, 6.45 in all | 18.5 | 15 | 17.8 |
| logic | 3.48 | 10.0 | 8 | 9.5 |
| the rest: divider, osc, outbuf, pfd, pfd_window and bias decks, faults, build, tests and the reference | 19.5 by difference | 55.9 | 23 | 27.3 |
| total (`times`) | 89.7 | 256.9 | 160 | 190 |

## CPU by bench, commit a3e9f23

From each bench's own `cpu_minutes`, or ngspice's analysis time or the run's wall time where the bench prints none, in the CI
run of a3e9f23, against the shares of the architecture's budget.

| Bench | CPU in CI (min) | Share (min) |
|---|---|---|
| loop, tt / ss / ff | 31.94 / 28.80 / 35.84, 96.6 in all | 54 |
| pump, 10 samples at ss and ff here and at tt in `signoff/pump.toml` | 7.12 / 11.95 / 9.04, 28.1 in all | 36 |
| flow | 27.72 | 6 |
| pump_cal, tt / ss / ff | 7.48 / 5.74 / 6.23, 19.5 in all | 18 |
| model, tt / ss / ff, and loop_gain | 4.90 / 6.16 / 5.20 and 3.24, 19.5 in all | 15 |
| logic | 8.73 | 8 |
| divider, osc, outbuf, pfd_window, bias (wall time of each run) | 7.1, 6.0, 1.6, 2.2 and 0.2 | 8 and 4 and 5 |
| faults (three of four ran) | 6.8 of wall time | 6 |

## CPU by bench, commit c97de85

Script benches print their own `cpu_minutes` (ngspice children and Python). The deck benches print
none, so their CPU is estimated from the design runs recorded in `runs/`, one core a run.

| Bench | Runs in CI | CPU a run (min) | CPU in CI (min) | Source |
|---|---|---|---|---|
| loop | tt, ss, ff | 41.6 (tt), 36.8 (ss); ff stopped at the bench's 40 minutes | about 118 | CI logs |
| model | tt, ss, ff | 11.7, 12.2, 12.6 | 36.5 | CI logs |
| model, fault filter_r1_narrow | tt, ss, ff | about 12 | about 36 | estimate from the model bench |
| pump | 10 samples at tt, ss, ff | about 1.8 | about 55 | `runs/pump_static_phase_error.md` |
| pump_cal | tt, ss, ff | about 10 | about 31 | `runs/pump_static_phase_error.md` |
| divider | tt, ss, ff | about 8 | about 24 | `runs/crossings.md` |
| osc and its fault | tt, ss, ff, twice | 2.2 to 2.8 | about 15 | `runs/osc.md` |
| outbuf | 10 samples at ss | about 1 | about 10 | earlier CI |
| logic and its two faults | three runs | 2.7 | 8 | CI logs |
| pfd_window, bias | tt, ss, ff | 1 and 0.1 | about 3 | `runs/pfd_lock_window.md` |
| pytest | once | about 1 | 1 | CI log |

The run took 376 CPU minutes by `times`, more than twice the budget of 160, and the wall time is over the
30 minutes that CI aims at. The loop bench is the largest part: its settling run takes 13 to 21 CPU
minutes and its ten-cycle run 7 to 10, and it repeats the model bench's block measurements (about
7 minutes) for the comparison. The budget stays open in `signoff/pending` (ci-budget).

## CPU by bench, commit 8fa42b6

Script benches print their own `cpu_minutes`. The deck benches print none, so their figure here is the
wall time of each run from its deck's and its log's file times, summed, on a machine that held about
ten runs on eight cores for most of the spec check; their CPU is somewhat less.

| Bench | Runs in CI | Figure a run (min) | In CI (min) | Kind |
|---|---|---|---|---|
| loop | tt, ss, ff | 37.21 (tt), 32.21 (ss); ff stopped after its model part and preset | about 75 | CPU, bench log |
| model | tt, ss, ff | 11.08, 12.08, 12.50 | 35.7 | CPU, bench log |
| model, fault filter_r1_narrow | tt, ss, ff | about 12 | about 36 | estimate from the model bench |
| pump | 10 samples at tt, ss, ff | 2.7 on average, 3.8 at most | 80.5 | wall |
| pump_cal | tt, ss, ff | up to 21.0 | 60.3 | wall |
| divider | tt, ss, ff | up to 4.3 | 11.8 | wall |
| osc | tt, ss, ff, and again for its fault | up to 3.3 | about 16 | wall |
| outbuf | 10 samples at ss | 0.2 | 1.7 | wall |
| pfd_window, bias | tt, ss, ff | up to 1.3 and 0.1 | 3.7 | wall |
| logic and its two faults | three runs | 2.95 | about 9 | CPU, bench log |
| pytest | once | about 1 | 1 | wall |

The run took 294.8 CPU minutes by `times` against the budget of 160, and 73 minutes against the 30 that
CI aims at. The loop bench's settling run (18 to 22 CPU minutes a corner) and ten cycles (7 to 9), the
pump bench's 30 samples and the pump_cal bench's decisions make up most of it. The budget stays open in
`signoff/pending` (ci-budget).

## Set-up through make, and both configurations side by side

`make` now makes the project's venv in `build/venv` on its first run (`python3 -m venv`, then pip
from PyPI with the versions pinned in `requirements.txt`: numpy, scipy, control, cocotb, matplotlib
and pytest), behind a stamp file, and puts `build/venv/bin` first on the PATH of every recipe, so
that the command benches' `python3` is the venv's. `.ci/run` installs no Python package itself: it
runs `make build` and then `make test`, the README's test command. `make signoff` starts
`signoff run -j 2 signoff/pump.toml` and `signoff run -j 6 signoff/synth.toml` at the same time
(`PUMP_CORES` and `SYNTH_CORES`; `.ci/run` gives the pump a quarter of `nproc`, at least one core,
and the synthesizer the rest). Each run writes to `build/signoff-logs/NAME.log`, which is printed
whole when that run ends, under a line with its exit status. The target exits with the larger
status, so either failing fails it. pytest's exit 5 (no tests collected) fails `make pytest` with a
line that says so.

None of the runs below is a sign-off. They were made on scratch clones of this tree without
any other Python environment on the PATH, each with HOME set to a new empty folder.

| Run | Commit | Result | Wall | CPU |
|---|---|---|---|---|
| `make build` on a fresh clone | a6d0d79 | venv made (one line of output), logic built, pump drawn | 1 min 22 s | 1.1 min |
| `make build` again | a6d0d79 | only `py_compile`; the stamp kept pip from running | 0.3 s | |
| `make pytest` with `tests/` emptied | a6d0d79 | "pytest collected no tests", make exit 2 (pytest 5) | | |
| `make signoff` with a stand-in for signoff, synthesizer exit 1 | a6d0d79 | both logs printed whole with their statuses, make exit 2 | | |
| `.ci/run` on a fresh clone, stand-in signoff passing | 468387f | venv made, 217 tests passed, both stand-in logs printed, pending printed, exit 0 | 2 min 11 s | 2.3 min |
| `.ci/run` again, stand-in synthesizer exit 1 | 468387f | 217 tests passed, the failing status printed, pending printed, exit 2 | 1 min 9 s | 1.3 min |
| `signoff sim` of a scratch command bench through make (`make --eval`), the bench printing whether its `python3` is the venv's | 468387f | `python_in_venv = 1`, with scipy imported | | |

The stand-in is a short bash script on the PATH ahead of signoff that prints its arguments and a
verdict and exits with a set status. The side-by-side script was also run with the stand-in on its
own: two runs of 3 s each ended together in 3.1 s, so they ran at the same time; statuses 0 and 0,
1 and 0, 0 and 1, 1 and 2 gave 0, 1, 1 and 2; a missing configuration, a pair without cores and a
missing command gave 2, 2 and 127; and a TERM to the script stopped both runs and gave 130.

## CPU by bench on the merged pump

The pump and pump_cal benches on the merged extraction (build/layout/pump_merged.spice, commit 3f6daf8,
with the pump bench's flip-flop start of commit 7d817dc). Each figure is the user time of one `signoff sim`
command, divided by its samples, on the 8-core machine with other work beside it, at most two ngspice
runs of this work at once. The share is the one in the architecture's "Verification" table.

| Bench | Corner | Run | CPU | Share | Figures |
|---|---|---|---|---|---|
| pump | tt | `signoff sim signoff/pump.toml pump --corner tt --samples 20 -j 2` | 2.13 min a sample (42.7 for 20) | 1.2 a sample | phase_error_ps 18.63 to 35.19, static_mismatch_pct 1.23 to 11.80, codes 5 to 27 |
| pump | tt, nominal | `signoff sim signoff/pump.toml pump --corner tt --samples 0` | 2.17 min (3.12 on the flat netlist) | 1.2 | phase_error_ps 25.01, static_mismatch_pct 1.27, code 14 |
| pump | ss | `signoff sim signoff/synth.toml pump --corner ss --samples 2 -j 1` | 1.80 min a sample (3.61 for 2) | 1.2 a sample | phase_error_ps 54.88 and 39.28, static_mismatch_pct 15.98 and 9.48, codes 30 and 20 |
| pump | ff | `signoff sim signoff/synth.toml pump --corner ff --samples 2 -j 1` | 3.17 min a sample (6.33 for 2) | 1.2 a sample | phase_error_ps 28.72 and 29.15, static_mismatch_pct 8.10 and 4.81, codes 23 and 16 |
| pump_cal | tt | `signoff sim signoff/synth.toml pump_cal --corner tt` | 29.5 min | 6 | flip_offset_codes 0.55, zero_charge_code 15.05, decisions at 15, 16 and 14 |
| pump_cal | ss | `signoff sim signoff/synth.toml pump_cal --corner ss` | 27.8 min | 6 | flip_offset_codes 0.51, zero_charge_code 16.99, decisions at 16, 17 and 18 |
| pump_cal | ff | `signoff sim signoff/synth.toml pump_cal --corner ff` | 23.3 min | 6 | flip_offset_codes 0.18, zero_charge_code 12.68, decisions at 12 and 13 |

The merge takes the pump bench from 3.1 to 2.2 CPU minutes a sample at tt (nominal runs, one at a
time), about 30 % less, and it stays over the 1.2 that its share needs at every corner, most at ff. The
rest of the cost sits in the 679 wire capacitors, the bias block, the PFD and the kit's cells, which
the merge leaves as they were. pump_cal stays near five times its share: each of its two or three
decisions runs 64 reference cycles, about 9 to 10 CPU minutes a decision here. No bench-side reduction
of pump_cal was tried. At ss the pump_cal decisions at codes 16 and 17 moved the capacitor by −8.4 and
−72.2 mV and at 18 by +22.7 mV, and its search read +3.54 fC at code 18 between +0.05 fC at 17 and
+0.56 fC at 19. Neither is monotonic in the code, as the pump bench's cliff was not, and pump_cal.sp
does not start its flip-flops clear; this was not traced.


## CPU by bench, commit db2657a

Figures from the CI run of db2657a on a clean clone (8 cores, empty HOME). The command benches print
their own `cpu_minutes` (ngspice children and Python). For the pump bench the figure is ngspice's total
analysis time of each sample's run, and for the other deck benches, which print no CPU, it is the wall
time of each run from its deck's and its log's file times, on a machine that held 8 to 14 processes on
8 cores for most of the spec check, so it reads above their CPU. The share is the architecture's.

| Bench | Runs in CI | Figure a run (min) | In CI (min) | Kind | Share (min) |
|---|---|---|---|---|---|
| loop | tt, ss, ff | 45.06, 40.10, 64.54 | 149.7 | CPU | 54 (18 a corner) |
| loop, by run at tt / ff | | preset 4.37 / 6.38, open-loop runs 3.69 / 5.98, pump deck 2.15 / 2.31, settling run 21.02 / 32.56, ten cycles 13.58 / 16.76 | | CPU | 2, 2, 9, 5 |
| pump | 10 samples at tt (`signoff/pump.toml`), ss and ff | 2.89, 2.35, 3.63 on average | 88.7 | CPU | 36 (1.2 a sample) |
| pump_cal | tt, ss, ff | 30.4, 29.4, 22.3 | 82.1 | wall | 18 (6 a corner) |
| model | tt, ss, ff | 10.91, 12.35, 12.60 | 35.9 | CPU | 15 (5 a corner) |
| loop_gain and the filter fault on it | tt, twice | 6.21, 3.83 | 10.0 | CPU | part of faults, 6 |
| other faults | osc at three corners, logic twice | about 3.5 (osc), 2.17 and 2.09 (logic) | about 15 | wall and CPU | part of faults |
| logic | once | 3.50 | 3.5 | CPU | 8 |
| divider, pfd_window, bias | tt, ss, ff | 3.7 to 3.8, 1.0 to 1.1, 0.05 | 14.5 | wall | 8 |
| osc | tt, ss, ff | 3.10, 3.23, 4.18 | 10.5 | wall | 4 |
| outbuf | 10 samples at ss | 0.2 | 1.7 | wall | 5 with build and tests |
| build, pytest, layout checks | once | about 1.2 (venv and build), 1.0 (pytest), under 1 (drc, lvs, pex) | about 3 | wall | |

The run took 403.2 CPU minutes by `times` against the budget of 160, and 64 minutes against the 30 that
CI aims at and the 45 that the step before it aims at. The loop bench (150), the pump bench (89) and
pump_cal (82) make up four fifths of it. On 2 cores the same work would take about 200 minutes, over
CI's hard limit of 120, so the budget stays open in `signoff/pending` (ci-budget, review-L1-loop-cpu,
pump-bench-cpu, pump-cal-cpu, model-bench-cpu).

## CPU by bench, commit 636fcaf

Figures from the CI run of 636fcaf on a clean clone (8 cores, empty HOME). The command benches print
their own `cpu_minutes` (ngspice children and Python). For the pump and pump_cal benches the figure is
ngspice's total analysis time of each run (pump_cal prints it from this commit on); for the other deck
benches, which print no CPU, it is the wall time of each run from its deck's and its log's file times,
on a machine that held 6 to 14 processes on 8 cores for most of the spec check. The share is the
architecture's.

| Bench | Runs in CI | Figure a run (min) | In CI (min) | Kind | Share (min) |
|---|---|---|---|---|---|
| loop | tt, ss, ff | 39.31, 35.48, 44.04 | 118.8 | CPU | 54 (18 a corner) |
| loop, by run at tt / ff | | preset 2.90 / 3.96, open-loop runs 3.57 / 4.01, settling run 21.47 / 22.50, ten cycles 10.07 / 12.01 | | CPU | 2, 2, 9, 5 |
| pump | 10 samples at tt (`signoff/pump.toml`), ss and ff | 0.91, 0.80, 1.19 on average (1.30 at most) | 29.0 | CPU | 36 (1.2 a sample) |
| pump_cal | tt, ss, ff | 7.21, 7.11, 7.50 | 21.8 | CPU | 18 (6 a corner) |
| model | tt, ss, ff | 6.75, 8.31, 7.73 | 22.8 | CPU | 15 (5 a corner) |
| loop_gain and the filter fault on it | tt, twice | 4.66, about 3.2 | about 7.9 | CPU and wall | part of faults, 6 |
| other faults | osc at three corners, logic twice | 4.2 (osc, wall), 2.4 and 2.6 (logic, wall) | about 9 | wall | part of faults |
| logic | once | 3.27 | 3.3 | CPU | 8 |
| divider, pfd_window, bias | tt, ss, ff | 3.5 to 4.3, 0.9, 0.1 | 14.8 | wall | 8 |
| osc | tt, ss, ff | 2.06, 2.09, 2.60 | 6.8 | wall | 4 |
| outbuf | 10 samples at ss | 0.15 | 1.5 | wall | 5 with build and tests |
| build, pytest, layout checks | once | about 1.5 (venv and build), 0.8 (pytest), under 1 (drc, lvs, pex) | about 3 | wall | |

The run took 239.3 CPU minutes by `times` against the budget of 160, and 41 minutes 47 seconds against
the 30 that CI aims at and the 45 that the step before it aims at. Against the run of db2657a the
charge-path benches took the pump bench from 88.7 to 29.0 CPU minutes, pump_cal from about 82 to 21.8
and the model bench from 35.9 to 22.8, and the loop bench went from 149.7 to 118.8 while its settling
run moved from 100 ps at the default chgtol to 50 ps at 0.1 fC, which made it converged
(`runs/loop.md`). The pump bench is inside its share; the loop, pump_cal and model benches are over
theirs and stand in `signoff/pending` (review-L1-loop-cpu, pump-cal-cpu, model-bench-cpu), and so does
the budget (ci-budget).

The schedule, from the file times of each run's folder (minutes from the start of the sign-off):
the three loop benches start at 5.0 to 5.3, after the oscillator, pump and buffer runs of the rows
before them, and end at 33.0, 31.5 and 35.6 (tt, ss, ff). From 27.6 minutes on only their settling
runs are left, three ngspice runs on eight cores, and the four faults start at 35.7, once the spec
check has ended, and end at 39.9. The ff settling run is the critical path: preset 4.0, open-loop
runs 2.0 and settling run 22.5 CPU minutes, one after another.

## The pump bench's nominal tt run on the whole PFD and on its charge path

The pump bench at tt with no mismatch (`signoff sim signoff/pump.toml pump --corner tt --samples 0`,
tree of commit 90db033, run v1) and three copies of its rendered deck run alone beside other runs,
with the whole `pfd` cell in place of `pfd_core` and its pin loads (v3, v4), and with the step limit
of every transient cut from 100 ps to 20 ps (v2, v4). CPU is ngspice's total analysis time.

| Run | PFD | Limit | Trim code | Phase error at 0.45 / 0.85 / 1.25 V (ps) | static_mismatch_pct | CPU (s) |
|---|---|---|---|---|---|---|
| v1, the bench now | charge path | 100 ps | 15 | −20.65 / −2.27 / +25.65 | 1.61 | 34.0 |
| v2 | charge path | 20 ps | 15 | −18.54 / −2.60 / +26.54 | 1.62 | 44.9 |
| v3, the bench before | whole cell | 100 ps | 14 | −24.37 / −6.39 / +25.01 | 1.27 | 72.6 |
| v4 | whole cell | 20 ps | 14 | −23.52 / −5.82 / +22.98 | 1.26 | 70.4 |

The trial charges of v2 and v4 differ by 0.06 fC at most (−1.050 against −1.114 fC at code 16, then
+0.032 / +0.045, +2.136 / +2.157, −0.122 / −0.103 and +0.109 / +0.132 fC), and the nominal sample's
zero sits near a half code, so the charge path ends one code higher: 25.65 against 25.01 ps and 1.61
against 1.27 % at the bench's own step. The step limit moves the phase error by 1 to 2 ps with either
PFD (v1 against v2, v3 against v4), which stays as the bench's step error; the lock window costs 2.1
times the CPU at 100 ps.

## The second machine

On 2026-12-22 the work moved to a second 8-core machine. Its speed reference took 29.9 to 30.7 CPU s
alone, against 19.0 to 26.7 s on the first, so one thread runs about 1.45 times slower. Under load it
loses more: eight references at once took 1.26 times the CPU of one alone (table above), and the loop
bench at tt took 26.61 CPU minutes inside the CI run of 1f3e66d against 16.90 when it ran beside only
the flow bench (`signoff sim signoff/synth.toml loop --corner tt`, same tree). The reference is timed on
an idle machine, so on this machine CI's CPU in units rises with the load: 439.2 units for the run of
1f3e66d, whose benches differ from those of 4c466a8 (251.8 units on the first machine) only in the
logic bench, which now costs less. The units of the two machines therefore do not compare, and the
budget of 250 units of the CI run of bd17160 is not met on this machine.

The logic bench on this machine, alone beside other runs: 6.66 CPU minutes with the whole modulator
comparison in Icarus and 2.03 with it in Verilator (`runs/logic.md`). CI runs that bench three times
(its rows and the two faults that read it), so the change takes about 14 CPU minutes, some 28 units,
off a CI run of this machine.

Attempts at CI's CPU, each recorded here: the charge-path benches and the settling run's start from
steady state (239.3 CPU minutes in the run of 636fcaf, 83.4 to 110.5 from bd17160 to 4c466a8 on the
first machine), the hand-sized PFD charge path (the loop bench from 39.31 / 35.48 / 44.04 to 9.64 /
8.78 / 11.40 CPU minutes a corner, runs of 636fcaf and aec35fc) and the modulator comparison in
Verilator (above). What the CPU of this machine is spent on in the run of 1f3e66d, from each bench's
own figure: loop 26.61 / 24.00 / 29.62, flow 24.95, model 4.66 / 5.89 / 5.24, loop_gain 2.89, logic
2.79 CPU minutes; the rest by difference. Global routing and detailed routing each spend about 5 CPU
minutes in OpenROAD's pin access (296 s with two threads and 287 s with one, on this machine), most of
it in the allocator.

## The pins' receivers and CI's CPU

The CI runs of c8cbe16 and 54090aa on a clean clone, with the PFD's pin receivers and the chip's pin
sources in every charge-path and loop deck, took 90.3 and 83.7 CPU minutes, 262.6 and 267.4 units
(references 20.63 and 18.78 s). The runs of 07b19a7 to 7da8ffd before them took 81.5 to 85.7 CPU
minutes and 239.8 to 262.1 units. Two trials at the receivers' CPU, each on one bench at tt with the
tree of 014e18b, neither kept:

| Trial | Bench | CPU before | CPU after | Figures |
|---|---|---|---|---|
| the settling deck's divided-clock ramp narrowed | loop, tt | settling run 4.84 and 5.35 CPU minutes in two runs | 4.85 | not compared, as the CPU did not move |
| the PFD bench's aligning run stopped at 13.4 ns, just after the lock pair's pins, at a 10 ps step limit (16 ns at 5 ps before) | pfd, tt, ten samples | 44.68 CPU s | 43.13 CPU s | pfd_width_mismatch and pfd_lock_offset equal to the last digit (−0.36277 to 0.43911 %, −2.411 to 3.521 ps) |

The PFD bench spends about 4.3 CPU s a sample whatever its first run's length, so its aligning run is
not where the receivers' CPU went. Where a CI run's CPU goes now, from each run's own figures in the
run of 54090aa and from single benches at tt on this tree: loop 28.9 (three corners; settling runs 4.60
to 5.24 and ten-cycle runs 2.27 to 2.87 CPU minutes a corner), pump 13.6 (thirty samples), flow 10.1
(pin access 1.8 and 2.3 CPU minutes in global and detailed routing, detailed routing's four passes
3.4), pump_cal 6.2, model 5.3, logic 1.07 a run and three runs, osc about 0.6 a corner and run, twice
(rows and its fault), divider about 1.0 a corner, pfd 0.75 a corner, pfd_window 0.3 a corner, outbuf
0.7, pytest 1.2 and the build 0.4 CPU minutes. The pump, pump_cal and settling decks already solve
with KLU. The pump and its benches are next to be rebuilt, so the CPU is taken up again there.
