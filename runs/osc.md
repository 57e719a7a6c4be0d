# Oscillator, tuning input and Kv

Figures from the osc bench (`signoff sim signoff/synth.toml osc --corner C --samples 0`) and the tune bench (`signoff sim signoff/synth.toml tune --corner C --samples 0`) on the schematic with junction areas and estimated wire loads. The osc bench figures are from commit d17778d, the tune bench figures from commit ada74e7, whose circuit is the same. Both benches feed the oscillator from the bias block. Scratch sweeps are single ngspice decks of the same netlist with an ideal 20 µA reference, one band and nine control voltages. No mismatch was run.

## Figures at each corner

Kv min and max are the local slopes over 0.1 V steps from 0.45 to 1.25 V in the two bands whose middles lie nearest 2.40 and 2.50 GHz. Tail sensitivity, pushing, ripple and the ripple's offset are taken in the 2.40 GHz band at 0.85 V. Pushing steps vdda of the oscillator and the bias block by 50 mV. The ripple offset compares the tank with vtune behind its 5 kΩ feed against vtune tied to the bench's stiff source.

| Figure | tt | ss | ff |
|---|---|---|---|
| band_low, GHz (at most 2.40) | 2.2462 | 2.1275 | 2.3723 |
| band_high, GHz (at least 2.50) | 2.6627 | 2.5299 | 2.7897 |
| band_overlap, % (at least 30) | 67.3 | 64.0 | 68.0 |
| bands at 2.40 and 2.50 GHz | 9, 5 | 3, 0 | 15, 10 |
| kv_min_mhz_per_v | 76.0 | 79.4 | 72.0 |
| kv_max_mhz_per_v | 104.2 | 106.6 | 99.8 |
| tail_sens_khz_per_ua | 0.84 | 1.79 | −1.88 |
| pushing_mhz_per_v | −53.0 | −56.6 | −60.4 |
| vtune ripple at 2f0, mV peak to peak | 29.0 | 19.9 | 52.2 |
| ripple offset against a stiff vtune, ppm | 234 | 162 | 412 |
| tail current, mA | 3.01 | 3.06 | 3.19 |
| oscillator and bias current from vdda, mA | 3.26 | 3.30 | 3.46 |
| differential swing, V peak (least, most) | 0.40, 0.68 | 0.22, 0.45 | 0.66, 1.01 |
| pair drain to tail, V (bound) | 1.20 | 1.09 | 1.33 |
| bank switch, V (worst of open gate to drain and closed gate to source) | 1.82 | 1.73 | 1.92 |
| osc bench CPU, s | 138 | 133 | 166 |

The pair bound takes the highest drain and the lowest tail from the same run, not the same instant. The bank switch figure at ff is a closed switch's gate at vdd against its node's lowest point, 34 mV under the kit's 1.95 V. An open switch sees at most 1.60 V from gate to drain at ff.

## After the bias change

The bias block's current now goes as 1/R of res_high_po (runs/crossings.md, Bias), so the oscillator
gets 19.6, 18.4 and 21.7 µA at tt, ss and ff where it got 20.1, 21.7 and 20.0 µA. The osc bench was
run again, `signoff sim signoff/synth.toml osc --corner C -j 1` at commit 1128a2f (new bias block
and tail start-up switch), on the schematic.

| Figure | tt | ss | ff |
|---|---|---|---|
| band_low, GHz (at most 2.40) | 2.2461 | 2.1261 | 2.3725 |
| band_high, GHz (at least 2.50) | 2.6628 | 2.5294 | 2.7843 |
| band_overlap, % (at least 30) | 67.4 | 64.4 | 67.6 |
| bands at 2.40 and 2.50 GHz | 9, 5 | 3, 0 | 15, 10 |
| kv_min_mhz_per_v | 76.2 | 79.2 | 70.0 |
| kv_max_mhz_per_v | 104.8 | 111.3 | 97.6 |
| tail_sens_khz_per_ua | 0.92 | 2.56 | −2.19 |
| pushing_mhz_per_v | −53.6 | −55.2 | −60.2 |
| vtune ripple at 2f0, mV peak to peak | 27.9 | 15.3 | 58.3 |
| ripple offset against a stiff vtune, ppm | 225 | 129 | 466 |
| tail current, mA | 2.94 | 2.64 | 3.42 |
| oscillator and bias current from vdda, mA | 3.17 | 2.85 | 3.70 |
| differential swing, V peak (least, most) | 0.39, 0.67 | 0.16, 0.38 | 0.71, 1.07 |
| pair drain to tail, V (bound) | 1.19 | 1.05 | 1.36 |
| bank switch, V | 1.82 | 1.72 | 1.92 |
| osc bench CPU, s | 194 | 173 | 219 |

The band rows hold with about the same margins. At ss the tail falls from 3.06 to 2.64 mA with the
bias, the least swing from 0.22 to 0.16 V, and Kv's top from 106.6 to 111.3 MHz/V, while the tail
sensitivity rises from 1.79 to 2.56 kHz/µA. At ff the tail rises from 3.19 to 3.42 mA, and the bank
switch stays at 1.92 V. The bench's CPU rose with the bias block. Under the same machine load, the osc bench at tt took
143 s on the tree before this change (commit 5363826), 147 s with only the new tail bypass, and 194 s
with both. A single 16.5 ns run of bias block and oscillator took 3.9 s against 3.0 s (mean of three
each). The new bias block has 43 transistors against 29, and transistor evaluation dominates these
runs.

## The bank's ends with the top level's tank load

The osc bench now loads the tank with the divider and output buffer instances and the top level's
12 fF of wire a side, in place of two stand-in input pairs, and prints band 0 and band 15 with vctrl at
vmid (half the supply), where the bank search judges them. Runs are `signoff sim
signoff/synth.toml osc --corner C -j 1` (tt, ss, ff) and `signoff sim runs/crossings.toml osc --corner C
-j 1` (crossings), on the schematic. The search fails band 0 when its window finds fdiv more than 0.5 %
slow at vmid and band 15 when it finds it more than 0.5 % fast, and the rows band_top_at_vmid and
band_bottom_at_vmid ask for 2.50 and 2.40 GHz there.

| Figure | tt | ss | ff |
|---|---|---|---|
| band_high with the stand-in pairs (commit 1128a2f), GHz | 2.6628 | 2.5294 | 2.7843 |
| band_high with the top level's load, bank as before (commit cf24d90), GHz | 2.6491 | 2.5163 | 2.7726 |
| band 0 at vmid, bank as before, GHz | 2.6098 | **2.4767** | 2.7389 |
| band 15 at vmid, bank as before, GHz | 2.2696 | 2.1414 | **2.4022** |
| band 0 at vmid, bank 9.3 % larger and 1.39 pF fixed (commit bba2793), GHz | 2.6396 | 2.5059 | 2.7677 |
| band 15 at vmid, the same, GHz | 2.2624 | 2.1346 | 2.3948 |
| band_low, the same, GHz | 2.2302 | 2.1112 | 2.3560 |
| band_high, the same, GHz | 2.6803 | 2.5468 | 2.8022 |
| band_overlap, the same, % | 64.3 | 60.9 | 64.7 |
| bands at 2.40 and 2.50 GHz, the same | 9, 5 | 4, 0 | 14, 10 |
| kv_min_mhz_per_v, kv_max_mhz_per_v, the same | 76.0, 106.1 | 77.2, 113.7 | 71.7, 97.9 |

In commit cf24d90 the runs at tt and ss were made before the divider's flops got their .ic levels, and
the run at ff with them; at ff without them the third operating point failed gmin and source stepping,
and the run was stopped. The bank as before spanned 15.0 % at vmid at tt (2.6098 over 2.2696). The
ratio of ss to tt for band 0 and of ff to tt for band 15 then asks for 16.2 % to put 2.50 GHz in band 0 at
ss and 2.40 GHz in band 15 at ff, so a shift of the fixed capacitor alone could not serve both ends.

| Attempt | Bank capacitors, fixed capacitor | band 0 at vmid at ss | band 15 at vmid at ff | Run |
|---|---|---|---|---|
| 0 | as before, 1.44 pF | 2.4767 | 2.4022 | commit cf24d90 |
| 1 | 7.3 % larger, 1.40 pF | 2.5005 | 2.3971 | scratch copy of the tree, same bench |
| 2 | 9.3 % larger, 1.39 pF (adopted) | 2.5059 | 2.3948 | commit bba2793 |

At the crossings, on the adopted bank (scratch copy of the tree with the netlist of bba2793):

| Figure | ss_cold | ff_hot_low | tt_rc_high | tt_rc_low |
|---|---|---|---|---|
| band 0 at vmid, GHz | 2.5105 | 2.7700 | 2.5173 | 2.7728 |
| band 15 at vmid, GHz | 2.1472 | 2.3809 | 2.1480 | 2.3890 |
| band_low, GHz | 2.1215 | 2.3493 | 2.1194 | 2.3529 |
| band_high, GHz | 2.5477 | 2.8175 | 2.5541 | 2.8171 |
| band_overlap, % | 59.6 | 64.5 | 62.7 | 65.1 |
| kv_min_mhz_per_v, kv_max_mhz_per_v | 70.9, 104.1 | 61.3, 104.8 | 79.0, 111.6 | 74.3, 101.0 |

The tightest ends stay at ss (band 0, 0.24 % over 2.50 GHz) and ff (band 15, 0.22 % under 2.40 GHz).
The bench integrates at 7 ps with the trapezoidal rule and is not corrected for it, which slows the
tank by about 0.09 % at 2.40 GHz ((ωh)²/12, worked out, not run). That makes band 0's margin larger and
band 15's smaller, so band 15 at ff would read about 2.3970 GHz, 0.13 % under 2.40 GHz.
The model bench's own oscillator deck, which loads the tank with the first divider cell and the output
buffer and starts its count 1.5 ns after the kick, reads band 0 at ss 0.56 % lower at 0.45 V and 0.36 %
lower at 1.25 V than the osc bench, and its search leaves 25.0 at ss on band 0 at −0.14 % at vmid
(model bench, commit bba2793). Which of the two decks' differences causes that was not traced.

## Tuning input

The charge of a 10 mV step on vctrl, collected for 60 ns while the tank oscillates in band 7, gives the capacitance that vtune presents (tune bench, 20 fF of vctrl wire taken off).

| vctrl, V | tt, pF | ss, pF | ff, pF | ripple tt, ss, ff, mV peak to peak |
|---|---|---|---|---|
| 0.45 | 1.41 | 1.03 | 1.23 | 25.5, 11.9, 40.6 |
| 0.85 | 1.77 | 1.04 | 2.43 | 31.8, 14.5, 66.8 |
| 1.25 | 0.99 | 0.75 | 2.17 | 51.0, 20.8, 95.0 |

The tune bench took 40, 38 and 47 s of CPU at tt, ss and ff.

The first cut had a 0.6 pF MIM on vtune. With the varactors' source and drain still on vtune, that network gave 2.01, 2.26 and 2.01 pF at tt (tune bench, same method), 0.6 pF of it the MIM, so the fourth pole sat near 14 MHz and the control line carried 3.2 pF with C2. The MIM was removed, and vtune now carries the varactors alone, close to the plan's 1.5 pF at tt. Without the MIM the ripple at tt in band 10 and 0.85 V rose from 18 to 30 mV and its offset from 163 to 209 ppm (scratch deck, before the varactor change). The offset is static, and the osc bench's curves include it, so the ripple does not force a larger capacitor. The spread over corners (0.75 to 2.43 pF) moves the fourth pole between about 13 and 42 MHz.

## Kv attempts

The target is Kv within 78.2 to 105.8 MHz/V (92 MHz/V ± 15 %) over 0.45 to 1.25 V. The frequency alone makes Kv grow as f³, about 13 % from the 2.40 GHz band to the 2.50 GHz band.

| # | Change | Result |
|---|---|---|
| 1 | Three equal 60 µm segments on the vss-referred taps | 87.1 to 109.3 MHz/V, scratch sweep, tt, band 7 |
| 2 | Widths 55, 46 and 74 µm, fitted at tt | osc bench: tt 80.4 to 100.5, ss 51.7 to 101.6, ff 65.6 to 97.7 MHz/V |
| 3 | As 2, lowest tap raised about 60 mV (smaller bottom diode) | scratch: ss band 0 85.7 to 103.6, ff band 15 55.4 to 88.8, tt band 7 79.9 to 94.7 MHz/V |
| 4 | As 2, lowest tap from ib through res_high_po (25 and 29 µm) | scratch: ss band 0 top step 59.4 and 77.2, ff band 15 bottom step 72.7 and 68.8 MHz/V |
| 5 | Five segments on a four-resistor divider, widths fitted at ss, tt and ff | scratch: ss band 0 77.5 to 108.5, ff band 15 63.6 to 88.0, tt band 7 76.4 to 99.6 MHz/V |
| 6 | Source and drain on vss, widths 67.3, 29.3 and 60.2 µm | scratch: ss band 0 83.2 to 107.1, ff band 15 73.3 to 93.2, tt band 7 76.6 to 103.9 MHz/V |
| 7 | As 6 with 70, 30 and 62 µm and 1.43 pF fixed, adopted | osc bench: tt 76.0 to 104.2, ss 79.4 to 106.6, ff 72.0 to 99.8 MHz/V |

Attempt 2 showed the cliff at the top of the range at ss, which attempts 3 and 4 traced to the lowest segment inverting, and attempt 7 removes it. What remains is the shift of each segment's contribution with the swing, which is 0.22 V at ss and 1.0 V at ff: the bottom step at ff (0.45 to 0.55 V) and the dip near 0.9 V at tt stay under 78.2 MHz/V, and the top of the 2.50 GHz band at ss reaches 106.6 MHz/V. The fits of attempts 5 and 6 were linear predictions from per-segment sensitivities, which predicted ±16 % and ±19 % at best. A tank swing held more nearly constant over the corners is the likely next step.

## Tail start-up

The tail gate sits behind about 100 kΩ and 5 pF (320 kHz). A switch (xmshort, nfet W=4) shorts the
resistor from the moment ib appears until a timer ends, so the tail diode charges the capacitor
itself. The timer is a 0.29 pF MIM charged by a 0.5 µA copy of the local mirror and cleared while ib
is absent. Once it ends, the switch's gate sits at 0 V with source and drain both at the diode
voltage, so in steady state the filter is the one that the phase noise budget assumes.

Each figure is a scratch transient of the bias block and the oscillator together, from the schematic:
the bias block's enable driven by a kit inverter, band 7 (0111), vctrl at 0.85 V, the other bias
outputs into 10 kΩ, and the tail current sensed in its source. Times are from the enable's midpoint,
and the final current is the mean over the last 0.2 µs of the run.

| Attempt | Change | Step, run | tt | ss | ff |
|---|---|---|---|---|---|
| 0 | filter alone | 1 ns, 4 µs | 2.23 µs to 90 % | 2.80 µs | not run |
| 1 | bypass switch W=1, timer 0.2 pF | 1 ns, 4 µs | 0.409 µs | not run | not run |
| 2 | bypass switch W=4, timer 0.29 pF (adopted) | 1 ns, 4 µs | 0.132 µs | 0.200 µs | 0.094 µs |
| 2 | the same | 10 ps, 1 µs | 0.130 µs | 0.197 µs | 0.092 µs |

With W=1 the switch left tgate 44 mV behind the diode while the capacitor charged, and the timer
opened it 0.25 µs after the enable with tgate still 20 mV short, so the filter's own time constant
set the rest. At W=4 tgate is within 5 mV of the diode 0.15 µs after the enable (tt). The 10 ps run at tt took 149 s of CPU. The 10 ps runs resolve the
tank, and their tail current was averaged over 5 ns before the 90 % point was read.

| Figure of attempt 2, 10 ps runs | tt | ss | ff |
|---|---|---|---|
| 50 % of the final tail current, µs after enable | 0.090 | 0.106 | 0.071 |
| 90 % | 0.130 | 0.197 | 0.092 |
| 99 % | 0.184 | 0.335 | 0.120 |
| switch opens (bypass falls through 0.9 V), µs | 0.344 | 0.444 | 0.266 |
| final tail current, mA | 3.020 | 2.696 | 3.480 |
| tgate minus ntail at the end, mV | −0.19 | −1.14 | −0.14 |

The timer ends after the tail has settled at every corner, with 0.25 µs to spare at ss. The charge
that the switch releases as it opens is about 5 fC, 1 mV on 5 pF, and it decays through the filter.
A second run at tt (1 ns step) disabled the bias block 1.3 µs after the enable and enabled it again
1 µs later. The timer emptied within 0.1 µs of the disable, and after the second enable the tail
reached 90 % in 0.107 µs and the switch opened at 0.336 µs.

The model bench at ss shows that the tail path's filtering stands. `signoff sim signoff/synth.toml model
--corner ss -j 1 --samples 0` ran on this tree at commit 1128a2f and on the tree before the bias and
tail changes (commit 5363826), both on the schematic, one after the other on the same machine.

| Model bench at ss | before (5363826) | after (1128a2f) |
|---|---|---|
| jitter_oscillator_tail_ps | 0.255 | 0.328 |
| tail_sens_khz_per_ua (kick run) | 1.865 | 2.945 |
| jitter_oscillator_ps | 0.330 | 0.396 |
| jitter_ps | 4.648 | 4.611 |
| bandwidth_mhz | 0.878 | 0.829 |
| peaking_db | 0.996 | 1.035 |
| settle_us | 19.14 | 19.14 |
| cpu_minutes | 12.02 | 13.30 |

The tail term rises by 29 % while the tail sensitivity rises by 58 %, so the tail current noise that
reaches the tank fell by about a fifth. The sensitivity rises because the bias block now gives the
oscillator 18.4 µA at ss instead of 21.7 µA, and the tank runs with less swing. The jitter row stays
set by the pump's nonlinearity (4.45 and 4.49 ps).


## Pushing

Supply pushing was −139 MHz/V at tt with the ladder on vdda. The taps referred to vss bring it to −53 to −60 MHz/V. In a scratch deck at tt (band 9, 0.85 V, before the varactor change), vdda stepped for the bias and taps alone moved the tank by −2.4 MHz/V, and stepping the coil's centre tap as well gave −70 MHz/V, so nearly all of what remains is the tank's common mode at the centre tap. The bias block's ib rises 1.75 % per 50 mV of vdda at tt, which moves the taps by 2.5 to 7 mV.

## CPU

The osc bench runs 49 transients of 16.5 ns at a 7 ps step: 32 band runs, seven more points in each of the two bands that serve 2.40 and 2.50 GHz, and three single-change runs. It took 138, 133 and 166 s of CPU at tt, ss and ff (signoff sim, one thread). With 18 ns runs and the sweep end points run again, it took 165, 159 and 189 s. The bench before these changes took 69 s at tt with 41 runs of 26 ns. Most of the increase is the bias block, which the bench now includes so that pushing and tail current see its supply dependence. The count starts at 6 ns. In a 40 ns scratch run at ss in band 15 at 0.45 V, where the swing is smallest and the start slowest, the frequency counted from 6 ns was 28 ppm above the one counted from 12 ns on, and from 8 ns 9 ppm above. Twenty cycles set a resolution near 0.01 % and end before 16.5 ns for any frequency above 2.09 GHz.

## Shorter band and curve runs

At commit 5363826 the bench took 139 s of CPU at tt (`signoff sim signoff/synth.toml osc --corner tt -j 1 --samples 0`, `user` time). Forty-nine runs of 16.5 ns at 7 ps take nearly all of it. The step stays at 7 ps, because trapezoidal integration slows the tank by about (ωh)²/12. Three shorter forms were run at tt, each against the same figures of that commit.

| # | Form | CPU at tt (s) | Band edges and curve points | Kv (per band, min, max) | tail_sens_khz_per_ua | pushing_mhz_per_v | ripple_offset_ppm |
|---|---|---|---|---|---|---|---|
| 0 | Every run 16.5 ns, twenty cycles from 6 ns | 139 | reference | 76.0 to 104.2 | 0.843 | −53.0 | 233.8 |
| 1 | Every run 11 ns, ten cycles from 6 ns, KLU solver | 88 | +9 to +49 ppm | within 0.1 % | 0.920 | −51.8 | 250.5 |
| 2 | Band and curve runs 10 ns, eight cycles from 6 ns; the 0.85 V curve run and the three single-change runs 16.5 ns, twenty cycles | 95 | within 64 ppm | within 0.13 % | 0.919 | −52.8 | 229.6 |
| 3 | As 2 with the band and curve runs 9.5 ns, seven cycles from 5.5 ns, adopted | 81 | within 86 ppm | 76.1 to 104.5, within 0.3 % | 0.843 | −53.0 | 233.8 |

Form 1 moved pushing and the ripple offset, which are differences of a few ppm between runs, so form 2 kept their runs long. Form 2's eight cycles from 6 ns would also have ended after 10 ns below about 2.2 GHz, which ss reaches in band 15 (2.13 GHz), so form 3 counts seven cycles from 5.5 ns, which end by 9.33 ns down to 2.09 GHz. Form 3 gives the figures of form 0 to six digits for the 0.85 V curve run and the three single-change runs (vcm, swing, current, ripple, tail sensitivity, pushing and ripple offset), while form 2, with the same runs, moved the tail sensitivity by 9 %. A 1 µA step moves the tank by only about 45 ppm, so that figure is good to about 10 %. Every band edge moved by at most 86 ppm and the least overlap from 67.30 to 67.34 %.

Form 3 at the three corners (`signoff sim signoff/synth.toml osc --corner C -j 1 --samples 0`), against the figures of commit d17778d in the first table of this file, whose circuit and bench are those of form 0:

| Figure | tt | ss | ff |
|---|---|---|---|
| band_low, GHz | 2.24623 (2.2462) | 2.12727 (2.1275) | 2.37227 (2.3723) |
| band_high, GHz | 2.66294 (2.6627) | 2.52988 (2.5299) | 2.79083 (2.7897) |
| band_overlap, % | 67.34 (67.3) | 64.03 (64.0) | 68.18 (68.0) |
| kv_min_mhz_per_v | 76.1 (76.0) | 79.5 (79.4) | 72.9 (72.0) |
| kv_max_mhz_per_v | 104.5 (104.2) | 106.8 (106.6) | 100.3 (99.8) |
| tail_sens_khz_per_ua | 0.84 (0.84) | 1.79 (1.79) | −1.88 (−1.88) |
| pushing_mhz_per_v | −53.0 (−53.0) | −56.6 (−56.6) | −60.4 (−60.4) |
| vtune ripple, mV | 29.0 (29.0) | 19.9 (19.9) | 52.2 (52.2) |
| ripple offset, ppm | 234 (234) | 162 (162) | 412 (412) |
| CPU, s | 80.8 (138) | 72.1 (133) | 94.3 (166) |

Every row holds at every corner. The short runs move most at ff, where the swing is largest and vtune's rectified offset settles longest: band_high rose by 400 ppm and the least Kv step from 72.0 to 72.9 MHz/V. The ff run takes 1.57 minutes, over the 1.5 aimed at.
