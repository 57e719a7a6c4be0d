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
* The PFD starts with cal high so that one shared edge clears both flip-flops,
* then takes ref alone (UP held), fdiv alone (DN held), and cal high again for 100 MHz balanced pulses.
Vrefin refin 0 PWL(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0 12.1n {vdd} 17n {vdd} 17.1n 0
+ 62n 0 62.1n {vdd} 67n {vdd} 67.1n 0
+ 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0
+ 110n 0 110.1n {vdd} 115n {vdd} 115.1n 0 120n 0 120.1n {vdd} 125n {vdd} 125.1n 0
+ 130n 0 130.1n {vdd} 135n {vdd} 135.1n 0)
Vdivin divin 0 PWL(0 0 32n 0 32.1n {vdd} 36n {vdd} 36.1n 0 42n 0 42.1n {vdd} 47n {vdd} 47.1n 0)
Vcalin calin 0 PWL(0 {vdd} 8n {vdd} 8.1n 0 80n 0 80.1n {vdd})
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
Xpfd vddd 0 ref fdiv cal up upb dn dnb pfd
Xpump vdda 0 up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 low low low vmid out c1top cmp pump
Xfilter 0 out c1top vctrl filter
Ccmp cmp 0 5f

* Output held by the bench
Vout out 0 0.85

.control
set num_threads=1
option method=trap
let vsup = vsupply
set vsup = "$&vsup"
let vhalf = vsupply/2
set vhalf = "$&vhalf"

* Set trim code 16
set code = 16
alter @vtrim4[dc] = 0
alter @vtrim3[dc] = $vsup
alter @vtrim2[dc] = $vsup
alter @vtrim1[dc] = $vsup
alter @vtrim0[dc] = $vsup

* Measure the untrimmed pump at three output voltages
set worst = 0
foreach vo 0.45 0.85 1.25
  alter @vout[dc] = $vo
  tran 10p 140n 0 20p
  meas tran iup avg i(vout) from=22n to=30n
  meas tran idn avg i(vout) from=52n to=60n
  meas tran qcycles integ i(vout) from=109.5n to=139.5n
  meas tran idd avg i(vdda) from=72n to=80n
  let icp = (iup - idn)/2
  let mismatch = 100*(iup + idn)/icp
  let phase = 1e12*qcycles/3/icp
  let absphase = abs(phase)
  let iupua = 1e6*iup
  let idnua = -1e6*idn
  let iddma = -1e3*idd
  set tag = "$vo"
  echo "untrimmed at $vo V: iup $&iupua uA, idn $&idnua uA, mismatch $&mismatch %, phase $&phase ps"
  if $vo = 0.45
    set mismatch045 = "$&mismatch"
  end
  if $vo = 0.85
    set mismatch085 = "$&mismatch"
    set iup085 = "$&iupua"
    set idn085 = "$&idnua"
    set idd085 = "$&iddma"
  end
  if $vo = 1.25
    set mismatch125 = "$&mismatch"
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
foreach weight 16 8 4 2 1
  let trial = $code + $weight
  let b4 = floor(trial/16)
  let b3 = floor(trial/8) - 2*floor(trial/16)
  let b2 = floor(trial/4) - 2*floor(trial/8)
  let b1 = floor(trial/2) - 2*floor(trial/4)
  let b0 = trial - 2*floor(trial/2)
  let v4 = $vsup*(1 - b4)
  let v3 = $vsup*(1 - b3)
  let v2 = $vsup*(1 - b2)
  let v1 = $vsup*(1 - b1)
  let v0 = $vsup*(1 - b0)
  alter @vtrim4[dc] = v4
  alter @vtrim3[dc] = v3
  alter @vtrim2[dc] = v2
  alter @vtrim1[dc] = v1
  alter @vtrim0[dc] = v0
  tran 10p 140n 0 20p
  meas tran qcycles integ i(vout) from=109.5n to=139.5n
  echo "trial code $&trial: charge $&qcycles C over 3 cycles"
  if qcycles <= 0
    set code = "$&trial"
  end
  destroy all
end
echo "search ends at code $code"
.endc

.end
