# Loop bench runs

Each row is one run of the loop bench (`scripts/loop_bench.py`) through `signoff sim signoff/synth.toml
loop --corner C`, on the schematic. From run 8 on, the bench makes three ngspice runs, each in its own
folder on one thread. The open-loop preset run of the whole transistor netlist comes first. The
settling run and the ten-cycle run then run side by side.

| Run | Circuit | Length | What it gives |
|---|---|---|---|
| preset | whole transistor netlist, vctrl held by a bench source at two plateaus | 32 ns at 8 ps | frequency against mean vtune at each plateau, the preset vctrl, the first divided edge |
| settle | bias, PFD, pump, filter and the oscillator (tank nodes tied, for its tuning input) on transistors; output phase integrated from the fitted line against vtune, divided clock from the modulator model's moduli | 4 µs at up to 100 ps | freq_error_ppm over the last microsecond, the phase-step response |
| cycles | whole transistor netlist, vctrl held for the first 10 ns | 115 ns at 8 ps | counts against the model's moduli, the correction's sign, power_mw |

Runs 1 to 7 had a 300 ns preset with plateaus of 150 ns, a settling run whose d_osc read vctrl and
drove a 2.4 GHz analog node, and two ten-cycle runs with the reference 200 ps ahead and behind.
CPU is the sum over the bench's ngspice runs.

## Whole transistor loop

The whole transistor loop at tt was run for 4 µs from commit b99c38c, outside the bench. It took
155.6 minutes of CPU for 581,118 time points, a mean step of 6.88 ps against the preset run's
6.87 ps. It settled at vctrl 0.8955 V against the preset's 0.8966 V, 43 ppm apart, with 3.07 ppm
over its last microsecond and 12.5 mW. The open-loop preset therefore does not miss the closed loop
by 1000 ppm, as the design notes had said, and that offset is not in the present design.

The same run showed a start-up fault of the bench. vctrl fell 48 mV in the first 50 ns while the
tank's swing built up and the tuning input took charge, and the loop then rang for 2 µs (+685 ppm at
0.6 µs, −163 ppm at 1.4 µs). Every loop run from run 8 on holds vctrl for its first 10 ns.

At about 2.6 hours of CPU a corner the whole loop is over the 30 minutes a corner that the
specification allows for one run, so CI uses the two-run form. `make loop-full` runs the whole loop
at tt outside CI with the new start.

`make loop-full` was started again after the circuit repairs, at commit 435a8dd (bias before its
rework, pump before its core rework), on a machine shared with five other simulations. After 3.5 hours
of wall time its transient had reached 2.57 µs of the 4 µs, and it was stopped so that CI could have
the cores; its bench would have reached its 300-minute limit first. It gave no figure. Its preset run
read 2401.852 MHz at vtune 1.0685 V and 2403.770 MHz at 1.0950 V, a gain of 72.4 MHz/V and a preset of
1.0456 V.

## Runs

| # | Date | Corner | Design | Preset vctrl (V) | Open-loop gain (MHz/V) | freq_error_ppm (settling run) | power_mw (ten cycles) | Correction (ten cycles) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 2026-12-20 | tt | before the tuning-line filter and the modulator warm-up; one ten-cycle run | 0.9092 | 91.4 | 3.03 | 12.52 | wrong way: vctrl +6.99 mV with the divided clock 92 ps early, swamped by the start-up transient | 41.5 |
| 2 | 2026-12-20 | ss | as run 1 | 0.8940 | 88.4 | 4.79 | 12.57 | right way: vctrl +18.2 mV with the divided clock 4.4 ps late (one run, start-up transient included) | 36.6 |
| 3 | 2026-12-20 | tt | tuning-line filter, modulator warm-up, two ten-cycle runs; no node shunt | 0.8978 | 94.6 | 2.43 | 12.50 | right sign: +18.2 mV more with the reference 382 ps further ahead; counts 23 23 26 23 24 24 24 25 22 equal the model's moduli in both runs | 39.8 |
| 4 | 2026-12-20 | ff | as run 3, with the 1 GΩ node shunt | 0.8939 | 84.0 | 3.34 | 13.03 | right sign: +22.1 mV more with the reference further ahead; counts equal the model's moduli in both runs | 36.9 |
| 5 | 2026-12-20 | tt | commit 2dffc8a, CI on a clean clone (`.ci/run`) | 0.8966 | 94.5 | 2.52 | 12.51 | right sign: +18.8 mV for 382 ps more lag; counts equal the model's moduli | 31.5 |
| 6 | 2026-12-20 | ss | as run 5 | 0.8921 | 87.9 | 4.55 | 12.56 | right sign: +15.5 mV for 388 ps more lag; counts equal the model's moduli | 28.7 |
| 7 | 2026-12-20 | ff | as run 5 | 0.8939 | 84.0 | 3.34 | 13.03 | right sign: +22.1 mV for 379 ps more lag; counts equal the model's moduli | 35.5 |
| 8 | 2026-12-20 | tt | commit 29b58f8: three runs, vctrl held 10 ns, settling run on vtune with an analog phase integrator (its divided edge a tanh of the table phase) | 0.8867 | 92.5 | 10.69 (1 µs means from 0.5 µs on: −23.6, −17.1, +19.5, +8.6, −19.2, −10.7) | 12.55 | right sign: C1 +1.12 mV for a mean lag of +233.9 ps (first edge +205 ps); counts 25 22 25 24 25 22 26 22 26 equal the model's moduli | 24.35 (preset 2.21, settle 14.62, cycles 7.52) |
| 9 | 2026-12-20 | tt | commit 978e00e: divided clock from a table of ramps; preset run with the modulus tied to 24 (reverted later, see the design notes) | 0.8903 | 87.2 | 7.95 (1 µs means from 0.5 µs on: −1.1, −25.4, −10.5, −4.6, −3.4, +7.95) | 12.55 | right sign: C1 +1.08 mV for a mean lag of +224.6 ps (first edge +202 ps); counts 25 22 25 24 25 22 26 22 26 equal the model's moduli | 23.34 (preset 1.57, settle 14.30, cycles 7.48) |
| 10 | 2026-12-20 | tt | commit 353be4c: oscillator and pump repairs merged (band 9, trim 17); modulator back in the preset run | 1.0744 | 65.3 | 19.61, **unmet** (1 µs means from 0.5 µs on: +39.3, −15.1, −16.1, −25.3, −9.8, +19.6) | 12.76 | right sign: C1 +0.99 mV for a mean lag of +192.8 ps (first edge +200 ps, drifting −12 ps a cycle); counts 25 22 25 24 25 22 26 22 26 equal the model's moduli | 26.06 (preset 2.33, settle 15.59, cycles 8.14) |
| 11 | 2026-12-20 | ss | as run 10 (band 3, trim 12) | 0.8894 | 71.5 | 4.77 (1 µs means from 0.5 µs on: +40.4, −18.3, −12.6, −3.7, −10.6, −4.8) | 12.39 | right sign: C1 +0.55 mV for a mean lag of +221.9 ps (first edge +192 ps); counts 25 22 25 24 25 22 26 22 26 equal the model's moduli | 21.63 (preset 1.94, settle 12.99, cycles 6.71) |
| 12 | 2026-12-20 | tt | commit c97de85, the tree that CI ran: presets band 9, trim 17, vctrl guess 1.07 V; loop bench run through `scripts/model_bench.py --loop` on a machine loaded with four other simulations | 1.0456 | 72.4 | 28.99, **unmet** | 12.82 | right sign: C1 +1.23 mV for a mean lag of +251.2 ps; counts 24 24 25 22 25 24 25 22 26 equal the model's moduli | 30.9 for the loop runs (preset 2.15, settle 20.64, cycles 8.33), 40.66 with the model part |

Runs 8 and 9 are on the blocks before the oscillator and pump repairs (band 9, trim 14). The bench of
run 8 stopped at its check that each buffered divided edge follows the divider model's edge within
50 ps. The delay of the fdiv buffer into the PFD moves by up to 53 ps with the PFD's state, so the
check now allows 100 ps, and run 8's figures were taken from its records with that check. The phase
step is read from the first divided edge after the hold: 192 ps in run 8 and 246 ps in run 9, whose
fdiv buffer delay estimate was 45 ps short.

In both runs the 1 µs mean frequency wanders by tens of ppm from window to window in lock, where the
plan expects about 1 ppm rms from the modulator alone. The loop's phase error averaged over 20 cycles
moves between −15 and −56 ps (run 8), so the output's phase wanders by about 0.03 cycles over a
microsecond. Folding of the modulator's phase spread by the pump's UP/DN mismatch and by the fdiv
path's state-dependent delay would give such a wander. It was not traced further, and it leaves
lock_typical with little margin.

The loop bench was not run at ff after the repairs, for lack of time; runs 4 and 7 are the last ff runs.

Run 10 misses lock_typical. Its preset of 1.074 V lies 150 mV above the two plateaus (0.899 and
0.924 V), because band 9 of the repaired oscillator runs at 2388.7 MHz at 0.9 V, so the fitted line
was extrapolated there. The ten-cycle run then ran about 1200 ppm fast (its lag fell by 12 ps a
cycle against the moduli's pattern), and the settling run's oscillator has a gain of 65 MHz/V where
the oscillator bench gives 76 to 104 MHz/V over the range. The tt guess is now 1.07 V, so that the
plateaus straddle the preset; that was not run again. The wander of the 1 µs means (−25 to +39 ppm)
is the same effect as in runs 8 and 9, larger here.

A first ff run, of the same design as runs 1 and 2, never left ngspice's transient operating point:
gmin and source stepping both failed under the `.ic` tank kick, and after 37 minutes the run was
stopped. The deck now shunts every node with 1 GΩ, with which source stepping converges.

Runs 5 to 7 are the loop bench inside one `.ci/run` on a clean clone of commit 2dffc8a, which took
47 minutes on 8 cores from 09:54 to 10:41 and ended SIGNOFF OPEN with exit 0. That is over the
30 minutes that CI aims at; the three loop corners run side by side and take about 35 minutes each.

## CPU of the loop bench

The loop bench must stay under 10 minutes of CPU a corner. These attempts were made at tt on the
schematic of commit 6b12fc2 and later, on a machine shared with other benches, so the CPU figures
carry some contention.

| Attempt | Change | preset | settle | cycles | Bench |
|---|---|---|---|---|---|
| 0 | runs 5 to 7: 300 ns preset, d_osc on vctrl with a 2.4 GHz analog output, two ten-cycle runs of 120 ns | 15.4 in run 1 | about 12 | the rest | 28.7 to 35.5 |
| 1 | preset of two plateaus, 28 ns in all; d_osc on vtune kept digital; one ten-cycle run of 110 ns | 1.94 | about 29 (0.43 s a ns, stopped at 80 ns) | 7.72 | about 39 |
| 2 | d_osc at 1/16 of the output frequency, divider model placing edges by interpolation | 2.23 | about 31 (0.47 s a ns, stopped at 0.8 µs) | 8.15 | about 41 |
| 3 | no XSPICE event node in the settling run: analog phase integrator, table of model moduli (run 8) | 2.21 | 14.62 | 7.52 | 24.35 |

The ten-cycle run alone takes about 8 minutes, because the whole transistor netlist costs about 4 s of
CPU for each nanosecond at the 8 ps step, and ten reference cycles with the 10 ns hold need 115 ns.
The 10-minute target is therefore out of reach for this form with ten cycles on transistors, whatever
the settling run costs. The design notes give the measurements behind each attempt.

## Preset off by 3 and 20 mV at ss

`make loop-preset-offsets` runs the settling run at ss with vctrl, C1 and vtune started off the preset
by +3, −3, +20 and −20 mV, one run after another, outside CI (benches loop_preset_plus3 and so on,
`--form settle`, without the ten-cycle run). Each run writes to a folder of its own, `build/preset_plus3`
and so on. Design review case 9 asks that the loop lock from a preset that is off, and the limit is
the lock row's 10 ppm.

### After the repairs, commit 37fe803

Each offset was run as

    LOOP_PARALLEL_RUNS=1 signoff sim signoff/synth.toml loop_preset_plus3 --corner ss -j 1 --out build/preset_plus3

at commit 37fe803, two at a time, each on one core. These are the settling runs of the loop bench in
its present form (section "Settling run from steady state", at 50 ps and chgtol 0.1 fC). The bias
block, the PFD's charge path, the merged extraction of the pump and the filter are transistors, and
the oscillator's transistors, with the tank nodes tied, load the tuning input. The oscillator's frequency is a line fitted against vtune to the open-loop run of the whole transistor
netlist, and the divided clock follows the modulator model's moduli. The run starts from the deck's
zero-charge lag with vctrl, C1 and vtune at the preset plus the offset, reads freq_error_ppm over 0.2
to 1.2 µs, steps the reference 200 ps early and ends at 2.5 µs. The settle form makes no model
comparison, so no agreement figure is printed.

Every run read the same preset: 2398.169 MHz at vtune 0.8689 V and 2399.941 MHz at 0.8935 V, a gain of
72.0 MHz/V and a preset of 0.8971 V (band 3, trim 12). One millivolt of vtune is therefore 30 ppm, and
the offsets start the output about 90 and 600 ppm off. For reference, the loop bench from the preset
itself, `LOOP_PARALLEL_RUNS=1 signoff sim signoff/synth.toml loop --corner ss -j 1 --out build/loop_ss_ref`
on the same tree, met lock with 3.32 ppm and model_agreement with 1.29 % in 25.55 CPU minutes.

| Offset | Start vctrl (V) | freq_error_ppm (at most 10) | Mean phase in the lock window (ps) | preset / open-loop runs / settle (CPU min) | Bench (`cpu_minutes`) |
|---|---|---|---|---|---|
| +3 mV | 0.9001 | 5.14 | −30.7 | 2.58 / 1.33, 1.33 / 17.99 | 23.23 |
| −3 mV | 0.8941 | 3.29 | +9.4 | 1.90 / 1.24, 1.29 / 17.06 | 21.49 |
| +20 mV | 0.9171 | **15.17**, unmet | −143.6 | 1.78 / 0.99, 0.90 / 16.18 | 19.85 |
| −20 mV | 0.8771 | 6.83 | +121.3 | 1.73 / 1.01, 1.02 / 13.26 | 17.01 |
| none (loop bench) | 0.8971 | 3.32 | −10.7 | 2.00 / 0.98, 1.13 / 14.43 | 25.55 with the model part and the ten cycles |

freq_error_ppm is a magnitude over the whole microsecond, so it does not say whether the loop has
settled. The output phase theta, which the deck integrates from the oscillator's fitted line, gives
the mean frequency over shorter windows. The table below was read from each run's `settle.dat` with a
scratch script, in ppm of the target over 0.2 µs windows.

| Offset | 0 to 0.2 µs | 0.2 to 0.4 | 0.4 to 0.6 | 0.6 to 0.8 | 0.8 to 1.0 | 1.0 to 1.2 | Settled by 1.2 µs |
|---|---|---|---|---|---|---|---|
| +3 mV | +65.1 | +39.8 | +12.2 | −3.3 | −12.1 | −13.9 | no |
| −3 mV | −82.7 | −22.3 | +3.8 | +9.3 | +11.3 | +9.8 | no |
| +20 mV | +479.0 | +210.4 | +44.4 | −34.3 | −66.9 | −76.9 | no |
| −20 mV | −493.3 | −194.4 | −29.4 | +39.5 | +67.5 | +74.1 | no |
| none | −9.6 | +7.7 | +8.2 | +1.4 | −2.0 | −2.5 | yes |

From either offset the frequency crosses the target after about 0.5 µs and then overshoots, by 12 to
15 % of the start offset by 1.2 µs, and at ±20 mV the overshoot is still growing there. That is the
tail that the filter's zero sets (100 kHz in the filter fit of the run from the preset). At the end of
the lock window the offset runs are 10 to 14 ppm (±3 mV) and 74 to 77 ppm (±20 mV) off, against 2.5 ppm in
the run from the preset. The lock figures at ±3 and −20 mV meet the row because the frequency passes
through the target inside the window, not because the loop has settled, and +20 mV misses it. None of the four has settled within the run, and the 2.5 µs run, with
its step at 1.2 µs, is too short to show when they would.

### Before the repairs

The four runs below predate the pump, divider and bias rework, the PFD's charge path and the settling
run from steady state, and the ±3 mV runs also predate the oscillator and pump repairs of commit
353be4c. Their figure is freq_error_ppm over the last microsecond of a 4 µs run. They were made with
the commits shown, because the repairs were merged while they ran, and the preset run itself changed
between the first two.

| Offset | Commit and blocks | Preset vctrl (V) | Gain (MHz/V) | freq_error_ppm | 1 µs means from 0.5 µs on (ppm) | CPU (min) |
|---|---|---|---|---|---|---|
| +3 mV | 29b58f8, before the repairs (band 4, trim 14) | 0.8859 | 84.6 | 1.77 | +0.8, −40.3, −16.3, −11.7, −9.1, +1.8 | 14.98 |
| −3 mV | 978e00e, before the repairs; preset run without the modulator | 0.8878 | 84.9 | 5.22 | +30.0, −40.3, −8.2, +17.4, +10.5, −5.2 | 14.32 |
| −20 mV | 353be4c, after the repairs (band 3, trim 12) | 0.8894 | 71.5 | 11.92, **unmet** | +102.8, +59.4, +30.7, +23.9, +15.2, +11.9 | 15.68 |
| +20 mV | 353be4c, after the repairs | 0.8894 | 71.5 | 22.30, **unmet** | +0.3, −64.5, −63.0, −63.1, −41.0, −22.3 | 15.60 |

From 20 mV off (about 600 ppm at 71.5 MHz/V) the loop has not settled in 4 µs in either direction: the
1 µs means fall from +103 to +12 ppm and from −65 to −22 ppm, with the tail that the 134 kHz zero sets. From 3 mV off both runs end
within 10 ppm, but their means wander by up to 40 ppm on the way, as in the tt runs.

## Loop bench after the pump, divider and bias rework

Run 15 is `signoff sim signoff/synth.toml loop --corner tt -j 1` at commit e8b9eda, with the three
loop runs side by side, started while three pump_cal runs and the whole-loop run above used four other
cores, and with CI's start on the same machine from its 22nd minute. The preset run read 2401.837 MHz
at vtune 1.0696 V and 2403.761 MHz at 1.0944 V, a gain of 77.8 MHz/V and a preset of 1.0485 V (2.55 CPU
minutes), and the ten cycles took 9.20 CPU minutes. The bench then stopped at its 40 minutes of wall
time with the settling run unfinished, so it gave no lock, power or agreement figure.

Run 16 is `signoff sim signoff/synth.toml loop --corner ff -j 1` on commit dc953b6, which sets the
divider's flops in the whole-netlist runs, run beside the last 30 minutes of CI's faults. The preset
run's operating point converged: 2394.584 MHz at vtune 0.8490 V and 2396.386 MHz at 0.8749 V, a gain of
69.7 MHz/V and a preset of 0.9295 V (3.59 CPU minutes), and the ten cycles took 11.29 CPU minutes. The
bench then reached its 40 minutes of wall time in the settling run, so ff still gave no lock, power or
agreement figure.

## CPU of the loop bench after the model part was cut

The loop bench's model part (`scripts/model_bench.py --loop`) now measures only what the comparison
reads, at the loop bench's own band and trim code, and logs the CPU of each ngspice run. Both rows
below are tt on the schematic of the same circuits. The CI run had its three loop runs side by side
on a machine loaded with the other CI benches. Run 13 was
`LOOP_PARALLEL_RUNS=1 signoff sim signoff/synth.toml loop --corner tt -j 1`, one run at a time, on a
machine that other work loaded to about 5.7. Run 14 is the same at ss.

| Run | Model part | preset | settle | cycles | Bench (`cpu_minutes`) |
|---|---|---|---|---|---|
| 12, CI run of c97de85 | about 9.8 (whole model bench less its sweep and comparisons, wall) | 2.47 | 20.84 | 8.36 | 41.64 |
| 13 | 2.74 (pump 2.22, oscillator 0.15, divider 0.30, filter 0.07) | 2.50 | 22.32 | 8.71 | 36.33 |
| CI run of c97de85 at ss | about 9.2 (wall) | 2.08 | 18.63 | 7.19 | 36.84 |
| 14, ss, as run 13 | 2.52 (pump 2.08, oscillator 0.12, divider 0.27, filter 0.05) | 2.11 | 18.45 | 7.42 | 30.56 |

| Figure | Run 12 | Run 13 |
|---|---|---|
| freq_error_ppm (settling run) | 28.99 | 28.99 |
| power_mw (ten cycles) | 12.82 | 12.82 |
| counts, correction | equal to the model's moduli, C1 +1.23 mV for +251.2 ps | the same |
| phase_step_ps | 200 | 199.70 |
| agreement_pct | 39.39 (pump curve at the model's search code 16, filter at band 6) | 35.75 (pump curve at the loop's code 17, filter at band 9) |

At ss (CI run of c97de85 against run 14): freq_error_ppm 2.58 and 2.58, power_mw 12.44 and 12.44,
counts equal to the model's moduli and C1 +0.548 mV for +222.2 ps of lag in both, phase step 246.1 ps,
and agreement_pct 22.15 (model at its search code 10 and band 1, largest difference +54.5 ps at
cycle 388) against 18.05 (model at the loop's code 12 and band 3, +44.4 ps at cycle 388). At tt the
largest difference in run 13 is +71.4 ps at cycle 394.

The transistor runs are unchanged, so their figures are equal to the last digit. Only the model's side
of the comparison moved, because it now takes its pump curve and filter at the code and band that the
transistor runs use.

The bench is still three times the 12 minutes that it should take. The settling run alone takes
20.8 to 22.3 CPU minutes at tt, about 128 time points a reference cycle at about 5.3 Newton iterations
and 3.4 ms an iteration, and the ten cycles on transistors take 8.4 to 8.7. Attempts on the settling
run, each on the first 200 or 300 ns of the CI run's deck at tt, compared with the same stretch at the
present settings:

| Attempt | Change | CPU | Divided edges against the present settings | Kept |
|---|---|---|---|---|
| 1 | maximum step 250 ps in place of 100 ps | −20 % | moved by up to 75 ps, vctrl by 6 mV | no |
| 2 | maximum step 1 ns | −11 % | moved by up to 279 ps | no |
| 3 | gear integration | +64 % | | no |
| 4 | device bypass | −26 % | moved by up to 21 ps, output phase by 0.034 cycles | no |
| 5 | divided-clock ramp three output cycles wide, maximum step 100 ps and 250 ps | −6 % at 250 ps | the two steps still differ by up to 48 ps, and the wider ramp at 100 ps differs from the present one by 55 ps | no |

The settling run's result moves by tens of picoseconds with the maximum step, so the present 100 ps
cannot be relaxed without a full run showing that lock and the comparison keep their figures, and none
of these changes saved enough to be worth one. The settling run cannot be shortened either: with the
corner's filter, Kv and Icp, the linear loop leaves −9.6 ppm in the window from 2 to 3 µs after the
200 ps step and −3.0 ppm from 3 to 4 µs, so the final window would no longer lie after the settling
time. The review-L1-loop-cpu row therefore stays open with the figures above.

## Step error of the settling run

The settling run's result moved by tens of picoseconds with its step limit (table above), so the
present 100 ps limit was checked against tighter settings before anything was relaxed. Every run here
is the settling deck of the tt loop bench (commit 8fa42b6, whose circuits are those of this branch),
run alone on one core outside the bench on a machine shared with other simulations, from its start
at 0 ns. The settings change only the step limit, ngspice's trtol, chgtol or device bypass, and
additions that are isolated from the circuit.

The first table compares the PFD's output edges in the first three cycles after the hold (36 ns)
with a run on a 5 ps grid. The copies are behavioural copies of 58 nodes on the PFD's ref and fdiv
paths (inputs, muxes, flip-flops, reset gate, output gates and the pump's drivers), each on 1 pF, so
that their own truncation check sets the step; gated copies act only in windows of about 1.7 ns round
each rising ref and fdiv edge.

| Setting | UP rise (ps) | DN rise (ps) | Net UP−DN width (ps) | CPU (s) |
|---|---|---|---|---|
| bench: 100 ps limit, trtol 7 | +43.2 to +44.2 | +53.8 to +57.4 | +12.3 to +17.5 | 14.1 |
| 11 copies, 1 ns limit | +10.4 to +18.2 | +13.9 to +23.4 | +0.4 to +6.3 | 18.8 |
| 58 copies, 1 ns limit | +1.6 to +3.3 | +1.4 to +1.8 | −1.2 to +0.7 | 25.9 |
| 58 copies, 1 ns limit, trtol 15 | +3.5 to +7.5 | +2.9 to +6.7 | −3.2 to +0.1 | 19.0 |
| 58 gated copies, 1 ns limit | +1.2 to +1.6 | +1.7 to +1.8 | +0.3 to +0.8 | 23.3 |
| 58 gated copies, 1 ns limit, trtol 20 | +3.6 to +5.7 | +5.3 to +7.3 | 0.0 to +2.3 | 15.6 |
| 58 gated copies, 1 ns limit, device bypass | +2.2 to +3.5 | +1.0 to +3.5 | −2.4 to +1.4 | 18.4 |
| 58 gated copies, 1 ns limit, trtol 20, device bypass | +3.2 to +6.9 | +3.1 to +10.9 | −0.8 to +5.3 | 13.4 |
| chgtol 1e-15, 1 ns limit | +2.0 to +3.4 | +4.6 to +7.3 | +2.4 to +6.3 | 23.7 |
| chgtol 1e-16, 1 ns limit | +1.1 to +2.3 | +1.1 to +1.4 | −1.1 to +0.1 | 33.1 |
| reference: 5 ps limit | 0 | 0 | 0 | 104.4 |

At the bench's settings the PFD's edges come 43 to 57 ps late and the net width is 12 to 17 ps too
wide, about 1 fC of pump charge a cycle, because the truncation check let its gates switch within one
or two 70 ps steps. The behavioural oscillator does not carry the error: over the first 60 ns the
output phase of the bench's settings stayed within 0.2 ps of a run at a 10 ps limit.

The second table runs the first 300 ns. The fdiv delay is the time from the divider model's edge,
found from the integrated phase, to the buffered fdiv edge, over the 29 edges; a wide spread means
that the solver stepped across the divided ramp. The last two columns compare with the run named.

| Setting | fdiv delay (ps) | Against | Largest edge difference (ps) | Output phase difference at 295 ns (ps) | CPU (s) |
|---|---|---|---|---|---|
| bench: 100 ps limit, trtol 7 | 206.4 to 236.4 | 50 ps limit | 18.2 | 12.3 | 108.6 |
| 50 ps limit | 209.6 to 217.2 | | | | 152.1 |
| gated copies, 100 ps limit, trtol 10 | 205.6 to 225.3 | 50 ps limit | 14.4 | −1.2 | 163.7 |
| gated copies, 200 ps limit, trtol 20 | 176.4 to 244.1 | row above | 31.9 | −0.3 | 120.5 |
| gated copies, 200 ps limit, trtol 20, 100 fF before the fdiv buffer | 269.5 to 318.3 | | | | 127.3 |
| gated copies, 200 ps limit, trtol 20, Gaussian of the divided phase on 1 pF | 181.6 to 243.8 | | | | 125.0 |
| gated copies, 1 ns limit, trtol 7 | 134.7 to 213.0 | | | | 192.7 |
| gated copies, 1 ns limit, trtol 20 | −218.8 to +213.9 | 500 ps limit, trtol 10 | 413 | 101 | 127.2 |
| gated copies, 1 ns limit, trtol 20, 2.5 GHz sine gated round each divided edge | −225.4 to +214.8 | | | | 115.4 |
| break points every 250 ps from 1.2 ns before to 1.7 ns after each reference edge, 1 ns limit | 206.9 to 220.0 | | | | 123.9 |

No setting saved CPU without losing the divided edge. Above 100 ps the solver steps across the
divided ramp, one output cycle wide, and the truncation check accepts the step; the gated sine was
aliased by the long steps before its window opened. The break points held the edge but added points
of their own. Gated copies at the 100 ps limit make the PFD's edges right and cost 1.5 times the CPU.
The bench keeps the 100 ps limit without them, and `--settle-sense` turns them on.

The whole 4 µs settling run was then made at the 50 ps limit and compared with the CI run of commit
8fa42b6, whose settling deck it is. Both figures come from the bench's own measurement.

| Setting | freq_error_ppm | 1 µs means from 0.5 µs in 0.5 µs steps (ppm) | Largest divided-edge difference | Output phase difference at 1, 2, 3 and 4 µs (ps) | CPU (min) |
|---|---|---|---|---|---|
| bench: 100 ps limit (CI run of 8fa42b6) | 9.445 | 11.43, 22.05, 34.42, 22.66, 14.58, 9.44 | | | 27.0 (its log, on the CI machine) |
| 50 ps limit | 2.393 | 14.73, 18.08, 11.54, 8.84, 6.29, 2.39 | 18.2 ps in the first 300 ns, 33.3 ps over 4 µs | −15.5, −11.7, +1.8, −10.0 | 28.1 |
| gated copies (`--settle-sense`), 100 ps limit | 1.538 | 13.07, 19.19, 12.35, 6.64, 0.83, 1.54 | 18.4 ps in the first 300 ns, 23.5 ps over 4 µs, against the 50 ps run | +3.5, +2.7, +4.9, +8.7 against the 50 ps run | 41.8 |

The lock figure at tt moves by 7.05 ppm when the step is halved, so the bench's lock figures carry
an error of that order from the step alone, against a 10 ppm limit. The 50 ps run and the run with
the gated copies end within 0.86 ppm of each other, but their 1 µs means differ by up to 5.5 ppm
earlier on and their divided edges by up to 23.5 ps, because the fdiv buffer's delay still spreads
over 43 ps with the copies at 100 ps (195.6 to 238.4 ps) against 10 ps at 50 ps. The copies took
130,089 time points and 29,288 rejected ones, against 89,918 and 2,834 at 50 ps, so they cost more
than halving the step and bought no more. The settling run is not converged in the step at the
bench's settings, and no setting tried is both converged and cheaper; the review-L1-loop-cpu row
stays open with these attempts.

## Loop bench at ff after run 16

Run 17 is `signoff sim signoff/synth.toml loop --corner ff -j 1` on this branch (the bench's settings
unchanged), on a machine shared with other engineers' simulations. The model part took 3.95 CPU
minutes (pump 2.92, oscillator 0.21, divider 0.46, filter 0.36) and the preset run 3.52: 2394.584 MHz
at vtune 0.8490 V and 2396.386 MHz at 0.8749 V, a gain of 69.7 MHz/V and a preset of 0.9295 V, as in
run 16. The settling run went at about 100 ns a minute, which would have ended about 44 minutes after
the bench started, past its 40 minutes, so it was stopped at about 0.5 µs and its deck was run to the end
outside the bench. The bench therefore ended without figures, and the ten-cycle run finished inside it.

| Run | Figure | CPU (min) |
|---|---|---|
| ten cycles (inside the bench) | counts 24 24 24 25 22 25 24 25 22 26, equal to the model's moduli; divided clock 232.0 ps late on average; C1 +1.555 mV, the right sign; power_mw 14.87 at 1.89 V | 10.43 |
| settling run (the bench's deck, outside it) | freq_error_ppm 6.855; 1 µs means from 0.5 µs in 0.5 µs steps 7.02, 23.90, 16.83, 10.10, 3.84, 6.86 ppm; phase step 165.7 ps; fdiv delay 157.7 to 202.3 ps | 37.2 |

So lock at ff has a figure, 6.86 ppm against 10 ppm, from the settling run outside the bench, with
the step error of several ppm that the tt runs above show. model_agreement at ff has none, because
the comparison runs inside the bench after the settling run.

## Loop bench at tt after run 16

Run 18 is `signoff sim signoff/synth.toml loop --corner tt -j 1` on this branch (the bench's settings
unchanged), started while two other settling runs of this study and other engineers' simulations
shared the machine. It took 30 minutes of wall time.

| Run | Figure | CPU (min) |
|---|---|---|
| model part | pump 2.42, oscillator 0.16, divider 0.37, filter 0.10 | 3.05 |
| preset | 2401.840 MHz at vtune 1.0685 V, 2403.767 MHz at 1.0950 V, gain 72.7 MHz/V, preset 1.0459 V | 2.60 |
| settling run | freq_error_ppm 1.502; 1 µs means from 0.5 µs in 0.5 µs steps 21.16, 23.03, 33.12, 19.12, 14.59, 1.50 ppm; phase step 199.7 ps; fdiv delay 197.7 to 238.3 ps | 22.38 |
| ten cycles | counts 24 24 24 25 22 25 24 25 22 26, equal to the model's moduli; divided clock 219.3 ps late on average; C1 +1.764 mV, the right sign; power_mw 12.718 | 9.70 |
| comparison | agreement_pct 35.70, largest difference +71.3 ps at cycle 127 | |
| bench | `cpu_minutes` | 37.78 |

lock_typical and lock read 1.502 ppm against 9.445 ppm in the CI run of 8fa42b6. The circuits are the
same; the preset differs (1.0459 V and 72.7 MHz/V against 1.0485 V and 77.8 MHz/V) since the divider's
flops are set in the preset run, so the settling deck differs slightly. With the 1 µs means wandering
by 20 to 30 ppm and the step error of 7 ppm above, neither figure shows lock to better than about
10 ppm; the last window alone decides whether the row is met.

## Loop bench on the extracted pump

Run 19 is `signoff sim signoff/synth.toml loop --corner tt -j 1` at commit ce5fb7e, the first with the pump
drawn and extracted and its switch drivers resized, on a machine that also ran a model bench, a pump_cal
bench and a pump bench beside it. The model part picked band 9 and trim code 17. The preset run read
2401.824 MHz at vtune 1.0687 V and 2403.752 MHz at 1.0946 V, a gain of 74.2 MHz/V and a preset of 1.0467 V
(3.45 CPU minutes), and the ten cycles took 12.05 CPU minutes (9.70 on the schematic pump, run 18).

| Figure | Run 18, schematic pump | Run 19, extracted pump |
|---|---|---|
| freq_error_ppm (settling run) | 1.502 | 16.558, **unmet** |
| power_mw (ten cycles) | 12.718 | 12.757 |
| counts, correction | equal to the model's moduli, C1 +1.764 mV | no count error, C1 +1.494 mV for +221.8 ps of lag |
| agreement_pct | 35.70 | 40.52 |
| bench CPU (min) | 37.78 | 54.26 |

The lock figure moved from 1.5 to 16.6 ppm. The settling run itself carries about 7 ppm of step error at
tt (section "Step error of the settling run"), so this run does not tell how much of the change is the
extracted pump's.

## Settling run from steady state

From commit b433a4f the settling run starts in steady state (design review P2, P3, Q1 and Q2). C1, C2
and vtune start at the preset vctrl, the modulator's moduli start at its 1081st output, and the
reference starts at the deck's own zero-charge lag. Two open-loop runs of the same deck (oscillator at
the target, pump output through a meter, 16 cycles read) give the mean charge a cycle at two trial lags
40 ps either side of the lag that cancels the modulator's mean phase over those cycles. The zero of the
line through them is moved to the 118 cycles before the step by the model's pump curve, taken at the
run's vctrl and trim code. The lock figure is the mean frequency over 0.2 to 1.2 µs. The reference
then steps 200 ps early at the first edge after 1.2 µs, and the run ends at 2.5 µs. The model runs
from its own zero-charge lag over the same cycles, with the run's fitted line (its gain and its
frequency at the run's vtune), the pump curve at the run's vctrl and code, the filter's AC run there,
and the run's median delay from the divider model's edge to the buffered fdiv as its divider delay.
agreement_pct is the largest difference over the 130 cycles after the step, each trajectory less its
own mean over the 100 cycles before it, in per cent of the step. The ten cycles on the whole transistor
netlist are unchanged, 200 ps from lock, and their count and correction are now rows at every corner.

The bench's runs share its three slots: the preset first, then the blocks (pump and filter at the
preset vctrl) and the two open-loop runs, with the ten cycles queued behind them, then the settling
run. Every run below is `signoff sim signoff/synth.toml loop --corner C -j 1` with LOOP_PARALLEL_RUNS as
shown, on a machine that other simulations loaded to about 6 on 8 cores, so the CPU figures carry
contention. Run 20 simulates Magic's extraction of the pump as it is; runs 21 and 22 follow the merge
of main (commit 96babe3), whose netlist merges the extraction's parallel fingers (102 MOS devices in
place of 391).

| Run | Commit | Corner | lock (transistors) | Model, same window and start | agreement_pct | count_errors | correction_right | power_mw | Start lag (deck / model) |
|---|---|---|---|---|---|---|---|---|---|
| 20 | b433a4f, 3 runs side by side | tt | −4.703 ppm | +0.952 ppm | 16.94 (largest −33.9 ps at cycle 215) | 0 | 1 (C1 +1.494 mV for +221.8 ps) | 12.757 | −526.10 / −480.57 ps |
| 21 | 96babe3, merged fingers, 2 side by side | ff | −10.228 ppm, **unmet** | +3.853 ppm | 27.00, **unmet** (largest −54.0 ps at cycle 184) | 0 | 1 (C1 +1.530 mV for +244.4 ps) | 14.907 at 1.89 V | −473.26 / −482.19 ps |
| 22 | bd8f5cc, merged fingers, no hold in the settling deck, 3 side by side | ff | −7.656 ppm | −0.236 ppm | 14.96 (largest −29.9 ps at cycle 193) | 0 | 1 (C1 +1.530 mV for +244.4 ps) | 14.907 at 1.89 V | −473.56 / −482.19 ps |

| Run | Corner | preset | offset0, offset1 | blocks (pump, filter) | settle | cycles | Bench (`cpu_minutes`) | Wall |
|---|---|---|---|---|---|---|---|---|
| 20 | tt | 4.76 | 2.47, 2.37 | 2.60, 0.25 | 29.64 | 17.61 | 59.77 | 38.5 min |
| 21 | ff | 4.82 | 3.43, 3.08 | 2.22, 0.51 | 34.15 | 16.79 | 65.07 | 46.5 min |
| 22 | ff | 4.37 | 2.68, 2.51 | 1.95, 0.48 | 34.32 | 14.25 | 60.62 | 42 min |

Run 20 read the open-loop charges +1.444 fC a cycle at −527.8 ps and +6.622 fC at −447.8 ps, a zero at
−550.16 ps over the 16 cycles, against −504.62 ps for the model's pump curve over the same cycles, so
the deck's zero-charge lag lies 45.5 ps from the pump bench's (its fdiv and reference buffer delays
differ from the bench's estimates of 215 and 110 ps, and its wires differ). The preset read
2401.824 MHz at vtune 1.0687 V and 2403.752 MHz at 1.0946 V, 74.2 MHz/V and a preset of 1.0467 V. The
divided edges followed the divider model by 197.7 to 237.9 ps (median 216.4 ps). The model's filter
fit at 1.047 V had its zero at 134.3 kHz, poles at 4.16 and 65.4 MHz and 70.24 pF in all. Over the 100
cycles before the step the two trajectories differ by up to about 11 ps, and after it by up to
33.9 ps.

Run 21's preset read 2399.264 MHz at vtune 0.9087 V and 2401.006 MHz at 0.9352 V, 65.7 MHz/V and a
preset of 0.9229 V, between its plateaus (the ff guess is now 0.91 V; run 17's plateaus at 0.85 and
0.875 V had put the preset 55 mV beyond them, at 70.3 MHz/V). Its open-loop runs read −2.491 fC a cycle
at −527.8 ps and +4.234 fC at −447.8 ps, a zero at −498.21 ps against the model's −507.14 ps. The
divided edges followed the divider model by 157.8 to 202.1 ps (median 174.6 ps). The filter fit at
0.923 V had its zero at 181.9 kHz and poles at 5.03 and 74.9 MHz, with 62.57 pF in all.

The ten cycles and the counts are the same at both corners: 24 24 24 25 22 25 24 25 22 26, equal to the
model's moduli, and C1 moves up while the divided clock lags.

### Half the step at tt

The pair that decides whether the settling run's step is converged was taken from run 20's own decks.
Its two open-loop decks and its settling deck were run again at a 50 ps limit, one at a time outside the
bench, beside run 21 (three ngspice runs at most), with the same fitted line, blocks and modulator
sequence. The open-loop zero was found afresh at 50 ps and moved by the same model pump curve, and the
figures were taken by the bench's own functions (the same script reproduces run 20's figures from its
records at 100 ps).

| Step limit | Open-loop charges (fC a cycle at −527.8 / −447.8 ps) | Deck's zero over 16 cycles | Start lag | lock | Model | agreement_pct | fdiv delay | settle CPU (min) |
|---|---|---|---|---|---|---|---|---|
| 100 ps (run 20) | +1.444 / +6.622 | −550.16 ps | −526.10 ps | −4.703 ppm | +0.952 ppm | 16.94 | 197.7 to 237.9 ps | 29.64 |
| 50 ps | −0.949 / +4.279 | −513.32 ps | −489.26 ps | +5.954 ppm | +0.952 ppm | 6.45 | 208.5 to 218.2 ps | 42.08 (open-loop runs 2.99 and 3.22) |

Halving the step moved lock by 10.66 ppm, against the tenth of its limit (1 ppm) that a converged step
allows, and agreement_pct by 10.5 points, against 2. The settling run is not converged at 100 ps, and
both figures at that step carry an error of about their own size. At 50 ps the deck's zero-charge lag
moved by 36.8 ps and the spread of the fdiv buffer's delay fell from 40 to 10 ps, as in the earlier
step study (section "Step error of the settling run"): the PFD's gates switch within one or two long
steps. Whether 50 ps is itself converged would take a run at 25 ps, which was not made.

### The vctrl hold in the settling deck

Runs 20 and 21 and the half-step run held vctrl through a kit transmission gate for their first 10 ns,
as the whole-netlist runs do. The settling deck's tank does not oscillate, so nothing pulls vctrl at its
start, and the gate's own charge kicked vctrl as it opened: −9.3 mV at 11 ns in run 21, about 20 fC,
which leaves about 0.3 mV on the 70 pF of the filter, or about 9 ppm of frequency that the loop must
take out over the zero's time constant while the lock window runs. A 60 ns run of run 21's settling
deck without the gate (one run outside the bench, 0.9 CPU minutes) kept vctrl and vtune at 0.92291 V
until the first divided edge, and the output phase at 59 ns differed from run 21's by 2.3 ps. The model
cannot follow that kick: it started run 21's comparison at the vtune of the first divided edge, 5 mV
below the preset. The settling deck has no hold from commit bd8f5cc on, and run 22 is the first bench
run without it.

Run 22 is run 21 without the hold. Its open-loop runs read −2.601 and +4.494 fC a cycle (zero
−498.51 ps), the divided edges followed the divider model by 154.7 to 202.2 ps, and the model, now
started at the preset vtune, read −0.24 ppm. Lock moved from −10.23 to −7.66 ppm and agreement_pct from
27.00 to 14.96 %. ss and tt were not run after the hold was removed, and ss was not run in this form
at all, for lack of time.

## The settling run at 50 ps with chgtol 0.1 fC, on the PFD's charge path

### Scratch runs of the ff settling deck

The settling deck of the ff loop bench in the CI run of db2657a (clean clone, merged extraction, start
lag −473.56 ps) was run for its first 300 ns outside the bench, several at once on the 8-core machine,
with only the settings below changed. The PFD is either the whole `pfd` cell or, from this change on,
`pfd_core` with the lock window's input pins as capacitors (1.64 fF on each flip-flop clock, 1.68 fF
on each flip-flop output; the kit's Liberty at tt). Each run is compared with a reference run: the
largest and mean difference of the divided (fdiv) edges, and the differences of vctrl and of the
output phase (theta) at the time given. CPU is ngspice's own analysis time.

| Run | PFD | Limit | chgtol | Time points | CPU (s) | Against | fdiv edges: largest / mean (ps) | vctrl (mV) | Output phase (ps) |
|---|---|---|---|---|---|---|---|---|---|
| a, the bench as it was | whole cell | 100 ps | default (10 fC) | 4,343 | 90.1 | | | | |
| b | charge path | 100 ps | default | 4,010 | 42.4 | r2 at 120 ns | 30.7 / 9.5 | 0.85 | 0.11 |
| c | charge path | 100 ps | 0.1 fC | 8,623 | 84.8 | r2 at 120 ns | 14.9 / 3.8 | 0.83 | 0.63 |
| d, the bench now | charge path | 50 ps | 0.1 fC | 11,044 | 96.1 | r2 at 120 ns | 3.4 / −0.4 | −0.15 | 0.08 |
| e | charge path | 25 ps | 0.1 fC | 15,943 | 133.3 | r2 at 120 ns | 0.7 / 0.4 | 0.03 | 0.16 |
| f | whole cell | 100 ps | 0.1 fC | 15,595 | 232.1 | | | | |
| f2 | whole cell | 50 ps | 0.1 fC | 17,243 | 256.3 | e at 299 ns | 3.3 / −0.5 | −0.05 | −0.92 |
| d against e | | | | | | e at 299 ns | 3.7 / −0.6 | 0.13 | −0.69 |
| b against e | | | | | | e at 299 ns | 35.3 / 9.5 | 1.78 | −2.38 |
| r | charge path | 5 ps | default | 24,140 | 128.6 | r2 at 120 ns | 0.01 / 0.00 | −0.004 | 0.002 |
| r2 | charge path | 5 ps | 0.1 fC | 24,232 | 132.0 | | | | |

At the default chgtol the truncation check does not see the PFD's gates switch, whatever the step
limit (b): the divided edges stray by up to 30 ps. At 0.1 fC and 100 ps they still stray by 15 ps,
because the solver steps across the divided ramp (c). At 0.1 fC and 50 ps (d) the run stays within
3.7 ps of the edges and 0.7 ps of the output phase of a run at 25 ps, and within 3.4 ps of the edges
of a run at 5 ps. The whole cell gives the same run (f2 against d: 0.18 mV and 0.23 ps apart at
299 ns) at 2.7 times the CPU. Eight copies of run c at once took 118 to 153 s each against 84.8 s
for one beside four others, so a full machine slows each run by about a factor of 1.7.

### Half the step at tt

The loop bench at tt on this tree (`signoff sim signoff/synth.toml loop --corner tt`) and the bench
loop_settle_half_step (`signoff sim signoff/synth.toml loop_settle_half_step --corner tt`, the same
bench in its settle form at a 25 ps limit) ran at the same time, beside other runs, with at most
seven ngspice runs on the machine.

| Step limit | Open-loop charges (fC a cycle at −527.8 / −447.8 ps) | Deck's zero over 16 cycles | Start lag | lock | Model | agreement_pct | Largest difference after the step | fdiv delay | settle CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| 50 ps (the bench) | −0.282 / +4.990 | −523.55 ps | −499.87 ps | +2.651 ppm | +0.507 ppm | 2.44 | +4.9 ps at cycle 202 | 207.9 to 213.0 ps | 15.52 (open-loop runs 1.45 and 1.50) |
| 25 ps | −0.216 / +5.048 | −524.55 ps | −500.86 ps | +2.706 ppm | +0.507 ppm | 1.73 | +3.5 ps at cycle 201 | 211.1 to 212.5 ps | 18.74 (open-loop runs 1.87 and 1.70) |

Halving the step moved lock by 0.055 ppm, inside the tenth of its limit (1 ppm), and agreement_pct by
0.71 points, inside 2. The settling run is converged in its step at 50 ps and chgtol 0.1 fC. The
deck's zero-charge lag moved by 1.0 ps and the fdiv buffer's delay spread by 5.1 and 1.4 ps. The rest
of the tt bench: preset run 2.18 CPU minutes, the ten cycles 7.92 (counts equal to the model's moduli,
divided clock 214.5 ps late on average, C1 +1.535 mV, the right sign, 12.75 mW), model pump deck
0.62; 29.38 CPU minutes in all, against 45.06 in the CI run of db2657a.

## Routed P delay

The loop runs now take the modulus bits' delay after fdiv from the routed logic (`flow/p_delay.txt`,
written by `make flow` from the flow run of commit 04e6eb3, `runs/flow.md`), in place of the
register's bare clock-to-Q. The delays are 1.173 ns at tt, 2.265 ns at ss (the latest arrival at the
slow Liberty) and 0.621 ns at ff (the earliest at the fast one), against 0.20, 0.30 and 0.15 ns
before. The deck's buf_2 on fdiv and on each P bit add their own delay on top of these.

`signoff sim signoff/synth.toml loop --corner ss --out build/sim_loop_ss` on commit d962da2, with
the merged extracted pump, gave count_errors 0 and correction_right 1 in the ten cycles on
transistors, lock 3.77 ppm and model agreement 1.34 % in the settling run, and 11.31 mW, in 22.06 CPU
minutes. The CI run of 73f07b5, with the bare clock-to-Q, gave 3.32 ppm and 1.29 % at ss. The loop at
tt and ff with the routed delay was not run outside CI.

## Whole transistor loop at ss and ff

`make loop-full CORNER=ss` and `make loop-full CORNER=ff` (`signoff sim signoff/synth.toml loop_full
--corner C`) were started side by side on commit 82d3243, outside CI, on a machine that also ran the
flow, the logic bench and two CI runs. The runs still take the register's bare clock-to-Q as the P
delay (0.30 ns at ss, 0.15 ns at ff), since they were started before the routed delay was applied.
Every block is transistors and the pump is its merged extraction. Lock is the mean output frequency
over the last microsecond of the 4 µs run.

| Corner | Lock (ppm) | Power (mW) | vctrl at the end (V) | Preset vctrl (V) | Mean step (ps) | CPU (min) |
|---|---|---|---|---|---|---|
| ss | +2.44 | 11.30 | 0.8901 | 0.8971 | 7.56 | 191.6 |
| ff | +1.68 | 14.86 | 0.9138 | 0.9229 | 6.43 | 242.6 |

The split form on the same pump, in the CI run of b85112c with the routed P delay, gave 3.77 and
1.78 ppm over 0.2 to 1.2 µs of the settling run at ss and ff, and 11.31 and 14.91 mW over the ten
cycles on transistors. The whole loop closed 7.0 mV (ss) and 9.1 mV (ff) below its open-loop preset.
The whole loop at tt was not run again after the repairs.

## The loop with the chip's pin sources

From commit c8cbe16 the ten-cycle deck drives ref_in through the pin sources' reference (a 100 ps PWL
through two kit inv_2), and the settling deck drives both PFD pins as the chip does, fdiv through the
TSPC output stage with the top level's load. The divider's TSPC states at the operating point are
.nodeset guesses (design notes). CI runs of c8cbe16 and 54090aa on a clean clone:

| Corner | Lock (ppm) | model_agreement (%) | Power (mW) | Ten-cycle lag (ps) | Open-loop zero (ps) | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 1.016 | 1.59 | 13.61 | 216.5 | −498.5 | 9.45 to 10.12 |
| ss | 0.277 | 1.31 | 12.11 | 205.0 | −527.1 | 8.70 to 9.05 |
| ff | 2.063 | 3.42 | 15.83 | 219.1 | −467.0 | 10.78 to 12.45 |

Every cycle counted right and each correction had the right sign. The CI run of 3c3c112, with the
divider's states forced, stopped in the ten-cycle run's operating point at ff.

## P timing in the ten-cycle run at ss

The flow's record puts the routed P outputs 41 ps inside the divider window's late edge at the slow
corner (`runs/flow.md`, run 5). To see where P falls in the loop itself, the ten-cycle deck that the
CI run of 54090aa rendered at ss (`build/signoff/synth/spec/loop/ss/loop/cycles/cycles.sp` of that
clean clone, with its own start-up file) was run again with p3 to p0 and fdiv_buf saved as well, 118 s
of CPU. Each P bit's 50 % crossing was timed from the 50 % rise of the top-level fdiv before it.

| Figure | ss |
|---|---|
| P changes timed | 17, over the eleven fdiv rises after reset |
| P change after the fdiv rise, earliest / latest (ns) | 2.684 / 2.719 |
| Divider bench's late bound at ss (ns) | 2.521, its last passing probe (CI run of 54090aa) |
| count_errors of the same ten-cycle run | 0 |

So in the deck P changes 163 to 198 ps after the divider bench's late bound, and every divided cycle
still counted its modulus. The two do not contradict each other: the divider bench's late search at ss
passed at +2.02 and +2.52 ns and ran no probe past that (its first failing value, 3.0 ns, is a starting
assumption of the search, not a run), so the window's late edge at ss is only known to lie after
2.52 ns, and this run shows it after 2.72 ns on the top-level fdiv. The deck's P is later than the
routed P by the buf_2 that it puts on fdiv and on each P bit (`scripts/loop_bench.py`,
BRIDGE_HALF_EDGE_S), so the chip's P sits between 2.47 ns (routed) and these figures. Where the late
edge really lies at ss was not searched; a probe past 2.72 ns in the divider bench would bound it.
