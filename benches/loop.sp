Closed synthesizer loop on transistors
* Rendered by scripts/loop_bench.py, which fills in the fields between at signs.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/spice/divider.spice
.include @ROOT@/spice/synth.spice

* supplies
vdda_supply vdda 0 {vdd}
vddd_supply vddd 0 {vdd}
vlogic_supply vlogic 0 {vdd}

* reference, driven as the chip drives it
vref_src ref_src 0 pulse({vdd} 0 @REF_DELAY@ 100p 100p 4.9n 10n)
xref_source vlogic 0 ref_src ref_in ref_source

* static codes from the logic, through kit tie cells
xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

@MODULATOR@

* synthesizer, with the output's next-stage load and wire
xtop vdda vddd 0 ref_in tie_hi @BAND@ @TRIM@
+ tie_lo tie_lo tie_lo p3 p2 p1 p0 clk_out fdiv vctrl cmp up_late dn_late synth
rout_wire clk_out clk_load 50
cout_load clk_load 0 80f

@FORCE@

@HOLD@

.ic @INITIAL@
.nodeset @GUESS@

.control
set num_threads=1
option method=trap
option klu
* Shunt every node with 1 Gohm: the ff operating point fails source stepping under the .ic kick without it,
* and 1 nA a volt moves the loop filter by under 0.1 mV in a 4 us run.
option rshunt=1e9
save v(clk_out) v(ref_in) v(fdiv) v(vctrl) v(xtop.c1top) v(xtop.xosc.vtune) i(vdda_supply) i(vddd_supply)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(clk_out) v(ref_in) v(fdiv) v(vctrl) v(xtop.c1top) v(xtop.xosc.vtune) i(vdda_supply) i(vddd_supply)
rusage time
.endc
.end
