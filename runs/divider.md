# Divider bench and divided-edge delay

Figures from the divider bench (`signoff sim signoff/synth.toml divider --corner C -j 1`) and the divider_delay bench (`signoff sim signoff/synth.toml divider_delay --corner tt -j 1`) on the schematic with junction areas and estimated wire loads. CPU is the `user` time of the `signoff sim` command, one thread, on the shared 8-core machine, where the same run varies by about 5 %.

## Bench CPU

The bench had taken about 8 CPU minutes a corner. Every transient was limited by its maximum step (1/40 of an input cycle), never by the error control, so the time went as the simulated length times the points per cycle. The modulus sweep needs 376 input cycles at each input frequency, and the P window needs a probe run for each offset tried.

| # | Change | CPU at tt (s) | errors | fdiv_high_min_ns | fdiv_low_min_ns | p_window_early_ns | p_window_late_ns | idd_ma | delay_ns |
|---|---|---|---|---|---|---|---|---|---|
| 0 | Bench of commit 5363826, 40 steps a cycle | 483 | 0 | 2.8370 | 2.8760 | −2.9836 | 2.0171 | 1.5211 | 0.8285 |
| 1 | Flop state held at the operating point, no separate operating point, shorter steady and probe runs, the +1 ns probe only when an answer rests on it, 20 steps a cycle | 189 | 0 | 2.8369 | 2.8760 | −2.9850 | 2.0154 | 1.5212 | 0.8329 |
| 2 | As 1 with 16 steps a cycle and the KLU solver, adopted | 152.5 | 0 | 2.8359 | 2.8751 | −2.9873 | 2.0165 | 1.5211 | 0.8358 |

Every row figure moved by 3 ps or less. The printed input-to-fdiv delay grew by 4.4 ps at 20 steps and 7.3 ps at 16 steps, which is the trapezoidal step's error on the CML edges, and it has no row. In run 0 the window search ran four probes (+1, −3, +2 and +2.5 ns), in runs 1 and 2 three (−3, +2 and +2.5 ns). The passing offsets form one interval, so both orders give the same window.

The probe runs now end one cycle after the third count even if the first two counts are both 31, the most a half-read P can give, so no measure that decides a probe can run off the end of its run.

## Operating point at ff, 1.71 V, 125 C

The crossing ff_hot_low of `runs/crossings.toml` stopped in the operating point. A scratch deck of the bench's netlist at that crossing, with the sign-off start-up lines (`set ngbehavior=hsa`), gave:

| Case | Operating point |
|---|---|
| P = 16 (all p low) | dynamic gmin stepping failed, true gmin stepping converged |
| P = 24 (p3 high), as the steady and probe runs start | dynamic and true gmin and source stepping failed; the transient operating point ran 656 s of CPU without an answer |
| P = 24, ff at 27 C | converged by dynamic gmin stepping in 0.7 s |
| P = 24, ff at 100 C | failed as at 125 C |
| P = 24, tank inputs started at 90 degrees so that the CML clock is not balanced | failed |
| P = 24, 1 GΩ shunt on every node (`option rshunt=1e9`) | failed within 60 s, then the transient operating point |
| P = 24, `.nodeset` of every rail-level divider node from the tt operating point | failed |
| P = 24 and 16, `.ic` on the storage nodes of every flop (CML latch outputs, TSPC stage nodes) | converged in 0.7 s |

With its clocks static, each cell's flop loop is a ring with an odd number of inversions at DC, and the TSPC stage nodes are held only by leakage, which at 125 C in ff is large. The only DC solution is then a metastable point that the solver does not reach. The bench now holds the storage nodes at a logic state for the operating point with `.ic`, which releases them when each transient starts. The run at the crossing:

    signoff sim runs/crossings.toml divider --corner ff_hot_low -j 1 --out build/cross_divider

met every divider row in 139 s of CPU (table in `runs/crossings.md`).
