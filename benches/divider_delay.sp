Divided-edge delay against the modulus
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
save fdiv inp inn p3 p2 p1 p0 xdiv.clk1 xdiv.clk2 xdiv.clk3
let vsup = @vdiv[dc]
set vsup = "$&vsup"
let half = vsup / 2
set half = "$&half"
let trans = 50p
set trans = "$&trans"

* Drive 2.45 GHz at 50 steps a cycle
set fin = 2.45e9
alter @vsp[sin] = [ $vsup 0.5 $fin 0 0 0 ]
alter @vsn[sin] = [ $vsup 0.5 $fin 0 0 180 ]
let tstep = 1 / $fin / 50
set tstep = "$&tstep"

* Find the first edge at steady modulus 24
alter @vb3[pwl] = [ 0 0 ]
alter @vb2[pwl] = [ 0 $vsup ]
alter @vb1[pwl] = [ 0 $vsup ]
alter @vb0[pwl] = [ 0 $vsup ]
let tstop = 5n + 2.1 * 24 / $fin
tran $tstep $&tstop
meas tran rstart when v(fdiv)=$half rise=2 from=5n
set rstart = "$&rstart"

* Sequence of moduli
* Two cycles of 24, every modulus 16 to 31 after the one below it, then every ordered pair of
* 22 to 26. P changes 0.3 ns after each expected fdiv rise, as from the register on fdiv.
setplot const
compose sequence values 24 24 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 22 22 23 22 24 22 25 22 26 23 23 24 23 25 23 26 24 24 25 24 26 25 25 26 26 22
let count = length(sequence)
set list3 = ( 0 0 )
set list2 = ( 0 $vsup )
set list1 = ( 0 $vsup )
set list0 = ( 0 $vsup )
let edge = $rstart
let k = 1
while k lt count
  let edge = edge + sequence[k - 1] / $fin
  let t1 = edge + 0.3n - $trans / 2
  let t2 = t1 + $trans
  let old = sequence[k - 1] - 16
  let new = sequence[k] - 16
  let o3 = $vsup * (1 - floor(old / 8))
  let o2 = $vsup * (1 - (floor(old / 4) - 2 * floor(old / 8)))
  let o1 = $vsup * (1 - (floor(old / 2) - 2 * floor(old / 4)))
  let o0 = $vsup * (1 - (old - 2 * floor(old / 2)))
  let w3 = $vsup * (1 - floor(new / 8))
  let w2 = $vsup * (1 - (floor(new / 4) - 2 * floor(new / 8)))
  let w1 = $vsup * (1 - (floor(new / 2) - 2 * floor(new / 4)))
  let w0 = $vsup * (1 - (new - 2 * floor(new / 2)))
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
let tstop = edge + sequence[count - 1] / $fin + 1.5n
tran $tstep $&tstop

* Delay from the input edge that ends each cycle to the fdiv rise
* The edge is traced back through the cells, each rise to the last rise before it one level down.
let vdin = v(inp) - v(inn)
let tfrom = $rstart - 0.1n
let delay_all_min = 1e6
let delay_all_max = 0
let delay_lock_min = 1e6
let delay_lock_max = 0
let errors = 0
let k = 1
while k lt count
  let first = k + 1
  let second = k + 2
  meas tran ra when v(fdiv)=$half rise=$&first from=$&tfrom
  meas tran rb when v(fdiv)=$half rise=$&second from=$&tfrom
  meas tran c3 when v(xdiv.clk3)=$half rise=last to=$&rb
  meas tran c2 when v(xdiv.clk2)=$half rise=last to=$&c3
  meas tran c1 when v(xdiv.clk1)=$half rise=last to=$&c2
  meas tran c0 when vdin=0 rise=last to=$&c1
  let modulus = sequence[k]
  let previous = sequence[k - 1]
  let counted = (rb - ra) * $fin
  if abs(counted - modulus) gt 0.25
    let errors = errors + 1
  end
  let delay_ps = (rb - c0) * 1e12
  let stage1_ps = (c1 - c0) * 1e12
  let stage2_ps = (c2 - c1) * 1e12
  let stage3_ps = (c3 - c2) * 1e12
  let stage4_ps = (rb - c3) * 1e12
  echo "cycle $&k modulus $&modulus after $&previous counted $&counted delay_ps $&delay_ps stages_ps $&stage1_ps $&stage2_ps $&stage3_ps $&stage4_ps"

  * Count a trace that skipped an edge, which shows as a stage longer than 1.5 input cycles
  let bound = 1.5e12 / $fin
  if stage1_ps lt 0 or stage1_ps gt bound or stage2_ps lt 0 or stage2_ps gt bound
    let errors = errors + 1
  end
  if stage3_ps lt 0 or stage3_ps gt bound or stage4_ps lt 0 or stage4_ps gt bound
    let errors = errors + 1
  end
  if delay_ps lt delay_all_min
    let delay_all_min = delay_ps
  end
  if delay_ps gt delay_all_max
    let delay_all_max = delay_ps
  end
  if modulus ge 22 and modulus le 26 and previous ge 22 and previous le 26
    if delay_ps lt delay_lock_min
      let delay_lock_min = delay_ps
    end
    if delay_ps gt delay_lock_max
      let delay_lock_max = delay_ps
    end
  end
  let k = k + 1
end

* Figures
let delay_spread_ps = delay_all_max - delay_all_min
let delay_spread_lock_ps = delay_lock_max - delay_lock_min
let delay_mean_lock_ps = (delay_lock_max + delay_lock_min) / 2
print errors delay_spread_ps delay_spread_lock_ps delay_mean_lock_ps
.endc
.end
