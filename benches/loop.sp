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

* reference, a kit inverter pair with 100 ps edges
vref_src ref_src 0 pulse(0 {vdd} @REF_DELAY@ 100p 100p 4.9n 10n)
xref_inv1 ref_src 0 0 vlogic vlogic ref_b sky130_fd_sc_hd__inv_2
xref_inv2 ref_b 0 0 vlogic vlogic ref_in sky130_fd_sc_hd__inv_2

* static codes from the logic, through kit tie cells
xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

* modulator in Icarus, on the divided clock
.model fdiv_adc adc_bridge(in_low=@VTH@ in_high=@VTH@ rise_delay=1p fall_delay=1p)
.model p_dac dac_bridge(out_low=0 out_high=@VDD@ out_undef=@VTH@ t_rise=80p t_fall=80p input_load=1e-15)
.model modulator_model d_cosim(simulation="ivlng" sim_args=["@VVP@"] delay=@P_DELAY@)
vrst rst_src 0 pwl(0 0 @RST_RELEASE@ 0 @RST_RELEASE_END@ {vdd})
aadc [fdiv_buf rst_src] [fdiv_d rst_d] fdiv_adc
amod [rst_d fdiv_d] [p3_d p2_d p1_d p0_d] modulator_model
adac [p3_d p2_d p1_d p0_d] [p3_raw p2_raw p1_raw p0_raw] p_dac
xfdiv_buf fdiv 0 0 vlogic vlogic fdiv_buf sky130_fd_sc_hd__buf_2
xp3_buf p3_raw 0 0 vlogic vlogic p3 sky130_fd_sc_hd__buf_2
xp2_buf p2_raw 0 0 vlogic vlogic p2 sky130_fd_sc_hd__buf_2
xp1_buf p1_raw 0 0 vlogic vlogic p1 sky130_fd_sc_hd__buf_2
xp0_buf p0_raw 0 0 vlogic vlogic p0 sky130_fd_sc_hd__buf_2

* synthesizer, with the output's next-stage load and wire
xtop vdda vddd 0 ref_in tie_hi @BAND@ @TRIM@
+ tie_lo tie_lo tie_lo p3 p2 p1 p0 clk_out fdiv vctrl cmp up_late dn_late synth
rout_wire clk_out clk_load 50
cout_load clk_load 0 80f

@FORCE@

@HOLD@

.ic @INITIAL@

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
