Edge rates of the reference path and the last divider cell
* Rendered by model/noise.py, which fills in the fields between at signs.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* Supplies
vddd vddd 0 {vdd}
vss vss 0 0
xtie vss vss vddd vddd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* Reference path of the PFD into its flip-flop
* The charge path in lock mode, fdiv held low, so that only the UP side switches
vref_src ref_src 0 pulse({vdd} 0 2n 100p 100p 4.9n 10n)
xref_source vddd vss ref_src ref_in ref_source
xpfd vddd vss ref_in tie_lo tie_lo up upb dn dnb clkup clkdn qup qdn pfd_core
xwin vss clkup clkdn qup qdn pfd_window_pins
cup up vss 20f
cdn dn vss 20f
.ic v(qup)=0 v(qdn)=0 v(xpfd.qbup)={vdd} v(xpfd.qbdn)={vdd}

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
save v(ref_in) v(xpfd.refa) v(xpfd.refr) v(xpfd.selup) v(clkup) v(fdiv_f)
tran 5p 24n 0 5p
wrdata edges.dat v(ref_in) v(xpfd.refa) v(xpfd.refr) v(xpfd.selup) v(clkup) v(fdiv_f)
rusage time
.endc
.end
