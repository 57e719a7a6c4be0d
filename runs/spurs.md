# Fractional spurs

The fractional_spur row asks for the worst in-band line at -42 dBc or less over a fraction sweep
that includes 1/512, with the measured pump mismatch, at tt, ss and ff. It is judged in the default
(corrected) mode of the modulator; the tv_plain figures are printed beside it and gate nothing.
All figures come from the model with the pump curve measured on the schematic.

## Method

Each fraction runs the bit-exact modulator from reset and the loop once a reference cycle with the
pump's measured charge curve (net charge per cycle against PFD offset at 0.85 V), kept nonlinear.
The curve is sampled at 5 ps breakpoints over +-3 ns and taken as linear between them. Timing enters
the loop to first order, so the oscillator's gain is Kv at every vtune; against the model's own
per-cycle loop this gives the same PFD offsets within 0.25 ps with UP and DN 8 % apart, at 5.3 us a
cycle rather than 246 us. The first 4096 cycles are dropped. The output phase then goes through the
line finder of the modulator's spectrum tools, from the lowest frequency the record resolves to the
loop bandwidth. Where no line stands out in a record, the strongest main lobe in band is reported
as a bound.

| Mode | Cycles a fraction | Lines from |
|---|---|---|
| default | 2^18 | 6.1 kHz |
| tv_plain | 2^17 | 12.2 kHz |

The line finder needs 16 bins below a line, so 1 kHz would take 1.6 million cycles a fraction, about
eight times the sweep's CPU budget of 2 minutes a corner. Lines from 1 to 6 kHz are therefore not
examined by this sweep; the bit-exact modulator's own long records cover that range with an ideal
pump.

The sweep holds 18 fractions: 1/512, 1/2, 1 - 2^-9, 1 - 2^-20, 2^-20, 1/4 + 2^-20, near 1/3
(349525), 2060/2^20, 2101/2^20, near k/2047 for k = 1, 4, 16 and 1023 (512, 2049, 8196, 524032),
and 0, 1/4, 3/4, 1/8 and 7/8. The output period is printed where the period finder sees one within
half a record.

## Attempt 1: ss, pump as on main (commit 6b12fc2 circuits)

Same run as attempt 1 in the jitter record: this branch at commit aaec13f with the scratch driver
around the model bench's pump and filter measurements, Kv 95 MHz/V typed in from the osc bench at
ss, bandwidth 0.93 MHz. Sweep CPU 0.99 minutes.

| Fraction | Default mode | tv_plain |
|---|---|---|
| 2048 (1/512) | -27.8 dBc at 195.3 kHz | -27.3 dBc at 195.4 kHz |
| 524288 (1/2) | -39.7 dBc at 6.1 kHz | no line, lobes under -42.3 dBc |
| 1046528 (1 - 2^-9) | -27.7 dBc at 195.3 kHz | -27.9 dBc at 195.5 kHz |
| 1048575 (1 - 2^-20) | no line, lobes under -47.8 dBc | no line, lobes under -46.0 dBc |
| 1 (2^-20) | no line, lobes under -55.6 dBc | -45.9 dBc at 48.9 kHz |
| 262145 (1/4 + 2^-20) | no line, lobes under -46.5 dBc | -42.0 dBc at 12.4 kHz |
| 349525 (near 1/3) | no line, lobes under -49.4 dBc | -30.8 dBc at 114.3 kHz |
| 2060 | -27.4 dBc at 196.4 kHz | -27.7 dBc at 196.3 kHz |
| 2101 | -27.1 dBc at 200.4 kHz | -27.8 dBc at 200.4 kHz |
| 512 (near 1/2047) | -28.3 dBc at 48.8 kHz | -28.5 dBc at 48.9 kHz |
| 2049 (near 4/2047) | -27.6 dBc at 195.4 kHz | -28.0 dBc at 195.5 kHz |
| 8196 (near 16/2047) | -29.8 dBc at 781.6 kHz | -30.5 dBc at 781.7 kHz |
| 524032 (near 1023/2047) | -43.8 dBc at 48.8 kHz | -42.2 dBc at 48.8 kHz |
| 0 | -55.3 dBc at 869.6 kHz, period 10235 | -25.6 dBc at 173.6 kHz |
| 262144 (1/4) | -35.5 dBc at 354.4 kHz | -40.7 dBc at 12.2 kHz |
| 786432 (3/4) | -34.7 dBc at 355.3 kHz | -41.7 dBc at 12.3 kHz |
| 131072 (1/8) | no line, lobes under -52.2 dBc | no line, lobes under -46.0 dBc |
| 917504 (7/8) | -52.0 dBc at 503.8 kHz | no line, lobes under -46.2 dBc |

`frac_spur_dbc` = -27.1 dBc at 200.4 kHz, fraction 2101/2^20, over the -42 dBc limit. The tv_plain
worst is -25.6 dBc at fraction 0. The period finder saw 10,235 cycles at fraction 0 and no period at
1/4 or 1/2 within 131,072 cycles; a direct check of the model's sequence over 200,000 cycles finds
no exact repeat at 1/4 with 16,376 cycles or at 1/2 with 32,752.

The same sweep with other pump curves, same loop, 2^17 cycles in the default mode (scratch):

| Pump curve | Worst default line |
|---|---|
| measured | -27.3 dBc |
| measured, UP and DN made equal (odd part) | -28.3 dBc |
| straight, UP and DN 8 % apart | -41.4 dBc |
| straight, 4 % apart | -47.4 dBc |
| straight, 2 % apart | -53.5 dBc |

These agree with design review A1 (-42.3 dBc at 8 %, -54 dBc at 2 %). The row needs the pump's
gain to stay within about 4 % over +-1 ns, ends and middle alike.

## Attempt 2: ss, model bench, pump as on main

`signoff sim signoff/synth.toml model --corner ss` at commit d8a3679 with the model bench's own
measurements (loop bandwidth 0.65 MHz at the mean Kv of band 1). The pump curve is that of
attempt 1, and the lines move by under 1 dB:

| Fraction | Default mode | tv_plain |
|---|---|---|
| 2048 (1/512) | -27.5 dBc at 195.3 kHz | -27.1 dBc at 195.4 kHz |
| 524288 (1/2) | -39.7 dBc at 6.1 kHz | no line, lobes under -42.3 dBc |
| 2101 | -26.9 dBc at 200.4 kHz | -27.6 dBc at 200.4 kHz |
| 8196 (near 16/2047) | no line, lobes under -46.7 dBc | no line, lobes under -43.6 dBc |
| 0 | -56.6 dBc at 48.9 kHz, period 10235 | -25.4 dBc at 173.6 kHz |
| 262144 (1/4) | -35.9 dBc at 354.4 kHz | -40.7 dBc at 12.2 kHz |

`frac_spur_dbc` = -26.86 dBc at 200.4 kHz, fraction 2101/2^20; tv_plain worst -25.37 dBc at
fraction 0. Sweep CPU 1.73 minutes, comparisons 0.13 minutes.

### Comparisons (printed, not graded)

Conventional MASH-111 dithered by one LSB at stage 1's input (numpy generator, seed 2026, which
adds half an LSB to the mean fraction), against the time-variant modulator in both modes. X is the
divider phase error in oscillator cycles, lines through |H|/N up to the 0.65 MHz bandwidth, 2^17
cycles a record.

| Case | Conventional, dithered | Default | tv_plain |
|---|---|---|---|
| Y = X(1 + aX + bX^2), a = b = 2^-15, F 1/512 | no line, under -87.6 dBc | -93.8 dBc at 195.1 kHz | -43.5 dBc at 48.8 kHz |
| same, a = b = 2^-13, F 1/512 | no line, under -87.1 dBc | -89.4 dBc at 195.3 kHz | -43.5 dBc at 48.8 kHz |
| same, a = b = 2^-15, F 1/2 | no line, under -87.7 dBc | no line, under -94.5 dBc | -45.0 dBc at 24.4 kHz |
| same, a = b = 2^-13, F 1/2 | no line, under -87.7 dBc | no line, under -95.5 dBc | -45.0 dBc at 24.4 kHz |
| loop with a 450 ps (4.5 %) dead zone, F 1/512 | -19.0 dBc at 195.4 kHz | -18.4 dBc at 195.3 kHz | -18.4 dBc at 195.4 kHz |

With X in oscillator cycles (about +-2), the polynomial is weak. At 1/512 the default mode's line
lies 2 to 6 dB under the bound on the dithered modulator's lobes, and at 1/2 neither shows a line.
Design review A1 expected the corrected modulator to be 11 to 25 dB worse than a dithered one here;
with this scaling of X it is not. tv_plain carries its LFSR line at 48.8 kHz (1/512) and 24.4 kHz
(1/2) whatever the polynomial. The dead zone dominates all three modulators
alike: inside it the pump gives no charge, and the loop holds the fractional line at 195 kHz.

## Attempt 3: ss, model bench, with the reworked pump

Same scratch merge with the pump branch at b49e36e as attempt 3 of the jitter record (pump curve
there). Sweep CPU 1.60 minutes.

| Fraction | Default mode | tv_plain |
|---|---|---|
| 2048 (1/512) | -29.6 dBc at 195.3 kHz | -29.0 dBc at 195.4 kHz |
| 524288 (1/2) | -38.5 dBc at 6.1 kHz | no line, lobes under -43.7 dBc |
| 1046528 (1 - 2^-9) | -29.4 dBc at 195.3 kHz | -28.6 dBc at 195.5 kHz |
| 2060 | -29.5 dBc at 196.5 kHz | -29.5 dBc at 196.3 kHz |
| 2101 | -29.1 dBc at 200.4 kHz | -29.0 dBc at 200.4 kHz |
| 512 (near 1/2047) | -30.3 dBc at 48.8 kHz | -30.4 dBc at 48.9 kHz |
| 524032 (near 1023/2047) | -46.9 dBc at 329.7 kHz | no line, lobes under -44.9 dBc |
| 0 | -52.5 dBc at 48.9 kHz, period 10235 | -22.8 dBc at 173.6 kHz |
| 262144 (1/4) | -36.0 dBc at 354.4 kHz | -41.2 dBc at 12.1 kHz |
| 786432 (3/4) | -35.0 dBc at 355.3 kHz | -40.9 dBc at 12.2 kHz |

`frac_spur_dbc` = -29.15 dBc at 200.4 kHz, fraction 2101/2^20; tv_plain worst -22.8 dBc at
fraction 0. The other fractions have no line over the limit.

## Where the row stands at ss

Three attempts give -27.1, -26.9 and -29.2 dBc, each over the -42 dBc limit and each at the
fractional line near 195 to 200 kHz that the pump's mismatch folds in. A straight pump with UP and
DN 4 % apart meets the row in the same model (-47.4 dBc), so the row waits for the pump's match.

## tt: model bench, pump as on main

`signoff sim signoff/synth.toml model --corner tt` on this branch with the code of commit d8a3679;
later commits touch only records, notes and the plot script. Trim code 12, Icp 63.2 uA at 0.85 V, bandwidth 0.91 MHz at the worst case.
Sweep CPU 1.69 minutes, comparisons 0.12 minutes, whole model bench 8.15 minutes.

| Fraction | Default mode | tv_plain |
|---|---|---|
| 2048 (1/512) | -26.9 dBc at 195.3 kHz | -26.7 dBc at 195.4 kHz |
| 524288 (1/2) | -42.6 dBc at 6.1 kHz | no line, lobes under -42.8 dBc |
| 1046528 (1 - 2^-9) | -26.9 dBc at 195.3 kHz | -27.4 dBc at 195.4 kHz |
| 2060 | -26.7 dBc at 196.5 kHz | -26.9 dBc at 196.3 kHz |
| 2101 | -26.4 dBc at 200.4 kHz | -27.1 dBc at 200.4 kHz |
| 512 (near 1/2047) | -27.8 dBc at 48.8 kHz | -28.0 dBc at 48.9 kHz |
| 2049 (near 4/2047) | -26.8 dBc at 195.4 kHz | -27.1 dBc at 195.5 kHz |
| 8196 (near 16/2047) | -28.9 dBc at 781.6 kHz | -29.8 dBc at 781.7 kHz |
| 0 | -57.9 dBc at 869.6 kHz, period 10235 | -29.0 dBc at 173.6 kHz |
| 262144 (1/4) | -36.7 dBc at 354.4 kHz | -41.1 dBc at 12.3 kHz |
| 786432 (3/4) | -36.2 dBc at 355.3 kHz | -42.1 dBc at 12.3 kHz |

The other seven fractions show no line over -46 dBc in the default mode. `frac_spur_dbc` =
-26.45 dBc at 200.4 kHz, fraction 2101/2^20; tv_plain worst -26.69 dBc at 1/512. At fraction 0 the
default mode's line at 869.6 kHz is the one that design review A1 found at 870 kHz with an ideal
pump.

## ff: model bench, pump as on main

`signoff sim signoff/synth.toml model --corner ff` on this branch with the code of commit d8a3679.
Trim code 18, Icp 80.7 uA at 0.85 V, bandwidth 0.70 MHz at the worst case. Sweep CPU 1.70 minutes,
comparisons 0.14 minutes, whole model bench 9.08 minutes.

| Fraction | Default mode | tv_plain |
|---|---|---|
| 2048 (1/512) | -28.6 dBc at 195.3 kHz | -28.5 dBc at 195.4 kHz |
| 1046528 (1 - 2^-9) | -28.3 dBc at 195.3 kHz | -28.9 dBc at 195.4 kHz |
| 2060 | -28.4 dBc at 196.5 kHz | -28.5 dBc at 196.3 kHz |
| 2101 | -28.2 dBc at 200.4 kHz | -28.7 dBc at 200.4 kHz |
| 512 (near 1/2047) | -29.8 dBc at 48.8 kHz | -30.0 dBc at 48.9 kHz |
| 2049 (near 4/2047) | -28.5 dBc at 195.4 kHz | -28.7 dBc at 195.5 kHz |
| 8196 (near 16/2047) | -31.6 dBc at 781.6 kHz | -32.4 dBc at 781.7 kHz |
| 262144 (1/4) | -40.7 dBc at 354.4 kHz | -41.7 dBc at 12.3 kHz |
| 786432 (3/4) | -40.5 dBc at 355.3 kHz | -42.3 dBc at 12.2 kHz |
| 0 | -62.4 dBc at 869.6 kHz, period 10235 | -35.1 dBc at 271.3 kHz |

The other eight fractions show no line over -43 dBc in the default mode. `frac_spur_dbc` =
-28.21 dBc at 200.4 kHz, fraction 2101/2^20; tv_plain worst -28.49 dBc at 2060/2^20.

## Summary

| Corner | frac_spur_dbc | Worst fraction | tv_plain worst | Run |
|---|---|---|---|---|
| tt | -26.45 dBc at 200.4 kHz | 2101/2^20 | -26.69 dBc | model bench, pump as on main |
| ss | -26.86 dBc at 200.4 kHz | 2101/2^20 | -25.37 dBc | model bench, pump as on main (attempt 2) |
| ss | -29.15 dBc at 200.4 kHz | 2101/2^20 | -22.80 dBc | scratch merge with the reworked pump (attempt 3) |
| ff | -28.21 dBc at 200.4 kHz | 2101/2^20 | -28.49 dBc | model bench, pump as on main |

The row is missed at every corner, by the line that the pump's measured mismatch folds in at the
fraction's own frequency. `signoff sim --corner tt` and `--corner ff` also list the jitter rows as
not measured, because that command puts the named corner in place of each row's corners; the jitter
rows name ss alone, and the model bench prints `jitter_ps` at ss only.

## Extracted pump with resized switch drivers

| Corner | Worst default-mode line | Fraction | tv_plain worst | Run |
|---|---|---|---|---|
| tt | -43.59 dBc at 195.3 kHz | 1 - 2^-9 | -42.00 dBc | model bench, extracted pump, CI run of 781bb0d |
| ss | -46.41 dBc at 200.4 kHz | 2101/2^20 | -42.13 dBc | the same |
| ff | -40.49 dBc at 195.3 kHz | 1 - 2^-9 | -40.44 dBc | the same |

With the bend taken out of the pump's charge curve, the row is met at tt and ss and missed at ff by
1.5 dB.

## Measured pump mismatch applied (design review P4 and Q4)

The row asks for the measured pump mismatch, and the curves above are the nominal pump. The pump
bench's samples leave the static UP and DN currents up to 14.72 % apart after trim (ss, sample 10,
extracted layout, CI run of 781bb0d; the worst at tt is 11.95 % and at ff 8.82 %). The model now
scales the UP side of the measured curve, where UP is on longer than DN, by a factor k:

    Q'(e) = k Q(e) where Q(e) > 0, and Q(e) elsewhere,  with k = r(±m) / r(m0) and r(m) = (2 + m) / (2 − m)

r(m) is the ratio Iup / Idn of currents m apart by the pump bench's definition, (Iup − Idn) over their
mean, and m0 is the measured curve's own mismatch from its side slopes beyond ±0.3 ns. Each sign then
has exactly m, and scaling about the curve's zero keeps the lock point where the trim put it. m is the
limit of pump_static_mismatch (2 %) or, while that row is unmet, the worst sample's figure where it is
larger, typed into `model/mismatch.py` with its run and the sha256 of the files that set it
(`tests/test_mismatch.py` fails when one of them changes). The runs of this section and the next
took 14.72 % from the CI run of 781bb0d with the digests of spice/pump.spice and layout/pump.tcl; after
the merge of the extraction's fingers the figure is 16.02 %, measured on the merged tree, and the
digests cover scripts/merge_extraction.py too (below). The
row's figure is the worse of the two signs, and the nominal curve's figure is printed beside them.

The records are now 2^21 cycles in the default mode (lines from 0.76 kHz, where they were from
6.1 kHz at 2^18) and stay 2^17 in tv_plain. The default mode's records now hold the exact cycles at
1/4 (16,376 cycles) and 1/2 (32,752), which set in after about 858,000 cycles, and the period finder
prints them. The sweep runs three curves and took 0.54 to 0.57 CPU minutes a corner (2^18 cycles and
one curve took 0.15).

### Model bench, tt, ss and ff

`signoff sim signoff/synth.toml model --corner C -j 1` on this branch at commit 5091c05 (extracted
pump as in 781bb0d; the machine's load average was about 8 on its 8 cores). Mismatch applied 14.72 %
at every corner. Default mode, worst line over the 18 fractions:

| Corner | UP +14.72 % | UP −14.72 % | Judged (worse) | Nominal curve | Curve's own mismatch | tv_plain, worse sign |
|---|---|---|---|---|---|---|
| tt | −36.18 dBc | −35.76 dBc at 355.3 kHz, 3/4 | **−35.76** | −43.54 dBc | +1.17 % | −25.90 dBc |
| ss | −35.87 dBc | −35.73 dBc at 355.3 kHz, 3/4 | **−35.73** | −46.51 dBc | +1.52 % | −25.43 dBc |
| ff | −35.17 dBc at 195.3 kHz, 1/512 | −35.57 dBc | **−35.17** | −40.40 dBc | +2.08 % | −26.45 dBc |

The row is missed at every corner by about 6 dB. The lines that the mismatch raises are the
fractional line near 195 to 200 kHz (1/512, 1 − 2^−9, 2060/2^20, 2101/2^20 and near 4/2047, −35.9 to
−38.6 dBc at ss), the LFSR line at 48.8 kHz near 1/2047 (−36.8 dBc), and the lines of the exact
cycles at 1/4 and 3/4 near 355 kHz (−35.7 to −38.7 dBc), which design review A1 foresaw (−42.3 dBc at
8 %). At ss the default mode's lines, nominal against the worse sign:

| Fraction | Nominal | UP +14.72 % | UP −14.72 % |
|---|---|---|---|
| 2048 (1/512) | −46.5 dBc at 195.3 kHz | −35.9 | −37.9 |
| 524288 (1/2) | −76.0 dBc at 253.4 kHz | −39.6 at 6.1 kHz | −37.4 at 6.1 kHz |
| 1046528 (1 − 2^−9) | −46.5 at 195.3 kHz | −35.9 | −37.6 |
| 2101 | −46.5 at 200.4 kHz | −36.3 | −38.6 |
| 512 (near 1/2047) | −47.3 at 48.8 kHz | −36.8 | −38.9 |
| 8196 (near 16/2047) | −49.6 at 781.6 kHz | −38.7 | −41.7 |
| 262144 (1/4) | −67.5 at 189.3 kHz | −38.7 at 354.2 kHz | −36.5 at 354.2 kHz |
| 786432 (3/4) | −62.3 at 355.3 kHz | −37.8 at 355.3 kHz | −35.7 at 355.3 kHz |
| 0 | −64.8 at 869.6 kHz | −56.9 | −54.3 at 48.9 kHz |

The other nine fractions stay under −49 dBc in every curve. At 1/4 + 2^−20 the nominal curve now
shows a line of −64.0 dBc at 0.76 kHz, the lowest that the record resolves.

### The worst samples' own curves, ss

The two worst samples at ss are sample 10 (−7.57, −11.15 and −14.72 % at 0.45, 0.85 and 1.25 V, code
5) and sample 9 (+14.57, +10.94 and +8.21 %, code 27), one of each sign. The pump bench's run of this tree
(`signoff sim signoff/synth.toml pump --corner ss --samples 10 -j 2`, 26.2 CPU minutes) gave 5.13 to
14.72 % over the ten samples, the CI run's range. `scripts/sample_spurs.py` takes each sample's own pump bench deck,
keeps every device line and its order, so that its seed draws the same mismatch, replaces the stimulus
with the model deck's eleven offsets at 0.85 V and the control with the model deck's integration, and
runs it at the sample's trimmed code. The curve's side slopes read −10.87 % (sample 10) and +11.36 %
(sample 9), against −11.15 and +10.94 % from the pump bench's static currents at 0.85 V, which shows
that the draws are the same. The sweep then ran on the ss model bench's loop (above):

| Curve | Worst default line | Its fraction | tv_plain | Pump nonlinearity in the jitter |
|---|---|---|---|---|
| sample 10, own curve | −39.36 dBc at 355.3 kHz | 3/4 | −29.39 dBc | 2.12 ps |
| sample 9, own curve | −38.78 dBc at 195.3 kHz | 1/512 | −32.37 dBc | 1.92 ps |
| nominal curve, UP +14.72 % | −35.86 dBc | 3/4 | −28.47 dBc | 2.88 ps |
| nominal curve, UP −14.72 % | −35.73 dBc | 3/4 | −25.43 dBc | 3.09 ps |
| nominal curve | −46.40 dBc | 1/512 | −42.13 dBc | 0.50 ps |

The samples' lines against the model's construction, default mode:

| Fraction | Sample 10 | Sample 9 | Nominal, UP −14.72 % |
|---|---|---|---|
| 2048 (1/512) | −42.2 dBc | −38.8 dBc | −37.9 dBc |
| 524288 (1/2) | −40.6 at 6.1 kHz | −43.0 at 6.1 kHz | −37.4 at 6.1 kHz |
| 2101 | −43.0 | −39.2 | −38.6 |
| 512 (near 1/2047) | −43.2 | −39.7 | −38.9 |
| 8196 (near 16/2047) | −46.1 | −42.0 | −41.7 |
| 262144 (1/4) | −39.9 | −42.3 | −36.5 |
| 786432 (3/4) | −39.4 | −41.6 | −35.7 |

Both samples miss −42 dBc on their own curves, by 3.4 and 2.8 dB. The construction at 14.72 % reads
3 to 4 dB higher than either, because 14.72 % is the worst of the three control voltages (sample 10's
is at 1.25 V), while the loop's curve is taken at 0.85 V, where the samples sit near 11 %. The sample
decks took 2.29 (sample 10) and 2.16 (sample 9) CPU minutes of ngspice, and each script about 3 CPU
minutes of Python for four curves. The worst samples at tt and ff were not run on their own curves.

### Mismatch on the merged extraction

The merge of main brought the pump's merged extraction (parallel fingers summed into one device) and a
comment in spice/pump.spice, so the digest test failed and the samples were measured again on the
merged tree (commit 377d2ac), with the pump bench as CI runs it: `signoff sim signoff/synth.toml pump
--corner C --samples 10` at ss and ff and `signoff sim signoff/pump.toml pump --corner tt --samples
10` at tt. This is not a clean-clone CI run.

| Corner | Static mismatch over 10 samples | Worst sample | CPU |
|---|---|---|---|
| tt | 1.23 to 11.80 % | sample 5, +11.80 % at 0.45 V (+10.69 % at 0.85 V) | 25.9 min |
| ss | 4.40 to 16.02 % | sample 5, +16.02 % at 0.45 V (+11.57 % at 0.85 V); sample 10, −15.85 % at 1.25 V | 16.5 min |
| ff | 1.09 to 9.31 % | sample 10, −9.31 % at 1.25 V (−9.02 % at 0.85 V) | 34.3 min |

The same seeds draw other samples on the merged netlist, and the worst one rose from 14.72 to
16.02 %, though the pump's circuit did not change. The model now applies 16.02 %, and its digests
cover scripts/merge_extraction.py beside spice/pump.spice and layout/pump.tcl.

### Model bench on the merged extraction

`signoff sim signoff/synth.toml model --corner C -j 1` at commit 844451d, merged extraction, mismatch
applied 16.02 % at every corner. Default mode, worst line over the 18 fractions:

| Corner | UP +16.02 % | UP −16.02 % | Judged (worse) | Nominal curve | Curve's own mismatch | tv_plain, worse sign |
|---|---|---|---|---|---|---|
| tt | −35.59 dBc | −35.06 dBc at 355.3 kHz, 3/4 | **−35.06** | −43.55 dBc | +1.17 % | −25.23 dBc |
| ss | −35.38 dBc | −35.21 dBc at 355.3 kHz, 3/4 | **−35.21** | −47.17 dBc | +1.22 % | −24.92 dBc |
| ff | −34.61 dBc at 195.3 kHz, 1/512 | −35.06 dBc | **−34.61** | −40.33 dBc | +2.34 % | −25.70 dBc |

The row is missed at every corner by 6.8 to 7.4 dB, and on the nominal curve at ff (−40.33 dBc), as
in the CI run of 781bb0d (−40.49 dBc). The lines are those of the flat extraction's runs above, about
0.6 dB higher for the larger mismatch.

The two worst ss samples of the merged tree were run on their own curves as above (`scripts/sample_spurs.py`
on the ss model bench of commit 844451d). Their curves' side slopes read +11.69 % (sample 5) and
−11.06 % (sample 10), against +11.57 and −11.86 % from the pump bench at 0.85 V.

| Curve | Worst default line | Its fraction | tv_plain | Pump nonlinearity in the jitter |
|---|---|---|---|---|
| sample 5, own curve (+16.02 % at 0.45 V) | −36.35 dBc | 1 − 2^−9 | −29.56 dBc | 2.48 ps |
| sample 10, own curve (−15.85 % at 1.25 V) | −37.53 dBc | 3/4 | −28.25 dBc | 2.47 ps |
| nominal curve, UP +16.02 % | −35.36 dBc | | | 3.19 ps |
| nominal curve, UP −16.02 % | −35.21 dBc | | | 3.31 ps |

On the merged tree the samples' own curves miss −42 dBc by 5.6 and 4.5 dB, and the construction
reads 1 to 2 dB above them. The sample decks took 1.36 and 1.34 CPU minutes of ngspice.
