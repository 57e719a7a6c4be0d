# Pump core rebuild: attempts on the schematic

The pump core is to be rebuilt so that its net charge stays flat over 0.45 to 1.25 V (design review
P5, S3 and U4): the switches steer at nodes that the cascodes hold, one rail-to-rail amplifier holds
the dummy within 2 mV of core, both cascodes stay saturated at ss, and the static UP/DN ratio moves by
no more than 1 % over the range. This file records each attempt at it, with its figures. None of
them is in the product yet: `spice/pump.spice` on the main line is still the drawn pump of the CI
runs, and no layout was drawn for any attempt.

## How the runs were made

All runs are of the schematic, nominal (no mismatch), at tt (1.80 V, 27 °C), ss (1.71 V, 125 °C) and
ff, on 2026-12-22 and 23, with the tree of 51a6bda and the prototype pump netlist named in each attempt.

- DC points: the bias block and the pump alone, trim pins tied to code 16, the output held by a
  voltage source at 0.45, 0.85 and 1.25 V, up and dn held both high (both output switches on, so that
  the source's current is the net UP less DN current) or both low (idle, both currents through the
  dummy switches). Printed: the cascodes' and sources' drain-source voltage against the model's
  saturation voltage, the dummy less core, and the net current.
- Ideal pulses: the same, with up and dn driven by 300 ps pulses of 60 ps edges every 10 ns, the
  output held at 0.85 V through 100 Ω, and the net charge of one cycle read over 21.5 to 31.5 ns
  (gear, trtol 3, 5 ps step limit).
- Pump bench: the rendered nominal deck of the pump bench (`signoff sim signoff/synth.toml pump
  --corner C --samples 0`, pins driven by the chip's sources, the PFD's charge path on transistors)
  with the pump's subcircuit taken from the prototype schematic in place of the merged extraction,
  run alone in ngspice with the sign-off's start-up file. Its figures are therefore the schematic's,
  while the bench's own figures in CI are the extraction's.

The same pump bench decks with the present pump (the extraction, as in CI) read, as the baseline:

| Corner | Trim code | Phase error at 0.45 / 0.85 / 1.25 V (ps) | Static mismatch (%) |
|---|---|---|---|
| tt | 13 | +14.81 / −1.08 / −7.58 | 2.00 |
| ss | 11 | +28.51 / −2.92 / −16.44 | 7.10 |
| ff | 14 | +7.62 / −0.41 / −1.67 | 1.01 |

## Attempt 1: switches on the sources' drains, a cascode in each branch after its switch

Each source's drain (ps, ns) feeds two switches, and each switch feeds its own cascode to core or to
the dummy, so that the switches' sources and drains sit at levels that the cascodes set, whatever
vctrl does. One folded-cascode amplifier with an NMOS and a PMOS input pair (tails and folding
currents at 2 × iref) holds the dummy. The output and dummy gates come from one inverter and then an
always-on transmission gate and an inverter, so that they cross near mid-supply.

DC, both pulses on, code 16, after two changes of bias (the DN cascode's gate diode from W 0.42 to
0.7 µm, so that ns sits at 0.24 to 0.28 V; the amplifier's PMOS pair and folding sources from a
W 32 µm pbias diode, so that their saturation voltage fell from 252 to 185 mV at tt):

- Both cascodes saturated at every corner and both ends, the least margin 35 mV (UP cascode,
  W 256 L 1 µm, 163 against 128 mV at ss and 1.25 V).
- The dummy within 0.83 mV of core.
- The static ratio's spread over the range 0.48 / 0.52 / 0.51 % at tt / ss / ff with the UP cascodes
  at W 256 L 1 µm, and about 1.0 % with W 128 L 0.5 µm, whose gain let ps move 28 mV.

Ideal pulses, tt, 0.85 V, code 16: the net charge of one cycle was +12.1 fC with the UP cascodes at
W 256 L 1 µm and +5.9 fC at W 128 L 0.5 µm, against about 21 fC in one pulse. The probe shows why:
when the output switch opens, its cascode keeps conducting until it has pulled its own source (pa)
down far enough to turn itself off, from 1.50 to 1.43 V over the next 0.7 ns and further after, and
that charge reaches core as a tail; the next pulse first charges pa back from ps. The charge is the
cascode's source capacitance (its gate-source capacitance, about 0.36 pF at W 128 L 0.5 µm by the
oxide capacitance, an estimate) times that droop, so the large cascode that the headroom at ss needs makes it large. In the pump bench (W 256
L 1 µm) the untrimmed error was 179.7 / 248.9 / 143.7 ps at tt / ss / ff and the trim ended at code 0
at every corner. Not kept.

## Attempt 2: one cascode on each source, switches behind it, the amplifier and the headroom of attempt 1

The switches are back on the cascodes' drains (pu, nd), with the amplifier of attempt 1, the cascode
bias changes (UP cascode W 128 L 0.5 µm on a W 2.2 µm gate diode, DN cascode W 64 L 0.5 µm), the
amplifier's PMOS cascodes on a gate diode of their own, and the mid-supply-crossing drivers. Netlist
in commit 1e22b42 (branch pump-rebuild).

DC, code 16:

- Both cascodes saturated at both ends of the range at every corner: at ss the UP cascode keeps 186
  against 136 mV at 1.25 V and the DN cascode 135 against 100 mV at 0.45 V (the present pump: 140
  against 219 mV and 84 against 192 mV).
- With both pulses on, the dummy within 0.36 / 0.52 / 0.47 mV of core at tt / ss / ff. Idle, where
  the amplifier takes the 1 to 2.6 µA by which UP exceeds DN at code 16, the dummy sits 5.7 / 5.2 /
  7.2 mV above core at 0.45 V and 1.2 to 2.5 mV at 0.85 and 1.25 V: at 0.45 V only the PMOS pair
  conducts, and its transconductance sets that offset.
- The net static current moves by 0.60 / 0.55 / 0.73 µA over the range, 0.85 / 0.96 / 0.83 % of Icp,
  because the single cascode lets ps rise by 20 to 28 mV with core.

Pump bench, nominal:

| Corner | Trim code | Phase error at 0.45 / 0.85 / 1.25 V (ps) | Static mismatch (%) |
|---|---|---|---|
| tt | 17 | −12.45 / −0.67 / +30.41 | 3.41 |
| ss | 16 | −11.89 / +3.06 / +33.51 | 2.63 |
| ff | 17 | −11.73 / −3.19 / +23.14 | 4.00 |

The tilt changed sign against the present pump and is no smaller. Ideal pulses at tt, code 17: the
charge through the UP output switch rose from 25.72 to 26.81 fC and that through the DN output switch
fell from 25.73 to 24.35 fC from 0.85 to 1.25 V. The probe at 1.25 V shows the cause, which is P5's
first one: nd sits at 0.98 V, so the DN switch turns on only where its gate passes about 1.4 V (nd and its
threshold), while the two DN gates cross near 0.9 V. Both DN switches are then off for 25 to 40 ps on
each edge; nd falls
40 mV during the gap, and the switch that turns on next takes the charge, with a 136 µA spike on the
trailing edge where the output gate's rise had been bootstrapped to 1.9 V through the transmission
gate. At 0.45 V the UP side's threshold (pu 0.73 V less |Vt|) lies near the bottom of its swing, the
mirror case; that run was not probed. Not kept.

## Attempt 3: the dummy gate from the output gate through a skewed inverter

As attempt 2, with the dummy gate driven from the output gate by an inverter whose switching point
lies near the far rail (DN: P 16 / N 0.5 µm, UP: P 1 / N 8 µm), so that the dummy switch breaks after
the output switch makes and makes before it breaks. Ideal pulses, tt, code 17: the net charge of one
cycle was −2.42 / −2.19 / +2.62 fC at 0.45 / 0.85 / 1.25 V against −0.86 / −0.03 / +2.44 fC in attempt
2, and the DN output switch's charge fell by 3.9 fC from 0.85 to 1.25 V. The gates' trace was not
read; the weak device's slow edge is the likely cause. Not kept.

## Attempt 4: the cascodes steer, switched at their gates from one source node each

Each source's drain (ps, ns) feeds two cascodes, one to core and one to the dummy, and the cascodes
themselves steer: the UP cascodes' gates swing between vpc (on) and vdda (off), the DN cascodes'
between vnc (on) and vss (off). No node is left between a switch and a cascode, and ps and ns stay
where the conducting cascode holds them whatever core does. The same amplifier as attempt 1 holds the
dummy. Commits 111bff9, e8c518e and 85c2c91 on branch pump-rebuild; the figures below are from the last
of them unless a step is named.

Steps, each with its ideal-pulse net charge (code 17, 0.45 / 0.85 / 1.25 V, fC a cycle) or its
nominal pump bench figures:

| Step | Change | Result |
|---|---|---|
| a | cascodes W 48 L 0.35 (UP) and W 24 L 0.25 (DN) µm, drivers from NOR and NAND of e and d (two inverters apart), weak NMOS pull to vpc | the UP cascode's gate crept to vpc over 300 ps: UP carried 1.3 fC in a 300 ps pulse (tt) |
| b | a PMOS pull to vpc and an NMOS pull from vnc, 2 pF on each rail | tt −0.23 / −0.78 / −1.32 fC: tilt 1.1 fC, about 15 ps |
| c | a 60 × 60 µm MIM capacitor (about 7 pF) on each rail, UP source array at L 1 µm, UP cascode W 36 L 0.35 µm | tt −1.28 / −1.36 / −1.38, ss +0.34 / +0.05 / −0.01, ff −0.97 / −1.03 / −1.07 fC: tilt 0.10 / 0.35 / 0.10 fC, 1.4 / 6.0 / 1.2 ps; UP and DN charges 24.3 and 25.7 fC at tt |
| d | the dummy's gate from NOR of the complements of e and d, so that both cascodes of a side have the same gates | tilt 0.53 / 0.63 / 0.61 fC; UP less DN effective width −6 / +17 / −5 ps |
| e | the same pair of signals turning one cascode on and the other off at the same moment | tilt 1.3 to 1.4 fC: the gates crossed where both cascodes were off |
| f | as d, stronger pulls, six inverters between e and d, vpc at 4 × iref | pump bench: phase error +6.5 / +3.9 / +1.1 ps (tt), static mismatch 3.0 / 0.8 / 3.6 % at 0.85 V (tt / ss / ff) |
| g | 2 × 1 µm gate load on the UP side's d, so that UP's output cascode turns off later; UP cascode W 48 µm and vpc's diode W 12 µm, so that the UP cascode keeps 198 against 172 mV at ss and 1.25 V | pump bench below |

| h | DN cascodes W 32 L 0.35 µm (from W 24 L 0.25), low-Vt NMOS for the DN on-pulls, no load on UP's d (commit 38aa351 on branch pump-rebuild) | nominal static mismatch at 0.85 V −0.34 / −0.70 / +0.32 % (tt / ss / ff), tilt 2.9 / 3.2 / 2.4 ps; over ten samples a corner 1.34 to 3.48 / 1.06 to 4.20 / 0.40 to 3.16 %, static phase error 3.10 to 7.40 / 4.30 to 10.90 / 2.33 to 4.34 ps and tilt 2.53 to 3.13 / 2.78 to 4.92 / 1.92 to 2.50 ps |

In step h each sample's static mismatch at 0.85 V keeps its sign and size at all three corners
(sample 1 −2.9 / −3.1 / −2.3 %, sample 9 +2.2 / +1.7 / +3.0 %), so it is set by the devices' own
mismatch, as the cascode offset above says, and not by the corner.

Pump bench on the schematic of step g, nominal (runs made as above):

| Corner | Trim code | Phase error at 0.45 / 0.85 / 1.25 V (ps) | Tilt (ps) | Static mismatch at 0.45 / 0.85 / 1.25 V (%) |
|---|---|---|---|---|
| tt | 14 | +5.79 / +3.33 / +0.16 | 3.10 | +1.30 / +0.94 / +0.23 |
| ss | 12 | +3.92 / +1.63 / −3.86 | 4.39 | −0.70 / −1.40 / −2.30 |
| ff | 14 | +4.21 / +2.23 / −0.03 | 2.26 | +1.82 / +1.59 / +1.05 |

DC, code 13, both pulses on: at ss the UP cascode keeps 198 against 172 mV at 1.25 V and the DN cascode
154 against 107 mV at 0.45 V; the dummy sits within 0.52 mV of core at every corner and both ends.

Ten mismatch samples at tt, ss and ff on the schematic of step g (`signoff sim signoff/synth.toml pump
--corner tt,ss,ff --schematic`, 21 CPU minutes for the thirty samples against about 14 for the present
pump's extraction):

| Row | tt | ss | ff | Limit |
|---|---|---|---|---|
| static_phase_error (ps) | 3.70 to 7.28 | 4.90 to 9.76 | 1.74 to 5.07 | 15 |
| pump_static_mismatch (%) | 0.53 to 3.61 | 1.39 to 4.90 | 0.77 to 3.99 | 2 |

So on the schematic the static phase error is met at every corner and under the 10 ps aim, the tilt
is 2.26 to 6.84 ps over the thirty samples, and the static mismatch is not met. The static ratio moves by 1.1 /
1.6 / 0.8 % over the range at the trimmed code (tt / ss / ff, nominal), over the 1 % of the ratio row:
ps still rises by about 50 mV from 0.45 to 1.25 V through the short cascode, and in the pulsed
bench ps sat about 50 mV higher than at the DC point (tt, step c), which leaves the UP source less
margin; the charge that the cascode drivers move into vpc is the likely cause. Doubling every device of the
drivers' delay chains left the static mismatch's spread as it was (0.73 to 5.49 %), so the chains'
random delay is not its cause. The offset between a side's two cascodes is: with the UP dummy cascode
drawn 4 % wider than the output one (about 3 to 4 mV of gate-source difference at the same current),
the nominal static mismatch at 0.85 V moved by +0.93 / +1.96 / +0.96 % (tt / ss / ff). The two
cascodes hold ps at levels that differ by that offset, so ps moves at each hand-over, and the part of
its charge that ps takes after the overlap ends comes from one branch only. With a threshold
mismatch of about 5 mV·µm over the root of the gate area (an assumed coefficient, not read from the
kit here: about 1.2 mV sigma for one W 48 L 0.35 µm device and 2 mV for one W 24 L 0.25 µm device) this
would give a sigma of about 1 to 1.5 %, near what the samples show. Larger cascodes (W 96 L 0.5 and W 48 L 0.5 µm) put the
DN cascode out of saturation at ss and 0.45 V (108 against 112 mV) and upset the balance (static
mismatch −10.3 % at ss, nominal), and an overlap of ten inverters outlasted the reset pulse (trim code
0 at every corner); neither was kept.

The present band layout script, with the new devices in bands of its own, passed DRC and LVS (after
the script's keyword for a tied finger was renamed from dummy, the name of a net here, and the merged
extraction read Magic's 1.19932k), but at 179,920 µm² and 5,369 fF of wire (signoff's pump.area_um2 and
pump.wiring_fF), against 98,277 µm² and 2,684 fF now. Its wire puts 50 fF on each UP cascode gate and
25 fF on each DN one, 229 fF on ps and 118 fF on ns, and on that extraction the pump bench's trim ran to
code 1 at tt and code 0 at ss (static mismatch −13.6 and −18.3 % at 0.85 V). The core therefore waits
for the layout drawn by explicit placements, with the two sides' driver nets of equal length; it is
not in the product.

## The pump bench's new figures, on attempt 4 (step h)

On branch pump-rebuild (commit de16163) the pump bench also prints the static UP/DN ratio's spread over
the range at the trimmed code (ratio_spread_pct, read by a new row pump_ratio_spread of 1 % in both
configurations), the calibration pair's net charge at the code where the static currents would be
equal (balance_charge_fc, and balance_charge_pct against Icp times the lock pair's mean width), the
dummy's offset from core at each end and mid-range, and the dummy cascodes' drain-source and saturation
voltages at 0.45 and 1.25 V (the dummy cascodes carry the currents while both pulses are off, and the
run's first point is read). The merged extraction now takes the schematic's device names, so that the
bench finds the cascodes on the extraction too. Each figure has a known-answer test on stand-ins,
with the UP current's slope in both signs, and a stand-in without its UP dummy cascode must fail.
Nominal, on the schematic of step h:

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| ratio_spread_pct | 0.93 | 1.50 | 0.60 | ≤ 1 % (row) |
| balance_charge_pct | 0.44 | 0.98 | 0.21 | ≤ 1 % of Icp × the pulse |
| balance_charge_fc | 0.08 | 0.19 | 0.04 | |
| dummy less core at 0.45 / 0.85 / 1.25 V (mV) | −2.17 / −1.69 / −2.41 | −1.93 / −1.88 / −2.94 | −1.09 / −1.09 / −1.65 | within 2 mV |
| UP cascode at 1.25 V, Vds against Vdsat (mV) | 284 / 141 | 201 / 172 | 365 / 124 | saturated |
| DN cascode at 0.45 V, Vds against Vdsat (mV) | 161 / 89 | 130 / 112 | 186 / 73 | saturated |

The dummy's offset at the trimmed code is the amplifier carrying the 0.5 to 1 µA by which the static
currents still differ there: with both pulses on it is within 0.52 mV (above). Input pairs four times
as wide took it to −1.29 to −2.42 mV at ss (DC points, code 13) and were not kept, because they put about
0.5 pF of gate on core; more tail current is the other way, against the pump's 0.5 mA. The pump
bench's step error (a half-step pair) is not measured yet.

## What the attempts show

- Attempt 1 holds the switches' terminals still, as P5 asks, but its cost is the branch cascode's
  own turn-off: a cascode large enough for the headroom at ss has too much source capacitance. A
  branch cascode turned off by its gate at the same time as its switch, so that its source is left
  where it was, would remove the droop; the gate swing's charge into core is then fixed by the bias
  and not by vctrl.
- Attempts 2 and 3 show that with the switches on nodes that follow vctrl, no fixed crossing point
  of the two gates suits both ends of the range. Gates referred to the switches' own source (swings
  from pu or nd) are the other way that P5 names.
- Attempt 4 steers with the cascodes themselves and meets the static phase error on the schematic;
  its static mismatch, its ratio over the range and its layout remain.
- In attempt 4 the source node sits at one level with the output cascode on (P_o), another with the
  dummy on (P_d) and a third with both on. On the leading edge the output alone carries ps from the
  shared level to P_o, and on the trailing edge the dummy alone carries it from there to P_d, so each
  pulse moves about half of C_ps (P_o − P_d) between the branches, whatever the overlap's length, and
  P_o − P_d is the two cascodes' offset. C_ps holds the conducting cascode's gate-source capacitance,
  which grows with the area that shrinks the offset, so larger cascodes trade one for the other; a
  smaller source capacitance (the UP source's drain, about 40 fF of the roughly 150 to 190 fF by the
  devices' own junction and gate figures) or a longer reset pulse, whose cost the jitter row counts,
  are the ways left. This is a reading of the circuit checked only by the one offset run above. The
  reset pulse is 334 ps at ss against the project's own row pfd_reset_pulse_max of 400 ps, so a longer
  pulse divides the mismatch by 1.2 at most while that row stands.
- The amplifier meets its 2 mV with both pulses on, but not idle at 0.45 V, where it carries the
  UP/DN difference on the PMOS pair alone; it needs more transconductance there, or the trim's code
  must leave less current for it to carry.
