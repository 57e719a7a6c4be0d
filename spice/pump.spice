* Charge pump
.subckt pump vdda vss up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 cal zero pre vmid out c1top cmp

* Reference mirror
* L=2 in every mirror for matching and for output resistance over 0.45 to 1.25 V
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMCOPY pbias iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPDIODE pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* UP source, the fixed part of the UP current
* W centres the trim: with W=42.56 the tt bench's search ended at code 9, so W was cut by 7 % of Icp.
XMUP pu pbias vdda vdda sky130_fd_pr__pfet_01v8 W=39.2 L=2 nf=8 ad=5.684 as=7.105 pd=41.52 ps=51.9

* UP trim sources, 1 % to 16 % of Icp, same L as XMUP
XMT0 t0 pbias vdda vdda sky130_fd_pr__pfet_01v8 W=0.48 L=2 nf=1 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
XMT1 t1 pbias vdda vdda sky130_fd_pr__pfet_01v8 W=0.96 L=2 nf=1 ad=0.2784 as=0.2784 pd=2.5 ps=2.5
XMT2 t2 pbias vdda vdda sky130_fd_pr__pfet_01v8 W=1.92 L=2 nf=1 ad=0.5568 as=0.5568 pd=4.42 ps=4.42
XMT3 t3 pbias vdda vdda sky130_fd_pr__pfet_01v8 W=3.84 L=2 nf=1 ad=1.114 as=1.114 pd=8.26 ps=8.26
XMT4 t4 pbias vdda vdda sky130_fd_pr__pfet_01v8 W=7.68 L=2 nf=2 ad=1.114 as=2.227 pd=8.26 ps=16.52

* Trim switches, small because the branch currents are only 0.7 to 10.6 uA
XST0 pu trimb0 t0 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST1 pu trimb1 t1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST2 pu trimb2 t2 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST3 pu trimb3 t3 vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XST4 pu trimb4 t4 vdda sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Trim bit inverters, minimum size
XIP0 trimb0 trim0 vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP1 trimb1 trim1 vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP2 trimb2 trim2 vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP3 trimb3 trim3 vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP4 trimb4 trim4 vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIN4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DN sink, 3 x iref
XMDN nd iref vss vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* Switch drivers
* UP is taken from up and DN from dnb, so that both sides have the same structure: one gate to the output switch, two to the dummy switch.
* Ports upb and dn are left unused.
* Skewed sizes make PMOS switch gates fall fast and rise slowly and NMOS switch gates rise fast and fall slowly, so that each pair makes before it breaks.
XDUAP upl up vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDUAN upl up vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDUBP upm up vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDUBN upm up vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDUCP uph upm vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDUCN uph upm vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDAP dnh dnb vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDDAN dnh dnb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDDBP dnm dnb vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDDBN dnm dnb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XDDCP dnl dnm vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDDCN dnl dnm vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Steering switches
* Low-Vt, the PMOS in its own well at pu, W for a drop near 0.25 V at 66 uA with out at 0.45 V
XSUP out upl pu pu sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSUPD dummy uph pu pu sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSDN out dnh nd vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSDND dummy dnl nd vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Dummy follower, NMOS half
* Tail at 4 x iref for gm; wide low-Vt loads keep the diode drop small, so the half still follows 1.25 V at 1.71 V supply
XMNT ntail iref vss vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMN1 na out ntail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN2 dummy dummy ntail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP3 na na vdda vdda sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMP4 dummy na vdda vdda sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Dummy follower, PMOS half
* Tail at 4 x iref; this half alone holds the dummy near 0.45 V, where the trim's idle current offset is largest
XMPT ptail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=64 L=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMP5 pa out ptail ptail sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMP6 dummy dummy ptail ptail sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMN7 pa pa vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN8 dummy pa vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Dummy hold capacitor, about 1 pF
XCD dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Precharge switches to vmid
XPREP preb pre vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPREN preb pre vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPON out pre vmid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPOP out preb vmid vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCN c1top pre vmid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCP c1top preb vmid vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Comparator output
* The calibration comparator is not built yet: cal and zero are unused and cmp is held low.
XCMP cmp vdda vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wires
cw_pu pu vss 5f
cw_nd nd vss 5f
cw_out out vss 10f
cw_dummy dummy vss 10f
cw_pbias pbias vss 5f
cw_iref iref vss 5f

.ends pump
