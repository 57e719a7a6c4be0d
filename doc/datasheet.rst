amity-synth datasheet
=====================

amity-synth is a 2.40 to 2.50 GHz fractional-N synthesizer for SKY130, for use as the local
oscillator of a 2.4 GHz radio. You give it a 100 MHz CMOS reference and a frequency word, and it
gives you a rail-to-rail clock at 100 MHz times the word, in steps of 95.37 Hz, and a lock flag. It
runs from 1.8 V ± 5 % over −40 to 125 °C.

Operation
---------

The oscillator is a cross-coupled NMOS pair on a 2 nH coil, tuned coarsely by a 4-bit MIM bank and
finely by pfet_01v8 varactors. The varactors sit behind a 5 kΩ tuning input, which is the loop's
third pole, and their bias taps are referred to vss and decoupled. A four-cell 2/3 divider divides
the oscillator by 21 to 29, and a tri-state PFD compares the divided clock with the reference. The
charge pump drives a passive filter (C1 68 pF, R1 17.5 kΩ, C2 1 pF) whose output is vctrl.

The charge pump is the one block drawn. Its UP source with the five trim sources and its mirror diode,
and its DN sink with its mirror, are common-centroid arrays of equal fingers with dummy fingers at their
ends, so that a gradient across the die moves UP and DN alike. The pump takes UP from the PFD's up
output and DN from its dn output, each through an inverter chain beside its switch, sized so that each
dummy switch turns off well within the reset pulse with twice the drawn wire on the driver nets. The
layout is 259 by 379 µm (98,277 µm²), clean in Magic's and KLayout's rules and matched to its schematic by netgen,
and every bench of the synthesizer simulates its capacitance-only extraction, with its identical
parallel fingers merged into one device each at build time.

The modulus changes every divided cycle under a time-variant MASH-111 modulator, whose mean is the
fraction of the word. Each stage scales its stored error about mid-scale by 1 ± 2^−12, with the sign
from taps 0, 5 and 10 of an 11-bit LFSR (x^11 + x^9 + 1, seed 1), clipped to 20 bits. By default
stage 1 takes the term that its scaling added back out of its own input one cycle later, so the term
reaches the output first-order shaped. CONTROL's tv_plain turns that correction off and gives the
plain form, in which each stage feeds back its own error scaled by 1 ± 2^−12. In the default mode the
output falls into exact cycles at simple fractions (10,235 cycles at fraction 0, 16,376 at 1/4),
whose lines lie near the loop bandwidth (−62 dBc at 870 kHz at fraction 0 with an ideal pump, in the
bit-exact model). y stays within −3 to +4, and P = INT + y − 16 is registered on fdiv. P follows reset
two cycles later than a single-cycle modulator would, and a new fraction reaches P on the fourth fdiv
edge after it is written.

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
     - Bits
   * - 0
     - FREQ
     - int[24:20], frac[19:0]. Legal words are 24 with any fraction, or 25.0. Any other word sets
       word_error and the last legal word stays. A legal write restarts calibration from precharge.
   * - 1
     - CONTROL
     - band[3:0], band enable [4], trim[9:5], trim enable [10], tv_plain [11]
   * - 2
     - STATUS (read only)
     - lock [0], cal_fail [1], word_error [2], band[6:3], trim[11:7], state[15:12]

The register port accepts writes from the third reference edge after rst_n rises. An enabled override
of band or trim reaches its port, and the search does not move it.

Start-up and calibration
------------------------

After reset the sequencer starts by itself with the reset word 24.0.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Outputs
     - Length
   * - Reset
     - 0
     - all low
     - until rst_n rises
   * - Bias wait
     - 1
     - en
     - 50 reference cycles (0.5 µs)
   * - Precharge
     - 2
     - pre
     - 16 cycles
   * - Search
     - 3
     - pre, cal
     - about 8.3 µs
   * - Close
     - 4
     - none
     - 2 cycles
   * - Lock wait
     - 5
     - none
     - at least 1024 cycles
   * - Locked
     - 6
     - lock
     -
   * - Calibration failed
     - 7
     - pre held
     - until the next FREQ write

The bias wait covers the bias block and the oscillator's tail. Each bias output reaches 99 % of its
current 0.21, 0.28 and 0.15 µs after en at tt, ss and ff (bias bench, schematic), and the oscillator's
tail reaches 90 % of its current within 0.20 µs, because a timer shorts its gate filter's resistor for
the first 0.27 to 0.44 µs (scratch transient of bias and oscillator, schematic).

During the search, vctrl is held at vmid by the precharge switches. The bank search runs a SAR over
band[3:0], counting fdiv against 160 reference cycles a bit, and then one more window that moves one
band if the target is more than 0.5 % away. Beside it, the pump trim runs a 5-bit SAR over
trim[4:0]. In calibration (cal high) both PFD inputs take the reference through matched muxes, so
each cycle gives an UP and a DN pulse of the reset width, and the pump drives a 0.5 pF capacitor in
place of the filter. For each bit, zero is high for 8 cycles while the comparator follows vmid onto
the capacitor and stores its own offset there. Then the capacitor integrates the net charge for 64
cycles, and cmp is high at the vdda rail when the net charge is UP. cmp stays high while cal is low.
The comparator gives only the sign, so the trim can end one code from the zero-charge code.
In the pump calibration bench (extracted pump, nominal process, CI run of 636fcaf), cmp flips 0.04,
0.19 and 0.14 codes from the zero-charge code at tt, ss and ff, so the trim ends within one code of it.

cal_fail rises if the target lies outside every band or the trim ends at code 0 or 31. Lock then
stays low, and the last band and trim stay in place until the next FREQ write.

Lock flag
---------

Lock rises after 1024 consecutive reference cycles in which the cumulative count of fdiv against the
reference stays within ±1 and neither lock-window flag is set. Any miss restarts the count. Lock falls
when the count moves by 3 from its value at lock. The lock flag must not rise while the output is
still off frequency, and in the logic bench at ss it rises only after the model's 1 µs mean frequency
is within 1 ppm.

Two kit flip-flops in the PFD sample UP on the reference edge and DN on the divided edge, each
delayed by a chain of kit delay cells (2.4 ns at tt, 1.8 to 3.0 ns over the corners, PFD window
bench). A pulse is flagged late from 1.15 to 1.25 ns of lateness at ff and from 1.8 to 1.95 ns at ss,
so the ±0.86 ns phase spread of lock at fraction 1/512 passes at every corner. A dead pump is caught
when its phase drifts across the window within 1024 cycles: from near-zero phase at close that takes
a residue above about 190 ppm (ss), and from any phase above about 254 ppm.

Modulus timing
--------------

The 2/3 cells read their P bits at different moments of the divided cycle, so P must settle inside
the window that the divider bench measures after each divided-clock edge (about −3.0 to +2.0 ns at
ss). The loop run applies the clock-to-Q of the P register at each corner. Routed wire delay is not
applied yet, because the logic has not been through the flow.

Performance
-----------

The figures are in the results table of the README, each with the run that made it and whether it
comes from the model, the schematic or the extracted pump. The pump is the one block drawn.
