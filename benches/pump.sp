Pump bench: UP and DN currents, net charge per cycle, balance trim

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vbench vbench 0 {vdd}
Vmid vmid 0 {vdd/2}
.csparam vsupply={vdd}

* Pump reference, 22 uA through a PMOS mirror
Iset pset 0 22u
XMSET pset pset vbench vbench sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMREF iref pset vbench vbench sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Reference and divided clock drivers
* With cal high the PFD sees ref on both inputs: the edge at 1 ns clears both flip-flops and the one at 11 ns gives the measured pair of pulses.
* With cal low, ref alone then holds UP and fdiv alone holds DN, for the static currents.
Vrefin refin 0 PWL(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0
+ 22n 0 22.1n {vdd} 27n {vdd} 27.1n 0 40n 0 40.1n {vdd} 43n {vdd} 43.1n 0)
Vdivin divin 0 PWL(0 0 29n 0 29.1n {vdd} 31n {vdd} 31.1n 0 33n 0 33.1n {vdd} 39n {vdd} 39.1n 0)
Vcalin calin 0 PWL(0 {vdd} 20n {vdd} 20.1n 0)
Xref1 refin 0 0 vddd vddd refn sky130_fd_sc_hd__inv_2
Xref2 refn 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2
Xdiv1 divin 0 0 vddd vddd divn sky130_fd_sc_hd__inv_2
Xdiv2 divn 0 0 vddd vddd fdiv sky130_fd_sc_hd__inv_2
Xcal1 calin 0 0 vddd vddd caln sky130_fd_sc_hd__inv_2
Xcal2 caln 0 0 vddd vddd cal sky130_fd_sc_hd__inv_2

* Static controls, inverted by their drivers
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
Xpfd vddd 0 ref fdiv cal up upb dn dnb up_late dn_late pfd
Xpump vdda 0 up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 low low low vmid out c1top cmp pump
Xfilter 0 out c1top filter
Xcmpload cmp 0 0 vddd vddd cmpn sky130_fd_sc_hd__inv_2

* Output held by the bench
* The 100 ohm feed damps the trapezoidal ringing that an ideal source on the filter's 2 pF shows in its current.
Vout hold 0 0.85
Rhold hold out 100

.control
set num_threads=1
option method=trap
let vsup = vsupply
set vsup = "$&vsup"
let vhalf = vsupply/2
set vhalf = "$&vhalf"

* Measure the untrimmed pump at three output voltages
set worst = 0
foreach vo 0.45 0.85 1.25
  alter @vout[dc] = $vo
  tran 20p 46n 0 20p
  meas tran qcycle integ i(vout) from=9.5n to=19.5n
  meas tran iup avg i(vout) from=25n to=28n
  meas tran idn avg i(vout) from=36n to=39n
  meas tran idd avg i(vdda) from=43n to=46n
  let icp = (iup - idn)/2
  let mismatch = 100*(iup + idn)/icp
  let phase = 1e12*qcycle/icp
  let absphase = abs(phase)
  let iupua = 1e6*iup
  let idnua = -1e6*idn
  let iddma = -1e3*idd
  echo "code 16 at $vo V: iup $&iupua uA, idn $&idnua uA, mismatch $&mismatch %, phase $&phase ps, idd $&iddma mA"
  if $vo = 0.45
    set mismatch045 = "$&mismatch"
    set icp045 = "$&icp"
  end
  if $vo = 0.85
    set mismatch085 = "$&mismatch"
    set icp085 = "$&icp"
    set iup085 = "$&iupua"
    set idn085 = "$&idnua"
    set idd085 = "$&iddma"
  end
  if $vo = 1.25
    set mismatch125 = "$&mismatch"
    set icp125 = "$&icp"
  end
  let previous = $worst
  if absphase > previous
    set worst = "$&absphase"
  end
  destroy all
end
set untrimmed = "$worst"

* Search the trim code at vmid, MSB first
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
  tran 20p 20n 0 20p
  meas tran qcycle integ i(vout) from=9.5n to=19.5n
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
    tran 20p 20n 0 20p
    meas tran qcycle integ i(vout) from=9.5n to=19.5n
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

* Measure the trimmed pump at three output voltages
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
foreach vo 0.45 0.85 1.25
  alter @vout[dc] = $vo
  tran 20p 20n 0 20p
  meas tran qcycle integ i(vout) from=9.5n to=19.5n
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
  echo "code $code at $vo V: phase $&phase ps"
  let previous = $worst
  if absphase > previous
    set worst = "$&absphase"
  end
  destroy all
end

* Print figures
echo "iup_ua = $iup085"
echo "idn_ua = $idn085"
echo "mismatch_pct_045 = $mismatch045"
echo "mismatch_pct_085 = $mismatch085"
echo "mismatch_pct_125 = $mismatch125"
echo "untrimmed_ps = $untrimmed"
echo "trim_code = $code"
echo "phase_error_ps = $worst"
echo "idd_ma = $idd085"
.endc

.end
