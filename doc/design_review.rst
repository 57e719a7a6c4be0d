Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan.
They worked concrete cases by hand and with small numeric models, and reported the faults below, each
with its failing case. A second reading of the plan added cases R1 to R3, each then checked on the shortest simulation that
shows it where the part exists. Every fix is in the
architecture. The last column names the test or run that covers the fault, or says that it is not
covered yet, in which case the item also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim that reads an early/late flag from a kit flip-flop settles with fdiv leading by about
       45 ps (tt) and 100 ps (ss), because the flop's capture window sits that far before its clock.
     - Serious
     - Balance the pump open loop during the bank search, into an auto-zeroed 0.5 pF capacitor, with
       the op-amp as comparator and a SAR on the sign of the net charge.
     - Not covered yet. The pump bench searches the trim code for the smallest net charge per cycle
       and reports the phase error after trim; the comparator mode and its 1 LSB decision case are
       not built.
   * - 2
     - Lock of one count in 32 cycles asserted during pull-in, so the trim ran in the loop and ended
       at code 0 or 31. Loss of lock could never fire.
     - Serious
     - Trim out of the loop. Lock when the cumulative fdiv count stays within ±1 for 256 reference
       cycles, loss of lock when it moves by 3.
     - Not covered yet (logic bench not built).
   * - 3
     - The bank search and lock detector counted fdiv edges in the reference domain, which cannot
       sample them, and the FREQ strobe was shorter than an fdiv period.
     - Serious
     - Gray-coded fdiv counter read through two flops; toggle handshake for the FREQ shadow.
     - Not covered yet (logic bench not built).
   * - 4
     - The CML cell's output low level stays above 1.1 V, so the first TSPC cell never turns off.
     - Serious
     - The CML cell carries its own CML-to-CMOS output stage.
     - Divider bench (``signoff sim signoff/synth.toml divider``) over every modulus from 16 to 31 at
       2.15 and 2.8 GHz, run at tt, ss and ff; the transistor loop at tt.
   * - 5
     - A bank of 2.32 to 2.59 GHz misses 2.50 GHz at ss and 2.40 GHz at ff.
     - Serious
     - Bank span 2.27 to 2.64 GHz at tt, about 1 % a step, three steps a band.
     - Oscillator bench rows band_low, band_high and band_overlap at tt, ss and ff. The crossings
       (ss at −40 °C, ff at 125 °C and 1.71 V) were run once, before the tuning-line filter, and met
       the rows; they are not in CI.
   * - 6
     - The bandwidth window was miscomputed and the gain spread left N out, so no filter met 0.7 to
       1.4 MHz with 2 dB of peaking.
     - Serious
     - Kv within ±15 % through a segmented varactor, gain spread ×0.78 to ×1.25.
     - Not covered yet (model bench not built).
   * - 7
     - A 117 kHz zero settles to 1 ppm only 21 µs after reset, and the modulator makes the 1 µs mean
       wander by about 0.8 ppm rms.
     - Serious
     - Zero at 162 kHz, trim beside the bank search, settling taken without the modulator's
       quantization, wander printed on its own.
     - Not covered yet (model bench not built).
   * - 8
     - Scaling the error itself leaves an unshaped term with the LFSR's period, a line at 48.85 kHz of
       up to −39.7 dBc.
     - Serious
     - Scale about mid-scale and clip, sweep fractions near 1/2, 1 − 2^−9, 1 − 2^−20 and 2^−20.
     - Bit-exact test of the modulator against its model at those fractions
       (``tests/test_modulator.py``). The spur row is not covered yet (model bench not built).
   * - 9
     - A 3.5 µs transistor loop run is too short, and trapezoidal integration at 8 ps slows the tank,
       so a vctrl preset from the oscillator bench is tens of mV off.
     - Serious
     - Preset vctrl from a 0.3 µs open-loop run of the same netlist at the same step; 4 µs run.
     - Loop bench at tt (``scripts/loop_bench.py``), whose CPU time is recorded in ``runs/``. The
       run at ss with the preset off by ±3 and ±20 mV is not done yet.
   * - R1
     - Lines below 20 kHz are not reported, although the time-variant term of stage 1 beats with the
       LFSR's lines there. The bit-exact model through a 1 MHz closed loop gives −34.4 dBc at
       0.67 kHz for fraction 2101/2^20 and −21.1 dBc at 1.03 kHz for 2060/2^20, and 33 of 48 swept
       channels have a line above −42 dBc between 1.2 and 9.8 kHz (``model/spur_scan.py``).
     - Serious
     - Report every line from the lowest resolvable bin to the bandwidth, fractions near k/2047
       included. Subtracting stage 1's added term from its input one cycle later removes the beats in
       the model (worst −94.8 dBc over the same 48 channels). That changes the modulator's
       arithmetic, so the RTL keeps the planned arithmetic until the change has been reviewed.
     - ``model/spur_scan.py`` prints the lines; the spur row is not covered yet (model bench not
       built), and the case stays in ``signoff/pending``.
   * - R2
     - Nothing ties the arrival of the modulus bits to the moments when the 2/3 cells read them, so
       a change from 24 to 23 can be read half old and half new and count 31.
     - Serious
     - P is registered on fdiv. The divider bench measures the window after the fdiv edge in which
       P may change. The loop run applies the register's clock-to-Q at each corner. The flow must
       constrain the P delay to that window, and the loop run must add the routed delay.
     - Divider bench (``p_window_early_ns``, ``p_window_late_ns``) at tt, ss and ff; the flow
       constraint and the routed delay are not built yet and stay in ``signoff/pending``.
   * - R3
     - Lock rises 2.56 µs after closing while the output is still hundreds of ppm off frequency.
     - Serious
     - Hold the count within ±1 for about 1000 reference cycles; a logic-bench case at ss that fails
       if lock rises before the mean frequency is within 1 ppm.
     - Not covered yet (logic bench not built). The rule is in the lock flag section of
       ``doc/datasheet.rst``, and the case stands in ``signoff/pending``.
