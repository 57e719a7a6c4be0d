# PFD charge path on transistors

The kit-cell charge path (mux2_1 select behind nand2 gates, dfrtp_1 flip-flops, maj3 reset hold) was
replaced by hand-sized transistors in `spice/pfd_core.spice`: a clocked-inverter select at the pins,
an inverter buffer, a dynamic flip-flop with D tied high, a NAND reset with three inverters of delay,
and two inverters to each output. The pump's own switch drivers in `spice/pump.spice` were resized in
the same pass.

## Prototype runs

The sizes were chosen on a scratch bench (not committed): the core, a copy of the pump's switch
drivers with its four steering switches as load, the window's input pins, and ref and fdiv from kit
inverters. Each line is 20 mismatch samples at ss (1.71 V, 125 °C, seeds 1 to 20), schematic, and gives
the sigma of the UP less DN width with both inputs from ref (cal high), at the PFD's outputs and at the
pump's switch gates, and of the lock pair's difference less the calibration pair's. The draws change
with every netlist, so a figure moves by about 15 % between lines for the draw alone.

| Variant | Reset pulse (ps) | Outputs, sigma (ps) | Switch gates, sigma (ps) | Lock less calibration, sigma (ps) |
|---|---|---|---|---|
| first sizing (select N 2 / P 4 stacked, flip-flop N 4 / P 4), old pump drivers, inv_2 drivers | 367 | 4.74 | 8.76 | 4.29 |
| all PFD widths × 4, old pump drivers, inv_2 drivers | 384 | 3.71 | 9.41 | 8.32 |
| first sizing, old pump drivers, inv_16 drivers | 370 | 3.42 | 18.01 | 1.77 |
| widths × 4, inv_16 drivers | 392 | 1.47 | 16.97 | 0.87 |
| widths × 4, pump's UP pull-up W=4 and DN pull-down W=2 | 392 | 1.46 | 2.43 | 0.88 |
| widths × 4, pump drivers at twice that | 392 | 1.48 | 1.81 | 0.89 |
| widths × 32 (far beyond use), enables from cal and one small inverter | 362 | 1.32 | 1.69 | 1.27 |
| the same, both enables from one buffered pair, UP select a copy on ref | 346 | 0.96 | 1.50 | 1.28 |
| built sizes (select N 8 / P 16, flip-flop N 32 to 48 / P 48), pump drivers as built | 346 | 1.03 | 1.17 | 1.16 |
| built sizes on kit fingers (nf), as committed | 327 | 0.98 | 1.15 | 1.08 |
| built sizes with kit inv_2 drivers | 328 | 3.29 | 3.39 | 12.23 |
| select at N 2 / P 4, inv_2 drivers | 328 | 5.53 | 5.75 | 8.72 |
| select at N 2 / P 4, inv_16 drivers | 327 | 4.01 | 4.14 | 6.49 |

The built sizes on single fingers gave 0.84 ps (tt) and 0.53 ps (ff) at the switch gates. The mean UP less DN
difference was 21 ps at ss while the UP select's enables were tied to the rails and the DN select's
came from cal and a small inverter, and 0.3 ps once both came from one buffered pair.

## Figures of the benches

`signoff sim` on the tree of commit c1ee9a3, ten samples a corner, schematic PFD and the drawn pump's
merged extraction. The PFD rows are those of the CI run of aec35fc on a clean clone, whose PFD bench
takes the charge path with the window's pins as load; the rest equal that run's.

| Figure | tt | ss | ff |
|---|---|---|---|
| pfd_width_mismatch (%) | −0.24 to 0.51 | −0.19 to 0.55 | −0.26 to 0.49 |
| pfd_lock_offset (ps) | −2.76 to 1.17 | −3.62 to 1.47 | −2.22 to 0.92 |
| reset pulse, nominal (ps, PFD window bench) | 265.7 | 333.7 | 201.7 |
| lock window, nominal (ns) | 2.32 | 2.86 | 1.76 |
| pump bench: UP less DN width at the switch gates, lock pair (ps) | see below | −4.3 to +0.9 | |
| pump bench: lock less calibration (ps) | | 1.2 to 6.4 | 0.29 to 2.07 |
| pump_static_mismatch (%) | see below | 4.85 to 10.62 | 0.42 to 3.01 |
| static_phase_error, read in lock (ps) | see below | 24.6 to 37.7 | 2.4 to 15.4 |

## The pump's static mismatch after the match

With the widths matched, the ss samples still end their trim at codes 8 to 15, and their static
currents at the trimmed code differ by 2.1 to 8.0 % at 0.85 V, while their switch-gate widths differ by
less than 1.3 %. The trim therefore pays for a net charge that is not a width difference. Every sample
also tilts by about −2.8 % from 0.45 to 1.25 V, and the nominal schematic pump at ss tilts alike
(+1.48 / −0.40 / −2.60 % at 0.45 / 0.85 / 1.25 V, `signoff sim --schematic`). The design review's case
P5 names the dummy follower's offset and the cascodes' headroom at ss, whose charge sharing on pu and
nd at each switch edge depends on the sample and on vctrl. That is the pump core's rebuild and is not
mended here.

The old skewed drivers flattened the net charge over vctrl at ss (nominal schematic, static phase
error +13.2 / −2.7 / −0.9 ps at 0.45 / 0.85 / 1.25 V, against +37.5 / +1.1 / −15.4 ps with the new
drivers), because each dummy switch then made before its output switch broke on both edges. With
drivers of one strength the dummy follows one stage late on the trailing edge. The random width
difference that the old drivers left (9 to 18 ps sigma) was far larger, so the new drivers stay.

## Recorded attempts on pump_static_mismatch

| Attempt | Change | ss | ff |
|---|---|---|---|
| before | kit-cell charge path (CI run of 636fcaf) | 3.27 to 18.17 % | 0.35 to 11.39 % |
| 1 | hand-sized charge path and resized pump drivers, kit inv_2 pairs driving ref and fdiv in the pump bench | 6.80 to 9.59 % | not run |
| 2 | the same with matched kit inv_16 drivers | 4.85 to 10.62 % | 0.42 to 3.01 % |
| 3 | DN switch's pull-down (XDDAN) from W=8 to W=4, to lengthen DN's on-time, nominal only | 0.90 / −1.14 / −3.72 % at 0.45 / 0.85 / 1.25 V, code 14 | 3.97 / 3.66 / 3.38 %, code 17 (tt: 3.24 / 2.74 / 2.05 %, code 17) |

Attempt 3 moved every corner's trimmed code by about three, where ss needed four and tt and ff none
(nominal with W=8: tt code 14, −0.40 % at 0.85 V; ff code 14, +0.68 %), so it was taken back and the
committed pump is that of attempt 2. The charge that the trim pays for is a corner's own, so a
change of the drivers' delay, which moves every corner alike, cannot null it.

## Where the charge comes from

The ten ss decks of attempt 2 were rerun at code 16 and 0.855 V with probes (every device line kept).
Every sample nets +0.87 to +1.76 fC a pair, while its static currents differ by −0.54 to +1.36 µA
(−0.18 to +0.45 fC over the pulse) and its switch-gate widths by +0.9 to +5.1 ps (+0.05 to +0.29 fC).
What is left, +0.68 to +1.19 fC, is neither width nor current. The dummy follower holds the dummy
within −5.5 to +2.5 mV of core, which alone does not order the samples. On the nominal ss deck the
same charge is +1.19 fC, and it moves to −0.24 fC with the extraction's capacitors on the DN driver
nets removed and to +2.27 fC with those on the UP driver nets removed (to ground and supply alone:
+0.38 fC), so the driver nets' load shapes the switches' edges and sets most of it. A pump whose
switches turn on and off at nodes that the cascodes hold, as the rebuild plans, takes the edges'
shape out of the net charge.
