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

* Bias and divider at modulus 24
xbias vdda 0 tie_hi ib_osc ib_cml ib_buf ib_amp iref_pump vmid bias
xdivider vddd 0 ib_cml tankp tankn tie_hi tie_lo tie_lo tie_lo fdiv divider
cw_fdiv fdiv 0 15f
cw_ib_cml ib_cml 0 20f

* Load fdiv with the gates it meets in the top level
* The PFD's two nand2 inputs on fdiv and the modulator's kit buffer stand in for the whole PFD,
* which would triple the run's CPU.
xload_a fdiv tie_lo 0 0 vlogic vlogic load_a sky130_fd_sc_hd__nand2_1
xload_b fdiv tie_hi 0 0 vlogic vlogic load_b sky130_fd_sc_hd__nand2_1
xload_c fdiv 0 0 vlogic vlogic load_c sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option method=trap klu
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
let drive = v(tankp) - v(tankn)
wrdata divider_run drive v(xdivider.clk1) v(xdivider.clk2) v(xdivider.clk3) v(fdiv)
rusage time
.endc
.end
