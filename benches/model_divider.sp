Model bench: divider delay
* Rendered by scripts/model_bench.py, which fills in the fields between at signs.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/spice/divider.spice

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlogic vlogic 0 {vdd}
xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

* Tank drive at the oscillator's swing, through the coil's series resistance
vsp sp 0 sin({vdd} @SWING@ @FREQUENCY@ 0 0 0)
vsn sn 0 sin({vdd} @SWING@ @FREQUENCY@ 0 0 180)
rsp sp tankp 25
rsn sn tankn 25

* Bias and divider at modulus 24, with the PFD and output buffer as loads
xbias vdda 0 tie_hi ib_osc ib_cml ib_buf ib_amp iref_pump vmid bias
xdivider vddd 0 ib_cml tankp tankn tie_hi tie_lo tie_lo tie_lo fdiv divider
xoutbuf vdda 0 ib_buf tankp tankn clk_out outbuf
xpfd vddd 0 tie_lo fdiv tie_lo up upb dn dnb up_late dn_late pfd
cw_fdiv fdiv 0 15f
cw_ib_cml ib_cml 0 20f
cw_ib_buf ib_buf 0 20f
rout_wire clk_out clk_load 50
cout_load clk_load 0 80f

.control
set num_threads=1
option method=trap
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
let drive = v(tankp) - v(tankn)
wrdata divider_run drive v(xdivider.clk1) v(xdivider.clk2) v(xdivider.clk3) v(fdiv)
rusage time
.endc
.end
