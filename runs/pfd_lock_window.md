# PFD lock window

The lock window is the delay from each PFD flip-flop's clock (clkup, clkdn) to the clock of the flip-flop that samples its Q (up_late, dn_late). A pulse that is still high at that moment reads as late. The window must pass the modulator's phase spread in lock at fraction 1/512, about 0.86 ns of lateness on either side, at its shortest corner, and must flag a pulse 2.5 ns late at its longest.

Every figure here comes from the schematic (kit cells from the kit's SPICE, estimated wire loads), with the PFD bench's drivers and pump-gate loads. The thresholds come from scratch transients of the bench netlist in which each reference cycle has its own fdiv offset (0.1 ns steps, then 0.05 ns steps near the threshold, UP and DN cycles interleaved), run with ngspice at a 20 ps maximum step. They are the lateness of fdiv behind the reference (UP) or of the reference behind fdiv (DN) at which the flag first reads 1. The bench itself checks four points of this curve in one transient (`window_min_pass`).

## Starting point: two dlygate4sd3_1

| Corner | Window (ns) | Flags |
|---|---|---|
| tt | 0.76 | up_late and dn_late set in every cycle, even at zero phase |

The window was shorter than the flip-flop's own pulse. At zero phase, qup falls 0.73 ns after clkup at tt (clock-to-Q 0.27 ns plus the reset path), so the sample always found Q high.

## Delay of the candidate cells

A chain on the window clock was timed at each corner (one 5 ns transient, 10 ps maximum step). Delay is for one cell driving the next.

| Corner | dlygate4sd3_1 (ns) | clkdlybuf4s50_1 (ns) | dlymetal6s6s_1 (ns) | qup fall after clkup at zero phase (ns) |
|---|---|---|---|---|
| tt | 0.376 | 0.371 | 0.145 | 0.73 |
| ss | 0.297 | 0.488 | 0.203 | 1.02 |
| ff | 0.271 | 0.282 | 0.113 | 0.57 |

dlygate4sd3_1 is faster at ss (125 °C) than at tt, while the flip-flop's reset path is slower. A chain of dlygate4sd3_1 alone therefore has its shortest window exactly where the pulse is longest. clkdlybuf4s50_1 tracks the flip-flop.

## Attempt 1: dlygate4sd3_1 and five clkdlybuf4s50_1

The first dlygate4sd3_1 stays, so that the load on clkup and clkdn does not change and the transfer curve stays as it was.

| Corner | Window (ns) | UP flagged from (ns late) | DN flagged from (ns late) |
|---|---|---|---|
| tt | 2.27 | 1.5 to 1.6 | 1.4 to 1.5 |
| ss | 2.79 | 1.7 to 1.8 | 1.6 to 1.7 |
| ff | 1.71 | 1.1 to 1.2 | 1.0 to 1.1 |

The lock spread passes at every corner, but at ff only by 0.14 ns.

## Attempt 2: one dlymetal6s6s_1 added (adopted)

| Corner | Window (ns) | UP flagged from (ns late) | DN flagged from (ns late) | CPU of the scratch sweep (s) |
|---|---|---|---|---|
| tt | 2.42 | 1.65 to 1.70 | 1.55 to 1.60 | 160 |
| ss | 3.00 | 1.90 to 1.95 | 1.80 to 1.85 | 158 |
| ff | 1.83 | 1.25 to 1.30 | 1.15 to 1.20 | 172 |

The lock spread passes with 0.29 ns to spare at ff, and a pulse 2.5 ns late is flagged with 0.55 ns to spare at ss. A dead pump whose residue r moves the phase by r × 10 ns a cycle leaves the window within 1024 cycles when r exceeds the threshold over 10.24 µs: 127 ppm at ff, 166 ppm at tt and 190 ppm at ss, against about 150 ppm in the plan.

## Pump switch-on

The reset pulse must outlast the time that the pump takes to reach its current, or small phase errors fall into a dead zone. A scratch transient of the PFD, the pump at code 16, the filter and the bias block, with out held at 0.85 V through 100 Ω and a 0 V source in series with the pump's output, gave the time from the PFD output's 50 % point to 90 % of the static current.

| Corner | UP static (µA) | UP on (ps) | DN static (µA) | DN on (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 61.0 | 120 | 66.3 | 110 | 94 |
| ss | 49.9 | 162 | 52.9 | 156 | 93 |
| ff | 77.2 | 95 | 83.6 | 84 | 98 |

At ss the UP current first flows backwards (−144 µA peak, the switch's gate charge) and then overshoots to 82 µA before it settles, so the 90 % point is reached after the overshoot starts.

## Bench

The rows read the PFD window bench (`benches/pfd_window.sp`): one 14 ns transient at zero phase for the reset pulse, and one 36 ns transient at a 20 ps maximum step in which UP is 2.5 and 0.86 ns late and then DN is 2.5 and 0.86 ns late. `signoff sim signoff/synth.toml pfd_window --corner tt` took 57 s of CPU and gave min_width_ps 255.19, max_width_ps 257.41, window_ns 2.420 and window_min_pass 1. The same lines, run inside the full PFD bench before they were split off (without the logic load on the late flags), gave window_ns 2.997 and 1.834 and window_min_pass 1 at ss and ff, with reset pulses of 345.6 to 348.4 ps at ss and 206.7 to 208.5 ps at ff. The full PFD bench (transfer curve and calibration mode) took 3.3 to 4.2 minutes a corner and no row reads it.
