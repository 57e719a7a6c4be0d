Pump bench: net charge per cycle, balance trim, static UP and DN currents

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
.csparam vsupply={vdd}

* Bias block, enabled from the start
Venin enin 0 0
Xen enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
Xbias vdda 0 en ib_osc ib_cml ib_buf ib_amp iref vmid bias

* Load the other bias outputs as their blocks do
Xlosc ib_osc ib_osc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_iref iref 0 20f
cw_vmid vmid 0 20f

* Reference and divided clock, driven as the chip drives them
* With cal high the PFD sees ref on both inputs: the edge at 0.2 ns clears both flip-flops, and the one at
* 2 ns gives the calibration pair. cal falls at 5.1 ns, while both inputs are low and 0.9 ns before the
* next edge, so that the select never switches under a clock.
* With cal low, ref and fdiv rise together at 6 and 8.5 ns, and the second is the pair that the loop sees in
* lock. The first pair after the select switches is not steady: the select input that has just been
* disabled still holds charge on its stack node. Then ref alone holds UP from 12 ns and fdiv alone holds DN
* from 16.4 ns, for the static currents. Each current is read about 1.5 to 2.3 ns after the pump switches it
* on, when the slow corner has settled too.
* The divided clock's drive leads by 137 ps, its source's extra delay at tt. The first run moves it by the
* pins' difference at the read lock pair, and every run reads the lock figure against the pins' crossings.
Vrefin refin 0 PWL(0 {vdd} 0.2n {vdd} 0.3n 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3.5n 0
+ 3.6n {vdd} 6n {vdd} 6.1n 0 7n 0 7.1n {vdd} 8.5n {vdd} 8.6n 0 10n 0
+ 10.1n {vdd} 12n {vdd} 12.1n 0 15.3n 0 15.4n {vdd})
Vdivin divin 0 PWL(0 {vdd} 5.863n {vdd} 5.963n 0 6.863n 0 6.963n {vdd} 8.363n {vdd} 8.463n 0 9.863n 0
+ 9.963n {vdd} 14.863n {vdd} 14.963n 0 15.463n 0 15.563n {vdd} 16.263n {vdd} 16.363n 0)
Vcalin calin 0 PWL(0 {vdd} 5.1n {vdd} 5.2n 0)
Xrefsource vddd 0 refin ref ref_source
Xdivsource vddd 0 divin fdiv fdiv_source
Xcal1 calin 0 0 vddd vddd caln sky130_fd_sc_hd__inv_2
Xcal2 caln 0 0 vddd vddd pfdcal sky130_fd_sc_hd__inv_2

* Static controls, inverted by their drivers
* The pump stays in its normal mode: its cal and zero inputs are low, only the PFD's cal toggles.
Vlowin lowin 0 {vdd}
Xlow lowin 0 0 vddd vddd low sky130_fd_sc_hd__inv_2
Vtrim4 tin4 0 0
Vtrim3 tin3 0 {vdd}
Vtrim2 tin2 0 {vdd}
Vtrim1 tin1 0 {vdd}
Vtrim0 tin0 0 {vdd}
Xtrim4 tin4 0 0 vddd vddd trim4 sky130_fd_sc_hd__inv_2
Xtrim3 tin3 0 0 vddd vddd trim3 sky130_fd_sc_hd__inv_2
Xtrim2 tin2 0 0 vddd vddd trim2 sky130_fd_sc_hd__inv_2
Xtrim1 tin1 0 0 vddd vddd trim1 sky130_fd_sc_hd__inv_2
Xtrim0 tin0 0 0 vddd vddd trim0 sky130_fd_sc_hd__inv_2

* Device under test
* The PFD's charge path, with the lock window's input pins as its load; the window itself does not bear on
* the static phase error
Xpfd vddd 0 ref fdiv pfdcal up upb dn dnb pfd_clkup pfd_clkdn pfd_qup pfd_qdn pfd_core
Xwin 0 pfd_clkup pfd_clkdn pfd_qup pfd_qdn pfd_window_pins
* Start every run with both PFD flip-flops clear
* The operating point of a flip-flop is bistable, and in some runs it came out set. The pump then ran UP or
* DN from time zero to the first edge, and the dummy (0.31 V against 0.48 V) had not settled by the measured
* pair, which lost a whole pulse (ss samples 1 and 2 at 0.45 V, 2 and 3 at 1.25 V). Each output and its
* inverted copy are set, and the arming nodes are left to the operating point.
.ic v(pfd_qup)=0 v(pfd_qdn)=0 v(xpfd.qbup)={vdd} v(xpfd.qbdn)={vdd}
* Wires between the PFD and the pump, as at the top level
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
Xpump vdda 0 up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 low low low vmid out c1top cmp pump
Xfilter 0 out c1top filter
Xcmpload cmp 0 0 vddd vddd cmpn sky130_fd_sc_hd__inv_2

* Output held by the bench
* The 100 ohm feed keeps an ideal source off the filter's 1 pF.
Vout hold 0 0.85
Rhold hold out 100

.control
set num_threads=1
* Integrate with gear, which holds the net charge within 0.03 fC of 5 ps steps at 100 ps and stays close at 0.5 ns,
* where trapezoidal steps drift by a code over 64 cycles
* trtol=5 and 7 saved a third of the time points but moved the charge of a pulse pair by 0.2 to 0.9 fC (ff),
* several trim codes. KLU takes 8 % off each run and moves the charge by 0.01 fC.
option method=gear trtol=3 klu
let vsup = vsupply
set vsup = "$&vsup"
let vhalf = vsupply/2
set vhalf = "$&vhalf"

* Measure the untrimmed pump at code 16 at three output voltages
* Each run reads the cal-high pair, whose charge the search starts from, and then with cal low the aligned
* pair of lock, whose charge gives untrimmed_ps.
set untrimmed = 0
alter vtrim4 dc = 0
alter vtrim3 dc = $vsup
alter vtrim2 dc = $vsup
alter vtrim1 dc = $vsup
alter vtrim0 dc = $vsup
foreach vo 0.45 0.85 1.25
  alter @vout[dc] = $vo
  tran 0.1n 11.5n 0 0.1n
  rusage time traniter

  * Read both pairs
  * A failed measure keeps its vector's old value and an integral past the run's end reads 0, so each
  * charge starts at 1 C and the run's last time point is checked.
  let qcycle = 1
  let qlock = 1
  meas tran qcycle integ i(vout) from=2.2n to=5n
  meas tran qlock integ i(vout) from=8.7n to=11.5n
  let tlast = time[length(time) - 1]
  if tlast < 11.499e-9 or qcycle = 1 or qlock = 1
    echo "Error: the code-16 run at $vo V ended at $&tlast s or left a pair's charge unread"
    quit 1
  end

  * Time the pins of the lock pair
  let refcross = 1
  let divcross = 1
  meas tran refcross when v(ref)=$vhalf rise=1 from=8.2n to=9.5n
  meas tran divcross when v(fdiv)=$vhalf rise=1 from=8.2n to=9.5n
  if refcross = 1 or divcross = 1
    echo "Error: a pin of the lock pair did not rise between 8.2 and 9.5 ns in the code-16 run at $vo V"
    quit 1
  end
  let pins = 1e12*(divcross - refcross)
  if $vo = 0.45
    set quntrimmed045 = "$&qcycle"
    set qlock16045 = "$&qlock"
    set pins16045 = "$&pins"

    * Align the divided clock's drive for every later run
    let move = divcross - refcross
    let drive = @vdivin[pwl]
    let point = 2
    while point < length(drive)
      let drive[point] = drive[point] - move
      let point = point + 2
    end
    alter @vdivin[pwl] = drive
  end
  if $vo = 0.85
    set quntrimmed085 = "$&qcycle"
    set qlock16085 = "$&qlock"
    set pins16085 = "$&pins"
  end
  if $vo = 1.25
    set quntrimmed125 = "$&qcycle"
    set qlock16125 = "$&qlock"
    set pins16125 = "$&pins"
  end
  destroy all
end

* Search the trim code at mid-supply on the net charge of one pulse pair
* Each trial stops after the pair. A code is never stepped within a run, because the UP mirror's gate
* takes about 10 ns to settle after the trim switches move.
* The search keeps the largest code tried whose charge is not positive (lo) and the smallest whose charge
* is (hi), until they are neighbours. Codes 0 and 32 stand as untried ends; when code 1 is positive, code 0
* is run too, so that both neighbours have a charge. It starts from the code-16 charge carried to mid-supply,
* steps by 0.22 fC a code, interpolates once both ends are tried, and halves from the fifth trial on.
* Below code 16 the first guess takes 0.2 fC off for the step across the MSB, and above it steps by 0.27 fC
* a code, as the trials at tt, ss, ff and on nine samples came out. The guesses only set how many trials
* it takes.
alter @vout[dc] = $vhalf
let q16 = $quntrimmed085 + ($vhalf - 0.85)*($quntrimmed125 - $quntrimmed085)/0.4
let guess = 16 - (q16 + 2e-16)/2.2e-16
if q16 < 0
  let guess = 16 - q16/2.7e-16
end
set guess = "$&guess"
set lo = 0
set hi = 32
set qlo = 0
set qhi = 0
set lomeasured = 0
set himeasured = 0
set trials = 0
repeat 13
  let gap = $hi - $lo
  let endrun = 0
  if gap <= 1
    if $lomeasured = 0
      let endrun = 1
    end
    if endrun = 0
      break
    end
  end

  * Choose the next code inside the bracket
  let next = $guess
  if $lomeasured = 1
    let next = $lo - ($qlo)/2.2e-16
  end
  if $himeasured = 1
    let next = $hi - ($qhi)/2.2e-16
    if $lomeasured = 1
      let next = $lo - ($qlo)*($hi - $lo)/(($qhi) - ($qlo))
    end
  end
  if $trials >= 4
    let next = ($lo + $hi)/2 - 0.5
  end
  let trial = floor(next + 0.5)
  let low = $lo + 1
  let high = $hi - 1
  if trial < low
    let trial = low
  end
  if trial > high
    let trial = high
  end
  if endrun = 1
    let trial = 0
  end

  * Run the trial
  foreach bit 0 1 2 3 4
    let level = $vsup*(1 - (floor(trial/2^$bit) - 2*floor(trial/2^($bit + 1))))
    alter vtrim$bit dc = $&level
  end
  tran 0.1n 5n 0 0.1n
  rusage time traniter
  meas tran qcycle integ i(vout) from=2.2n to=5n
  echo "trial code $&trial: $&qcycle C"
  if qcycle <= 0 | endrun = 1
    set lo = "$&trial"
    set qlo = "$&qcycle"
    set lomeasured = 1
  else
    set hi = "$&trial"
    set qhi = "$&qcycle"
    set himeasured = 1
  end
  let count = $trials + 1
  set trials = "$&count"
  destroy all
end

* Take the nearest code by pump_trim's rule
* The chip integrates half its cycles at the higher of two neighbouring codes and half at the lower, so the
* sum of their charges stands for the charge at their midpoint: the higher code is kept unless that sum is
* positive. When code 31 is not positive, 31 stands, as in the chip. With the charge rising by code, this
* ends where the chip's search does.
let gap = $hi - $lo
if gap > 1 | $lomeasured = 0
  echo "Error: trim search left codes $lo to $hi open after $trials trials"
  quit 1
end
set code = $lo
if $himeasured = 1
  let qmid = $qlo + $qhi
  if qmid <= 0
    set code = $hi
  end
end
echo "search ends at code $code after $trials trials"

* Measure at the trimmed code at three output voltages
* Each run reads the cal-high pair that the chip trims on, then with cal low the aligned pair of lock, and
* then the static currents.
let chosen = $code
foreach bit 0 1 2 3 4
  let level = $vsup*(1 - (floor(chosen/2^$bit) - 2*floor(chosen/2^($bit + 1))))
  alter vtrim$bit dc = $&level
end
set worst = 0
set worstcalibration = 0
set worstshift = 0
set worstmismatch = 0
foreach vo 0.45 0.85 1.25
  alter @vout[dc] = $vo
  tran 0.1n 19.4n 0 0.1n
  rusage time traniter

  * Read the charges and currents, each from 1 so that a failed measure shows, as in the code-16 runs
  let qcal = 1
  let qlock = 1
  let iup = 1
  let idn = 1
  meas tran qcal integ i(vout) from=2.2n to=5n
  meas tran qlock integ i(vout) from=8.7n to=11.5n
  meas tran iup avg i(vout) from=14.2n to=15n
  meas tran idn avg i(vout) from=18.6n to=19.4n
  let tlast = time[length(time) - 1]
  if tlast < 19.399e-9 or qcal = 1 or qlock = 1 or iup = 1 or idn = 1
    echo "Error: the run at code $code and $vo V ended at $&tlast s or left a charge or current unread"
    quit 1
  end
  let refcross = 1
  let divcross = 1
  meas tran refcross when v(ref)=$vhalf rise=1 from=8.2n to=9.5n
  meas tran divcross when v(fdiv)=$vhalf rise=1 from=8.2n to=9.5n
  if refcross = 1 or divcross = 1
    echo "Error: a pin of the lock pair did not rise between 8.2 and 9.5 ns at code $code and $vo V"
    quit 1
  end
  let pins = 1e12*(divcross - refcross)

  * Time the lock pair's pulses at the PFD's outputs and at the pump's switch gates
  * upl falls and dnh rises while their switches are on. Each edge time starts at 1 s, and every edge must
  * lie between the calibration pair's settling and the end of the lock window.
  if $vo = 0.85
    let uprise = 1
    let upfall = 1
    let dnrise = 1
    let dnfall = 1
    let uplfall = 1
    let uplrise = 1
    let dnhrise = 1
    let dnhfall = 1
    meas tran uprise when v(up)=$vhalf rise=1 td=8n
    meas tran upfall when v(up)=$vhalf fall=1 td=8n
    meas tran dnrise when v(dn)=$vhalf rise=1 td=8n
    meas tran dnfall when v(dn)=$vhalf fall=1 td=8n
    meas tran uplfall when v(xpump.upl)=$vhalf fall=1 td=8n
    meas tran uplrise when v(xpump.upl)=$vhalf rise=1 td=8n
    meas tran dnhrise when v(xpump.dnh)=$vhalf rise=1 td=8n
    meas tran dnhfall when v(xpump.dnh)=$vhalf fall=1 td=8n
    if upfall <= uprise or upfall > 11.5e-9 or dnfall <= dnrise or dnfall > 11.5e-9
      echo "Error: the lock pair's UP and DN pulses at 0.85 V were not found between 8 and 11.5 ns"
      quit 1
    end
    if uplrise <= uplfall or uplrise > 11.5e-9 or dnhfall <= dnhrise or dnhfall > 11.5e-9
      echo "Error: the lock pair's pulses at the pump's gates at 0.85 V were not found between 8 and 11.5 ns"
      quit 1
    end
    let upwidth = 1e12*(upfall - uprise)
    let dnwidth = 1e12*(dnfall - dnrise)
    let upgatewidth = 1e12*(uplrise - uplfall)
    let dngatewidth = 1e12*(dnhfall - dnhrise)
    set upwidth = "$&upwidth"
    set dnwidth = "$&dnwidth"
    set upgatewidth = "$&upgatewidth"
    set dngatewidth = "$&dngatewidth"
  end

  * Convert to phase against this run's Icp
  * In lock, a late fdiv crossing adds its delay to UP's net charge, so the pins' difference is taken off.
  let icp = (iup - idn)/2
  let mismatch = 100*(iup + idn)/icp
  let calibration = 1e12*qcal/icp
  let phase = 1e12*qlock/icp - pins
  let shift = phase - calibration
  let iupua = 1e6*iup
  let idnua = -1e6*idn
  if $vo = 0.45
    let phasefirst = 1e12*$qlock16045/icp - $pins16045
    set icp045 = "$&icp"
    set mismatch045 = "$&mismatch"
    set calibration045 = "$&calibration"
    set phase045 = "$&phase"
    set shift045 = "$&shift"
  end
  if $vo = 0.85
    let phasefirst = 1e12*$qlock16085/icp - $pins16085
    set icp085 = "$&icp"
    set mismatch085 = "$&mismatch"
    set calibration085 = "$&calibration"
    set phase085 = "$&phase"
    set shift085 = "$&shift"
    set iup085 = "$&iupua"
    set pins085 = "$&pins"
    set idn085 = "$&idnua"
  end
  if $vo = 1.25
    let phasefirst = 1e12*$qlock16125/icp - $pins16125
    set icp125 = "$&icp"
    set mismatch125 = "$&mismatch"
    set calibration125 = "$&calibration"
    set phase125 = "$&phase"
    set shift125 = "$&shift"
  end
  echo "code $code at $vo V: iup $&iupua uA, idn $&idnua uA, mismatch $&mismatch %, calibration $&calibration ps, lock $&phase ps, code 16 lock $&phasefirst ps"

  * Keep the worst magnitudes
  let magnitude = abs(phase)
  let previous = $worst
  if magnitude > previous
    set worst = "$&magnitude"
  end
  let magnitude = abs(calibration)
  let previous = $worstcalibration
  if magnitude > previous
    set worstcalibration = "$&magnitude"
  end
  let magnitude = abs(shift)
  let previous = $worstshift
  if magnitude > previous
    set worstshift = "$&magnitude"
  end
  let magnitude = abs(mismatch)
  let previous = $worstmismatch
  if magnitude > previous
    set worstmismatch = "$&magnitude"
  end
  let magnitude = abs(phasefirst)
  let previous = $untrimmed
  if magnitude > previous
    set untrimmed = "$&magnitude"
  end
  destroy all
end

* Print figures
* The code-16 lock charge is scaled by the trimmed Icp at the same voltage, which is within 1 % per 2 codes
* of its own.
let icpua = 1e6*$icp085
echo "icp_ua = $&icpua"
echo "iup_ua = $iup085"
echo "idn_ua = $idn085"
echo "trim_code = $code"
echo "static_mismatch_pct_045 = $mismatch045"
echo "static_mismatch_pct_085 = $mismatch085"
echo "static_mismatch_pct_125 = $mismatch125"
echo "static_mismatch_pct = $worstmismatch"
echo "calibration_phase_ps_045 = $calibration045"
echo "calibration_phase_ps_085 = $calibration085"
echo "calibration_phase_ps_125 = $calibration125"
echo "calibration_phase_ps = $worstcalibration"
echo "phase_ps_045 = $phase045"
echo "phase_ps_085 = $phase085"
echo "phase_ps_125 = $phase125"
echo "phase_error_ps = $worst"
echo "lock_less_calibration_ps_045 = $shift045"
echo "lock_less_calibration_ps_085 = $shift085"
echo "lock_less_calibration_ps_125 = $shift125"
echo "lock_less_calibration_ps = $worstshift"
echo "up_width_ps = $upwidth"
echo "dn_width_ps = $dnwidth"
echo "up_gate_width_ps = $upgatewidth"
echo "dn_gate_width_ps = $dngatewidth"
echo "untrimmed_ps = $untrimmed"
echo "pin_skew_ps = $pins085"

* The parts of the lock figure: the trim's residue (the calibration pair at mid-supply, where the trim is
* found), the tilt (the calibration pair at either end less at mid-supply, the worse side) and the lock pair
* less the calibration pair above
let residue = abs($calibration085)
let tilt = abs(($calibration045) - ($calibration085))
let tilthigh = abs(($calibration125) - ($calibration085))
if tilthigh > tilt
  let tilt = tilthigh
end
echo "trim_residue_ps = $&residue"
echo "tilt_ps = $&tilt"
.endc

.end
