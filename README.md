# amity-synth

amity-synth is a fractional-N charge-pump frequency synthesizer for SKY130. It makes 2.40 to 2.50 GHz
from a 100 MHz CMOS reference and serves as the local oscillator of a 2.4 GHz radio transceiver. It
runs from 1.8 V ± 5 % over −40 to 125 °C. A cross-coupled NMOS LC oscillator with a 4-bit capacitor
bank is locked by a tri-state PFD, a current-steering charge pump and a third-order passive filter.
A four-cell 2/3 divider closes the loop with moduli 21 to 29. Its modulus is set each reference cycle by
a time-variant MASH-111 sigma-delta modulator, whose error feedback is scaled by 1 ± 2^−12 with signs
from an 11-bit LFSR. The scaling is there to keep the output free of fractional tones through a
nonlinear pump. The bit-exact model shows that it also beats with the LFSR's own lines below
20 kHz at some fractions, which is case R1 of `doc/design_review.rst` and is still open.

```
 ref_in ─▶ PFD ─UP/DN─▶ pump ─▶ filter ──vctrl──▶ LC oscillator ──▶ output buffer ─▶ clk_out
 100 MHz              trim[4:0]                        ▲ band[3:0]  │
            ▲                                                       ▼
            └──── fdiv ◀──────── 2/3 ×4 divider ◀──────────────── tank
                  │                    ▲ p[3:0]
                  ▼                    │
          modulator (MASH-111, time-variant)
```

## Results

Every figure below comes from the schematic: no block is drawn yet, so nothing is extracted. The
corners are tt (1.8 V, 27 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, −40 °C, low R and C).
Loop runs are numbered as in `runs/loop.md`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| band_low | ≤ 2.40 GHz | 2.253 / 2.139 / 2.376 GHz (tt / ss / ff) | osc bench in CI (commit 2dffc8a) |
| band_high | ≥ 2.50 GHz | 2.680 / 2.547 / 2.801 GHz | osc bench in CI |
| band_overlap | ≥ 30 % | 70.0 / 64.0 / 69.2 % | osc bench in CI |
| static_phase_error | ≤ 15 ps | 4.0 to 94.9 ps after trim over 30 mismatch samples, **unmet** | pump bench in CI; 52.5 / 27.7 / 67.8 ps nominal, worst at vctrl 0.45 V |
| static_phase_error_untrimmed | reported | 16.3 to 121.4 ps over 30 mismatch samples | pump bench in CI |
| duty_cycle | 45 to 55 % | 49.45 to 50.58 % | outbuf bench in CI, ss, 10 mismatch samples |
| lock_typical | ≤ 10 ppm | 2.52 ppm | loop run 5 (tt, CI), settling run |
| lock | ≤ 10 ppm | 2.52 / 4.55 / 3.34 ppm | loop runs 5, 6 and 7 (CI), settling runs |
| power | ≤ 30 mW | 12.5 mW | loop run 5 (tt, CI), ten cycles on transistors; vdda and vddd, without the logic, which is not built |
| modulator_bit_exact | 0 mismatches | 0 of 184,320 outputs | logic bench (`scripts/logic_bench.py`) in CI |
| bandwidth, peaking, jitter, fractional_spur, settling | | not measured | the model bench is not built |
| model_agreement | ≤ 20 % | not measured | the model bench is not built |
| logic bench and flow rows | | not measured | the logic bench and the flow are not built |

The loop runs in two parts, because the whole transistor loop for 4 µs needs about 3.4 hours of CPU
a corner (`runs/loop.md`). The settling run closes the loop through the transistor bias, PFD, pump
and filter around a behavioural oscillator and divider, which are fitted to a 0.3 µs open-loop run of
the whole transistor netlist at the same corner and 8 ps step. It starts 200 ps from lock at INT 24
and fraction 1/512, with the time-variant modulator running, and the frequency error is the mean of
the output over its last microsecond. Two runs of ten reference cycles on transistors alone, started
near lock with the reference 200 ps ahead and 200 ps behind, show that each divided cycle counts the
modulus that the modulator asked for and that the pump corrects with the right sign. The power is the
mean of vdda and vddd over the ten cycles with the reference ahead, from 20 ns on.

Two things follow from this form. The frequency error of the settling run is read from the output of
the behavioural oscillator, so the transistor output buffer is not in that figure. The open-loop run
holds vctrl with a bench source, and it predicts about 1000 ppm less frequency than the closed
transistor loop then runs at; that offset is not explained yet (`doc/design_notes.rst`).

![Lock transient](doc/lock_transient.png)

The plot is drawn by `scripts/plot_lock.py` from the settling run of loop run 3, whose design differs
from CI's only by the 1 GΩ node shunt of the deck.

The rows that are not met yet and the parts of the specification that are not built yet are listed,
with their reasons, in `signoff/pending`.

## Blocks

| Block | File | Function |
|---|---|---|
| Bias | `spice/bias.spice` | beta-multiplier with start-up, bias currents, pump reference from a supply fraction, vmid |
| PFD | `spice/pfd.spice` | tri-state PFD of kit cells with a fixed reset delay and calibration muxes |
| Pump | `spice/pump.spice` | current-steering pump, op-amp on the dummy node, 5-bit UP trim, precharge |
| Filter | `spice/filter.spice` | third-order passive filter of cap_mim_m3_1 and res_high_po |
| Coil | `spice/coil.spice` | pi model of the 2 nH centre-tapped coil, Q 10 |
| Oscillator | `spice/osc.spice` | NMOS cross-coupled pair, pfet_01v8 varactors, 4-bit MIM bank |
| CML 2/3 cell | `spice/div_cml23.spice` | first divider cell with its CML-to-CMOS output stage |
| TSPC 2/3 cell | `spice/div_tspc23.spice` | second to fourth divider cells |
| Divider | `spice/divider.spice` | one CML and three TSPC cells, moduli 16 to 31 |
| Output buffer | `spice/outbuf.spice` | CML stage, CML-to-CMOS converter, duty correction |
| Top level | `spice/synth.spice` | the blocks and the wires between them |
| Modulator | `rtl/modulator.sv`, `rtl/lfsr.sv` | time-variant MASH-111 on the divided clock |
| Model | `model/modulator.py` | bit-exact Python model of the modulator |

## Use

The project needs these tools on the PATH: ngspice 45 with XSPICE and the Icarus co-simulation
library (`ivlng`), Icarus Verilog, GNU make, Python 3.11, and `signoff`, the project's sign-off
command. The SKY130 kit must be installed under `$PDK_ROOT` (`sky130A`). The Python packages are
numpy, scipy, control, cocotb, matplotlib and pytest.

| Command | What it does |
|---|---|
| `make` | builds the logic and simulates the locked loop at tt (`signoff sim signoff/synth.toml loop --corner tt`) |
| `make test` | runs the tests, then `signoff run signoff/synth.toml` |
| `make loop-full` | the whole transistor loop at tt for 4 µs, outside CI (about 3.4 hours of CPU; not run yet) |
| `signoff sim signoff/synth.toml BENCH --corner tt` | one block bench at one corner |

`signoff run` judges every row of the specification at the typical, slow and fast corners. Its last line
is the verdict, and only `SIGNOFF PASS` is signed off. While rows are open it ends `SIGNOFF OPEN`, and the
open rows are listed, with their reasons, in `signoff/pending`.
