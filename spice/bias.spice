* Bias
.subckt bias vdda vss en ib_osc ib_cml ib_buf ib_amp iref_pump vmid

* Invert enable
XMENP enb en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMENN enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Beta-multiplier core
XMN1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 pgate ngate nr vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
XRS nr vss vss sky130_fd_pr__res_high_po w=1 l=26.5
XMP3 pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMP4 ngate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Core start-up
XMS1 su enb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2 su ngate vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 pgate su ngate vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 su enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Core shutdown
XMPD pgate en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND ngate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output mirrors
XMOSC ib_osc pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMCML ib_cml pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMBUF ib_buf pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMAMP ib_amp pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Divider supply switch
XMSW vsw enb vdda vdda sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Pump reference divider
XRT vsw tap vss sky130_fd_pr__res_high_po w=1 l=140
XRB tap vss vss sky130_fd_pr__res_high_po w=1 l=30

* Pump reference follower loop
XMP9 pg2 pg2 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMF pg2 fg fs vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XRF fs vss vss sky130_fd_pr__res_high_po w=1 l=68.5
XMP10 fg pg2 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMD fg fg tap vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMPUMP iref_pump pg2 vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Follower loop start-up
XMS5 su2 enb vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS6 su2 fg vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7 pg2 su2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS8 su2 enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Follower loop shutdown
XMPD2 pg2 en vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND2 fg enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mid-supply divider
XMSWM vswm enb vdda vdda sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRM1 vswm vmid vss sky130_fd_pr__res_high_po w=1 l=150
XRM2 vmid vss vss sky130_fd_pr__res_high_po w=1 l=150
XCM vmid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Wires
cw_pgate pgate vss 15f
cw_ngate ngate vss 3f
cw_pg2 pg2 vss 3f
cw_fg fg vss 2f
cw_tap tap vss 3f
cw_vsw vsw vss 5f
cw_vswm vswm vss 5f
cw_enb enb vss 2f

.ends bias
