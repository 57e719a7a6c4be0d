* Bias
.subckt bias vdda vss en ib_osc ib_cml ib_buf ib_amp iref_pump vmid

* Invert enable
* minimum size, drives four small gates
XMENP enb en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* PTAT core
* About 0.12 uA per square, in weak inversion, so that RS carries n*VT*ln(8) and the current goes as T/R.
XMN1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* eight times MN1
XMN2 pgate ngate nr vss sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
* Both core resistors are w=0.35. The kit's poly width follows the transistor corner, and at this width
* R moves about 2 % less at ss and ff than at w=1. l=14 sets this core at 5.4 uA (tt).
XRS nr vss vss sky130_fd_pr__res_high_po w=0.35 l=14
XMP3 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4 ngate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PTAT core start-up
* L=8 keeps the pull-up well under 1 uA
XMS1 su enb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ngate sits at only 0.52 to 0.64 V, so MS2 is wide to hold su under 25 mV once the core runs
XMS2 su ngate vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* injects into ngate while su is high
XMS3 pgate su ngate vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 su enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PTAT core shutdown
XMPD pgate en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND ngate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gate-source core
* MC2 holds ca at the gate-source voltage of MC1, so the core runs at Vgs/RC, which falls with temperature.
* lvt for MC1: its threshold moves more between ss and ff than the standard device's, and the extra current
* at ss offsets part of the high resistors there (ss at -40 C rose from 17.5 to 17.9 uA, bias bench).
XMC1 cb ca vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMC2 pc cb ca vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* l=89 sets this core at 5.4 uA (tt)
XRC ca vss vss sky130_fd_pr__res_high_po w=0.35 l=89
XMP5 pc pc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP6 cb pc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate-source core start-up
XMS9 su3 enb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cb sits at 0.9 to 1.25 V once the core runs
XMS10 su3 cb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* draws from pc and injects into cb while su3 is high
XMS11 pc su3 cb vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS12 su3 enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Gate-source core shutdown
XMPD3 pc en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND3 cb enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output mirrors
* Each output takes twice each core. Equal shares of the rising and falling halves leave the sum
* nearly flat over temperature, and the resistor's own spread is what remains.
XMOSC ib_osc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOSCV ib_osc pc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCML ib_cml pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCMLV ib_cml pc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBUF ib_buf pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBUFV ib_buf pc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAMP ib_amp pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAMPV ib_amp pc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pump reference divider
* W=20 drops about 2 mV at 26 uA
XMSW vsw enb vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* All pump reference resistors are w=1 l=10 units, so that their ratios do not depend on the contact heads.
* 16 units over 3 give a Thevenin resistance of 2.5 units against 6 in RF, a positive feedback of 0.42 through tap.
XRT1 vsw rt1 vss sky130_fd_pr__res_high_po w=1 l=10
XRT2 rt1 rt2 vss sky130_fd_pr__res_high_po w=1 l=10
XRT3 rt2 rt3 vss sky130_fd_pr__res_high_po w=1 l=10
XRT4 rt3 rt4 vss sky130_fd_pr__res_high_po w=1 l=10
XRT5 rt4 rt5 vss sky130_fd_pr__res_high_po w=1 l=10
XRT6 rt5 rt6 vss sky130_fd_pr__res_high_po w=1 l=10
XRT7 rt6 rt7 vss sky130_fd_pr__res_high_po w=1 l=10
XRT8 rt7 rt8 vss sky130_fd_pr__res_high_po w=1 l=10
XRT9 rt8 rt9 vss sky130_fd_pr__res_high_po w=1 l=10
XRT10 rt9 rt10 vss sky130_fd_pr__res_high_po w=1 l=10
XRT11 rt10 rt11 vss sky130_fd_pr__res_high_po w=1 l=10
XRT12 rt11 rt12 vss sky130_fd_pr__res_high_po w=1 l=10
XRT13 rt12 rt13 vss sky130_fd_pr__res_high_po w=1 l=10
XRT14 rt13 rt14 vss sky130_fd_pr__res_high_po w=1 l=10
XRT15 rt14 rt15 vss sky130_fd_pr__res_high_po w=1 l=10
XRT16 rt15 tap vss sky130_fd_pr__res_high_po w=1 l=10
XRB1 tap rb1 vss sky130_fd_pr__res_high_po w=1 l=10
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1 l=10
XRB3 rb2 vss vss sky130_fd_pr__res_high_po w=1 l=10

* Pump reference follower loop
* MD lifts tap by one gate-source voltage and MF drops it again, so fs follows tap.
* Both carry the same current at the same source voltage, so their gate-source voltages cancel.
* L=2 in this loop: at L=1 the mirror and follower errors moved the pump fraction by 5 % from -40 to 125 C, at L=2 by 3 %
XMP9 pg2 pg2 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* wide, so that MF and MD run near threshold and fg stays 0.5 V below vdda at ss
XMF pg2 fg fs vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* six units set iref_pump to about 22 uA at tt
XRF1 fs rf1 vss sky130_fd_pr__res_high_po w=1 l=10
XRF2 rf1 rf2 vss sky130_fd_pr__res_high_po w=1 l=10
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po w=1 l=10
XRF4 rf3 rf4 vss sky130_fd_pr__res_high_po w=1 l=10
XRF5 rf4 rf5 vss sky130_fd_pr__res_high_po w=1 l=10
XRF6 rf5 vss vss sky130_fd_pr__res_high_po w=1 l=10
XMP10 fg pg2 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMD fg fg tap vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* 1:1 copy of MP9
XMPUMP iref_pump pg2 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Follower loop start-up
XMS5 su2 enb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6 su2 fg vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pulls pg2 down until fg rises
XMS7 pg2 su2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8 su2 enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Follower loop shutdown
XMPD2 pg2 en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND2 fg enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mid-supply divider
* A shared W=20 switch put vmid 4 mV low, so this divider has its own wider switch.
XMSWM vswm enb vdda vdda sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* 45 k each, 20 uA
XRM1 vswm vmid vss sky130_fd_pr__res_high_po w=1 l=150
XRM2 vmid vss vss sky130_fd_pr__res_high_po w=1 l=150
* about 1.8 pF, 40 ns with the divider
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Wires
cw_pgate pgate vss 15f
cw_ngate ngate vss 3f
cw_pc pc vss 15f
cw_cb cb vss 3f
cw_pg2 pg2 vss 3f
cw_fg fg vss 2f
cw_tap tap vss 3f
cw_vsw vsw vss 5f
cw_vswm vswm vss 5f
cw_enb enb vss 2f

.ends bias
