# Pump layout

The pump is drawn by `layout/pump.tcl` (`make layout`) and checked by `signoff run signoff/pump.toml --only drc,lvs`. Each attempt below was judged by the pump bench on the extracted layout, `signoff sim signoff/pump.toml pump --corner tt -j 1 --samples 0` (attempts 1 to 3 through a copy of that configuration whose schematic had the cw_* lines taken out, since LVS refuses them). No mismatch sample and no corner but tt was run.

The schematic's figures at tt are 11.0 ps of static phase error and 0.89 % static mismatch at the trimmed code, with the estimated wire loads (commit f643b8c). The same bench with the wire loads taken out and the schematic sizes of commit f0347b6 gave 9.41 ps, 1.74 % and code 14.

## Attempts

| Attempt | Commit | Layout | trim_code | phase_error_ps | static_mismatch_pct | iup_ua, idn_ua at code 0 or trimmed |
|---|---|---|---|---|---|---|
| 1 | 3e17156 | UP source and trims as W=1.07 fingers, iref mirrors as W=1 fingers, tracks 0.6 um apart | 0 | 281.88 | 54.69 | 119.4, 69.6 |
| 2 | 0092389 | one finger width in each mirror (UP array W=2.13 with its diode, iref mirrors W=4) | 0 | 147.52 | 16.16 | 60.8, 70.2 |
| 3 | uncommitted, between 0092389 and 8aae895 | tracks 0.75 um apart, charge and driver nets on the nearest trunks, switch gates' tracks apart | 0 | 139.43 | 15.25 | 60.6, 70.1 |
| 4 | 1a04f26 | drivers beside their switches in two bands, their nets local to the band | 0 | 13.06 | 16.26 | 60.6, 70.1 |
| 5 | dca09bb | those bands' tracks 0.5 um from the devices | 2 | 12.04 | 14.05 | 61.6, 70.4 |

Attempt 1 failed on the mirror ratio: narrow pfet fingers carry far more current at the same gate voltage than the schematic's W=8 diode fingers. In attempts 2 and 3 the net charge was positive at every trim code (+4.7 to +11.9 fC a cycle), so the search ended at code 0. In attempts 4 and 5 the phase error meets 15 ps, but at codes 0 and 2, at the low end of the trim range, where the static currents are 13 to 16 % apart. In attempt 5 the error is −12.04, −4.33 and +8.21 ps at 0.45, 0.85 and 1.25 V, and 57.9 ps at code 16. The same bench through the synthesizer's configuration (`signoff sim signoff/synth.toml pump --corner tt -j 1 --samples 0`) simulates the same extracted pump.

## Attempt 5 at every corner

`signoff sim signoff/synth.toml pump --corner C -j 1 --samples 0` at commit 1eb1b6f (the layout of attempt 5), against the schematic's figures with estimated wire loads (commit f643b8c: 11.0 / 21.7 / 13.9 ps, 0.89 / 3.24 / 2.43 %).

| Corner | trim_code | phase_error_ps | static_mismatch_pct | untrimmed_ps | CPU (min) |
|---|---|---|---|---|---|
| tt | 2 | 12.04 | 14.05 | 57.90 | 3.3 (wall) |
| ss | 0 | 12.11 | 21.71 | 92.27 | 2.68 |
| ff | 11 | 18.56 | 3.04 | 31.38 | 4.24 |

At ss the search ends at code 0, the end of the range. At ff the DN drivers are fast enough for their wire, the code is near the schematic's, and the error is set at 1.25 V.

## Net charge at code 14 by wiring

Single transients of the pump bench's netlist at tt, code 14 and out 0.9 V (scratch runs in build/, the bench's first 5 ns with one trim code), with the extracted pump of each layout. dnb_min, dnm_max and dnl_min are the driver nets' extremes during the DN pulse.

| Extracted pump | qcycle (fC) | dnb_min (V) | dnm_max (V) | dnl_min (V) |
|---|---|---|---|---|
| attempt 3, wiring capacitance left out | −0.18 | 0.03 | 1.84 | −0.06 |
| attempt 3 | +10.38 | | | |
| attempt 3, only the capacitors on the driver nets | +9.33 | 0.68 | 0.18 | 1.78 |
| attempt 3, only the capacitors on pu, nd, ps and ns | −0.10 | | | |
| attempt 3, only the capacitors on core, out, ccal, dummy and c1top | +0.03 | | | |
| attempt 3, only the capacitors on vpc and vnc | −0.63 | | | |
| attempt 3 with the drivers in two bands of their own | +6.48 | 0.27 | 0.83 | |
| and driver and charge nets on the nearest trunks | +4.39 | 0.18 | 1.19 | 1.54 |
| and the drivers' nets local to the switch bands | +2.32 | 0.20 | 1.23 | 1.21 |
| and those bands at 0.6 um track pitch | +2.66 | 0.24 | 1.26 | 1.12 |
| attempt 4, the same with no trunks for the local nets | +2.65 | | | |
| +2.66 row without dnb's capacitors | −0.01 | 0.03 | 1.66 | 0.11 |
| +2.66 row without dnm's capacitors | −1.45 | 0.19 | 1.80 | 0.01 |
| +2.66 row without dnl's capacitors | +0.68 | 0.24 | 1.29 | 0.00 |
| attempt 5 | +2.32 | 0.23 | 1.34 | 0.91 |
| attempt 5 with the drivers' tracks next to the devices, not kept | +2.59 | 0.23 | 1.45 | 0.47 |

In attempt 5 the wiring on dnb, dnm and dnl is 4.57, 8.58 and 9.38 fF, on core 129 fF, on pu 53 fF and on ps 164 fF (sums of the extracted capacitors on each net).

The DN driver chain runs from dnb, a nand2_1 output of the PFD, through a W=1 pull-up on dnm and a W=0.42 pull-down on dnl. Within the 330 ps reset pulse it completes its swing with no wire and fails to with a few femtofarads, which leaves the DN dummy switch on during the DN pulse and takes part of the DN charge from core. The layout cannot take that wire out; the driver chain needs its margin back.

## Switch drivers with margin for their wire

The attempts below change the switch drivers on the layout of attempt 5. Each was judged first in single scratch transients of the pump bench's netlist (the bench's first 5 ns at a fixed trim code and out 0.9 V, in build/), at the end of which the driver nets' capacitors were doubled to check the margin. `dnl_off` and `uph_off` are the times at which the DN dummy's gate falls below 10 % of the supply and the UP dummy's gate rises above 90 %, and `pulse_end` the time at which dn falls through half the supply, all from dn's rising edge.

### Driver waveforms on attempt 5

At tt and code 14 the reset pulse on dn lasts 263 ps. In that time the DN chain, fed from the PFD's nand2_1 on dnb, takes dnb down to 0.23 V only, dnm up to 1.34 V, and dnl, the DN dummy's gate, down to 0.91 V, so the DN dummy never turns off. The UP side has the same weakness: uph, the UP dummy's gate, reaches only 1.29 V, and with pu near 1.06 V the UP dummy stays on for most of the UP pulse.

| Corner | qcycle at code 14 (fC) | dnl min (V) | uph max (V) |
|---|---|---|---|
| tt | +2.31 | 0.91 | 1.29 |
| ss | +3.52 | 0.94 | 1.27 |
| ff | +0.23 | 0.44 | 1.41 |

### Scratch attempts (layout of attempt 5, device sizes changed in its extraction)

| Attempt | Change | qcycle at code 14, tt (fC) | dnl_off / uph_off / pulse_end, tt (ps) | with twice the driver wire |
|---|---|---|---|---|
| A | DN chain sized up: dnm pull-up W=2.5, dnl pull-down W=1.2, dnl pull-up W=2 | +2.53 (with B's UP sizes) | full swing | dnb falls to 0.49 V only, dnl to 1.03 V: fails |
| B | DN chain fed from dn through a local inverter dni (W=3 / W=2), sizes of attempt 5 | −0.15 | 324 / never / 258 | |
| C | B with A's DN sizes, UP dummy chain W=1.5 pull-down on upm, W=2.5 pull-up on uph | +0.43 | 151 / 182 / 258 | 223 / 273 / 257 at tt: UP dummy late |
| D | C with W=2.5 and W=4 on the UP dummy chain, W=3 on dnm's pull-up, W=2 on dnl's pull-down | +0.74 | 126 / 136 / 257 | tt 222 / 200 / 258, ss 298 / 251 / 350, ff 175 / 164 / 209 |

Attempt A shows that no size in the pump saves a chain fed by the nand2_1: with twice the wire dnb itself no longer completes its swing. Attempt D is the one drawn, with the dni pull-up set for the trim code (attempt 6).

### Attempt 6: drawn

Commit 1995a35. DN is taken from dn through the local inverter (pull-up W=3.25, pull-down W=2), the DN chain has W=3 on dnm's pull-up and W=2 and W=2 on dnl, and the UP dummy chain W=2.5 on upm's pull-down and W=4 on uph's pull-up. `signoff run signoff/pump.toml --only lock,drc,lvs,pex` passes (Magic and KLayout DRC, LVS matched). The drawn wire is 11.3 fF on dni, 10.7 fF on dnh, 9.4 fF on dnm, 9.3 fF on dnl, 2.5 fF on dn, 5.3 fF on up, 10.5 fF on upl, 9.6 fF on upm and 10.3 fF on uph (sums of the extracted capacitors on each net).

Scratch transients of this extraction at code 14, with the drawn wire and with the driver nets' capacitors doubled:

| Corner | Wire | qcycle (fC) | dnh on | dnl_off | upl on | uph_off | pulse_end (ps) |
|---|---|---|---|---|---|---|---|
| tt | drawn | −0.07 | 114 | 150 | 78 | 132 | 255 |
| tt | doubled | −0.83 | 173 | 222 | 114 | 194 | 253 |
| ss | drawn | +1.29 | 147 | 197 | 110 | 168 | 348 |
| ss | doubled | +0.59 | 219 | 291 | 155 | 241 | 345 |
| ff | drawn | +0.13 | 90 | 117 | 61 | 107 | 206 |
| ff | doubled | −0.76 | 139 | 176 | 90 | 158 | 204 |

Doubling the driver wire now moves the net charge by 0.7 to 0.9 fC, about three trim codes, against +8.9 fC on attempt 5 at tt. dnh on and upl on are the times at which the output switches' gates pass 90 % and 10 % of the supply.

Pump bench, `signoff sim signoff/synth.toml pump --corner C -j 1 --samples 0`, extraction of commit 1995a35:

| Corner | trim_code | phase_error_ps | static_mismatch_pct | phase at 0.45 / 0.85 / 1.25 V (ps) | untrimmed_ps | CPU (min) |
|---|---|---|---|---|---|---|
| tt | 14 | 22.42 | 0.77 | −22.42 / +2.13 / −4.32 | 32.20 | 3.40 |
| ss | 15 | 37.40 | 3.63 | −4.11 / +1.05 / +37.40 | 43.53 | 2.54 |
| ff | 12 | 31.65 | 1.89 | −31.65 / −8.26 / +21.00 | 33.25 | 3.51 |

The trim code is back near the middle of its range at every corner, and the static mismatch meets 2 % at tt and ff. At ss it is +3.35, −0.59 and −3.63 % at 0.45, 0.85 and 1.25 V, the spread of the static currents over voltage at ss that the schematic showed too (3.24 %). The static phase error misses 15 ps at every corner: with both dummies now off during their pulses, the net charge rises with the output voltage (see runs/pump_static_phase_error.md, "Extracted pump with full dummy swings").

## Merged extraction

Every bench now simulates build/layout/pump_merged.spice, which `make build` writes from Magic's flat extraction (`signoff extract signoff/pump.toml pump -D merged=`, build/extracted/pump.spice) with scripts/merge_extraction.py. Fingers with the same model, l, gate, bulk and drain/source pair, in either order, become one device with the summed w, nf, ad, as, pd and ps, and every capacitor is kept. The 391 MOS fingers become 102 devices. `signoff run signoff/pump.toml --only lvs,pex` passes on it (100 devices and 19 ports match, 2652 fF of wiring), and the layout fault is still caught by lvs.

Three properties of the kit decide whether a merged device simulates like its fingers. ngspice picks the model bin on w/nf under the kit's start-up line `set ngbehavior=hsa`, which the sign-off and the project's scratch runs use. Without it the bin of the whole width is taken, and one W=40 nf=10 nfet_01v8 carried 5.3 % more current than ten W=4 fingers at tt (operating point, Vgs 0.9 V, Vds 1.0 V). With it the two agree within 5e-5 at tt. The kit's mismatch sigma goes with 1/sqrt(l·w·mult), so one device of the summed width draws the sigma of its fingers' average. For nfet_01v8 only, the kit multiplies that sigma by geometry factors in w, such as (0.035·7/w + 0.965), which the merged width lowers: the DN source's sigma falls by about 6 % (factor 1.057 for W=4 fingers against 0.994 for W=40). The same factors multiply each corner's threshold shift for every device kind, so with the ss and ff models a merged group and its fingers differ by 0.5 to 1.8 % in current at the same operating point at 27 °C (1.8 % for the UP source's W=2.13 L=2 fingers, five device kinds tried), against under 5e-5 at tt. The schematic writes each device as one W with nf, as the merged netlist does.

Pump bench, tt, nominal (`signoff sim signoff/pump.toml pump --corner tt --samples 0`, commit 3f6daf8, with `-D merged=` for Magic's flat netlist):

| Netlist | trim_code | phase_error_ps | phase at 0.45 / 0.85 / 1.25 V (ps) | untrimmed_ps | static_mismatch_pct | CPU (min) |
|---|---|---|---|---|---|---|
| Magic's flat extraction, 391 fingers | 14 | 24.99 | −24.37 / −6.40 / +24.99 | 31.63 | 1.269 | 3.12 |
| merged, 102 devices | 14 | 25.01 | −24.38 / −6.39 / +25.01 | 31.65 | 1.272 | 2.17 |

Static mismatch over 20 seeds at tt (`signoff sim signoff/pump.toml pump --corner tt --samples 20 -j 2`, the same bench and commit, flat with `-D merged=`). The merge renumbers the devices, so seed k draws a different sample on each netlist, and only the spreads compare.

| Figure | Flat: min / max / mean / sigma | Merged: min / max / mean / sigma |
|---|---|---|
| static_mismatch_pct (worst of three voltages) | 1.55 / 11.95 / 5.93 / 3.29 % | 1.23 / 11.80 / 5.88 / 3.09 % |
| static_mismatch_pct_085 (signed) | −8.31 / +11.17 / +1.59 / 5.91 % | −9.16 / +10.69 / +0.57 / 5.90 % |
| iup_ua at 0.85 V | 65.48 / 79.21 / 71.08 / 4.22 µA | 64.01 / 80.91 / 70.93 / 4.29 µA |
| idn_ua at 0.85 V | 66.45 / 73.09 / 69.86 / 1.60 µA | 68.04 / 74.15 / 70.42 / 1.53 µA |
| phase_error_ps | 20.66 / 36.19 / 27.69 / 3.61 ps | 18.63 / 35.19 / 26.62 / 5.07 ps |
| trim_code | 6 / 26 / 15.85 / 5.82 | 5 / 27 / 15.00 / 6.38 |
| CPU a sample | 3.80 min (76.0 for 20) | 2.13 min (42.7 for 20) |

The spreads agree within sampling error: a sigma from 20 samples carries about 16 %, and a mean about 1.3 % here. The DN current's sigma is 4 % lower on the merged netlist, as the geometry factor above predicts for the DN source, and the UP current, whose sources are pfet_01v8 with no such factor, sets most of the mismatch. The CPU is the user time of each command divided by its samples. The two runs shared the machine with other work at different times, and the nominal runs above, made one at a time, give the cleaner ratio (2.17 against 3.12 minutes).
