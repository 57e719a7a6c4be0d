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
* With cal high the PFD sees ref on both inputs: the edge at 1 ns clears both flip-flops and the one at 3 ns gives the measured pair of pulses.
* With cal low, ref alone then holds UP and fdiv alone holds DN, for the static currents.
Vrefin refin 0 PWL(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0
+ 14n 0 14.1n {vdd} 17n {vdd} 17.1n 0 21n 0 21.1n {vdd} 22n {vdd} 22.1n 0)
Vdivin divin 0 PWL(0 0 16.5n 0 16.6n {vdd} 17.2n {vdd} 17.3n 0 18n 0 18.1n {vdd} 22n {vdd} 22.1n 0)
Vcalin calin 0 PWL(0 {vdd} 13.5n {vdd} 13.6n 0)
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
Xpfd vddd 0 ref fdiv pfdcal up upb dn dnb up_late dn_late pfd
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
option method=gear trtol=3
let vsup = vsupply
set vsup = "$&vsup"
let vhalf = vsupply/2
set vhalf = "$&vhalf"

* Search the trim code at mid-supply on the net charge of one pulse pair, MSB first
alter @vout[dc] = $vhalf
set code = 0
set qcode = 0
set qabove = 0
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  let b4 = floor(trial/16)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  let level = $vsup*(1 - b4)
  alter @vtrim4[dc] = $&level
  let level = $vsup*(1 - b3)
  alter @vtrim3[dc] = $&level
  let level = $vsup*(1 - b2)
  alter @vtrim2[dc] = $&level
  let level = $vsup*(1 - b1)
  alter @vtrim1[dc] = $&level
  let level = $vsup*(1 - b0)
  alter @vtrim0[dc] = $&level
  tran 0.1n 12.5n 0 0.1n
  meas tran qcycle integ i(vout) from=2.5n to=12.5n
  echo "trial code $&trial: $&qcycle C"
  if qcycle <= 0
    set code = "$&trial"
    set qcode = "$&qcycle"
  else
    set qabove = "$&qcycle"
  end
  destroy all
end

* Check the code above the search result
let above = $code + 1
if above < 32
  let qlast = $qabove
  if qlast = 0
    let b4 = floor(above/16)
    let b3 = floor(above/8) - 2*floor(above/16)
    let b2 = floor(above/4) - 2*floor(above/8)
    let b1 = floor(above/2) - 2*floor(above/4)
    let b0 = above - 2*floor(above/2)
    let level = $vsup*(1 - b4)
    alter @vtrim4[dc] = $&level
    let level = $vsup*(1 - b3)
    alter @vtrim3[dc] = $&level
    let level = $vsup*(1 - b2)
    alter @vtrim2[dc] = $&level
    let level = $vsup*(1 - b1)
    alter @vtrim1[dc] = $&level
    let level = $vsup*(1 - b0)
    alter @vtrim0[dc] = $&level
    tran 0.1n 12.5n 0 0.1n
    meas tran qcycle integ i(vout) from=2.5n to=12.5n
    set qabove = "$&qcycle"
    destroy all
  end
  let qhigh = abs($qabove)
  let qlow = abs($qcode)
  if qhigh < qlow
    set code = "$&above"
  end
end
echo "search ends at code $code"

* Measure charge and static currents at the trimmed code at three output voltages
let chosen = $code
let b4 = floor(chosen/16)
let b3 = floor(chosen/8) - 2*floor(chosen/16)
let b2 = floor(chosen/4) - 2*floor(chosen/8)
let b1 = floor(chosen/2) - 2*floor(chosen/4)
let b0 = chosen - 2*floor(chosen/2)
let level = $vsup*(1 - b4)
alter @vtrim4[dc] = $&level
let level = $vsup*(1 - b3)
alter @vtrim3[dc] = $&level
let level = $vsup*(1 - b2)
alter @vtrim2[dc] = $&level
let level = $vsup*(1 - b1)
alter @vtrim1[dc] = $&level
let level = $vsup*(1 - b0)
alter @vtrim0[dc] = $&level
set worst = 0
set worstmismatch = 0
foreach vo 0.45 0.85 1.25
  alter @vout[dc] = $vo
  tran 0.1n 22n 0 0.1n
  meas tran qcycle integ i(vout) from=2.5n to=12.5n
  meas tran iup avg i(vout) from=15.5n to=16.4n
  meas tran idn avg i(vout) from=19.5n to=20.9n
  let icp = (iup - idn)/2
  let mismatch = 100*(iup + idn)/icp
  let phase = 1e12*qcycle/icp
  let absphase = abs(phase)
  let absmismatch = abs(mismatch)
  let iupua = 1e6*iup
  let idnua = -1e6*idn
  echo "code $code at $vo V: iup $&iupua uA, idn $&idnua uA, mismatch $&mismatch %, phase $&phase ps"
  if $vo = 0.45
    set icp045 = "$&icp"
    set mismatch045 = "$&mismatch"
    set phase045 = "$&phase"
  end
  if $vo = 0.85
    set icp085 = "$&icp"
    set mismatch085 = "$&mismatch"
    set phase085 = "$&phase"
    set iup085 = "$&iupua"
    set idn085 = "$&idnua"
  end
  if $vo = 1.25
    set icp125 = "$&icp"
    set mismatch125 = "$&mismatch"
    set phase125 = "$&phase"
  end
  let previous = $worst
  if absphase > previous
    set worst = "$&absphase"
  end
  let previous = $worstmismatch
  if absmismatch > previous
    set worstmismatch = "$&absmismatch"
  end
  destroy all
end

* Measure the untrimmed pump at code 16
* Its charge is scaled by the trimmed Icp at the same voltage, which is within 1 % per 2 codes of its own.
alter @vtrim4[dc] = 0
alter @vtrim3[dc] = $vsup
alter @vtrim2[dc] = $vsup
alter @vtrim1[dc] = $vsup
alter @vtrim0[dc] = $vsup
set untrimmed = 0
foreach vo 0.45 0.85 1.25
  alter @vout[dc] = $vo
  tran 0.1n 12.5n 0 0.1n
  meas tran qcycle integ i(vout) from=2.5n to=12.5n
  if $vo = 0.45
    let icp = $icp045
  end
  if $vo = 0.85
    let icp = $icp085
  end
  if $vo = 1.25
    let icp = $icp125
  end
  let phase = 1e12*qcycle/icp
  let absphase = abs(phase)
  echo "code 16 at $vo V: phase $&phase ps"
  let previous = $untrimmed
  if absphase > previous
    set untrimmed = "$&absphase"
  end
  destroy all
end

* Print figures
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
