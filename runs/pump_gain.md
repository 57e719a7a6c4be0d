# Pump gain against PFD offset

The loop's jitter, its fractional spurs and its lock wander depend on how straight the pump's net
charge per cycle is against the PFD offset within about ±1 ns, where the modulator spreads the phase
at fraction 1/512. The aim is a gain within a few per cent of its large-offset value over −1 to +1 ns
at 0.85 V, at tt, ss and ff. No row reads this figure; it is recorded here from scratch runs.

## Method

A scratch deck, not committed, runs the pump bench's netlist (bias block, PFD, pump and filter, with
kit inverters on every input and the output held at 0.85 V through 100 Ω) with the PFD's cal input low
and trim code 16. The reference runs at 7 ns a cycle, and the divided edge of each cycle sits at its
own offset: 0 (settling, not used), 0, −2, +2, −1, +1, −0.2, +0.2, −0.1, +0.1, −0.03, +0.03 and 0 ns.
The net charge of each cycle is the integral of the output current from 2.5 ns before to 4.5 ns after
its reference edge, with gear integration, trtol=3 and a 20 ps maximum step. In the runs at tt of the
pump as on main, of attempt 7 and of the committed pump, the two cycles at zero offset agree within
0.005 fC, so the cycles carry no memory of the one before.

Two figures come from the curve:

| Figure | Definition |
|---|---|
| gain_bend_pct | largest departure of the local slope between neighbouring offsets within ±1 ns from the mean of the slopes from 1 to 2 ns on each side |
| line_dev_fc | largest departure of the charge within ±1 ns from the straight line through the charges at −1 and +1 ns |

gain_bend_pct includes the UP/DN mismatch of the far slopes at code 16 (1 to 3 %). The slopes near zero
rest on charge differences of about 2 fC, so gain_bend_pct is the stricter figure, and line_dev_fc is
closer to what the loop sees (1 fC is 14 ps of phase at 72 µA).

## Results at tt, 0.85 V, code 16

All figures are from the schematic, at nominal process.

| Pump | gain_bend_pct | line_dev_fc | Net charge at zero offset |
|---|---|---|---|
| as on main (commit 5363826) | 16.8 | 2.23 | −0.90 fC |
| main with the output select at W=32 and W=64 | 8.9 | 0.99 | −1.15 fC |
| and a 4 pF dummy hold capacitor | 7.8 | 1.03 | −1.15 fC |
| and half-size charge cancelling devices on pu and nd | 16.9 | 1.05 | +1.54 fC |
| cascodes, W=4.5 and W=1.25 switches, UP pull-down W=2 (attempt 7 of the static phase error) | 8.1 | 1.28 | −0.54 fC |
| cascodes, W=9 UP switches, UP pull-down W=4 (attempt 9) | 21.6 | 3.00 | +0.25 fC |
| cascodes, W=4.5 UP switches, UP pull-down W=2, raised UP cascode bias (committed, attempt 10) | 9.0 | 0.99 | +0.25 fC |

Local slopes of the pump as on main and of the committed pump, against the mean far slope (72.8 and
73.5 µA UP and DN on main, 72.4 and 71.1 µA committed):

| Offsets (ps) | −1000 to −200 | −200 to −100 | −100 to −30 | −30 to 0 | 0 to 30 | 30 to 100 | 100 to 200 | 200 to 1000 |
|---|---|---|---|---|---|---|---|---|
| main | −1.3 % | −3.6 % | +2.4 % | +0.4 % | −2.5 % | −12.6 % | −16.8 % | −5.7 % |
| committed | −2.6 % | −5.1 % | +6.9 % | +9.0 % | +1.8 % | 0.0 % | −5.9 % | −0.3 % |

On main the UP side lost up to 17 % of its gain from 30 to 500 ps: core rose 60 mV above out behind
the W=8 and W=16 output select during each UP pulse, and the 110 fF on pu followed it. The wide select
removes most of that. What is left is a steeper slope within about 100 ps of zero, where the two pulses'
edges overlap, and a shallower one from 100 to 200 ps on both sides.

## Other corners

| Pump | Corner | gain_bend_pct | line_dev_fc |
|---|---|---|---|
| as on main, code 18, 10 ns cycles and ±1.5 and ±0.5 ns offsets as well | ss | 14.8 | 1.38 |
| cascodes, W=9 UP switches (attempt 9) | ss | 20.5 | 1.61 |
| committed | ss | 8.3 | 0.40 |
| committed | ff | 6.7 | 1.78 |

At ff the far slopes are 89.8 and 87.9 µA (UP and DN, code 16), and most of the departure from the
line through ±1 ns is that 2 % kink at zero rather than a bend. The pump as on main was not run at ff
with this deck.

## Dropped forms

Scratch runs at tt with the same method (the first three with 10 ns cycles and ±1.5 and ±0.5 ns
offsets as well):

| Form | gain_bend_pct | Net charge at zero offset |
|---|---|---|
| switch gates driven between the supply and a bias level (saturated switches), first drivers | 71 | −13.9 fC |
| the same with stronger pull-downs to the bias level | 37 | −4.6 fC |
| the same with W=12 pull-downs and 2 pF on the bias levels | 26 | −6.5 fC |
| cascodes with the switches on their drains and no capacitor there (attempt 6) | 31 | +3.1 fC |

The saturated switches keep their sources still only once their gates have settled, and a gate driven
to a bias level approaches it over about 300 ps, so short pulses carried too little charge.

## Where it stands

The committed pump halves the departure from a straight line at tt (2.23 to 0.99 fC) but its local
gain still moves by up to 9 % within 100 ps of zero, against the few per cent that the jitter and spur
rows need. The model bench at ss with this pump is recorded below.

## Model bench at ss with the committed pump

`signoff sim signoff/synth.toml model --corner ss -j 1` at commit f643b8c, schematic, 711 s of CPU.

| Figure | This pump | CI run of c97de85 |
|---|---|---|
| jitter_ps | 4.02 | 4.65 |
| jitter_pump_nonlinearity_ps | 3.84 | about 4.4 |
| frac_spur_dbc | −30.25 | −29.4 |
| bandwidth_mhz | 0.869 | |
| peaking_db | 1.02 | |
| wander_ppm_rms | 5.10 | |

The model bench trims the pump with its own search (trapezoidal integration, 250 ps maximum step, at
0.85 V) and chose code 8, five codes below the pump bench's code 13 at ss. Its curve at 0.85 V therefore
has UP 8 % weaker than DN at large offsets (53.6 against 57.4 µA from 0.5 to 1.5 ns), on top of the
bend, and the nonlinearity term still sets the jitter row:

| Offset (ps) | −1500 | −500 | −201 | −101 | −30 | 0 | 29 | 101 | 201 | 500 | 1500 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| Charge (fC) | −87.98 | −30.57 | −13.37 | −7.04 | −2.28 | −0.28 | 1.53 | 5.25 | 10.53 | 26.06 | 79.65 |

The pump bench's own search (gear, trtol=3) moved the net charge of a pulse pair by 0.2 to 0.9 fC
when the tolerance was loosened, several codes, so the model bench's trim search at a 250 ps
trapezoidal step is the next thing to check.
