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
   on both sides, so the lowest frequency examined is 24 bins.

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

Bias current spread at the corner crossings (open)
   The beta multiplier gives 20.0 to 21.7 µA at tt, ss and ff, but 11.8 µA at ss with −40 °C and
   35.7 µA at ff with 1.71 V and 125 °C (bias bench, crossings). Its current goes as 1/(µ·R²), and
   the sign-off corners pair high resistors with the low mobility of 125 °C and low resistors with the
   high mobility of −40 °C, so the two cancel there. Resistors and capacitors high at tt give
   15.8 µA and low give 27.4 µA. It is not mended yet, and the oscillator, divider and buffer benches
   still bias their blocks with an ideal 20 µA.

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

Pump and filter
---------------

Steering switches too small
   W=1 steering switches dropped 0.6 V at 66 µA on the PMOS side, so the UP source lost headroom. The
   switches are low-Vt, W=8 for the PMOS (in its own well, tied to its source node) and W=4 for the
   NMOS.

Output and dummy switches one gate apart
   Driving the output switches from ``upb`` and ``dn`` skewed UP against DN by one gate and gave about
   −176 ps of static phase error. UP is taken from ``up`` and DN from ``dnb`` through identical
   drivers, one gate to the output switch and two to the dummy switch.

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

Tuning-line ripple
   The open-loop preset run of the whole netlist predicted about 1100 ppm less frequency at a given
   vctrl than the closed loop then ran at (loop bench, tt). The varactor pairs pump second-harmonic
   current into their common control node, and behind the loop filter's 0.5 pF alone that node
   rippled 19 mV and ran the tank 233 ppm faster than with vctrl held by a source (scratch deck, tt,
   band 9, 0.9 V). The varactors now sit behind 1 kΩ and 3.9 pF inside the oscillator, which leaves
   0.5 mV of ripple and 19 ppm. The rest of the difference is not explained yet.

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
   200 ps offset in ten cycles. The bench now runs the ten cycles twice, with the reference 200 ps
   ahead and 200 ps behind, and judges the sign of the difference, in which the shared start-up
   transient cancels (loop run 3: +18.2 mV for 382 ps more lag).

First ten cycles all at modulus 24
   At fraction 1/512 the modulator's first carries come only after about 13 cycles from reset, so the
   first ten-cycle run counted 24 in every cycle and showed nothing of the modulus changes. The
   co-simulation wrapper now steps the modulator 40 times as reset releases, and the counts vary
   between 22 and 26, each equal to the model's modulus.
