# Missed rows and open items

The pump sets most of what the synthesizer still misses. Its net charge tilts over the output
voltage, so the trim can only centre the static phase error, and under mismatch its static UP and DN
currents end several per cent apart at the trimmed code. The fractional spur and jitter rows apply that
measured mismatch to the pump's charge curve, so they follow the pump's static match. The other open
keys are the CPU of the loop, model and calibration benches against CI's budget, runs that were cut
short or never made, and a few effects whose cause was not traced.

No simulation was run for this page. Every figure is copied from the record named beside it, and
where the records show no cause, that is said. The netlist behind each figure is named as the model,
the schematic or the extracted layout. The extracted layout is Magic's flat extraction in the runs up
to the CI run of 781bb0d and the merged one (`build/layout/pump_merged.spice`) from the merge of the
fingers on, as each record says.

## Keys left out

The flow rows (flow_period, flow_derate, flow_route and the four slack rows) are met, and
`runs/flow.md` records the flow bench's runs, so they are not analysed here.

## Summary

The attempts column counts the attempts on record at the figure. A design change counts once, however
many corners it ran at.

| Key | Limit | Best figure (run, netlist) | Attempts recorded | Judgement |
|---|---|---|---|---|
| synth:spec:static_phase_error | ≤ 15 ps at ss and ff, 10 samples | 22.87 to 45.97 ps at ss, 24.36 to 34.86 ps at ff (CI run of 636fcaf, extracted) | 10 on the schematic, 6 on the layout, 4 scratch runs on the extraction. None with samples at ss or ff | Not out of reach. Waits for the pump core's rebuild |
| pump:spec:static_phase_error | ≤ 15 ps at tt, 10 samples | 18.19 to 34.08 ps (CI run of 636fcaf, extracted) | As above. Two sample runs at tt, both on the schematic | Not out of reach. Waits for the pump core's rebuild |
| synth:spec:pump_static_mismatch | ≤ 2 % at ss and ff, 10 samples | 3.27 to 18.17 % at ss, 0.35 to 11.39 % at ff (CI run of 636fcaf, extracted) | 7 on the schematic, 1 on the layout, at nominal process. None with samples at ss or ff | Not out of reach. Waits for the rebuild, which must also match the static currents under mismatch |
| pump:spec:pump_static_mismatch | ≤ 2 % at tt, 10 samples | 1.66 to 12.68 % (CI run of 636fcaf, extracted) | As above. Two sample runs at tt on the schematic | Not out of reach. As above |
| synth:spec:fractional_spur | ≤ −42 dBc at tt, ss and ff | −33.67 / −34.25 / −33.34 dBc at 18.17 % (CI run of 636fcaf, model on the extracted pump) | 3 numbered in `runs/spurs.md`, and 7 later runs as the pump changed | Not out of reach. Met on the nominal curve, waits for the pump's static match |
| synth:spec:jitter | ≤ 2.5 ps at ss | 3.99 ps at 18.17 % (CI run of 636fcaf, model on the extracted pump) | 3 numbered in `runs/jitter.md`, and 3 later runs as the pump changed | Not out of reach. 1.34 ps on the nominal curve, waits for the pump's static match |
| corner-crossings | rows and limits of the configuration at four crossings | bias 17.06 and 23.26 µA against 17.5 to 22.5 (schematic), pump 23.80 to 41.31 ps and up to 58.16 % (extracted, nominal) | 3 on the bias block. None on the pump at the crossings | Bias part out of reach with a current that goes as 1/R. Pump part waits for the rebuild |
| divider-ff-odd-moduli | no row, every divider row met | odd moduli end about 11 ps early at ff and 2.15 GHz (schematic) | 4 step settings. None on the cause, fewer than three | Not out of reach. No row misses, and a trace of the cause remains |
| review-9-preset | lock row, ≤ 10 ppm | 15.17 ppm at +20 mV, none of four offsets settled by 1.2 µs (settling run, extracted pump) | 2 sets of four runs, no design change | Not out of reach. A run long enough to show settling remains |
| review-A5-bound | the plan's figure of about 150 ppm | 127 / 166 / 190 ppm from near-zero phase, about 254 ppm from any phase (hand estimate, not run) | None on the bound, fewer than three | Not out of reach as a check, since the case can be run. A bound nearer the plan's from any phase needs another window or count |
| review-L1-loop-cpu | 18 CPU minutes a corner | 31.53 / 28.22 / 34.06 (CI run of 73f07b5), 39.31 / 35.48 / 44.04 (CI run of 636fcaf), settling run on the extracted pump | 3 bench forms, 5 settling-run changes, 18 step settings, and the cut model part, steady start and charge path | Out of reach with the present two-run form on this machine |
| review-L2-whole-loop | the whole transistor loop at tt run to its end after the repairs | no figure. Stopped at 2.57 of 4 µs | 1 after the repairs, fewer than three | Not out of reach. One uninterrupted run remains |
| ci-budget | 30 minutes on 8 cores and 160 CPU minutes | 33 min 12 s and 193.4 CPU minutes (CI run of 73f07b5, pump extracted in every bench) | 8 CI runs on a clean clone, with 4 structural cuts | Out of reach while the loop bench keeps its present form |
| model-bench-cpu | 5 CPU minutes a corner | 5.31 / 6.39 / 6.12 (CI run of 73f07b5), pump deck on the extracted pump | 14 numbered, and 2 later changes | Out of reach with the bench's present runs on this machine |
| osc-kv-range | the plan's 78.2 to 105.8 MHz/V | 70.0 to 111.3 MHz/V now, 72.0 to 106.6 at best (schematic) | 7 | Not out of reach. The next step named in the record was not tried |
| pump-cal-cpu | 6 CPU minutes a corner | 5.81 / 5.55 / 6.07 (CI run of 73f07b5), on the extracted pump | 4 on the calibration bench, 12 integration settings, and the charge path | Not out of reach, but with no margin against the machine's spread |

## synth:spec:static_phase_error

The row static_phase_error of `signoff/synth.limits.toml` holds the static phase error after trim, as
a magnitude, to 15 ps over 10 mismatch samples at ss and ff (transistors, PFD and pump bench).

The CI run of 636fcaf on a clean clone read 22.87 to 45.97 ps at ss and 24.36 to 34.86 ps at ff, so
all 20 samples miss. That run's pump bench took the PFD's charge path and the extracted layout, and its
ss sample 5 ended its trim at code 31, the top of the range. The CI run of db2657a, whose samples drew
other mismatch before the lock window left the bench, read 25.67 to 54.88 and 24.68 to 32.04 ps.
Without mismatch the same extraction gives 32.49 ps at ss and 34.13 ps at ff (`runs/crossings.md`,
"Pump", commit 37fe803).

| Record and section | Attempts | Netlist | Outcome |
|---|---|---|---|
| `runs/pump_static_phase_error.md`, "Attempt 1" to "Attempt 10" | 10 | schematic, nominal process | None met 15 ps at tt, ss and ff together. Attempt 3 missed at ss alone, by 0.1 ps, with an ideal 22 µA reference. Attempt 10, the pump that was drawn, gave 11.04 / 21.72 / 13.94 ps |
| `runs/pump_layout.md`, "Attempts", "Attempt 5 at every corner" and "Attempt 6: drawn" | 6 | extracted, nominal, tt alone for attempts 1 to 4 | Attempt 5 met at tt and ss (12.04 and 12.11 ps) only at codes 2 and 0, with the static currents 14.05 and 21.71 % apart. Attempt 6 gave 22.42 / 37.40 / 31.65 ps |
| `runs/pump_static_phase_error.md`, "Extracted pump with full dummy swings" | 4 | scratch transients of the extraction at tt, one pulse pair at code 16 | One size in attempt 2 was flat only because a dummy then turned off after the pulse ended, which brought back the dependence on wire. Attempt 4 took a sixth of the tilt. None was drawn |

No design attempt has been judged with mismatch samples at ss or ff. The figures there come only from
CI runs and from the trace in "Trace of the 0.45 V cliff at ss", which mended the bench's start and not
the pump.

The error is a tilt of the net charge over the output voltage, largest at 1.25 V, which set the ss
figure in every sample of the traced run after the bench's fix (25.9 to 48.2 ps, flat extraction). The
switches' source nodes follow the output, and DC points at ss show the DN cascode with 84 mV across it
against its 192 mV saturation voltage at 0.45 V and the UP cascode with 140 mV against 219 mV at
1.25 V (`runs/pump_cascodes.md`, schematic, code 16). The scratch runs on the switch drivers conclude
that the tilt needs a fix in the pump core that does not rest on the drivers' edges. That fix is the
rebuild of design review P5, with cascoded steering, one rail-to-rail amplifier and four times the UP
mirror's area, drawn with explicit placements and wires as P7 asks. Neither is built.

**Judgement.** Not out of reach, because the rebuild that removes the tilt is planned and not yet
built, and what remains is that rebuild with its ten-sample runs at ss and ff.

## pump:spec:static_phase_error

The row static_phase_error of `signoff/pump.limits.toml` holds the same figure to 15 ps over 10
mismatch samples at tt, with the pump drawn and extracted.

The CI run of 636fcaf read 18.19 to 34.08 ps (extracted layout). Before the lock window left the bench,
20 seeds gave 18.63 to 35.19 ps (`runs/pump_layout.md`, "Merged extraction", commit 3f6daf8, extracted).
The nominal run reads 25.65 ps at code 15, with −20.65, −2.27 and +25.65 ps at 0.45, 0.85 and 1.25 V
(`runs/ci.md`, run v1 on the tree of 90db033, extracted).

The attempts are those of the previous section. Under mismatch at tt only two sample runs are recorded,
both on the schematic in `runs/pump_static_phase_error.md`. Attempt 5 with 10 samples read up to
35.41 ps, and attempt 10 with the first 5 of 10 samples read 4.48 to 12.90 ps. The other five samples of
attempt 10 were not run. On the extraction no design attempt was judged with samples.

The cause is the same tilt, which the nominal figures at the three voltages show.

**Judgement.** Not out of reach, because the row waits for the same planned rebuild, and the pump's
schematic as first drawn (attempt 10) met it over the five samples that were run.

## synth:spec:pump_static_mismatch

The row pump_static_mismatch of `signoff/synth.toml`, one of the project's own, holds the static UP
and DN current mismatch at the trimmed code, as the worst magnitude over 0.45, 0.85 and 1.25 V, to 2 %
over 10 mismatch samples at ss and ff.

The CI run of 636fcaf read 3.27 to 18.17 % at ss and 0.35 to 11.39 % at ff (extracted layout). The CI
run of db2657a, on the earlier samples, read 4.40 to 16.02 and 1.09 to 9.31 %. Without mismatch the
extraction gives 3.96 % at ss and 1.63 % at ff (`runs/crossings.md`, commit 37fe803).

Attempts 4 to 10 of `runs/pump_static_phase_error.md` print the figure at nominal process on the
schematic, seven attempts in all. Attempt 9 came nearest (1.31 / 2.27 / 0.36 % at tt, ss and ff) and was
not kept, because it steepened the net charge near zero offset (attempt 10). Attempt 6 of
`runs/pump_layout.md` gave 0.77 / 3.63 / 1.89 % on the extraction. Under mismatch only tt was run, in
attempt 5 (10 samples, 3.84 to 15.53 %) and attempt 10 (5 samples, 1.15 to 7.78 %), both on the
schematic. At ss and ff no attempt was judged with samples, which is fewer than three.

The trim zeroes the net charge, so whatever a sample's switches and drivers add to the dynamic charge
is taken out of the static currents. Attempt 10 puts it at 7.8 % over the pulses' 200 ps overlap at
71 µA, about 1.1 fC. Over 20 seeds at tt the UP current at 0.85 V spreads with a sigma of 4.29 µA
against 1.53 µA for DN, and the UP sources set most of the mismatch (`runs/pump_layout.md`, "Merged
extraction", extracted). At ss the nominal figure adds the spread of the static currents over the
output voltage, −3.63 % at 1.25 V in layout attempt 6. Attempt 10 states what a fix needs, which is a
balance that reads the static currents rather than the net charge, or switch charge that mismatch
moves far less. The rebuild of design review P5 quadruples the UP mirror's area.

**Judgement.** Not out of reach, because the pump core's rebuild is planned, and what remains is to
show with ten samples that it gives one of the two means that attempt 10 names.

## pump:spec:pump_static_mismatch

The row pump_static_mismatch of `signoff/pump.toml` holds the same figure to 2 % over 10 mismatch
samples at tt, on the drawn and extracted pump.

The CI run of 636fcaf read 1.66 to 12.68 % (extracted layout). Before the lock window left the bench,
20 seeds gave 1.23 to 11.80 % (`runs/pump_layout.md`, commit 3f6daf8, extracted). The nominal run reads
1.61 % (`runs/ci.md`, run v1, extracted), inside the limit.

The attempts, their count and the cause are those of the previous section. The two sample runs at tt
are on the schematic, and the best, attempt 10, still left four of its five samples above 2 %.

**Judgement.** Not out of reach, for the same reason as the row at ss and ff.

## synth:spec:fractional_spur

The row fractional_spur of `signoff/synth.limits.toml` holds the worst in-band fractional spur over
the fraction sweep, with the measured pump mismatch, to −42 dBc at tt, ss and ff (model).

The CI run of 636fcaf read −33.67 / −34.25 / −33.34 dBc at tt, ss and ff. These are the worse of the
pump curve with its UP side scaled to +18.17 % and to −18.17 %, the worst sample of that run's pump
bench (ss sample 10, extracted layout). On the nominal curve the same run read −42.28 / −46.46 /
−44.37 dBc, inside the limit at every corner and by 0.28 dB at tt. With the earlier 16.02 % (CI run of
db2657a) the row read −35.06 / −35.21 / −34.61 dBc. All are model figures on the extracted pump.

`runs/spurs.md` records three numbered attempts at ss on the schematic pump (−27.1, −26.9 and
−29.2 dBc) and seven later runs. These are tt and ff on the same pump, the extracted pump with resized
drivers (nominal −43.59 / −46.41 / −40.49 dBc, CI run of 781bb0d), the measured mismatch of 14.72 %
applied (commit 5091c05), the worst ss samples' own curves on the flat extraction, the merged
extraction at 16.02 % (commit 844451d) and the worst ss samples' own curves on it. These runs changed
the pump or how its mismatch is applied, not the loop or the modulator. All are model figures.

The mismatch folds the modulator's phase spread into the band. The lines it raises are the fractional
line near 195 to 200 kHz, the LFSR line at 48.8 kHz near 1/2047 and the exact-cycle lines near 355 kHz
at 1/4 and 3/4. The worst ss samples' own curves on the merged tree also miss, at −36.35 and
−37.53 dBc. In the scratch sweep of attempt 1 a straight pump gave −47.4 dBc with UP and DN 4 % apart
and −53.5 dBc at 2 % (model, with the loop of attempt 1). A fix therefore needs the pump's static
match within the 2 % of pump_static_mismatch.

**Judgement.** Not out of reach, because the row is met on the nominal curve and waits for the pump's
static match, which waits for the rebuild.

## synth:spec:jitter

The row jitter of `signoff/synth.limits.toml` holds the integrated rms jitter from 10 kHz to 50 MHz at
fraction 1/512 to 2.5 ps at ss, as an estimate from .noise and simulated sensitivities (model).

The CI run of 636fcaf read 3.99 ps, the worse of UP +18.17 % (3.74 ps) and −18.17 % (3.99 ps), with the
pump curve from the extracted layout and the 330.0 ps reset pulse measured at ss. Of that, 3.80 ps is
the mismatch folding the modulator's phase spread. On the nominal curve the same run read 1.34 ps,
inside the limit and the 1.8 ps stretch. At 16.02 % the CI run of db2657a read 3.53 ps. All are model
figures.

`runs/jitter.md` records three numbered attempts at ss on the schematic (5.63, 5.44 and 4.88 ps), then
the extracted pump with resized drivers (1.25 ps on the nominal curve, CI run of 781bb0d), the measured
mismatch of 14.72 % (3.324 ps, commit 5091c05) and the merged extraction at 16.02 % (3.526 ps, commit
844451d). On the two worst ss samples' own curves of the merged tree the totals would be 2.76 and
2.75 ps.

Without the pump's term the other sources add to about 1.22 ps at ss (model). In the scratch sweep of
attempt 1 the pump term was 0.40 ps with a straight pump and UP and DN 2 % apart (model, with the loop
of attempt 1). A fix needs the same static match as the fractional spur.

**Judgement.** Not out of reach, because the row is met on the nominal curve and waits for the pump's
static match.

## corner-crossings

This item is the project's own. It runs each block's shortest bench at four crossings of
`runs/crossings.toml` (ss_cold, ff_hot_low, tt_rc_high and tt_rc_low) against the rows and limits of
the configuration.

| Part | Limit | Figure (run, netlist) |
|---|---|---|
| bias_ib_osc and the other bias currents | 17.5 to 22.5 µA | 17.06 µA at tt_rc_high, 23.26 µA at tt_rc_low (bias bench, schematic, commit f2a3142) |
| static_phase_error | ≤ 15 ps | 41.31 / 23.80 / 24.99 / 27.76 ps at ss_cold / ff_hot_low / tt_rc_high / tt_rc_low (pump bench, nominal, extracted, commit 37fe803) |
| pump_static_mismatch | ≤ 2 % | 58.16 % at ss_cold, 7.92 % at ff_hot_low, 1.91 and 1.41 % at the tt crossings (same run) |

Every oscillator, PFD and divider row holds at the four crossings, and the buffer's nominal duty cycle
stays inside its row (`runs/crossings.md`). The pump and buffer benches ran there without mismatch
samples, so signoff judged none of their rows, and the pump_cal, loop and model benches were not run
at the crossings.

`runs/crossings.md`, "Attempts", records three attempts on the bias block after the beta multiplier it
replaced. The pump records no attempt at the crossings.

At the two tt crossings the transistors are the same and res_high_po alone moves by 1.335, while the
band allows 1.286. A current of the form V/R with V free of R therefore leaves the band by 3.8 % in all,
whatever V is, and the block comes about 1 % worse at each end. A fix needs a bias current that moves
less than the resistor between those two crossings, or a band wider than the resistor's spread. The
beta multiplier that the block replaced went as 1/(µ·R²) and left the band at all four crossings. The
pump's static phase error shows the same tilt as at tt, ss and ff. At ss_cold the UP
current at 0.85 V is still rising in the bench's window of 7.7 to 8.5 ns, so the 58.16 % reads that rise
and not the settled current. The slow node was not traced.

**Judgement.** The bias part is out of reach with the present bias block, whose current goes as 1/R of a
resistor that spans more than the band, while the pump part is not out of reach and waits for the
rebuild and for a trace of the slow UP node at ss_cold.

## divider-ff-odd-moduli

This item is the project's own and no row misses. Every divider row is met at tt, ss and ff and at the
four crossings.

At ff and 2.15 GHz the odd moduli end about 11 ps earlier than the even ones, with counts such as
16.976 and 18.025 (`runs/divider.md`, "Bench CPU", schematic). It showed at 40 and 24 steps a cycle (12
and 19 ps) in a scratch deck and in the CI run of c97de85 on the earlier TSPC cells. At 16 steps a
cycle, a 29 ps step, five odd moduli miscounted, and the bench now takes a fixed 20 ps step. These are
four step settings. No attempt at the cause is recorded, which is fewer than three, and the records
give no cause. The divider_delay bench, which traces each stage's delay, ran at tt alone.

**Judgement.** Not out of reach, because no row misses, and what remains is a trace of where the
11 ps arise at ff.

## review-9-preset

Design review case 9 asks that the loop lock from a preset that is off, judged against the lock row's
10 ppm.

The settling runs at ss with the preset off by +3, −3, +20 and −20 mV read lock of 5.14 / 3.29 /
15.17 / 6.83 ppm over 0.2 to 1.2 µs, so +20 mV misses. Over 1.0 to 1.2 µs the 0.2 µs means of the
output frequency are −13.9 / +9.8 / −76.9 / +74.1 ppm, against −2.5 ppm from the preset itself. These
runs took the transistor bias, the PFD's charge path, the extracted pump and the filter, with the
oscillator as a line fitted to the open-loop run of the whole transistor netlist (`signoff sim
signoff/synth.toml loop_preset_plus3` and the like, `--corner ss`, commit 37fe803).

`runs/loop.md`, "Preset off by 3 and 20 mV at ss", records two sets of four runs. The set after the
repairs is the one above. The set before the repairs ran 4 µs on older trees and read 1.77, 5.22, 22.30
and 11.92 ppm at +3, −3, +20 and −20 mV. No design change was made for this item.

From either offset the frequency crosses the target after about 0.5 µs and then overshoots, by 12 to
15 % of the start offset by 1.2 µs, on the tail that the filter's zero sets (100 kHz in the fit). The
lock figures at ±3 and −20 mV meet the row because the frequency passes through the target inside the
window, not because the loop has settled. The 2.5 µs run is too short to show when it settles.

**Judgement.** Not out of reach, because the misses come from a loop that has not settled by 1.2 µs,
and what remains is a run long enough to show when it does.

## review-A5-bound

Design review case A5 adds the lock window to the count rule, so that a dead pump does not read as
lock. The plan gives a bound of about 150 ppm (`runs/pfd_lock_window.md`).

With the lock window of 1.83 to 3.00 ns, a dead pump leaves the window within 1024 cycles above
127 / 166 / 190 ppm at ff / tt / ss from near-zero phase (`runs/pfd_lock_window.md`, "Attempt 2",
from scratch sweeps of the PFD window on the schematic). From any phase the bound is certain only above
about 254 ppm, a hand estimate that was not run (`doc/design_notes.rst`, "Dead-pump bound depends on
the phase at close"). The logic bench's cases dead_pump_200_ppm and dead_pump_900_ppm pass (behavioural
loop model around the RTL, `runs/logic.md`).

No attempt on the bound is recorded, which is fewer than three. The window passes a pulse up to 1.5 ns
less the 200 ps reset, so a dead pump's phase must drift 2.6 ns to cross it from edge to edge. The
200 ppm case would not catch a pump that closed within about 0.25 ns of the early edge. The window's
width is held by the 0.86 ns lock spread that it must pass at ff, with 0.29 ns to spare. A bound nearer
the plan's from any phase would need another window or another count, and no attempt at either is
recorded.

**Judgement.** Not out of reach as a check, because the case near the early edge can be run on the
logic bench, while a bound from any phase as low as the plan's needs a change to the window or the
count.

## review-L1-loop-cpu

The loop bench's share is 18 CPU minutes a corner, with the settling run at 9, the ten cycles at 5,
the preset at 2 and the blocks at 2 (`runs/ci.md`).

The CI run of 636fcaf read 39.31 / 35.48 / 44.04 CPU minutes at tt / ss / ff. At tt that was the preset
2.90, the open-loop runs 3.57, the settling run 21.47 and the ten cycles 10.07. The CI run of 73f07b5,
the same tree, read 31.53 / 28.22 / 34.06, with settling runs of 16.99 / 15.66 / 16.90. The bench's
settling run takes the extracted pump, and its ten cycles the whole transistor netlist.

| Record and section | Attempts | Outcome |
|---|---|---|
| `runs/loop.md`, "CPU of the loop bench" | 3 bench forms after the first (attempts 1 to 3) | Form 3 kept, 24.35 CPU minutes at tt on the schematic |
| `runs/loop.md`, "CPU of the loop bench after the model part was cut" | model part cut, then 5 settling-run changes | Model part kept. None of the 5 kept, since each moved the divided edges or cost more |
| `runs/loop.md`, "Step error of the settling run" | 18 step settings on the first 36 ns and 300 ns, 2 whole runs | No setting saved CPU without losing the divided edge |
| `runs/loop.md`, "Settling run from steady state" and "The settling run at 50 ps with chgtol 0.1 fC" | 2.5 µs run from steady state, PFD's charge path | Converged at 50 ps and chgtol 0.1 fC. Half the step moved lock by 0.055 ppm |

The settling run is 2.5 µs from steady state at a 50 ps limit and chgtol 0.1 fC, and its half-step pair
shows it converged there. At the 100 ps limit halving the step moved lock by 10.66 ppm. The ten cycles
on the whole transistor netlist cost about 4 s of CPU a nanosecond at the 8 ps step, over 115 ns, and
cost 8.3 to 12.0 CPU minutes. Each part's cost is therefore set by its simulated length at the step that
its accuracy needs, and the machine's speed moves it by about 20 % from run to run.

**Judgement.** Out of reach with the present two-run form on this machine, because the settling run is
at the step its convergence needs and the ten cycles on the whole netlist alone exceed their share.

## review-L2-whole-loop

Design review case L2 asks for the whole transistor loop at tt (`make loop-full`, 4 µs) after the
repairs. No row reads it, and its bench's time-out is 300 minutes.

The only whole-loop figure comes from before the repairs. From commit b99c38c it took 155.6 CPU minutes
and settled 43 ppm from its open-loop preset, with 3.07 ppm over its last microsecond and 12.5 mW (whole
transistor netlist, `runs/loop.md`, "Whole transistor loop"). After the repairs it was started once, at
commit 435a8dd, whose bias and pump predate their reworks. On a machine shared with five other
simulations it reached 2.57 of its 4 µs in 3.5 hours of wall time, and it was stopped with no figure.
That is one attempt, fewer than three.

The records show no fault in the run. It was stopped for want of cores, and at its pace the bench
would have reached its 300-minute time-out first.

**Judgement.** Not out of reach, because what remains is one run of the present tree to its end on
cores that other work does not share.

## ci-budget

CI aims at 30 minutes of wall time on 8 cores and 160 CPU minutes for everything it runs (design
review L1).

The CI run of 73f07b5 on a clean clone took 33 min 12 s and 193.4 CPU minutes, and that of 636fcaf, the
same tree but for docs, 41 min 47 s and 239.3 CPU minutes, with every figure the same and no bench at
its time-out. On 2 cores the work would take about 120 minutes, at CI's hard limit.

`runs/ci.md` records eight CI runs on a clean clone, from 2dffc8a to 73f07b5, and the CPU by bench for
four of them. The settling run from steady state, the merged extraction and the filter fault on the
short loop_gain bench came in the run of db2657a (64 min 19 s, 403.2 CPU minutes, against 104 min and
412.9 in that of 781bb0d). The benches on the PFD's charge path came in the run of a1f437c (38 min 7 s,
215.7 CPU minutes).

In the run of 636fcaf the loop bench took 118.8 of the 239.3 CPU minutes against its share of 54, and
its ff settling run was the critical path. The pump_cal bench (21.8 against 18) and the model bench
(22.8 against 15) were also over their shares. The machine's speed varies by about 20 % between runs.

**Judgement.** Out of reach while the loop bench keeps its present form, because that bench alone takes
about half of the run's CPU (118.8 of 239.3 minutes) and its parts are already at the step their
accuracy needs.

## model-bench-cpu

The model bench's share is 5 CPU minutes a corner (`runs/ci.md`).

The CI run of 636fcaf read 6.75 / 8.31 / 7.73 CPU minutes at tt / ss / ff, with the pump deck at
2.57 / 2.55 / 2.81 and the band table at 2.36 / 2.04 / 2.80. The CI run of 73f07b5, the same tree, read
5.31 / 6.39 / 6.12, and a single signoff sim at ss read 6.62. The pump deck takes the extracted pump,
and the band table the oscillator's schematic.

`runs/model.md` records fourteen numbered attempts, 1 to 4 in "CPU of the model bench" and 5 to 14 in
"CPU of the model bench, second round", of which 1, 5, 6, 7, 8, 9, 11 and 14 were kept. Two later
changes are recorded there too. The merged extraction took the pump deck from 6.0 to 3.9 CPU minutes,
and chgtol 0.1 fC on the charge path added 16 % to the pump deck so that its curve stays within 0.05 fC
of a 10 ps run.

The pump deck and the band table make up most of the bench. Shorter trim trials moved the trial's
charge by up to half a trim step, and shorter band counts moved every band by 0.07 to 0.3 %, against
0.01 % for the present 33 runs. At ss the noise decks add to the pump deck and band table.

**Judgement.** Out of reach with the bench's present runs on this machine, because the pump deck and
band table are at the shortest forms that kept their figures, and it would close only with fewer runs
or a larger share.

## logic-trim-residue (closed)

The static phase error budget assumed half a trim step of residue after the trim SAR.

The SAR keeps the highest code whose net charge is not positive, so when the zero-charge point sits in
the upper half of a code it ends one code below the nearest. The logic bench shows it in start_up_ss
(trim 13 against the pump bench's 14) and start_up_ff (12 against 13), on the behavioural loop model
around the RTL (`runs/logic.md`, commit e9a2c5e). The residue is therefore up to one step. The row
pump_cal_flip, which bounds the comparator's flip to one code of the zero-charge code, is met at
0.04 / 0.19 / 0.14 codes (CI run of 73f07b5, extracted).

No attempt is recorded, which is fewer than three. The comparator gives only the sign of the charge,
so the logic cannot choose the nearer of two codes as the pump bench does from the charge itself
(`doc/design_notes.rst`, "Trim search ends below the nearest code"). A fix needs a calibration that reads
the size of the charge, or a budget that carries a whole step.

**Judgement.** Out of reach with the present sign-only comparator, which cannot pick the nearer of two
codes.

**Closed.** The comparator still gives only the sign, but each decision now integrates the first half
of its 64 cycles at the trial code and the second half at the code below, so the sign says on which
side of their midpoint the zero charge lies and the SAR ends at the nearest code, with half a step of
residue, in the same 75 cycles a bit. The logic bench's trim_nearest_below and trim_nearest_above (zero
charge at 13.3 and 13.7 codes) end at 13 and 14, and start_up_ss and start_up_ff now end at the pump
bench's codes, 14 and 13 (`runs/logic.md`). The key left `signoff/pending` with that change.

## osc-kv-range

The plan asks for Kv of 92 MHz/V within ±15 %, 78.2 to 105.8 MHz/V, over 0.45 to 1.25 V in the bands at
2.40 and 2.50 GHz. No row reads it.

After the bias change the osc bench reads 70.0 to 111.3 MHz/V over tt, ss and ff (schematic, commit
1128a2f), and 61.3 to 109.0 at the crossings. The best on record is attempt 7 of `runs/osc.md`, 72.0 to
106.6 MHz/V (schematic, commit d17778d, before the bias change).

`runs/osc.md`, "Kv attempts", records seven attempts. The frequency alone makes Kv grow as f³, about
13 % from the 2.40 GHz band to the 2.50 GHz band. What remains after attempt 7 is the shift of each
varactor segment's contribution with the tank swing, 0.22 V at ss and 1.0 V at ff. The bias change
lowered the swing at ss, and Kv's top rose from 106.6 to 111.3 MHz/V. The record names a tank swing
held more nearly constant over the corners as the likely next step, and it was not tried. The rows that
Kv serves, bandwidth and peaking, are met at every corner (model).

**Judgement.** Not out of reach, because the next step that the record names has not been tried and
the loop rows that depend on Kv are met.

## pump-cal-cpu

The pump_cal bench's share is 6 CPU minutes a corner (`runs/ci.md`).

By ngspice's own count the CI run of 636fcaf read 7.21 / 7.11 / 7.50 CPU minutes at tt / ss / ff,
beside other runs, and the CI run of 73f07b5 read 5.81 / 5.55 / 6.07. Single signoff sim runs took 4.6
and 5.3 CPU minutes at ss and ff. The bench takes the bias block, the PFD's charge path and the
extracted pump.

`runs/pump_static_phase_error.md` records attempts 1 to 3 on the calibration bench in "Calibration
comparator", and twelve integration settings against a reference and attempt 4 in "Where the CPU went
and why the decisions moved with the step". The charge path and the flip-flop start then took the
bench from 23 to 30 CPU minutes a corner to 4.6 to 5.3 in single runs (`doc/design_notes.rst`, "Lock
window setting the step of every charge-path bench").

Each decision runs the product's 64 reference cycles, and the bench runs two or three decisions.
Every integration setting that cost less a cycle moved a decision by a tenth of a code or more, and
device bypass moved the charge by 0.085 fC.

**Judgement.** Not out of reach, because the bench was inside its share at tt and ss in one CI run and
6.07 at ff, but it has no margin against the machine's spread of about 20 %.
