Divider chain over every modulus
.include $ROOT/spice/divider.spice

* Supplies
vdiv vdiv 0 {vdd}
vlog vlog 0 {vdd}
vbias vbias 0 {vdd}

* Bias current through a PMOS mirror
ibref bd 0 20u
xmbd bd bd vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbo ib bd vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tank drive, 0.5 V a side about vdd
vsp sp 0 sin({vdd} 0.5 2.8e9 0 0 0)
vsn sn 0 sin({vdd} 0.5 2.8e9 0 0 180)
rsp sp inp 25
rsn sn inn 25

* Modulus bits through kit inverters
vb3 pb3 0 pwl(0 {vdd})
vb2 pb2 0 pwl(0 {vdd})
vb1 pb1 0 pwl(0 {vdd})
vb0 pb0 0 pwl(0 {vdd})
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

* Divider state at the operating point
* Hold each flop's storage nodes at a logic level for the operating point. With the flops' clocks
* static, the divide-by-3 loops have only a metastable DC solution, which ngspice does not find at
* ff, 1.71 V, 125 C. The nodes are released at the start of each transient.
.ic v(xdiv.xcell0.mxp)={vdd} v(xdiv.xcell0.mxn)={vdd-0.52} v(xdiv.xcell0.xp)={vdd} v(xdiv.xcell0.xn)={vdd-0.52}
.ic v(xdiv.xcell0.mzp)={vdd-0.52} v(xdiv.xcell0.mzn)={vdd} v(xdiv.xcell0.zp)={vdd-0.52} v(xdiv.xcell0.zn)={vdd}
.ic v(xdiv.xcell1.fxx)=0 v(xdiv.xcell1.fxy)={vdd} v(xdiv.xcell1.xb)={vdd} v(xdiv.xcell1.fzx)={vdd} v(xdiv.xcell1.fzy)={vdd}
.ic v(xdiv.xcell1.zb)={vdd} v(xdiv.xcell1.fmx)={vdd} v(xdiv.xcell1.fmy)=0 v(xdiv.xcell1.mb)={vdd}
.ic v(xdiv.xcell2.fxx)=0 v(xdiv.xcell2.fxy)={vdd} v(xdiv.xcell2.xb)={vdd} v(xdiv.xcell2.fzx)={vdd} v(xdiv.xcell2.fzy)={vdd}
.ic v(xdiv.xcell2.zb)={vdd} v(xdiv.xcell2.fmx)={vdd} v(xdiv.xcell2.fmy)=0 v(xdiv.xcell2.mb)={vdd}
.ic v(xdiv.xcell3.fxx)=0 v(xdiv.xcell3.fxy)={vdd} v(xdiv.xcell3.xb)={vdd} v(xdiv.xcell3.fzx)={vdd} v(xdiv.xcell3.fzy)={vdd}
.ic v(xdiv.xcell3.zb)={vdd} v(xdiv.xcell3.fmx)={vdd} v(xdiv.xcell3.fmy)=0 v(xdiv.xcell3.mb)={vdd}

.control
set num_threads=1
option klu
save fdiv inp inn p3 xdiv.clk1 xdiv.clk2 xdiv.clk3 vdiv#branch
let vsup = @vdiv[dc]
set vsup = "$&vsup"
let half = vsup / 2
set half = "$&half"
let trans = 50p
set trans = "$&trans"

* Take a 20 ps maximum step, 18 steps a cycle at 2.8 GHz and 23 at 2.15 GHz
* The step is set by this maximum, not by the error control. At ff and 2.15 GHz a 29 ps step
* miscounted five odd moduli that 19 ps and 12 ps steps counted right (runs/divider.md).
set tstep = 20p

* Find the reference edge at 2.8 GHz, steady modulus 24
set fin = 2.8e9
alter @vsp[sin] = [ $vsup 0.5 $fin 0 0 0 ]
alter @vsn[sin] = [ $vsup 0.5 $fin 0 0 180 ]
alter @vb3[pwl] = [ 0 0 ]
alter @vb2[pwl] = [ 0 $vsup ]
alter @vb1[pwl] = [ 0 $vsup ]
alter @vb0[pwl] = [ 0 $vsup ]
let tstop = 5n + 2.1 * 24 / $fin
tran $tstep $&tstop
meas tran rbase when v(fdiv)=$half rise=2 from=5n
set rbase = "$&rbase"
echo "window: steady modulus 24, reference edge at $rbase s"

* Probe the P window at 2.8 GHz, 24 to 23 and back
* A probe passes when it counts 24, 23 and 24 in turn. The early edge is probed at the -3 ns floor
* first, and at -1 ns only if the floor fails. The late edge is probed at 2 ns, then at 2.5 or
* 1.5 ns. The +1 ns probe runs only when an answer rests on it. The passing offsets form one
* interval, so this gives the bisection's result with one run fewer where the floor passes.
set early_pass = 1.0e-9
set late_pass = 1.0e-9
set late_fail = 3.0e-9
set early_actual = 0
set late_actual = 0
set centre_actual = 0
set centre_good = -1
set window = 1
set step_index = 0
while $step_index lt 5
  set probe = 0
  if $step_index eq 0
    set offset = -3.0e-9
    set probe = 1
  end
  if $step_index eq 1
    if $early_pass eq 1.0e-9
      set offset = -1.0e-9
      set probe = 1
    end
  end
  if $step_index eq 2
    set offset = 2.0e-9
    set probe = 1
  end
  if $step_index eq 3
    let next_offset = ($late_pass + $late_fail) / 2
    set offset = "$&next_offset"
    set probe = 1
  end
  if $step_index eq 4
    if $early_pass eq 1.0e-9 or $late_pass eq 1.0e-9
      set offset = 1.0e-9
      set probe = 1
    end
  end
  if $probe eq 1
    let t1 = $rbase + $offset - $trans / 2
    let t2 = t1 + $trans
    let t3 = t1 + 23 / $fin
    let t4 = t3 + $trans
    alter @vb3[pwl] = [ 0 0 $&t1 0 $&t2 $vsup $&t3 $vsup $&t4 0 ]
    alter @vb2[pwl] = [ 0 $vsup $&t1 $vsup $&t2 0 $&t3 0 $&t4 $vsup ]
    alter @vb1[pwl] = [ 0 $vsup $&t1 $vsup $&t2 0 $&t3 0 $&t4 $vsup ]
    alter @vb0[pwl] = [ 0 $vsup $&t1 $vsup $&t2 0 $&t3 0 $&t4 $vsup ]

    * Run to one cycle past the third count, even after two miscounts of 31
    let tstop = $rbase + (31 + 31 + 1) / $fin
    tran $tstep $&tstop
    meas tran r0 when v(fdiv)=$half rise=1 from=5n
    meas tran r1 when v(fdiv)=$half rise=2 from=5n
    meas tran r2 when v(fdiv)=$half rise=3 from=5n
    meas tran r3 when v(fdiv)=$half rise=4 from=5n
    meas tran tp when v(p3)=$half fall=1
    let before = (r1 - r0) * $fin
    let first = (r2 - r1) * $fin
    let second = (r3 - r2) * $fin
    let actual = tp - r1
    let good = abs(before - 24) lt 0.25 and abs(first - 23) lt 0.25 and abs(second - 24) lt 0.25
    echo "window probe: P change $&actual s after fdiv rise, counted $&before $&first $&second"
    if $step_index lt 2
      if good
        set early_pass = "$offset"
        let early_actual = actual
        set early_actual = "$&early_actual"
      end
    end
    if $step_index gt 1 and $step_index lt 4
      if good
        set late_pass = "$offset"
        let late_actual = actual
        set late_actual = "$&late_actual"
      else
        set late_fail = "$offset"
      end
    end
    if $step_index eq 4
      if good
        let centre_actual = actual
        set centre_actual = "$&centre_actual"
        if $early_pass eq 1.0e-9
          set early_actual = "$centre_actual"
        end
        if $late_pass eq 1.0e-9
          set late_actual = "$centre_actual"
        end
      else
        echo "window: no window, the probe at 1 ns miscounts"
        set window = 0
      end
    end
  end
  let next = $step_index + 1
  set step_index = "$&next"
end
if $window eq 0
  set early_actual = 0
  set late_actual = 0
end

* Report the window as the earliest and latest passing change seen at the cells
let p_window_early_ns = $early_actual * 1e9
let p_window_late_ns = $late_actual * 1e9
set p_window_early_ns = "$&p_window_early_ns"
set p_window_late_ns = "$&p_window_late_ns"
let centre = ($early_pass + $late_pass) / 2
set centre = "$&centre"

* Step the modulus 16 to 31, one divided cycle each, P changed at the window centre
* Every cycle then starts with a change of P, as in lock, where the modulator changes it each cycle.
set errors = 0
set high_min = 1
set low_min = 1
set idd_max = 0
set delay_max = 0
foreach fin 2.15e9 2.8e9
  alter @vsp[sin] = [ $vsup 0.5 $fin 0 0 0 ]
  alter @vsn[sin] = [ $vsup 0.5 $fin 0 0 180 ]
  alter @vb3[pwl] = [ 0 $vsup ]
  alter @vb2[pwl] = [ 0 $vsup ]
  alter @vb1[pwl] = [ 0 $vsup ]
  alter @vb0[pwl] = [ 0 $vsup ]
  let tstop = 5n + 1.1 * 16 / $fin
  tran $tstep $&tstop
  meas tran rstart when v(fdiv)=$half rise=1 from=5n
  set rstart = "$&rstart"

* Build the schedule of P from the expected edges
  set list3 = ( 0 $vsup )
  set list2 = ( 0 $vsup )
  set list1 = ( 0 $vsup )
  set list0 = ( 0 $vsup )
  let edge = $rstart
  let k = 1
  while k lt 16
    let edge = edge + (15 + k) / $fin
    let t1 = edge + $centre - $trans / 2
    let t2 = t1 + $trans
    let b3 = floor(k / 8)
    let b2 = floor(k / 4) - 2 * floor(k / 8)
    let b1 = floor(k / 2) - 2 * floor(k / 4)
    let b0 = k - 2 * floor(k / 2)
    let w3 = $vsup * (1 - b3)
    let w2 = $vsup * (1 - b2)
    let w1 = $vsup * (1 - b1)
    let w0 = $vsup * (1 - b0)
    let o3 = $vsup * (1 - floor((k - 1) / 8))
    let o2 = $vsup * (1 - (floor((k - 1) / 4) - 2 * floor((k - 1) / 8)))
    let o1 = $vsup * (1 - (floor((k - 1) / 2) - 2 * floor((k - 1) / 4)))
    let o0 = $vsup * (1 - ((k - 1) - 2 * floor((k - 1) / 2)))
    set list3 = ( $list3 $&t1 $&o3 $&t2 $&w3 )
    set list2 = ( $list2 $&t1 $&o2 $&t2 $&w2 )
    set list1 = ( $list1 $&t1 $&o1 $&t2 $&w1 )
    set list0 = ( $list0 $&t1 $&o0 $&t2 $&w0 )
    let k = k + 1
  end
  alter @vb3[pwl] = [ $list3 ]
  alter @vb2[pwl] = [ $list2 ]
  alter @vb1[pwl] = [ $list1 ]
  alter @vb0[pwl] = [ $list0 ]
  let tstop = edge + 31 / $fin + 0.3 * 16 / $fin
  tran $tstep $&tstop

* Check every divided cycle against its modulus
  let tfrom = $rstart - 0.1n
  let k = 0
  while k lt 16
    let modulus = 16 + k
    let wrong = 0
    let cycle = 0
    while cycle lt 1
      let index = 1 + k + cycle
      let next = index + 1
      meas tran ra when v(fdiv)=$half rise=$&index from=$&tfrom
      meas tran rb when v(fdiv)=$half rise=$&next from=$&tfrom
      meas tran fa when v(fdiv)=$half fall=1 from=$&ra
      let counted = (rb - ra) * $fin
      if abs(counted - modulus) gt 0.25
        let wrong = 1
        echo "miscount: fin $fin modulus $&modulus counted $&counted"
      end
      let high = fa - ra
      let low = rb - fa
      if high lt $high_min
        set high_min = "$&high"
      end
      if low lt $low_min
        set low_min = "$&low"
      end
      let cycle = cycle + 1
    end
    let errors = $errors + wrong
    set errors = "$&errors"
    echo "fin $fin modulus $&modulus counted $&counted high $&high low $&low"
    let k = k + 1
  end

* Supply current and input-to-fdiv delay
  let index = 17
  meas tran rend when v(fdiv)=$half rise=$&index from=$&tfrom
  meas tran idiv avg i(vdiv) from=$rstart to=$&rend
  let current = -idiv
  if current gt $idd_max
    set idd_max = "$&current"
  end
  let vdin = v(inp) - v(inn)
  meas tran c3 when v(xdiv.clk3)=$half rise=last to=$&rend
  meas tran c2 when v(xdiv.clk2)=$half rise=last to=$&c3
  meas tran c1 when v(xdiv.clk1)=$half rise=last to=$&c2
  meas tran c0 when vdin=0 rise=last to=$&c1
  let delay = rend - c0
  if delay gt $delay_max
    set delay_max = "$&delay"
  end
  echo "fin $fin: current $&current A, delay $&delay s"
end

* Figures
let errors = $errors
let fdiv_high_min_ns = $high_min * 1e9
let fdiv_low_min_ns = $low_min * 1e9
let idd_ma = $idd_max * 1e3
let delay_ns = $delay_max * 1e9
let p_window_early_ns = $p_window_early_ns
let p_window_late_ns = $p_window_late_ns
print errors fdiv_high_min_ns fdiv_low_min_ns idd_ma delay_ns p_window_early_ns p_window_late_ns
.endc
.end
