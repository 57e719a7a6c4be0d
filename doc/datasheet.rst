amity-synth datasheet
=====================

amity-synth is a 2.40 to 2.50 GHz fractional-N synthesizer for SKY130, for use as the local
oscillator of a 2.4 GHz radio. You give it a 100 MHz CMOS reference and a frequency word, and it
gives you a rail-to-rail clock at 100 MHz times the word, in steps of 95.37 Hz, and a lock flag.

Operation
---------

The oscillator is a cross-coupled NMOS pair on a 2 nH coil, tuned coarsely by a 4-bit MIM bank and
finely by pfet_01v8 varactors on the control voltage vctrl. A four-cell 2/3 divider divides it by 21
to 29, and a tri-state PFD compares the divided clock with the reference. The charge pump drives a
third-order passive filter whose output is vctrl. The modulus changes every divided cycle under a
time-variant MASH-111 modulator, whose mean is the fraction of the word.

The modulator scales each stage's stored error about mid-scale by 1 ± 2^−12, with a sign from one of
three taps of an 11-bit LFSR (x^11 + x^9 + 1, seed 1), and clips it to the 20-bit accumulator. The
scaling is meant to break up the periodic patterns that a nonlinear pump would fold into fractional
tones. At some fractions it beats with the LFSR's own lines below 20 kHz, up to −21 dBc in the
bit-exact model (``model/spur_scan.py``), which is not resolved yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdda, vddd, vss
     - supply
     - 1.8 V ± 5 % analog and digital supplies, ground
   * - ref_in
     - input
     - 100 MHz CMOS reference
   * - rst_n
     - input
     - asynchronous reset, released synchronously to the reference
   * - reg_we, reg_addr[1:0], reg_wdata[24:0]
     - input
     - register write, reference domain
   * - reg_rdata[24:0]
     - output
     - register read
   * - clk_out
     - output
     - rail-to-rail output clock
   * - lock
     - output
     - lock flag

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0
     - FREQ
     - int[24:20], frac[19:0]. A write starts calibration. Legal words are 24.0 to 25.0; any other
       word sets word_error and the last legal word stays.
   * - 1
     - CONTROL
     - band and trim overrides with their enables
   * - 2
     - STATUS
     - lock, cal_fail, word_error, band, trim, state (read only)

The register block, the start-up sequencer, the bank search, the pump trim and the lock detector
are not built yet. In the transistor loop run, band and trim are preset and only the modulator runs.

Lock flag
---------

The lock flag must not rise while the output is still off frequency, because a radio that enables
its transmitter on lock would transmit off channel. The lock detector compares a cumulative count of
divided-clock edges with the reference and asserts lock only once that count has stayed within ±1
for 1024 reference cycles after the loop is closed, which at the slow corner is later than the
moment that the mean frequency settles within 1 ppm. Loss of lock is flagged when the count moves by
3. The logic bench will hold a case at the slow corner that fails if lock rises before the mean
frequency is within 1 ppm.

Modulus timing
--------------

The modulator registers P on the rising edge of the divided clock. The 2/3 cells read their P bits at
different moments of the divided cycle, so P must settle inside the window that the divider bench
measures after each divided-clock edge (``p_window_early_ns`` to ``p_window_late_ns``). The loop run
applies the clock-to-Q of the register at each corner. Routed wire delay is not applied yet, because
the logic has not been through the flow.

Performance
-----------

The figures are in the results table of the README, each with the run that made it.
