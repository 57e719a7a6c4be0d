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
