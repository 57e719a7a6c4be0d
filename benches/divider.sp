Divider chain over every modulus
.include $ROOT/spice/divider.spice
.param fin=2.8e9 b3=0 b2=0 b1=0 b0=0

* Supplies
vdiv vdiv 0 {vdd}
vlog vlog 0 {vdd}
vbias vbias 0 {vdd}

* Bias current through a PMOS mirror
ibref bd 0 20u
xmbd bd bd vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbo ib bd vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tank drive, 0.5 V a side about vdd
vsp sp 0 sin({vdd} 0.5 {fin} 0 0 0)
vsn sn 0 sin({vdd} 0.5 {fin} 0 0 180)
rsp sp inp 25
rsn sn inn 25

* Modulus bits through kit inverters
vb3 pb3 0 {vdd*(1-b3)}
vb2 pb2 0 {vdd*(1-b2)}
vb1 pb1 0 {vdd*(1-b1)}
vb0 pb0 0 {vdd*(1-b0)}
xi3 pb3 0 0 vlog vlog p3 sky130_fd_sc_hd__inv_2
xi2 pb2 0 0 vlog vlog p2 sky130_fd_sc_hd__inv_2
xi1 pb1 0 0 vlog vlog p1 sky130_fd_sc_hd__inv_2
xi0 pb0 0 0 vlog vlog p0 sky130_fd_sc_hd__inv_2

* Divider under test
xdiv vdiv 0 ib inp inn p3 p2 p1 p0 fdiv divider

* PFD mux input and logic buffer on fdiv
xmux fdiv 0 0 0 0 vlog vlog fmux sky130_fd_sc_hd__mux2_1
xbuf fdiv 0 0 vlog vlog fbuf sky130_fd_sc_hd__buf_2
cmux fmux 0 5f
cbuf fbuf 0 5f

.control
set num_threads=1
let errors = 0
let high_min = 1
let low_min = 1
let idd_max = 0
let delay_max = 0
let runs = 0
foreach f 2.15e9 2.8e9
  foreach b3 0 1
    foreach b2 0 1
      foreach b1 0 1
        foreach b0 0 1
          alterparam fin = $f
          alterparam b3 = $b3
          alterparam b2 = $b2
          alterparam b1 = $b1
          alterparam b0 = $b0
          reset
          let modulus = 16 + 8*$b3 + 4*$b2 + 2*$b1 + $b0
          let period = modulus / $f
          let tstep = 1 / $f / 50
          let tstart = 6n
          let tstop = tstart + 4.3 * period
          tran $&tstep $&tstop
          let half = $&vdd / 2
          meas tran r1 when v(fdiv)=$&half rise=1 from=$&tstart
          meas tran r4 when v(fdiv)=$&half rise=4 from=$&tstart
          meas tran f1 when v(fdiv)=$&half fall=1 from=$&r1
          meas tran f3 when v(fdiv)=$&half fall=3 from=$&r1
          meas tran r2 when v(fdiv)=$&half rise=2 from=$&tstart
          meas tran r3 when v(fdiv)=$&half rise=3 from=$&tstart
          meas tran idiv avg i(vdiv) from=$&r1 to=$&r4
          let counted = (r4 - r1) / 3 * $f
          let spread = abs(r2 - r1 - period) + abs(r3 - r2 - period) + abs(r4 - r3 - period)
          if abs(counted - modulus) > 0.2 or spread * $f > 0.6
            let errors = errors + 1
            echo "miscount: fin $f modulus $&modulus counted $&counted"
          end
          let high = f1 - r1
          let low = r2 - f1
          let high_min = (high < high_min) ? high : high_min
          let low_min = (low < low_min) ? low : low_min
          let ineg = -idiv
          let idd_max = (ineg > idd_max) ? ineg : idd_max
          let vdin = v(inp) - v(inn)
          meas tran c3 when v(xdiv.clk3)=$&half rise=last to=$&r4
          meas tran c2 when v(xdiv.clk2)=$&half rise=last to=$&c3
          meas tran c1 when v(xdiv.clk1)=$&half rise=last to=$&c2
          meas tran c0 when vdin=0 rise=last to=$&c1
          let delay = r4 - c0
          let delay_max = (delay > delay_max) ? delay : delay_max
          let runs = runs + 1
          echo "run $&runs: fin $f modulus $&modulus counted $&counted high $&high low $&low delay $&delay idd $&ineg"
        end
      end
    end
  end
end
let fdiv_high_min_ns = high_min * 1e9
let fdiv_low_min_ns = low_min * 1e9
let idd_ma = idd_max * 1e3
let delay_ns = delay_max * 1e9
print errors fdiv_high_min_ns fdiv_low_min_ns idd_ma delay_ns
.endc
.end
