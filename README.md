# amity-synth

amity-synth is a fractional-N charge-pump frequency synthesizer for SKY130. It makes 2.40 to 2.50 GHz
from a 100 MHz CMOS reference and serves as the local oscillator of a 2.4 GHz radio transceiver. It
runs from 1.8 V ± 5 % over −40 to 125 °C. A cross-coupled NMOS LC oscillator with a 4-bit capacitor
bank is locked by a tri-state PFD, a current-steering charge pump and a third-order passive filter.
A four-cell 2/3 divider closes the loop with moduli 21 to 29. Its modulus is set each reference cycle by
a time-variant MASH-111 sigma-delta modulator, whose error feedback is scaled by 1 ± 2^−12 with signs
from an 11-bit LFSR. The scaling is there to keep the output free of fractional tones through a
nonlinear pump. Stage 1 takes its scaling term back out of its own input one cycle later, so the term
reaches the output first-order shaped, and CONTROL's tv_plain selects the specification's plain form.
Logic in the reference domain starts the loop, picks the capacitor band, balances the pump and flags
lock.

```
 ref_in ─▶ PFD ─UP/DN─▶ pump ─▶ filter ──vctrl──▶ tuning input ─▶ LC oscillator ──▶ output buffer ─▶ clk_out
 100 MHz  (cal mux) cmp ◀─┤ trim[4:0]                                ▲ band[3:0]  │
            ▲             │                                          │            ▼
            └──── fdiv ◀──┼──────── 2/3 ×4 divider ◀─────────────────┼──────── tank
                  │       │              ▲ p[3:0]                    │
                  ▼       │              │                           │
          modulator (MASH-111, time-variant)                         │
          sequencer · bank search · pump trim · lock detect · registers ─▶ lock
```

## Results

The pump is drawn in Magic, and every bench simulates its capacitance-only extraction, with its
identical parallel fingers merged into one device each at build time. The other blocks are
schematics. The corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V,
−40 °C, low R and C). Where a row stands in `signoff/pending`, it is not met or not built, and the
reason is there. Every figure below comes from the CI run of commit 636fcaf on a clean clone
(`runs/ci.md`), unless the row names another run.

| Row | Limit | Figure (tt / ss / ff) | From | Run |
|---|---|---|---|---|
| band_low | ≤ 2.40 GHz | 2.246 / 2.126 / 2.373 GHz | schematic | osc bench (`runs/osc.md`) |
| band_high | ≥ 2.50 GHz | 2.663 / 2.529 / 2.786 GHz | schematic | osc bench |
| band_overlap | ≥ 30 % | 67.5 / 64.3 / 67.7 % | schematic | osc bench |
| static_phase_error | ≤ 15 ps | 18.2 to 34.1 / 22.9 to 46.0 / 24.4 to 34.9 ps over 10 samples at each corner, all 30 over, **unmet** | extracted pump | pump bench, tt in `signoff/pump.toml` (`runs/pump_static_phase_error.md`) |
| static_phase_error_untrimmed (reported) | | 23.5 to 61.4 / 30.3 to 101.7 / 28.8 to 59.1 ps | extracted pump | pump bench |
| pump_static_mismatch | ≤ 2 % | 1.66 to 12.68 / 3.27 to 18.17 / 0.35 to 11.39 %, **unmet** | extracted pump | pump bench |
| pump_cal_flip | ≤ 1 code | 0.04 / 0.19 / 0.14 codes | extracted pump | pump_cal bench |
| duty_cycle | 45 to 55 % | 49.45 to 50.58 % at ss, 10 samples | schematic | outbuf bench |
| bandwidth | 0.7 to 1.4 MHz | 1.24 / 0.85 / 1.09 MHz, worst over Kv ends and N 24, 25 | model | model bench (`runs/model.md`) |
| peaking | ≤ 2.0 dB | 1.08 / 1.04 / 1.57 dB | model | model bench |
| jitter | ≤ 2.5 ps | 3.99 ps at ss with the pump's static mismatch at ±18.17 % (worse sign), 1.34 ps on the nominal curve, an estimate, **unmet** | model | model bench (`runs/jitter.md`) |
| fractional_spur | ≤ −42 dBc | −33.67 / −34.25 / −33.34 dBc at ±18.17 % (worse sign), −42.28 / −46.46 / −44.37 on the nominal curve, **unmet** | model | model bench (`runs/spurs.md`) |
| settling | ≤ 20 µs | 16.4 / 19.0 / 14.3 µs | model | model bench |
| reference_spur (stretch) | ≤ −45 dBc | −112.3 / −107.5 / −109.5 dBc | model | model bench |
| lock_typical, lock | ≤ 10 ppm | +2.78 / +3.32 / +1.60 ppm over 0.2 to 1.2 µs from steady state (model +0.03 / +0.81 / +0.71 ppm from the same start), at a step whose half moves lock by 0.06 ppm at tt | extracted pump | loop bench, settling run (`runs/loop.md`) |
| model_agreement | ≤ 20 % | 2.49 / 1.29 / 2.24 % | model and extracted pump | loop bench |
| loop_count_errors, loop_correction_right | 0, 1 | 0 and 1 at every corner | extracted pump | loop bench, ten cycles on transistors |
| power | ≤ 30 mW | 12.75 mW at tt | extracted pump | loop bench, ten cycles on transistors |
| bandwidth_typical, peaking_typical | 0.7 to 1.4 MHz, ≤ 2.0 dB | 1.25 MHz, 1.08 dB at tt | model | loop_gain bench |
| logic_bench, logic_cases | 0 failures, ≥ 9 cases | 0 failures in 19 cases | model around the RTL | logic bench (`runs/logic.md`) |
| modulator_bit_exact | 0 mismatches | 0 of 679,936 outputs, both modes | RTL and model | logic bench (`runs/modulator.md`) |
| flow rows | | not built | | |

The pump's own configuration, `signoff/pump.toml`, passes DRC in Magic and KLayout and LVS (pump
area 98,277 µm²), judges the static phase error and mismatch at tt, and catches its planted layout
fault. Its merged extraction (`scripts/merge_extraction.py`, 391 fingers into 102 devices of summed w
and nf, every capacitor kept) matches Magic's flat extraction within 0.02 ps at tt nominal, and the
static mismatch over 20 seeds spreads alike (sigma 3.09 % merged, 3.29 % flat). It takes the pump
bench from 3.1 to 2.2 CPU minutes a sample (`runs/pump_layout.md`). The benches of the charge path
(pump, pump_cal, the model's pump deck and the settling run) take the PFD's charge path, `pfd_core`,
with the lock window's input pins (1.64 and 1.68 fF, kit Liberty) as its load. The window's delay
chains switch for about 3 ns after every edge and held the solver's steps short there, at 2.1 times
the CPU in the pump bench and 2.7 times in the settling deck; the PFD, window, ten-cycle and whole-loop runs keep the whole `pfd` cell
(`doc/design_notes.rst`, `runs/loop.md`). Taking the window's devices out of the pump bench gave the
pump's devices new mismatch draws, because the kit draws them in netlist order, so the samples above
are new ones.

The static phase error is set by a tilt of the pump's net charge over the output voltage, largest at
1.25 V. The ss samples that read about −240 ps at 0.45 V came from an operating point with one PFD
flip-flop set, and the pump bench now starts both clear (`runs/pump_static_phase_error.md`). DC
points at ss show both cascodes out of saturation at their ends of the range (`runs/pump_cascodes.md`).
The pump's rebuild, with cascoded steering, one rail-to-rail amplifier on the dummy and four times
the UP mirror's area, is the next step.

The spur and jitter rows take the pump's measured mismatch. The UP side of the measured charge curve
is scaled to the worst static mismatch of the pump bench's samples (18.17 %, ss sample 10, this CI
run) in both signs, and the worse sign is judged. `spur_mismatch_pct` prints the figure applied, and a
test fails when the pump's netlist, layout script, extraction merge, the PFD's charge path or the pump
bench changes, so that the figure is measured again. Nearly all of the jitter (3.80 of 3.99 ps) is the mismatch folding the modulator's
noise, so both rows wait for the pump's match within 2 %. The sweep's records of 2^21 cycles resolve
lines from 0.76 kHz.

The loop runs in two parts, because the whole transistor loop for 4 µs needs about 2.6 hours of CPU
a corner. The settling run closes the loop through the transistor bias, the PFD's charge path, pump, filter and the
oscillator's tuning input and varactors. It integrates the output phase from a line fitted to an
open-loop run of the whole transistor netlist at the same corner, and its divided clock follows the
bit-exact modulator model's moduli. It starts in steady state, with C1, C2 and vtune at the vctrl
where the fitted line meets the target and the reference at the deck's own zero-charge lag, which
two open-loop runs of the same deck find. The lock figure is the mean frequency over 0.2 to 1.2 µs,
printed beside the model's figure from the same start. A 200 ps reference step follows at 1.2 µs,
and model_agreement compares the model with the run over the 130 cycles after it, each less its
mean before the step, with the run's own line, its pump curve at the run's vctrl and trim code and
its divider delay. A loop that starts at lock reads lock even with a dead pump, so ten reference
cycles on the whole transistor netlist start 200 ps from lock. They show the right count and a
correction of the right sign at every corner and give the power. The settling deck sets ngspice's
chgtol to 0.1 fC, so that the truncation check sees the PFD's gates switch, and a 50 ps step limit: at
tt half the step moved lock by 0.055 ppm and model_agreement by 0.71 points (`runs/loop.md`), inside
the tenth of the lock limit and the 2 points that a converged step allows. At the earlier 100 ps
limit and default chgtol, half the step had moved them by 10.7 ppm and 10.5 points. The whole transistor loop at tt
from commit b99c38c took 155.6 CPU minutes and settled 43 ppm from its open-loop preset, with
3.07 ppm over its last microsecond and 12.5 mW. It has not been run again since the repairs.

CI on a clean clone of 636fcaf took 41 minutes 47 seconds of wall time and 239.3 CPU minutes on 8
cores, inside the 45 minutes aimed at on the way but over the 30 minutes and 160 CPU minutes that it
aims at, with no bench at its time-out. The same tree with only these docs changed took 33 minutes
12 seconds and 193.4 CPU minutes (73f07b5), with every figure the same. The loop bench (119 CPU minutes over three corners) makes half
of it, and a 2-core machine would take about 120 minutes, at CI's limit (`runs/ci.md`,
`signoff/pending`).

![Tuning curves](doc/tuning_curves.png)

![Phase noise by source at ss](doc/phase_noise.png)

The lock plot `doc/lock_transient.png` is drawn by `scripts/plot_lock.py` from loop run 3, before
the repairs.

## Blocks

| Block | File | Function |
|---|---|---|
| Bias | `spice/bias.spice` | weak-inversion PTAT core and lvt gate-source core over res_high_po, summed at each output so that the current goes as 1/R, with start-up; pump reference from a supply fraction; vmid |
| PFD | `spice/pfd.spice`, `spice/pfd_core.spice`, `spice/pfd_window.spice` | tri-state PFD of kit cells: the charge path (`pfd_core`: calibration muxes, flip-flops, fixed reset delay, the pump's gate drivers) and the lock window (`pfd_window`: two delay chains and two late-flag flip-flops), joined in `pfd` |
| Pump | `spice/pump.spice` | current-steering pump with low-Vt cascoded UP and DN sources, op-amp on the dummy node, 5-bit UP trim, switch drivers from the PFD's up and dn, precharge, 0.5 pF calibration capacitor and auto-zeroed comparator |
| Pump layout | `layout/pump.tcl` | the pump drawn in Magic from the kit's device generators, with the UP source, its trims and mirror diode, and the DN sink with its mirror, as common-centroid arrays with dummy fingers at their ends (`doc/pump_layout.png`) |
| Merged extraction | `scripts/merge_extraction.py` | generator, run by `make build`, of `build/layout/pump_merged.spice` from Magic's extraction: identical parallel fingers become one device of summed w and nf, every capacitor kept; the netlist is generated and not committed |
| Filter | `spice/filter.spice` | C1 68 pF, R1 17.5 kΩ and C2 1 pF of cap_mim_m3_1 and res_high_po |
| Tuning input | `spice/tune.spice` | 5 kΩ feed from vctrl to the varactors, the loop's third pole |
| Coil | `spice/coil.spice` | pi model of the 2 nH centre-tapped coil, Q 10 |
| Oscillator | `spice/osc.spice` | NMOS cross-coupled pair, pfet_01v8 varactors on taps referred to vss, filtered tail mirror whose filter resistor is bypassed at start-up, 4-bit MIM bank |
| CML 2/3 cell | `spice/div_cml23.spice` | first divider cell with its CML-to-CMOS output stage |
| TSPC 2/3 cell | `spice/div_tspc23.spice` | second to fourth divider cells |
| Divider | `spice/divider.spice` | one CML and three TSPC cells, moduli 16 to 31 |
| Output buffer | `spice/outbuf.spice` | CML stage, CML-to-CMOS converter, duty correction |
| Top level | `spice/synth.spice` | the blocks and the wires between them |
| Modulator | `rtl/modulator.sv`, `rtl/lfsr.sv` | time-variant MASH-111 on the divided clock, with the tv_plain mode |
| Logic | `rtl/synth_logic.sv` and the modules it holds | sequencer, bank search, pump trim, lock detect, fdiv counter, registers, reset synchroniser |
| Modulator model | `model/modulator.py` | bit-exact Python model of the modulator in both modes |
| Loop model | `model/loop.py` | sampled z-domain loop from measured curves: transfers, noise transfers, per-cycle nonlinear loop |
| Noise and spurs | `model/noise.py`, `model/spurs.py`, `model/spectrum.py`, `model/comparisons.py` | jitter by source, fractional spur sweep, line finder, the two modulator comparisons |
| Pump mismatch | `model/mismatch.py` | the static mismatch that the spur and jitter rows apply, with the run that measured it and the digests of the pump's files |
| Behavioural loop | `model/behaviour.py` | event-driven loop around which the logic bench runs |

## Benches

| Bench | Command or deck | Rows |
|---|---|---|
| osc | `benches/osc.sp` | band_low, band_high, band_overlap; prints Kv, tail sensitivity, supply pushing |
| pump | `benches/pump.sp` | static_phase_error, static_phase_error_untrimmed, pump_static_mismatch (tt in `signoff/pump.toml`, ss and ff in `signoff/synth.toml`) |
| pump_cal | `benches/pump_cal.sp` | pump_cal_flip |
| outbuf | `benches/outbuf.sp` | duty_cycle |
| divider | `benches/divider.sp` | miscounts, fdiv high and low times, P window |
| pfd_window | `benches/pfd_window.sp` | reset pulse, lock window and its decisions |
| bias | `benches/bias.sp` | start-up and currents |
| model | `scripts/model_bench.py` | bandwidth, peaking, jitter, fractional_spur, settling, reference_spur; prints spur_mismatch_pct and both signs |
| loop_gain | `scripts/model_bench.py --loop-gain` | bandwidth_typical, peaking_typical (tt), which the filter fault moves |
| loop | `scripts/model_bench.py --loop` | lock_typical, lock, power, model_agreement, loop_count_errors, loop_correction_right |
| logic | `scripts/logic_bench.py` | logic_bench, logic_cases, modulator_bit_exact, modulator_compared |

The pfd, tune and noise benches and the loop_full, loop_settle_* and loop_preset_* benches are read by no row, so
`signoff run` leaves them out. They serve for design work and for the runs in `runs/`.

## Use

The project needs these tools on the PATH: ngspice 45 with XSPICE and the Icarus co-simulation
library (`ivlng`), Icarus Verilog, Yosys with `read_slang`, Magic, netgen, KLayout, a C compiler, GNU make,
Python 3.11 with its venv module, and `signoff`, the project's sign-off command. The SKY130 kit must be
installed under `$PDK_ROOT` (`sky130A`). On its first run `make` makes the project's Python environment
in `build/venv` from PyPI, with the versions in `requirements.txt` (numpy, scipy, control, cocotb,
matplotlib and pytest), and runs every command through it, so `make` and `make test` are the whole
set-up.

| Command | What it does |
|---|---|
| `make` | makes `build/venv` on its first run, builds the logic, draws and extracts the pump and simulates the locked loop at tt (`signoff sim signoff/synth.toml loop --corner tt`) |
| `make layout` | draws the pump in Magic into `build/layout/pump.gds` (part of `make build`, which also writes the merged extraction `build/layout/pump_merged.spice`) |
| `make test` | runs the tests, then `signoff run -j 2 signoff/pump.toml` and `signoff run -j 6 signoff/synth.toml` side by side; each run's log in `build/signoff-logs/` is printed whole when it ends, and either failing fails the target. On 2 cores use `make test PUMP_CORES=1 SYNTH_CORES=1` |
| `make loop-full` | the whole transistor loop at tt for 4 µs, outside CI (about 2.6 hours of CPU) |
| `make loop-preset-offsets` | the settling run at ss with the preset 3 and 20 mV off either way, outside CI, each in its own folder `build/preset_plus3` and so on |
| `signoff sim signoff/synth.toml BENCH --corner tt` | one bench at one corner |

`signoff` is a tool that the project needs. `signoff run` judges every row of the specification at
the typical, slow and fast corners. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. While rows are open it ends `SIGNOFF OPEN`, and the open rows are listed, with their reasons, in
`signoff/pending`.
