* Tuning input capacitance and ripple

* Supplies
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0

* Bias block
xbias vdda vss vdda ib ib_cml ib_buf ib_amp iref_pump vmid bias

* Control voltage with a 10 mV step at 20 ns
vbase nbase 0 0.45
vstep vctrl nbase pwl(0 0 20n 0 20.1n 0.01)

* Middle band
vband3 band3 0 0
vband2 band2 0 {vdd}
vband1 band1 0 {vdd}
vband0 band0 0 {vdd}

xosc vdda vss ib vctrl band3 band2 band1 band0 outp outn osc

* Tank load
xdivp vbench outp sdiv vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdivn vbench outn sdiv vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
rdiv sdiv vss 1k
xbufp vbench outp sbuf vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbufn vbench outn sbuf vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
rbuf sbuf vss 1k

* Start-up kick
.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}

.control
set num_threads=1
option method=trap
save v(outp) v(outn) v(xosc.vtune) vstep#branch
* Take the charge of the step at three control voltages
* The charge flows through the 5 kohm feed with a time constant near 8 ns, so 60 ns collects it.
* The mean current before the step is taken off, and so is the 20 fF of vctrl's wire.
let j = 0
while j < 3
  let vc = 0.45 + 0.4*j
  alter vbase dc = $&vc
  tran 7p 80n 0 7p
  let iin = -vstep#branch
  meas tran q0 integ iin from=10n to=20n
  meas tran q1 integ iin from=20n to=80n
  meas tran vthi max v(xosc.vtune) from=10n to=20n
  meas tran vtlo min v(xosc.vtune) from=10n to=20n
  let ctot = (q1 - 6*q0)/0.01*1e12 - 0.02
  let ripple = (vthi - vtlo)*1e3
  let mv = 450 + 400*j
  echo "c_vtune_pf_vctrl_mv$&mv = $&ctot"
  echo "vtune_ripple_mv_vctrl_mv$&mv = $&ripple"
  destroy all
  let j = j + 1
end
.endc
.end
