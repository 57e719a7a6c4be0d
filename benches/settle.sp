Synthesizer settling run, oscillator and divider behavioural
* Rendered by scripts/loop_bench.py. The oscillator is a d_osc fitted against vtune to the open-loop
* run of the transistor netlist at this corner; the divider is a counter around the modulator RTL.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* supplies
vdda_supply vdda 0 {vdd}
vddd_supply vddd 0 {vdd}
vlogic_supply vlogic 0 {vdd}

* reference, a kit inverter pair with 100 ps edges
vref_src ref_src 0 pulse(0 {vdd} @REF_DELAY@ 100p 100p 4.9n 10n)
xref_inv1 ref_src 0 0 vlogic vlogic ref_b sky130_fd_sc_hd__inv_2
xref_inv2 ref_b 0 0 vlogic vlogic ref_in sky130_fd_sc_hd__inv_2

* static codes from the logic
xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

* bias, phase detector, pump and filter on transistors, wired as in the top level
xbias vdda 0 tie_hi ib_osc ib_cml ib_buf ib_amp iref_pump vmid bias
xpfd vddd 0 ref_in fdiv tie_lo up upb dn dnb up_late dn_late pfd
xpump vdda 0 up upb dn dnb iref_pump @TRIM@ tie_lo tie_lo tie_lo vmid vctrl c1top cmp pump
xfilter 0 vctrl c1top filter
cw_fdiv fdiv 0 15f
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_vctrl vctrl 0 8f
cw_iref iref_pump 0 20f
cw_vmid vmid 0 20f

* oscillator with its tail off, so that vctrl sees its own tuning input and varactors at their bias taps
xosc vdda 0 0 vctrl @BAND@ tankp tankn osc

* bias loads of the behavioural blocks
xosc_load ib_osc ib_osc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcml_load ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

@HOLD@

* oscillator and divider models; the 2.4 GHz clock stays digital and only fdiv is converted
.model vco_model d_osc(cntl_array=[@CNTL@] freq_array=[@FREQ@] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
.model rst_adc adc_bridge(in_low=@VTH@ in_high=@VTH@ rise_delay=1p fall_delay=1p)
.model divider_model d_cosim(simulation="ivlng" sim_args=["@VVP@"] delay=@DIV_DELAY@)
.model clock_dac dac_bridge(out_low=0 out_high=@VDD@ out_undef=@VTH@ t_rise=50p t_fall=50p input_load=1e-15)
vrst rst_src 0 pwl(0 0 @RST_RELEASE@ 0 @RST_RELEASE_END@ {vdd})
arst [rst_src] [rst_d] rst_adc
aosc xosc.vtune vco_d vco_model
adiv [rst_d vco_d] [fdiv_d p3_d p2_d p1_d p0_d] divider_model
adac [fdiv_d] [fdiv_raw] clock_dac
xfdiv_buf fdiv_raw 0 0 vlogic vlogic fdiv sky130_fd_sc_hd__buf_2

.ic @INITIAL@

.control
set num_threads=1
option method=trap
option klu
save v(ref_in) v(fdiv) v(vctrl) v(xosc.vtune)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(ref_in) v(fdiv) v(vctrl) v(xosc.vtune)
rusage time
.endc
.end
