# Pump static phase error at 0.45 V

Attempts at the static phase error of the charge pump at vctrl = 0.45 V. Each attempt was run in a copy of the project with its own spice/pump.spice. Every figure in the attempt tables comes from the pump bench (`signoff sim -j 1 signoff/synth.toml pump --corner C --samples 0`) on the schematic with junction areas and estimated wire loads, at nominal process for the corner and with no mismatch. The row static_phase_error is judged with 10 mismatch samples, which were not run here.

phase_error_ps is the worst magnitude after the trim search over out = 0.45, 0.85 and 1.25 V, and untrimmed_ps the same at code 16. iup_ua, idn_ua and idd_ma are taken at out = 0.85 V and code 16.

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

## Notes on the method

The fixed-code screening runs do not reproduce the bench's own numbers. The present pump at code 14 and tt gave −44.3, +5.1 and +10.5 ps in a fresh ngspice process against −52.5, −4.9 and +3.7 ps inside the bench, where the same transients follow the untrimmed runs and the search. The screening runs were used only to rank changes, and every figure in the tables above comes from the bench.

The zero-volt probe currents ring from one time step to the next after each pulse (about ±28 µA with trapezoidal integration). Their integrals were used, never their instantaneous values.
