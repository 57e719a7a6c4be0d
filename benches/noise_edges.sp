Edge rates of the reference path and the last divider cell
* Rendered by model/noise.py, which fills in the fields between at signs.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* Supplies
vddd vddd 0 {vdd}
vss vss 0 0
xtie vss vss vddd vddd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* Reference path of the PFD, cell by cell, into its flip-flop
* The whole pfd cell cost 10 ms a time point here, so its reference path is copied from its cells.
vref_src ref_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
xref_inv1 ref_src vss vss vddd vddd ref_b sky130_fd_sc_hd__inv_2
xref_inv2 ref_b vss vss vddd vddd ref_in sky130_fd_sc_hd__inv_2
xrefa ref_in tie_hi vss vss vddd vddd refn sky130_fd_sc_hd__nand2_1
xrefc ref_in tie_lo vss vss vddd vddd refcaln sky130_fd_sc_hd__nand2_1
xrefb refn vss vss vddd vddd refrun sky130_fd_sc_hd__inv_2
xmuxup refrun tie_lo tie_lo vss vss vddd vddd clkup sky130_fd_sc_hd__mux2_1
xffup clkup vddd tie_hi vss vss vddd vddd qup sky130_fd_sc_hd__dfrtp_1

* Last divider cell at its input rate
vclk_src clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.57n 3.33n)
xclk_inv1 clk_src vss vss vddd vddd clk_b sky130_fd_sc_hd__inv_2
xclk_inv2 clk_b vss vss vddd vddd clk_in sky130_fd_sc_hd__inv_2
xcell_f vddd vss clk_in vddd tie_lo mod_f fdiv_f div_tspc23
xfdiv_load fdiv_f vss vss vddd vddd fdiv_b sky130_fd_sc_hd__inv_2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap klu
save v(ref_in) v(refrun) v(clkup) v(fdiv_f)
tran 5p 24n 0 5p
wrdata edges.dat v(ref_in) v(refrun) v(clkup) v(fdiv_f)
rusage time
.endc
.end
