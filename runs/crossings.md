# Corner crossings

The sign-off corners tie process, supply, temperature and passives together: ss is slow, hot, at low supply with high R and C, and ff is fast, cold, at high supply with low R and C. The crossings below pull them apart, once, outside CI. Each block's shortest bench was run at each crossing on the schematic, with the same deck, rows and limits as in CI.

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

`signoff sim runs/crossings.toml bias --corner ss_cold,ff_hot_low,tt_rc_high,tt_rc_low -j 1 --out build/cross_bias`, 10.8 s of CPU for the four crossings.

| Crossing | startup_us | ib_osc_ua (and ib_cml, ib_buf, ib_amp) | iref_pump_ua | pump_fraction | vmid_ratio | idd_ma |
|---|---|---|---|---|---|---|
| ss_cold | 0.255 | 11.77 | 18.75 | 0.2615 | 0.4996 | 0.164 |
| ff_hot_low | 0.164 | 35.66 | 23.55 | 0.2735 | 0.4996 | 0.328 |
| tt_rc_high | 0.266 | 15.76 | 19.64 | 0.2701 | 0.4996 | 0.191 |
| tt_rc_low | 0.157 | 27.38 | 25.89 | 0.2674 | 0.4995 | 0.292 |
| tt, ss, ff (for comparison) | 0.21, 0.28, 0.15 | 20.14, 21.67, 20.02 | 22.24, 17.85, 27.82 | 0.2690, 0.2701, 0.2695 | 0.4996 | 0.23, 0.22, 0.26 |

The beta multiplier misses its row (17.5 to 22.5 µA) at every crossing. Its current goes as 1/(µ·R²), and at the sign-off corners mobility and resistance move against each other: at ss the high resistors meet the low mobility of 125 °C, and at ff the low resistors meet the high mobility of −40 °C. The crossings pull them apart and the current spans 11.8 to 35.7 µA, a factor of three. Start-up, the pump reference fraction and vmid hold their rows everywhere, with pump_fraction 0.4 % inside its lower bound at ss_cold.

This was not mended here. The oscillator tail (125:1), the CML divider cell and the output buffer (40:1) all mirror this current, and their own benches feed them an ideal 20 µA, so none of their runs below sees the spread. A fix needs a reference whose current does not follow mobility, or consumers sized for the whole range, and then the oscillator, divider and buffer benches run from the bias block at these crossings.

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

## Divider

`signoff sim runs/crossings.toml divider --corner ss_cold,ff_hot_low,tt_rc_high,tt_rc_low -j 1 --out build/cross_divider`, about 9 minutes of CPU a crossing. The bench drives the tank inputs with 0.5 V a side and biases the CML cell with an ideal 20 µA (see Bias).

| Crossing | errors | fdiv_high_min_ns | fdiv_low_min_ns | p_window_early_ns | p_window_late_ns | idd_ma | delay_ns |
|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 2.826 | 2.887 | −2.98 (floor) | 2.02 | 1.38 | 1.086 |
| ff_hot_low | 0 | 2.879 | 2.834 | −2.98 (floor) | 2.52 | 1.66 | 0.531 |
| tt_rc_high | 0 | 2.837 | 2.876 | −2.98 (floor) | 2.02 | 1.52 | 0.828 |
| tt_rc_low | 0 | 2.837 | 2.876 | −2.98 (floor) | 2.02 | 1.53 | 0.834 |

The ff_hot_low row comes from the later bench, which holds the divider's flop state at the operating point and takes a 20 ps maximum step, on the TSPC cells with 3 and 6 µm output inverters (`runs/divider.md`): `signoff sim runs/crossings.toml divider --corner ff_hot_low -j 1 --out build/cross_divider`, 194 s of CPU. Its operating point converged, and every divider row holds there. An earlier run of the same bench with the earlier TSPC cells and 16 steps a cycle also held every row (0 errors, 2.847 and 2.866 ns, −2.98 and 2.52 ns, 1.61 mA, 0.774 ns, 139 s). The other three crossings were not run again with the later bench or cells.

## Not run

The pump and oscillator benches were not run at the crossings, and branches `pump` and `osc` were not merged for them. The divider crossings took the CPU time that was left.

At ff_hot_low the first divider bench's operating point did not converge: dynamic and true gmin stepping and source stepping all failed, and ngspice's transient operating point was still running after 9 minutes of CPU, when the run was stopped. The cause is the divider's state at DC. With the clocks static, each flop loop has only a metastable solution, and a 1 GΩ shunt on every node did not help. Holding the flops' storage nodes with `.ic` for the operating point mends it (`runs/divider.md`).

A first ss_cold run, with the modulus sweep started at the first divided edge after 2 ns, counted 16.36 and 16.60 input cycles for modulus 16 at 2.15 and 2.8 GHz and every other modulus right. That edge still belonged to the start-up, so the sweep starts after 5 ns again and the run above is the repeat.
