# Loop bench runs

Each row is one run of the loop bench (`scripts/loop_bench.py`) through `signoff sim signoff/synth.toml
loop --corner C`, on the schematic. From run 8 on, the bench makes three ngspice runs, each in its own
folder on one thread. The open-loop preset run of the whole transistor netlist comes first. The
settling run and the ten-cycle run then run side by side.

| Run | Circuit | Length | What it gives |
|---|---|---|---|
| preset | whole transistor netlist, vctrl held by a bench source at two plateaus | 32 ns at 8 ps | frequency against mean vtune at each plateau, the preset vctrl, the first divided edge |
| settle | bias, PFD, pump, filter and the oscillator's tuning input on transistors; d_osc and divider model | 4 µs at up to 100 ps | freq_error_ppm over the last microsecond, the phase-step response |
| cycles | whole transistor netlist, vctrl held for the first 10 ns | 115 ns at 8 ps | counts against the model's moduli, the correction's sign, power_mw |

Runs 1 to 7 had a 300 ns preset with plateaus of 150 ns, a settling run whose d_osc read vctrl and
drove a 2.4 GHz analog node, and two ten-cycle runs with the reference 200 ps ahead and behind.
CPU is the sum over the bench's ngspice runs.

## Whole transistor loop

The whole transistor loop at tt was run for 4 µs from commit b99c38c, outside the bench. It took
155.6 minutes of CPU for 581,118 time points, a mean step of 6.88 ps against the preset run's
6.87 ps. It settled at vctrl 0.8955 V against the preset's 0.8966 V, 43 ppm apart, with 3.07 ppm
over its last microsecond and 12.5 mW. The open-loop preset therefore does not miss the closed loop
by 1000 ppm, as the design notes had said; that offset is not in the present design.

The same run showed a start-up fault of the bench. vctrl fell 48 mV in the first 50 ns while the
tank's swing built up and the tuning input took charge, and the loop then rang for 2 µs (+685 ppm at
0.6 µs, −163 ppm at 1.4 µs). Every loop run from run 8 on holds vctrl for its first 10 ns.

At about 2.6 hours of CPU a corner the whole loop is over the 30 minutes a corner that the
specification allows for one run, so CI uses the two-run form. `make loop-full` runs the whole loop
at tt outside CI with the new start.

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
