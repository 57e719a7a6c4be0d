Synthesizer settling run, oscillator and divider behavioural
* Rendered by scripts/loop_bench.py. The oscillator is fitted against vtune to the open-loop run of the
* transistor netlist at this corner; the divider steps through the bit-exact modulator model's moduli.
* The run starts in steady state, with the reference at this deck's own zero-charge offset, and the
* reference steps 200 ps early once the lock window has ended. The same deck runs open loop (oscillator
* at the target, pump output through a meter) to find that offset.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* supplies
vdda_supply vdda 0 {vdd}
vddd_supply vddd 0 {vdd}
vlogic_supply vlogic 0 {vdd}

* reference, driven as the chip drives it
vref_src ref_src 0 pwl(@REF_PWL@)
xref_source vlogic 0 ref_src ref_in ref_source

* static codes from the logic
xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

* bias, the phase detector's charge path, pump and filter on transistors, wired as in the top level; the
* phase detector's lock window is left out, its input pins kept as load
xbias vdda 0 tie_hi ib_osc ib_cml ib_buf ib_amp iref_pump vmid bias
xpfd vddd 0 ref_in fdiv tie_lo up upb dn dnb pfd_clkup pfd_clkdn pfd_qup pfd_qdn pfd_core
xwin 0 pfd_clkup pfd_clkdn pfd_qup pfd_qdn pfd_window_pins
xpump vdda 0 up upb dn dnb iref_pump @TRIM@ tie_lo tie_lo tie_lo vmid @PUMP_OUT@ c1top cmp pump
@METER@
xfilter 0 vctrl c1top filter
cw_up up 0 4f
cw_upb upb 0 4f
cw_dn dn 0 4f
cw_dnb dnb 0 4f
cw_vctrl vctrl 0 8f
cw_iref iref_pump 0 20f
cw_vmid vmid 0 20f

* oscillator with both tank nodes on one net, so that it cannot oscillate while vctrl sees its own tuning
* input and its varactors at their bias taps
xosc vdda 0 ib_osc vctrl @BAND@ tank tank osc

* bias loads of the behavioural blocks
xcml_load ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbuf_load ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* oscillator and divider models
* theta is the output phase in cycles ahead of a clock at the target, integrated from the oscillator's
* line fitted against vtune. The divided clock rises where the output has run through each modulus of the
* modulator model and falls half a modulus later, on linear ramps one output cycle wide, and reaches the PFD
* through the last TSPC cell's output stage with its top-level load. Both stay analog, because any XSPICE
* event node in the deck doubled the analog solver's iterations.
btheta 0 theta i=1e-9*(@F0@+@GAIN@*(v(xosc.vtune)-@V0@)-@FT@)
ctheta theta 0 1e-9
bfdiv fdiv_src 0 v=pwl(@FT@*time+v(theta), @FDIV_TABLE@)
rfdiv fdiv_src fdiv_raw 1k
cfdiv fdiv_raw 0 20f
xfdiv_source vlogic 0 fdiv_raw fdiv fdiv_source

* step control, isolated from the circuit
@STEP_CONTROL@

.ic @INITIAL@

.control
set num_threads=1
option method=trap
option klu
* Shunt every node with 1 Gohm, as the whole-netlist deck does: at ff the operating point failed source stepping
* without it and started vctrl at 0.03 V, and 1 nA a volt moves C1 by under 0.1 mV in the run.
option rshunt=1e9
option trtol=@TRTOL@
* chgtol at 0.1 fC, so that the truncation check sees the gates of the phase detector switch: at the default
* 10 fC, above the few fC that a gate's node holds, the gates switched within one or two long steps and left
* the PFD's edges 43 to 57 ps late against a 5 ps grid (tt). With it, at the 50 ps limit, the first 300 ns at
* ff kept every divided edge within 3.7 ps and the output phase within 0.7 ps of a 25 ps run.
option chgtol=1e-16
save v(ref_in) v(fdiv) v(vctrl) v(xosc.vtune) v(theta) @SAVE@
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(ref_in) v(fdiv) v(vctrl) v(xosc.vtune) v(theta) @SAVE@
rusage time
.endc
.end
