# Corner crossings

The sign-off corners tie process, supply, temperature and passives together: ss is slow, hot, at low supply with high R and C, and ff is fast, cold, at high supply with low R and C. The crossings below pull them apart, once, outside CI. Each block's shortest bench was run at each crossing with the same deck, rows and limits as in CI. The benches simulate the schematics, except that the pump bench simulates the pump's merged extraction, as it does in CI.

| Crossing | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | −40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| tt_rc_high | tt | 1.80 | 27 | high |
| tt_rc_low | tt | 1.80 | 27 | low |

The crossings are corners of `runs/crossings.toml`, which includes the project's configuration and with it the locked limits, and adds only these four corners. Each run was one bench at one crossing, for example:

    signoff sim runs/crossings.toml bias --corner ss_cold,ff_hot_low,tt_rc_high,tt_rc_low -j 1 --out build/cross_bias

The outbuf bench ran with `--samples 0`, so its duty cycle is the nominal one without mismatch.

## Bias

Each output of the bias block is the sum of two cores over res_high_po. A weak-inversion PTAT core
puts n·VT·ln 8 across its resistor, and a gate-source core puts the gate-source voltage of an lvt
nfet across its own, so the two halves have opposite temperature slopes. Both currents go as 1/R,
and each output takes an equal share of each.

`signoff sim signoff/synth.toml bias --corner C -j 1` for tt, ss and ff (3.8, 4.2 and 4.5 s of CPU),
and `signoff sim runs/crossings.toml bias --corner ss_cold,ff_hot_low,tt_rc_high,tt_rc_low -j 1 --out build/cross_bias`
(13.4 s of CPU for the four crossings), at commit f2a3142, on the schematic.

| Corner | startup_us | ib_osc_ua (and ib_cml, ib_buf, ib_amp) | iref_pump_ua | pump_fraction | vmid_ratio | idd_ma |
|---|---|---|---|---|---|---|
| tt | 0.208 | 19.61 | 22.24 | 0.2690 | 0.4996 | 0.211 |
| ss | 0.279 | 18.39 | 17.85 | 0.2701 | 0.4996 | 0.182 |
| ff | 0.154 | 21.70 | 27.82 | 0.2695 | 0.4996 | 0.250 |
| ss_cold | 0.256 | 17.88 | 18.75 | 0.2615 | 0.4996 | 0.185 |
| ff_hot_low | 0.164 | 22.05 | 23.55 | 0.2735 | 0.4996 | 0.229 |
| tt_rc_high | 0.266 | **17.06** | 19.64 | 0.2701 | 0.4996 | 0.185 |
| tt_rc_low | 0.157 | **23.26** | 25.89 | 0.2674 | 0.4995 | 0.247 |

The bias currents hold 17.5 to 22.5 µA at tt, ss, ff, ss_cold and ff_hot_low, and miss at the two
tt crossings, by 2.5 % low with high resistors and 3.4 % high with low ones. Start-up, the pump
reference, its fraction and vmid keep their rows everywhere, and that branch is as before. The
block draws 3.9 µA while disabled at ff_hot_low and 0.12 µA at ss. No row reads that figure, and which devices leak was not traced.

### What is left: the resistor's own spread

The resistor was measured alone at each corner, from the current that 0.1 V drives through one device
in a scratch operating point with the same model files as the bench:

| Corner | R of w=0.35 l=89 (kΩ) | against tt | R of w=1 l=10 (kΩ) | against tt | ib_osc × R, against tt |
|---|---|---|---|---|---|
| tt | 89.51 | 1.000 | 3.628 | 1.000 | 1.000 |
| ss | 104.59 | 1.169 | 4.312 | 1.189 | 1.096 |
| ff | 76.73 | 0.857 | 3.051 | 0.841 | 0.949 |
| ss_cold | 95.79 | 1.070 | 3.975 | 1.096 | 0.976 |
| ff_hot_low | 83.78 | 0.936 | 3.309 | 0.912 | 1.052 |
| tt_rc_high | 101.90 | 1.138 | 4.126 | 1.137 | 0.990 |
| tt_rc_low | 76.31 | 0.853 | 3.099 | 0.854 | 1.011 |

At tt_rc_high and tt_rc_low the transistors are the same and the resistor alone moves by a factor of
1.335, while the band allows 22.5 / 17.5 = 1.286. A current of the form V/R, with V free of R,
therefore leaves the band by 3.8 % in all at these two crossings, at best 1.9 % at each end,
whatever V is. That residue is the sheet resistance of res_high_po (325 Ω/□, 277 to 370 Ω/□ at the kit's low
and high corners) against the width of the row. The block comes about 1 % worse at each end, because the
gate-source core's voltage falls a little with its own current, which makes its current go as
R^-1.07 rather than 1/R.

The other four corners pair the resistor with the transistors' corner, and two things in the block
use that. The kit widens the poly at ss and narrows it at ff, which moves a w=0.35 resistor 2 % less
than a w=1 one there. The lvt threshold is higher at ss, which raises the gate-source core at ss and
lowers it at ff. The reference voltage (ib_osc × R) then rises 5 to 10 % from 27 to 125 °C and falls
2 to 5 % to −40 °C, which holds ss and ff inside the band, and ss_cold and ff_hot_low with it.

### Attempts

| # | Circuit | ib_osc over the seven corners (µA) | Out of band | Run |
|---|---|---|---|---|
| 0 | Beta multiplier in strong inversion, 1/(µ·R²) | 11.77 to 35.66 | all four crossings | bias bench, before this work |
| 1 | PTAT core and a gate-source core of nfet_01v8, equal shares, w=0.35 resistors | 17.05 to 23.19 | ss_cold 17.47, ff_hot_low 22.55, tt_rc_high, tt_rc_low | bias bench, commit 6e4b4c1 |
| 2 | As 1, with every mirror at L=2 | 15.98 to 24.72 | ss_cold, ff_hot_low, tt_rc_high, tt_rc_low | scratch deck of the block, ib_osc into the bench's diode load |
| 3 | As 1, with an lvt device in the gate-source core (adopted) | 17.06 to 23.26 | tt_rc_high 17.06, tt_rc_low 23.26 | bias bench, commit f2a3142 |

Attempt 2 was meant to cut the mirrors' channel-length error. With 1.71 V at −40 °C, however, the
L=2 outputs gave 1.72 times the sum of a 1:1 copy of each core, against 1.86 at L=1 and 2 ideally,
which reads as outputs short of drain voltage, and ss_cold fell to 16.0 µA. Attempt 3 moves
ss_cold from 17.47 to 17.88 µA and ff_hot_low from 22.55 to 22.05 µA through the lvt threshold's
spread, and leaves the tt crossings where attempt 1 put them. The rows are unchanged, and the two tt
crossings stay out by the resistor's spread.

The pump takes its op-amp bias and reference from the block. `signoff sim signoff/synth.toml pump
--corner ss -j 1 --samples 0` gave the same figures on this tree (commit 8a26829) as on the tree before
the change (commit 5363826): trim code 12, phase_error_ps 38.02, static_mismatch_pct 17.53, with
151 s of CPU against 140 s.

The divider and buffer benches still bias their blocks with an ideal 20 µA, so their runs below do
not see the 17.9 to 22.1 µA that the block now gives at the crossings. The osc bench takes its bias
from the block (Oscillator, below).

## Oscillator

`signoff sim runs/crossings.toml osc --corner ss_cold,ff_hot_low,tt_rc_high,tt_rc_low -j 1 --out build/cross_osc`
at commit 1598016, on the schematic, 718 s of CPU for the four crossings. The bench feeds the
oscillator from the bias block, so these runs see the bias currents above. The tt, ss and ff columns
are `signoff sim signoff/synth.toml osc --corner C -j 1` at commit 1128a2f, whose circuits are the
same (runs/osc.md, after the bias change).

| Figure | ss_cold | ff_hot_low | tt_rc_high | tt_rc_low | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| band_low, GHz (at most 2.40) | 2.1361 | 2.3669 | 2.1341 | 2.3702 | 2.2461 | 2.1261 | 2.3725 |
| band_high, GHz (at least 2.50) | 2.5297 | 2.8018 | 2.5362 | 2.8005 | 2.6628 | 2.5294 | 2.7843 |
| band_overlap, % (at least 30) | 63.8 | 67.6 | 66.0 | 68.2 | 67.4 | 64.4 | 67.6 |
| bands at 2.40 and 2.50 GHz | 4, 0 | 15, 10 | 4, 0 | 15, 10 | 9, 5 | 3, 0 | 15, 10 |
| kv_min_mhz_per_v | 69.7 | 61.3 | 78.4 | 73.8 | 76.2 | 79.2 | 70.0 |
| kv_max_mhz_per_v | 101.8 | 105.2 | 109.0 | 101.4 | 104.8 | 111.3 | 97.6 |
| tail current, mA | 2.56 | 3.25 | 2.60 | 3.42 | 2.94 | 2.64 | 3.42 |
| differential swing, V peak (least, most) | 0.40, 0.70 | 0.33, 0.59 | 0.30, 0.53 | 0.52, 0.85 | 0.39, 0.67 | 0.16, 0.38 | 0.71, 1.07 |
| pair drain to tail, V (bound) | 1.25 | 1.07 | 1.11 | 1.29 | 1.19 | 1.05 | 1.36 |
| bank switch, V | 1.73 | 1.73 | 1.82 | 1.83 | 1.82 | 1.72 | 1.92 |
| tail_sens_khz_per_ua | 2.43 | −1.18 | 1.28 | 0.54 | 0.92 | 2.56 | −2.19 |
| pushing_mhz_per_v | −60.2 | −60.2 | −54.0 | −51.6 | −53.6 | −55.2 | −60.2 |

The three oscillator rows hold at every crossing. The tightest are band_high at ss_cold (2.5297 GHz,
1.2 % above 2.50) and band_low at tt_rc_low (2.3702 GHz, 1.2 % below 2.40). Kv leaves the plan's
78.2 to 105.8 MHz/V most at ff_hot_low, where one 0.1 V step of the two curve bands falls to
61.3 MHz/V.

The table above is of the earlier bank with the osc bench's stand-in tank load. With the top level's
load and the bank widened for its ends, band 0 at vmid holds 2.5105 and 2.5173 GHz at ss_cold and
tt_rc_high and band 15 at vmid 2.3809 and 2.3890 GHz at ff_hot_low and tt_rc_low, inside the ss and ff
figures (`runs/osc.md`, The bank's ends with the top level's tank load).

## PFD

`signoff sim runs/crossings.toml pfd_window --corner ss_cold,ff_hot_low,tt_rc_high,tt_rc_low -j 1 --out build/cross_pfd_window`, 206 s of CPU for the four crossings.

| Crossing | min_width_ps | max_width_ps | window_ns | window_min_pass |
|---|---|---|---|---|
| ss_cold | 362.0 | 365.0 | 3.074 | 1 |
| ff_hot_low | 249.1 | 251.4 | 2.357 | 1 |
| tt_rc_high | 255.2 | 257.4 | 2.420 | 1 |
| tt_rc_low | 255.2 | 257.4 | 2.420 | 1 |

Every PFD row holds. The PFD has no resistor or MIM capacitor, so the two tt crossings equal tt. ss_cold gives the longest reset pulse and window of all corners, 365 ps against the 400 ps bound.

## Output buffer

`signoff sim runs/crossings.toml outbuf --corner ss_cold,ff_hot_low,tt_rc_high,tt_rc_low -j 1 --samples 0 --out build/cross_outbuf`, 33 s of CPU for the four crossings. The duty_cycle row holds mismatch samples at ss only, so with `--samples 0` signoff judged no row here; the figures below are nominal and were read against the row's 45 to 55 %.

| Crossing | duty_pct (2.5 GHz, 0.5 V) | 2.4 GHz | 0.3 V | 0.8 V | idd_ma |
|---|---|---|---|---|---|
| ss_cold | 50.26 | 50.41 | 50.27 | 50.70 | 1.94 |
| ff_hot_low | 49.47 | 49.53 | 49.34 | 49.50 | 2.20 |
| tt_rc_high | 50.43 | 50.48 | 50.55 | 50.39 | 2.07 |
| tt_rc_low | 50.25 | 50.32 | 50.36 | 50.27 | 2.10 |

The buffer holds its duty cycle at every crossing, with its bench's ideal 20 µA bias (see Bias).

## Pump

    signoff sim runs/crossings.toml pump --corner ss_cold,ff_hot_low,tt_rc_high,tt_rc_low -j 1 --samples 0 --out build/cross_pump

ran at commit 37fe803, beside the divider run below. The bench is the one that CI runs (PFD charge path, trim search, net charge and static currents at 0.45, 0.85 and 1.25 V). It simulates the merged extraction of the drawn pump, `build/layout/pump_merged.spice`, which `signoff/synth.toml` names for the pump cell, with the bias block, the PFD and the filter as schematics. The pump takes its reference current from the bias block, so its current follows the reference of the Bias table (19.64 µA at tt_rc_high and 25.89 µA at tt_rc_low). With `--samples 0` each crossing gives one nominal run without mismatch, and signoff judged no row, since both pump rows hold ten mismatch samples. The figures below were read against those rows by hand. The tt, ss and ff columns come from `signoff sim signoff/synth.toml pump --corner tt,ss,ff -j 1 --samples 0 --out build/pump_nominal` on the same tree.

| Figure | ss_cold | ff_hot_low | tt_rc_high | tt_rc_low | tt | ss | ff |
|---|---|---|---|---|---|---|---|
| trim_code | 20 | 10 | 15 | 15 | 15 | 15 | 12 |
| phase_error_ps (at most 15) | **41.31** | **23.80** | **24.99** | **27.76** | 25.65 | 32.49 | 34.13 |
| phase at 0.45 / 0.85 / 1.25 V, ps | −22.34 / −4.91 / +41.31 | +23.80 / −0.35 / +20.92 | −24.99 / −3.75 / +22.59 | −14.66 / −3.30 / +27.76 | −20.65 / −2.27 / +25.65 | −6.31 / +0.39 / +32.49 | −34.13 / −9.09 / +19.83 |
| static_mismatch_pct (at most 2) | **58.16** | **7.92** | 1.91 | 1.41 | 1.61 | 3.96 | 1.63 |
| mismatch at 0.45 / 0.85 / 1.25 V, % | +3.91 / −58.16 / +1.36 | −0.65 / −3.36 / −7.92 | +1.91 / +0.96 / −0.00 | +1.41 / +0.37 / −0.91 | +1.61 / +0.69 / −0.32 | +3.23 / −0.81 / −3.96 | −0.92 / −1.27 / −1.63 |
| UP and DN at 0.85 V, µA | 31.55, 57.43 | 72.21, 74.68 | 62.57, 61.97 | 82.45, 82.14 | 70.82, 70.33 | 56.67, 57.13 | 85.91, 87.01 |
| untrimmed_ps | 37.81 | 48.60 | 28.45 | 31.08 | 29.40 | 41.58 | 30.96 |
| CPU, s (ngspice's analysis time) | 55.8 | 50.1 | 56.6 | 46.3 | 47.3 | 40.3 | 50.9 |

The static phase error misses its 15 ps at every crossing, as it does at tt, ss and ff. The net charge still tilts over the output range, from about −20 ps at 0.45 V to +20 to +40 ps at 1.25 V, and the trim can only centre it (`signoff/pending`, static_phase_error). The static mismatch holds 2 % at the two tt crossings and misses at ss_cold and ff_hot_low. At ff_hot_low UP falls 7.9 % below DN at 1.25 V, where the UP cascode has the least headroom (`runs/pump_cascodes.md` gives its DC points at ss, tt and ff, not at this crossing).

At ss_cold the 58.16 % comes from the UP current at 0.85 V alone. The trimmed net charge there is small (−4.91 ps), but the UP current has not reached its level in the bench's window of 7.7 to 8.5 ns. A scratch run of the same deck (`build/scratch_pump_sscold`, code 20, about 30 s of CPU) read the current into the output source while UP is high, from about 6.5 to 10 ns, and after it:

| Time (ns) | 7.0 | 8.0 | 8.8 | 9.5 | 10.2 | 11.0 |
|---|---|---|---|---|---|---|
| UP current at 0.45 V (µA) | 56.4 | 61.3 | 61.3 | 61.4 | −10.0 | 0.1 |
| UP current at 0.85 V (µA) | 17.7 | 30.4 | 39.4 | 49.1 | 28.0 | 18.1 |

At 0.85 V the UP output rises and decays over several nanoseconds, against about half a nanosecond at 0.45 V, so some node of the UP path is slow at −40 °C, ss and 1.71 V with the output at mid-range. The static figure reads that rise rather than the settled current. Which node it is, and what it does to the short pulses in lock, was not traced. The row stays listed with its figure.

## Divider

    signoff sim runs/crossings.toml divider --corner ss_cold,tt_rc_high,tt_rc_low -j 1 --out build/cross_divider

ran at commit 37fe803, on the schematic, beside the pump run above. This is the later bench, which holds the divider's flop state at the operating point and takes a 20 ps maximum step, on the TSPC cells with 3 and 6 µm output inverters (`runs/divider.md`). The ff_hot_low row is the earlier run of the same bench and cells, `signoff sim runs/crossings.toml divider --corner ff_hot_low -j 1 --out build/cross_divider`. The bench drives the tank inputs with 0.5 V a side and biases the CML cell with an ideal 20 µA (see Bias).

| Crossing | errors (at most 0) | fdiv_high_min_ns (at least 1.5) | fdiv_low_min_ns (at least 1.5) | p_window_early_ns (at most 0.15) | p_window_late_ns (at least 0.30) | idd_ma | delay_ns | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 2.885 | 2.827 | −2.98 (floor) | 2.52 | 1.41 | 0.672 | about 263 |
| ff_hot_low | 0 | 2.879 | 2.834 | −2.98 (floor) | 2.52 | 1.66 | 0.531 | 194 |
| tt_rc_high | 0 | 2.878 | 2.835 | −2.98 (floor) | 2.52 | 1.56 | 0.548 | about 237 |
| tt_rc_low | 0 | 2.878 | 2.835 | −2.98 (floor) | 2.52 | 1.57 | 0.554 | 228 |

Every divider row holds at every crossing on the later cells. The CPU of tt_rc_low is the ngspice process's own count. ngspice does not print its CPU in this bench's log, so the ss_cold and tt_rc_high figures are each run's time on a core of its own, where the process ran at full load.

The divided-edge delay is shorter on the later bench and cells, 0.672 against 1.086 ns at ss_cold and about 0.55 against 0.83 ns at the tt crossings. The earlier runs on the earlier TSPC cells gave the figures below, and they also held every row. ss_cold and the tt crossings ran on the first bench, and ff_hot_low on the bench that holds the flop state, at 16 steps a cycle.

| Crossing | errors | fdiv_high_min_ns | fdiv_low_min_ns | p_window_early_ns | p_window_late_ns | idd_ma | delay_ns | CPU |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 2.826 | 2.887 | −2.98 (floor) | 2.02 | 1.38 | 1.086 | about 9 min |
| ff_hot_low | 0 | 2.847 | 2.866 | −2.98 (floor) | 2.52 | 1.61 | 0.774 | 139 s |
| tt_rc_high | 0 | 2.837 | 2.876 | −2.98 (floor) | 2.02 | 1.52 | 0.828 | about 9 min |
| tt_rc_low | 0 | 2.837 | 2.876 | −2.98 (floor) | 2.02 | 1.53 | 0.834 | about 9 min |

## Not run

The pump_cal, loop and model benches were not run at the crossings. The pump bench ran there without mismatch samples only.

At ff_hot_low the first divider bench's operating point did not converge: dynamic and true gmin stepping and source stepping all failed, and ngspice's transient operating point was still running after 9 minutes of CPU, when the run was stopped. The cause is the divider's state at DC. With the clocks static, each flop loop has only a metastable solution, and a 1 GΩ shunt on every node did not help. Holding the flops' storage nodes with `.ic` for the operating point mends it (`runs/divider.md`).

A first ss_cold run, with the modulus sweep started at the first divided edge after 2 ns, counted 16.36 and 16.60 input cycles for modulus 16 at 2.15 and 2.8 GHz and every other modulus right. That edge still belonged to the start-up, so the sweep starts after 5 ns again and the run above is the repeat.
