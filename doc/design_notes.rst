Design notes
============

Each entry is a design failure met while building the synthesizer, with its cause and the fix that
was made. Figures name the bench and corner that produced them, and come from the schematic unless
said otherwise.

Oscillator and coil
-------------------

Coil wound against itself
   The two coil halves were first written both from the ends to the centre tap, so their positive
   coupling subtracted and the coil measured 0.67 nH instead of 2 nH. The second half now runs from the
   centre tap to ``b``, and an AC run gives 2 nH.

Tank resonating near 5 GHz
   Only the switched bank had been sized, which left 0.45 pF across the coil. A 2 nH coil needs about
   2.1 pF at 2.45 GHz, so a 1.38 pF fixed MIM capacitor was added.

Bank switch voided the ff corner
   An nfet_01v8 of W=6 with nf=2 (3 µm fingers at L=0.15) fails the ff model's parameter check (u0
   negative), which voids the run. The bank switches use 6 µm fingers.

Too little swing at ss
   With W=80 the pair gave 0.14 V of differential swing at ss in band 15, because the body effect at a
   tail near 0.8 V limits gm. The pair is W=160.

Tail mirror ratio
   A 150:1 mirror gave 3.6 mA, because the tail sits at a higher drain voltage than its diode. 125:1
   gives 2.94 mA while oscillating (osc bench, tt).

Bank switch overstress
   With the band inverters on vdda, an open switch saw 2.37 V from gate to drain at ff. The inverters
   now run from the 1.15 V tap, which brings that to 1.68 V.

Supply pushing through the varactor bias
   The varactor bias ladder hung from vdda with no decoupling, so every tap moved with a fixed
   fraction of vdda. Supply pushing was −139 MHz/V at tt, −62 MHz/V of it through the ladder. The
   taps now come from two diodes and a divider referred to vss, fed by a PMOS copy of ``ib`` and
   decoupled by 2 pF each, and the osc bench gives −53 to −60 MHz/V over the corners. With the coil's
   centre tap on a source of its own, vdda moved the tank by only −2.4 MHz/V (scratch deck, tt,
   band 9), so what remains comes through the tank's common mode at the centre tap. Part of the
   taps' own movement is the bias block's ``ib``, which rises 1.75 % for 50 mV of vdda (tt).

Tail current noise
   The W=1 diode drove the tail gate directly at 125:1, so its noise and the bias block's reached the
   tank unfiltered. The diode now takes 60 µA from a local PMOS copy of ``ib`` (125:3), and the tail
   gate sits behind 100 kΩ and 5 pF, a corner of 320 kHz. The tail stays at 3.0 mA at tt.
   A 20 pF capacitor was not run; its time constant would be four times longer.

Slow tail start-up
   Through the filter alone the tail reached 90 % of its current 2.2 µs after the bias enable at tt
   and 2.8 µs at ss, against 0.5 µs for bias and oscillator start. A switch now shorts the filter
   resistor until a timer, charged from a copy of ``ib``, ends 0.27 to 0.44 µs after the enable. A
   W=1 switch left the gate 44 mV behind the diode and the tail needed 0.41 µs at tt. At W=4 the
   tail reaches 90 % in 0.130, 0.197 and 0.092 µs at tt, ss and ff (scratch transient of bias block
   and oscillator, 10 ps step), and the switch is off in steady state, so the filter is unchanged.

Kv peaking at mid-range
   With three equal 60 µm varactor segments, Kv in band 7 at tt ran from 87 to 109 MHz/V and peaked
   near 0.8 V (scratch sweep, 0.1 V steps). Widths were then set from each segment's measured
   contribution to the local Kv.

Kv cliff at the top of the control range
   With the varactors' source and drain on vtune, Kv at ss fell to 52 MHz/V between 1.15 and 1.25 V
   in both bands that serve 2.40 and 2.50 GHz (osc bench). The lowest segment's gate then sits
   0.5 V under its well, and at 125 °C the swing takes it into inversion, whose capacitance rises
   with vtune and cancels the other segments' gain. Raising that segment's tap by about 60 mV
   restored 86 MHz/V at ss but dropped the bottom of the range at ff to 55 MHz/V. The source and
   drain now sit on vss, so that no channel can form, and the widths were fitted again at ss, tt and
   ff. The bottom of the range at ff stays the weakest point.

Tuning input capacitance
   The plan counted 0.9 pF of varactor channel on vtune. While the tank oscillates, the varactors
   present 1.2 to 1.7 pF at tt (tune bench, charge of a 10 mV step), so the 0.6 pF MIM of the first
   cut put the fourth pole near 14 MHz and 3.2 pF on the control line. The tuning input is now the
   5 kΩ feed alone. The varactors then present 0.75 to 2.43 pF over 0.45 to 1.25 V and the three
   corners, because the effective capacitance follows the swing.

Short count windows in the oscillator bench
   Counting every run over ten cycles in 11 ns, against twenty cycles in 16.5 ns, moved the band
   edges and Kv by less than 0.1 %, but moved pushing by 2.3 % and the ripple offset by 7 % (osc
   bench, tt). Those figures are differences of a few ppm between two runs, and the tank's tuning
   node is still settling with a time constant of about 7.5 ns. Their runs keep 16.5 ns and twenty
   cycles, and only the band and curve runs were shortened. In one such form the tail sensitivity
   still moved by 9 % on its unchanged runs, while the adopted form gives the earlier figures to
   six digits. The 1 µA step moves the tank by only about 45 ppm, so the figure is good to about
   10 %. Which state of the run before caused the move was not isolated.

Top band short of 2.50 GHz at ss
   With the tank loaded as in the top level (the divider and the output buffer, and 12 fF of wire a
   side), band 0 at vmid read 2.4767 GHz at ss, 0.93 % under 2.50 GHz, and band 15 at vmid read
   2.4022 GHz at ff (osc bench). The bank search holds vctrl at vmid and fails band 0 when fdiv is more
   than 0.5 % slow there, so at ss every word above about 24.90 ended in Calibration failed, although
   band 0 reaches 2.50 GHz at about 1.06 V (logic bench, start_up_ss_top). The osc bench had loaded
   the tank with two stand-in input pairs and none of the top level's wires, which read the bands
   about 0.5 % high at ss. Its bank spanned 15.0 % at vmid at tt, where the range over the corners'
   spread needs 16.2 %, so no shift of the fixed capacitor could serve both ends. The bank's
   capacitors are now 9.3 % larger (LSB 88 fF a side) and the fixed capacitor is 1.39 pF, so that
   band 0 at vmid holds 2.5059 GHz at ss and band 15 2.3948 GHz at ff. The rows band_top_at_vmid and
   band_bottom_at_vmid hold each end at 2.50 and 2.40 GHz, and the osc bench loads the tank as the
   top level does.

Output buffer
-------------

Scratch runs without the kit's start-up file
   Copied decks run without ``set ngbehavior=hsa`` gave 47.9 % duty at ss instead of 49.9 %. Scratch
   runs now use the same start-up lines as the sign-off runs.

Fall time paired with the wrong edge
   The first fall-time measure gave −367 ps, because its trigger and target searched from the same
   time and paired the 80 % crossing with an earlier 20 % one. The 20 % crossing is now searched from
   the 80 % crossing's time.

Bigger predriver, worse duty spread
   Doubling the predriver loaded the second stage and slowed its edges, which raised the duty-cycle
   sigma at ss from 0.96 to 1.39 %. Enlarging the self-biased inverter and the second stage instead
   brought it to 0.39 % (outbuf bench, ss, 10 samples).

Coarser step in the buffer bench
   With 100 steps a cycle and 10 settling cycles, against 200 steps and 16, the nominal duty cycle
   moved by 0.03 points at tt and 0.07 points at ss for a saving of 4 s a run. The bench keeps 200
   steps. It takes about 8 s of CPU a mismatch sample, not the minute once estimated for it.

Divider
-------

Operating point at ff and 125 °C
   At ff, 1.71 V and 125 °C the divider bench found no operating point with P at 24, neither by
   gmin nor by source stepping, nor with a 1 GΩ shunt on every node. With the clocks static, each
   flop loop is a ring with an odd number of inversions, and the TSPC stage nodes are held only by
   leakage, which is large there. The one DC solution is metastable. The bench now holds every
   flop's storage nodes at a logic state with ``.ic`` for the operating point, which then
   converges in under a second there.

Divided edge moved with the modulus
   The delay from the input edge that ends a divided cycle to the fdiv rise was 826.5 ps for the
   moduli 22 and 23 and 824.7 ps for 24 to 26 (divider_delay bench, tt, 2.45 GHz), so each change
   of the modulus across 24 in lock moved the divided edge by about 1.9 ps. A cell whose p is high
   switches its z flop on its clock edge, which changes the load that clock presents, and the
   TSPC output inverter of 1 and 2 µm that drives it moved its edge with that load. The inverter
   is now 3 and 6 µm, with the stage that drives its gate scaled by the same factor. The spread
   over every ordered pair of 22 to 26 fell to 0.70 ps, the delay to 541 ps and the divider's
   current rose by 40 µA (divider and divider_delay benches, tt).

Coarse step miscounted at ff
   With 16 steps an input cycle, a 29 ps step at 2.15 GHz, the divider bench miscounted five odd
   moduli at ff, while 19 ps and 12 ps steps counted every modulus right. The bench now takes a
   fixed 20 ps maximum step. At ff and 2.15 GHz the odd moduli still end about 11 ps earlier than
   the even ones at every step tried, also with the earlier TSPC cells, and the cause is not found.

Loop measurement
----------------

Edge tolerance
   A 0.05 ps tolerance on edge placement failed at an 8 ps step, with a worst case of 0.056 ps, because
   linear interpolation on a smooth edge depends on where the samples fall. The test tolerance is
   0.2 ps.

Memory of the waveform reader
   The first reader kept a Python list per row and took 480 MB for a 4 µs record. Reading the file as
   a stream into one float array takes 104 MB at the same speed.

Power test that a plain mean passed
   The first power test used a time grid unrelated to the current, so a plain sample mean passed too.
   The grid is now dense inside the pulses, as a simulator's is, and only the trapezoid passes.

Repeated time points
   ngspice writes the same time point more than once at a breakpoint, which the reader first refused
   as time that does not increase. It now keeps the last row of a repeated time point and refuses only
   time that goes backwards.

Modulator input order in d_cosim
   The settling run's divider model first took its inputs as ``[vco rst]``. The d_cosim vector is
   listed from its most significant bit, so the oscillator drove the reset, the divided clock never
   toggled and the pump ran the control voltage to the rail. The inputs are listed ``[rst vco]``.

Pump pulse pending at the operating point
   The operating point left the PFD's UP flop set, so the pump charged the filter for the 4.7 ns
   before the first reference edge and kicked vctrl by 50 mV. Both flops start clear through ``.ic``.

Lock window setting the step of every charge-path bench
   The PFD's lock window, two chains of seven kit delay cells and two flip-flops (168 of the cell's
   340 transistors), switches for about 3 ns after every flip-flop clock edge and held ngspice's steps
   short there, though nothing in it drives the charge path. The settling deck took 2.7 times the CPU
   with it (300 ns at ff, 50 ps limit: 256 s against 96 s) and the pump bench's nominal tt run 2.1
   times (72.6 s against 34.0 s); pump_cal went from 23 to 30 CPU minutes a corner to 4.6 to 5.3 in
   single runs without it, together with the flip-flop start below, so its share of the gain is not
   separated. The cell is now two leaves, ``pfd_core`` and ``pfd_window``,
   joined in ``pfd``. The pump, pump_cal, model pump and settling decks take ``pfd_core`` with the
   window's input pins (kit Liberty, 1.64 and 1.68 fF) as its load; the PFD, window, ten-cycle and
   whole-loop runs keep the whole cell. Over 300 ns at ff the settling deck moved by 0.2 mV of vctrl
   and 0.2 ps of output phase. The pump bench's nominal tt run moved by 0.02 to 0.06 fC a trial at a 20 ps
   limit, which moved its trim code from 14 to 15 at a half-code boundary (``runs/ci.md``). Taking the window out also gave every pump
   device new mismatch draws, because the kit draws them in the order of the bench's netlist, so the
   samples are new ones.

Settling run not converged in its step
   At the 100 ps step limit, halving the step moved the lock figure at tt by 10.7 ppm and
   model_agreement by 10.5 points. ngspice's truncation error is floored at chgtol (10 fC by default),
   above the few fC that a gate's node holds, so the PFD's gates switched within one or two long
   steps and its edges came 43 to 57 ps late against a 5 ps grid. The settling deck now sets chgtol
   to 0.1 fC and a 50 ps limit. Over the first 300 ns at ff every divided edge then lies within
   3.7 ps and the output phase within 0.7 ps of a run at 25 ps, and within 3.4 ps of a run at 5 ps
   (scratch runs of the bench's deck, ``runs/loop.md``).

Calibration decisions out of order
   At ss the pump_cal bench's decisions at codes 16, 17 and 18 moved the calibration capacitor by
   −8.4, −72.2 and +22.7 mV, not in the order of the codes, because the operating point could leave a
   PFD flip-flop set, as in the pump bench. The bench now starts both flip-flops and their slave
   latches clear through ``.ic``, and the moves are −6.2 and +7.9 mV at codes 16 and 17 (ss).

Pump current read twice its value at ss
   In the CI run of a1f437c the model bench read 105.99 µA of pump current at 0.45 V at ss, against
   57.27 µA at 0.85 V, and the bandwidth row failed at 1.84 MHz. The DN output was high from time zero:
   the operating point had left a PFD flip-flop set, as in the pump and pump_cal benches, once the
   lock window's devices no longer shaped it. The model's pump deck now starts both flip-flops and
   their slave latches clear, and reads 57.49 µA (model bench, ss, signoff sim).

Model pump curve off by up to 1 fC
   Checking that change, the model's pump deck at its 250 ps limit read the charge per cycle at
   0.85 V at ss up to 1.0 fC (at +1.5 ns) and 0.14 fC (at zero offset) off a run at 10 ps steps,
   with or without the lock window; its time-step grid holds the steps short only round the edges,
   and the truncation check, floored at chgtol, did not see the rest. The nominal spur at ss moved
   from −47.2 to −40.3 dBc between two such curves. With chgtol at 0.1 fC the deck stays within
   0.05 fC of the 10 ps run at every offset, for 16 % more CPU (scratch runs, ``runs/model.md``).

Modulator
---------

Unknown check in Icarus
   In Icarus 13, ``if ($isunknown({p, y}))`` took the true branch although ``$isunknown`` returned 0,
   so the first testbench counted every cycle as unknown. The check is ``(^{p, y}) === 1'bx``.

Comparison off from cycle 13
   The first comparison with the model disagreed from cycle 13 on in every case, because the
   testbench sampled before the first active edge after the two-flop reset synchronizer. It now skips
   the two synchronizer edges.

d_cosim vector order
   In the first d_cosim run P stayed at 8, because ivlng maps the first node of a bracket to the
   vector's most significant bit, which swapped fdiv and rst_n. Nodes are listed from the most
   significant bit.

Default cosimulation delay
   P changed 1.05 ns after fdiv, because d_cosim's output delay defaults to 1 ns. The delay is set at
   each corner from the clock-to-Q of the kit flip-flop that registers P (200, 300 and 150 ps at tt,
   ss and ff, less half the bridge edge).

White-FM floor taken for a line
   The first spur line-finder compared each bin with its neighbours on one side only near DC, and
   reported the steep white-FM floor as a line of −47 dBc at 190 Hz. A line must now clear the median
   on both sides, so the lowest frequency examined is 16 bins (740 Hz in a record of 2^21 + 2^16
   cycles).

Noise peaks taken for lines
   With a margin of 10 dB over the median floor, the line finder of ``model/spectrum.py`` reported 39
   lines below 1 MHz in a seeded white phase-noise record of 2^21 cycles, because the power of a noise
   bin exceeds ten times its median about once in a thousand bins. A margin of 12 dB still left 5.
   The margin is 15 dB, which reports none in the same record.

Stage-1 sum wider than 22 bits
   The corrected stage 1 adds its stored error to the fraction and subtracts its term of two cycles
   ago. At fraction 1 − 2^−20 the sum reached 2^21 + 116 (model, 16,384 cycles), beyond a 22-bit
   signed adder. A 22-bit version of the RTL wrapped there and gave 22 mismatches in 16,384 outputs
   at 1 − 2^−20 and 8 at 1 − 2·2^−20 against the model. The sum is 23 bits signed, since it spans
   −128 to 2^21 + 127, and its carry c1 is −1 to 2.

Modulator too slow for 125 MHz
   With its three accumulators and their scaling in one cycle, the corrected modulator missed 8.0 ns
   by 7.4 ns at ss (100 °C, 1.60 V) in a synthesis and timing estimate before placement with the
   stock flow's speed script, and even the plain form missed by 4.5 ns. Stages 2 and 3 now run one
   and two cycles behind stage 1 on registered errors and delayed signs, and the carries are aligned
   before they combine. Each stage stores its error and its scaling term apart, so the term is added
   in the next cycle's sum, and the fraction less the term that stage 1 takes back is registered a
   cycle ahead, so stage 1 adds three operands. The output comes two cycles later, and the model
   gives the same latency. The estimate then meets 8.0 ns at tt by 3.3 ns and misses at ss by 1.4 ns,
   in the stages' own loops and the output sum (``runs/modulator_timing.md``).

Late period at simple fractions
   In the corrected mode the output falls into an exact cycle only after a transient from reset that
   can be long: 10,235 cycles from cycle 12,810 at fraction 0, but 16,376 cycles only from cycle
   857,539 at fraction 1/4. A record must therefore hold about twice the transient before
   ``sequence_period`` can report the period, and a record of 2^20 cycles reports none at 1/4.

Bias
----

PMOS headroom in the pump reference
   A pfet_01v8 of W=4 L=2 needed 1.56 V of source-gate voltage at 20 µA, which pushed the pump-reference
   follower into triode and left ``iref_pump`` at 13 µA. The mirrors are lvt W=8 L=1, at about 0.8 V.

False slow start-up
   With the default tolerances, the current in the bench's 0 V sense sources crept by about 2 µA over
   1.5 µs at ff while every node voltage was flat, which read as a 0.54 µs start-up. The bias bench
   runs with reltol=1e-5, abstol=1e-13 and chgtol=1e-17.

vmid offset
   Sharing the W=20 divider switch put vmid 4 mV low (0.4979 of vdda). The vmid divider has its own
   W=40 switch and sits at 0.4996 of vdda (bias bench, tt).

Pump reference drift over temperature
   With L=1 devices in the pump-reference follower loop, the reference fraction moved 5 % from −40 to
   125 °C. L=2 cuts that to 3 %.

Bias current spread at the corner crossings
   The beta multiplier gave 20.0 to 21.7 µA at tt, ss and ff, but 11.8 µA at ss with −40 °C and
   35.7 µA at ff with 1.71 V and 125 °C (bias bench, crossings). Its current goes as 1/(µ·R²), and the
   sign-off corners pair high resistors with the low mobility of 125 °C and low resistors with the
   high mobility of −40 °C, so the two cancel only there. Each output is now the sum of a
   weak-inversion PTAT core and a gate-source core over res_high_po, so it goes as 1/R, and it holds
   17.9 to 22.1 µA at tt, ss, ff, ss_cold and ff_hot_low (bias bench, schematic). At tt with the
   resistors high or low it gives 17.06 and 23.26 µA, outside the 17.5 to 22.5 µA rows, because the
   resistor alone moves by a factor of 1.335 between those two corners against the band's 1.286. No
   current of the form V/R can hold both, and the rows stand as they are.

Output mirrors starved at −40 °C
   With every mirror at L=2, to cut the channel-length error, the outputs lost current at 1.71 V and
   −40 °C, where their drain voltage is least, and ss_cold fell from 17.5 to 16.0 µA (scratch deck).
   The mirrors stay at L=1.

PFD
---

Bent transfer curve
   Ending the outputs on the flip-flop reset gave +1046 ps of net width for a 1 ns offset and a slope
   of 1.24 near zero, because the dfrtp reset-to-Q time grows with how long Q has been high. Both
   outputs now end on a common ``killb`` through nand2 gates. A dlygate4sd1 in the reset path gave
   413 ps pulses and was removed.

Lock window shorter than the flip-flop's pulse
   Two dlygate4sd3_1 cells gave a window of 0.76 ns at tt, while qup falls 0.73 ns after its clock at
   zero phase (clock-to-Q and reset path). The late flags were set in every cycle, in lock too. The
   window is now one dlygate4sd3_1, five clkdlybuf4s50_1 and one dlymetal6s6s_1 (2.42 ns at tt).

Delay cell faster when hot
   dlygate4sd3_1 takes 0.30 ns at ss (125 °C) against 0.38 ns at tt, while the flip-flop's reset path
   slows from 0.73 to 1.02 ns, so a chain of dlygate4sd3_1 alone is shortest where the pulse is
   longest. clkdlybuf4s50_1 slows with the flip-flop (0.49 ns at ss), and the window flags a pulse
   from 1.15 ns late at ff to 1.95 ns late at ss (scratch sweeps, schematic).

Calibration mismatch
   With ungated muxes, cal=1 gave −4.7 ps of UP−DN width against −1.3 ps at cal=0, because the
   unselected mux input toggled in one mux only. Each input path is gated with cal, and both modes
   give the same offset.

Receiver's first stage too small for a slow pin
   The first receivers on ref and fdiv took N 1.5 / P 4.5 µm, so that a pin carried a few femtofarads.
   With the pins' 90 to 115 ps edges, ten samples read the lock offset from −7.7 to 2.0 ps at tt and
   −11.6 to 2.5 ps at ss, and sample 9 missed ±6 ps at every corner. Rerun with probes, that sample's
   fdiv receiver was 6.5 ps faster than its ref receiver at the first stage alone: a rising pin's
   crossing is the first stage's NMOS turning on, whose threshold spread a slow edge turns into time.
   Two first stages under one ramp differed by 2.8 ps sigma at N 1.5 µm and 1.3 ps at N 4 µm, and a
   longer channel was worse at the same area. The first stage is now N 4 / P 10 µm, 17 fF a
   pin (``runs/pfd_pins.md``).

Reference edge slowed by the receiver it drives
   With the larger receiver, the benches' reference through one kit inv_2 rose in 160 ps against
   110 ps on fdiv, and every sample's lock offset moved by about −10 ps (−12.1 ps at tt, −17.7 ps at
   ss). A receiver's delay from its input's crossing grows by 0.16 to 0.23 ps for each ps of input
   edge, so the pins' edges must match rather than the receiver be made insensitive. The reference
   is now two kit inv_2 in parallel (78 / 92 / 74 ps at tt / ss / ff), and the TSPC cell's output
   stage went from N 3 / P 6 to N 4 / P 8 µm, with the x flop's last stage scaled alike, which brought
   fdiv to 84 / 102 / 70 ps and the offset from the edges alone to +0.51 / +0.74 / −0.75 ps.

Kit inverter missing from the bench's cells
   A kit inv_4 in the pin sources' file made every bench that includes the file stop with an unknown
   subcircuit: ``signoff`` copies into each run only the kit cells named in the deck itself, not in
   its include files. The reference source uses two inv_2, which every deck names already.

Model bin rejected at −40 C
   A receiver stage of NMOS W 6 µm in two fingers stopped the ff run in the model's parameter check
   (u0 not positive at −40 C for the kit's 3 µm-finger bin). The stage uses 4 µm fingers, as the
   select does.

Reset pulse read on misaligned pins
   With the chip's sources the PFD window bench read its reset pulse at zero drive offset, where
   fdiv's source is 49 ps slower than at tt, and printed 413 ps at ss against the 400 ps row. The
   bench now times the pins in a first run and moves fdiv's drive by their difference, as the PFD
   and pump benches do, and reads 334 ps.

Scratch run in the wrong compatibility mode
   A copy of one sample's PFD deck, run by hand, read −2.45 ps where ``signoff`` had printed −7.74 ps.
   ``signoff`` runs ngspice in the hs a compatibility mode, which changes the mismatch draws; a
   ``.spiceinit`` with ``set ngbehavior=hsa`` in the copy's folder gives the same figure.

Pump and filter
---------------

Steering switches too small
   W=1 steering switches dropped 0.6 V at 66 µA on the PMOS side, so the UP source lost headroom. The
   switches were made low-Vt, W=8 for the PMOS (in its own well, tied to its source node) and W=4 for
   the NMOS, and are now W=4.5 and W=1.25 behind cascodes (below).

Output and dummy switches one gate apart
   Driving the output switches from ``upb`` and ``dn`` skewed UP against DN by one gate and gave about
   −176 ps of static phase error. UP is taken from ``up`` and DN from ``dnb`` through identical
   drivers, one gate to the output switch and two to the dummy switch. Since the layout, DN comes from
   ``dn`` through a local inverter, which keeps that structure (see Pump layout).

Switch pairs open on the edges
   Both switches of a pair were open during the edges, so the source drains floated and dumped charge
   into the output. The drivers are skewed so that the PMOS gates fall fast and rise slowly and the
   NMOS gates do the reverse.

Ringing in the measured current
   With an ideal source straight on the filter node, trapezoidal ringing corrupted the charge
   integral and a 50 ps maximum step gave errors of about 2×. The bench feeds the node through 100 Ω
   with a 20 ps maximum step, which agrees with 5 ps steps to 0.05 fC.

Follower offset at 1.25 V
   Regular-Vt PMOS loads in the NMOS half of the dummy follower put its input pair in triode at 1.25 V,
   with an 80 mV offset on the dummy. The loads are low-Vt.

Static phase error at 0.45 V
   After trim the static phase error is within 12 ps at 0.85 and 1.25 V but 28 to 68 ps at 0.45 V (pump
   bench, nominal, ss to ff), where the PMOS steering switch is weak and only one half of the
   complementary follower conducts. Wider PMOS switches and longer follower mirrors made it worse and
   were reverted. The row stays open.

Whole pulse lost at one output voltage
   Three ss mismatch samples read about −240 ps at 0.45 V or +150 ps at 1.25 V after trim, where the
   next codes read a few picoseconds (pump bench, extraction). The operating point had left one PFD
   flip-flop set, so the pump ran from time zero to the first clearing edge, and the dummy, held at
   0.31 V by that state, had not settled by the measured pair. 5 ps steps gave the same charge. The
   pump bench starts every run with both flip-flops and their slave latches clear through ``.ic``,
   and those samples read −11 to +8 ps at 0.45 V.

Pump current below the loop design point
   The pump took 22 µA from an ideal bench source and copied it three times, 66 µA. Fed from the bias
   block, whose ``iref_pump`` sits near 22 µA at tt, the sink is now 10 unit fingers against 3 in the
   reference diode, and Icp is 72.2 µA (pump bench, tt).

Output select too small
   With the calibration switches in the output path, a W=2 and W=4 select dropped 0.25 V at full Icp,
   and because the follower's input gates sit on ``core`` it took 2 ns to pass a static current. Both
   select switches are W=8 and W=16.

Follower half as comparator
   Taking the NMOS half of the dummy follower as the calibration comparator left the PMOS half alone
   on the dummy, 9 mV below ``core`` against 1 mV with both halves. The net charge per cycle then
   differed from the filter's at the same code by about 0.6 fC, three codes (scratch runs, tt). The
   comparator is its own NMOS-input stage, and the whole follower holds the dummy in both modes.

Integration of the long calibration runs
   With trapezoidal steps of 0.5 ns the calibration capacitor gained several times the charge per
   cycle of a 20 ps run, and the result moved with the step (scratch runs, tt). The pump benches
   integrate with gear, which stayed within 0.03 fC of 5 ps steps at 100 ps on the charge search at
   tt. At ss the same settings were 0.15 fC off (next entry).

Calibration decisions lost to coarse steps at ss
   At ss, 1.71 V and 125 °C the calibration comparator stayed low at all three codes it was given,
   and the capacitor fell by about 2 mV a cycle. Between pulse pairs it held within 10 µV, so
   leakage was not the cause. Gear at trtol=7 and 0.5 ns put 0.64 fC too much charge through the DN
   switch in every cycle, on the slow falling edge of its gate, where 10 ps steps gave the right
   figure (scratch runs, ss). The calibration bench now forces time points every 100 ps over each
   pulse pair with a grid source on its own resistor, searches at trtol=7 and decides at trtol=20,
   which keeps both within about 0.05 fC a cycle of 10 ps steps at ss. At tt the decisions on this
   grid still lost 0.7 fC in 8 of 64 cycles, where the PFD's pulse widths moved by 2 to 4 ps with the
   step placement, and a 25 ps grid brought that to 0.1 fC at 1.8 times the CPU (scratch runs, tt).
   The grid has since been dropped (below).

Zero-charge code read from the first pulse pair
   The calibration bench searched the trim on the window from 2.5 to 12.5 ns. At ss the pulse pair
   from the reference edge at 1 ns still drains through the bench's 100 Ω hold at 2.5 ns and added
   1.02 fC, so the search returned code 12 where the steady zero-charge code is 16.5 (scratch runs,
   ss). The window now holds the third pair whole (8.5 to 18.5 ns). The pump bench uses the same
   window for its own trim search.

Screening runs without the sign-off start-up file
   Scratch decks run without ``ngbehavior=hsa`` gave net charges 0.5 fC away from the bench on the
   same netlist. Screening runs now use the start-up file that the sign-off writes.

Trim far from static match
   The trim zeroes net charge, and the UP pulse carried 1.1 fC more than DN at matched currents
   (0.85 V, tt), so the search ended four codes below static match with the currents 8 to 9 % apart.
   The UP output switch's gate driver then pulled down with W=1 instead of W=2. Under the cascodes W=1
   left the UP pulse about 1 fC short, and the pull-down is W=2 again.

Static currents over the control range
   At a fixed code the DN current rises by 4.7 % from 0.45 to 1.25 V and the UP current falls by
   2.2 %, because the DN sink's drain sits at 0.37 V when the output is at 0.45 V and the UP source
   loses drain-source voltage as the output rises.
   Doubling every mirror's length made the UP side worse at 0.45 V (scratch run, tt). Both sources
   now have low-Vt cascodes, biased by diodes at a lower current density, and the UP source is W/L 91
   so that it stays saturated under its cascode at ss. In DC sweeps at code 13 the static spread over
   the range fell from about 5 % to 0.7 % at tt, 1.9 % at ss and 0.6 % at ff.

Trim range spent by UP mismatch
   With 10 mismatch samples at tt the UP current at 0.85 V spreads with a sigma of 5.4 µA against
   1.7 µA for DN, the search ends anywhere from code 10 to 31, and one sample runs out of range
   (35.4 ps after trim). The UP chain passes the reference through an NMOS copy and a PMOS diode
   before the source, so its mismatch adds up twice. The UP chain now has its own PMOS diode and
   source at four times the area, and over the first 5 samples at tt the UP sigma is 3.2 µA, the trim
   codes run from 7 to 18 and the static phase error stays within 12.9 ps.

Core swing behind the output select
   With the W=8 and W=16 output select, core rose 60 mV above out during an UP pulse at tt. pu follows
   core through the on switch, so its 110 fF hold capacitor took charge that depended on how long the
   pulse had run, and the net charge against PFD offset bent near zero (local gain 16 % low from 100 to
   200 ps). The select is W=32 and W=64, and core now moves by 15 to 20 mV.

Dummy drift during a single-sided pulse
   The follower cannot source a whole pump current quickly, so while only one side is on the dummy
   drifts by Icp times the offset over its capacitor (9 mV in 200 ps with 1 pF), and the next switch
   edge shares that difference with core. The dummy hold capacitor is 4 pF.

Saturated steering switches (dropped)
   Driving the switch gates between the supply and a bias level, so that the switches act as
   cascodes and their sources never move, left the UP switch half on for short pulses: its gate
   approached the bias level over about 300 ps, and the net charge at zero offset was 5 to 14 fC low
   (scratch runs, tt). Plain cascodes under full-swing switches replaced it.

Cascode drain without a capacitor
   With the steering switches straight on the cascodes' drains and no capacitor there, each UP gate
   edge pulled that node down by 0.23 V, the search ran out of range at code 0 and the static phase
   error was 74.5 ps (pump bench, tt). The 110 fF hold capacitor stays on pu, now the UP cascode's
   drain.

Trim step inside a bench run
   Stepping the trim code within one transient, to measure code 16 and the trimmed code in one run,
   kicked the UP mirror's gate through the trim sources' drain capacitance, and it took about 10 ns to
   settle. The pump bench holds one code for each run.

Narrow UP switch at 0.45 V (open)
   At ss the W=4.5 UP switch turns on slowly at 0.45 V, and the code-16 charge varies by 1.5 fC over
   the range, about 25 ps after trim. W=9, with a W=4 pull-down to keep the trim near static match,
   brought ss to 11.6 ps but ff to 28.5 ps, and it steepened the net charge near zero offset (local
   gain 21 % high at tt against 9 % with W=4.5). The narrow switch stays, and the static phase error
   row stays open at ss.

Pump bench search in five runs
   The binary trim search spent five 5 ns runs on every sample, and the pump bench took 2.2 CPU minutes a
   sample at tt. The code-16 runs now come first, and their charge carried to mid-supply gives the first
   guess. The search then closes a bracket on the two codes either side of zero, in two runs in every
   case tried, and keeps the binary search's rule for the last step. The codes and every figure came out
   equal at tt, ss and ff and on nine samples, and a sample takes 20 % fewer Newton iterations (1.65 CPU
   minutes at tt).

Static currents on coarse steps
   Reading the static currents in a run of their own at trtol=20 moved the static mismatch by 0.14 % at
   0.45 V (scratch bench, tt), because the currents are still settling when they are read. They stay in
   the trimmed run at trtol=3. Setting ``option trtol`` after a ``stop`` does not reach the resumed run,
   so one run cannot take fine steps over the pair and coarse ones after it.

Forced time points on the calibration runs (dropped)
   Each corner of the grid source is a breakpoint, where ngspice restarts at first order with a step
   a tenth of the one before, so the grid set the error over the pulses rather than removing it. At
   tt and code 12 the capacitor moved by −0.095 mV a cycle with 4 ps steps, and by −0.17, −0.08 and
   +0.30 mV on 25, 12.5 and 50 ps grids. Gear at trtol=3 on its own steps came to −0.12 mV at about
   the 25 ps grid's cost, needs no window placed for each corner, and is what both calibration runs
   now use (scratch runs, tt, ten cycles each).

UP flip-flop set by a long step
   The calibration bench's decision at tt moved the capacitor by 0.69 V at one code. A 0.28 ns step
   onto the reference source's corner left the PFD's UP output high with no clock edge and DN low,
   and UP ran for the whole next cycle (scratch rerun of the decision, tt). The bench now keeps steps
   to 0.2 ns, reads the capacitor before every reference edge, and prints no figure where it moved by
   more than 20 mV in one cycle.

Calibration path off the output path at ff (open)
   Read from the decisions' capacitor moves, the calibration capacitor holds still at a code 0.5
   below the filter's zero-charge code at tt and ss and 1.0 below it at ff, so the flip lies 1.07
   codes from the zero-charge code at ff (pump_cal bench). The calibration select and its 0.5 pF
   capacitor take more UP charge a cycle than the output select on the held output at the same code.
   The cause was not traced yet.

Calibration bench's cost (open)
   A reference cycle costs about 6 s of CPU at trtol=3, and half of its time points follow the PFD's
   lock-window delay chains after both reference edges. Two decisions of 64 cycles therefore take
   about 13 minutes a corner, and a third, where the first two agree, 6.5 more (13.8 minutes at tt and
   19.7 at ss, pump_cal bench), against 7 aimed at.

Cascodes out of saturation at ss (open)
   The netlist said that both cascodes stay saturated at 0.45 and 1.25 V with a 1.71 V supply. DC
   points at ss show the DN cascode with 84 mV across it against its 192 mV saturation voltage at
   0.45 V, and the UP cascode with 140 mV against 219 mV at 1.25 V, because the switches' source nodes
   nd and pu follow the output (``runs/pump_cascodes.md``, schematic, code 16). The comment now gives
   these figures. Headroom for both cascodes at ss needs a change in the pump core.

Branch cascodes after the switches drain their own source (open)
   With the switches on the sources' drains and a cascode in each branch after its switch, the
   switches' terminals stay still over the range, but each cascode keeps conducting after its switch
   opens until it has pulled its own source down far enough to turn off. That charge reaches core as
   a tail, and the next pulse charges the node back: +5.9 fC a cycle with W 128 L 0.5 µm UP cascodes
   and +12.1 fC with W 256 L 1 µm, against 21 fC in a pulse (ideal pulses, tt, schematic;
   ``runs/pump_rebuild.md``, attempt 1). The pump bench's trim then ran out at code 0. Not kept; a
   cascode turned off by its own gate with its switch is the next step.

Switch thresholds away from the gates' crossing (open)
   With one cascode on each source, one amplifier and both cascodes saturated at ss, output and
   dummy gates that cross near mid-supply still leave both DN switches off for 25 to 40 ps on each
   edge at 1.25 V, where nd sits at 0.98 V and the switch turns on near a 1.4 V gate. The net
   charge's tilt changed sign and stayed about 30 ps at ss (−11.9 / +3.1 / +33.5 ps at 0.45 / 0.85 /
   1.25 V, pump bench on the schematic, nominal; ``runs/pump_rebuild.md``, attempt 2). A dummy gate
   from a skewed inverter made it worse (attempt 3). Not kept.

Rebuilt core's balance lost on the band layout (open)
   The fourth attempt, whose cascodes steer at their gates, meets the static phase error on its
   schematic (1.74 to 9.76 ps over ten samples at tt, ss and ff). Drawn by the present band script it
   passed DRC and LVS, but its wire put 50 fF on each UP cascode gate against 25 fF on each DN one and
   229 fF on ps, and the pump bench's trim ran to code 1 at tt and code 0 at ss on that extraction
   (``runs/pump_rebuild.md``, attempt 4). The core waits for a layout with the two sides' driver nets
   drawn alike.

Divider
-------

DC input through source followers
   With source followers level-shifting the tank, whose common mode is at vdda, onto the clock
   pairs, the tail node sat at 0.1 to 0.2 V and the latch swing collapsed to 0.16 V at ss, so the cell
   stopped dividing. The tank is AC-coupled through 160 fF MIM capacitors onto a bias near 0.6 of
   vddd, with a wider bias diode (W=4, L=0.25).

CML-to-CMOS stage too small
   With a W=2 PMOS mirror and a W=4 input pair, the mirror node sat near 0.6 V, the output stayed
   between 0.45 and 0.8 V and ``out`` never rose. The pair is W=5 and the mirror W=6.

Single-ended NOR lost to its reference
   With the reference device as wide as each input, two low inputs in parallel carried more current
   than the reference, and the X master stuck in the X=Z=0 state at tt and ff, helped by a weak W=2
   hold pair. The reference device is 2.5 times wider, the swing 0.7 V (2.2 kΩ loads) and the hold
   pair W=5.

Window search floor
   With the early search floor at −1 ns, every probe of the modulus window passed down to −0.86 ns,
   so the early edge was only a bound. The floor is −3 ns, and probes still pass at −2.73 ns, so the
   early edge remains a bound (divider bench, ss and ff).

Modulus sweep started inside the start-up
   Starting the modulus sweep at the first divided edge after 2 ns, to save run time, counted 16.36
   and 16.60 input cycles for modulus 16 at ss with −40 °C, because that edge still belonged to the
   divider's start-up. The sweep starts after 5 ns again.

Operating point at ff, 1.71 V and 125 °C (open)
   The divider bench's operating point failed gmin and source stepping at this crossing, and the
   transient operating point was stopped after 9 minutes of CPU. The cause, circuit or solver, is not
   known yet.

Loop bench
----------

Tuning-line ripple
   The open-loop preset run of the whole netlist predicted about 1100 ppm less frequency at a given
   vctrl than the closed loop then ran at (loop bench, tt). The varactor pairs pump second-harmonic
   current into their common control node, and behind the loop filter's 0.5 pF alone that node
   rippled 19 mV and ran the tank 233 ppm faster than with vctrl held by a source (scratch deck, tt,
   band 9, 0.9 V). The varactors now sit behind the oscillator's own 5 kΩ feed with no MIM, which
   leaves 29 mV of ripple and 234 ppm at tt (osc bench, band 9, 0.85 V); the osc bench's tuning
   curves include that offset.

   The rest of the difference came from the bench, not the design. The whole transistor loop at tt,
   run from commit b99c38c for 4 µs, settled at vctrl 0.8955 V against the preset run's 0.8966 V,
   43 ppm apart, with 3.07 ppm over its last microsecond. Its mean step was 6.88 ps against the
   preset run's 6.87 ps, so both see the same trapezoidal slowing of the tank. There is no offset of
   1000 ppm between the open-loop preset and the closed loop in the present design.

Operating point at ff
   At ff the whole-netlist operating point under the ``.ic`` tank kick failed both gmin and source
   stepping, and ngspice's transient operating point then ran for over 30 minutes without an answer.
   A 1 GΩ shunt on every node (``option rshunt=1e9``) lets source stepping converge in 15 s; it
   moves the loop filter by under 0.1 mV over a 4 µs run.

Ten-cycle correction swamped by the start-up
   The first ten-cycle run started with the reference 200 ps ahead and judged the correction by the
   change of vctrl. The operating point and the tank kick dump charge into the filter, and vctrl
   rose 7 mV while the divided clock ran 92 ps early, which reads as a correction of the wrong sign
   (loop run 1). The modulator's own phase spread of several oscillator periods also swamps a
   200 ps offset in ten cycles. The bench then ran the ten cycles twice, with the reference 200 ps
   ahead and 200 ps behind, and judged the sign of the difference, in which the shared start-up
   transient cancels (loop run 3: +18.2 mV for 382 ps more lag). With vctrl held through the tank's
   start-up and a stretch of moduli whose phase averages out (below), one run with the reference
   200 ps ahead shows the sign, and the second run is no longer made.

First ten cycles all at modulus 24
   At fraction 1/512 the modulator's first carries come only after about 13 cycles from reset, so the
   first ten-cycle run counted 24 in every cycle and showed nothing of the modulus changes. The
   co-simulation wrapper steps the modulator as reset releases, and the counts vary between 22 and
   26, each equal to the model's modulus. With 14 steps the ten cycles after the hold count
   25 22 25 24 25 22 26 22 26 22, whose phase about the mean spacing averages +0.1 period, so that
   the divided clock lags by the 200 ps step on average and the correction's sign is set by it. With
   40 steps the same cycles averaged −0.9 period, which swamped the step.

Tank start-up pulled vctrl down
   In the whole loop from commit b99c38c, vctrl fell 48 mV in the first 50 ns while the tank's swing
   built up and the varactors drew charge through the tuning input, and the loop then rang for 2 µs
   (+685 ppm at 0.6 µs, −163 ppm at 1.4 µs). Every loop run now holds vctrl at the preset through a kit
   transmission gate from a bench source for the first 10 ns, so that only the 200 ps step remains.
   A W=1 gate could not supply the charge, and vctrl fell about 140 mV during a 6 ns hold (ten-cycle
   run, tt). With a W=30 gate and a 10 ns hold, C1 moves by 0.1 mV before the gate opens.

Preset window during the tank's start-up
   After the ``.ic`` kick the tank's frequency still falls by about 190 ppm over the first 9 ns at a
   held vctrl (2401.87 MHz from 4 to 6 ns, 2401.42 MHz from 12 to 14 ns, tt). A window from 4 ns put
   the preset 2 mV low. The first window starts at 9 ns. Each plateau reads the frequency against
   the mean of vtune over the same edges, because vtune follows vctrl's step through 5 kΩ and about
   1.5 pF and is still moving in the second window.

Settling run's cost
   With the d_osc kept digital, the settling run still took about 120 Newton iterations a nanosecond at
   about 3.5 ms each, which extrapolates to about 30 minutes of CPU for 4 µs (tt). Running the d_osc at
   1/16 and 1/64 of the output frequency changed nothing, nor did a triangle oscillator with a
   comparator. A single adc_bridge on the static reset line doubled the iterations of the transistor
   part alone (from 55 to 112 a nanosecond, scratch deck, 60 ns), so any XSPICE event node in the deck
   costs that much. The settling run now has no event node. The oscillator is an analog integrator of
   its fitted line against vtune, and the divider steps through the bit-exact modulator model's moduli
   from a table, which took 0.24 s of CPU a nanosecond (tt, 300 ns). A maximum step of 1 ns instead of
   100 ps let the solver step past the start of a divided edge and misplace it by up to 312 ps, which
   the bench catches, so the step stays at 100 ps.

Preset run without the modulator
   With the modulus tied to 24 and no XSPICE event node, the preset run took 40 % less CPU, but its
   mean step grew from about 6.8 to 7.8 ps. The tank's trapezoidal slowing grew with it, and the run read
   180 ppm less frequency at the same vtune (2400.97 against 2401.41 MHz near 0.899 V, tt), a preset
   that the closed runs, which keep the modulator, would not share. The preset run keeps the modulator.

Settling run's oscillator kept from oscillating
   The oscillator in the settling run is there only for its tuning input. With its bias current cut,
   the reworked oscillator's varactor taps, which now come from its own mirrors, would lose their
   bias. Both tank nodes are instead tied to one net, so the pair cannot oscillate while its
   mirrors, taps and varactors sit at their operating point.

Lock wander in the settling run
   With the 68 pF, 17.5 kΩ and 1 pF filter and the 5 kΩ tuning input, the 1 µs mean frequency of the
   settling run wanders by tens of ppm from window to window in lock (−25 to +8 ppm at tt before the
   oscillator and pump repairs, −25 to +39 ppm after them), where the plan expects about 1 ppm rms.
   lock_typical then reads 7.95 ppm before the repairs and 19.6 ppm after them (loop runs 9 and 10).
   The loop's phase error averaged over 20 cycles moves by about ±20 ps. Two suspects were the fdiv
   buffer's delay into the PFD and the pump's bend and mismatch. A scratch deck of the settling run's
   bias, PFD, pump, filter and fdiv buffer at tt, with the divided ramp placed −2 to +2 ns from the
   reference in one transient, gave a buffer delay of 210.70 to 210.79 ps at every offset, so the
   buffer's delay does not move with the PFD's state, and the 40 ps read earlier from the loop's records
   is not the buffer's own delay. The divider's edge moved by 2.0 ps with the modulus and now moves by 0.7 ps
   (runs/divider.md), and the pump's gain bend fell from 16.8 to 9.0 % at tt (runs/pump_gain.md). The
   wander has not been measured again since those changes.

Settling run's time points
   The settling run takes about 128 time points a reference cycle (tt, 300 ns of the CI deck). About 75
   sit at the 100 ps step limit between edges and the rest crowd round the four clock edges, since the
   falling edges of the reference and the divided clock cost as many points as the rising ones. Each
   point takes about 5.3 Newton iterations at 3.4 ms, most of it in the PFD's 340 transistors, so the
   4 µs run costs about 22 CPU minutes whatever else changes. A 250 ps limit saved 20 % of the CPU but
   moved divided edges by up to 75 ps in the first 200 ns. Gear integration took 64 % more CPU. Device
   bypass saved 26 % but moved divided edges by 21 ps and the output phase by 0.034 cycles in 200 ns.
   None was kept. At the 100 ps limit most of the edge error comes from the PFD's own gates (below).
   Above it the solver also steps across the divided clock's ramp, one output cycle wide in the phase
   domain.

Phase detector edges in the settling run
   The settling run's result moves with its step. Over the first 300 ns of the tt deck, halving the
   limit from 100 to 50 ps moved divided edges by up to 18 ps and the output phase by 12 ps. The
   gates carry the error, not the behavioural models. The delay from the divider model's edge to the
   buffered fdiv spread over 30 ps at the 100 ps limit and 7 ps at 50 ps, and against a run on a 5 ps
   grid the 100 ps run had the PFD's UP and DN rising 43 to 57 ps late and the net UP−DN width 12 to
   17 ps too wide, about 1 fC of pump charge a cycle. ngspice's truncation check let those gates switch
   within one or two 70 ps steps. It scales its tolerance for each capacitance with the larger of the
   charge and chgtol (10 fC), and a kit gate's node holds only a few fC.

   Copies of 58 nodes on the PFD's ref and fdiv paths, each on 1 pF and gated to windows of about
   1.7 ns round each rising edge, brought the edges within 1.2 to 1.8 ps of the 5 ps grid and the net
   width within 0.8 ps (36 ns, trtol 7). They do not let the step grow, though. With a longer limit the
   solver steps across the divided ramp in one step and the check accepts it. The fdiv delay then
   spread over 78 ps (1 ns limit, trtol 7), 68 ps (200 ps, trtol 20) and 433 ps (1 ns, trtol 20). A
   sine gated round each divided edge was aliased by the long steps before it. A Gaussian of the
   divided phase and a slower RC before the fdiv buffer did not hold the edge either, and break points
   every 250 ps round each reference edge held it (13 ps) but took 14 % more CPU than the present run.
   At the 100 ps limit the copies cost more over the whole tt run than halving the step (41.8 against
   28.1 CPU minutes) and ended within 0.86 ppm of it. The bench keeps the 100 ps limit without them
   (``--settle-sense`` turns them on), and its lock figure carries the step error. Over the whole 4 µs
   at tt that error is 7 ppm: 9.44 ppm at the 100 ps limit against 2.39 ppm at 50 ps.

Settling run over the bench's time at ff
   At ff the settling run took 37.2 CPU minutes (the bench's deck run alone, after the bench had
   spent about 8 minutes on its model part and preset run), against 22.4 at tt, so the bench passes
   its 40 minutes before the run ends. Its lock figure at ff, 6.86 ppm, comes from that run outside
   the bench. No setting of the step that keeps the run's accuracy made it shorter (above).

Lock figure set by the bench's start
   The settling run started 200 ps from lock and read the mean frequency over the last 1 µs of 4 µs.
   With the zero at 134 kHz the linear loop alone leaves −13.7 ppm in the window that ends at 2 µs and
   −2.8 ppm at 4 µs, and the 100 ps step added about 7 ppm, so the figure measured the start and the
   step rather than the circuit, and the ff run reached the bench's 70-minute time-out. The settling
   run now starts in steady state: C1, C2 and vtune at the preset vctrl, the modulator past its first
   outputs, and the reference at the deck's own zero-charge lag, found from two short open-loop runs of
   the same deck. Lock is read over 0.2 to 1.2 µs, and a 200 ps reference step follows for the
   comparison, in a run of 2.5 µs.

Start transient at the open-loop zero
   A loop started at the lag that nets no charge still leaves a transient in the lock window, because
   its filter starts at rest while the modulator's last few charges would have left it ringing. The
   window reads the start phase at about 0.5 ppm a ps. On the model with a linear pump the figure from
   that start ranged over the modulator's starting output with a median of 4.4 ppm, and when the zero
   of the open-loop runs was moved to the cycles before the step by the modulator's mean phase alone, a
   pump with 10 % mismatch or a 20 ps dead zone read up to 25 ppm. The zero is now moved by the model's
   own pump curve, from its zero over the open-loop runs' cycles to its exact zero over the cycles
   before the step, and the settling run's modulator starts at output 1080, from which the model reads
   within 1.8 ppm over Kv × 0.8 and × 1.25, the filter at tt and ff, and those pumps. The model's
   figure from the same start is printed beside the lock figure.

Open-loop trials far from the zero
   The modulator's phase averaged over the 24 cycles that the open-loop runs first read can lie 480 ps
   from its long mean (from output 600), so fixed trial lags of ±40 ps missed the zero by ten spans. The
   trials now sit ±40 ps about the lag that cancels the modulator's mean phase over their own cycles.

Hold gate's charge in the settling run
   The settling run held vctrl through a kit transmission gate (30 µm devices) for its first 10 ns, like
   the whole-netlist runs, whose tank pulls vctrl as its swing builds up. The settling deck's tank does
   not oscillate, and the gate's channel and overlap charge kicked vctrl by −9.3 mV as it opened (ff,
   loop run 21), about 20 fC, which leaves roughly 9 ppm of frequency for the loop to take out during
   the lock window. The settling deck now starts without the hold, and vctrl stays at its preset until
   the first divided edge. The ten-cycle run keeps its hold.

Settling run's step at the new start
   From the steady start, halving the step from 100 to 50 ps moved the lock figure at tt from −4.70 to
   +5.95 ppm and agreement_pct from 16.94 to 6.45 %, and moved the deck's own zero-charge lag by 37 ps
   (loop run 20 and its half-step run). The figures at 100 ps are therefore not converged, and a step at
   which they are has not been found within the bench's CPU share.

Operating point of the ff preset run
   In the CI run of commit 8fa42b6 the loop bench at ff stopped in its preset run: gmin and source
   stepping both failed under the tank kick, with a singular matrix at a PFD flip-flop's body node. The
   bias block and the divider's TSPC output stages both changed in the same commit range. A copy of
   that deck with the divider bench's initial conditions on every divider flop added converged by
   source stepping. Every whole-netlist run of the loop bench now sets the divider's flops with its
   tank kick.

Model
-----

Pump charge lost near zero offset
   The first pump-curve run let ngspice take steps up to 200 ps and then 50 ps. The net charge near
   zero offset came out 1.5 to 3 fC away from a run at a fixed 20 ps step, which is 20 to 40 ps of
   phase at 70 µA, and the net PFD width at 48 ps read 76 ps. A 250 ps limit at reltol 1e-4 stayed
   within 0.2 fC of the 20 ps run at 60 % of its CPU. The deck now runs on a switched time-step grid
   (below).

First oscillator run of a deck off by 0.4 %
   In a deck that steps through bands with ``alter``, the first transient gave band 6 at 0.45 V as
   2.4278 GHz and a repeat of the same setting later in the deck 2.4184 GHz, which made Kv at the low
   end read 3.6 MHz/V (tt). The cause was not found. The bench runs the first setting twice and keeps
   the second.

Tank kick left the varactors drifting
   An ``.ic`` of 0.15 V a side set a large coil current, the swing overshot to 2.2 V, and the charge
   that the varactor coupling capacitors took then leaked away through their 40 kΩ feeds, so the
   frequency was still moving by 0.15 % at 5 ns. A kick of 25 mV a side, about the coil current of the
   running swing, settles within 0.05 % in 1.5 ns.

Pump gain higher near zero offset
   The measured curve at 0.85 V has a slope of about 82 µA within ±30 ps but 57 to 64 µA beyond
   500 ps (tt, trim code 12). Through the cycle model this bend folds the modulator's noise, and the
   1 µs mean frequency in lock wanders by 6.3 ppm rms, against 1.1 ppm with a straight 63 µA curve
   (model bench, tt). Settling is taken with the quantization removed, so the row does not see this,
   but the lock flag and the jitter do. It is left with the pump.

Pump deck's cost
   At reltol 1e-4 the pump deck took 7.5 CPU minutes at tt, and 45 % of its time points sat in the
   2.5 ns after each falling clock edge, where the pump carries no current. A fixed 20 ps step at
   reltol 1e-3 was as accurate at 60 % of the CPU, and a 40 ps step three times less accurate. The deck
   now runs at reltol 1e-3 with KLU and a 250 ps limit, and an 8 GHz sine on a capacitor of its own,
   switched on from 0.1 ns before each cycle's first rising edge to 1.3 ns after its second, holds the
   steps near 16 ps while the pump switches. Against a 10 ps fixed step the middle curve is within
   0.08 fC rms (0.11 fC before), and the deck takes 2.3 CPU minutes at tt. A PWL grid of the same
   density was worse, because ngspice cuts the step and drops to first order at every PWL corner. The
   first cycle after the operating point nets 0.046 fC more than the second (tt, code 16). The trim
   trials, which read charges near zero, keep their settling cycle, while the curves start on their
   first offset of −1.5 ns, where that is 0.04 % of the charge. The ends of the control range run only
   the four offsets that their slope fit reads.

Fraction sweep in Python
   The fraction sweep stepped 18 fractions in both modes through the modulator and the cycle loop,
   7.2 million cycles of scalar Python, 1.6 CPU minutes a corner. Both loops now run in C
   (``model/native.c``), built with cc and no fused multiply-add so that every sum rounds as in Python,
   and give the same outputs bit for bit in 0.1 minutes.

Trim code five codes from the pump bench's
   At ss the model bench's search ended at code 8 or 9 and the pump bench's at 13. Both read the net
   charge of a pulse pair, and the difference is about 1.2 fC at any code. With the pump bench's
   integration (gear, trtol=3, 100 ps) the model deck reads code 9 within 0.15 fC of its own figure,
   and loading the unused bias outputs changes nothing, but taking off the 4 fF wire capacitors on
   up, upb, dn and dnb moves the charge at code 9 from 0.00 to −1.18 fC. The top level carries those
   wires, so the model deck's code is the one the loop needs and the pump bench, which has none,
   trims about five codes high at ss. The two searches then differed also in their last step: the
   pump bench took the neighbour whose charge was smaller, while the model bench, like the
   calibration's comparator of that time, kept the highest code whose charge was not positive. Both
   now end by pump_trim's nearest-code rule ("Trim search ends below the nearest code", under Logic).

Logic
-----

The logic runs in the reference domain apart from the modulator, the fdiv side of the counter and the
word handshake. Its bench closes the loop around a behavioural model in Python (``model/behaviour.py``)
whose parameters come from the oscillator and pump benches at each corner (``tests/cases/logic_*.json``,
written by ``scripts/logic_corners.py``). Figures below come from that model, not from transistors.

Port named ref
   ``ref`` is a SystemVerilog keyword, so the reference clock port of ``synth_logic`` is ``ref_clk``.

Register writes lost after reset
   The first CONTROL and FREQ writes of the bench came one cycle after rst_n rose, while the
   two-flop reset release still held the registers, and were dropped (logic bench, illegal_words and
   control_overrides failed). The release is kept, and the register port takes writes from the
   third ref edge after rst_n rises, which the bench now waits for.

Bank search left a band 0.74 % off
   The first bank search compared the count at the two ends of each 160-cycle window with 161 and
   159. A window reads 160 for any ratio within 0.63 % of the target, so the SAR treated a band that
   was up to 0.63 % fast as slow, and the last window moved only beyond two counts (logic bench,
   bank_search_sweep_tt: word 25.0 ended on band 6 at −0.74 % with band 5 at +0.24 %, and 24.5 on
   band 8 at −0.65 %). The search now fits the count's slope over every cycle of the window with two
   running sums, and the last window moves one band when the fit is more than 0.5 % off. Over ten
   words from 24.0 to 25.0 every band then sits within 0.5 % of the target at vmid. A window in which
   the count crosses no boundary still reads exactly the target, so near a tie the SAR can end one
   band away and the last window may leave it there. In a scratch run of the sweep that began at
   25.0, the word 24.0 ended on band 9 at +0.50 % against band 10 at −0.41 %.

Trim search tie at the zero-charge code
   With the model's zero-charge point put exactly on the pump bench's code, the charge at that code
   was a rounding residue and the last SAR decision fell on its sign (ff: 12 against the bench's 13).
   The model now takes the crossing and the charge per code from the bench's own search trials:
   13.50 at tt, 13.90 at ss and 12.71 at ff.

Trim search ends below the nearest code
   The SAR keeps the highest code whose net charge is not positive, so when the zero-charge point sits
   in the upper half of a code it ends one below the code the pump bench picks (ss 13 against 14, ff
   12 against 13). That is within the one code the bench allows. The comparator gives only the sign
   of the charge, so the logic could not choose the nearer of two codes as the bench does from the
   charge itself, and the residue after trim was up to one step rather than the half step of the plan.
   Each decision now integrates its first half of the comparison's cycles at the trial code and its
   second half at the code below, so the sign tells on which side of the two codes' midpoint the zero
   charge lies, and the SAR ends at the nearest code in the same 75 cycles a bit. The logic bench's
   cases trim_nearest_below and trim_nearest_above put the zero charge at 13.3 and 13.7 codes and end
   at 13 and 14; the old RTL ended the second at 13. The pump bench and the model's pump deck take the
   higher of the two neighbouring codes unless the sum of their charges is positive, which is the same
   rule read from the charges.

Slow bench from threaded numpy
   The first closed-loop case ran 12 minutes of CPU without finishing, at 126 % of one core: numpy
   inside the simulator started its BLAS threads for the matrix exponentials. The model now steps
   the filter exactly through its eigen-decomposition, and the bench sets one BLAS thread. A
   start-up case takes about 8 s.

Dead-pump bound depends on the phase at close
   The window passes a pulse up to 1.5 ns less the 200 ps reset, so a dead pump's phase must drift
   2.6 ns to cross the window from one edge to the other. Within 1024 cycles that is only certain
   above 254 ppm. The plan's figure of about 150 ppm holds for a start near zero phase. The cases at
   200 and 900 ppm keep lock low with the phase that the model reaches at close, and the 200 ppm case
   would not catch a pump that closed within about 0.25 ns of the early edge (worked out by hand, not
   run).

Settling at ss
   From a 0.75 % start at ss, fraction 1/512, the model's 1 µs mean frequency with the quantization
   removed stays within 1 ppm from 10.3 µs after close, and lock rises 0.9 µs later (logic bench,
   lock_after_settling_ss). The quantization is removed by a twin of the loop whose divider counts
   the exact mean modulus. The plan budgets 8 µs for pull-in and settling. The model's filter at ss
   takes the design values with resistors 18 % and capacitors 11 % high, which is an assumption, so
   the model bench must confirm the figure. The same run gives 3.8 ppm rms of modulator wander in the
   1 µs mean, against 0.7 to 1.1 ppm in the plan.

Modulator missed 125 MHz at the slow corner
   The first run of the OpenROAD flow (RTL of commit 82d3243, slow Liberty at 1.60 V and 100 °C,
   5 % derate) left −3.94 ns of setup slack after global routing. The worst paths were each stage's
   own loop, from the stored error and term through the three-operand sum to the next term. The term
   was negated with a carry chain after the sum, and the clip waited for the sum's top 13 bits. The
   term is now kept as a value and a carry, so that negation is an inversion here and a carry-in to
   the next sum. Each sum is one carry-save stage with the carry-in in the free low bit, then one
   carry chain. The two clip flags come from the carry-save form itself and need only the carry into
   bit 7. The output sums are formed with and without stage 3's carry, which then only selects. The
   modulator testbench still matches the Python model on every output.

Bank search and lock detector arithmetic
   The same run showed the bank search's fit, a constant multiply, a subtraction and three
   comparisons in the deciding cycle, at −3.75 ns, and the lock detector's two chained subtractions
   ahead of its anchor. A first fix added a cycle for the advance and two for the fit. That moved
   every decision three cycles later, and bank_search_sweep_tt's last word then stayed on band 7 at
   +0.70 % where it had moved to band 8. With fdiv near ref, a 160-cycle window sees about one count
   boundary for 0.6 % of error, so where the boundary falls in the window sets the fit. Both blocks
   now keep every decision on its original cycle. The counter gives the fdiv edges of each ref cycle
   (at most seven), from a Gray decode written as four levels of XOR, where the first form had been
   mapped as a chain of nine. The fit, summed by parts, is the sum of
   each cycle's edges times k (160 − k), with the weight kept by its own increments, into three
   accumulators that start at each threshold's negative, so the deciding cycle needs only a sign.
   The lock detector adds the edges less one to its difference, with every possible sum formed
   ahead, and compares the difference for equality with the anchor's neighbours, loaded with it.
   Testbenches run against the earlier RTL over a sweep of frequency ratios, with and without the
   count wrapping, gave the same fit and band at every decision and the same lock flag on every
   cycle, and the logic bench's log in the CI run of b85112c matches that of 73f07b5 to the
   picosecond, apart from file paths and wall times.

Last window moved a band that sat on the target
   With the bank widened for its ends, bank_search_sweep_tt ended 24.125 on band 9 at −0.80 %, where
   band 8 sat at +0.18 % (logic bench). Such an offset moves fdiv by 0.3 of a count over the
   160-cycle window, so the count steps at most once there, and the fit of a single step reads 0 to
   0.94 % by where it falls. The last window read band 8 beyond 0.5 % and moved it. The bank's change
   only moved the words onto such a tie. At ss the same move at word 25.0 left band 1 at −1.00 % where
   band 0 sat at +0.24 %, and with settling counted from the logic's Close, 896 cycles after rst_n
   rises, the model bench read 20.26 µs at ss against 20 µs. The logic bench's case with the divided
   clock's phase at the last window in eight steps moved band 0 in two of them and read 19.83 µs at
   worst on the project's ss table, under 20 µs but 0.3 µs from where a fitted table of the same
   corner had put it. A longer last window could not help: about 500 cycles resolve 0.5 %, and
   they would have pushed settling past 20 µs at ss.

   Fix: while pre is high the modulator runs at the word plus a sixteenth, so fdiv runs at 16/17 of
   ref at the target and the count steps about nine times a window at every band near it. The fit
   then reads within 0.11 % (model/search.py, over offsets within a band step and 32 phases). The
   last window compares the final band's reading with that of the band one code higher, which the
   SAR always read slow last, and keeps the nearer. The model bench settles from half the largest
   step plus that error (0.77 % at ss), 16.92 / 19.54 / 14.61 µs at tt / ss / ff, and the phase case
   reads 19.10 µs at worst with band 0 kept at every phase (both in the CI run of 18fcad2 on a clean
   clone). Every sweep word at tt, ss and ff then
   ends on its nearest band but 24.625 at ss, a tie within 0.03 %. Two logic cases that expected the
   written word in the modulator at every moment now accept the search word while pre is high.

Noise and spurs
---------------

Whole divider in the kick run
   The first impulse-sensitivity run carried the whole divider, the PFD and the output buffer on the
   tank and took about 23 ms a time point at ss, so its 420 ns would have cost 80 minutes. The kick
   run now loads the tank with the next stages' input pairs only (0.9 ms a point, 51 s at ss). The
   gates' edge rates come from a separate short run of the kit cells of the reference path and the
   last divider cell.

PFD cell in the edge run
   The pfd cell cost 10 ms a time point in the edge-rate run, 44 s for 24 ns. Its reference path is
   instantiated from the same kit cells (nand2_1, inv_2, mux2_1 into dfrtp_1), which takes 11 s.

Oscillator that started in the noise deck
   The first noise deck ran its edge transient with the free oscillator of the tuning-line circuit in
   the same netlist, which then oscillated and took 2 minutes. The transient moved to its own deck.
   The same deck had no AC value on the noise input sources, so every .noise aborted. Every analysis
   now names one dummy source with an AC value and reads only the output noise.

Line read low by one bin
   Where no line stands out, the spur figure falls back to the strongest level in band. Taken as one
   bin of the Blackman-Harris spectrum, a known line of 1 mrad read 3.7 dB low. The fallback sums the
   power of a main lobe, as the line finder does, and reads the known line within 0.5 dB.

Time-variant share from a difference of sequences
   The time-variant share of the modulator's jitter was first taken from the difference between the
   default sequence and a plain MASH-111 at the same fraction. It gave 1.2 ps, more than the whole
   modulator's 0.86 ps, because the two sequences decorrelate within a few cycles. The share is now the
   quadrature difference of their integrated jitters (0.15 ps in the model bench at ss).

Per-cycle loop too slow for the sweep
   The model's per-cycle loop takes 246 us a cycle, so the fraction sweep of 36 records would take
   about 17 minutes a corner. The sweep uses a loop stepped once a cycle with the pump curve kept
   nonlinear and the timing to first order. It takes 5.3 us a cycle and its PFD offsets agree with the
   per-cycle model within 0.25 ps with UP and DN 8 % apart (tests/test_spurs.py holds 1 ps).

Jitter and spurs set by the pump's bend
   With the pump as first built, the model bench at ss gives 5.44 ps of jitter and a -26.9 dBc
   fractional line, and 5.1 ps of that jitter is the pump's nonlinearity. The measured charge curve
   has a slope of 69 uA within 30 ps of zero and 45 uA beyond 200 ps, on top of 18 % between its
   ends, and the modulator spreads the PFD offset over about +-0.8 ns. The same cycle model with a
   straight pump whose UP and DN differ by 4 % gives 0.8 ps and -47.4 dBc, and by 2 % gives 0.4 ps
   and -53.5 dBc, so the rows need the pump's gain flat within a few per cent over +-1 ns. The
   oscillator's tail path (1.6 ps at ss) is the next largest term (design review L4).

Pump layout
-----------

The pump is drawn by ``layout/pump.tcl`` from the kit's device generators, one band of devices above
another, each band with metal2 tracks below and above it that run to metal3 trunks at the left.
``doc/pump_layout.png`` is drawn from the built GDS by ``scripts/plot_layout.py``. The figures below
come from the extracted layout unless said otherwise.

Gate contacts of the short switches too close
   The output and calibration select switches (L=0.15, 8 and 16 fingers) were first drawn with every
   gate contact on top, 0.19 µm apart, which broke poly.2 and li.3 at 44 places. Gates shorter than
   0.26 µm are now drawn at the finger pitch of a 0.26 µm gate, through the generator's min_effl.

Metal3 landing beside a MIM capacitor
   The top plate's via down to metal3 first landed 0.54 µm below the bottom plate, which broke
   capm.2b_a (1.2 µm in KLayout) and capm.11 (1.34 µm in Magic). It now lands 1.6 µm below.

Short trunks and lone vias below the metal3 area
   Trunks of unused ports, and a lone via2 on a local net with a track on one side only, were under
   the 0.24 µm² of met3.6. Trunks are at least 0.5 µm long, and a local net gets a via2 only where a
   jumper joins its two tracks.

Wire capacitors in the schematic
   LVS refuses the schematic's ideal cw_* capacitors. They were removed in the commit that put the
   pump's layout into the synthesizer's configuration, so that the extraction replaces them.

Narrow fingers in a mirror
   With the UP source drawn as W=1.07 fingers against the schematic's W=8 mirror diode, the UP current
   at code 0 was 119 µA against the DN sink's 70 µA (pump bench, tt). At L=2 eight W=1.07 fingers carry
   3.5 times the current of one W=8.56 finger at the same gate voltage (a scratch operating-point run).
   Each mirror now keeps one finger width: the UP source, its trims and its diode are W=2.13 fingers
   of one array, and the iref mirrors keep the schematic's W=4.

Driver nets on long tracks
   At the first track pitch of 0.6 µm the switch drivers' tracks coupled up to 11 fF into each other.
   With a 1.2 µm track pitch and the twelve drivers still in one band, the net charge at code 14
   was +10.4 fC a cycle against −0.18 fC with the wiring capacitance left out (single runs of the pump
   bench's netlist at tt). With the driver nets' capacitance alone, the DN pulse on dnb fell only to
   0.68 V and dnl, the DN dummy switch's gate, never fell, so that switch stayed on through the DN
   pulse. Each side's drivers now share a band with their switches and cascode, their nets stay
   inside it, close to the devices, and dnb and up take the trunks next to the devices. The charge
   at code 14 came down to +2.3 fC. Leaving out only dnb's wire, about 4.5 fF, gives −0.01 fC, so the
   DN driver chain, fed by the PFD's nand2_1, has no margin left for its wire, and the trim search
   ends at code 2 (pump bench, tt, 12.04 ps with the static currents 14 % apart).

Switch drivers without margin for their wire
   With the drawn wire, the DN dummy's gate fell only to 0.91 V and the UP dummy's gate rose only to
   1.29 V within the reset pulse, so both dummies took part of their side's current during the pulse
   and the trim search ended at code 2 (scratch transients of the pump bench's netlist, tt). The DN
   chain was fed from the PFD's nand2_1 on ``dnb``, which with twice the drawn wire no longer completed
   its own swing, whatever the pump's inverters. DN is now taken from the PFD's inv_4 on ``dn`` through
   a local inverter, and both dummy chains were sized up until each dummy is off about 100 ps before
   the pulse ends at tt, and 30 to 100 ps before it at tt, ss and ff with twice the drawn wire. The
   trim code is 14 and the static currents are 0.77 % apart at tt (pump bench, extraction).

Dummy leakage that hid the pump's tilt
   With both dummies switching fully, the net charge at code 16 rises by 3.4 fC a cycle from 0.45 to
   1.25 V at tt, against about 1 fC with the UP dummy's old drivers (scratch transients, extraction).
   The dummies' slow gates had been turning off later at the voltage where their side gave more
   charge, which flattened the curve, and the pump's sizes were tuned with that leakage in place. The
   static phase error is now 22.4 ps at 0.45 V at tt (pump bench, extraction). A larger capacitor on
   ``pu`` (10 µm and 14 µm squares) took the rise only to 2.7 and 2.4 fC, and a slower DN dummy gate
   (W=1 pull-down on ``dnl``) flattened it but missed the pulse end with twice the wire and sits on a
   cliff, where W=0.6 moved the charge at 0.45 V by 11 fC. The tilt needs a fix in the pump core that
   does not depend on the drivers' wire.

Spur and jitter rows on the nominal pump
   The fractional spur and jitter rows were judged on the nominal pump curve, where the mismatch
   samples leave the static currents up to 16.02 % apart after trim (pump bench, ss, merged
   extraction). The model now scales the UP side of the measured curve to the worst sample's mismatch
   in both signs, and both rows are missed: −35.06 / −35.21 / −34.61 dBc at tt / ss / ff and 3.53 ps
   at ss, against −43.55 / −47.17 / −40.33 dBc and 1.31 ps on the nominal curve (model bench, merged
   extraction). The worst ss samples' own curves give −36.4 and −37.5 dBc and about 2.75 ps. The fix
   lies in the pump's match, which the pump_static_mismatch row holds to 2 %, where a straight pump
   gives about −53.5 dBc and 0.4 ps of folded jitter.

PFD charge path
---------------

The charge path from the PFD's pins to the pump's switch gates is hand-sized transistors: a
clocked-inverter select at each pin, an inverter buffer, a dynamic flip-flop with D tied high, a NAND
reset with three inverters of delay, and two inverters to each output. Its sizing runs are in
``runs/pfd_charge_path.md``.

Kit cells in the charge path
   With mux2_1 selects and dfrtp_1 flip-flops, the UP and DN pulses of one sample differed by up to
   62.5 ps at ss, and the net-charge trim paid for that with current, up to 18.17 % apart. The kit
   cells' internal delays are long, and every stage's delay spread grows with its delay. The path is
   now built of wide transistors whose edges stay short.

Select enables with unequal drive
   The UP select's enables were first tied to the rails and the DN select's driven from cal and a
   small inverter. The selects' edges kicked the driven enable nets, and DN came out 21 ps shorter
   than UP at ss, with a spread set by the small inverter's mismatch. Both polarities now come from
   one buffered pair, and UP's select is a copy of DN's with ref on both inputs.

Weak switch drivers in the pump
   The pump's switch drivers were skewed for make-before-break, with a W=0.84 pull-up on the UP gate
   and a W=0.42 pull-down on the DN gate. Their slow edges spread the width at the switch gates by 9
   to 18 ps sigma at ss, far more than the PFD's 1 ps. They are now wide and ratioed alike. The
   dummy then follows its output switch one stage late on the trailing edge, and the nominal net
   charge at ss tilts more over vctrl (+37.5 ps at 0.45 V against +13.2 ps), which is left to the
   pump core's rebuild.

First pair after the select switches
   The first aligned pair after cal fell read DN 13 ps wider than UP at tt, because the select input
   that had just been disabled still held its stack node at 0.8 V and loaded the ref edge on its first
   rise. The pump and PFD benches read the second pair of each mode.

PFD pins on weak drivers
   The select puts about 100 fF on each pin. Through one kit inv_2 a pin, the slow pin edges and the
   drivers' own mismatch spread the lock pair's width difference by 12 ps sigma at ss, against 1 ps
   with kit inv_16 drivers. A smaller select (N 2 / P 4) spread it by 6.5 ps even with inv_16. The
   benches drove the pins with matched inv_16 for a while. The ten-cycle run's reference, a kit inv_2
   pair, took about 400 ps into the select against the 110 ps that the run allowed for, so that run
   started 37 ps from lock at ff instead of 200 ps and its correction read undecided. The pins now
   have receivers of their own, and every deck drives them as the chip does (the entries on the
   receivers above).

Operating point of the whole netlist at ff
   The whole transistor netlist's preset run at ff failed gmin and source stepping and fell back to
   ngspice's transient operating point, where it had not finished after 27 minutes (CI run of
   dfecc74, stopped). The flip-flops' outputs were set clear but their arming nodes were left free,
   and an armed node with its clock high is a state in which the flip-flop fires. The loop runs now
   start both arming nodes low as well, which agrees with a clear flip-flop at either clock level,
   and source stepping then converges. The settling deck's open-loop runs at ff then failed source
   stepping on one of two presets 0.6 mV apart and started vctrl at 0.03 V, with the DN sink off and
   every cycle 60 fC off. That deck now shunts every node with 1 GΩ, as the whole-netlist deck
   already did.

Divider held against its own clock at the operating point
   With the TSPC output stages at 4/8 µm, the ten-cycle run at ff failed source stepping and then its
   transient operating point, while the preset run on the same netlist converged (CI run of 3c3c112).
   The runs forced every TSPC cell into the state of a low clock, but the CML cell's forced state puts
   its output, the first TSPC cell's clock, high, so that cell's y nodes were held against the
   evaluating clock. The first TSPC cell now starts in the state that a high clock leaves, and the TSPC
   states are .nodeset guesses rather than .ic. Both runs then converged at tt, ss and ff and started
   the divider in the same state.

Lock window closed at ss
   With the new flip-flops' short clock-to-Q, a pulse 2.5 ns late ended before the window's late
   flag sampled it at ss (window 2.99 ns). The last delay cell of each chain is now a buf_1, which
   gives 2.32 / 2.86 / 1.76 ns at tt / ss / ff and every decision right (PFD window bench).

Trim to the nearest code
------------------------

No comparison operator for inequality in ngspice
   The calibration bench's still-point line first tested the two codes' capacitor moves with ``!=``,
   which ngspice's control language does not have: it reads the line without a message, and a scratch
   deck with 1 and 2 took the test as false (ngspice 45; ``<>`` and ``ne`` gave true). The line now
   tests that the magnitude of their difference is above zero, and the deck's tests include a run in
   which the capacitor moves alike at both codes, which must print no figure.

Still point carried past the codes that hold it
   The calibration bench first took the pair of codes for its still point from the comparator's
   decisions. At ff the comparator read high at code 14 although the capacitor had fallen 0.54 mV
   there, so the pair was 13 and 14, whose moves do not hold zero between them, and the still point
   (14.054) was a line carried past code 14. The pair is now chosen by the signs of the capacitor's
   moves (14 and 15 at ff, still point 14.046, offset −0.212 codes against −0.204), the log says when
   no pair holds zero, and a test with a bowed capacitor and a comparator offset tells the two choices
   apart.

Tilt test that could not tell the sides apart
   The pump bench's new tilt figure takes the worse of the two ends' change from mid-supply. Its
   first test gave the stand-in pump's UP current a slope over the output voltage alone, so both ends
   tilted by nearly the same amount (6.89 and 7.03 ps) and the test could not show that the worse side
   is taken. The stand-in now adds a bowed term, so that the larger tilt is at 0.45 V in one run and
   at 1.25 V in the other, and a bench that takes the smaller side fails the test.

Routed P delays moved by the trim's flop
   pump_trim's added flop and decrement made the flow place the logic again, and in the CI run of
   fe72175 the routed P delays had moved 207.5 ps from those in ``flow/p_delay.txt``, so row
   flow_p_delay_recorded failed while every slack row was met. ``make flow`` on the same tree gave the
   same figures and recorded the delays anew, and the loop bench at ss then counted every cycle right.
   The new placement puts the modulator's p[3] register 20 fF of wire from its output buffer, and the
   P outputs now come within 41 ps of the divider window's late edge at the slow corner, against
   249 ps before (``runs/flow.md``, run 5).

Build
-----

Benches failing on a fresh clone
   Only ``.ci/run`` installed the Python packages, so on a fresh clone ``make`` stopped at the model
   bench's ``from scipy import optimize, signal``: the machine's python3 had numpy alone. ``make`` now
   makes the project's venv in ``build/venv`` from ``requirements.txt`` behind a stamp file and puts
   it first on the PATH of every recipe, so the command benches that signoff starts get the same
   python3, and ``.ci/run`` installs nothing in Python itself.
