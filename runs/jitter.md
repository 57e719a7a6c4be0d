# Jitter by source

The jitter row is held at ss and fraction 1/512, integrated from 10 kHz to 50 MHz, with a limit of
2.5 ps rms and a stretch of 1.8 ps. ngspice devices are silent in transient, so every figure here is
an estimate from .noise at the circuit's operating points and from sensitivities simulated in
transient. All figures come from the schematic.

## Method

| Source | Printed as | How it is estimated |
|---|---|---|
| Oscillator devices | `jitter_oscillator_ps` | 20 differential charge kicks of 15 fC in one transient of the osc cell (2.5 ps step) give the impulse sensitivity over the cycle; .noise at 2.4 GHz with the tank nodes held at 12 points of the cycle gives the differential noise current; the cycle mean of their product, shaped by 1/(1 + L) |
| Oscillator tail (design review L4) | `jitter_oscillator_tail_ps` | tail current noise from .noise with both tank nodes held at the common mode, times the tail sensitivity from two runs with 1 uA more into the tail diode |
| Pump and PFD | `jitter_pump_ps` | output current noise of the pump with UP and DN both on at trim code 16, output held at 0.85 V, times the on-time fraction (200 ps reset delay plus the mean PFD offset over the period) |
| Filter resistors | `jitter_filter_ps` | .noise at the varactors' control node with the pump open (filter, tuning input and oscillator at their operating point) |
| Reference and buffer | `jitter_reference_ps` | an assumed -150 dBc/Hz reference floor, plus each kit gate of the reference path at its trip point (integrated .noise over its edge rate) |
| Divider | `jitter_divider_ps` | a bound: 11 stages of the noisier kit gate at the last divider cell's edge rate, plus the PFD's divided-clock gates |
| Modulator | `jitter_modulator_ps` | the bit-exact default sequence at 1/512 (2^15 cycles), its divider phase through the reference transfer |
| Pump nonlinearity (design review L5) | `jitter_pump_nonlinearity_ps` | the per-cycle loop model with the measured pump curve against the same with a straight pump through the curve at +-1 ns, quadrature difference of the two integrated jitters |

`jitter_ps` is the root sum of squares of these eight. `jitter_time_variant_ps` is the part of the
modulator's figure that a plain, undithered MASH-111 at the same fraction does not have; it is
already inside `jitter_modulator_ps` and is not added again.

## Step-size check of the impulse sensitivity

The kick run uses a 2.5 ps step (167 steps a cycle) to save CPU. One run at 2.08 ps (200 steps a
cycle) at ss, from commit 3f6ed6d's decks, gave the same sensitivity:

| Step | rms sensitivity | Peak | Mean | Tail sensitivity | Oscillator | CPU |
|---|---|---|---|---|---|---|
| 2.5 ps | 58.24 ps/pC | 81.8 ps/pC | -0.23 ps/pC | 4.77 kHz/uA | 2.40653 GHz | 51 s |
| 2.08 ps | 58.25 ps/pC | 81.6 ps/pC | -0.21 ps/pC | 4.75 kHz/uA | 2.40660 GHz | 62 s |

The mean is 0.4 % of the peak, so flicker noise of the pair reaches the phase only weakly through
the sensitivity; the tail's own path is taken separately.

## Attempt 1: ss, pump as on main (commit 6b12fc2 circuits)

Run from this branch at commit aaec13f, driven by a scratch script around the model
bench's pump and filter measurements before that bench was committed, with Kv typed in as
95 MHz/V from the osc bench at ss (`signoff sim signoff/synth.toml osc --corner ss`: band 4,
2.3978 GHz at 0.75 V and 2.4169 GHz at 0.95 V). Icp 50.2 uA at the trimmed code 8, PFD gain 1.002,
Z(s) fitted to the AC run of filter and oscillator (0.8 % rms), bandwidth 0.93 MHz. Schematic.

| Source | ps rms |
|---|---|
| Oscillator devices | 0.315 |
| Oscillator tail | 1.245 |
| Pump and PFD (on 4.4 % of the period) | 0.744 |
| Filter resistors | 0.241 |
| Reference and buffer | 0.086 |
| Divider (bound) | 0.167 |
| Modulator | 0.558 |
| Pump nonlinearity | 5.398 |
| **Total** | **5.63, over the 2.5 ps limit** |

Free-running phase noise at 1 MHz, devices and tail: -103.8 dBc/Hz. Tail sensitivity 4.77 kHz/uA.
The time-variant share of the modulator's figure is 0.21 ps (a plain MASH-111 gives 0.52 ps).
CPU: 5.5 minutes for the pump, filter and all of this part, of which the noise decks took 63 s.

The measured pump curve sets the figure. Its net charge against PFD offset at 0.85 V is:

| Offset (ps) | -1500 | -500 | -202 | -101 | -30 | 0 | 29 | 101 | 200 | 500 | 1500 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge (fC) | -81.31 | -28.39 | -12.74 | -6.88 | -2.27 | -0.13 | 1.78 | 5.64 | 10.53 | 24.08 | 68.88 |

The slope is 69 uA within 30 ps of zero, 54 uA from 30 to 100 ps and 45 uA beyond 200 ps, and the
DN side is 18 % stronger than the UP side at 1.5 ns. The modulator spreads the PFD offset over about
+-0.8 ns, so both the mismatch and the bend fold its noise into the band.

The same cycle model with other pump curves, same loop, shows what the row needs from the pump
(scratch, `python3` over model/noise.py and model/spurs.py at commit aaec13f):

| Pump curve | Nonlinearity term | Cycle model, curve / straight |
|---|---|---|
| measured | 5.39 ps | 5.42 / 0.56 ps |
| measured, UP and DN made equal (odd part) | 3.85 ps | 3.89 / 0.56 ps |
| straight, UP and DN 8 % apart | 1.61 ps | 1.71 / 0.55 ps |
| straight, 4 % apart | 0.81 ps | 0.98 / 0.55 ps |
| straight, 2 % apart | 0.40 ps | 0.68 / 0.55 ps |

The 8 % case agrees with design review L5 (about 1.5 ps). Matching UP and DN alone does not meet the
row while the slope bends near zero; the pump's gain must stay within a few per cent over +-1 ns.

## Attempt 2: ss, model bench, pump as on main

`signoff sim signoff/synth.toml model --corner ss` on this branch at commit d8a3679, which calls this
part from the model bench with the bench's own measurements: Icp 50.2 uA at trim code 8, Kv the
mean of 102.9 and 32.0 MHz/V at the ends of band 1, loop bandwidth 0.65 MHz for that Kv, the same
pump curve as attempt 1. Schematic.

| Source | ps rms |
|---|---|
| Oscillator devices | 0.364 |
| Oscillator tail | 1.565 |
| Pump and PFD (on 4.4 % of the period) | 0.690 |
| Filter resistors | 0.202 |
| Reference and buffer | 0.074 |
| Divider (bound) | 0.144 |
| Modulator | 0.386 |
| Pump nonlinearity | 5.127 |
| **Total** | **5.44, over the 2.5 ps limit** |

The cycle model gives 5.14 ps with the measured pump and 0.39 ps with a straight one. Time-variant
share 0.15 ps (plain MASH-111 0.36 ps). The narrower loop moves the oscillator's terms up and the
modulator's down against attempt 1. doc/phase_noise.png plots this run. CPU of this part: 1.2
minutes for the noise decks (57 + 5 + 11 s of ngspice) and 0.16 minutes for the budget; the whole
model bench took 8.87 minutes at ss.

## Attempt 3: ss, model bench, with the reworked pump

The same command in a scratch clone of this branch at commit d8a3679 merged with the pump branch at
b49e36e (pump fed from the bias block, Icp scaled to 72 uA at tt, smaller steering switches and a
hold capacitor on the UP source). Nothing of that merge is committed here. Icp 54.4 uA at 0.85 V
and trim code 8, loop bandwidth 0.34 MHz at the worst Kv. Schematic.

| Offset (ps) | -1501 | -500 | -202 | -101 | -30 | 0 | 29 | 101 | 200 | 500 | 1500 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge (fC) | -87.90 | -29.42 | -12.50 | -6.35 | -1.84 | 0.02 | 1.62 | 4.88 | 9.53 | 23.76 | 76.01 |

The slope near zero fell to 59 uA, but UP is still 13 to 27 % weaker than DN at every offset band
(45.8 against 63.1 uA from 30 to 100 ps, 52.3 against 58.5 uA from 0.5 to 1.5 ns).

| Source | ps rms |
|---|---|
| Oscillator devices | 0.353 |
| Oscillator tail | 1.487 |
| Pump and PFD | 0.750 |
| Filter resistors | 0.195 |
| Reference and buffer | 0.077 |
| Divider (bound) | 0.149 |
| Modulator | 0.407 |
| Pump nonlinearity | 4.543 |
| **Total** | **4.88, over the 2.5 ps limit** |

Time-variant share 0.15 ps. The whole model bench took 9.41 CPU minutes at ss.

## Where the row stands

Three attempts give 5.63, 5.44 and 4.88 ps, each over the 2.5 ps limit, and each set by the pump's
measured curve. Without the nonlinearity term the other seven sources add to 1.6 to 1.8 ps, under
the limit and near the 1.8 ps stretch. The row is open until the pump's UP and DN gains match within about
4 % over +-1 ns, and the oscillator's tail filter (design review L4) would take the stretch.

## Extracted pump with resized switch drivers

The CI run of commit 781bb0d simulated the pump's capacitance-only extraction with the switch drivers
resized so that each dummy switch turns off within the reset pulse. Model bench at ss, fraction 1/512,
trim code 17:

| Source | Jitter (ps rms) |
|---|---|
| Oscillator devices (ISF) | 0.396 |
| Oscillator tail | 0.321 |
| Pump and PFD | 0.748 |
| Filter and tuning resistors | 0.218 |
| Reference and buffer | 0.086 |
| Divider | 0.082 |
| Modulator | 0.669 |
| Pump nonlinearity | 0.496 |
| **Total** | **1.25, within the 2.5 ps limit and the 1.8 ps stretch** |

The pump nonlinearity fell from 3.83 to 0.50 ps. The old drivers left the dummy switches partly on
during each pulse, and that bent the measured charge curve near zero offset. The row is met.

## Measured pump mismatch and reset pulse (design review P4 and Q4)

The row asks for the measured pump mismatch. The jitter is now worked out three times from the same
sources at ss: through the nominal pump curve, and through the curve with its UP side scaled to a
static mismatch of +14.72 % and of −14.72 % (the worst sample of the pump bench in the CI run of
781bb0d, ss, extracted layout; `runs/spurs.md` gives the scaling). The row's figure is the worse sign.
The pump's on-time now takes the reset pulse measured at the corner, the time that UP and DN are both
high in the model's pump deck at zero offset, in place of a fixed 200 ps: 241.4 ps at tt, 330.4 ps at
ss and 194.4 ps at ff (model bench, this branch). The pfd_window bench's figure, the shorter of the
two pulses, is about 348 ps at ss, and the overlap is shorter by the later pulse's delay.

`signoff sim signoff/synth.toml model --corner ss -j 1` at commit 5091c05, extracted pump, trim code
17, Icp 57.2 µA at 0.85 V, bandwidth 0.85 MHz at the worst case:

| Source | Nominal curve | UP +14.72 % | UP −14.72 % (judged) |
|---|---|---|---|
| Oscillator devices (ISF) | 0.396 | 0.396 | 0.396 |
| Oscillator tail | 0.321 | 0.321 | 0.321 |
| Pump and PFD, on 5.75 % of the period | 0.851 | 0.851 | 0.851 |
| Filter and tuning resistors | 0.218 | 0.218 | 0.218 |
| Reference and buffer | 0.086 | 0.086 | 0.086 |
| Divider | 0.082 | 0.082 | 0.082 |
| Modulator | 0.669 | 0.669 | 0.669 |
| Pump nonlinearity and mismatch folding | 0.496 | 2.880 | 3.091 |
| **Total** | 1.319 | 3.129 | **3.324, over the 2.5 ps limit** |

With the measured reset pulse the pump's term rose from 0.748 to 0.851 ps, and the nominal total
from 1.25 to 1.32 ps. The mismatch folds the modulator's phase spread (about ±0.86 ns at 1/512) into
the band, as design review L5 foresaw (1.5 ps at 8 %, and the scratch sweep of attempt 1 gave
1.61 ps at 8 %). The jitter part took 0.60 CPU minutes of Python for the three curves, against 0.17
for one, beside 1.64 minutes of noise decks.

On the worst samples' own curves at ss (`scripts/sample_spurs.py`, `runs/spurs.md`), the pump
nonlinearity term is 2.12 ps for sample 10 and 1.92 ps for sample 9. With the other sources of the
run above (1.22 ps together) the totals would be 2.44 and 2.28 ps, under the limit, because those
samples sit near 11 % at 0.85 V, where the loop's curve is taken, and reach 14.72 % and 14.57 % only
at 1.25 and 0.45 V. The row is judged on the applied 14.72 %, and is missed.

### Merged extraction

`signoff sim signoff/synth.toml model --corner ss -j 1` at commit 844451d, merged extraction, mismatch
applied 16.02 % (worst sample of the pump bench on the merged tree, `runs/spurs.md`), reset pulse
330.4 ps:

| Source | Nominal curve | UP +16.02 % | UP −16.02 % (judged) |
|---|---|---|---|
| Oscillator devices (ISF) | 0.396 | 0.396 | 0.396 |
| Oscillator tail | 0.320 | 0.320 | 0.320 |
| Pump and PFD | 0.851 | 0.851 | 0.851 |
| Filter and tuning resistors | 0.218 | 0.218 | 0.218 |
| Reference and buffer | 0.086 | 0.086 | 0.086 |
| Divider | 0.082 | 0.082 | 0.082 |
| Modulator | 0.670 | 0.670 | 0.670 |
| Pump nonlinearity and mismatch folding | 0.474 | 3.187 | 3.307 |
| **Total** | 1.311 | 3.413 | **3.526, over the 2.5 ps limit** |

The jitter part took 0.54 CPU minutes of Python.

On the two worst ss samples' own curves of the merged tree (`runs/spurs.md`), the pump nonlinearity
term is 2.48 ps (sample 5) and 2.47 ps (sample 10). With the other sources of the run above (1.22 ps
together) the totals would be 2.76 and 2.75 ps, over the limit as well.
