* Oscillator band and varactor sweep

* Supplies
* The oscillator has its own supply source, so that i(vdda) is its current alone.
vdda vdda 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0

* Bias current through a PMOS mirror
iref pref 0 20u
xmref pref pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ib pref vbench vbench sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Control voltage and band bits
vctl vctrl 0 0.45
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

xosc vdda vss ib vctrl band3 band2 band1 band0 outp outn osc

* Tank load
* Stands in for the CML divider's first input pair (W=8) and the output buffer's input pair (W=6)
* until those cells exist. Each pair's sources share a node biased by a resistor to vss.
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
save v(outp) v(outn) vdda#branch l.xosc.xcoil.la#branch l.xosc.xcoil.lb#branch
let vh = @vdda[dc]
let ncyc = 30
let flo = vector(16)
let fhi = vector(16)
let apk = vector(32)

* Sweep every band at both ends of the control range
* A run is 26 ns at 7 ps (50 steps a cycle at 2.86 GHz); the count starts 10 ns after the kick.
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
    tran 7p 26n 0 7p
    let vd = v(outp) - v(outn)
    meas tran ta when vd=0 rise=1 td=10n
    meas tran tb when vd=0 rise=31 td=10n
    meas tran vdpk max vd from=16n to=26n
    let fghz = ncyc/(tb - ta)/1e9
    set fnow = $&fghz
    set anow = $&vdpk
    setplot const
    if m = 0
      let flo[k] = $fnow
    else
      let fhi[k] = $fnow
    end
    let apk[2*k+m] = $anow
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

* Pick the band whose middle is nearest 2400.2 MHz
let best = 1000
let kmid = 0
let k = 0
while k < 16
  let d = abs((flo[k] + fhi[k])/2 - 2.4002)
  if d < best
    let best = d
    let kmid = k
  end
  let k = k + 1
end
echo "curve_band = $&kmid"

* Sweep that band over the control range
let b3 = floor(kmid/8)
let b2 = floor(kmid/4) - 2*floor(kmid/8)
let b1 = floor(kmid/2) - 2*floor(kmid/4)
let b0 = kmid - 2*floor(kmid/2)
let v3 = b3*vh
let v2 = b2*vh
let v1 = b1*vh
let v0 = b0*vh
alter vband3 dc = $&v3
alter vband2 dc = $&v2
alter vband1 dc = $&v1
alter vband0 dc = $&v0
let fcurve = vector(9)
let kvlo = 1e6
let kvhi = 0
let j = 0
while j < 9
  let vc = 0.45 + 0.1*j
  alter vctl dc = $&vc
  tran 7p 26n 0 7p
  let vd = v(outp) - v(outn)
  meas tran ta when vd=0 rise=1 td=10n
  meas tran tb when vd=0 rise=31 td=10n
  let fghz = ncyc/(tb - ta)/1e9
  if j = 4
    meas tran vcm avg v(outp) from=16n to=26n
    meas tran vsehi max v(outp) from=16n to=26n
    meas tran vselo min v(outp) from=16n to=26n
    meas tran idd avg vdda#branch from=16n to=26n
    let icoil = l.xosc.xcoil.lb#branch - l.xosc.xcoil.la#branch
    meas tran itail avg icoil from=16n to=26n
    let sepp = vsehi - vselo
    let iddma = -idd*1e3
    let itailma = itail*1e3
    set itailma = $&itailma
    set cm = $&vcm
    set sepp = $&sepp
    set iddma = $&iddma
  end
  set fnow = $&fghz
  setplot const
  let fcurve[j] = $fnow
  let mv = 450 + 100*j
  echo "f_ghz_vctrl_mv$&mv = $fnow"
  if j > 0
    let kvstep = (fcurve[j] - fcurve[j-1])*1e4
    if kvstep < kvlo
      let kvlo = kvstep
    end
    if kvstep > kvhi
      let kvhi = kvstep
    end
  end
  destroy all
  let j = j + 1
end
let kvmid = (fcurve[8] - fcurve[0])*1e3/0.8
echo "kv_curve_mhz_per_v = $&kvmid"
echo "kv_curve_step_min_mhz_per_v = $&kvlo"
echo "kv_curve_step_max_mhz_per_v = $&kvhi"
echo "vcm_outp_v = $cm"
echo "swing_se_pp_v = $sepp"
echo "idd_osc_ma = $iddma"
echo "itail_ma = $itailma"
.endc
.end
