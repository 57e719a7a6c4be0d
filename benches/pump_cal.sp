Pump calibration bench: comparator decision against the zero-charge code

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

* Reference driver
* The PFD's cal is high throughout, so each reference edge gives a pair of pulses, at 1 ns and then
* every 10 ns from 3 ns on.
Vrefin refin 0 PWL(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 8n {vdd} 8.1n 0 13n 0 r=3n)
Xref1 refin 0 0 vddd vddd refn sky130_fd_sc_hd__inv_2
Xref2 refn 0 0 vddd vddd ref sky130_fd_sc_hd__inv_2
Vfdivin fdivin 0 {vdd}
Xfdiv fdivin 0 0 vddd vddd fdiv sky130_fd_sc_hd__inv_2

* Time-step grid, connected to nothing else
* Its corners every 100 ps from 0.3 to 1.8 ns after each reference edge force time points through
* every pulse pair, so that the slow gate edges of the output switches are integrated finely while
* the rest of the cycle runs on a loose truncation tolerance. Without it, steps of up to 0.5 ns put
* 0.7 fC too much DN charge into every cycle at ss, about three codes.
Vgrid grid 0 PWL(0 0 3n 0 3.4n 0 3.5n 1m 3.6n 0 3.7n 1m 3.8n 0 3.9n 1m 4.0n 0 4.1n 1m 4.2n 0 4.3n 1m
+ 4.4n 0 4.5n 1m 4.6n 0 4.7n 1m 4.8n 0 4.9n 1m 13n 0 r=3n)
Rgrid grid 0 1meg

* Mode controls, inverted by their drivers
* The pump's cal is low for the charge search and high for the comparator runs. zero falls at 19 ns,
* after two pulse pairs, and the 64 pairs that follow end by 654 ns.
Vpfdcalin pfdcalin 0 0
Xpfdcal pfdcalin 0 0 vddd vddd pfdcal sky130_fd_sc_hd__inv_2
Vcalin calin 0 {vdd}
Xcal calin 0 0 vddd vddd cal sky130_fd_sc_hd__inv_2
Vzeroin zeroin 0 PWL(0 0 19n 0 19.1n {vdd})
Xzero zeroin 0 0 vddd vddd zero sky130_fd_sc_hd__inv_2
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
Xpump vdda 0 up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 cal zero low vmid out c1top cmp pump
Xfilter 0 out c1top filter
Xcmpload cmp 0 0 vddd vddd cmpn sky130_fd_sc_hd__inv_2

* Output held at mid-supply by the bench
Vout hold 0 {vdd/2}
Rhold hold out 100

.control
set num_threads=1
* Integrate with gear on the grid above. trtol=7 holds the charge search within 0.05 fC of 5 ps steps
* at ss, where trtol=20 was 0.3 fC off in the third pair.
option method=gear trtol=7
let vsup = vsupply
set vsup = "$&vsup"

* Search the trim code on the net charge of one pulse pair, MSB first, with the pump in its normal mode
* The window holds the third pair whole. At ss the first pair, from the edge at 1 ns, still drains
* through the bench's 100 Ohm at 2.5 ns, and a window from there read 1 fC too much UP charge.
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
  save vout#branch
  tran 0.1n 18.5n 0 1n
  meas tran qcycle integ i(vout) from=8.5n to=18.5n
  echo "trial code $&trial: $&qcycle C"
  if qcycle <= 0
    set code = "$&trial"
    set qcode = "$&qcycle"
  else
    set qabove = "$&qcycle"
  end
  destroy all
end

* Measure the code above the search result if the search did not, then interpolate to zero charge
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
    save vout#branch
    tran 0.1n 18.5n 0 1n
    meas tran qcycle integ i(vout) from=8.5n to=18.5n
    echo "trial code $&above: $&qcycle C"
    set qabove = "$&qcycle"
    destroy all
  end
end
let qlow = $qcode
let qhigh = $qabove
let zerocode = $code + (-qlow)/(qhigh - qlow)
if above > 31
  let zerocode = 31
end
let lowcode = floor(zerocode)
if lowcode > 30
  let lowcode = 30
end
echo "zero charge at code $&zerocode"

* Run 64 reference cycles after zero at the two codes either side of zero charge
* A third code, one further on, is run only where both decide alike. The looser trtol=20 stays
* within 0.01 fC a cycle of 10 ps steps on the calibration capacitor at ss and costs a third less.
option trtol=20
alter @vcalin[dc] = 0
set extra = 0
set decisionextra = 0.5
foreach step 0 1 2
  let trial = lowcode + $step
  if $step = 2
    let trial = lowcode + 2
    if $extra = -1
      let trial = lowcode - 1
    end
  end
  let run = 1
  if $step = 2
    if $extra = 0
      let run = 0
    end
  end
  if trial < 0
    let run = 0
  end
  if trial > 31
    let run = 0
  end
  if run = 1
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
    save cmp xpump.ccal
    tran 0.5n 660n 0 1n
    meas tran vcmp avg v(cmp) from=658n to=660n
    meas tran vcap find v(xpump.ccal) at=19.5n
    meas tran vcapend avg v(xpump.ccal) from=658n to=660n
    let swing = 1e3*(vcapend - vcap)
    let fraction = vcmp/$vsup
    let decision = 0.5
    if fraction > 0.8
      let decision = 1
    end
    if fraction < 0.2
      let decision = 0
    end
    echo "code $&trial: cap moved $&swing mV, cmp at $&fraction of vdda"
    if $step = 0
      set fractionlow = "$&fraction"
      set decisionlow = "$&decision"
    end
    if $step = 1
      set fractionhigh = "$&fraction"
      set decisionhigh = "$&decision"
      if $decisionlow = 0
        if decision = 0
          set extra = 1
        end
      end
      if $decisionlow = 1
        if decision = 1
          set extra = -1
        end
      end
    end
    if $step = 2
      set decisionextra = "$&decision"
    end
    destroy all
  end
end

* Place the flip midway between the codes where the decision goes from low to high
* An undecided level, no flip or a flip downwards leaves the offset at 2 codes, which fails the row.
let offset = 2
let low = $decisionlow
let high = $decisionhigh
if low = 0
  if high = 1
    let offset = abs(lowcode + 0.5 - zerocode)
  end
end
if $extra = 1
  let further = $decisionextra
  if further = 1
    let offset = abs(lowcode + 1.5 - zerocode)
  end
end
if $extra = -1
  let further = $decisionextra
  if further = 0
    let offset = abs(lowcode - 0.5 - zerocode)
  end
end

* Print figures
echo "zero_charge_code = $&zerocode"
echo "cmp_fraction_low = $fractionlow"
echo "cmp_fraction_high = $fractionhigh"
echo "flip_offset_codes = $&offset"
.endc

.end
