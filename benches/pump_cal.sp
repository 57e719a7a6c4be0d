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

* Reference and divided clock, driven as the chip drives them
* The PFD's cal is high throughout, so each reference edge gives a pair of pulses, at 1 ns and then
* every 10 ns from 3 ns on. The divided clock stays low.
Vrefin refin 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 2n 0 2.1n {vdd} 3n {vdd} 3.1n 0 8n 0 8.1n {vdd} 13n {vdd} r=3n)
Xrefsource vddd 0 refin ref ref_source
Vfdivin fdivin 0 {vdd}
Xdivsource vddd 0 fdivin fdiv fdiv_source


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
* The PFD's charge path, with the lock window's input pins as its load; the window itself does not bear on
* the calibration
Xpfd vddd 0 ref fdiv pfdcal up upb dn dnb pfd_clkup pfd_clkdn pfd_qup pfd_qdn pfd_core
Xwin 0 pfd_clkup pfd_clkdn pfd_qup pfd_qdn pfd_window_pins
* Start every run with both PFD flip-flops clear, as the pump bench does
* The operating point of a flip-flop is bistable, and one that comes out set pumps from time zero.
.ic v(pfd_qup)=0 v(pfd_qdn)=0 v(xpfd.qbup)={vdd} v(xpfd.qbdn)={vdd}
* Wires between the PFD and the pump, as at the top level
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
Xpump vdda 0 up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 cal zero low vmid out c1top cmp pump
Xfilter 0 out c1top filter
Xcmpload cmp 0 0 vddd vddd cmpn sky130_fd_sc_hd__inv_2

* Output held at mid-supply by the bench
Vout hold 0 {vdd/2}
Rhold hold out 100

.control
set num_threads=1
* Integrate with gear at trtol=3 on the time steps it chooses, with no forced grid
* On a grid of forced time points every 100 ps over the pulses, the capacitor's move in a cycle took
* one of two values 0.5 mV apart as the steps fell, and on 25 ps and 12.5 ps grids it still differed
* from 4 ps steps by -0.07 and +0.02 mV a cycle. trtol=3 stays within 0.03 mV a cycle of 4 ps steps at
* tt, and trtol=5 was 0.17 mV off. The largest step of 0.2 ns keeps long steps away from the reference edges, where a
* 0.28 ns step once set the UP flip-flop with no clock edge.
option method=gear trtol=3 klu
let vsup = vsupply
set vsup = "$&vsup"

* Search the zero-charge code on the net charge of the third pulse pair, in the pump's normal mode
* Start at code 16 and then 8 or 24, and step by the secant of the two codes around zero charge until
* two neighbouring codes hold it between them. A code not yet run holds 1 C in the table.
let qtab = vector(32)*0 + 1
let trial = 16
let lastcode = -1
let lastq = 0
let found = 0
let runs = 0
while runs < 8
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
  tran 0.1n 18.5n 0 0.2n
  meas tran qcycle integ i(vout) from=8.5n to=18.5n
  set qnow = "$&qcycle"
  destroy all
  echo "trial code $&trial: $qnow C"
  let qtab[$&trial] = $qnow
  let runs = runs + 1

  * Find the lowest code above zero charge and the highest code below it
  let above = 32
  let c = 31
  while c >= 0
    if qtab[c] < 0.5 & qtab[c] > 0
      let above = c
    end
    let c = c - 1
  end
  let below = -1
  let c = 0
  while c < above
    if qtab[c] <= 0
      let below = c
    end
    let c = c + 1
  end

  * Stop on neighbouring codes or at the end of the range
  if below >= 0 & above < 32 & above = below + 1
    let found = 1
    break
  end
  if below = 31
    break
  end
  if above = 0
    break
  end

  * Choose the next code
  let next = -1
  if below >= 0 & above < 32
    let qb = qtab[below]
    let qa = qtab[above]
    let next = floor(below + (above - below)*(-qb)/(qa - qb))
    if next <= below
      let next = below + 1
    end
    if next >= above
      let next = above - 1
    end
  else
    let jump = 8
    if lastcode >= 0
      let slope = ($qnow - lastq)/(trial - lastcode)
      if slope > 0
        let jump = floor(abs($qnow/slope) + 0.5)
      end
    end
    if jump < 1
      let jump = 1
    end
    if above = 32
      let next = trial + jump
      if next > 31
        let next = 31
      end
    else
      let next = trial - jump
      if next < 0
        let next = 0
      end
    end
  end
  let lastcode = trial
  let lastq = $qnow
  let trial = next
end

* Interpolate to zero charge between the two codes
let valid = 1
if found = 1
  let qlow = qtab[below]
  let qhigh = qtab[above]
  let zerocode = below + (-qlow)/(qhigh - qlow)
  let lowcode = below
else
  let zerocode = 31
  let lowcode = 30
  if above = 0
    let zerocode = 0
    let lowcode = 0
  end
  if below < 31 & above > 0
    let valid = 0
    echo "error: the search found no pair of neighbouring codes around zero charge in $&runs runs"
  end
end
echo "zero charge at code $&zerocode after $&runs runs"

* Run 64 reference cycles after zero at the two codes either side of zero charge
* A third code, one further on, is run only where both decide alike. The capacitor is read 1 ns
* before each reference edge, and a move of over 20 mV in one cycle, some 40 codes of charge,
* means that the simulation went wrong and voids the bench.
alter @vcalin[dc] = 0
set extra = 0
set decisionextra = 0.5
set fractionlow = 0.5
set fractionhigh = 0.5
set decisionlow = 0.5
set decisionhigh = 0.5
set swinglow = 0
set swinghigh = 0
set swingextra = 0
set ranextra = 0
let worst = 0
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
    tran 1n 660n 0 0.2n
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
      set swinglow = "$&swing"
    end
    if $step = 1
      set fractionhigh = "$&fraction"
      set decisionhigh = "$&decision"
      set swinghigh = "$&swing"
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
      set swingextra = "$&swing"
      set ranextra = 1
    end

    * Largest move of the capacitor in one cycle, on a 1 ns copy of the run
    linearize xpump.ccal
    let cap = v(xpump.ccal)
    let runworst = -1
    let k = 0
    while k < 64
      let first = 22 + 10*k
      let last = first + 10
      if last > 659
        let last = 659
      end
      let move = 1e3*abs(cap[last] - cap[first])
      if move > runworst
        let runworst = move
      end
      let k = k + 1
    end
    set runworst = "$&runworst"
    destroy all
    if $runworst > worst
      let worst = $runworst
    end
    if $runworst < 0
      let valid = 0
      echo "error: no reading of the calibration capacitor at code $&trial"
    end
  end
end
if worst > 20
  let valid = 0
  echo "error: the calibration capacitor moved $&worst mV in one cycle"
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

* Find the code at which the calibration capacitor would hold still, and give it less the zero-charge code
* of the output path: the calibration path's offset in codes, signed. The pair of neighbouring codes is
* chosen by the signs of their 64-cycle moves, not by the comparator's decisions, which carry its own
* offset: the first two codes where their moves hold zero between them, else the third code's pair. Where
* neither pair holds zero, the line through the third code's pair (or the two codes, where no third ran) is
* carried beyond it, and the log says so.
let pairlow = lowcode
let movelow = $swinglow
let movehigh = $swinghigh
let brackets = 0
if movelow <= 0 & movehigh > 0
  let brackets = 1
end
if $ranextra = 1 & brackets = 0
  if $extra = 1
    let pairlow = lowcode + 1
    let movelow = $swinghigh
    let movehigh = $swingextra
  end
  if $extra = -1
    let pairlow = lowcode - 1
    let movelow = $swingextra
    let movehigh = $swinglow
  end
  if movelow <= 0 & movehigh > 0
    let brackets = 1
  end
end
if brackets = 0
  echo "the capacitor's moves at codes $&pairlow and the next do not hold zero between them: the still point is carried beyond them"
end
let stillcode = 99
if abs(movehigh - movelow) > 0
  let stillcode = pairlow + (-movelow)/(movehigh - movelow)
else
  let valid = 0
  echo "error: the capacitor moved alike at codes $&pairlow and the next, so it has no still point"
end
let caloffset = stillcode - zerocode
echo "the capacitor holds still at code $&stillcode"

* Print figures, none where the run is void
if valid = 1
  echo "zero_charge_code = $&zerocode"
  echo "search_runs = $&runs"
  echo "cmp_fraction_low = $fractionlow"
  echo "cmp_fraction_high = $fractionhigh"
  echo "largest_cycle_move_mv = $&worst"
  echo "flip_offset_codes = $&offset"
  echo "still_code = $&stillcode"
  echo "cal_offset_codes = $&caloffset"
end
* The simulator's own CPU over every run of the deck, for the bench's share of CI
rusage time
.endc

.end
