Model bench: PFD transfer and pump charge per cycle
* Rendered by scripts/model_bench.py, which fills in the fields between at signs.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlogic vlogic 0 {vdd}

* Reference and divided clock, driven as the chip drives them
* Each divided edge sits at its own offset from its reference edge, one offset a cycle, and the offsets are
* read at the pins.
vrefin refin 0 pwl(@REF_PWL@)
vdivin divin 0 pwl(@DIV_PWL@)
xrefsource vlogic 0 refin ref ref_source
xdivsource vlogic 0 divin fdiv fdiv_source

* Calibration select, trim bits and static controls through kit inverters
vcalin calin 0 {vdd}
xcal1 calin 0 0 vlogic vlogic caln sky130_fd_sc_hd__inv_2
xcal2 caln 0 0 vlogic vlogic cal sky130_fd_sc_hd__inv_2
vtrim4 tin4 0 {vdd}
vtrim3 tin3 0 {vdd}
vtrim2 tin2 0 {vdd}
vtrim1 tin1 0 {vdd}
vtrim0 tin0 0 {vdd}
xtrim4 tin4 0 0 vlogic vlogic trim4 sky130_fd_sc_hd__inv_2
xtrim3 tin3 0 0 vlogic vlogic trim3 sky130_fd_sc_hd__inv_2
xtrim2 tin2 0 0 vlogic vlogic trim2 sky130_fd_sc_hd__inv_2
xtrim1 tin1 0 0 vlogic vlogic trim1 sky130_fd_sc_hd__inv_2
xtrim0 tin0 0 0 vlogic vlogic trim0 sky130_fd_sc_hd__inv_2
xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

* Bias, PFD, pump and filter as in the top level
xbias vdda 0 tie_hi ib_osc ib_cml ib_buf ib_amp iref_pump vmid bias
xpfd vddd 0 ref fdiv cal up upb dn dnb pfd_clkup pfd_clkdn pfd_qup pfd_qdn pfd_core
* The lock window's input pins load the charge path in place of the window
xwin 0 pfd_clkup pfd_clkdn pfd_qup pfd_qdn pfd_window_pins
* Start every run with both PFD flip-flops clear, as the pump bench does
* The operating point of a flip-flop is bistable, and one that came out set at 0.45 V at ss pumped from time
* zero and read 106 uA for a 57 uA pump.
.ic v(pfd_qup)=0 v(pfd_qdn)=0 v(xpfd.qbup)={vdd} v(xpfd.qbdn)={vdd}
xpump vdda 0 up upb dn dnb iref_pump trim4 trim3 trim2 trim1 trim0 tie_lo tie_lo tie_lo vmid
+ out c1top cmp pump
xfilter 0 out c1top filter
xcmpload cmp 0 0 vlogic vlogic cmpn sky130_fd_sc_hd__inv_2
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_iref iref_pump 0 20f
cw_vmid vmid 0 20f

* Time-step grid, connected to nothing else
* An 8 GHz sine on a 1 pF capacitor, switched on from 0.1 ns before each cycle's first rising edge to
* 1.3 ns after its second, holds the steps near 16 ps while the pump switches and settles; the rest of
* the cycle runs on the truncation error at up to 250 ps. The charge per cycle then stays within 0.18 fC
* of a 10 ps fixed step at a third of the time that reltol 1e-4 took, and PWL corners would cut the step
* at every one of them.
venvelope envelope 0 pwl(@GRID_PWL@)
renvelope envelope 0 1meg
bgrid grid 0 v=v(envelope)*sin(6.283185307*@GRID_HZ@*time)
cgrid grid 0 1p

* Output held at the control voltage
* The 100 ohm feed damps the ringing that an ideal source on the filter's input shows in its current.
vhold hold 0 0.85
rhold hold out 100

.control
set num_threads=1
option method=trap klu
* chgtol at 0.1 fC, so that the truncation check follows the gates' and the pump's small nodes: at the default
* 10 fC the charge per cycle at 0.85 V at ss was up to 1.0 fC off a run at 10 ps steps (0.14 fC at zero offset),
* and with it within 0.05 fC, for 16 % more CPU
option chgtol=1e-16
let vsup = @VDD@

* Search the trim code at 0.85 V with cal selecting ref for both inputs, MSB first, and end at the nearest
* code by pump_trim's rule
* The loop bench gives no weights and starts from its own code, so that no trial runs. The last weight, 0,
* runs code 0 only where every trial was positive, so that code 0 has a charge too.
set code = @START_CODE@
let qtab = vector(32)*0 + 1
foreach weight @WEIGHTS@
  let trial = $code + $weight
  let run = 1
  if $weight = 0
    let run = 0
    if trial = 0
      let run = 1
    end
  end
  if run = 1
    let b4 = floor(trial/16)
    let b3 = floor(trial/8) - 2*floor(trial/16)
    let b2 = floor(trial/4) - 2*floor(trial/8)
    let b1 = floor(trial/2) - 2*floor(trial/4)
    let b0 = trial - 2*floor(trial/2)
    let level = vsup*(1 - b4)
    alter @vtrim4[dc] = $&level
    let level = vsup*(1 - b3)
    alter @vtrim3[dc] = $&level
    let level = vsup*(1 - b2)
    alter @vtrim2[dc] = $&level
    let level = vsup*(1 - b1)
    alter @vtrim1[dc] = $&level
    let level = vsup*(1 - b0)
    alter @vtrim0[dc] = $&level
    tran 20p @TRIM_STOP@ 0 @MAX_STEP@
    meas tran qcycle integ i(vhold) from=@TRIM_FROM@ to=@TRIM_TO@
    echo "trial code $&trial: $&qcycle C"
    let qtab[$&trial] = qcycle
    if qcycle <= 0 & $weight > 0
      set code = "$&trial"
    end
    destroy all
  end
end

* The chip integrates half its cycles at a trial code and half at the code below, so the sum of their charges
* stands for the charge at their midpoint, and it keeps the trial unless that sum is positive. The binary
* search above ends at the highest code that is not positive, and has tried the code above it too (when
* there is one), so the same rule on those two ends where the chip's search does, with the charge rising
* by code.
if @SEARCH@ = 1
  let low = $code
  let high = low + 1
  if high < 32
    let qmid = qtab[low] + qtab[high]
    if qtab[low] > 0.5 | qtab[high] > 0.5
      echo "Error: the trim search has no charge at code $&low or $&high"
      quit 1
    end
    if qmid <= 0
      set code = "$&high"
    end
  end
end
echo "trim_code = $code"

* Set the chosen code
let chosen = $code
let b4 = floor(chosen/16)
let b3 = floor(chosen/8) - 2*floor(chosen/16)
let b2 = floor(chosen/4) - 2*floor(chosen/8)
let b1 = floor(chosen/2) - 2*floor(chosen/4)
let b0 = chosen - 2*floor(chosen/2)
let level = vsup*(1 - b4)
alter @vtrim4[dc] = $&level
let level = vsup*(1 - b3)
alter @vtrim3[dc] = $&level
let level = vsup*(1 - b2)
alter @vtrim2[dc] = $&level
let level = vsup*(1 - b1)
alter @vtrim1[dc] = $&level
let level = vsup*(1 - b0)
alter @vtrim0[dc] = $&level

* Sweep the offsets at each control voltage, with cal low
* The ends of the control range take the first four offsets only, the ones their slope is fitted to.
alter @vcalin[dc] = 0
set wr_singlescale
set wr_vecnames
foreach vo @VCTRL_ENDS@
  alter @vhold[dc] = $vo
  tran 20p @STOP_ENDS@ 0 @MAX_STEP@
  wrdata pump_$vo v(ref) v(fdiv) v(up) v(dn) i(vhold)
  destroy all
end
alter @vhold[dc] = @VCTRL_MIDDLE@
tran 20p @STOP_MIDDLE@ 0 @MAX_STEP@
wrdata pump_@VCTRL_MIDDLE@ v(ref) v(fdiv) v(up) v(dn) i(vhold)
rusage time
.endc
.end
