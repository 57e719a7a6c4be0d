# Logic through the OpenROAD flow

`flow/config.mk` takes `synth_logic` through the kit's stock OpenROAD flow on sky130hd, with
`flow/constraint.sdc`: both clocks at 8.0 ns (125 MHz), asynchronous to each other, a 5 % derate on
every cell and net at both corners, and the P outputs held to the divider's window. The flow repairs
the slow corner (`sky130_fd_sc_hd__ss_100C_1v60`) and the fast one (`sky130_fd_sc_hd__ff_n40C_1v95`)
together, with 0.2 ns of setup and 0.1 ns of hold margin. The kit has no slow Liberty at the
specification's 1.71 V, so the slow corner is the one at 1.60 V and 100 °C, whose lower supply slows
the cells more than the 25 °C that it lacks against 125 °C. `flow/corner_report.tcl` runs inside the
flow's final report, with the extracted parasitics loaded, and times each corner alone. The bench
(`scripts/flow_bench.py`, bench `flow`) reads its figures from that report, the flow's final SDC and
its detailed-route metrics, and times the routed logic once more at the typical Liberty for the loop
runs' P delay.

## P window

The divider bench reads P in a window from −2.98 to +2.51 ns about the fdiv rise, narrowest over tt,
ss and ff (`runs/divider.md`, "Divider rows after the TSPC change"). The SDC puts the late edge in the
P outputs' maximum output delay (8.0 − 2.51 ns) and the early edge in their minimum one (2.98 ns).
`make flow` writes the routed delays from the fdiv pin to the P pins to `flow/p_delay.txt`: the latest
at the slow Liberty for ss, the earliest at the fast one for ff and the latest at the typical one for
tt. The loop runs apply them, less half the bridge's 80 ps edge, in place of the register's bare
clock-to-Q of before. The bench prints how far the routed delays have moved from the recorded ones,
and row flow_p_delay_recorded holds that within 20 ps.

## Runs

Each run is the flow on 2 cores of the 8-core machine, with two whole-loop runs and other benches
beside it, so the times are loaded ones. Slack is the flow's own worst over both corners.

| Run | RTL | Setup slack after global routing (ns) | Final setup / hold slack (ns) | Route violations | CPU (min) | Result |
|---|---|---|---|---|---|---|
| 1 | commit 82d3243, 40 % utilisation | −3.94 | −3.35 / +0.13 | 0 | 56.5 | missed at slow: each modulator stage's loop and the bank search's deciding cycle |
| 2 | term as value and carry, clip flags from the carry-save form, bank search and lock detector with added pipeline cycles, 30 % utilisation | −0.01 | +0.22 / +0.11 | 0 | 34.7 | met, but the bank search's decisions fell three cycles later and the logic bench's bank_search_sweep_tt failed |
| 3 | every decision on its original cycle, started three times as the RTL changed: the fit summed a step at a time (−2.04 ns after the clock tree, a step of five operands), the lock detector's difference from the decoded count (−0.86 ns after the clock tree, the Gray decode mapped as a chain ahead of a subtraction), and the step written as one four-operand sum | −0.70 (the last start) | not run to the end | | | missed in the bank search's step, each start stopped once its slack was read |
| 4 | fit summed by parts from each cycle's edges, lock detector from the same edges, modulator sums through one carry-save stage (commit 04e6eb3) | +0.127 | +0.249 / +0.094 | 0 | 22.8 | met |

Runs 2 and 3 were stopped or superseded as the RTL changed. Run 4 is `python3 scripts/flow_bench.py
--record` on commit 04e6eb3, which wrote `flow/p_delay.txt`. It printed, with each corner timed alone:

| Figure | Slow (ss, 1.60 V, 100 °C) | Fast (ff, 1.95 V, −40 °C) | Typical (tt) |
|---|---|---|---|
| Worst setup slack (ns) | +0.249 | +1.750 | |
| Worst hold slack (ns) | +0.223 | +0.094 | |
| P setup slack against the window's late edge (ns) | +0.249 | +1.750 | |
| P hold slack against the window's early edge (ns) | +4.726 | +3.600 | |
| P arrival after the fdiv pin, latest / earliest (ns) | 2.265 / 1.747 | 0.764 / 0.621 | 1.173 latest |

The worst setup path at the slow corner is a P output. Its arrival is the clock tree (about 1.0 ns),
the register's clock-to-Q and the output buffer, so the P outputs come within 0.25 ns of the late
edge of the divider's window there. The bench took 22.8 CPU minutes, against the 6 of its share in
the CI budget. Global routing took 6.1 CPU minutes, 157 s of it in pin access on two threads, and
detailed routing 13.6, from the stage logs of the same run.

## Run 5: the trim to the nearest code

pump_trim gained one flop (the second half of each comparison) and a decrement in front of its trim
outputs. In the CI run of fe72175 on a clean clone the flow placed the logic again and row
flow_p_delay_recorded failed: the routed P delays had moved 207.5 ps from those recorded at 04e6eb3,
while every slack row was still met. `make flow` (`python3 scripts/flow_bench.py --record`) on the
same tree then gave the same figures to the last digit as that CI run and wrote `flow/p_delay.txt`
anew, 6 min 58 s and 11.73 CPU minutes on 2 cores of the 8-core machine, alone:

| Figure | Slow (ss, 1.60 V, 100 °C) | Fast (ff, 1.95 V, −40 °C) | Typical (tt) |
|---|---|---|---|
| Worst setup slack (ns) | +0.041 | +1.694 | |
| Worst hold slack (ns) | +0.305 | +0.140 | |
| P setup slack against the window's late edge (ns) | +0.041 | +1.694 | |
| P hold slack against the window's early edge (ns) | +4.790 | +3.637 | |
| P arrival after the fdiv pin, latest / earliest (ns) | 2.472 / 1.811 | 0.819 / 0.658 | 1.268 latest |

The worst setup path is still a P output: at the slow corner the clock tree takes 0.971 ns, the
modulator's p[3] register (sky130_fd_sc_hd__dfstp_2) 1.299 ns into 20 fF of wire to its output buffer,
and the buffer 0.200 ns (`report_checks` at the slow Liberty on the run's final database and
parasitics). With the new placement the P outputs come within 41 ps of the divider window's late edge
at the slow corner, against 249 ps before; the flow's repair margin of 0.2 ns was not reached after
routing. The loop runs apply the new delays from this record on.

## Run 6: the search word

registers gained the search word (the word plus a sixteenth, selected by pre through a two-flop
synchroniser on fdiv, with the modulator's word registered after the select) and bank_search a stored
reading and its flag. `signoff sim signoff/synth.toml flow --corner tt -j 2` on the tree after the
change routed the logic with no violation and met every slack row, and row flow_p_delay_recorded
failed: the routed P delays had moved 183.3 ps at the slow corner from those recorded in run 5. `python3
scripts/flow_bench.py --record` on the same tree then gave the same figures to the last digit and wrote
`flow/p_delay.txt` anew, 13.43 CPU minutes on 2 cores of the 8-core machine, alone:

| Figure | Slow (ss, 1.60 V, 100 °C) | Fast (ff, 1.95 V, −40 °C) | Typical (tt) |
|---|---|---|---|
| Worst setup slack (ns) | +0.224 | +1.741 | |
| Worst hold slack (ns) | +0.240 | +0.098 | |
| P setup slack against the window's late edge (ns) | +0.224 | +1.741 | |
| P hold slack against the window's early edge (ns) | +4.747 | +3.608 | |
| P arrival after the fdiv pin, latest / earliest (ns) | 2.289 / 1.767 | 0.773 / 0.628 | 1.186 latest |

The worst setup path at the slow corner is still a P output; the path was not traced further. The loop
runs apply the new delays from this record on.
