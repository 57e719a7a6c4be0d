* Synthesizer top level
.subckt synth vdda vddd vss ref_in en band3 band2 band1 band0
+ trim4 trim3 trim2 trim1 trim0 cal zero pre p3 p2 p1 p0 clk_out fdiv vctrl cmp up_late dn_late

* bias
* ib_amp is left open: the pump biases its op-amp from its own iref mirror.
xbias vdda vss en ib_osc ib_cml ib_buf ib_amp iref_pump vmid bias

* phase detector and pump
xpfd vddd vss ref_in fdiv cal up upb dn dnb up_late dn_late pfd
xpump vdda vss up upb dn dnb iref_pump trim4 trim3 trim2 trim1 trim0 cal zero pre vmid
+ vctrl c1top cmp pump
xfilter vss vctrl c1top filter

* oscillator, divider and output
xosc vdda vss ib_osc vctrl band3 band2 band1 band0 tankp tankn osc
xdivider vddd vss ib_cml tankp tankn p3 p2 p1 p0 fdiv divider
xoutbuf vdda vss ib_buf tankp tankn clk_out outbuf

* wires between blocks
* Estimates for 100 to 200 um of route at about 0.1 fF/um, until a floorplan gives lengths.
cw_tankp tankp vss 12f
cw_tankn tankn vss 12f
cw_fdiv fdiv vss 15f

* logic clock root on fdiv
* An estimate until the logic is placed beside the divider: the Liberty input of sky130_fd_sc_hd__clkbuf_16
* and about 300 um of route
cclock_root fdiv vss 7.4f
cw_clock_root fdiv vss 30f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vctrl vctrl vss 8f
cw_ib_osc ib_osc vss 20f
cw_ib_cml ib_cml vss 20f
cw_ib_buf ib_buf vss 20f
cw_iref iref_pump vss 20f
cw_vmid vmid vss 20f
.ends synth
