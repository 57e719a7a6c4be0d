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

## CPU of the model bench, second round

Each run below is `signoff sim -j 1 signoff/synth.toml model --corner C` on the schematic, one at a
time from this bench's worktree, while five or six other simulations shared the
machine's eight cores (load average 6 to 7). "Before" is commit f0347b6 and "after" commit dc008ac.
CPU is in minutes, from the bench's own log. The same deck's CPU moved by up to 25 % between runs
with the load: commit 095d77a took 4.66 minutes at tt with the pump deck at 2.26, and the after
column's tt run, whose pump deck does a little less work, 5.76 with the pump deck at 2.97.

| Part | before tt | after tt | before ss | after ss | after ff |
|---|---|---|---|---|---|
| model_pump | 7.46 | 2.97 | 6.48 | 2.45 | 3.63 |
| model_osc (band table) | 1.84 | 1.61 | 1.63 | 1.18 | 1.84 |
| model_osc_kv | 0.87 | 0.40 | 1.00 | 0.42 | 0.42 |
| model_divider | 0.39 | 0.30 | 0.51 | 0.32 | 0.36 |
| model_filter | 0.11 | 0.10 | 0.06 | 0.07 | 0.34 |
| noise_isf, noise_sources, noise_edges | | | 1.33, 0.27, 0.17 | 0.98, 0.23, 0.16 | |
| jitter budget (Python) | | | 0.15 | 0.17 | |
| fraction sweep (Python) | 1.59 | 0.16 | 1.62 | 0.15 | 0.15 |
| comparisons (Python) | 0.13 | 0.07 | 0.12 | 0.07 | 0.07 |
| bench total (`cpu_minutes`) | 12.57 | 5.76 | 13.49 | 6.37 | 6.97 |

The bench now takes 5.8, 6.4 and 7.0 CPU minutes at tt, ss and ff on a loaded machine, against 12.6,
13.5 and 11.3 before (below for ff). Against the 6 minutes of design review A4 it holds
at tt and misses at ss by 0.4 minutes, where the noise decks add 1.4, and at ff by 1.0, where the pump
deck takes 3.6. The largest parts left are the pump deck (2.5 to 3.6) and the band table (1.2 to 1.8),
whose 33 runs of 4.1 ns each hold the band figures within 0.01 %. A shorter count moved them by 0.07
to 0.3 % (attempts 12 and 13).

### What changed

| Attempt | Change | Result | Kept |
|---|---|---|---|
| 5 | modulator and cycle loop of the fraction sweep in C (`model/native.c`, compiled with cc -O2 and no fused multiply-add), called through ctypes | outputs equal to the Python loop bit for bit (tests/test_native.py); sweep 1.59 to 0.10 to 0.16 CPU minutes | yes |
| 6 | pump deck at trap, reltol 1e-3, KLU, 250 ps step limit, with a time-step grid (below) | middle curve within 0.18 fC of a 10 ps fixed step; pump deck 7.46 to 2.26 CPU minutes at tt (commit 095d77a) | yes |
| 7 | Kv runs at 3.6 ps (100 steps a cycle) in place of 1.8 ps | Kv at tt 103.18 and 109.29 MHz/V against 103.12 and 109.32; at 7 ps it read 101.38 and 107.82 | yes, 3.6 ps |
| 8 | KLU in the oscillator, divider and noise decks | Kv runs' frequencies equal to six digits; band table 1.63 to 0.98 CPU minutes at ss (commit 6c788db) | yes |
| 9 | ISF run with 12 kicks in place of 20 (scratch run at ss) | free-running phase noise at 1 MHz −111.95 to −111.91 dBc, ISF rms 0.4 % up, tail sensitivity 2.945 to 2.968 kHz/µA; noise_isf 1.25 to 0.94 CPU minutes | yes |
| 10 | ISF run at a 4 ps step in place of 2.5 ps (scratch run at ss) | tail sensitivity 2.945 to 2.679 kHz/µA | no |
| 11 | trim trials end 4 ns after their second reference edge, ahead of its falling edge | 3 to 9 ns after the edge the pump nets 0.004 fC (ss, code 9); trim code and curves unchanged at tt | yes |
| 12 | band table counted from 1.0 ns over 3 cycles in place of 1.5 ns over 4 (scratch run at tt) | every band 0.3 % low, for example band 6 at 0.45 V 2.4011 against 2.4087 GHz | no |
| 13 | band table counted over 3 cycles from 1.5 ns (scratch run at tt) | every band about 0.07 % low, for example band 6 at 0.45 V 2.4071 GHz | no |
| 14 | pump curves start on their first offset, without the settling cycle; the trim trials keep theirs | ends' runs 18 % fewer time points; Icp unchanged to 0.01 µA, two middle points moved by 0.31 and 0.18 fC (below) | yes |

### Pump deck settings against a 10 ps step

The middle curve (0.85 V, code 10, tt) was run alone in scratch decks with each setting, and each
charge was compared with a run at a 10 ps fixed step (trap, reltol 1e-4), taken at the offset that
the candidate itself measured. The deck as it stood (reltol 1e-4, 250 ps) comes from the bench's own
run. "Points" counts the middle curve's time points and CPU is the middle curve's run alone.

| Setting | rms error (fC) | largest error (fC) | CPU (s) | Points |
|---|---|---|---|---|
| 10 ps fixed step, trap, reltol 1e-4 (reference) | | | 221 | 12362 |
| trap, reltol 1e-4, 250 ps (as it stood) | 0.112 | 0.186 | about 177 in the bench | 4593 |
| trap, reltol 1e-3, KLU, 20 ps | 0.111 | 0.300 | 108 | 6256 |
| trap, reltol 1e-3, KLU, 40 ps | 0.337 | 0.475 | 68 | 3301 |
| gear, trtol=7, KLU, 250 ps, PWL grid every 100 ps over 3.4 ns a cycle | 0.261 | 0.610 | 89 | 3366 |
| trap, reltol 1e-3, KLU, 250 ps, 5 GHz sine grid to 0.6 ns after the later edge | 0.397 | 0.704 | 49 | 1963 |
| the same at 8 GHz | 0.386 | 0.782 | 58 | 2223 |
| the same at 8 GHz to 2.0 ns | 0.073 | 0.162 | 79 | 2972 |
| the same at 8 GHz to 1.3 ns (kept) | 0.076 | 0.177 | 67 | 2534 |

In the deck as it stood, 45 % of the time points sat in the 2.5 ns after each falling clock edge,
where the pump's output carries no current, and reltol 1e-4 held the steps small there. The grid is
a sine on a capacitor that is connected to nothing else, switched on by a PWL envelope from 0.1 ns
before each cycle's first rising edge to 1.3 ns after its second. PWL corners at every grid point
would cut the step at each of them, which is why the 100 ps PWL grid did worse.

The fraction sweep and the window wander through the same cycle model, with the same loop
parameters and each curve, show how far the step moves the curve-borne figures:

| Curve (tt) | frac_spur_dbc | frac_spur_plain_dbc | wander_ppm_rms | static_offset_ps |
|---|---|---|---|---|
| deck as it stood (bench run of f0347b6) | −30.80 | −30.71 | 4.40 | 2.92 |
| 10 ps fixed step (scratch run) | −31.60 | −30.98 | 4.13 | 2.71 |
| grid, with the settling cycle (bench run of 095d77a) | −32.11 | −31.31 | 3.99 | 3.43 |
| grid, without it (bench run of dc008ac) | −32.65 | −30.86 | 3.94 | 3.43 |

The same at ff (code 16, loop parameters of the ff run, 10 ps scratch run of the middle curve alone):

| Curve (ff) | frac_spur_dbc | frac_spur_plain_dbc | wander_ppm_rms | static_offset_ps |
|---|---|---|---|---|
| deck as it stood (bench run of f0347b6) | −33.99 | −34.01 | 3.36 | 1.31 |
| 10 ps fixed step (scratch run) | −34.61 | −34.68 | 3.16 | 1.45 |
| grid, without the settling cycle (bench run of dc008ac) | −35.72 | −36.00 | 3.14 | 1.24 |

The new curves lie about as far from the 10 ps run as the old one, on the other side of it: the old
deck read the fractional spur 0.6 to 0.8 dB high, the new one 1.0 to 1.3 dB low, while the wander
came closer to the 10 ps run at both corners. Dropping
the settling cycle left nine of the eleven middle points unchanged to 0.001 fC and moved the −0.5 ns
and −0.03 ns points by −0.31 and −0.18 fC, the second towards the 10 ps run. So the fractional spur
carries about ±1 dB of spread from the simulator's step, the grid's reading lying on the low side,
and its miss of −42 dBc does not depend on it.

### Figures before and after

| Figure | before tt | after tt | before ss | after ss | after ff |
|---|---|---|---|---|---|
| trim_code | 10 | 10 | 8 | 8 | 16 |
| icp_ua_045, icp_ua_085, icp_ua_125 | 69.51, 69.70, 69.36 | 69.55, 69.81, 69.41 | 55.49, 55.84, 55.10 | 55.46, 55.84, 55.08 | 88.34, 88.86, 88.39 |
| pfd_gain | 1.0013 | 1.0012 | 1.0016 | 1.0018 | 1.0018 |
| static_offset_ps | 2.94 | 3.45 | 4.46 | 4.28 | 1.23 |
| kv_mhz_per_v_045, kv_mhz_per_v_125 | 103.12, 109.32 | 103.18, 109.29 | 85.52, 83.02 | 85.66, 82.96 | 80.96, 93.37 |
| bandwidth_mhz | 1.2138 | 1.2141 | 0.8295 | 0.8289 | 1.1010 |
| peaking_db | 1.0884 | 1.0875 | 1.0482 | 1.0488 | 1.5591 |
| settle_us | 16.550 | 16.490 | 19.060 | 19.140 | 14.280 |
| wander_ppm_rms | 4.398 | 3.933 | 5.038 | 5.044 | 3.128 |
| ref_spur_dbc | −98.63 | −97.69 | −98.00 | −98.34 | −103.03 |
| jitter_ps (of which pump nonlinearity) | | | 3.9996 (3.8234) | 4.0022 (3.8257) | |
| jitter_oscillator_ps, jitter_oscillator_tail_ps | | | 0.3969, 0.3250 | 0.3981, 0.3273 | |
| osc_pn_1mhz_dbc, tail_sens_khz_per_ua | | | −111.95, 2.945 | −111.91, 2.968 | |
| frac_spur_dbc (its fraction) | −30.79 (2101) | −32.66 (2101) | −30.17 | −30.22 | −35.77 (1046528) |
| frac_spur_plain_dbc | −30.72 | −30.87 | −26.49 | −26.35 | −36.05 |
| the fifteen comparisons | | within 0.01 dB | | within 0.01 dB | |

Before, at ff, the bench took 11.27 CPU minutes (pump 6.08, band table 1.41, Kv 0.97, divider 0.48,
filter 0.34, fraction sweep 1.69, comparisons 0.14) with trim code 16, bandwidth 1.1018 MHz, peaking
1.5607 dB, settling 14.28 µs, wander 3.363 ppm, reference spur −102.43 dBc and fractional spur −33.95
dBc (plain −33.97), from a scratch worktree of commit f0347b6 inside this one.

At ss the search's last trial, code 9, reads close to zero: +0.068 fC as the deck stood, −0.003 fC
with the grid and its settling cycle (commit 6c788db, which therefore ended at code 9 and gave
jitter_ps 3.77), and +0.004 fC now, which ends at code 8 as before. A scratch trial of the same deck
at a 10 ps fixed step (trap, reltol 1e-4) read +0.062 fC, so code 8 is the search's answer at ss, and
the grid reads that trial about 0.06 fC low, a quarter of a trim step. Where the charge of the last
trial lies this close to zero the trim code and the jitter row (3.77 ps at code 9, 4.00 ps at code 8)
follow the simulator's step.

## Trim search against the pump bench's

The model bench picked code 8 at ss where the pump bench picks 13 (pending row for jitter). The two
searches read the net charge of a pulse pair with the PFD's cal input high, and their trial charges
differ by about 1.2 fC at every code: the pump bench's own ss run (0.1 ns gear, window 2.2 to 5 ns)
gave −1.463, −0.303, −0.078, +0.098 and +0.417 fC at codes 8, 12, 13, 14 and 16, and the model
bench's (before the changes above) −0.248, +0.068, +0.757 and +1.552 fC at codes 8, 9, 12 and 16.
Scratch trials of the model deck at ss and code 9, held for six cycles, split the difference:

| Scratch trial (ss, code 9) | charge a cycle, cycles 1 to 5 (fC) |
|---|---|
| model deck as committed (grid, reltol 1e-3) | −0.003, +0.006, +0.012, +0.039, +0.045 |
| the same with the pump bench's integration (gear, trtol=3, 100 ps, no grid) | −0.107, −0.142, −0.116, −0.102, −0.119 |
| the same with the bias outputs loaded as in the pump bench | unchanged to 0.001 fC |
| the same without the 4 fF wires on up, upb, dn and dnb | −1.178, −1.184, −1.131, −1.124, −1.188 |

The charge from 3 to 9 ns after the edge is 0.004 fC in every case, so the pump bench's shorter
window is not the cause either. The wires are in the top level (spice/synth.spice) and in the model
deck, and not in the pump bench, so the model bench's code is the one the loop needs. The pump bench
and the calibration bench would follow the same rule if they carried the same wires. The decision
differs only in its last step: the pump bench steps to the neighbour whose charge is smaller, which
can move the code by one, while the model bench keeps the highest code whose charge is not positive,
as the calibration's comparator does. The model bench's rule was left as it is, and the jitter
figure at ss already comes from the code the top level needs.

Later, with pump_trim ending at the nearest code, both benches end their searches by its rule: of the
two neighbouring codes either side of zero, the higher is kept unless the sum of their charges is
positive (`runs/pump_static_phase_error.md`, "The trim to the nearest code"). The model deck runs code 0
as well when every trial is positive, so that the rule has both charges.

## Loop gain bench for the filter fault

The filter fault `filter_r1_narrow` reran the whole model bench at tt, ss and ff, about 26 CPU
minutes in the CI run of 781bb0d (7.8, 8.5 and 9.9). Its row is now `bandwidth_typical` (0.7 to
1.4 MHz, with `peaking_typical` at most 2.0 dB beside it), judged at tt alone on the bench
`loop_gain`, `python3 scripts/model_bench.py --loop-gain`. The bench runs the model bench's own functions on only what the closed-loop bandwidth
and peaking need: the pump deck with its trim search at the middle control voltage alone, the band
table and Kv of the band that holds 2.45 GHz, the divider delay and the filter's AC run. It works
out bandwidth and peaking with Icp at 0.85 V over Kv at both ends of the range and N 24 and 25,
where the model bench takes Icp at each end. The locked rows bandwidth and peaking stay on the
model bench at every corner.

Each run below is `signoff sim -j 1 signoff/synth.toml BENCH --corner tt` on the tree of commit
7da54dc with the pump extracted, one run after another, on a machine whose load average stood at
about 7 on 8 cores. The fault runs are in a scratch copy of the tree with
`tests/faults/filter_r1_narrow.patch` applied. CPU is the bench's `cpu_minutes`.

| Figure | loop_gain, plain | loop_gain, R1 narrow | model, plain | model, R1 narrow |
|---|---|---|---|---|
| trim_code | 16 | 15 | 16 | 15 |
| icp_ua_085 | 70.58 | 70.47 | 70.58 (70.95 at 0.45 V, 69.62 at 1.25 V) | 70.47 |
| Kv at 0.45 and 1.25 V (MHz/V), band | 103.18, 109.29, band 6 | 103.18, 109.29, band 6 | 103.18, 109.29, band 6 | 103.18, 109.29, band 6 |
| divider_delay_ps | 565.8 | 565.8 | 565.8 | 565.8 |
| filter zero, first pole | 134.5 kHz, 3.98 MHz | 65.9 kHz, 1.99 MHz | 134.5 kHz, 3.98 MHz | 65.9 kHz, 1.99 MHz |
| bandwidth_mhz (worst) | 1.247, met | **2.374**, row bandwidth_typical missed | 1.229, met | **2.347**, row bandwidth missed |
| its case | 1.25 V, N 24 | 1.25 V, N 24 | 1.25 V, N 24 | |
| peaking_db (worst) | 1.084 at 0.45 V, N 25 | 1.539 at 1.25 V, N 24 | 1.080 at 0.45 V, N 25 | 1.496 |
| model_pump, CPU minutes | 3.59 | 4.07 | 6.51 | 6.03 |
| model_osc and model_osc_kv | 2.33, 0.62 | 2.38, 0.59 | 2.20, 0.62 | 2.54, 0.64 |
| model_divider, model_filter | 0.42, 0.23 | 0.40, 0.22 | 0.42, 0.25 | 0.41, 0.23 |
| cpu_minutes | 7.22 | 7.71 | 10.45 | 10.28 |

With R1 narrow the zero and the first pole halve and the bandwidth nearly doubles, so bandwidth_typical
fails as the fault's entry expects, and peaking stays met. loop_gain reads 1.247 MHz where the model
bench reads 1.229 MHz, because the extracted pump's Icp falls by 1.9 % from 0.45 to 1.25 V at tt and
the bench takes it at 0.85 V. That is 1.5 % of the figure, against a margin of 11 % to the 1.4 MHz
limit and a move of 90 % under the fault.

Aimed at a row of its own on the model bench at tt, the fault would rerun the model bench alone,
about 10.3 CPU minutes, and the spec check would need no extra run, since it already runs that bench
at tt. Aimed at loop_gain, the spec check runs loop_gain once at tt (7.2) and the fault runs it
again (7.7), about 15 CPU minutes in all, against about 26 for the fault as it was. loop_gain was
chosen because its run is a quarter to a third shorter than the model bench's, and that run sets
the wall time of the faults check after the spec check, and because the fault is then caught by the bandwidth figure
itself: on the model bench, any later step that stops the bench under the fault (the settling run,
the spur sweep) would fail the row without a figure. The other choice costs about 4.6 CPU minutes
less a CI run and needs only the row's figure changed to `model.bandwidth_mhz`. A deck of the
filter alone gives no model row, and the loop bench is far longer, so neither serves.

## CPU with the measured mismatch and long spur records

The spur and jitter rows now run on three pump curves (nominal, and UP scaled to the applied mismatch
in each sign), the spur sweep's default-mode records are 2^21 cycles (lines from 0.76 kHz), and the
jitter's pump term takes the reset pulse measured in the pump deck. Each run below is `signoff sim
signoff/synth.toml model --corner C -j 1` on this branch, while the machine's load average stood at 6
to 8 on its 8 cores, so the ngspice parts read high against a quiet machine. CPU in minutes, from the
bench's own log.

| Part | tt, flat | ss, flat | ff, flat | tt, merged | ss, merged | ff, merged |
|---|---|---|---|---|---|---|
| model_pump | 6.02 | 6.00 | 6.99 | 3.87 | 3.87 | 4.92 |
| model_osc (band table) | 2.47 | 2.19 | 2.75 | 2.58 | 2.13 | 3.15 |
| model_osc_kv | 0.66 | 0.64 | 0.77 | 0.66 | 0.62 | 0.69 |
| model_divider | 0.42 | 0.45 | 0.60 | 0.42 | 0.47 | 0.57 |
| model_filter | 0.22 | 0.12 | 0.66 | 0.14 | 0.13 | 0.42 |
| noise_isf, noise_sources, noise_edges | | 1.13, 0.28, 0.23 | | | 0.94, 0.16, 0.24 | |
| jitter, three curves (Python) | | 0.60 | | | 0.54 | |
| settling and wander (Python) | 0.14 | 0.12 | 0.13 | 0.14 | 0.11 | 0.15 |
| fraction sweep, three curves at 2^21 (Python) | 0.54 | 0.57 | 0.58 | 0.59 | 0.56 | 0.57 |
| comparisons (Python) | 0.05 | 0.05 | 0.06 | 0.06 | 0.05 | 0.06 |
| bench total (`cpu_minutes`) | 10.57 | 12.44 | 12.59 | **8.51** | **9.90** | **10.58** |

"Flat" is commit 5091c05 on Magic's flat extraction, "merged" commit 844451d after the merge of the
extraction's parallel fingers, which took the pump deck from 6.0 to 3.9 CPU minutes. Against the
CI run of 781bb0d (7.78 / 8.52 / 9.88) the sweep adds about 0.4 minutes a corner (0.15 before, one
curve at 2^18) and the jitter about 0.4 at ss (0.17 before, one curve), and the merged extraction
takes about 2 minutes off. The C loop steps 2^21 cycles in about 0.25 s; each record's spectrum and
line search take about as long again, so no further speed-up of the loop itself was tried beyond
taking its divisions as products with reciprocals. The bench stays over its share of 5 CPU minutes a
corner at every corner, by the pump deck and the band table above all.

## The pump deck on the PFD's charge path, started clear, at chgtol 0.1 fC

From commit 90db033 the model's pump deck (`benches/model_pump.sp`) takes the PFD's charge path,
`pfd_core`, with the lock window's input pins as its load, as the pump bench does. In the CI run of
a1f437c on a clean clone it read 105.99 µA of pump current at 0.45 V at ss (57.27 µA at 0.85 V), and
the locked bandwidth row failed there at 1.84 MHz: its record at 0.45 V shows DN high from time
zero, a PFD flip-flop set by the operating point. The deck now starts both flip-flops and their
slave latches clear through `.ic`, and `signoff sim signoff/synth.toml model --corner ss` read
57.49 µA at 0.45 V and a bandwidth of 0.854 MHz.

The same ss run showed a nominal spur of −40.25 dBc, against −47.17 on the whole PFD in the CI run of
db2657a, with the same trim code 17 and a static offset of +5.26 ps against −0.05. The deck rendered
by that run was then run alone, several at once, with the changes below; the charge per cycle at
0.85 V is read by the bench's own functions (`curve_from_waves`), in fC at each offset in ps. Run D,
the whole PFD at 10 ps, is the reference, and B, the charge path at 10 ps, agrees with it within
0.012 fC.

| Run | PFD | Limit | chgtol | −1500 | −500 | −100 | −30 | 0 | +30 | +100 | +500 | +1500 | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A, the deck of 90db033 | charge path | 250 ps | 10 fC | −85.846 | −28.700 | −5.665 | −1.810 | −0.324 | +1.487 | +5.635 | +28.584 | +86.605 | 96.8 |
| C, the deck before | whole cell | 250 ps | 10 fC | −86.000 | −28.813 | −5.858 | −1.885 | −0.002 | +1.542 | +5.727 | +28.503 | +86.454 | 162.2 |
| G | charge path | 100 ps | 10 fC | −85.810 | −28.698 | −5.930 | −1.796 | −0.330 | +1.487 | +5.633 | +28.588 | +86.599 | 93.6 |
| E | charge path | 50 ps | 10 fC | −86.016 | −28.965 | −5.930 | −2.109 | −0.218 | +1.627 | +5.425 | +28.010 | +85.505 | 113.5 |
| F | charge path | 25 ps | 10 fC | −85.942 | −28.796 | −5.853 | −1.997 | −0.159 | +1.608 | +5.523 | +28.013 | +85.580 | 139.4 |
| H, the deck now | charge path | 250 ps | 0.1 fC | −85.920 | −28.786 | −5.904 | −1.988 | −0.163 | +1.611 | +5.648 | +28.178 | +85.636 | 112.1 |
| I | charge path | 100 ps | 0.1 fC | −85.906 | −28.795 | −5.910 | −1.995 | −0.166 | +1.650 | +5.638 | +28.165 | +85.585 | 119.3 |
| B | charge path | 10 ps | 10 fC | −85.922 | −28.784 | −5.881 | −1.973 | −0.175 | +1.580 | +5.595 | +28.130 | +85.608 | 285.4 |
| D, reference | whole cell | 10 ps | 10 fC | −85.929 | −28.792 | −5.893 | −1.980 | −0.187 | +1.580 | +5.597 | +28.126 | +85.605 | 441.1 |

At the default chgtol the deck's curve was up to 1.0 fC off the reference at ±1.5 ns and 0.14 to
0.32 fC at zero offset, with or without the lock window (A and C), so the two nominal spurs at ss
differ by the deck's own error, not by the circuit. A smaller step limit alone converges slowly (E,
F). With chgtol at 0.1 fC the deck stays within 0.05 fC of the reference at every offset (H), for
16 % more CPU than A. The deck sets it from commit 0f5208b on. The pump bench (`benches/pump.sp`,
gear) was tried with the same chgtol at its nominal tt run and had not finished its first 5 ns
trial after four minutes, so it keeps the default; its figures carry a step error of about 1 to 2
ps of static phase error (its 100 ps against 20 ps limit, `runs/ci.md`).

## Settling from the search's residue at the range's ends

The bank search in the model now follows the logic's end rule (a last window that moves one band past
0.5 %, or fails at the end of the bank) and runs at 24.0, 24 + 1/512 and 25.0. Because the logic's last
window resolves one count in 160, it can leave the band next to the nearest one (`runs/logic.md`), so
settling starts from the worst of 0.75 %, those three residues and the largest step between
neighbouring bands around the bands picked (band_step_pct). Runs on the widened bank, `signoff sim
signoff/synth.toml model --corner C -j 1`, on the schematic with the merged extracted pump.

| Figure | tt | ss | ff |
|---|---|---|---|
| worst search residue at vmid, % | −0.492 | +0.246 | +0.469 |
| band_step_pct | 1.077 | 1.336 | 1.010 |
| settle_us from 0.75 % (commit bba2793) | 16.46 | 19.04 | 14.15 |
| settle_us from the band step (commit 989f818) | 16.81 | 19.80 | 14.32 |
| wander_ppm_rms | 1.713 | 1.669 | 1.582 |

A scratch copy of the tree with the residue fixed at 1.2 % gave 19.66 µs at ss.

## Settling from Close, with the search word

Settling now runs from the logic's Close, 896 reference cycles after rst_n rises (the sequencer's
bias wait, precharge and five search windows), where the bench had counted 0.5 µs and five bare
windows, 8.50 µs. On the search at the word, from the band step, that read 20.26 µs at ss (commit
118ab87, `signoff sim signoff/synth.toml model --corner ss -j 1`).

With the search word at 17/16 of the word, the last window keeps the nearer of the final band and the
band one code higher, so settling starts from the worst of 0.75 %, the search's residues and half the
largest band step plus the window's reading error (search_error_pct: `model/search.py` over 49
offsets within a band step, 32 phases and two starts of the modulator's moduli at each search word).
Runs of this tree, `signoff sim signoff/synth.toml model --corner C -j 1`, schematic with the merged
extracted pump:

| Figure | tt | ss | ff |
|---|---|---|---|
| worst search residue at vmid, % | −0.492 | +0.246 | −0.376 |
| band_step_pct | 1.077 | 1.336 | 1.010 |
| search_error_pct | 0.103 | 0.106 | 0.103 |
| residue settled from, % | 0.75 | 0.77 | 0.75 |
| settle_us from Close | 16.92 | 19.54 | 14.61 |
| CPU (min) | 1.76 | 2.23 | 1.96 |

The CI run of 18fcad2 on a clean clone gave the same figures at every corner, at 1.67 / 2.18 / 1.99
CPU minutes.
