Model bench: filter and tuning input from the pump output
* Rendered by scripts/model_bench.py, which fills in the fields between at signs.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlogic vlogic 0 {vdd}

* Idle PFD inputs, trim and band bits through kit inverters
vidle idle_in 0 {vdd}
xidle idle_in 0 0 vlogic vlogic idle sky130_fd_sc_hd__inv_2
xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

* Bias, PFD, pump, filter and oscillator as in the top level, pump switched off
xbias vdda 0 tie_hi ib_osc ib_cml ib_buf ib_amp iref_pump vmid bias
xpfd vddd 0 idle idle tie_lo up upb dn dnb up_late dn_late pfd
xpump vdda 0 up upb dn dnb iref_pump @TRIM@ tie_lo tie_lo tie_lo vmid vctrl c1top cmp pump
xfilter 0 vctrl c1top filter
xosc vdda 0 ib_osc vctrl @BAND@ tankp tankn osc
xcml vddd 0 ib_cml tankp tankn tie_hi tie_lo modout clk1 div_cml23
xoutbuf vdda 0 ib_buf tankp tankn clk_out outbuf
xcmpload cmp 0 0 vlogic vlogic cmpn sky130_fd_sc_hd__inv_2
cw_vctrl vctrl 0 8f
cw_tankp tankp 0 12f
cw_tankn tankn 0 12f
cw_ib_osc ib_osc 0 20f
cw_ib_cml ib_cml 0 20f
cw_ib_buf ib_buf 0 20f
cw_iref iref_pump 0 20f
cw_vmid vmid 0 20f

* Pump current and control voltage
* The inductor sets the operating point and is taken out of the result exactly by the script.
iac 0 vctrl dc 0 ac 1
vset set 0 @VCTRL@
lset set vctrl @CHOKE@

.control
set num_threads=1
ac dec 10 1k 1g
set wr_singlescale
set wr_vecnames
let zr = real(v(xosc.vtune))
let zi = imag(v(xosc.vtune))
let vr = real(v(vctrl))
let vi = imag(v(vctrl))
wrdata filter_ac zr zi vr vi
op
print v(vctrl) v(xosc.vtune)
rusage time
.endc
.end
