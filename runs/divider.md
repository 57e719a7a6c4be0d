# Divider bench and divided-edge delay

Figures from the divider bench (`signoff sim signoff/synth.toml divider --corner C -j 1`) and the divider_delay bench (`signoff sim signoff/synth.toml divider_delay --corner tt -j 1`) on the schematic with junction areas and estimated wire loads. CPU is the `user` time of the `signoff sim` command, one thread, on the shared 8-core machine, where the same run varies by about 5 %.

## Bench CPU

The bench had taken about 8 CPU minutes a corner. Every transient was limited by its maximum step (1/40 of an input cycle), never by the error control, so the time went as the simulated length times the points per cycle. The modulus sweep needs 376 input cycles at each input frequency, and the P window needs a probe run for each offset tried.

| # | Change | CPU at tt (s) | errors | fdiv_high_min_ns | fdiv_low_min_ns | p_window_early_ns | p_window_late_ns | idd_ma | delay_ns |
|---|---|---|---|---|---|---|---|---|---|
| 0 | Bench of commit 5363826, 40 steps a cycle | 483 | 0 | 2.8370 | 2.8760 | −2.9836 | 2.0171 | 1.5211 | 0.8285 |
| 1 | Flop state held at the operating point, no separate operating point, shorter steady and probe runs, the +1 ns probe only when an answer rests on it, 20 steps a cycle | 189 | 0 | 2.8369 | 2.8760 | −2.9850 | 2.0154 | 1.5212 | 0.8329 |
| 2 | As 1 with 16 steps a cycle and the KLU solver | 152.5 | 0 | 2.8359 | 2.8751 | −2.9873 | 2.0165 | 1.5211 | 0.8358 |
| 3 | As 2 with a fixed 20 ps maximum step, on the TSPC cells of the next section, adopted | 165.4 | 0 | 2.8778 | 2.8346 | −2.9840 | 2.5167 | 1.5605 | 0.5477 |

From run 0 to run 2 every row figure moved by 3 ps or less at tt, and run 3 differs from them mainly through the TSPC change. At ff, with the TSPC cells of the next section, run 2's form miscounted moduli 17, 19, 21, 23 and 29 at 2.15 GHz, where its step was 29 ps, while the 2.8 GHz sweep at 22 ps counted right. A scratch deck of the 2.15 GHz sweep alone at ff counted every modulus right at 40 and 24 steps a cycle (12 and 19 ps), and miscounted again at 16 steps with P changed 0.5 ns after the fdiv rise rather than 0.25 ns before it, so the step and not the P timing is at fault. At 40 and 24 steps, and in the CI run of c97de85 with the earlier cells, the odd moduli at ff and 2.15 GHz still end about 11 ps earlier than the even ones (counts such as 16.976 and 18.025), so this corner is the divider's least settled. The adopted bench (run 3) takes a fixed 20 ps maximum step. The printed input-to-fdiv delay grew by 4.4 ps at 20 steps and 7.3 ps at 16 steps, which is the trapezoidal step's error on the CML edges, and it has no row. In run 0 the window search ran four probes (+1, −3, +2 and +2.5 ns), in runs 1 and 2 three (−3, +2 and +2.5 ns). The passing offsets form one interval, so both orders give the same window.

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

## Divided-edge delay against the modulus

The divider_delay bench drives the divider at 2.45 GHz, 50 steps an input cycle, through two cycles of 24, every modulus from 16 to 31 after the one below it, and then every ordered pair of the moduli 22 to 26 that the modulator uses in lock at fraction 1/512. P changes 0.3 ns after each expected fdiv rise, as it does from the register on fdiv. For each divided cycle the bench traces the fdiv rise back through clk3, clk2 and clk1 to the input edge that ends the cycle, and prints that delay and the delay of each stage.

First run, cells of commit 4df6555, tt (`signoff sim signoff/synth.toml divider_delay --corner tt -j 1`, 337 s of CPU):

| Modulus | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 to 31 |
|---|---|---|---|---|---|---|---|---|---|
| Delay (ps) | 826.6 | 825.9 | 827.5 | 827.2 | 826.5 | 826.3 | 826.5 to 826.6 | 826.4 | 824.6 to 824.8 |

The delay follows the modulus of the cycle that ends, not the one before it: modulus 22 gave 826.5 to 826.6 ps after each of 21 to 31 and 22 to 26. The spread was 2.92 ps over all moduli and 2.0 ps over 22 to 26, so every change of the modulus across 24 moved the divided edge by about 1.9 ps.

The stage delays (scratch sequence 24, 24, 23, 24, 22, 25, 16, 31, 18, 24, same bench otherwise) put it in the TSPC cells' clock edges. The clk2 to clk3 stage took 228.9 ps when p3 was high and 230.7 ps when it was low, and the clk1 to clk2 stage 207.8 ps against 208.9 and 209.6 ps at moduli 16 and 18. With p high a cell's z flop switches on its clock edge, and its switching nodes change the load that clock presents to the cell before it, whose output inverter (W 1 and 2 µm) then moves its edge. The mend is a stiffer clock driver in each TSPC cell, with the stage that drives its gate scaled alongside.

| # | TSPC output inverter, n and p (µm) | Stage driving it, n stack and p (µm) | Mean delay (ps) | Spread over 22 to 26 (ps) | Spread over the sequence (ps) |
|---|---|---|---|---|---|
| A | 1, 2 | 0.42, 0.84 | 825.6 | 1.89 | 2.86 |
| B | 2, 4 | 0.84, 1.68 | 613.0 | 1.04 | 1.49 |
| C | 3, 6 | 1.26, 2.52 | 540.9 | 0.64 | 0.91 |

C was adopted.

With C, the whole sequence at tt (`signoff sim signoff/synth.toml divider_delay --corner tt -j 1`, 339 s of CPU) gave 540.6 to 541.5 ps over every modulus, a spread of 0.92 ps, and 540.6 to 541.3 ps over every ordered pair of 22 to 26, a spread of 0.70 ps. The moduli 22 and 23 still end about 0.5 ps later than 24 to 26, now mostly in the last cell's own clk3 to fdiv stage (116.3 to 116.4 ps against 116.0 to 116.1 ps). The delay was not measured at ss or ff.

## Divider rows after the TSPC change

The bench as adopted (run 3 above) on the cells with C (`signoff sim signoff/synth.toml divider --corner C -j 1`), with the CI run of c97de85 on the earlier cells and the earlier bench for comparison:

| Corner | errors | fdiv_high_min_ns | fdiv_low_min_ns | p_window_early_ns | p_window_late_ns | idd_ma | delay_ns | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | 0 | 2.8778 | 2.8346 | −2.9840 | 2.5167 | 1.5605 | 0.5477 | 165.4 |
| ss | 0 | 2.8820 | 2.8311 | −2.9792 | 2.5206 | 1.6344 | 0.7012 | 140.3 |
| ff | 0 | 2.8762 | 2.8386 | −2.9853 | 2.5133 | 1.4264 | 0.4612 | 187.8 |
| tt, c97de85 | 0 | 2.8370 | 2.8760 | −2.9837 | 2.0171 | 1.5211 | 0.8285 | |
| ss, c97de85 | 0 | 2.8015 | 2.9099 | −2.9797 | 2.0217 | 1.5946 | 1.1431 | |
| ff, c97de85 | 0 | 2.8506 | 2.8624 | −2.9885 | 2.5118 | 1.3859 | 0.6679 | |

The late edge of the P window moved out from 2.0 to 2.5 ns at tt and ss with the stiffer clock drivers. The same cells with run 2's 16 steps gave at tt 2.8775, 2.8323, −2.9824, 2.5160, 1.5606 mA and 0.5545 ns in 161.5 s, and at ss 0 errors, 2.8823, 2.8298, −2.9780, 2.5205, 1.6345 mA and 0.7071 ns in 138.2 s.
