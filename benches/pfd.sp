PFD charge path bench: pulse widths with cal high and in lock

* Supplies
Vddd vddd 0 {vdd}

* Pins driven as the chip drives them
* With cal high, ref rises at 1 and 5 ns; cal falls at 7.5 ns with both inputs low, and ref and fdiv rise
* together at 9 and 13 ns. The second pair of each mode is read, because the first pair after the select
* switches still sees the stack node of the input it has just disabled. The sources have their own supply,
* so that idd_ua is the PFD's.
* The divided clock's drive leads by 137 ps, its source's extra delay at tt. The first run times the pins'
* crossings of the read lock pair, and the second moves that drive by the difference.
Vdrive vdrive 0 {vdd}
Vrefin refin 0 PWL(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd} 5n {vdd} 5.1n 0 7n 0 7.1n {vdd}
+ 9n {vdd} 9.1n 0 11n 0 11.1n {vdd} 13n {vdd} 13.1n 0 15n 0 15.1n {vdd})
Vdivin divin 0 PWL(0 {vdd} 8.863n {vdd} 8.963n 0 10.863n 0 10.963n {vdd} 12.863n {vdd} 12.963n 0 14.863n 0 14.963n {vdd})
Vcalin calin 0 PWL(0 0 7.5n 0 7.6n {vdd})
Xrefsource vdrive 0 refin ref ref_source
Xdivsource vdrive 0 divin fdiv fdiv_source
Xcaldrive calin 0 0 vdrive vdrive cal sky130_fd_sc_hd__inv_2

* The charge path with the lock window's input pins as its load
* The window's delay chains switch for about 3 ns after every edge and hold the solver's steps short there;
* the PFD window bench runs the whole cell.
Xdut vddd 0 ref fdiv cal up upb dn dnb clkup clkdn qup qdn pfd_core
Xwin 0 clkup clkdn qup qdn pfd_window_pins
.ic v(qup)=0 v(qdn)=0 v(xdut.qbup)={vdd} v(xdut.qbdn)={vdd}

* Load both outputs with the pump's UP input and its wire
* The pump's UP input is the larger of its two, and the same load on both keeps the bench's own offset out
* of the width difference.
Xlupa lupa up vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xlupb lupa up 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xlupc lupc up vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlupd lupc up 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xldna ldna dn vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xldnb ldna dn 0 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
Xldnc ldnc dn vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xldnd ldnc dn 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
cw_lupa lupa 0 10f
cw_lupc lupc 0 5f
cw_ldna ldna 0 10f
cw_ldnc ldnc 0 5f
cwire_up up 0 4f
cwire_upb upb 0 4f
cwire_dn dn 0 4f
cwire_dnb dnb 0 4f

.control
set num_threads=1
option method=trap

* Align the read lock pair at the pins
* A failed measure keeps its old value, so each crossing starts at zero and must land inside its window.
tran 2p 16n 0 5p
let half = 0.5*v(vddd)[0]
let refcross = 0
let divcross = 0
meas tran refcross when v(ref)=half rise=1 from=12.5n to=15n
meas tran divcross when v(fdiv)=half rise=1 from=12.5n to=15n
if refcross = 0 or divcross = 0
  echo "Error: a pin of the lock pair did not rise between 12.5 and 15 ns"
  quit 1
end
let move = divcross - refcross
let drive = @vdivin[pwl]
let point = 2
while point < length(drive)
  let drive[point] = drive[point] - move
  let point = point + 2
end
alter @vdivin[pwl] = drive
destroy all
tran 2p 16n 0 5p
let half = 0.5*v(vddd)[0]
let low = 0.2*v(vddd)[0]
let high = 0.8*v(vddd)[0]

* Time both pairs and the pins
* As above, each edge starts at zero and must land inside its pair's window.
let calupr = 0
let calupf = 0
let caldnr = 0
let caldnf = 0
let lockupr = 0
let lockupf = 0
let lockdnr = 0
let lockdnf = 0
let refrise = 0
let refcross = 0
let divcross = 0
let reflow = 0
let refhigh = 0
let divlow = 0
let divhigh = 0
meas tran calupr when v(up)=half rise=1 from=4.8n to=7n
meas tran calupf when v(up)=half fall=1 from=4.8n to=7n
meas tran caldnr when v(dn)=half rise=1 from=4.8n to=7n
meas tran caldnf when v(dn)=half fall=1 from=4.8n to=7n
meas tran lockupr when v(up)=half rise=1 from=12.8n to=15n
meas tran lockupf when v(up)=half fall=1 from=12.8n to=15n
meas tran lockdnr when v(dn)=half rise=1 from=12.8n to=15n
meas tran lockdnf when v(dn)=half fall=1 from=12.8n to=15n
meas tran refrise when v(ref)=half rise=1 from=4.8n to=7n
meas tran refcross when v(ref)=half rise=1 from=12.5n to=15n
meas tran divcross when v(fdiv)=half rise=1 from=12.5n to=15n
meas tran reflow when v(ref)=low rise=1 from=12.5n to=15n
meas tran refhigh when v(ref)=high rise=1 from=12.5n to=15n
meas tran divlow when v(fdiv)=low rise=1 from=12.5n to=15n
meas tran divhigh when v(fdiv)=high rise=1 from=12.5n to=15n
meas tran idd avg i(vddd) from=11n to=15n
if calupr = 0 or caldnr = 0 or lockupr = 0 or lockdnr = 0 or refrise = 0
  echo "Error: a pulse of the calibration or lock pair did not start inside its window"
  quit 1
end
if calupf <= calupr or caldnf <= caldnr or lockupf <= lockupr or lockdnf <= lockdnr
  echo "Error: a pulse of the calibration or lock pair did not end inside its window"
  quit 1
end
if refcross = 0 or divcross = 0 or reflow = 0 or divlow = 0 or refhigh <= reflow or divhigh <= divlow
  echo "Error: a pin's edge of the lock pair was not found between 12.5 and 15 ns"
  quit 1
end

* Compare UP with DN
* In lock, a late fdiv crossing widens UP against DN by the same time, so the pins' difference is taken off.
let calup = 1e12*(calupf - calupr)
let caldn = 1e12*(caldnf - caldnr)
let lockup = 1e12*(lockupf - lockupr)
let lockdn = 1e12*(lockdnf - lockdnr)
let pins = 1e12*(divcross - refcross)
let reset = (calup + caldn)/2
let mismatch = 100*(calup - caldn)/reset
let offset = (lockup - lockdn) - pins - (calup - caldn)
let delay = 1e12*(calupr - refrise)
let refedge = 1e12*(refhigh - reflow)
let divedge = 1e12*(divhigh - divlow)
let iddua = -1e6*idd

* Print the figures
echo "up_width_ps = $&calup"
echo "dn_width_ps = $&caldn"
echo "lock_up_width_ps = $&lockup"
echo "lock_dn_width_ps = $&lockdn"
echo "reset_ps = $&reset"
echo "width_mismatch_pct = $&mismatch"
echo "pin_skew_ps = $&pins"
echo "lock_offset_ps = $&offset"
echo "ref_edge_ps = $&refedge"
echo "fdiv_edge_ps = $&divedge"
echo "ref_to_up_ps = $&delay"
echo "idd_ua = $&iddua"
.endc

.end
