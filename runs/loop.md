# Loop bench runs

Each row is one run of the loop bench (`scripts/loop_bench.py`) through `signoff sim signoff/synth.toml
loop --corner C`, on the schematic. The settling run has the behavioural oscillator and divider fitted
to the open-loop preset run of the whole transistor netlist at the same corner and step, with the
bias, PFD, pump and filter on transistors. The ten-cycle runs have every block on transistors.
CPU is the sum over the bench's ngspice runs on one core.

## Whole transistor loop, CPU time

The open-loop preset run is the whole transistor netlist at the loop's 8 ps maximum step. It took
925 s of CPU for 0.3 µs at tt (run 1 below), so a 4 µs closed run of the same netlist needs about
925 × 4 / 0.3 = 12,300 s, or 3.4 hours a corner. That is over the 30 minutes a corner that the
specification allows for one run, so CI uses the two-run form: the settling run and the ten cycles
on transistors alone. `make loop-full` runs the whole form outside CI; it has not been run yet.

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

A first ff run, of the same design as runs 1 and 2, never left ngspice's transient operating point:
gmin and source stepping both failed under the `.ic` tank kick, and after 37 minutes the run was
stopped. The deck now shunts every node with 1 GΩ, with which source stepping converges.

Runs 5 to 7 are the loop bench inside one `.ci/run` on a clean clone of commit 2dffc8a, which took
47 minutes on 8 cores from 09:54 to 10:41 and ended SIGNOFF OPEN with exit 0. That is over the
30 minutes that CI aims at; the three loop corners run side by side and take about 35 minutes each.
