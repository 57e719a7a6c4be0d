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
