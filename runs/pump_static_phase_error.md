# Pump static phase error

Attempts at the static phase error of the charge pump over 0.45 to 1.25 V. Attempts 1 to 3 were run in a copy of the project with its own spice/pump.spice, and from attempt 4 on each attempt is the committed pump. Every figure in the attempt tables comes from the pump bench (`signoff sim -j 1 signoff/synth.toml pump --corner C --samples 0`) on the schematic with junction areas and estimated wire loads, at nominal process for the corner and with no mismatch. The row static_phase_error is judged with 10 mismatch samples, which were not run here.

phase_error_ps is the worst magnitude after the trim search over out = 0.45, 0.85 and 1.25 V, and untrimmed_ps the same at code 16. In attempts 1 to 3, iup_ua, idn_ua and idd_ma are taken at out = 0.85 V and code 16.

## Starting point

The pump as it stands, with PMOS steering switches of W=8, NMOS steering switches of W=4 and no capacitor on pu. The tt row was rerun here. The ss and ff errors (27.7 and 67.8 ps) were measured before and were not rerun.

| Corner | phase_error_ps | untrimmed_ps | trim_code | iup_ua | idn_ua | idd_ma |
|---|---|---|---|---|---|---|
| tt | 52.50 | 48.85 | 14 | 60.21 | 65.63 | 0.254 |

At code 14 and tt the error was −52.5, −4.9 and +3.7 ps at 0.45, 0.85 and 1.25 V. Zero-volt probes in series with the two output switches, at a fixed code 14, showed where the charge goes. The UP switch delivered 15.4 fC at 0.45 V against 19.0 fC at 0.85 V, while the DN switch delivered 18.0 and 18.2 fC. The error is therefore dynamic charge of the UP switch, since the static mismatch is nearly flat (−7.4, −8.6 and −7.8 % at the three voltages).

Two findings come from the waveforms. The fast falling edge of upl pulls pu down through the gate capacitance of the output switch, by 0.3 V at out 0.45 V, to below out, so the UP pulse begins with a backflow of about 1.7 fC from out. The dummy follower's offset (dummy 13 mV above out at 0.45 V, 15 mV below at 1.25 V) reduces the error rather than causing it. With the follower replaced by an ideal copy of out in a scratch netlist (a diagnosis only, never a design candidate) the fixed-code error grew to −82, +12 and +37 ps, so a higher-gain follower alone would make 0.45 V worse.

Screening runs at a fixed trim code 14 (single 20 ns transients of the bench netlist in a fresh ngspice process, not the bench itself) gave these results at tt, as the error at 0.45 and 1.25 V minus the error at 0.85 V:

| Change | 0.45 V | 1.25 V |
|---|---|---|
| none | −49 | +5 |
| all switch drivers fast in both directions | −67 | +62 |
| upl and uph edges aligned through a transmission gate | −48 | +26 |
| upl rising edge fast | −52 | +42 |
| PMOS switches W=4 | −9 | +38 |
| NMOS switches W=2 | −54 | −9 |
| PMOS W=4, NMOS W=1 (attempt 1) | −14 | +12 |

## Attempt 1: smaller steering switches

The PMOS switches went from W=8 to W=4 and the NMOS switches from W=4 to W=1. The smaller PMOS switch couples less charge from its gate into pu, and the smaller NMOS switch took 7 to 10 ps off the error at 1.25 V for each halving of W. Nothing else changed.

| Corner | phase_error_ps | untrimmed_ps | trim_code | iup_ua | idn_ua | idd_ma |
|---|---|---|---|---|---|---|
| tt | 26.96 | 20.91 | 10 | 60.12 | 65.23 | 0.254 |
| ss | 10.61 | 6.63 | 14 | 60.37 | 65.23 | 0.250 |
| ff | 41.61 | 29.73 | 8 | 60.32 | 65.06 | 0.256 |

After trim the error was −27.0, −5.2 and +6.9 ps at tt and −41.6, −12.2 and +12.8 ps at ff. The curve became a tilt, low at 0.45 V and high at 1.25 V, steepest at ff. The 0.45 V point also moves about 1.4 times as far per trim code as the 0.85 V point, so the low codes that the search picked at tt and ff widened the gap. The attempt misses the limit at tt and ff and was not copied into the project.

Tying the body of the NMOS switches to nd (an isolated p-well) was screened at ff with these sizes and moved the error from about −29 and +25 ps to −22 and +20 ps against vmid. It was not carried further, because the well's junction is not in the device model.

## Attempt 2: capacitor on pu and recentred trim

A 8 µm by 8 µm cap_mim_m3_1 (about 140 fF) was added from pu to vss, the PMOS switches were set to W=4.5 and the NMOS switches to W=1.5. The capacitor holds pu against the gate edge of the output switch, which removes the backflow at the start of the UP pulse. It also turns the follower's offset into charge of the right sign at both ends, because pu moves by the dummy-to-out difference when UP is steered. With the capacitor the search ended near code 22 (tt) and 27 (ff) in fixed-code runs, so XMUP went from W=39.2 to W=42 (6 % of Icp).

| Corner | phase_error_ps | untrimmed_ps | trim_code | iup_ua | idn_ua | idd_ma |
|---|---|---|---|---|---|---|
| tt | 7.47 | 12.38 | 18 | 63.16 | 65.38 | 0.255 |
| ss | 15.59 | 18.93 | 17 | 63.56 | 65.48 | 0.251 |
| ff | 19.83 | 24.23 | 22 | 63.21 | 65.16 | 0.257 |

After trim the error was +7.5, −3.2 and −2.3 ps at tt, +15.6, −0.6 and −12.1 ps at ss, and +19.8, −2.8 and +7.7 ps at ff, at 0.45, 0.85 and 1.25 V. The capacitor overcorrects 0.45 V at ss and ff. Icp at 0.85 V and tt is 64.3 µA. The attempt misses the limit at ss and ff and was not copied into the project.

## Attempt 3: smaller capacitor and NMOS switches

The capacitor on pu went to 7 µm by 7 µm (about 110 fF) to take back part of the overcorrection at 0.45 V, and the NMOS switches went to W=1.25 to lower the error at 1.25 V at ff. The PMOS switches stayed at W=4.5 and XMUP at W=42.

| Corner | phase_error_ps | untrimmed_ps | trim_code | iup_ua | idn_ua | idd_ma |
|---|---|---|---|---|---|---|
| tt | 6.43 | 10.05 | 18 | 63.16 | 65.32 | 0.255 |
| ss | 15.10 | 17.51 | 17 | 63.59 | 65.37 | 0.251 |
| ff | 12.20 | 20.59 | 21 | 63.21 | 65.12 | 0.257 |

After trim the error was +6.4, −1.1 and +0.4 ps at tt, +15.1, −0.3 and −10.9 ps at ss, and +12.2, −2.4 and +10.0 ps at ff, at 0.45, 0.85 and 1.25 V. Icp at 0.85 V and tt is 64.2 µA. The worst error is 0.1 ps over the limit at ss (0.45 V), so the attempt was not copied into the project.

## Attempt 4: Icp 72 µA from the bias block, calibration mode

From here on the pump bench feeds the pump from spice/bias.spice rather than an ideal 22 µA, searches the trim on the net charge of one pulse pair at mid-supply, and measures the static currents at the trimmed code. It integrates with gear at a 100 ps maximum step, and each figure is from `signoff sim -j 1 signoff/synth.toml pump --corner C --samples 0`, schematic, nominal process. The pump takes attempt 3's steering switches (PMOS W=4.5, NMOS W=1.25) and its 110 fF on pu. The reference diode is 3 unit fingers and the DN sink 10, which gives Icp near 72 µA at tt from the bias block's current, and XMUP was set so that the static currents match near code 16 at 0.85 V (W=48.3). The steering switches' drains sit on an internal node that W=8 and W=16 switches connect to the filter, or in calibration to a 0.5 pF capacitor, and a separate auto-zeroed comparator reads that capacitor.

static_mismatch_pct is the worst magnitude of (IUP − IDN)/Icp at the trimmed code over the three voltages, and icp_ua, iup_ua and idn_ua are taken at 0.85 V and the trimmed code.

| Corner | phase_error_ps | untrimmed_ps | trim_code | static_mismatch_pct | icp_ua | iup_ua | idn_ua |
|---|---|---|---|---|---|---|---|
| tt | 11.48 | 9.73 | 12 | 9.13 | 70.44 | 67.54 | 73.34 |

After trim the error was −11.5, −9.0 and −0.7 ps at 0.45, 0.85 and 1.25 V, and the static mismatch −2.6, −8.2 and −9.1 %. The search ends four codes below static match, because at matched currents the UP pulse carries about 1.1 fC more than the DN pulse (fresh screening run at code 16 and 0.85 V). The attempt meets the limit at tt nominal but leaves the static currents 9 % apart (case L5). ss and ff were not run.

## Attempt 5: later UP turn-on

The pull-down of the UP output switch's gate driver (XDUAN) went from W=2 to W=1, which delays the UP switch's turn-on. In fresh screening runs at code 16 and tt the excess UP charge at 0.85 V fell from 1.11 to −0.02 fC, while at 0.45 and 1.25 V it moved to −0.97 and +1.11 fC. Doubling the UP driver's pull-up instead (XDUAP W=2) overshot to −0.73 fC at 0.85 V.

| Corner | phase_error_ps | untrimmed_ps | trim_code | static_mismatch_pct | icp_ua | iup_ua | idn_ua |
|---|---|---|---|---|---|---|---|
| tt | 7.30 | 12.18 | 17 | 4.45 | 72.25 | 71.14 | 73.35 |
| ss | 36.81 | 55.65 | 12 | 17.21 | 53.66 | 49.04 | 58.28 |
| ff | 11.31 | 16.20 | 20 | 4.73 | 93.24 | 94.34 | 92.14 |

After trim the error was −5.0, −7.3 and +5.0 ps at tt, −36.5, −2.0 and +36.8 ps at ss, and +1.6, −5.3 and +11.3 ps at ff, at 0.45, 0.85 and 1.25 V. The static mismatch was +2.7, −3.1 and −4.5 % at tt, +0.1, −17.2 and −15.0 % at ss, and +4.7, +2.4 and −0.3 % at ff. The ff figure comes from the bench's own log, because its sign-off process was stopped before it parsed the run. The attempt meets the limit at tt and ff nominal and misses it at ss by 22 ps. Mismatch samples were run at tt only (below).

Attempt 5 with 10 mismatch samples at tt (`signoff sim -j 1 signoff/synth.toml pump --corner tt --samples 10`, 1096 s of CPU, 110 s a sample):

| Sample | phase_error_ps | untrimmed_ps | trim_code | static_mismatch_pct | icp_ua |
|---|---|---|---|---|---|
| 1 | 9.33 | 48.92 | 29 | 12.02 | 76.95 |
| 2 | 14.90 | 23.30 | 10 | 10.34 | 67.98 |
| 3 | 35.41 | 78.32 | 31 | 13.30 | 76.95 |
| 4 | 4.94 | 21.91 | 21 | 6.31 | 71.50 |
| 5 | 12.14 | 8.86 | 17 | 3.84 | 74.27 |
| 6 | 6.57 | 11.36 | 14 | 6.22 | 73.89 |
| 7 | 15.36 | 43.57 | 30 | 15.53 | 74.63 |
| 8 | 4.96 | 41.71 | 28 | 9.83 | 74.83 |
| 9 | 7.31 | 12.71 | 18 | 4.71 | 71.45 |
| 10 | 12.41 | 17.48 | 10 | 11.52 | 69.01 |

Two samples miss 15 ps, and sample 3 ends the search at code 31, the end of the range. Over the samples the UP current at 0.85 V has a sigma of 5.4 µA against 1.7 µA for DN, so the UP mirror chain (reference copy, PMOS diode and UP source) sets the trim range that mismatch needs, and the trim codes spread from 10 to 31.

Screening runs at ss and code 16 (fresh ngspice processes on the bench netlist with the sign-off start-up file, not the bench), as the phase error at 0.45, 0.85 and 1.25 V:

| Change | 0.45 V | 0.85 V | 1.25 V |
|---|---|---|---|
| attempt 5 | −16.0 | +17.4 | +55.0 |
| XDUAN back to W=2 (attempt 4) | +10.5 | +48.6 | +81.5 |
| PMOS steering switches W=8 | −23.2 | +65.3 | +123.1 |

At ss the net charge rises steeply with the output voltage in every form tried, and the static UP current read 1.3 to 2.2 ns after UP turns on falls from 58 to 51 µA between 0.45 and 0.85 V whether the PMOS switches are W=4.5 or W=8. Attempt 3 reached 15.1 ps at ss with an ideal 22 µA reference, an output switch straight on the filter and the follower's input on it. The next step is to find which of the attempt-4 changes (the output select in series, the follower's input on the internal node, the lower bias current at ss) opens this slope, starting from the ss waveforms of pu and the dummy.

## Attempt 6: cascoded sources, no hold capacitor

The UP source got its own diode (W=64) at four times the old area and W=181 at L=2, and both sources
got low-Vt cascodes (UP W=48, DN W=16, L=0.5) biased by diodes at a lower current density, with the
steering switches (PMOS W=9, NMOS W=2.5) on the cascodes' drains and no capacitor there. DC sweeps of the
static currents at code 16 (scratch) showed the spread over 0.45 to 1.25 V fall from about 5 % to 0.5 % at
tt, 1.2 % at ss and 0.4 % at ff. In transient the cascode drain, with no capacitor, dipped by 0.23 V on
each UP gate edge, and the pump bench (first form of the new bench, which also stepped the trim inside
its measuring run) gave at tt:

| Corner | phase_error_ps | untrimmed_ps | trim_code | static_mismatch_pct | icp_ua |
|---|---|---|---|---|---|
| tt | 74.54 | 46.70 | 0 | 17.26 | 64.49 |

The search ran out of range at code 0, with the UP pulse 3.3 fC long at code 16. ss and ff were not run.

## Attempt 7: cascodes with the hold capacitor, wide output select

The switches went back to W=4.5 and W=1.25 on a node with the 110 fF hold capacitor (pu, now the UP
cascode's drain), the output select went from W=8 and W=16 to W=32 and W=64, the dummy hold capacitor
from 1 to 4 pF, and the UP driver's pull-down XDUAN back to W=2. The bench no longer steps the trim
inside a run, because the UP mirror's gate took about 10 ns to settle after a step.

| Corner | phase_error_ps | untrimmed_ps | trim_code | static_mismatch_pct | icp_ua |
|---|---|---|---|---|---|
| tt | 8.82 | 19.44 | 12 | 1.36 | 70.22 |
| ss | 24.95 | 36.49 | 13 | 3.63 | 57.31 |

After trim the error was −0.5, −4.3 and +8.8 ps at tt and +24.9, +1.3 and +10.1 ps at ss. At ss the
narrow UP switch is slow at 0.45 V. The tt run read the static currents 1.0 to 1.8 ns after their edges,
and the DN current had not settled at ss, so the ss run and all later ones read them 1.5 to 2.3 ns
after. ff was not run.

Screening at ss (scratch, fresh runs of one pulse pair at code 16 on the bench netlist), as the net
charge at 0.45, 0.85 and 1.25 V:

| Change | 0.45 V | 0.85 V | 1.25 V | Spread |
|---|---|---|---|---|
| attempt 7 | +2.09 fC | +0.58 fC | +1.24 fC | 1.51 fC |
| UP cascode bias raised (XBPD W=0.8 to 1.2) | +1.92 | +0.39 | +0.79 | 1.54 |
| and PMOS switches W=6 | +1.45 | +0.31 | +0.65 | 1.14 |
| and PMOS switches W=9 | +0.65 | +0.11 | +0.11 | 0.54 |
| PMOS W=6 with NMOS W=2.5 | +0.88 | −0.41 | +0.50 | 1.29 |

The same W=9 switch at tt and ff gave spreads of 1.59 and 3.43 fC, against 1.06 and 2.40 fC with W=6,
so the wide switch helps ss and costs ff.

## Attempt 8: W=9 UP switches

Attempt 7 with the UP cascode bias raised (XBPD W=1.2) and PMOS steering switches of W=9.

| Corner | phase_error_ps | untrimmed_ps | trim_code | static_mismatch_pct | icp_ua |
|---|---|---|---|---|---|
| tt | 16.00 | 16.00 | 16 | 3.23 | 71.56 |
| ss | 11.58 | 11.14 | 15 | 5.06 | 58.10 |
| ff | 26.55 | 26.55 | 16 | 3.52 | 88.74 |

The UP pulse now fell about 0.5 fC short at tt, so the search stayed at code 16 with the static currents
3 % apart.

## Attempt 9: faster UP turn-on

Attempt 8 with the UP driver's pull-down XDUAN at W=4. At tt, W=3 gave 12.8 ps and 2.14 %, and W=4
the figures below.

| Corner | phase_error_ps | untrimmed_ps | trim_code | static_mismatch_pct | icp_ua | iup_ua | idn_ua |
|---|---|---|---|---|---|---|---|
| tt | 10.10 | 9.76 | 13 | 1.31 | 70.88 | 71.13 | 70.63 |
| ss | 11.64 | 32.90 | 12 | 2.27 | 57.09 | 56.85 | 57.33 |
| ff | 28.45 | 16.66 | 12 | 0.36 | 87.28 | 87.19 | 87.36 |

After trim the error was −10.1, −4.6 and +2.4 ps at tt, +11.6, +0.5 and −6.2 ps at ss, and −28.5,
−9.1 and +5.4 ps at ff, and the static mismatch +1.3, +0.7 and +0.1 % at tt, +1.4, −0.8 and −2.3 % at
ss, and +0.2, −0.2 and −0.4 % at ff, at 0.45, 0.85 and 1.25 V. Against attempt 5 the static mismatch
falls from 4.45 / 17.2 / 4.73 % to 1.31 / 2.27 / 0.36 % and the phase error at ss from 36.8 to 11.6 ps,
while ff moves from 11.3 to 28.5 ps: at ff the net charge still falls by 2.5 fC from mid-supply to
0.45 V, where the UP switch turns on slowly. The row stays open at ff, and the static mismatch misses
2 % by 0.27 % at ss (1.25 V). This pump was not kept (attempt 10).

## Attempt 10: narrow UP switches kept for the gain

Attempt 9 steepened the pump's net charge near zero offset (runs/pump_gain.md: local gain 21.6 % high
and 3.0 fC from a straight line at tt, against 9.0 % and 0.99 fC with W=4.5 switches), which costs the
jitter and spur rows more than this row gains. The committed pump is attempt 7 with the raised UP
cascode bias of attempt 8 (XBPD W=1.2), PMOS switches of W=4.5 and the UP pull-down XDUAN at W=2.
The bench now uses the KLU solver.

| Corner | phase_error_ps | untrimmed_ps | trim_code | static_mismatch_pct | icp_ua | iup_ua | idn_ua | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 11.04 | 16.61 | 13 | 0.89 | 70.80 | 70.96 | 70.64 | 117 s |
| ss | 21.72 | 33.87 | 13 | 3.24 | 57.10 | 56.85 | 57.34 | 102 s |
| ff | 13.94 | 16.41 | 14 | 2.43 | 88.28 | 89.18 | 87.38 | 158 s |

After trim the error was +2.6, −2.1 and +11.0 ps at tt, +21.7, −2.2 and +4.2 ps at ss, and −3.9,
−4.0 and +13.9 ps at ff, and the static mismatch +0.9, +0.5 and −0.2 % at tt, +1.4, −0.9 and −3.2 %
at ss, and +2.4, +2.0 and +1.9 % at ff, at 0.45, 0.85 and 1.25 V. Against attempt 5 (4.45 / 17.2 /
4.73 % and 7.3 / 36.8 / 11.3 ps) the static mismatch falls at every corner and the phase error at ss
by 15 ps. Both rows stay open: the phase error at ss (0.45 V, where the narrow UP switch is slow) and
the static mismatch at ss (1.25 V, where the UP current falls by 2.7 % in the bench's 0.8 ns window
against 0.9 % in a DC sweep) and at ff (the trim lands 2 % above static match).

Attempt 10 with the first 5 of the row's 10 mismatch samples at tt (`signoff sim -j 1
signoff/synth.toml pump --corner tt --samples 5`, 580 s of CPU, 116 s a sample); the other five were
not run:

| Sample | phase_error_ps | untrimmed_ps | trim_code | static_mismatch_pct | icp_ua | iup_ua | idn_ua |
|---|---|---|---|---|---|---|---|
| 1 | 11.84 | 10.18 | 15 | 3.83 | 73.76 | 75.00 | 72.53 |
| 2 | 5.18 | 9.28 | 14 | 1.15 | 69.26 | 69.07 | 69.45 |
| 3 | 4.48 | 5.53 | 17 | 4.83 | 73.89 | 75.52 | 72.25 |
| 4 | 12.90 | 14.52 | 18 | 3.81 | 71.12 | 72.31 | 69.92 |
| 5 | 10.36 | 38.47 | 7 | 7.78 | 71.26 | 68.68 | 73.85 |

All five meet 15 ps, and the trim codes stay within 7 to 18. The UP current's sigma at 0.85 V falls
from 5.4 to 3.2 µA with the larger UP mirror, while DN stays near 1.9 µA. Four samples leave the static
currents more than 2 % apart after trim. The search zeroes net charge, so a sample whose switches and
drivers move the dynamic part of that charge has it taken out of the static currents: 7.8 % over the
pulses' 200 ps overlap at 71 µA is about 1.1 fC. Matching the static currents under mismatch needs a
balance that reads them rather than the net charge, or switch charge that mismatch moves far less.

## Notes on the method

From attempt 6 on, the bench searches with five runs of 5 ns that each hold one trial code, measures the
code-16 pair in three more, and reads the trimmed pair and both static currents in one 12.9 ns run at
each voltage. Each figure of attempts 6 to 9 comes from `signoff sim -j 1 signoff/synth.toml pump
--corner C --samples 0`, schematic, nominal process.

Up to attempt 3, the fixed-code screening runs did not reproduce the bench's own numbers. The present pump at code 14 and tt gave −44.3, +5.1 and +10.5 ps in a fresh ngspice process against −52.5, −4.9 and +3.7 ps inside the bench, where the same transients follow the untrimmed runs and the search. The screening runs were used only to rank changes, and every figure in the tables above comes from the bench.

The zero-volt probe currents ring from one time step to the next after each pulse (about ±28 µA with trapezoidal integration). Their integrals were used, never their instantaneous values.

From attempt 4 on, the screening decks use the start-up file that the sign-off writes (with ngbehavior=hsa). Without it the same netlist gave net charges 0.5 fC away from the bench. With it, a fresh run at code 16 and 0.85 V gave the bench's own figure to four digits.

## Calibration comparator

The calibration mode must show that cmp changes its decision within one code of the zero-charge code (row pump_cal_flip, at most 1 code at tt, ss and ff). Every bench figure here is from `signoff sim signoff/synth.toml pump_cal --corner C -j 1`, schematic, nominal process, no mismatch. The scratch runs are single ngspice processes on the bench's own netlist at ss (1.71 V, 125 C, res and cap high), with the sign-off start-up file, code 12 or 18 as stated, and zero-volt probes in series with the UP and DN output switches and the calibration capacitor.

### Starting point

| Corner | zero_charge_code | decisions (code: cap moved) | flip_offset_codes | CPU |
|---|---|---|---|---|
| ss | 12.07 | 11: −138 mV, 12: −135 mV, 13: −93 mV, cmp low at all three | 2 (no flip) | 16.1 min |

### What the ss waveforms showed

| Question | Run | Figure |
|---|---|---|
| Leakage into the calibration capacitor | decision run at code 12, capacitor between pulse pairs (300 to 303.5 ns) | flat within 10 µV, so under 2 nA |
| Leakage through the off calibration select in normal mode | operating point | 9 pA |
| Charge per cycle on the filter, first pair after the operating point against later pairs | normal mode, code 12, 20 ps steps | +0.02 fC, then −1.04 fC from the second pair on |
| Tail of the first pair inside the old search window (2.5 to 12.5 ns) | same run | +1.02 fC still flows through the 100 Ω hold after 2.5 ns |
| Integration error of the decision settings (gear, trtol=7, 0.5 ns) | normal mode, code 12 | −1.66 fC a cycle against −0.97 fC with 10 ps steps; the DN switch's charge was 0.64 fC too large |
| The same on the calibration capacitor | calibration mode, code 12, three cycles | −2.03 mV a cycle against −1.15 mV with 10 ps steps |
| Calibration mode against normal mode at the same code | code 18, 10 ps steps | +0.28 fC a cycle into the capacitor (+0.41 fC through the two switches) against +0.30 fC into the filter |

The circuit was not the cause at ss. The bench's search read the tail of the first pulse pair with the second one, so it returned code 12 where the steady zero-charge code lies near 16.5, and the long decision runs lost about 0.45 fC a cycle to coarse steps on the slow gate edge of the DN switch. Both errors pushed the capacitor down at every code tried.

Accuracy against cost at ss, code 12, over the third to fifth pulse pairs (24.5 to 54.5 ns). The normal-mode figure is the charge a cycle into the filter, the calibration-mode figure the capacitor's fall over the three cycles, and the CPU is for one 55 ns run.

| Integration | Normal mode | Calibration mode | CPU a run (normal / calibration) |
|---|---|---|---|
| gear, trtol=1, 10 ps steps (reference) | −0.966 fC | −3.44 mV | 102 s / 91 s |
| gear, trtol=7, 0.5 ns (the old decision runs) | −1.658 fC | −6.09 mV | 29 s / 27 s |
| gear, trtol=2, 0.5 ns | −1.096 fC | −3.92 mV | 52 s / 48 s |
| gear, trtol=1, 0.5 ns | | −3.60 mV | 67 s (calibration) |
| gear, trtol=7, 0.5 ns, 100 ps grid over the pulses | −0.979 fC | | 34 s (normal) |
| gear, trtol=20, 1 ns, 100 ps grid | −0.950 fC | | 22 s (normal) |

The same at code 18, as the charge a cycle. The normal-mode figures are the third pair (8.5 to 18.5 ns, the search window) and the fourth.

| Integration | Normal mode, third pair | Normal mode, fourth pair | Calibration mode, into the capacitor |
|---|---|---|---|
| gear, trtol=1, 5 ps steps | +0.309 fC | +0.310 fC | |
| gear, trtol=1, 10 ps steps | +0.297 fC | +0.298 fC | +0.275 fC |
| gear, trtol=1, 1 ns, 100 ps grid | +0.233 fC | +0.234 fC | |
| gear, trtol=7, 1 ns, 100 ps grid | +0.262 fC | +0.278 fC | +0.234 fC |
| gear, trtol=20, 1 ns, 100 ps grid | −0.020 fC | +0.306 fC | +0.277 fC |

The grid is a bench source on its own resistor whose corners force time points every 100 ps from 0.3 to 1.8 ns after each reference edge. With it the charge stays within about 0.05 fC (a fifth of a code at ss) of the 10 ps runs, except for trtol=20 on the third pair in normal mode, which was 0.32 fC low. The search therefore uses trtol=7 and the decisions trtol=20.

### Attempt 1: search on the third pair, grid, trtol=20 throughout

| Corner | zero_charge_code | decisions (code: cap moved) | flip_offset_codes | CPU |
|---|---|---|---|---|
| ss | 18.06 | 17: +14.8 mV, 18: +38.4 mV, 19: +74.5 mV, cmp high at all three | 2 (no flip) | 15.9 min |

The search at trtol=20 read the third pair 0.32 fC low, which put the zero-charge code about 1.5 codes too high. The decisions agreed with the 10 ps reference.

### Attempt 2: search at trtol=7, two decisions

The search keeps the third pair (8.5 to 18.5 ns) at trtol=7. The decisions run at the two codes either side of the zero-charge code and at a third, one further on, only where those two agree.

| Corner | zero_charge_code | decisions (code: cap moved) | flip_offset_codes | CPU |
|---|---|---|---|---|
| ss | 16.55 | 16: −21.1 mV, 17: +14.8 mV | 0.05 | 9.9 min |
| tt | 17.36 | 17: +740 mV, 18: +25.7 mV, 16: −38.9 mV | 0.86 | 13.7 min |
| ff | 20.25 | 20: −11.1 mV, 21: +42.2 mV | 0.25 | 15.8 min |

Interpolated between the two decisions, the capacitor would stay put at code 16.59, 0.04 codes from the filter's zero-charge code.

At tt the decision at code 17 drove the capacitor from 0.902 to 1.642 V, which no charge of about 0.1 fC a cycle can do. A scratch run of the same decision (same netlist with probes, same settings, fresh process) moved it by +2.6 mV and ended with cmp high, which leaves the reported flip and figure unchanged but shows that the tt decision is not reproducible. In that scratch run the capacitor gained 0.2 mV in most cycles and lost 1.1 mV in 8 of the 64. In exactly those cycles the PFD's UP pulse was 2.2 ps shorter and its DN pulse 4.1 ps longer than in the others. Because the PFD has no path from the capacitor or the comparator (ideal supplies, static fdiv), the two states come from step placement at trtol=20, not from the circuit. The same scratch decision on a 25 ps grid (trtol=20) moved the capacitor by −7.3 mV and ended with cmp low. Its two states differed by 0.17 mV a cycle rather than 1.3 mV, and it took 524 s of analysis against 297 s. With that decision the flip at tt would lie between codes 17 and 18, 0.14 codes from the zero-charge code, so the decisions of the committed bench are step-dependent at tt. The next step is to move the decisions to the 25 ps grid and to rerun tt, ss and ff.

### Attempt 3: after the pump core rework

The same bench on the reworked pump core (attempt 10 above), with the calibration select widened from
W=8 and W=16 to W=32 and W=64 to match the output select again, at commit e8b9eda
(`signoff sim signoff/synth.toml pump_cal --corner C -j 1`, three corners side by side):

| Corner | zero_charge_code | capacitor at the end of the decisions (V) | flip_offset_codes |
|---|---|---|---|
| tt | 12.41 | 0.897 to 1.590 | 0.91 |
| ss | 13.67 | 0.838 to 0.880 | 1.17, **unmet** |
| ff | 13.57 | 0.946 to 0.965 | 0.07 |

At tt one decision again drove the capacitor by about 0.7 V, as in attempt 2. The ss flip lies 1.17 codes
from the zero-charge code, 0.17 codes outside the row. The decisions still run on the 100 ps grid.

### CPU

The whole bench took 9.9 CPU minutes at ss (search and two decisions), 13.7 at tt (search and three decisions) and 15.8 at ff (search and two decisions, about 7 minutes each), against 16.1 at ss before and the 3 minutes aimed at. A scratch decision of 64 reference cycles at tt took 5.0 CPU minutes (297 s of analysis), so two decisions alone exceed the aim at the accuracy above. Most of each cycle's time goes to the 1.5 ns around the pulse pair and to the PFD's lock-window delay chains, which switch on both reference edges.

## Bench CPU

The pump bench ran eleven transients a sample: a five-trial binary search on one pulse pair's net charge
at mid-supply (5 ns each), the code-16 pair at 0.45, 0.85 and 1.25 V (5 ns each), and the trimmed pair with
both static currents at the same three voltages (12.9 ns each). Every figure in this section comes from
the schematic. CPU is user plus system time of `signoff sim signoff/synth.toml pump --corner C -j 1
--samples 0` (or `--samples 3` at tt), run one at a time on the shared 8-core machine while other
benches ran beside it, so single runs vary by about 10 %.

### Where the time goes

The deck now prints ngspice's cumulative analysis time and Newton iterations after each run (`rusage time
traniter`). At tt a 5 ns pair
run takes 7.0 to 7.9 s and a 12.9 ns trimmed run 17.3 to 18.1 s. The operating point is about 0.5 s of a
pair run (8.45 s in all against 7.97 s of transient, scratch run at code 13 and 0.9 V), and device
evaluation is 79 % of the analysis (6.7 of 8.5 s). A pair run holds about 350 time points at 4.5 Newton
iterations each. The steps stay near 15 to 35 ps over the whole run, because the PFD's two lock-window
delay chains switch on both edges of ref while cal is high and keep switching for about 2.5 ns after each.
Loading the netlist and models adds about 3 s a sample.

### Attempt 1: bracketed trim search (kept)

The search keeps the largest code tried whose charge is not positive and the smallest whose charge is.
Codes 0 and 32 stand as untried ends, so code 0 comes out when code 1 is positive and code 31 when code 31
is not, as in the binary search. The code-16 runs now come first, and their charges at 0.85 and 1.25 V,
carried linearly to mid-supply, give the first guess: at 0.22 fC a code with 0.2 fC off for the short step
across the MSB below code 16, and at 0.27 fC a code above it. Later guesses step from the tried end at
0.22 fC a code, interpolate once both ends are tried, and halve from the fifth trial. The last step is the
binary search's own rule: of the two codes either side of zero, the one whose charge is smaller in
magnitude.

| Case | Binary search trials (code: fC) | Bracketed trials (code: fC) | trim_code before / after |
|---|---|---|---|
| tt | 16: +0.393, 8: −1.190, 12: −0.232, 14: +0.240, 13: +0.049 | 13: +0.049, 12: −0.232 | 13 / 13 |
| ss | 16: +0.417, 8: −1.463, 12: −0.303, 14: +0.098, 13: −0.078 | 13: −0.078, 14: +0.098 | 13 / 13 |
| ff | 16: +0.385, 8: −1.366, 12: −0.390, 14: +0.072, 13: −0.029 | 14: +0.072, 13: −0.029 | 13 / 13 |
| tt sample 1 | 16: −0.969, 24: +0.779, 20: +0.123, 18: −0.540, 19: −0.155 | 20: +0.123, 19: −0.155 | 20 / 20 |
| tt sample 2 | 16: +0.749, 8: −0.881, 12: +0.062, 10: −0.392, 11: −0.143 | 12: +0.062, 11: −0.143 | 12 / 12 |
| tt sample 3 | 16: +2.768, 8: +0.856, 4: +0.043, 2: −0.412, 3: −0.123 | 3: −0.123, 4: +0.043 | 4 / 4 |
| tt, seed 11, sample 1 | 16: +1.301, 8: −0.271, 12: +0.571, 10: +0.278, 9: +0.017 | 9: +0.017, 8: −0.271 | 9 / 9 |
| tt, seed 11, sample 2 | 16: +2.336, 8: +0.580, 4: −0.192, 6: +0.430, 5: +0.249 | 4: −0.192, 5: +0.249 | 4 / 4 |
| ss sample 1 | 16: −1.510, 24: +0.402, 20: −0.438, 22: +0.087, 21: −0.099 | 22: +0.087, 21: −0.099 | 22 / 22 |
| ss sample 2 | 16: +0.561, 8: −1.209, 12: −0.214, 14: +0.276, 13: +0.094 | 13: +0.094, 12: −0.214 | 13 / 13 |
| ff sample 1 | 16: −0.777, 24: +0.984, 20: +0.366, 18: −0.249, 19: +0.051 | 19: +0.051, 18: −0.249 | 19 / 19 |
| ff sample 2 | 16: +0.689, 8: −0.916, 12: −0.089, 14: +0.423, 13: +0.266 | 12: −0.089, 13: +0.266 | 12 / 12 |

With the first guess at 0.22 fC a code above code 16 as well (commit 197fed0), the three samples that trim
above 16 took three trials (tt sample 1: 22, 20, 19; ss sample 1: 24, 22, 21; ff sample 1: 21, 18, 19) and
ended on the same codes. Each trial that both searches ran gave the same charge to all six printed digits.
Every printed figure (trim_code, phase_error_ps, untrimmed_ps, static_mismatch_pct, icp_ua, iup_ua, idn_ua
and the three per-voltage phase and mismatch figures) is equal to the last digit in all twelve cases: tt,
ss and ff nominal (`--samples 0`), samples 1 to 3 at tt (`--samples 3`), two samples at tt drawn with
`--seed 11` (`--samples 2 --seed 11`) and samples 1 and 2 at ss and ff (`--samples 2`), each run with the
old and the new bench. The pytest case `tests/test_pump_search.py` runs the deck's own search block on
tables of charges. On 129 monotone tables with the crossing from −0.5 to 31.0 codes and steps of 0.12, 0.22
and 0.35 fC a code it gives the binary search's code every time, in at most nine trials, and it takes two or
three trials on tables shaped like the cases above.

The Newton iterations of a sample are the measure of work that does not move with the machine's load.
They were counted with `rusage traniter` after each run (the bench prints it now; for the old bench, a copy
of its deck), tt from the bench and ss and ff from copies of the benches' decks run alone:

| Corner | Iterations before (commit f0347b6) | Iterations after | Change |
|---|---|---|---|
| tt | 23,953 (7,841 trials, 4,756 code 16, 11,356 trimmed) | 19,252 | −19.6 % |
| ss | 18,999 | 15,278 | −19.6 % |
| ff | 30,014 | 23,962 | −20.2 % |

CPU is user plus system time of the same `signoff sim` runs. It moves by 10 % or more with what else runs
on the machine, so it scatters around the 20 % that the iterations give.

| Run | CPU before (commit f0347b6) | CPU after | Change |
|---|---|---|---|
| tt nominal | 125.3 s | 95.5 s (commit 4be13d3 with `traniter` printed) | −24 % |
| ss nominal | 107.8 s | 87.0 s (commit 197fed0) | −19 % |
| ff nominal | 171.7 s | 131.3 s (commit 197fed0) | −24 % |
| tt, 3 samples | 396.2 s, 132.1 s a sample | 297.6 s, 99.2 s a sample (commit 4be13d3) | −25 % |
| tt, 2 samples of seed 11 | 268.9 s, 134.5 s a sample | 206.7 s, 103.3 s a sample (commit 197fed0) | −23 % |
| ss, 2 samples | 150.2 s, 75.1 s a sample | 150.5 s, 75.3 s a sample (commit 4be13d3) | 0 % |
| ff, 2 samples | 287.5 s, 143.8 s a sample | 262.6 s, 131.3 s a sample (commit 4be13d3) | −9 % |

The second sample of seed 11 gave phase_error_ps = 182.4 with both benches: at code 4 and 0.45 V its
trimmed pair carried −12.0 fC, while at 0.85 and 1.25 V it stayed within 6 ps. That is a finding on the
pump at a low trim code and 0.45 V, not on the bench, and it is not followed up here.

The three 12.9 ns trimmed runs are now 59 % of a sample's iterations (11,356 of 19,252 at tt).

### Attempt 2: static currents in their own coarse run (dropped)

The trimmed pair ran alone for 5 ns at trtol=3. The static currents had a run of their own at trtol=20, 9.4 ns
long, with cal falling at 1.5 ns, ref holding UP from 2 ns and fdiv holding DN from 6.4 ns, each current read
2.2 to 3 ns after its edge as before (scratch bench, tt nominal).

| Figure | Bench | Own coarse run |
|---|---|---|
| static_mismatch_pct_045 | 0.891 % | 1.032 % |
| static_mismatch_pct_085 | 0.420 % | 0.494 % |
| static_mismatch_pct_125 | −0.162 % | −0.161 % |
| CPU a voltage | 17.5 s | 8.4 s pair + 6.8 s static |

The mismatch moved by 0.14 % at 0.45 V, more than the 0.1 % that counts as the same figure, for about 7 s a
sample. The currents are still settling when they are read, so the coarse steps move them. Scratch runs of
the static currents at code 13 and 0.85 V, tt:

| Run | trtol | iup (µA) | idn (µA) | Mismatch | Time points |
|---|---|---|---|---|---|
| bench stimulus, 12.9 ns | 3 | 70.9298 | 70.6324 | 0.420 % | 832 |
| bench stimulus, 12.9 ns | 7 | 70.9314 | 70.6380 | 0.415 % | 514 |
| bench stimulus, 12.9 ns | 20 | 70.9594 | 70.6284 | 0.468 % | 272 |
| static only, 9.4 ns | 7 | 70.9500 | 70.6273 | 0.456 % | 374 (1890 iterations) |
| static only, 9.4 ns | 20 | 70.9635 | 70.6280 | 0.474 % | 209 (1294 iterations) |

At trtol=7 a static-only run takes more Newton iterations (1890) than a whole pair run at trtol=3 (1573), so
it saves nothing.

### Attempt 3: coarse steps after the pair within one run (no effect)

The trimmed run stopped at 5 ns (`stop when time > 5n`), set `option trtol=20` and resumed. The resumed run
took 833 time points against 832 without the change: ngspice applies the option to the next analysis only.

### Other changes measured and not kept

| Change | Figure | CPU |
|---|---|---|
| `option bypass=1` | pair charge at code 13, 0.9 V, tt: +0.0898 fC against +0.0492 fC (0.57 ps) | 6.5 s against 8.3 s |
| No ref fall at 3.5 ns in the pair-only runs | +0.0482 fC against +0.0492 fC | 326 time points against 352 |
| No ref fall at 8.8 ns in the trimmed runs | idn −70.6326 µA against −70.6324 µA, the rest equal | 3706 iterations against 3778 |
| DN edge at 9.2 ns instead of 9.9 ns | DN did not switch on (idn +0.2 µA) | 747 time points against 832 |
| No ref fall at 8.8 ns, DN edge at 9.5 ns, run ends at 12.5 ns | idn −70.5665 µA against −70.6324 µA (mismatch +0.09 %) | 3560 iterations against 3778 |

Two ideas were not built. Three output voltages in one transient would step the held output by 0.4 V, and
the filter's 68 pF behind 17.5 kΩ would then draw about 23 µA through the bench's hold for microseconds,
against the 36 nA that a 0.1 fC pair charge averages over its 2.8 ns window. One operating point for all
runs would save about 0.5 s a run, but a code change inside a run needs about 10 ns for the UP mirror's gate
to settle, which costs more than the operating point and the clearing edge together.

### Where it stands

The bench does 20 % less work a sample at every corner. Its samples took 1.65 CPU minutes at tt, 1.25 at ss
and 2.2 at ff in the runs above, against the 1.0 minute aimed at. Scaled from the old bench's share of the
CI run of commit 8fa42b6 (80.5 minutes of wall time for its 30 samples), the new bench needs about 64 there.
From the old bench's CPU a sample here (2.2, 1.25 and 2.4 minutes at tt, ss and ff, 58.5 minutes for 30
samples), it needs about 47.
The rest of the time goes to the pair runs themselves (7 to 12 s each, set by the PFD's delay chains at
the step that holds the charge to 0.01 fC) and to the static currents, whose figures move by up to 0.14 %
when their steps are coarser.

## Extracted pump with full dummy swings

The switch drivers were resized so that each dummy switch turns off within the reset pulse on the extracted layout (runs/pump_layout.md, attempt 6, commit 1995a35). The pump bench then gave 22.42, 37.40 and 31.65 ps at tt, ss and ff, at codes 14, 15 and 12 with the static currents 0.77, 3.63 and 1.89 % apart (nominal, `--samples 0`). The error has become a tilt over the output voltage: −22.4, +2.1 and −4.3 ps at tt, −4.1, +1.1 and +37.4 ps at ss, −31.6, −8.3 and +21.0 ps at ff, at 0.45, 0.85 and 1.25 V.

The attempts below are scratch transients of the pump bench's netlist on the extraction at tt, one pulse pair at code 16 (build/, not the bench). The tilt is the net charge at 1.25 V minus that at 0.45 V; 1 fC is about 14 ps at this Icp.

| Attempt | Change on the extraction of attempt 6 (dni pull-up W=2.75) | q at 0.45 V (fC) | q at 0.85 V (fC) | q at 1.25 V (fC) | tilt (fC) |
|---|---|---|---|---|---|
| none | | −1.96 | −0.72 | +1.46 | +3.42 |
| diagnosis | UP dummy chain back at W=0.5 and W=0.84 | −5.95 | | −4.99 | +0.96 |
| 1 | pu capacitor 10 µm square | −1.64 | | +1.06 | +2.70 |
| 1 | pu capacitor 14 µm square | −1.49 | | +0.91 | +2.40 |
| 2 | pu capacitor 10 µm, dnl pull-down W=1.4 | −1.36 | −0.39 | +1.27 | +2.63 |
| 2 | pu capacitor 10 µm, dnl pull-down W=1.2 | −1.26 | −0.22 | +1.37 | +2.63 |
| 2 | pu capacitor 10 µm, dnl pull-down W=1 | −1.06 | | −1.01 | −0.05 |
| 2 | pu capacitor 10 µm, dnl pull-down W=0.6 | −12.34 | | +2.29 | +14.63 |
| 3 | output switches' turn-off edges faster (upl pull-up W=2, dnh pull-down W=1) | −11.95 | | −0.86 | +11.09 |
| 3 | upl pull-up W=2 | −14.78 | | −2.39 | +12.39 |
| 3 | upl pull-up W=0.5 | +0.13 | +2.12 | +3.18 | +3.05 |
| 3 | upl pull-up W=0.42 | +1.32 | +3.64 | +7.33 | +6.01 |


On the extraction of commit 1995a35 (dni pull-up W=3.25), the same runs with half-size switches on core whose gates take the opposite phase, to absorb the output switches' channel charge:

| Attempt | Change | q at 0.45 V (fC) | q at 0.85 V (fC) | q at 1.25 V (fC) | tilt (fC) |
|---|---|---|---|---|---|
| none | | −0.91 | +0.54 | +2.26 | +3.17 |
| 4 | PMOS lvt W=2.25 L=0.35 on core, gate uph, and NMOS lvt W=0.625 L=0.15 on core, gate dnl | −1.12 | −0.21 | +1.49 | +2.61 |
| 4 | the PMOS alone | −1.17 | −0.44 | +1.46 | +2.63 |

The diagnosis row shows where the flat curve of the schematic came from: a dummy whose gate ramps slowly turns off later where its side's switch gives more charge, and so takes back the difference. With full swings that compensation is gone. Attempt 1 recovers a fifth of it. Attempt 2 at W=1 is flat, but there the DN dummy's gate crosses off 271 ps after dn rises with twice the driver wire, after the pulse ends at 254 ps, and W=0.6 shows how steep the charge is on either side of it, so it brings back the dependence on wire that the resizing removed. Attempt 3 shows that the output switches' slow turn-off edges already hold the tilt down. Attempt 4 takes a sixth of the tilt, so the output switches' channel charge is not its main source. None was drawn; the tilt needs a fix in the pump core that does not rest on the drivers' edges.

### Where the CPU went and why the decisions moved with the step

Every figure in this part comes from the schematic, nominal process, no mismatch. The scratch runs are
single ngspice processes on the bench's own netlist at tt with the sign-off start-up file, in
calibration mode at code 12 for 120 ns (ten pulse pairs), except where the normal mode is named. The
machine was shared with other runs, so the CPU figures of scratch runs carry about 20 %.

The committed bench at tt (`signoff sim signoff/synth.toml pump_cal --corner tt -j 1`, commit f0347b6)
took 17.3 CPU minutes: five search runs of about 19 s each and three decisions of about 5.3 minutes.
In a search run the operating point took 0.3 s and the transient 16 s, at 5.7 Newton iterations a
time point, so the cost is the time points of the transient and not the operating point. The KLU
solver took the same search run from 16.7 to 12.8 s with the same time points and the same charge to
six digits. Device bypass took it to 13.3 s but moved the charge from −0.127 to −0.042 fC, and was not
used.

| Corner | zero_charge_code | decisions (code: cap moved) | flip_offset_codes | CPU |
|---|---|---|---|---|
| tt | 12.41 | 12: +688 mV, 13: +38.6 mV, 11: −4.9 mV | 0.91 | 17.3 min |

The +688 mV decision at code 12 came back the same in a fresh process. The capacitor rose by 0.2 mV a
cycle until the reference edge at 603 ns, where the integrator took one step of 0.28 ns from 602.72 ns
onto the reference source's corner and came out of it with the PFD's UP output at 1.65 V while DN stayed
low. No clock edge had arrived, so the UP flip-flop was set by the step, not by the circuit. UP then
stayed on for 10 ns and moved the capacitor by 0.69 V. Two further faults showed in the same run. In 7 of
the 64 cycles the capacitor fell by 0.24 to 0.30 mV where the others rose by 0.20 mV, and the cycles of each kind
had their own pattern of steps from the reference edge on. And on finer grids the move at code 12 was
negative, so the decision itself depended on the step.

Move of the capacitor in one cycle at code 12, over the nine cycles after the first. Every grid here is
a source of its own on 1 MΩ whose corners force time points at the stated spacing over the stated
window after each reference edge (which was the bench's form, with 100 ps from 0.4 to 1.9 ns).

| Integration | Move a cycle (mV) | Time points a cycle | CPU a cycle |
|---|---|---|---|
| gear, trtol=1, steps of 4 ps at most (reference, five cycles) | −0.091 to −0.097 | 2516 | 32 s |
| trtol=20, 100 ps grid from 0.4 to 1.9 ns (the bench's decisions) | +0.19 to +0.20, one cycle −0.30 | 146 | 4.5 s |
| trtol=20, 50 ps grid from −0.2 to 1.3 ns | +0.28 to +0.32 | 197 | 4.3 s |
| trtol=20, 25 ps grid from −0.2 to 1.3 ns | −0.160 to −0.172 | 324 | 7.0 s |
| trtol=20, 12.5 ps grid from −0.2 to 1.3 ns | −0.069 to −0.085 | 588 | 10.8 s |
| trtol=20, 25 ps grid from 0.6 to 1.4 ns | −0.19 to −0.24, one cycle −0.095 | 218 | 4.7 s |
| trtol=20, 12.5 ps grid from 0.6 to 1.4 ns | −0.117 to −0.137 | 360 | 6.7 s |
| trtol=3, 25 ps grid from 0.6 to 1.4 ns | −0.079 to −0.096 | 346 | 7.9 s |
| trtol=1, no grid, steps of 0.5 ns at most | −0.132 to −0.144 | 398 | 10.8 s |
| trtol=3, no grid, 0.5 ns | −0.115 to −0.127, one cycle −0.073 | 234 | 7.1 s |
| trtol=3, no grid, 0.2 ns (the new bench) | −0.112 to −0.127, one cycle −0.100 | 244 | 6.9 s |
| trtol=3, no grid, 0.2 ns, device bypass | −0.008 to −0.131 | 243 | 4.9 s |
| trtol=5, no grid, 0.5 ns | +0.075 to +0.089, one cycle −0.079 | 184 | 5.7 s |

A corner of a source is a breakpoint, and ngspice restarts at each one with a first-order step a tenth
of the shorter of the step before and the gap to the next corner. A grid therefore sets the integration
error in the pulse window rather than removing it, and the error did not fall steadily with the
spacing (+0.30, −0.17 and −0.08 mV at 50, 25 and 12.5 ps). The error arises between 0.9 and 1.3 ns
after the edge at tt, while the pulses end and core settles. The integrator's own steps at trtol=3
came within 0.03 mV of the reference on average at a cost close to the 25 ps grid's, and need no window
placed per corner (the pulses run from 0.56 to 0.81 ns after the edge at ff, 0.72 to 1.00 at tt and
0.97 to 1.35 at ss). One code moves the capacitor by roughly 0.4 mV a cycle, so 0.03 mV is under a
tenth of a code.

The normal-mode search read −0.218 fC for the third pulse pair at code 12 with 4 ps steps, −0.233 fC at
trtol=3 in a fresh process and −0.277 fC at trtol=3 as the fourth run of a process, against −0.127 fC in
the committed bench (trtol=7 on the 100 ps grid). The committed search put zero charge about 0.4 codes
low at tt.

Of the 244 time points a cycle at trtol=3, about 70 lie within 2 ns of the reference edge, where the
charge is decided, and about 125 follow the rising and falling reference edges through the PFD's
lock-window delay chains, which carry no charge to the pump but switch on both edges.

### Attempt 4: the integrator's own steps at trtol=3, secant search

The bench drops the grid and runs both the search and the decisions with gear at trtol=3, the KLU
solver and steps of 0.2 ns at most. The search starts at code 16, runs 8 or 24 next, and then steps by
the secant between the two codes on either side of zero charge until two neighbouring codes hold it
between them (four runs at tt, against five or six). Each decision reads the capacitor 1 ns before every
reference edge and voids the bench, printing no figure, where it moved by more than 20 mV in one cycle.
The row's words are kept: 64 reference cycles after the auto-zero at the two codes either side of zero
charge and one further where both decide alike, cmp read at CMOS levels, the 0.5 pF capacitor and the
auto-zeroed follower.

Each figure below is from `signoff sim signoff/synth.toml pump_cal --corner C -j 1`, one corner at a
time, schematic, nominal process, at commit 8d1e6e5 (tt) and 439d086 (ss and ff, which differ only in
how a void run and the end of the code range are handled), and the CPU is the user time of that command.

| Corner | zero_charge_code | decisions (code: cap moved) | flip_offset_codes | largest move in a cycle | CPU |
|---|---|---|---|---|---|
| tt | 12.85 | 12: −10.0 mV, 13: +20.9 mV | 0.35 | 0.46 mV | 13.8 min |
| ss | 13.43 | 13: +1.1 mV, 14: +15.7 mV, 12: −25.4 mV | 0.93 | 0.53 mV | 19.7 min |
| ff | 13.57 | 13: +13.7 mV, 14: +33.8 mV, 12: −19.5 mV | 1.07, **unmet** | 0.75 mV | 22.5 min |

The search took four runs at each corner and about a minute of CPU, and a decision of 64 cycles 6.5
to 7 minutes, so the decisions are nearly all of the cost. The row is met at tt and ss and missed at ff
by 0.07 codes. At ss the decision at code 13 moved the capacitor by only 1.1 mV over 64 cycles (0.017 mV
a cycle, under a tenth of a code), so that decision lies close to the comparator's threshold.

Interpolated between the decisions' capacitor moves, the capacitor would hold still at code 12.32 at tt,
12.96 at ss and 12.59 at ff, against zero charge on the filter at 12.85, 13.43 and 13.57. The calibration
path therefore takes more UP charge a cycle than the output path at the same code, by about half a code
at tt and ss and a whole code at ff. On the 100 ps grid of attempt 3 the same corners read 0.07
codes at ff and 1.17 at ss, with decisions that moved with the step. The difference lies between the calibration select with its
0.5 pF capacitor and the output select on the bench's held output, and was not traced further here.

The closest decision, ss at code 13, was run again on a second set of steps: the bench's own ss
netlist and control lines in a fresh ngspice process, with a source added whose corners force time
points every 25 ps from 0.85 to 1.75 ns after each reference edge, over the ss pulses and their settling
(scratch, 417 s of CPU). The capacitor moved by +1.18 mV against the bench's +1.08 mV and cmp ended high
in both, so the decision did not change with the step. The tt and ff decisions moved the capacitor by
10 mV or more and were not rerun.

The bench misses the 7 CPU minutes aimed at a corner. Two decisions of 64 cycles at about 6 s a cycle
take 13 minutes on their own, and a third where the first two agree (ss and ff) adds 6.5 to 7. The forms in the
table above that cost less a cycle moved the decision by a tenth of a code or more, and device bypass,
the one change that cut the cost of a time point, moved the charge by 0.085 fC.

## Trace of the 0.45 V cliff at ss

Three ss samples of the CI run of 781bb0d read −238.1 and −240.9 ps at 0.45 V (samples 1 and 2, codes 21 and 18) and +150.8 ps at 1.25 V (sample 3, code 7), where code 16 read −13.4 ps in sample 2. The same bench on the same extraction gave the same figures again here (`signoff sim signoff/synth.toml pump --corner ss -j 2`, commit 7dfcdfc, flat extraction, samples 1 to 10 are seeds 1 to 10), so the samples are seeds 1, 2 and 3. The trimmed 0.45 V case of sample 2 was then run alone from that run's deck, in scratch copies that print the pulse-pair charge and write upl, uph, upm, pu, nd, dnl, dnh, core, dummy and the PFD's qup, qdn, kill and killb.

| Run of sample 2, code 18, 0.45 V | charge of the measured pair (fC) | charge before it, 0.2 to 2.2 ns (fC) |
|---|---|---|
| the bench's run, 0.1 ns steps, 12.9 ns | −13.98 | +64.3 |
| the search's run, 0.1 ns steps, 5 ns | −13.98 | +64.3 |
| steps of 5 ps at most, 5 ns | −13.94 | +63.5 |
| code 16, steps of 5 ps at most | −0.78 | −0.80 |
| code 18, both flip-flops and their slave latches set clear by `.ic` | −0.17 | −0.24 |
| the same at 1.25 V | +2.48 | +1.32 |

The step is not the cause: 5 ps steps lose the same 14 fC, one whole UP pulse. The trace shows the cause at time zero. The operating point came out with the PFD's UP flip-flop set (qup 1.71 V, qdn 0), so the pump sourced 60 µA into the output from the start until the first reference edge cleared both flip-flops at about 1.6 ns. In that state the operating point holds the dummy at 0.31 V against 0.48 V in pulsed operation, and at the measured pair (3.0 ns) it had come back only to 0.34 V. With the dummy 0.14 V low, the UP pulse charged the dummy side and the output lost the pulse. An operating point run of each trimmed case showed the same set flip-flop in every sample that jumped: qup set in sample 1 at code 21 and sample 2 at code 18 at 0.45 V, and qdn set in sample 2 at code 18 and sample 3 at code 7 at 1.25 V. Which state Newton finds depends on the trim code and the output voltage, which is why the error looked like a cliff over the code. Holding only qup and qdn at zero with `.ic` was not enough, since the slave latch then set qdn again 0.1 ns into the run.

The cliff is therefore the bench's, not the pump's. benches/pump.sp now starts every run with both flip-flops clear, their outputs and slave latch nodes set by `.ic`. The same ss run with that bench (`signoff sim signoff/synth.toml pump --corner ss -j 2`, flat extraction, 28.6 CPU minutes for the 10 samples) reads:

| ss sample (seed) | trim_code | phase_ps_045 | phase_ps_085 | phase_ps_125 | untrimmed_ps | static_mismatch_pct |
|---|---|---|---|---|---|---|
| 1 | 21 | +7.94 (−238.14 before) | −2.38 | +44.42 | 24.30 (95.53) | 11.92 (8.70) |
| 2 | 18 | −2.94 (−240.94 before) | +1.64 | +43.80 (154.62) | 33.55 | 6.62 (5.35) |
| 3 | 7 | −11.14 | −2.76 (19.61) | +25.92 (150.84) | 85.06 (215.73) | 11.55 (7.77) |
| 4 | 12 | −4.57 | +1.12 | +32.87 | 57.53 | 6.41 |
| 5 | 25 | +5.75 | −1.47 | +48.23 | 42.87 | 13.65 |
| 6 | 14 | −9.76 | −2.99 | +32.93 | 43.05 (9.78) | 5.24 |
| 7 | 16 | −6.88 | −0.27 | +34.32 | 34.32 | 5.13 |
| 8 | 17 | −0.51 | −2.01 | +33.55 | 27.25 (149.83) | 5.71 |
| 9 | 27 | −3.79 | −1.20 | +44.44 | 58.95 (304.37) | 14.57 |
| 10 | 5 | −26.51 | +1.43 | +27.11 | 101.84 | 14.72 |

Figures in brackets are the run before the fix, where they differ by more than 1 ps or 0.1 %. The ss static phase error is now 25.9 to 48.2 ps over the 10 samples, set at 1.25 V in every sample, which is the tilt of the net charge over the output voltage that the pump's rebuild has to remove. The trim codes did not move. The untrimmed figure moved in six samples and the static mismatch in three, since both come from runs that shared the same operating point. The tt sample of seed 11 that read −12 fC at code 4 (schematic, section "Bench CPU") was not rerun; its form, a whole pulse lost at 0.45 V and a low code, is the same.

## Read in lock on the hand-sized charge path

From the tree of commit c1ee9a3 the pump bench trims with cal high, as the chip does, and reads the
static phase error on an aligned ref and fdiv pair with cal low, the second such pair after the select
switches, inside each of its three trimmed runs. ref and fdiv come from matched kit inv_16 drivers.
The figures below are from `signoff sim` on that tree (ten samples a corner, merged extraction, tt in
`signoff/pump.toml` and ss and ff in `signoff/synth.toml`), and the CI run of aec35fc on a clean clone
gave the same rows.

| Corner | static_phase_error (ps) | pump_static_mismatch (%) | lock less calibration (ps) | trim codes |
|---|---|---|---|---|
| tt | 10.82 to 24.43 | 1.04 to 5.84 | 1.13 to 4.26 | 10 to 17 |
| ss | 24.61 to 37.68 | 4.85 to 10.62 | 1.18 to 6.41 | 8 to 15 |
| ff | 2.38 to 15.38 | 0.42 to 3.01 | 0.29 to 2.07 | 12 to 17 |

Each corner's worst sample splits into the calibration figure left at vmid by the trim (its
residue), the change of the calibration figure from vmid to the worst voltage (the tilt), and the lock
pair less the calibration pair at that voltage:

| Corner, sample | Worst figure | Residue at 0.85 V | Tilt | Lock less calibration |
|---|---|---|---|---|
| tt, sample 4, code 15 | +24.43 ps at 0.45 V | +2.52 | +24.68 | −2.77 |
| ss, sample 4, code 13 | +37.68 ps at 0.45 V | +2.01 | +40.45 | −4.79 |
| ff, sample 7, code 14 | +15.38 ps at 0.45 V | +2.90 | +12.70 | −0.22 |

The tilt is the largest part at every corner, as the design review's case P5 predicts, and it sets
the worst figure of every sample at 0.45 V. The residue stays within one code (3.3 ps at ss), and the
lock pair less the calibration pair within 6.4 ps.

## The trim to the nearest code

pump_trim's SAR now integrates half of each comparison's 64 cycles at the trial code and half at the
code below, so that it ends at the code nearest the zero charge (`doc/datasheet.rst`, Calibration). The
pump bench and the model's pump deck end their searches by the same rule, read from the charges: of the
two neighbouring codes either side of zero, the higher is kept unless the sum of their charges is
positive. The pump bench also prints the two parts of its lock figure that the trim and the pump set:
`trim_residue_ps`, the calibration pair's figure at 0.85 V, where the trim is found, and `tilt_ps`, the
calibration pair's change from 0.85 V to the worse end of the range.

Pump bench, ten samples at each corner, merged extraction, `signoff sim signoff/synth.toml pump --corner
C -j 2` on the tree of 83cdb13 with the nearest-code search (ss and ff are the rows of this
configuration, tt the same samples that `signoff/pump.toml` judges):

| Corner | static_phase_error (ps) | trim_residue_ps | tilt_ps | lock less calibration (ps) | trim codes | pump_static_mismatch (%) |
|---|---|---|---|---|---|---|
| tt | 10.82 to 24.43 | 0.14 to 2.52 | 12.74 to 24.68 | 1.13 to 4.26 | 10 to 17 | 1.04 to 5.84 |
| ss | 24.61 to 37.68 | 0.54 to 2.06 | 27.76 to 40.45 | 1.18 to 6.40 | 8 to 15 | 4.85 to 10.62 |
| ff | 2.38 to 15.38 | 0.22 to 2.90 | 3.97 to 14.76 | 0.29 to 2.07 | 12 to 17 | 0.42 to 3.01 |

Every sample ended at the same code as with the earlier rule (the smaller of the two charges), so every
figure equals that of the CI run of aec35fc: with a charge that rises nearly linearly by code, the
smaller charge and the nearer code are the same code. The worst mismatch sample, ss sample 5 at
10.62 %, is unchanged, and `model/mismatch.py` keeps that figure with the new digest of the bench.

Over the 38 pairs of neighbouring codes that these searches tried, a code moved the pulse pair's charge
by 0.18 to 0.27 fC, which is 2.5 to 3.3 ps at tt, 3.4 to 4.6 ps at ss and 2.0 to 2.6 ps at ff at each
sample's own Icp, so half a code is 1.0 to 2.3 ps. The residue read at 0.85 V exceeds half a code at ff
sample 7 (2.90 ps at code 14, whose trial charge was +0.073 fC, 0.85 ps): the trimmed run reads the
calibration pair about 0.17 fC away from the same pair in the trial run. The two runs differ in their
history before the pair, and the design review puts the bench's own step error at 1 to 2 ps at its
100 ps limit; that this difference is the step error was not measured here, and the half-step pair
that is to measure it is part of the pump's rebuild. The tilt is the largest part at every corner and sets every sample's worst figure at 0.45 V.

### The calibration path's offset from the output path

`benches/pump_cal.sp` runs the chip's calibration (comparator zeroing, 64 cycles into the 0.5 pF
capacitor) at the two codes either side of the output path's zero charge, and a third where both
decisions agree. It now also interpolates the code at which the capacitor would hold still between
the two codes whose 64-cycle moves hold zero between them, and prints `cal_offset_codes`, that code less
the output path's zero-charge code. Row pump_cal_offset holds it within ±0.5 codes at tt, ss and ff.

Nominal process, merged extraction, `signoff sim signoff/synth.toml pump_cal --corner C -j 2` on the
tree of 83cdb13 with the nearest-code changes, one run a corner:

| Corner | zero_charge_code | capacitor's moves (mV) | still_code | cal_offset_codes | flip_offset_codes | ngspice analysis (s) |
|---|---|---|---|---|---|---|
| tt | 13.913 | −9.41 at 13, +0.82 at 14 | 13.920 | +0.007 | 0.413 | 88.8 |
| ss | 12.407 | −4.21 at 12, +6.16 at 13 | 12.406 | −0.000 | 0.093 | 82.4 |
| ff | 14.258 | −10.50 at 13, −0.54 at 14, +11.03 at 15 | 14.054 | −0.204 | 0.758 | 144.5 |

In that first form the bench took the still point's pair of codes from the comparator's decisions.
At ff they pointed to codes 13 and 14, whose moves (−10.50 and −0.54 mV) do not hold zero between them,
so the still point 14.054 was a line carried past code 14. The bench now takes the pair by the signs of
the moves, 14 and 15 at ff, says in its log when no pair holds zero, and its tests include a bowed
capacitor with a comparator offset where the two choices differ. tt and ss kept their pairs. The ff run
again (`signoff sim signoff/synth.toml pump_cal --corner ff -j 1`, same tree otherwise):

| Corner | zero_charge_code | capacitor's moves (mV) | still_code | cal_offset_codes | flip_offset_codes |
|---|---|---|---|---|---|
| ff | 14.258 | −10.50 at 13, −0.54 at 14, +11.03 at 15 | 14.046 | −0.212 | 0.758 |

The row is met at every corner on its first run, with the largest offset at ff, −0.21 codes. At ff the
comparator read high at code 14, although the capacitor had moved −0.54 mV, 0.05 codes at
10.8 mV a code there; the flip then falls between codes 13 and 14, and flip_offset_codes, which takes the
flip at the midpoint of the two codes whose decisions differ, reads 0.76 codes. The capacitor's still
point and the comparator's decision at code 14 put the flip within about 0.05 codes of 14.046, so
pump_cal_flip's figure at ff is coarse by up to half a code; it is within its one code. On the
kit-cell charge path the same bench read flip_offset_codes 0.55 / 0.51 / 0.18 at tt / ss / ff (runs of
3f6daf8, `runs/ci.md`); the still point was not printed then.
