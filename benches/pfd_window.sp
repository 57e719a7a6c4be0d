PFD reset pulse and lock window

.param offset0=0 offset1=0 offset2=0 offset3=0 align=0

* Supplies
Vddd vddd 0 {vdd}
Vdrive vdrive 0 {vdd}

* Drive the pins as the chip drives them
* fdiv rises at 1n + 10n*k + offsetk at its pin, each cycle with its own offset behind ref. Its drive leads by
* 137 ps, the divided clock's source's extra delay at tt, and by align more, which the first run sets so that
* the pins cross together at zero offset.
Vrefin refin 0 PULSE({vdd} 0 1n 100p 100p 4.9n 10n)
Vdivin divin 0 PWL(0 {vdd} {0.863n+offset0-align} {vdd} {0.963n+offset0-align} 0 {5.863n+offset0-align} 0 {5.963n+offset0-align} {vdd}
+ {10.863n+offset1-align} {vdd} {10.963n+offset1-align} 0 {15.863n+offset1-align} 0 {15.963n+offset1-align} {vdd}
+ {20.863n+offset2-align} {vdd} {20.963n+offset2-align} 0 {25.863n+offset2-align} 0 {25.963n+offset2-align} {vdd}
+ {30.863n+offset3-align} {vdd} {30.963n+offset3-align} 0 {35.863n+offset3-align} 0 {35.963n+offset3-align} {vdd})
Vcalin calin 0 {vdd}
Xrefsource vdrive 0 refin ref ref_source
Xdivsource vdrive 0 divin fdiv fdiv_source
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

* Load the late flags with a logic input and its wire
Xloadlateup up_late 0 0 vdrive vdrive up_late_in sky130_fd_sc_hd__buf_1
Xloadlatedn dn_late 0 0 vdrive vdrive dn_late_in sky130_fd_sc_hd__buf_1
cwire_up_late up_late 0 5f
cwire_dn_late dn_late 0 5f

.control
set num_threads=1
option method=trap

* Align the pins at zero phase
* A failed measure keeps its old value, so both crossings start at zero.
tran 2p 14n 0 5p
let half = 0.5*v(vddd)[0]
let refcross = 0
let divcross = 0
meas tran refcross when v(ref)=half rise=1 from=9.5n
meas tran divcross when v(fdiv)=half rise=1 from=9.5n
if refcross = 0 or divcross = 0
  echo "Error: a pin did not rise in the second cycle"
  quit 1
end
let skew = divcross - refcross
alterparam align = $&skew
reset

* Time the reset pulse at zero phase, second cycle
tran 2p 14n 0 5p
let half = 0.5*v(vddd)[0]
meas tran up_rise when v(up)=half rise=1 from=9.5n
meas tran up_fall when v(up)=half fall=1 from=9.5n
meas tran dn_rise when v(dn)=half rise=1 from=9.5n
meas tran dn_fall when v(dn)=half fall=1 from=9.5n
let up_width = (up_fall - up_rise)*1e12
let dn_width = (dn_fall - dn_rise)*1e12
let min_width = min(up_width, dn_width)
let max_width = max(up_width, dn_width)
set width_figures = ( "up_width_ps = $&up_width" "dn_width_ps = $&dn_width" "min_width_ps = $&min_width" "max_width_ps = $&max_width" )

* Run UP 2.5 and 0.86 ns late, then DN 2.5 and 0.86 ns late
* 0.86 ns is the modulator's phase spread in lock at fraction 1/512, which must pass.
* Each flag is read after its own sample and before the next cycle's first one.
alterparam offset0 = 2.5e-9
alterparam offset1 = 0.86e-9
alterparam offset2 = -2.5e-9
alterparam offset3 = -0.86e-9
reset
tran 2p 36n 0 20p
let half = 0.5*v(vddd)[0]
meas tran clkup_edge when v(xdut.clkup)=half rise=2
meas tran winup_edge when v(xdut.xwindow.winr7)=half rise=2
meas tran clkdn_edge when v(xdut.clkdn)=half rise=2
meas tran windn_edge when v(xdut.xwindow.wind7)=half rise=2
meas tran up_long find v(up_late) at=10.9n
meas tran dn_up_long find v(dn_late) at=10.9n
meas tran up_short find v(up_late) at=18.4n
meas tran dn_up_short find v(dn_late) at=18.4n
meas tran dn_long find v(dn_late) at=30n
meas tran up_dn_long find v(up_late) at=30n
meas tran dn_short find v(dn_late) at=36n
meas tran up_dn_short find v(up_late) at=36n

* Judge the four decisions, and that the other flag stays low
let window = min(winup_edge - clkup_edge, windn_edge - clkdn_edge)*1e9
let late_up_2p5 = up_long gt half
let late_up_0p86 = up_short gt half
let late_dn_2p5 = dn_long gt half
let late_dn_0p86 = dn_short gt half
let quiet = (dn_up_long lt half) * (dn_up_short lt half) * (up_dn_long lt half) * (up_dn_short lt half)
let pass = late_up_2p5 * late_dn_2p5 * (1 - late_up_0p86) * (1 - late_dn_0p86) * quiet

* Print the figures
foreach line $width_figures
  echo "$line"
end
echo "window_ns = $&window"
echo "late_up_2p5 = $&late_up_2p5"
echo "late_up_0p86 = $&late_up_0p86"
echo "late_dn_2p5 = $&late_dn_2p5"
echo "late_dn_0p86 = $&late_dn_0p86"
echo "window_min_pass = $&pass"
.endc

.end
