# PFD pins: receivers and the chip's sources

The PFD's lock offset and the pump's lock figure are read at the 50 % crossings of the pins ref and fdiv,
with the pins driven as the chip drives them (`spice/pin_sources.spice`):

- ref_in from the specification's 100 MHz CMOS reference, a 100 ps PWL through two kit inv_2 in parallel,
  with 10 fF of route to the IP's pin;
- fdiv from the last TSPC cell's output stage, at div_tspc23's sizes, driven by a copy of the x flop's last
  stage, and loaded as at the top level: the cell's 2 fF, 15 fF of wire to the PFD, and the logic's clock
  root (the Liberty input of sky130_fd_sc_hd__clkbuf_16, 7.4 fF) with an estimated 30 fF of route.

Each deck drives fdiv 137 ps ahead of ref, the divided source's extra delay at tt, then measures the pins'
difference on its first run and moves the divided drive by it. The PFD bench prints what is left as
pin_skew_ps (under 0.02 ps in every sample) and takes it off the lock offset.

All runs below are on the schematic, with `signoff sim` on the working tree, ten mismatch samples unless
"nominal" is written.

## Attempt 1: a small first stage

Receiver: N 1.5 / P 4.5 µm, then N 8 / P 16 µm into the select's three inputs. ref from one kit inv_2,
fdiv from the TSPC output stage at its old N 3 / P 6 µm.

| Corner | pfd_width_mismatch (%) | pfd_lock_offset (ps) | ref edge, 20 to 80 % (ps) | fdiv edge (ps) |
|---|---|---|---|---|
| tt | −0.23 to 0.41 | −7.74 to 2.00 | 91 to 96 | 96 to 97 |
| ss | −0.27 to 0.46 | −11.62 to 2.54 | 108 to 114 | 116 to 118 |
| ff | −0.23 to 0.33 | −7.34 to −0.22 | 85 to 89 | 82 to 83 |

Sample 9 missed the ±6 ps row at every corner. Rerun with probes (tt, sample 9), the fdiv receiver's
first stage was 6.5 ps faster than the ref receiver's, and every later stage added under 1 ps. A
prototype of two first stages driven by one 120 ps ramp (20 seeds, tt) gave the sigma of their difference
on a rising pin:

| First stage, N / P (µm), L 0.15 µm unless given | sigma (ps) | delay (ps) |
|---|---|---|
| 1.5 / 4.5 | 2.78 | 73 |
| 3 / 9 | 1.57 | 51 |
| 3 / 6 | 1.59 | 50 |
| 4 / 8 | 1.26 | 42 |
| 4 / 12 | 1.25 | 44 |
| 6 / 12 | 0.95 | 34 |
| 1.5 / 4.5, L 0.3 µm | 2.08 | 104 |
| 1 / 3, L 0.5 µm | 3.74 | 179 |
| 2 / 6, L 0.5 µm | 1.42 | 120 |

The NMOS sets it, because a rising pin's crossing is the NMOS turning on. The falling pin's sigma was 0.3
to 0.6 ps at L 0.15 µm.

## Attempt 2: N 4 / P 10 µm

| Corner | pfd_width_mismatch (%) | pfd_lock_offset (ps) | ref edge (ps) | fdiv edge (ps) |
|---|---|---|---|---|
| tt | −0.25 to 0.42 | −12.07 to −7.41 | 157 to 160 | 109 to 111 |
| ss | −0.27 to 0.47 | −17.66 to −11.66 | 182 to 185 | 131 to 132 |
| ff | −0.21 to 0.32 | −7.53 to −4.40 | 147 to 149 | 95 to 97 |

The spread fell to 4.7 to 6.0 ps, but the larger receiver slowed the reference's edge through the one
inv_2 to 160 ps, against 110 ps on fdiv, and every sample moved by about −10 ps. A receiver's delay from
its input's crossing grows with the input's edge: a prototype pair driven by 80 and 120 ps edges (tt,
nominal) moved by 0.16 ps a ps at the first stage's output and 0.23 ps a ps at the second's, and by 0.14
ps a ps with a first stage twice as wide. The receiver cannot be made insensitive at a pin load of tens of femtofarads,
so the two pins' edges must match.

## Attempt 3: the reference at 100 ps, the fdiv edge shaped to it

The reference source became two kit inv_2 in parallel (edge 78 / 92 / 74 ps at tt / ss / ff, nominal),
which left fdiv 32 ps slower at tt (nominal offsets +6.43 / +8.63 / +3.01 ps). The TSPC cell's output
stage went from N 3 / P 6 to N 4 / P 8 µm, with the x flop's last stage scaled by the same 4/3, in every
TSPC cell, because they are one leaf. The divider's rows stayed met at tt, ss and ff (divider and
divider_delay benches, schematic): no miscount, high and low times 2.81 ns or more, and the P window's
edges within 1 ps of the earlier cell's (late edge 2.513 to 2.521 ns, early edge −2.980 to −2.986 ns at
the three corners in the CI run of 54090aa, against 2.513 to 2.521 and −2.979 to −2.985 ns in that of
7da8ffd).

Nominal, with the lock offset from the chip's sources and from two identical reference sources:

| Corner | ref edge (ps) | fdiv edge (ps) | lock offset, chip's sources (ps) | both pins from ref_source (ps) | from the edges alone (ps) |
|---|---|---|---|---|---|
| tt | 77.6 | 84.0 | +0.38 | −0.13 | +0.51 |
| ss | 91.7 | 102.5 | +0.54 | −0.20 | +0.74 |
| ff | 73.6 | 70.1 | −0.82 | −0.07 | −0.75 |

Ten samples (first stage N 4 / P 10 µm):

| Corner | pfd_width_mismatch (%) | pfd_lock_offset (ps) |
|---|---|---|
| tt | −0.36 to 0.44 | −2.41 to 3.52 |
| ss | −0.42 to 0.48 | −2.96 to 4.31 |
| ff | −0.32 to 0.44 | −2.63 to 1.67 |

Both rows are met at every corner. The CI runs of c8cbe16 and 54090aa on a clean clone printed the
same figures, with the pins' 20 to 80 % edges at 75.6 to 78.8 / 89.5 to 93.0 / 72.0 to 74.8 ps on ref and
82.7 to 84.8 / 101.2 to 103.6 / 69.1 to 70.8 ps on fdiv at tt / ss / ff.

## The pump's lock figure with the chip's sources

The pump bench with the same sources, ten samples a corner, merged extraction, CI runs of c8cbe16 and
54090aa on a clean clone (the lock pair aligned at the pins after the first run, the residue of the
alignment, 1 to 3 ps, taken off each run's lock figure):

| Corner | static_phase_error (ps) | its tilt (ps) | pump_static_mismatch (%) |
|---|---|---|---|
| tt | 11.99 to 19.94 | 13.47 to 20.75 | 0.91 to 3.13 |
| ss | 26.08 to 33.84 | 27.96 to 36.26 | 5.79 to 8.15 |
| ff | 4.81 to 12.70 | 5.45 to 12.38 | 0.43 to 1.77 |

With matched kit inv_16 on both pins the same rows read 10.82 to 24.43 / 24.61 to 37.68 / 2.38 to
15.38 ps and 1.04 to 5.84 / 4.85 to 10.62 / 0.42 to 3.01 % (CI run of aec35fc). The receivers and the new
sources changed the order of the bench's netlist, so every sample drew new mismatch, and the two sets
are not the same samples. The static phase error stays over 15 ps at ss and tt, and its largest part
is still the pump's tilt over the control range. The jitter row is met with the worst sample's 8.15 %
(2.305 ps at ss, model bench), and the fractional spur is not (−39.04 to −39.59 dBc).
