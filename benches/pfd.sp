PFD block bench

.param offset=0 calsel=0

* Supplies
Vddd vddd 0 {vdd}
Vdrive vdrive 0 {vdd}

* Drive the inputs through kit inverters
Vrefin refin 0 PULSE({vdd} 0 1n 100p 100p 4.9n 10n)
Vdivin divin 0 PULSE({vdd} 0 {1n+offset} 100p 100p 4.9n 10n)
Vcalin calin 0 {vdd*(1-calsel)}
Xrefdrive refin 0 0 vdrive vdrive ref sky130_fd_sc_hd__inv_2
Xdivdrive divin 0 0 vdrive vdrive fdiv sky130_fd_sc_hd__inv_2
Xcaldrive calin 0 0 vdrive vdrive cal sky130_fd_sc_hd__inv_2

Xdut vddd 0 ref fdiv cal up upb dn dnb up_late dn_late pfd

* Load each output with a pump switch gate and its wire
Xloadup 0 up 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloadupb 0 upb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloaddn 0 dn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xloaddnb 0 dnb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_up up 0 5f
cwire_upb upb 0 5f
cwire_dn dn 0 5f
cwire_dnb dnb 0 5f

.control
set num_threads=1
option method=trap
set labels = ( m1000 m100 m20 0 p20 p100 p1000 )
let index = 0

* Sweep the phase offset of fdiv behind ref
foreach off -1000e-12 -100e-12 -20e-12 0 20e-12 100e-12 1000e-12
  let index = index + 1
  alterparam offset = $off
  reset
  tran 2p 20n 0 5p
  let half = 0.5*v(vddd)[0]
  meas tran up_rise when v(up)=half rise=1 from=9.5n
  meas tran up_fall when v(up)=half fall=1 from=9.5n
  meas tran dn_rise when v(dn)=half rise=1 from=9.5n
  meas tran dn_fall when v(dn)=half fall=1 from=9.5n
  let net = ((up_fall - up_rise) - (dn_fall - dn_rise))*1e12
  echo "net_$labels[$&index]_ps = $&net"

  * Keep the zero-offset figures in variables, because the next run opens a new plot
  if index = 4
    meas tran ref_rise when v(ref)=half rise=1 from=9.5n
    meas tran upb_fall when v(upb)=half fall=1 from=9.5n
    meas tran upb_rise when v(upb)=half rise=1 from=9.5n
    meas tran dnb_fall when v(dnb)=half fall=1 from=9.5n
    meas tran dnb_rise when v(dnb)=half rise=1 from=9.5n
    meas tran idd avg i(vddd) from=10n to=20n
    let up_width = (up_fall - up_rise)*1e12
    let dn_width = (dn_fall - dn_rise)*1e12
    let min_width = min(up_width, dn_width)
    let ref_to_up = (up_rise - ref_rise)*1e12
    let skew = vector(4)
    let skew[0] = abs(upb_fall - up_rise)
    let skew[1] = abs(upb_rise - up_fall)
    let skew[2] = abs(dnb_fall - dn_rise)
    let skew[3] = abs(dnb_rise - dn_fall)
    let up_skew = max(skew[0], skew[1])*1e12
    let dn_skew = max(skew[2], skew[3])*1e12
    let idd_ua = -idd*1e6
    set zero_figures = ( "up_width_ps = $&up_width" "dn_width_ps = $&dn_width" "min_width_ps = $&min_width" "ref_to_up_ps = $&ref_to_up" "up_skew_ps = $&up_skew" "dn_skew_ps = $&dn_skew" "idd_ua = $&idd_ua" )
  end
end

* Print the zero-offset figures
foreach line $zero_figures
  echo "$line"
end

* Select ref for both flip-flops, with fdiv 1 ns late
alterparam offset = 1000e-12
alterparam calsel = 1
reset
tran 2p 20n 0 5p
let half = 0.5*v(vddd)[0]
meas tran cal_up_rise when v(up)=half rise=1 from=9.5n
meas tran cal_up_fall when v(up)=half fall=1 from=9.5n
meas tran cal_dn_rise when v(dn)=half rise=1 from=9.5n
meas tran cal_dn_fall when v(dn)=half fall=1 from=9.5n
let cal_up = (cal_up_fall - cal_up_rise)*1e12
let cal_dn = (cal_dn_fall - cal_dn_rise)*1e12
let cal_net = cal_up - cal_dn
echo "cal_up_width_ps = $&cal_up"
echo "cal_dn_width_ps = $&cal_dn"
echo "cal_net_ps = $&cal_net"
.endc

.end
