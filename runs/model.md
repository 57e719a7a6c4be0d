# Model bench runs

Each run is `signoff sim signoff/synth.toml model --corner C --samples 0` from the project's root,
on the schematic, unless the row says otherwise. The bench measures the PFD, pump, oscillator,
divider and filter with the tuning input at the corner, and the figures below come from the model
built from those measurements. CPU is the bench's own ngspice runs and Python on one core.

## Figures

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bandwidth_mhz (worst over Kv ends and N) | 0.909 | **0.317** | 0.702 | 0.7 to 1.4 |
| its case | 0.45 V, N 25 | not kept | 0.45 V, N 25 | |
| peaking_db (worst) | 1.311 | **2.278** | **2.009** | at most 2.0 |
| its case | 0.45 V, N 25 | not kept | 0.45 V, N 25 | |
| settle_us | 16.32 | 19.39 | 14.21 | at most 20 |
| wander_ppm_rms | 6.35 | 6.65 | 4.74 | printed |
| ref_spur_dbc | −96.3 | −92.9 | −99.3 | stretch, at most −45 |
| trim_code | 12 | 8 | 18 | |
| Icp at 0.45, 0.85, 1.25 V (µA) | 60.1, 63.2, 62.8 | 48.1, 50.2, 49.4 | 76.0, 80.7, 81.2 | |
| pfd_gain | 1.0016 | 1.0020 | 1.0016 | |
| Kv at 0.45 and 1.25 V (MHz/V) | 97.3, 94.8 | 102.9, **32.0** | 68.5, 92.7 | |
| band holding 2.45 GHz | 6 | 1 | 12 | |
| divider_delay_ps | 886.5 | 1015.7 | 688.9 | |
| Z(s) zero, poles | 135.0 kHz, 3.43 and 55.2 MHz | 100.5 kHz, 2.81 and 43.5 MHz | 182.8 kHz, 4.27 and 71.6 MHz | |
| cpu_minutes | 6.05 | 6.27 | 7.79 | under 6 |

The ss and ff columns are `signoff sim` runs of commit ca47a32. The tt column is the model part of
`python3 scripts/model_bench.py --loop` at commit 7702cdb, run outside `signoff sim` with the kit's
tt header and the schematic netlist that `signoff sim` writes, and the same figures came from an
earlier tt run of commit ca47a32. Its CPU is after the divider and filter runs were made lighter in
commit 7702cdb (ngspice 353 s: pump 204, band table 86, Kv 43, divider 16, filter 4). The ss run's
per-case lines were not kept, because the next `signoff sim` run emptied its folder before the
bench printed each case as a figure. Bold figures miss their limit or, for Kv, the plan's ±15 %
about 92 MHz/V.

## After the oscillator and pump repairs

The runs below are `signoff sim -j 1 signoff/synth.toml model --corner C` on the schematic, tt and ss
at commit bce3103 and ff at commit 36fd860 (the same circuits, with the divider deck lengthened to
16 ns so that fdiv has an edge after settling at ff; at 12 ns the ff run stopped with "no edges to
measure a stage delay on"). Four other simulations shared the machine, so the CPU figures are high.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bandwidth_mhz (worst over Kv ends and N) | 1.222 | 0.878 | 1.153 | 0.7 to 1.4 |
| peaking_db (worst) | 1.066 | 0.996 | 1.489 | at most 2.0 |
| settle_us | 16.42 | 19.12 | 14.31 | at most 20 |
| wander_ppm_rms | 5.02 | 6.03 | 3.38 | printed |
| ref_spur_dbc | −103.3 | −97.4 | −107.9 | stretch, at most −45 |
| frac_spur_dbc (default mode) | **−30.0** at 1046528/2^20, 195 kHz | **−29.7** at 2101/2^20, 200 kHz | **−34.6** at 1046528/2^20, 195 kHz | at most −42 |
| frac_spur_plain_dbc (tv_plain) | −27.9 | −24.0 | −34.9 | printed |
| jitter_ps | | **4.58** | | at most 2.5, at ss |
| trim_code | 16 | 10 | 22 | |
| Icp at 0.85 V (µA) | 71.1 | 55.2 | 93.4 | |
| Kv at 0.45 and 1.25 V (MHz/V) | 102.4, 108.4 | 86.2, 90.4 | 82.8, 94.4 | |
| band holding 2.45 GHz | 6 | 1 | 12 | |
| divider_delay_ps | 890.7 | 1020.8 | 692.5 | |
| Z(s) zero, poles | 134.8 kHz, 4.45 and 66.6 MHz | 100.4 kHz, 3.62 and 55.0 MHz | 182.3 kHz, 5.52 and 83.3 MHz | |
| cpu_minutes | 7.24 | 8.30 | 13.36 | under 6 |

The repaired oscillator keeps its gain at the top of the control range at ss, so bandwidth and
peaking now hold at every corner. Icp still moves from 55 to 93 µA over the corners, because the
bias block's pump reference follows the process, and the loop gain follows it.

## Bandwidth at ss before the repairs

The oscillator loses its gain at the top of the control range at ss. A sweep of band 1 in 0.1 V
steps at 200 steps a cycle (ss, outside the bench, same deck) gives Kv of 102, 114, 117, 107, 100,
97, 77 and 37 MHz/V from 0.45 to 1.25 V. With 50 µA of pump current and 37 MHz/V the loop's
bandwidth falls to 0.32 MHz at N = 25. The plan needs Kv within ±15 % over the control range.

| Attempt | Change | bandwidth_mhz at ss | Run |
|---|---|---|---|
| 1 | as built: the pump at its present 50 µA, the varactor taps at 0.75, 1.15 and 1.55 V of a 1.8 V supply | 0.317 | ss run above |

## Peaking at ss and ff before the repairs

Peaking is worst where Kv is low relative to the zero: at ff the zero rises to 183 kHz with the
resistors and capacitors low, and at 0.45 V Kv is 68.5 MHz/V, so the crossover sits nearer the zero.
At ss the filter's first pole falls to 2.8 MHz.

| Attempt | Change | peaking_db at ss | peaking_db at ff | Run |
|---|---|---|---|---|
| 1 | as built: C1 68 pF, R1 17.5 kΩ, C2 1 pF, tuning input 5 kΩ, pump 50 to 81 µA | 2.278 | 2.009 | ss and ff runs above |

## Planted fault

`tests/faults/filter_r1_narrow.patch` draws R1 at w=0.69 with the length of the 1.41 µm resistor.
It was applied to a scratch copy of commit c55aaf1, and `signoff sim signoff/synth.toml model
--corner tt --samples 0` in that copy gave:

| Figure | Clean (tt) | R1 narrow (tt) |
|---|---|---|
| filter_zero_khz | 135.0 | 66.1 |
| filter_pole1_mhz | 3.43 | 1.76 |
| bandwidth_mhz | 0.909 | **1.890**, row bandwidth missed |
| peaking_db | 1.311 | 1.245 |
| settle_us | 16.32 | 22.22 |
| cpu_minutes | | 6.15 |

The fault's [[fault]] entry reruns the model bench at every corner, about 20 CPU minutes in all.

## Model against transistors

`python3 scripts/model_bench.py --loop` at tt, run outside `signoff sim` as above with the loop
bench's runs one at a time, at commit 7702cdb, whose loop bench is that of branch loop's commit
4802c98. The settling run took 29.9 CPU minutes and the preset run 2.2. The ten-cycle run was
stopped after 1.9 CPU minutes, because the comparison needs only the settling run. The comparison
was then computed from the settling run's waveforms and moduli with the same functions.

| Attempt | Loop bench | Phase step (ps) | agreement_pct | Run |
|---|---|---|---|---|
| 1 | commit 4802c98 of branch loop | 202.6 | **130.5** | tt, as above |
| 2 | commit dbdef6c of branch loop (merged at 792a7ff), settling run only (preset 2.2 and settling 14.2 CPU minutes); model parameters from attempt 1's tt run | 199.8 | **35.4** | tt, outside `signoff sim`, same functions |
| 3 | as attempt 2, with the model's oscillator started at the target plus Kv times vtune's distance from the preset vctrl (0.8836 against 0.8867 V), not adopted | 199.8 | **45.3** | tt, from attempt 2's waveforms |
| 4 | the merged tree of commit c97de85, after the oscillator and pump repairs (trim 17 in the loop bench, 16 from the model's search) | 200 | **39.4** | `signoff sim -j 1 signoff/synth.toml loop --corner tt`, loop run 12 of `runs/loop.md` |

The largest difference, 264 ps, is at cycle 11. The transistor run's phase falls from 203 ps to
−56 ps within 6 cycles, while the model's falls to 174 ps. The cause is in the settling run's
start: after the 10 ns hold, vctrl rises from 0.887 V to 1.080 V within 10 ns and vtune reaches
0.984 V at the first compared edge, which is far more charge than a 200 ps step gives (about
13 fC, or 5 mV on the 2.5 pF of the control line). The model starts in equilibrium at that vtune
with the oscillator on the target, so the two runs do not start from the same state. Branch loop
has since changed the settling run's start (hold gate, reference timing, analog phase integrator);
that version is merged at commit 792a7ff and gave attempt 2.

In attempt 2 the first cycles agree within 10 ps (transistors 194, 175, 146 ps at cycles 3, 6, 9;
model 190, 172, 150 ps), and the largest difference, +71 ps at cycle 71, comes from a slow offset
of 40 to 60 ps by which the model's phase sits above the transistors' from about cycle 30 on. Its
cause was not found. One difference between the runs is that the loop bench runs at its preset
trim code 14 while the model uses the pump curve at the code its own search found, 12.

## CPU

| Bench | tt | ss | ff |
|---|---|---|---|
| model (minutes) | 6.05 | 6.27 | 7.79 |
| loop: model part plus the loop bench's runs (minutes) | 6.05 + 32.1 for preset and settling with the loop bench of 4802c98; 16.4 with that of dbdef6c, ten-cycle run not run | not run | not run |
| fault filter_r1_narrow, model bench (minutes) | 6.15 | not run | not run |

The ss and ff figures of the model bench are from commit ca47a32, before the divider and filter
runs were made lighter, which saved about 30 s at tt.

## CPU of the model bench

The model bench must stay under 6 CPU minutes a corner. The bench now logs the CPU of each ngspice run
beside its wall time. The table gives each part at tt: the CI run of commit c97de85 (a machine shared
with the other CI benches), and the bench after the changes below, run alone with
`signoff sim signoff/synth.toml model --corner tt -j 1` on the schematic. For the CI run the ngspice
parts are wall seconds, because that bench did not log CPU then, and the Python parts are its
printed `spur_cpu_minutes` and `compare_cpu_minutes`.

| Part | CI run of c97de85 (min) | after (min) | What it runs |
|---|---|---|---|
| model_pump | 7.17 wall | 6.09 | trim search (5 trials of 21 ns), 0.45 and 1.25 V (now 5 cycles each, before 8), 0.85 V (12 cycles), reltol 1e-4 |
| model_osc | 1.45 wall | 1.43 | 33 band settings at 7 ps |
| model_osc_kv | 0.67 wall | 0.66 | 5 settings at 1.8 ps |
| model_divider | 0.32 wall | 0.29 | 16 ns at 8 ps |
| model_filter | 0.08 wall | 0.07 | AC |
| fraction sweep (Python) | 1.70 | 1.61 | 18 fractions, 2^18 and 2^17 cycles |
| comparisons (Python) | 0.12 | 0.13 | |
| bench total (`cpu_minutes`) | 11.66 | 10.45 | |

The ends of the control range now run only the four offsets (−1.5, −0.5, +0.5 and +1.5 ns) that
their Icp slope is fitted to, so the offset sequence was reordered to put those four first. The
middle curve then sees its offsets in another order, and its figures moved as below (tt, same
circuits). The static offset is the middle curve's zero crossing, and its 1.3 ps move shows that
the pump's charge in one cycle depends on the cycles before it by about that much.

| Figure | CI run of c97de85 | after |
|---|---|---|
| trim_code | 16 | 16 |
| icp_ua_045, icp_ua_085, icp_ua_125 | 71.24, 71.05, 70.91 | 71.22, 71.05, 70.91 |
| static_offset_ps | 1.45 | 0.15 |
| bandwidth_mhz | 1.2218 | 1.2217 |
| peaking_db | 1.0659 | 1.0661 |
| settle_us | 16.530 | 16.410 |
| wander_ppm_rms | 5.148 | 5.149 |
| ref_spur_dbc | −102.14 | −103.29 |
| frac_spur_dbc (default), its fraction | −29.47 at 1046528 | −29.52 at 1046528 |
| frac_spur_plain_dbc | −28.23 | −27.79 |
| the twelve polynomial and three dead-zone comparisons | | unchanged to 0.01 dB |

At ss, with the same command, the bench took 11.30 CPU minutes against 12.19 in the CI run (pump
5.64, band table 1.22, Kv 0.73, divider 0.28, filter 0.09, noise decks about 1.25 wall, fraction
sweep 1.64, comparisons 0.13). Its figures against the CI run:

| Figure (ss) | CI run of c97de85 | after |
|---|---|---|
| trim_code | 10 | 10 |
| static_offset_ps | 4.88 | 4.86 |
| bandwidth_mhz, peaking_db | 0.8781, 0.9955 | 0.8783, 0.9954 |
| settle_us | 19.140 | 19.150 |
| wander_ppm_rms | 6.096 | 6.043 |
| ref_spur_dbc | −97.52 | −97.54 |
| jitter_ps (of which pump nonlinearity) | 4.6479 (4.4906) | 4.6088 (4.4500) |
| frac_spur_dbc at 2101/2^20, frac_spur_plain_dbc | −29.39, −23.95 | −29.44, −24.04 |
| the fifteen comparisons | | unchanged |

At ff it took 11.19 CPU minutes against 12.58 in the CI run (pump 6.49, band table 1.42, Kv 0.76,
divider 0.34, filter 0.32, fraction sweep 1.58). Its figures against the CI run:

| Figure (ff) | CI run of c97de85 | after |
|---|---|---|
| trim_code | 22 | 22 |
| static_offset_ps | −0.30 | −0.48 |
| icp_ua_045, icp_ua_085, icp_ua_125 | 91.37, 93.37, 92.19 | 91.36, 93.37, 92.17 |
| bandwidth_mhz, peaking_db | 1.1526, 1.4892 | 1.1527, 1.4891 |
| settle_us | 14.310 | 14.310 |
| wander_ppm_rms | 3.380 | 3.520 |
| ref_spur_dbc | −107.92 | −107.60 |
| frac_spur_dbc at 1046528/2^20, frac_spur_plain_dbc | −34.63, −34.86 | −33.65, −33.85 |
| the fifteen comparisons | | within 0.01 dB |

The fractional spur at ff moved by 1 dB with the order of the offsets, though Icp and the PFD gain
did not. The spur is set by the curve's bend near zero offset, which the order of the cycles moves
by a few tenths of a femtocoulomb, so this row carries about 1 dB of measurement spread from the
pump's memory of its earlier cycles.

Attempts on the rest, each at tt:

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 1 | ends of the control range at four offsets in place of seven | pump deck from about 385 to 325 ns of simulated time; bench 10.45 CPU minutes | yes |
| 2 | trim trials at reltol 2e-4 and 3e-4 in place of 1e-4 (one 21 ns trial at code 16, scratch deck) | 18.2 and 16.6 s against 20.9 s of CPU, but the trial's charge moved from −0.032 to −0.185 and −0.166 fC, half a trim step | no |
| 3 | trim trials judged on their first cycle, 11 ns in place of 21 ns (same scratch deck) | the first cycle after the operating point nets −0.078 fC against −0.032 fC for the second, 0.14 of a trim step, enough to move a search decision near zero | no |
| 4 | fraction sweep stepped for all 18 fractions side by side in numpy (modulator and cycle loop), replayed on the CI run's tt records | figures identical, but 2.10 against 1.62 minutes: numpy's cost a call on 18-element arrays is above the scalar loop's cost for 18 fractions | no |

The pump deck is the floor: each reference cycle costs about 1.1 s of CPU at reltol 1e-4, because
both the rising and the falling clock edges leave about 2.5 ns of 10 ps steps, and the trim search
and the three curves need 32 cycles. The oscillator, divider and filter runs add about 2.5 minutes. So
the bench takes 10.45, 11.30 and 11.19 CPU minutes at tt, ss and ff against the 6 minutes of design review A4, and the
model-bench-cpu row stays open.

### Under --loop

The loop bench's model part measured the whole set (11.7 CPU minutes at tt in CI) although its
comparison reads only the pump curve at 0.85 V, Icp, the PFD gain, Kv of one band, the divider delay
and the filter. It now runs the pump deck at the loop bench's own trim code without a search and at
0.85 V alone, the oscillator at the loop's band at 0.45 and 1.25 V, the divider and the filter with
the loop's band and trim, and none of the model's other figures. At tt that took 2.74 CPU minutes
(pump 2.22, oscillator 0.15, divider 0.30, filter 0.07). The comparison now uses the pump curve at
the loop's trim code 17, where it used the model's own search result, code 16, and the filter at the
loop's band 9 rather than the Kv band 6. Kv of band 9 read 84.12 MHz/V against 84.18 before, and
the filter fit was unchanged to 0.01 kHz. The loop bench runs, under "CPU of the loop bench", give the
comparison's figure before and after.
