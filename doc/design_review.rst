Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan
(cases 1 to 9), and again as it changed: on the plan alone (R1 to R3), on the first transistor loop
as built (L1 to L8), on the changes that followed (A1 to A5), on the drawn pump and the split loop
(P1 to P7), on the changes for P1 to P4 (Q1 to Q5), on the charge path (S1 to S5, T1 to T5) and on
its pins and the pump's targets (U1 to U6) and on the bank's ends (V1, V2). Each case below is fixed in the architecture, except P5,
P7, S3 and U4, which belong to the pump's rebuild, and U5 and U6, which are still open. The last
column names the test or run that covers it now. Figures in it come from the CI run of 73f07b5 on a
clean clone unless another run is named. Where the coverage is partial or its row is not met, the
column says so and gives the item's key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim that reads an early/late flag from a kit flip-flop settles with fdiv leading by about 45
       ps (tt) and 100 ps (ss), because the flop's capture window sits that far before its clock.
     - Serious
     - The pump is balanced open loop into an auto-zeroed 0.5 pF capacitor, and a comparator's sign
       drives the SAR over trim[4:0].
     - Pump bench (row static_phase_error, trim search on the measured net charge, 10 samples at tt, ss
       and ff) and the pump_cal bench (row pump_cal_flip, 64 reference cycles at the zero-charge code
       and one code either side). pump_cal_flip is met at tt, ss and ff (0.04 / 0.19 / 0.14 codes on the
       merged extraction). static_phase_error is not met (18.19 to 45.97 ps over the three corners),
       so the fix is only partly shown: pending as synth:spec:static_phase_error and
       pump:spec:static_phase_error. The comparator gives only the sign; each decision now integrates
       half its cycles at the trial code and half at the code below, so the SAR ends at the nearest
       code with half a step of residue, as the budget assumed (case T1).
   * - 2
     - Lock of one count in 32 cycles asserted during pull-in, so the trim ran in the loop and ended at
       code 0 or 31. Loss of lock could never fire.
     - Serious
     - Trim out of the loop. Lock on the cumulative count within ±1 and the lock window, loss of lock
       when the count moves by 3.
     - Logic bench cases offset_start_mismatch_ss (0.75 % start at ss, fraction 1/512, 10 % pump
       mismatch), vctrl_rail_low and vctrl_rail_high, closed around the behavioural loop model. The
       bench ran 19 cases with no failure (row logic_bench, ``runs/logic.md``).
   * - 3
     - The bank search and lock detector counted fdiv edges in the reference domain, which cannot
       sample them, and the FREQ strobe was shorter than an fdiv period.
     - Serious
     - Gray-coded fdiv counter read through two flops; toggle handshake for the FREQ shadow; the flow
       treats ref and fdiv as asynchronous.
     - Logic bench cases counter_slow and counter_fast (fdiv at 0.993 and 1.007 of the reference) and
       freq_write_modulus_29, which pass. The flow bench (bench flow, ``scripts/flow_bench.py``) times
       the routed logic with the two clocks in asynchronous groups (``set_clock_groups -asynchronous``
       in ``flow/constraint.sdc``), and every flow row was met in the CI run of b85112c
       (``runs/flow.md``).
   * - 4
     - The CML cell's output low level stays above 1.1 V, so the first TSPC cell never turns off.
     - Serious
     - The CML cell carries its own CML-to-CMOS output stage.
     - Divider bench rows divider_miscounts, the fdiv high and low times and the P window at tt, ss and
       ff, over every modulus from 16 to 31 at 2.15 and 2.8 GHz, all met. The same bench at the four
       crossings on the later TSPC cells meets every divider row (``runs/crossings.md``). At ff and
       2.15 GHz the odd moduli end about 11 ps earlier than the even ones, cause not found
       (divider-ff-odd-moduli).
   * - 5
     - A bank of 2.32 to 2.59 GHz misses 2.50 GHz at ss and 2.40 GHz at ff.
     - Serious
     - Bank span 2.27 to 2.64 GHz at tt, about 1 % a step, three steps a band.
     - Oscillator bench rows band_low, band_high and band_overlap at tt, ss and ff (2.126 to 2.373 GHz,
       2.529 to 2.786 GHz, 64.34 to 67.71 %), and the same bench at the four crossings after the bias
       change, all met (``runs/crossings.md``).
   * - 6
     - The bandwidth window was miscomputed and the gain spread left N out, so no filter met 0.7 to 1.4
       MHz with 2 dB of peaking.
     - Serious
     - Kv within ±15 % through a segmented varactor, gain spread ×0.78 to ×1.25.
     - Model bench rows bandwidth and peaking at tt, ss and ff, worst over Kv at both ends of the
       control range and N = 24.0 and 25.0, met (0.85 to 1.24 MHz, at most 1.57 dB). Kv itself spreads
       wider than ±15 % (osc-kv-range).
   * - 7
     - A 117 kHz zero settles to 1 ppm only 21 µs after reset, and the modulator makes the 1 µs mean
       wander by about 0.8 ppm rms.
     - Serious
     - Zero at 134 kHz, trim beside the bank search, settling taken without the modulator's
       quantization, wander printed on its own.
     - Model bench row settling at tt, ss and ff from the worst 0.75 % residue, met (14.25 to
       18.98 µs), and the 200 µs locked run that prints wander_ppm_rms (2.00 / 1.21 / 2.04 ppm rms at
       tt / ss / ff, above the plan's 0.7 to 0.9 ppm).
   * - 8
     - Scaling the error itself leaves an unshaped term with the LFSR's period, a line at 48.85 kHz of
       up to −39.7 dBc.
     - Serious
     - Scale about mid-scale and clip; sweep fractions near 1/2, 1 − 2^−9, 1 − 2^−20 and 2^−20.
     - Logic bench row modulator_bit_exact at those fractions in both modes; the model bench's
       fractional_spur sweep includes them.
   * - 9
     - A 3.5 µs transistor loop run is too short, and trapezoidal integration at 8 ps slows the tank,
       so a vctrl preset from the oscillator bench is tens of mV off.
     - Serious
     - Preset vctrl from an open-loop run of the same netlist at the same step; 4 µs run.
     - Loop bench at tt, ss and ff (rows lock_typical and lock), with its CPU in ``runs/loop.md``. The
       loop at ss with the preset off by ±3 and ±20 mV (``make loop-preset-offsets``) is recorded
       there. Its lock figure is within 10 ppm except at +20 mV (15.17 ppm), but none of the four
       runs has settled by the end of the lock window, which stands in ``signoff/pending``
       (review-9-preset). lock_typical and lock are met (1.60 to 3.32 ppm).
   * - R1
     - Stage 1's scaling term reaches the output unshaped and beats with the LFSR's lines, up to −21
       dBc at 1 kHz for fraction 2060/2^20.
     - Serious
     - Stage 1 subtracts its term from its input one cycle after its residue has added it. The
       specification's form stays as the mode tv_plain.
     - Logic bench row modulator_bit_exact in both modes, with any output outside −3 to +4 counted as a
       failure; the model bench's spur sweep at 2060/2^20, 2101/2^20 and near k/2047, whose records of
       2^21 cycles resolve lines from 0.76 kHz.
   * - R2
     - Nothing ties the arrival of the modulus bits to the moments when the 2/3 cells read them, so a
       change from 24 to 23 can count 31.
     - Serious
     - P is registered on fdiv; the divider bench measures the window; the flow constrains P's output
       delay; the loop run applies the routed delay.
     - Divider bench rows divider_p_window_early and divider_p_window_late at tt, ss and ff, met. The
       flow bench (bench flow, ``scripts/flow_bench.py``) gives the P outputs output delays from that
       window in ``flow/constraint.sdc``, −2.98 to +2.51 ns after the fdiv rise, the narrowest over tt,
       ss and ff, and prints their slack as rows flow_p_setup_slow and flow_p_hold_fast. ``make flow``
       writes the routed P delay to ``flow/p_delay.txt``, which the loop runs apply, and the row
       flow_p_delay_recorded compares it with the routed logic. The flow run of commit 04e6eb3 gave
       +0.249 ns of P slack at the slow corner and +3.600 ns at the fast one (``runs/flow.md``), and
       the loop at ss with the routed delay of 2.265 ns counted every cycle right (``runs/loop.md``,
       "Routed P delay").
   * - R3
     - Lock rises 2.56 µs after closing while the output is still hundreds of ppm off frequency.
     - Serious
     - Lock only after 1024 reference cycles within ±1 count and inside the lock window.
     - Logic bench case lock_after_settling_ss, which passes.
   * - L1
     - CI took 47 to 60 minutes on 8 cores, and would pass CI's hard limit on 2 cores with the new
       benches.
     - Serious
     - Digital oscillator in the settling run, a short preset, and a budget of 30 minutes on 8 cores
       and 160 CPU minutes.
     - ``.ci/run`` prints its wall time and CPU, and ``runs/ci.md`` keeps the CPU by bench. The budget
       is not met: 33 minutes 12 seconds and 193.4 CPU minutes on 8 cores, against 30 and 160
       (ci-budget, review-L1-loop-cpu).
   * - L2
     - The whole-loop run showed vctrl falling 48 mV in the first 50 ns while the tank started, and the
       note on a 1000 ppm preset offset was stale.
     - Weakens lock
     - Hold vctrl for the first 10 ns with the oscillator running; correct the note.
     - Loop bench runs 8 to 11 in ``runs/loop.md``; the note in ``doc/design_notes.rst`` is corrected.
       The whole transistor loop ran to its end at ss and ff after the repairs, at +2.44 and
       +1.68 ppm with vctrl 7.0 and 9.1 mV below the preset (``runs/loop.md``). At tt it was not run
       again, so that part stays in ``signoff/pending`` (review-L2-whole-loop).
   * - L3
     - The oscillator's tuning-line filter pulled the third pole down to about 3 MHz: 43° of phase
       margin and 3.1 dB of peaking.
     - Serious
     - The filter and the oscillator's tuning input are one network (C1 68 pF, R1 17.5 kΩ, C2 1 pF, 5
       kΩ into the varactors). The settling run drives its oscillator from vtune.
     - Model bench: Z(s) from an AC run of pump output, filter, tuning input and oscillator; rows
       bandwidth and peaking. The loop bench's settling run reads its oscillator's phase from vtune
       behind the tune cell.
   * - L4
     - The tail mirror's noise modulates the tank, about 1.9 ps of jitter at ss by this path alone.
     - Serious
     - Filter the tail gate and use a smaller mirror ratio.
     - Osc bench prints tail_sens_khz_per_ua at every corner (0.92 / 2.56 / −2.18 kHz/µA at tt / ss /
       ff); the model bench prints jitter_oscillator_tail_ps (0.32 ps at ss). A timer bypasses the
       filter's resistor at start-up only (``runs/osc.md``).
   * - L5
     - The trim left the static UP and DN currents 8 % apart, and the modulator's phase spread folds
       that into about 1.5 ps of jitter.
     - Serious
     - Match the static currents within 2 % at the trimmed code; cancel the UP switch's charge at its
       source.
     - Pump bench row pump_static_mismatch, not met at any corner (0.35 to 18.17 %), pending as
       synth:spec:pump_static_mismatch and pump:spec:pump_static_mismatch. jitter and fractional_spur
       use the measured pump curve with its UP side scaled by the measured mismatch (case P4), which
       dominates both. The bend is recorded against offset in ``runs/pump_gain.md``, from scratch
       runs that no row reads.
   * - L6
     - Supply pushing was −139 MHz/V at tt, with the varactor ladder on vdda.
     - Weakens reference spur
     - Bias the varactors from taps referred to vss and decouple them.
     - Osc bench prints pushing_mhz_per_v at every corner (−53.6 / −55.2 / −60.2 MHz/V at tt / ss /
       ff).
   * - L7
     - The pump bench fed the pump an ideal 22 µA, 22 % above the bias block's current at ss.
     - Falsifies static phase error at ss
     - Feed the pump bench from the bias block.
     - Pump bench and pump_cal bench take their reference from spice/bias.spice at every corner.
   * - L8
     - The divider, PFD and bias benches had no row, so a divider or bias slip passed CI.
     - Weakens coverage
     - Rows of the project's own on those benches.
     - Rows on the divider, pfd_window and bias benches at tt, ss and ff in ``signoff/synth.toml``,
       all met.
   * - A1
     - With R1's correction the output falls into exact cycles at simple fractions, whose lines a pump
       mismatch folds in band.
     - Weakens fractional spur
     - Keep the correction, match the pump within 2 %, sweep 0, 1/4, 3/4, 1/8 and 7/8, print periods
       and both modes.
     - Model bench spur sweep at those fractions in both modes, with the period printed where found
       (10,235 cycles at fraction 0, 16,376 at 1/4 and 32,752 at 1/2, inside the records of 2^21 cycles);
       the two comparisons print in both modes. fractional_spur is not met with the measured mismatch
       (synth:spec:fractional_spur, case P4).
   * - A2
     - The corrected stage 1 no longer feeds back a single 1 ± 2^−12, and its sum needs a wider adder.
     - Departs from the specification's sentence
     - Stated in the architecture; the plain form stays as tv_plain.
     - Logic bench row modulator_bit_exact in both modes (the sum needs 23 bits,
       ``runs/modulator.md``).
   * - A3
     - Peaking judged on loop gain alone misses ff, where the passives are low.
     - Blocks peaking at ff
     - C1 68 pF, Icp 72 µA, zero at 134 kHz.
     - Model bench rows bandwidth and peaking, from the AC run at each corner, so the passives are at
       their corner, met (at most 1.57 dB, at ff).
   * - A4
     - The CI budget did not close with every bench of the plan.
     - Blocks every landing
     - 160 CPU minutes for everything CI runs.
     - ``runs/ci.md``; the drawn pump's configuration ``signoff/pump.toml`` holds its row at tt alone.
       The budget is not met (ci-budget).
   * - A5
     - The count rule flags lock with a dead pump whose residue is under 980 ppm.
     - Weakens the lock flag
     - Lock also needs the lock window for the same 1024 cycles.
     - Logic bench cases dead_pump_200_ppm and dead_pump_900_ppm, which pass, and the pfd_window
       bench row pfd_lock_window_decisions, met. The bound depends on the phase at close and was worked out by hand, not
       run (review-A5-bound).
   * - P1
     - CI took 103 of its 120 minutes on 8 cores, and its printed CPU left out the ff settling run,
       which reached its time-out. The extracted pump's 391 fingers slowed every pump bench.
     - Blocks every landing
     - Settling run from steady state, the extraction's parallel fingers merged into one device of
       the summed width and nf, static phase error at tt judged once in the pump's configuration, the
       filter fault on a short bench at tt, each bench held to its share.
     - ``.ci/run`` prints wall time and CPU; the CI run of 636fcaf took 41 minutes 47 seconds and
       239.3 CPU minutes with no bench at its time-out, against 30 and 160 (``runs/ci.md``, by bench),
       and that of db2657a 64 minutes and 403.2. The merge cut the pump bench by about 30 %, the filter
       fault runs one short bench, and the charge-path benches (``pfd_core`` with the lock window's
       pins as load) cut the pump bench to 29.0, pump_cal to 21.8 and the model bench to 22.8 CPU
       minutes. The CI run of 73f07b5, the same tree but for docs, took 33 minutes 12 seconds and
       193.4 CPU minutes. The loop bench (118.8 CPU minutes in the run of 636fcaf) keeps the budget
       open (ci-budget, review-L1-loop-cpu, pump-cal-cpu, model-bench-cpu).
   * - P2
     - The lock figure measured the bench's 200 ps start step and about 7 ppm of step error, not the
       circuit.
     - Falsifies lock
     - The settling run starts in steady state at its own deck's zero-charge lag and reads lock over
       0.2 to 1.2 µs, with the step limit checked at half the step.
     - Loop bench rows lock_typical and lock from the steady start (``runs/loop.md`` and the CI run
       in ``runs/ci.md``). At the 100 ps step the half-step pair at tt moved lock by 10.7 ppm and
       agreement_pct by 10.5 points; the settling deck now sets chgtol to 0.1 fC and a 50 ps limit,
       and its half-step pair at tt (25 ps, bench loop_settle_half_step) moved lock by 0.055 ppm
       (+2.651 to +2.706) and agreement_pct by 0.71 points (2.44 to 1.73), inside 1 ppm and 2
       points (``runs/loop.md``, "The settling run at 50 ps with chgtol 0.1 fC").
   * - P3
     - model_agreement compared a model with 13 to 16 % more loop gain and a pump curve at another
       vctrl.
     - Falsifies model_agreement
     - The model runs with the settling run's own fitted line, its pump curve at the run's vctrl and
       trim code and its divider delay, on the response to a 200 ps step at 1.2 µs.
     - Row model_agreement at tt, ss and ff, met (2.49 / 1.29 / 2.24 %); at tt 2.44 % at the bench's
       converged step and 1.73 % at half of it (``runs/loop.md``).
   * - P4
     - The fractional spur and jitter rows were judged on the nominal pump, while the samples leave
       the static currents up to 14.7 % apart.
     - Falsifies fractional_spur and jitter
     - The model scales the UP side of the measured curve by the measured mismatch in both signs and
       judges the worse; the pump term takes the measured reset pulse.
     - Model bench rows fractional_spur and jitter, with spur_mismatch_pct and both signs printed
       beside them; the sweep on the worst ss samples' own curves is in ``runs/spurs.md``. Both rows
       are not met at 18.17 %, the worst sample of the CI runs of 636fcaf and 73f07b5 (jitter 3.99 ps
       at ss, fractional_spur −33.34 dBc at worst), pending as synth:spec:jitter and
       synth:spec:fractional_spur.
   * - P5
     - The pump's net charge tilts over vctrl, because its switches' sources follow vctrl, both
       cascodes leave saturation at the ends of the range at ss and the followers hold the dummy off
       core.
     - Blocks static_phase_error and pump_static_mismatch
     - Rebuild of the pump core (cascoded steering, one rail-to-rail amplifier, four times the UP
       mirror's area), not done yet.
     - DC points at tt, ss and ff show both cascodes out of saturation at their ends of the range
       at ss (``runs/pump_cascodes.md``), and the netlist's comment says so. The circuit fix is not
       built, and static_phase_error and pump_static_mismatch are not met (synth:spec and pump:spec
       static_phase_error and pump_static_mismatch). Three attempts at the rebuilt core on the
       schematic are in ``runs/pump_rebuild.md``: one with both cascodes saturated at ss and the
       dummy within 0.52 mV of core with both pulses on, whose tilt at ss is still about 30 ps.
   * - P6
     - Three ss samples lost a whole UP pulse at 0.45 V, which read as a cliff of about −240 ps.
     - Falsifies static_phase_error at ss
     - Trace with 5 ps steps and probes on the switches and the PFD flip-flops.
     - Trace in ``runs/pump_static_phase_error.md``: 5 ps steps lose the same 14 fC, and the
       operating point had one PFD flip-flop set. The pump bench now starts both flip-flops and
       their slave latches clear, and the ss samples now read 22.87 to 45.97 ps, set by the tilt at
       1.25 V (synth:spec:static_phase_error).
       The pump_cal bench starts them clear the same way, and its decisions then fall in the order of
       the codes (``doc/design_notes.rst``, "Calibration decisions out of order").
   * - P7
     - The pump's layout script routes every net to trunks at its edge: 98,277 µm² and 2,652 fF of
       wire.
     - Weakens static_phase_error, pump_static_mismatch and the drivers' power
     - Draw the rebuilt pump with explicit placements and wires, switches, drivers and amplifier
       beside the output, not done yet.
     - ``signoff/pump.toml`` prints pump.area_um2 and pump.wiring_fF (98,277 µm² and 2,684 fF in the
       CI run of 54090aa, the present layout's own figures). The rebuilt layout is not drawn yet, so
       the fix is not shown, and static_phase_error on the extraction is not met
       (pump:spec:static_phase_error, synth:spec:static_phase_error, review-P7-pump-layout).
   * - Q1
     - A settling run that starts at lock reads lock with a dead pump, and its window reads the start
       phase at about 0.5 ppm a ps.
     - Falsifies lock
     - The ten-cycle run keeps its 200 ps offset and its count and correction are rows at every
       corner; the start phase is the settling deck's own zero-charge lag; the model's figure for the
       same window is printed beside the lock figure.
     - Rows loop_count_errors and loop_correction_right at tt, ss and ff, met; model_freq_error_ppm
       printed beside the lock figure; the zero-charge lag from the settling deck's own open-loop
       runs, with tests in ``tests/test_loop_bench.py``.
   * - Q2
     - Subtracting each trajectory's settled mean after the step halves any error.
     - Falsifies model_agreement
     - Each trajectory less its own mean before the step, compared over at least 120 cycles after it.
     - agreement_pct in ``scripts/model_bench.py`` over 130 cycles after the step, each trajectory
       less its mean over the 100 cycles before it; ``tests/test_loop_model.py`` checks that twice the
       loop gain reads 25 % and that an offset that stays after the step counts in full.
   * - Q3
     - Merging fingers with ngspice's m gives N fingers one draw of a single finger's sigma, and the
       merge renumbers the samples.
     - Falsifies every mismatch row
     - Merge into the summed width and nf, never m or the kit's mult; compare 20 seeds on both
       netlists; trace P6 before the merge.
     - ``tests/test_merge_extraction.py`` compares width by model, l and terminals and capacitance by
       net with Magic's extraction on every build. ``runs/pump_layout.md`` gives the 20 seeds at tt on
       both netlists (sigma 3.29 % flat, 3.09 % merged) and the kit's geometry factor that leaves the
       DN sink's sigma about 6 % lower merged. The P6 trace was made before the merge.
   * - Q4
     - A mismatch typed into the model from one CI run stays when a later pump change raises it.
     - Falsifies fractional_spur and jitter over time
     - The typed figure carries a content hash of the pump's netlist and layout script, and a test
       fails when they change.
     - ``tests/test_mismatch.py`` holds the typed figure with its run and the sha256 of
       spice/pump.spice, layout/pump.tcl, scripts/merge_extraction.py, spice/pfd_core.spice and
       benches/pump.sp. The merge itself changed the worst sample from 14.72 to 16.02 % and was
       caught this way, and taking the lock window out of the pump bench gave the pump's devices new
       mismatch draws (the kit draws them in netlist order) and moved it to 18.17 %.
   * - Q5
     - The CPU shares covered only five benches and were below the records.
     - Blocks the CI budget
     - A split of the whole 160 minutes by bench, each bench measured against it at every corner.
     - ``runs/ci.md`` gives every bench of the CI runs of db2657a and 636fcaf beside its share of
       the 160 minutes; in the run of 636fcaf the pump bench is inside its share, and the loop,
       pump_cal and model benches miss theirs (review-L1-loop-cpu, pump-cal-cpu, model-bench-cpu).
   * - S1
     - The pump bench reads the static phase error with cal high, while in lock the DN flip-flop takes
       fdiv through the select's other input (one sample read +1.0 ps with cal high and −30.6 ps with
       cal low).
     - Falsifies static_phase_error
     - The select sits at the PFD's pins as clocked inverters of one size, UP's a copy that takes ref on
       both inputs; the pump bench trims with cal high and reads the static phase error on an aligned
       ref and fdiv pair with cal low.
     - Pump bench: static_phase_error is the lock pair's figure at 0.45, 0.85 and 1.25 V inside the
       three trimmed runs, with calibration_phase_ps and lock_less_calibration_ps printed
       (``tests/test_pump_lock.py``). The row is not met (signoff/pending, static_phase_error).
   * - S2
     - The static mismatch after trim is the kit cells' random UP/DN pulse-width difference, which the
       net-charge trim pays for with current.
     - Blocks pump_static_mismatch, fractional_spur and jitter
     - The charge path from the pins to the pump's switch gates is hand-sized transistors of one
       structure for UP and DN, and the pump's switch drivers are wide and ratioed alike.
     - Row pfd_width_mismatch, ten samples at tt, ss and ff, met (−0.26 to 0.55 %, CI run of aec35fc); the pump bench
       prints the widths at the switch gates. pump_static_mismatch is still not met, because the
       trim now pays for the pump's own switching charge and tilt (signoff/pending,
       pump_static_mismatch; ``runs/pfd_charge_path.md``).
   * - S3
     - A second balance at the locked vctrl would cost about 2.3 µs, and settling has 1 µs of margin
       at ss.
     - Blocks settling
     - The pump must be flat over 0.45 to 1.25 V.
     - Not covered yet: the pump core's rebuild. The tilt is the largest part of static_phase_error
       (signoff/pending, static_phase_error).
   * - S4
     - CI's CPU in minutes depends on the machine (83.4 and 209.4 CPU minutes for one tree).
     - Weakens the CI budget
     - .ci/run times a fixed speed reference and prints CI's CPU in its units, held at 190.
     - ``.ci/run`` with ``scripts/ci_speed.py`` and ``benches/speed_reference.sp``
       (``tests/test_ci_speed.py``); ``runs/ci.md``.
   * - S5
     - The nominal pump curve met the fractional spur by 0.3 dB at tt, mostly from its shape near zero
       offset.
     - Weakens fractional_spur
     - The model bench prints the nominal curve's largest local-gain deviation within ±0.3 ns of zero
       against its side slopes, and the charge path is shaped to hold it within 5 % and the nominal
       curve's worst line at −48 dBc or lower.
     - pump_local_gain_dev_pct and frac_spur_nominal_dbc printed by the model bench at every corner
       (``tests/test_pump_curve_gain.py``). In the CI run of aec35fc: 6.10 / 7.70 / 4.04 % and −48.00 / −43.21 /
       −51.81 dBc at tt / ss / ff, so the curve meets both targets at ff, the line alone at tt and
       neither at ss.
   * - T1
     - The sign-only SAR keeps the lower code, so its residue reaches a whole code.
     - Blocks static_phase_error
     - Each decision ends at the nearest code.
     - pump_trim integrates half of each comparison at the trial code and half at the code below, so
       the SAR ends at the nearest code in the same 375 cycles. Logic-bench cases trim_nearest_below
       and trim_nearest_above (zero charge at 13.3 and 13.7 codes) end at 13 and 14; the RTL before
       the change ended the second at 13 (``runs/logic.md``). The pump bench prints the residue at
       0.85 V: 0.14 to 2.52 / 0.54 to 2.06 / 0.22 to 2.90 ps at tt / ss / ff over ten samples, the ff
       figure above half a code at one sample, whose trimmed run reads 0.17 fC off its trial run, a
       difference not yet traced to the bench's step error
       (``runs/pump_static_phase_error.md``).
   * - T2
     - The pump bench searches on the output's charge, while the chip decides through the calibration
       capacitor and comparator.
     - Falsifies static_phase_error
     - The bench applies the RTL's decision rule; pump_cal prints the calibration path's offset.
     - The pump bench and the model's pump deck end their searches by pump_trim's rule, read from the
       charges of the two neighbouring codes (``tests/test_pump_search.py``,
       ``tests/test_model_pump_search.py``, each against the RTL's rule over the whole range). Row
       pump_cal_offset holds the code at which the calibration capacitor holds still, less the output
       path's zero-charge code, within ±0.5 codes at tt, ss and ff: +0.007 / −0.000 / −0.212 codes
       (one nominal run a corner, merged extraction, ``runs/pump_static_phase_error.md``).
   * - T3
     - A skew sigma of 3 ps cannot hold the 2 % static mismatch at ss.
     - Blocks pump_static_mismatch
     - The skew gets 1 % of the 2 %, worst of ten samples.
     - Row pfd_width_mismatch at ±1 %, ten samples at every corner, met; the pump bench prints the
       width at the switch gates.
   * - T4
     - With the select behind the input buffers, the buffers stay outside the trim.
     - Weakens static_phase_error
     - The select is behind the pins' receivers, ahead of the input buffers.
     - Row pfd_lock_offset at ±6 ps, ten samples at tt, ss and ff, with the chip's sources on the pins
       (U1).
   * - T5
     - Three separate lock runs would add about 18 % to the pump bench.
     - Weakens the CI budget
     - The lock pairs are read inside the three trimmed runs.
     - ``benches/pump.sp``; the bench's CPU in ``runs/ci.md``.
   * - U1
     - The benches drove both PFD pins from matched kit inv_16, while in the chip fdiv comes from the
       last TSPC cell's output stage and the select loads each pin with about 100 fF: at ss the UP
       less DN width, less the pins' crossing difference, read +28 ps with fdiv from that stage.
     - Falsifies static_phase_error
     - A receiver on each pin, the same chain on ref and fdiv, first stage N 4 / P 10 µm (17 fF
       a pin). Every charge-path and loop deck drives the pins from ``spice/pin_sources.spice``: the
       reference through kit inverters from a 100 ps PWL, fdiv through the TSPC output stage with the
       top level's load.
     - Rows pfd_width_mismatch and pfd_lock_offset, ten samples at tt, ss and ff, read at the pins'
       50 % crossings; the pump bench's lock figure read the same way; the settling and ten-cycle decks
       take the same sources (``runs/pfd_pins.md``).
   * - U2
     - With receivers, calibration feeds both flip-flops from the ref receiver, so the fdiv receiver
       is outside the trim, and a load difference between the receivers makes UP late in every sample.
     - Falsifies static_phase_error
     - Both receivers drive three select inputs; their random and systematic difference counts in
       the 6 ps lock-against-calibration line.
     - Row pfd_lock_offset, ten samples at every corner. The first stage was widened from N 1.5 µm
       after one sample read −11.6 ps at ss (design notes).
   * - U3
     - A receiver's delay depends on its input edge, and the TSPC cell's edge moves with the corner.
     - Falsifies static_phase_error
     - The TSPC output stage went to N 4 / P 8 µm so that fdiv's edge lies near the reference's; the
       offset from the edges alone is recorded at each corner.
     - The PFD bench prints both pins' 20 to 80 % edges; nominal offset from the edges alone +0.51 /
       +0.74 / −0.75 ps at tt / ss / ff (``runs/pfd_pins.md``).
   * - U4
     - The core's 5 ps tilt each side of vmid is about 1.5 % of the static currents at ss, while the
       2 % mismatch row leaves the control range only ±0.5 %.
     - Falsifies pump_static_mismatch, weakens fractional_spur
     - Two targets for the rebuilt core: the static UP/DN ratio within ±0.5 % over the range at each
       corner, and the net-charge tilt within 5 ps.
     - Not covered yet: the row pump_ratio_spread is not built (review-U4-ratio-spread). On the
       schematic of the rebuild's attempt 2 the net static current moved by 0.83 to 0.96 % of Icp over
       the range (``runs/pump_rebuild.md``).
   * - U5
     - Built, the lock window is 1.76 / 2.32 / 2.86 ns at ff / tt / ss, so the plan's dead-pump bound
       no longer holds as stated.
     - Weakens the lock flag
     - The datasheet states the bound at each corner from logic-bench cases near the window's early
       edge.
     - Not covered yet: the bound from any phase is a hand estimate (review-A5-bound).
   * - U6
     - The plan's CPU a corner for pump_cal, model and loop was above its own shares, and both were in
       minutes of one machine.
     - Weakens the CI budget
     - Shares restated in units of the speed reference beside the measured figures.
     - ``.ci/run`` prints CPU in units; the shares are still written in minutes in review-L1-loop-cpu,
       model-bench-cpu and ci-budget, which stay pending (``runs/ci.md``).
   * - V1
     - With the top level's tank load, band 0 at vmid sat 0.93 % under 2.50 GHz at ss.
     - Falsifies the range row
     - Bank 9.3 % larger, fixed capacitor 1.39 pF.
     - Rows band_top_at_vmid and band_bottom_at_vmid, logic case start_up_ss_top.
   * - V2
     - The last window's count could move band 0 at ss to −1.00 %; settling from Close read 20.26 µs.
     - Falsifies settling
     - Search word at 17/16 of the word; nearer of two bands kept.
     - Rows settling and logic_settle_last_window_phase.
