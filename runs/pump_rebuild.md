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

## What the attempts show

- Attempt 1 holds the switches' terminals still, as P5 asks, but its cost is the branch cascode's
  own turn-off: a cascode large enough for the headroom at ss has too much source capacitance. A
  branch cascode turned off by its gate at the same time as its switch, so that its source is left
  where it was, would remove the droop; the gate swing's charge into core is then fixed by the bias
  and not by vctrl.
- Attempts 2 and 3 show that with the switches on nodes that follow vctrl, no fixed crossing point
  of the two gates suits both ends of the range. Gates referred to the switches' own source (swings
  from pu or nd) are the other way that P5 names.
- The amplifier meets its 2 mV with both pulses on, but not idle at 0.45 V, where it carries the
  UP/DN difference on the PMOS pair alone; it needs more transconductance there, or the trim's code
  must leave less current for it to carry.
