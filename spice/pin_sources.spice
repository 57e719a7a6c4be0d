* PFD pin sources
* The benches' drivers of ref and fdiv, as the chip drives them. Both invert their drive input, which is a
* PWL with 100 ps edges in each deck.

* Reference
* The specification's 100 MHz CMOS reference through two kit inverters in parallel, with the chip's route
* to the IP's pin
.subckt ref_source vdd vss drive ref
Xdriver1 drive vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
Xdriver2 drive vss vss vdd vdd ref sky130_fd_sc_hd__inv_2
cw_ref ref vss 10f $ about 100 um of route at 0.1 fF/um, as the top level's wire estimates
.ends ref_source

* Divided clock
* The last TSPC cell's output stage with the sizes of div_tspc23, driven from a copy of the x flop's last
* stage, whose gates a kit inverter drives in place of the cell's clock and y node. Its load is the top
* level's, as in synth.spice: the wire to the PFD, and the logic's clock root with its wire.
.subckt fdiv_source vdd vss drive fdiv
Xgate drive vss vss vdd vdd gate sky130_fd_sc_hd__inv_2 $ stands in for the cell's clock and y node, which drive this stage's gates together
Xmfx4p xb gate vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ div_tspc23's Xmfx4p, so that xb's edge is the cell's
Xmfx5n xb gate fxc vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ div_tspc23's Xmfx5n
Xmfx4n fxc gate vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ div_tspc23's Xmfx4n
Xmdzna dz xb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the z flop's input on xb in the cell, as load
Xmdzpa dz xb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the z flop's input on xb in the cell, as load
Xmdmna dm xb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ the m gate's input on xb in the cell, as load
Xmdmpa dm xb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the m gate's input on xb in the cell, as load
Xmxon fdiv xb vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ div_tspc23's output stage, Xmxon
Xmxop fdiv xb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ div_tspc23's output stage, Xmxop
cw_out fdiv vss 2f $ the cell's own output wire, as in div_tspc23
cw_fdiv fdiv vss 15f $ the top level's wire to the PFD, as in synth.spice
cclock_root fdiv vss 7.4f $ the logic's clock root, as in synth.spice
cw_clock_root fdiv vss 30f $ its route, as in synth.spice
.ends fdiv_source
