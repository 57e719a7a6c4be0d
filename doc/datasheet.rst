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
third pole, and their bias taps are referred to vss and decoupled. With vctrl at vmid the bank spans
2.2624 to 2.6396 GHz at tt, 16.7 %, and Kv in the bands that serve 2.40 and 2.50 GHz is 71.7 to
113.7 MHz/V over 0.45 to 1.25 V at tt, ss and ff (osc bench with the top level's tank load, schematic,
commit bba2793). A four-cell 2/3 divider divides the oscillator by 21 to 29 in lock and by 22 to 30 during the bank search, and a tri-state PFD compares the divided clock with the reference. The
charge pump drives a passive filter (C1 68 pF, R1 17.5 kΩ, C2 1 pF) whose output is vctrl.

The charge pump is the one block drawn. Its UP source with the five trim sources and its mirror diode,
and its DN sink with its mirror, are common-centroid arrays of equal fingers with dummy fingers at their
ends, so that a gradient across the die moves UP and DN alike. The pump takes UP from the PFD's up
output and DN from its dn output, each through an inverter chain beside its switch. The output
switches' drivers are wide and ratioed alike, so that their edges add little random width, and each
dummy switch changes one stage after its output switch. The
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
whose lines lie near the loop bandwidth (−62 dBc at 870 kHz at fraction 0 with an ideal pump, from
the bit-exact model in ``runs/modulator.md``). y stays within −3 to +4, and P = INT + y − 16 is
registered on fdiv. P holds 8 (modulus 24) while the modulator is in reset, and follows reset two
cycles later than a single-cycle modulator would.

Phase detector
--------------

The PFD's charge path is hand-sized transistors, UP and DN of one structure. Each pin first meets
its own receiver, two inverters whose first stage (N 4 / P 10 µm) switches at 0.86 / 0.87 / 0.86 V at
tt / ss / ff, against half supplies of 0.90 / 0.855 / 0.945 V, so that a pin carries 17 fF whatever
drives it (the charge of a 0 to 1.8 V ramp at tt). Each receiver
drives a calibration select of two clocked inverters, the same size on both sides: in lock the DN
side passes fdiv and the UP side passes ref, and with cal high both pass ref, so that each path keeps
its own devices and load in both modes. An inverter buffer clocks a dynamic flip-flop with D tied
high, and the reset, a NAND of both outputs with three inverters of delay, clears both flip-flops
together. Two inverters drive each of up and dn. The lock window's two kit flip-flops read the
flip-flops' clocks and outputs through chains of kit delay cells.

The lock offset is defined at the pins' 50 % crossings. In calibration both flip-flops take the ref
receiver, so the fdiv receiver and the pins' edges are outside the trim, and their difference counts
in the static phase error. A receiver's delay grows by about 0.2 ps for each ps of its input's edge, so
the divider's last TSPC stage is sized to give fdiv an edge near the reference's. The benches drive
ref_in from a 100 ps PWL through two kit inv_2 in parallel and fdiv from the TSPC output stage with the
top level's load (``spice/pin_sources.spice``). Keep the reference's 20 to 80 % edge near the figures
below: each ps of difference from fdiv's edge adds about 0.2 ps of static phase error.

The table gives the bench figures on the schematic, with ten mismatch samples where a range is given
(PFD and PFD window benches, CI run of c8cbe16 on a clean clone).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Row
   * - Reset pulse, UP and DN at zero phase (ps)
     - 265.8 to 266.4
     - 333.3 to 334.2
     - 201.5 to 202.2
     - 180 to 400
   * - UP less DN width over the reset pulse, cal high (%)
     - −0.36 to 0.44
     - −0.42 to 0.48
     - −0.32 to 0.44
     - ±1
   * - Lock pair less calibration pair, UP less DN width less the pins' crossing difference (ps)
     - −2.41 to 3.52
     - −2.96 to 4.31
     - −2.63 to 1.67
     - ±6
   * - ref_in edge, 20 to 80 % (ps)
     - 75.6 to 78.8
     - 89.5 to 93.0
     - 72.0 to 74.8
     -
   * - fdiv edge, 20 to 80 % (ps)
     - 82.7 to 84.8
     - 101.2 to 103.6
     - 69.1 to 70.8
     -
   * - Lock offset from the pins' edges alone, nominal (ps)
     - +0.51
     - +0.74
     - −0.75
     -
   * - Lock window (ns)
     - 2.32
     - 2.86
     - 1.76
     - 1.6 to 3.4

The offset from the edges alone is the nominal lock offset with the chip's sources less that with
both pins driven by the reference's source (``runs/pfd_pins.md``).

Pins
----

The IP has two top levels: the analog top cell ``synth`` in ``spice/synth.spice`` and the logic
``synth_logic`` in ``rtl/synth_logic.sv``. The first table lists the pins that you connect to the
rest of the chip. ``ref_in`` of the analog cell and ``ref_clk`` of the logic are the same net.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Domain
     - Description
   * - vdda
     - supply
     -
     - 1.8 V ± 5 % analog supply of the bias block, pump, oscillator and output buffer
   * - vddd
     - supply
     -
     - 1.8 V ± 5 % digital supply of the PFD and divider
   * - vss
     - supply
     -
     - ground
   * - ref_in, ref_clk
     - input
     - reference
     - 100 MHz CMOS reference, to the PFD and as the logic's clock; the PFD's receiver puts 17 fF on
       ref_in, and its edge should lie near fdiv's (Phase detector)
   * - rst_n
     - input
     - asynchronous
     - active-low reset of the logic, asserted at once and released on the second reference edge
       (second fdiv edge in the fdiv domain)
   * - reg_we
     - input
     - reference
     - register write, taken at every reference edge at which it is high
   * - reg_addr[1:0]
     - input
     - reference
     - register address
   * - reg_wdata[24:0]
     - input
     - reference
     - write data
   * - reg_rdata[24:0]
     - output
     - reference
     - read data, decoded from reg_addr without a clock
   * - clk_out
     - output
     - 2.40 to 2.50 GHz
     - rail-to-rail output clock from the output buffer
   * - lock
     - output
     - reference
     - lock flag, also STATUS bit 0
   * - vctrl
     - analog output
     - analog
     - control voltage at the filter's output, a port of ``synth`` that the logic does not use

The second table lists the nets between the two top levels. Every net from the logic but p[3:0] is
driven from the reference domain. The logic brings cmp, up_late and dn_late into the reference domain
through two flip-flops each.

.. list-table::
   :header-rows: 1

   * - Net
     - From, to
     - Domain
     - Description
   * - en
     - logic, bias block
     - reference
     - bias enable, high in every start-up state but Reset
   * - pre
     - logic, pump
     - reference
     - precharge, holds vctrl at vmid in Precharge, Search and Calibration failed
   * - cal
     - logic, PFD and pump
     - reference
     - calibration, high in Search: both PFD inputs take the reference through the PFD's select and the
       pump drives its 0.5 pF calibration capacitor
   * - zero
     - logic, pump
     - reference
     - auto-zero of the calibration comparator, high for 8 cycles before each trim decision
   * - band[3:0]
     - logic, oscillator
     - reference
     - capacitor bank code; a higher code adds capacitance
   * - trim[4:0]
     - logic, pump
     - reference
     - UP-current trim code; a higher code adds UP current
   * - p[3:0]
     - logic, divider
     - fdiv
     - modulus less 16, registered on fdiv
   * - fdiv
     - divider, PFD and logic
     - fdiv
     - divided clock, which clocks the modulator and the fdiv counter
   * - cmp
     - pump, logic
     - asynchronous
     - calibration comparator, high (at vdda) for net UP charge, and high while cal is low
   * - up_late, dn_late
     - PFD, logic
     - asynchronous
     - lock-window flags, set when an UP or DN pulse is still high at the end of the window

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Access
     - Description
   * - 0
     - FREQ
     - int
     - 24:20
     - 24
     - read and write
     - integer part of the word
   * - 0
     - FREQ
     - frac
     - 19:0
     - 0
     - read and write
     - fraction of the word, in units of 2^−20
   * - 1
     - CONTROL
     - band
     - 3:0
     - 0
     - read and write
     - band code used while band enable is set
   * - 1
     - CONTROL
     - band enable
     - 4
     - 0
     - read and write
     - 1 puts CONTROL's band on band[3:0] and skips the bank search
   * - 1
     - CONTROL
     - trim
     - 9:5
     - 0
     - read and write
     - trim code used while trim enable is set
   * - 1
     - CONTROL
     - trim enable
     - 10
     - 0
     - read and write
     - 1 puts CONTROL's trim on trim[4:0] and skips the pump trim
   * - 1
     - CONTROL
     - tv_plain
     - 11
     - 0
     - read and write
     - 1 selects the modulator's plain form
   * - 2
     - STATUS
     - lock
     - 0
     - 0
     - read only
     - lock flag
   * - 2
     - STATUS
     - cal_fail
     - 1
     - 0
     - read only
     - calibration failed
   * - 2
     - STATUS
     - word_error
     - 2
     - 0
     - read only
     - the last FREQ write was refused
   * - 2
     - STATUS
     - band
     - 6:3
     - 8
     - read only
     - band code on band[3:0]
   * - 2
     - STATUS
     - trim
     - 11:7
     - 16
     - read only
     - trim code on trim[4:0]
   * - 2
     - STATUS
     - state
     - 15:12
     - 0
     - read only
     - start-up state, coded as in the next section

The bits above those listed read 0, and address 3 reads 0. Writes to STATUS and to address 3 are
ignored. Every reference edge at which reg_we is high writes, so hold reg_we high for one cycle a
write, because each FREQ write restarts calibration. The register port takes writes from the third
reference edge after rst_n rises.

The legal words are 24 with any fraction and 25 with fraction 0. Any other word sets word_error and
leaves FREQ as it was, and the next legal word clears it. A legal word crosses to the fdiv domain by a
toggle handshake: it is sent one reference cycle after the write, and the modulator takes it on the
third fdiv edge after that. Its integer reaches P on the next fdiv edge and its fraction on the
fourth. A word written while an earlier one is still in flight is sent when the handshake returns.
tv_plain reaches the modulator through two fdiv flip-flops.

An enabled band or trim override reaches its pins at once, and the search does not move it. The
STATUS band and trim fields read the codes on the pins, overrides included.

Start-up
--------

After reset the sequencer starts by itself with the reset word 24.0. The states follow in the order
below, and the lengths are in reference cycles (10 ns each).

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Outputs high
     - Waits for
     - Length
   * - Reset
     - 0
     - none
     - the reset's release, two reference edges after rst_n rises
     - 1 after the release
   * - Bias wait
     - 1
     - en
     - the bias block and the oscillator's tail
     - 50
   * - Precharge
     - 2
     - en, pre
     - vctrl to settle at vmid
     - 16
   * - Search
     - 3
     - en, pre, cal (zero in pulses)
     - both the bank search and the pump trim to end
     - 827, or 2 with both overrides enabled
   * - Close
     - 4
     - en
     - the loop to close on the filter
     - 2
   * - Lock wait
     - 5
     - en
     - 1024 clean cycles of the lock detector
     - at least 1026
   * - Locked
     - 6
     - en, lock
     - loss of lock, which returns to Lock wait
     -
   * - Calibration failed
     - 7
     - en, pre
     - the next legal FREQ write
     -

Lock can therefore rise 1924 reference cycles (19.24 µs) after rst_n rises at the earliest. Close
begins 896 cycles after rst_n rises, which the logic bench's start-up cases show as 9.00 µs from a
run whose rst_n rises at 0.04 µs (``runs/logic.md``).

A legal FREQ write in any state after Bias wait restarts the sequence from Precharge, and lock falls.
A write during Reset or Bias wait does not restart it, but the calibration that follows uses the new
word.

The bias wait covers the bias block and the oscillator's tail. Each bias output reaches 99 % of its
current 0.21, 0.28 and 0.15 µs after en at tt, ss and ff (row bias_startup, bias bench, schematic, CI
run of 73f07b5). The oscillator's tail reaches 90 % of its current within 0.20 µs, because a timer
shorts its gate filter's resistor for the first 0.27 to 0.44 µs (scratch transient of the bias block
and oscillator, schematic, ``doc/design_notes.rst``).

Calibration
-----------

The bank search and the pump trim start together in Search, while pre holds vctrl at vmid.

The bank search runs a SAR over band[3:0] from code 8. While pre is high the modulator runs at the
search word, the word plus a sixteenth (cut to the fraction's 20 bits), so that at the target fdiv
runs at 16/17 of the reference. For each bit the search waits 4 cycles for the oscillator and the
synchroniser to follow the new band, and then fits the slope of the fdiv count over a 160-cycle window.
With fdiv 6 % off the reference the count takes about nine steps a window at every phase of the
reference, so the fit reads a band's offset from the target to within 0.11 % (search_error_pct in
the model bench, 0.103 / 0.106 / 0.103 % at tt / ss / ff, over offsets within a band step, 32 phases and the modulator's moduli at 24.0,
24 + 1/512 and 25.0). It keeps the trial bit when the band runs at or above the target, because a
higher code adds capacitance. The SAR therefore ends on the band at or above the target, and the band
one code higher is the last one that it read slow. A fifth window reads the final band again and
moves to that code-higher band when the two readings sum above zero, that is when it lies nearer the
target. It moves one code lower if the final band reads more than 0.5 % slow. The band left lies
within half the step between the two bands plus that error: 0.64 / 0.77 / 0.61 % at tt / ss / ff from the
model bench's table (CI run of 18fcad2 on a clean clone). Each window takes 165 cycles, so the search ends 825 cycles after it starts, and
it sets the Search length. The divider counts the word again from the fourth to sixth divided cycle
after Close, by where pre's fall meets fdiv's synchroniser, so the phase that the loop closes on moves
by up to about a third of a divided period; that phase is arbitrary in any case.

In the logic bench every word from 24.0 to 25.0 in eighths at tt, ss and ff ends on the band nearest
the target, except 24.625 at ss, which ends at −0.62 % where the nearest band sits at +0.59 %. At
word 25.0 at ss, with the divided clock's phase at the last window set to eight values, settling
ends 15.02 to 19.10 µs after rst_n rises, and band 0 stays in every case (``runs/logic.md``; the
same worst, 19.095 µs, in the CI run of 18fcad2).

The pump trim runs a 5-bit SAR over trim[4:0] from code 16. In calibration both PFD inputs take the
reference through the PFD's select, so each cycle gives an UP and a DN pulse of the reset width, and the
pump drives a 0.5 pF capacitor in place of the filter. For each bit, zero is high for 8 cycles while
the comparator follows vmid onto the capacitor and stores its own offset there. Then the capacitor
integrates the net charge for 64 cycles, the first 32 at the trial code and the last 32 at the code
below it, and after 2 more cycles for cmp's two-flop synchroniser the SAR clears the trial bit if cmp
is high. cmp high means net UP charge at the midpoint of the two codes, so the zero-charge point lies
below that midpoint. Each bit takes 75 cycles, so the trim ends 375 cycles after it starts, inside the
bank search's 825, and the start-up time is unchanged by it.

Decision rule: the trim ends at the code nearest the zero-charge point, which leaves a residue of at
most half a code: a code is 2.0 to 2.6 ps of static phase error at ff, 2.5 to 3.3 ps at tt and 3.4 to
4.6 ps at ss, so half a code is 1.0 to 2.3 ps (pump bench, the neighbouring codes tried in ten samples a
corner, merged extraction; ``runs/pump_static_phase_error.md``). In the
logic bench's behavioural model, zero-charge points at 13.3 and 13.7 codes end at 13 and 14, and one at
13.496 ended at 14, so there the decision's midpoint lies a little below the half-way point
(``runs/logic.md``). At the top of the range a zero-charge point at 30.5 codes or above ends at 31, and
at the bottom one below 0.5 ends at 0; both end in Calibration failed, because the trim cannot tell
them from a zero-charge point outside its range.

The calibration path and the output path see the same pump but not the same load: the comparator
reads a capacitor, the loop a filter. In the pump calibration bench (merged extraction, nominal
process, one run a corner; CI run of 7da8ffd on a clean clone, ``runs/pump_static_phase_error.md``)
the capacitor holds still
+0.007 / −0.000 / −0.212 codes from the output path's zero-charge code at tt / ss / ff (row
pump_cal_offset, ±0.5 codes), and cmp flips 0.41 / 0.09 / 0.76 codes from it (row pump_cal_flip, at
most 1 code; at ff the flip lies between codes 13 and 14 by the bench's midpoint rule, while the
capacitor moved only −0.54 mV at code 14).

Calibration failure
~~~~~~~~~~~~~~~~~~~

cal_fail is set when the sequencer enters Calibration failed (state 7), which it does at the end of
Search if either search failed:

- the bank search's last window finds fdiv more than 0.5 % fast with the band already at 15, or more
  than 0.5 % slow with the band at 0, with vctrl held at vmid;
- the pump trim ends at code 0 or 31.

The bank is sized so that every legal word passes the first test. With vctrl at vmid, band 0 runs at
2.5059 GHz or more and band 15 at 2.3948 GHz or less at tt, ss and ff (rows band_top_at_vmid and
band_bottom_at_vmid, osc bench, schematic, commit bba2793), and at the four corner crossings band 0
holds 2.5105 GHz or more and band 15 2.3890 GHz or less (``runs/osc.md``). A word fails only when its
target lies more than 0.5 % beyond the end band at vmid, which the logic bench's cases
target_outside_bands and target_below_bands show with every band scaled by 0.9 and 1.1.

In that state pre stays high and holds vctrl at vmid, cal is low, lock stays low, and the last band
and trim codes stay on their pins. You read cal_fail at STATUS bit 1, with state 7 in STATUS bits
15:12 and the codes in the band and trim fields. It stays set until the next legal FREQ write, which
restarts the sequence from Precharge, or until reset. An enabled override skips its search, which
then cannot fail. The logic bench's cases target_outside_bands, target_below_bands, trim_end_low and
trim_end_high end with cal_fail set, lock low and the end code held (``runs/logic.md``).

Lock flag
---------

Lock rises after 1024 consecutive reference cycles in which the cumulative count of fdiv against the
reference stays within ±1 and neither lock-window flag is set. Any miss restarts the count. Lock falls
when the count moves by 3 from its value at lock, and the detector then counts 1024 clean cycles
again. Loss of lock does not rerun calibration. The lock flag must not rise while the output is
still off frequency, and in the logic bench at ss it rises only after the model's 1 µs mean frequency,
with the quantization removed, is within 1 ppm.

Two kit flip-flops in the PFD sample UP on the reference edge and DN on the divided edge, each
delayed by a chain of kit delay cells (2.32, 2.86 and 1.76 ns at tt, ss and ff, row pfd_lock_window,
PFD window bench, schematic, CI run of aec35fc on a clean clone). Pulses 0.86 ns late pass and
pulses 2.5 ns late are flagged at every corner (row pfd_lock_window_decisions). The lateness at which
a flag sets was swept on the earlier kit-cell charge path only (``runs/pfd_lock_window.md``) and was
not swept again. A dead pump is caught when its phase drifts across the window within 1024 cycles: from
near-zero phase at close that takes a residue above about 190 ppm (ss), and from any phase above
about 254 ppm (a hand estimate, not run).

Modulus timing
--------------

The 2/3 cells read their P bits at different moments of the divided cycle, so P must change inside
the window that the divider bench measures around each fdiv rise. In the CI run of 73f07b5 the window
reaches from 2.98 ns before the rise to 2.51 ns after it, taking the narrowest bounds over tt, ss and
ff (rows divider_p_window_early and divider_p_window_late, schematic). The flow bench constrains P's
output delays to that window and prints P's slack against its late edge at the slow corner and
against its early edge at the fast corner (rows flow_p_setup_slow and flow_p_hold_fast). ``make flow``
records the routed delay from fdiv to P at each loop corner in ``flow/p_delay.txt``, and the loop runs
apply it. The row flow_p_delay_recorded holds the recorded delays within 20 ps of the routed ones. The
flow treats the reference and fdiv as asynchronous clocks.

The table below gives the routed logic's timing from the flow bench run that recorded
``flow/p_delay.txt`` (``python3 scripts/flow_bench.py --record`` on the tree with the search word, run
6 of ``runs/flow.md``; its ``signoff sim`` run on the same tree gave the same figures).
Both clocks are constrained at 8.0 ns with a 5 % derate, and detailed routing left no violation.

=====================================  ==========================  ===========================
Figure                                 Slow (1.60 V, 100 °C)       Fast (1.95 V, −40 °C)
=====================================  ==========================  ===========================
Worst setup slack                      +0.224 ns                   +1.741 ns
Worst hold slack                       +0.240 ns                   +0.098 ns
P slack against the window             +0.224 ns (late edge)       +3.608 ns (early edge)
P delay after the fdiv pin             1.767 to 2.289 ns           0.628 to 0.773 ns
=====================================  ==========================  ===========================

The latest P change at the slow corner comes within 224 ps of the window's late edge, and it sets
the worst setup slack there. Before the search word placed the logic again, that margin was 41 ps
(run 5).

Measured figures
----------------

The README's results table gives every row with its limit and its figures at tt, ss and ff, whether
each comes from the model, the schematic or the extracted pump, and the run that made it. The table
below repeats the specification's binding rows from the CI run of 18fcad2 on a clean clone, with each
figure's range over the three corners and their samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Source
     - Status
   * - band_low
     - ≤ 2.40 GHz
     - 2.111 to 2.356 GHz
     - schematic
     - met
   * - band_high
     - ≥ 2.50 GHz
     - 2.547 to 2.802 GHz
     - schematic
     - met
   * - band_overlap
     - ≥ 30 %
     - 60.88 to 64.68 %
     - schematic
     - met
   * - bandwidth
     - 0.7 to 1.4 MHz
     - 0.8546 to 1.225 MHz
     - model
     - met
   * - peaking
     - ≤ 2.0 dB
     - 1.040 to 1.599 dB
     - model
     - met
   * - jitter (ss, fraction 1/512)
     - ≤ 2.5 ps
     - 2.333 ps, an estimate
     - model
     - met
   * - fractional_spur
     - ≤ −42 dBc
     - −39.56 to −39.04 dBc
     - model
     - missed
   * - static_phase_error
     - ≤ 15 ps
     - 4.81 to 33.84 ps, read in lock at the pins' crossings
     - extracted pump
     - missed
   * - duty_cycle (ss)
     - 45 to 55 %
     - 49.45 to 50.58 %
     - schematic
     - met
   * - settling
     - ≤ 20 µs
     - 14.61 to 19.54 µs with the modulator's quantization removed, from the logic's Close and a residue
       of half the largest band step plus the search window's error. With the quantization, the 1 µs
       mean wanders by 1.58 to 1.71 ppm rms in lock (wander_ppm_rms).
     - model
     - met
   * - power (tt)
     - ≤ 30 mW
     - 13.61 mW
     - extracted pump
     - met
   * - lock
     - ≤ 10 ppm
     - 0.622 to 1.884 ppm
     - extracted pump
     - met
   * - model_agreement
     - ≤ 20 %
     - 1.52 to 2.97 %
     - model and extracted pump
     - met

The missed rows stand in ``signoff/pending`` with their reasons. The static phase error is set by
the pump's tilt over the control range and waits for the pump's rebuild, and the fractional spur
waits for the pump's static match within 2 %.
