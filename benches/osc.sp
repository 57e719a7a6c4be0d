* Oscillator band and varactor sweep
.include $ROOT/spice/divider.spice

* Supplies
* The oscillator and its bias block share vdda, so that i(vdda) is their current and a vdda step moves both.
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0

* Bias block
* ibstep adds 1 uA to the oscillator's reference for the tail-current sensitivity.
xbias vdda vss vdda ib ib_cml ib_buf ib_amp iref_pump vmid bias
ibstep 0 ib 0

* Control voltage and band bits
vctl vctrl 0 0.45
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

xosc vdda vss ib vctrl band3 band2 band1 band0 outp outn osc

* Tank load
* The divider and the output buffer hang on the tank as in the top level, with its 12 fF of wire a side.
* The divider counts modulus 24 (P = 8), and fdiv carries the top level's wire, clock root and PFD pin.
* The buffer runs from its own source at vdd, so that i(vdda) stays the oscillator's and bias block's current.
vbuf vbuf 0 {vdd}
vp3 p3 0 {vdd}
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
xdivider vbench vss ib_cml outp outn p3 p2 p1 p0 fdiv divider
xoutbuf vbuf vss ib_buf outp outn clk_out outbuf
cw_outp outp vss 12f
cw_outn outn vss 12f
cw_ib_cml ib_cml vss 20f
cw_ib_buf ib_buf vss 20f
* 15 fF wire, 37.4 fF clock root, 17 fF PFD pin
cw_fdiv fdiv vss 69.4f
* Wire pi and next stage on the clock output, as in the output buffer bench
rout_wire clk_out clk_load 50
cout_near clk_out vss 10f
cout_far clk_load vss 90f

* Divider state at the operating point
* The divide-by-3 loops have only a metastable DC solution with their clocks static, which ngspice
* missed at ff, so each flop's storage nodes start at a logic level, as in the divider bench.
.ic v(xdivider.xcell0.mxp)={vdd} v(xdivider.xcell0.mxn)={vdd-0.52} v(xdivider.xcell0.xp)={vdd} v(xdivider.xcell0.xn)={vdd-0.52}
.ic v(xdivider.xcell0.mzp)={vdd-0.52} v(xdivider.xcell0.mzn)={vdd} v(xdivider.xcell0.zp)={vdd-0.52} v(xdivider.xcell0.zn)={vdd}
.ic v(xdivider.xcell1.fxx)=0 v(xdivider.xcell1.fxy)={vdd} v(xdivider.xcell1.xb)={vdd} v(xdivider.xcell1.fzx)={vdd} v(xdivider.xcell1.fzy)={vdd}
.ic v(xdivider.xcell1.zb)={vdd} v(xdivider.xcell1.fmx)={vdd} v(xdivider.xcell1.fmy)=0 v(xdivider.xcell1.mb)={vdd}
.ic v(xdivider.xcell2.fxx)=0 v(xdivider.xcell2.fxy)={vdd} v(xdivider.xcell2.xb)={vdd} v(xdivider.xcell2.fzx)={vdd} v(xdivider.xcell2.fzy)={vdd}
.ic v(xdivider.xcell2.zb)={vdd} v(xdivider.xcell2.fmx)={vdd} v(xdivider.xcell2.fmy)=0 v(xdivider.xcell2.mb)={vdd}
.ic v(xdivider.xcell3.fxx)=0 v(xdivider.xcell3.fxy)={vdd} v(xdivider.xcell3.xb)={vdd} v(xdivider.xcell3.fzx)={vdd} v(xdivider.xcell3.fzy)={vdd}
.ic v(xdivider.xcell3.zb)={vdd} v(xdivider.xcell3.fmx)={vdd} v(xdivider.xcell3.fmy)=0 v(xdivider.xcell3.mb)={vdd}

* Start-up kick
.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}

.control
set num_threads=1
option method=trap
option klu
save v(outp) v(outn) v(xosc.vtune) v(xosc.tail) v(xosc.bp3) vdda#branch l.xosc.xcoil.la#branch l.xosc.xcoil.lb#branch
let vh = @vdda[dc]
let nshort = 7
let nlong = 20
let flo = vector(16)
let fhi = vector(16)
let apk = vector(32)
let vpair = 0
let vswitch = 0

* Sweep every band at both ends of the control range
* A run is 9.5 ns at 7 ps (50 steps a cycle at 2.86 GHz). The count starts 5.5 ns after the kick,
* when band 15 at ss, the slowest start, is within about 40 ppm of its settled frequency, which
* moves band edges and Kv far less than their margins. Seven cycles end before 9.5 ns down to
* 2.09 GHz. The runs for tail sensitivity, pushing and ripple offset, whose figures are
* differences of a few ppm, keep 16.5 ns and twenty cycles from 6 ns.
let k = 0
while k < 16
  let b3 = floor(k/8)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  let v3 = b3*vh
  let v2 = b2*vh
  let v1 = b1*vh
  let v0 = b0*vh
  alter vband3 dc = $&v3
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  let m = 0
  while m < 2
    let vc = 0.45 + 0.8*m
    alter vctl dc = $&vc
    tran 7p 9.5n 0 7p
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=1 td=5.5n
    meas tran tb when vd=0 rise=8 td=5.5n
    meas tran vdpk max vd from=8n to=9.5n
    let fghz = nshort/(tb - ta)/1e9
    set fnow = $&fghz
    set anow = $&vdpk

    * Bound the device voltages in the two outer bands
    * The pair's bound takes its highest drain and lowest source from the same run, not the same instant.
    set vpnow = 0
    set vsnow = 0
    if k = 0 or k = 15
      meas tran dmax max v(outp) from=8n to=9.5n
      meas tran smin min v(xosc.tail) from=8n to=9.5n
      meas tran bmax max v(xosc.bp3) from=8n to=9.5n
      meas tran bmin min v(xosc.bp3) from=8n to=9.5n
      let vp = dmax - smin
      let vs = bmax
      if k = 15
        let vs = vh - bmin
      end
      set vpnow = $&vp
      set vsnow = $&vs
    end
    setplot const
    if m = 0
      let flo[k] = $fnow
    else
      let fhi[k] = $fnow
    end
    let apk[2*k+m] = $anow
    if $vpnow > vpair
      let vpair = $vpnow
    end
    if $vsnow > vswitch
      let vswitch = $vsnow
    end
    destroy all
    let m = m + 1
  end
  let k = k + 1
end

* Report each band
let k = 0
while k < 16
  let lo = flo[k]
  let hi = fhi[k]
  let kv = (hi - lo)*1e3/0.8
  echo "f_lo_b$&k = $&lo"
  echo "f_hi_b$&k = $&hi"
  echo "kv_mhz_per_v_b$&k = $&kv"
  let k = k + 1
end

* Run the end bands at vmid
* The bank search holds vctrl at vmid and fails an end band that its window finds more than 0.5 % off
* the target there. vmid is taken as half the supply.
let fmid = vector(2)
let n = 0
while n < 2
  let level = n*vh
  alter vband3 dc = $&level
  alter vband2 dc = $&level
  alter vband1 dc = $&level
  alter vband0 dc = $&level
  let vc = vh/2
  alter vctl dc = $&vc
  tran 7p 9.5n 0 7p
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=5.5n
  meas tran tb when vd=0 rise=8 td=5.5n
  let fghz = nshort/(tb - ta)/1e9
  set fnow = $&fghz
  setplot const
  let fmid[n] = $fnow
  destroy all
  let n = n + 1
end
let ftop = fmid[0]
let fbottom = fmid[1]
echo "f_vmid_b0 = $&ftop"
echo "f_vmid_b15 = $&fbottom"

* Find range and least overlap
* A higher band code is lower in frequency, so band k+1 overlaps the bottom of band k.
let fmin = vecmin(flo)
let fmax = vecmax(fhi)
let ovl = 1000
let kworst = 0
let k = 0
while k < 15
  let shared = fhi[k+1] - flo[k]
  let wide0 = fhi[k] - flo[k]
  let wide1 = fhi[k+1] - flo[k+1]
  let narrow = wide0
  if wide1 < wide0
    let narrow = wide1
  end
  let o = 100*shared/narrow
  if o < ovl
    let ovl = o
    let kworst = k
  end
  let k = k + 1
end
let amin = vecmin(apk)
let amax = vecmax(apk)
echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_pct = $&ovl"
echo "overlap_worst_band = $&kworst"
echo "swing_diff_min_vpk = $&amin"
echo "swing_diff_max_vpk = $&amax"
echo "pair_v_max = $&vpair"
echo "switch_v_max = $&vswitch"

* Pick the bands that serve 2.40 and 2.50 GHz
* The bank search leaves the target nearest the middle of its band, so these two bands hold the
* lowest and highest Kv that the loop meets.
let best40 = 1000
let best50 = 1000
let k40 = 0
let k50 = 0
let k = 0
while k < 16
  let mid = (flo[k] + fhi[k])/2
  if abs(mid - 2.40) < best40
    let best40 = abs(mid - 2.40)
    let k40 = k
  end
  if abs(mid - 2.50) < best50
    let best50 = abs(mid - 2.50)
    let k50 = k
  end
  let k = k + 1
end
echo "curve_band = $&k40"
echo "curve_band_high = $&k50"

* Sweep both bands over the control range in 0.1 V steps
* The two end points repeat runs of the band sweep, so they are taken from it.
let fcurve = vector(18)
let kvlo = 1e6
let kvhi = 0
let n = 0
while n < 2
  let kb = k40
  if n = 1
    let kb = k50
  end
  let b3 = floor(kb/8)
  let b2 = floor(kb/4) - 2*floor(kb/8)
  let b1 = floor(kb/2) - 2*floor(kb/4)
  let b0 = kb - 2*floor(kb/2)
  let v3 = b3*vh
  let v2 = b2*vh
  let v1 = b1*vh
  let v0 = b0*vh
  alter vband3 dc = $&v3
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  let j = 0
  while j < 9
    if j = 0 or j = 8
      let fghz = flo[kb]
      if j = 8
        let fghz = fhi[kb]
      end
    else
      let vc = 0.45 + 0.1*j
      alter vctl dc = $&vc
      if n = 0 and j = 4
        tran 7p 16.5n 0 7p
      else
        tran 7p 9.5n 0 7p
      end
      let vd = v(outp) - v(outn)
      meas tran ta when vd=0 rise=1 td=5.5n
      meas tran tb when vd=0 rise=8 td=5.5n
      let fghz = nshort/(tb - ta)/1e9
    end
    if n = 0 and j = 4
      meas tran tla when vd=0 rise=1 td=6n
      meas tran tlb when vd=0 rise=21 td=6n
      let flong = nlong/(tlb - tla)/1e9
      set fbase = $&flong
      meas tran vcm avg v(outp) from=8.5n to=16.5n
      meas tran vsehi max v(outp) from=8.5n to=16.5n
      meas tran vselo min v(outp) from=8.5n to=16.5n
      meas tran vthi max v(xosc.vtune) from=8.5n to=16.5n
      meas tran vtlo min v(xosc.vtune) from=8.5n to=16.5n
      meas tran idd avg vdda#branch from=8.5n to=16.5n
      let icoil = l.xosc.xcoil.lb#branch - l.xosc.xcoil.la#branch
      meas tran itail avg icoil from=8.5n to=16.5n
      let sepp = vsehi - vselo
      let ripple = (vthi - vtlo)*1e3
      let iddma = -idd*1e3
      let itailma = itail*1e3
      set itailma = $&itailma
      set cm = $&vcm
      set sepp = $&sepp
      set iddma = $&iddma
      set ripple = $&ripple
    end
    set fnow = $&fghz
    setplot const
    let fcurve[9*n+j] = $fnow
    let mv = 450 + 100*j
    if n = 0
      echo "f_ghz_vctrl_mv$&mv = $fnow"
    else
      echo "f_high_ghz_vctrl_mv$&mv = $fnow"
    end
    if j > 0
      let kvstep = (fcurve[9*n+j] - fcurve[9*n+j-1])*1e4
      if kvstep < kvlo
        let kvlo = kvstep
      end
      if kvstep > kvhi
        let kvhi = kvstep
      end
    end
    if j > 0 and j < 8
      destroy all
    end
    let j = j + 1
  end
  let n = n + 1
end
let kvmid = (fcurve[8] - fcurve[0])*1e3/0.8
echo "kv_curve_mhz_per_v = $&kvmid"
echo "kv_min_mhz_per_v = $&kvlo"
echo "kv_max_mhz_per_v = $&kvhi"
echo "vcm_outp_v = $cm"
echo "swing_se_pp_v = $sepp"
echo "idd_osc_ma = $iddma"
echo "itail_ma = $itailma"
echo "vtune_ripple_mv = $ripple"

* Repeat the 2.40 GHz band at 0.85 V with one change at a time
* Runs: 1 uA more reference, vdda 50 mV higher, then vtune tied to the stiff vctrl source.
let b3 = floor(k40/8)
let b2 = floor(k40/4) - 2*floor(k40/8)
let b1 = floor(k40/2) - 2*floor(k40/4)
let b0 = k40 - 2*floor(k40/2)
let v3 = b3*vh
let v2 = b2*vh
let v1 = b1*vh
let v0 = b0*vh
alter vband3 dc = $&v3
alter vband2 dc = $&v2
alter vband1 dc = $&v1
alter vband0 dc = $&v0
alter vctl dc = 0.85
let fbase = $fbase
let ftest = vector(3)
let itest = 0
let r = 0
while r < 3
  if r = 0
    alter ibstep dc = 1u
  end
  if r = 1
    alter ibstep dc = 0
    let vup = vh + 0.05
    alter vdda dc = $&vup
  end
  if r = 2
    alter vdda dc = $&vh
    alter r.xosc.xtune.xrtune.rbody resistance=1m
    alter r.xosc.xtune.xrtune.rhead resistance=1m
  end
  tran 7p 16.5n 0 7p
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=6n
  meas tran tb when vd=0 rise=21 td=6n
  let fghz = nlong/(tb - ta)/1e9
  set fnow = $&fghz
  set inow = 0
  if r = 0
    let icoil = l.xosc.xcoil.lb#branch - l.xosc.xcoil.la#branch
    meas tran itail avg icoil from=8.5n to=16.5n
    let ima = itail*1e3
    set inow = $&ima
  end
  setplot const
  let ftest[r] = $fnow
  if r = 0
    let itest = $inow
  end
  destroy all
  let r = r + 1
end
let tsens = (ftest[0] - fbase)*1e6/((itest - $itailma)*1e3)
let push = (ftest[1] - fbase)*1e3/0.05
let offset = (fbase - ftest[2])*1e6/ftest[2]
echo "itail_step_ma = $&itest"
echo "tail_sens_khz_per_ua = $&tsens"
echo "pushing_mhz_per_v = $&push"
let fstiff = ftest[2]
echo "f_stiff_vtune_ghz = $&fstiff"
echo "ripple_offset_ppm = $&offset"
.endc
.end
