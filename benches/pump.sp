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

* Reference and divided clock drivers
* With cal high the PFD sees ref on both inputs: the edge at 0.2 ns clears both flip-flops, and the one at
* 2 ns gives the measured pair of pulses about 0.7 ns later.
* With cal low, ref alone then holds UP from 5.5 ns and fdiv alone holds DN from 9.9 ns, for the static currents.
* Each current is read about 1.5 to 2.3 ns after the pump switches it on, when the slow corner has settled too.
Vrefin refin 0 PWL(0 0 0.2n 0 0.3n {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd} 3.5n {vdd} 3.6n 0
+ 5.5n 0 5.6n {vdd} 8.8n {vdd} 8.9n 0)
Vdivin divin 0 PWL(0 0 8.5n 0 8.6n {vdd} 9.1n {vdd} 9.2n 0 9.9n 0 10n {vdd})
Vcalin calin 0 PWL(0 {vdd} 5.1n {vdd} 5.2n 0)
Xref1 refin 0 0 vddd vddd refn sky130_fd_sc_hd__inv_2
Xref2 refn 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2
Xdiv1 divin 0 0 vddd vddd divn sky130_fd_sc_hd__inv_2
Xdiv2 divn 0 0 vddd vddd fdiv sky130_fd_sc_hd__inv_2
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
* The PFD's charge path; the lock window does not bear on the static phase error
Xpfd vddd 0 ref fdiv pfdcal up upb dn dnb pfd_clkup pfd_clkdn pfd_qup pfd_qdn pfd_core
* The lock window's input pins, the load that pfd_window puts on the charge path in the whole pfd cell
* (kit Liberty, sky130_fd_sc_hd tt_025C_1v80: dlygate4sd3_1 pin A 1.641 fF on each flip-flop clock,
* dfxtp_1 pin D 1.678 fF on each flip-flop output). The window's delay chains switch for about 3 ns after
* every edge and held the solver's steps short there; the window has no path back into the charge path.
cwin_clkup pfd_clkup 0 1.641f
cwin_clkdn pfd_clkdn 0 1.641f
cwin_qup pfd_qup 0 1.678f
cwin_qdn pfd_qdn 0 1.678f
* Start every run with both PFD flip-flops clear, slave latch included
* The operating point of a flip-flop is bistable, and in some runs it came out set. The pump then ran UP or
* DN from time zero to the first edge, and the dummy (0.31 V against 0.48 V) had not settled by the measured
* pair, which lost a whole pulse (ss samples 1 and 2 at 0.45 V, 2 and 3 at 1.25 V).
.ic v(pfd_qup)=0 v(pfd_qdn)=0 v(xpfd.xffup.a_1283_21#)={vdd} v(xpfd.xffdn.a_1283_21#)={vdd}
.ic v(xpfd.xffup.a_1108_47#)=0 v(xpfd.xffdn.a_1108_47#)=0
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
set untrimmed = 0
alter vtrim4 dc = 0
alter vtrim3 dc = $vsup
alter vtrim2 dc = $vsup
alter vtrim1 dc = $vsup
alter vtrim0 dc = $vsup
foreach vo 0.45 0.85 1.25
  alter @vout[dc] = $vo
  tran 0.1n 5n 0 0.1n
  rusage time traniter
  meas tran qcycle integ i(vout) from=2.2n to=5n
  if $vo = 0.45
    set quntrimmed045 = "$&qcycle"
  end
  if $vo = 0.85
    set quntrimmed085 = "$&qcycle"
  end
  if $vo = 1.25
    set quntrimmed125 = "$&qcycle"
  end
  destroy all
end

* Search the trim code at mid-supply on the net charge of one pulse pair
* Each trial stops after the pair. A code is never stepped within a run, because the UP mirror's gate
* takes about 10 ns to settle after the trim switches move.
* The search keeps the largest code tried whose charge is not positive (lo) and the smallest whose charge
* is (hi). Codes 0 and 32 stand as untried ends, so it ends where a binary search would: code 0 when code 1
* is positive, code 31 when code 31 is not. It starts from the code-16 charge carried to mid-supply,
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
repeat 12
  let gap = $hi - $lo
  if gap <= 1
    break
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

  * Run the trial
  foreach bit 0 1 2 3 4
    let level = $vsup*(1 - (floor(trial/2^$bit) - 2*floor(trial/2^($bit + 1))))
    alter vtrim$bit dc = $&level
  end
  tran 0.1n 5n 0 0.1n
  rusage time traniter
  meas tran qcycle integ i(vout) from=2.2n to=5n
  echo "trial code $&trial: $&qcycle C"
  if qcycle <= 0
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

* Take the code whose charge is smaller of the two either side of zero
let gap = $hi - $lo
if gap > 1
  echo "Error: trim search left codes $lo to $hi open after $trials trials"
  quit 1
end
set code = $lo
if $lomeasured = 1
  if $himeasured = 1
    let qhigh = abs($qhi)
    let qlow = abs($qlo)
    if qhigh < qlow
      set code = $hi
    end
  end
end
echo "search ends at code $code after $trials trials"

* Measure charge and static currents at the trimmed code at three output voltages
let chosen = $code
foreach bit 0 1 2 3 4
  let level = $vsup*(1 - (floor(chosen/2^$bit) - 2*floor(chosen/2^($bit + 1))))
  alter vtrim$bit dc = $&level
end
set worst = 0
set worstmismatch = 0
foreach vo 0.45 0.85 1.25
  alter @vout[dc] = $vo
  tran 0.1n 12.9n 0 0.1n
  rusage time traniter
  meas tran qcycle integ i(vout) from=2.2n to=5n
  meas tran iup avg i(vout) from=7.7n to=8.5n
  meas tran idn avg i(vout) from=12.1n to=12.9n
  let icp = (iup - idn)/2
  let mismatch = 100*(iup + idn)/icp
  let phase = 1e12*qcycle/icp
  let absphase = abs(phase)
  let absmismatch = abs(mismatch)
  let iupua = 1e6*iup
  let idnua = -1e6*idn
  if $vo = 0.45
    let phasefirst = 1e12*$quntrimmed045/icp
    set icp045 = "$&icp"
    set mismatch045 = "$&mismatch"
    set phase045 = "$&phase"
  end
  if $vo = 0.85
    let phasefirst = 1e12*$quntrimmed085/icp
    set icp085 = "$&icp"
    set mismatch085 = "$&mismatch"
    set phase085 = "$&phase"
    set iup085 = "$&iupua"
    set idn085 = "$&idnua"
  end
  if $vo = 1.25
    let phasefirst = 1e12*$quntrimmed125/icp
    set icp125 = "$&icp"
    set mismatch125 = "$&mismatch"
    set phase125 = "$&phase"
  end
  let absfirst = abs(phasefirst)
  echo "code $code at $vo V: iup $&iupua uA, idn $&idnua uA, mismatch $&mismatch %, phase $&phase ps, code 16 phase $&phasefirst ps"
  let previous = $worst
  if absphase > previous
    set worst = "$&absphase"
  end
  let previous = $worstmismatch
  if absmismatch > previous
    set worstmismatch = "$&absmismatch"
  end
  let previous = $untrimmed
  if absfirst > previous
    set untrimmed = "$&absfirst"
  end
  destroy all
end

* Print figures
* The code-16 charge is scaled by the trimmed Icp at the same voltage, which is within 1 % per 2 codes of its own.
let icpua = 1e6*$icp085
echo "icp_ua = $&icpua"
echo "iup_ua = $iup085"
echo "idn_ua = $idn085"
echo "trim_code = $code"
echo "static_mismatch_pct_045 = $mismatch045"
echo "static_mismatch_pct_085 = $mismatch085"
echo "static_mismatch_pct_125 = $mismatch125"
echo "static_mismatch_pct = $worstmismatch"
echo "phase_ps_045 = $phase045"
echo "phase_ps_085 = $phase085"
echo "phase_ps_125 = $phase125"
echo "phase_error_ps = $worst"
echo "untrimmed_ps = $untrimmed"
.endc

.end
