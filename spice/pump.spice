* Charge pump
.subckt pump vdda vss up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 cal zero pre vmid out c1top cmp

* Reference mirror
* L=2 in every mirror for matching and for output resistance over 0.45 to 1.25 V.
* Unit fingers are W=4: iref drives 3 of them and the DN sink 10, so Icp is 3.33 x iref (72 uA at tt from the bias block).
XMREF iref iref vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMCOPY pbias iref vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMPDIODE pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* UP mirror
* A diode of its own at four times the area of pbias's, for matching; pbias still sets the follower's tail.
* Drawn in the UP source's array in its W=2.13 fingers: a pfet's current at L=2 grows by about 3.5 times
* from W=8.56 to eight W=1.07 fingers at the same gate voltage, so a mirror keeps one finger width.
XMCOPYU pup iref vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XMPUD pup pup vdda vdda sky130_fd_pr__pfet_01v8 W=63.9 L=2 nf=30 ad=9.265 as=9.265 pd=72.6 ps=72.6

* UP source
* W/L of 91 keeps its saturation voltage near 0.2 V at ss, under the 0.27 V that the cascode leaves it.
* Sized so that code 16 sits about 3 % above the DN sink, which puts the trimmed code near 13 at tt and ss.
* 85 fingers of W=2.13, the unit of the common-centroid array that it shares with the trims and the diode.
XMUP ps pup vdda vdda sky130_fd_pr__pfet_01v8 W=181.05 L=2 nf=85 ad=26.25 as=26.25 pd=205.7 ps=205.7

* UP trim sources, 1 % to 16 % of Icp, scaled with XMUP in its W=2.13 fingers
XMT0 t0 pup vdda vdda sky130_fd_pr__pfet_01v8 W=2.13 L=2 nf=1 ad=0.3088 as=0.3088 pd=2.42 ps=2.42
XMT1 t1 pup vdda vdda sky130_fd_pr__pfet_01v8 W=4.26 L=2 nf=2 ad=0.6177 as=0.6177 pd=4.84 ps=4.84
XMT2 t2 pup vdda vdda sky130_fd_pr__pfet_01v8 W=8.52 L=2 nf=4 ad=1.235 as=1.235 pd=9.68 ps=9.68
XMT3 t3 pup vdda vdda sky130_fd_pr__pfet_01v8 W=17.04 L=2 nf=8 ad=2.471 as=2.471 pd=19.36 ps=19.36
XMT4 t4 pup vdda vdda sky130_fd_pr__pfet_01v8 W=34.08 L=2 nf=16 ad=4.942 as=4.942 pd=38.72 ps=38.72

* Trim switches, on the cascode's source so that the trimmed current is cascoded too
XST0 ps trimb0 t0 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST1 ps trimb1 t1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST2 ps trimb2 t2 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XST3 ps trimb3 t3 vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XST4 ps trimb4 t4 vdda sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Trim bit inverters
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

* DN sink, 10 unit fingers
XMDN ns iref vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* Cascode gates
* Diodes at a lower current density than the cascodes, so that each cascode leaves its source about
* 0.24 to 0.35 V of drain voltage: ps sits at 1.54 / 1.44 / 1.65 V and ns at 0.29 / 0.35 / 0.25 V at tt / ss / ff.
* W=0.8 for XBPD left ps at 1.34 V at ss, and the UP cascode fell out of saturation at 1.25 V.
* The 1 pF capacitors hold the gates against the cascodes' drain edges.
XBPD vpc vpc vdda vdda sky130_fd_pr__pfet_01v8_lvt W=1.2 L=0.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XBPS vpc iref vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCBP vpc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XBNS vnc pbias vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XBND vnc vnc vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=1.0 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCBN vnc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* Cascodes
* They hold the sources' drains still while pu and nd follow core or the dummy, which took the static
* UP/DN spread over 0.45 to 1.25 V from about 5 % to 1.9 % or less at every corner (DC sweeps at code 13).
* W=48 and W=16 at L=0.5. At ss (1.71 V, 125 C) neither stays saturated at its end of the range: the DN cascode
* keeps 84 mV against its 192 mV saturation voltage at 0.45 V, and the UP cascode 140 mV against 219 mV at 1.25 V.
* At tt the DN cascode keeps 130 mV against 136 mV at 0.45 V (DC points, runs/pump_cascodes.md).
XMUC pu vpc ps vdda sky130_fd_pr__pfet_01v8_lvt W=48 L=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XMDC nd vnc ns vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Switch drivers
* UP is taken from up and DN from dn, both outputs of the PFD. A local inverter turns dn into dni, so that
* both sides have the same structure after it: one gate to the output switch, two to the dummy switch.
* Ports upb and dnb are left unused.
* The output switch's gate drivers are wide and ratioed alike, because a weak or skewed stage turns its
* threshold mismatch into pulse-width mismatch on a slow edge, and the trim pays for that with current:
* with the earlier skewed sizes (UP pull-up W=0.84, DN pull-down W=0.42) the UP/DN width difference at the
* switch gates spread by 9 to 18 ps sigma at ss, with these 1.15 ps (PFD prototype runs, 20 samples).
* Each dummy switch changes one stage after its output switch, so it makes before the output switch breaks
* on the leading edge and follows it by one stage on the trailing edge, where XCPU holds pu.
XDUAP upl up vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XDUAN upl up vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* W=2 and W=2.5 turn the UP dummy off within the pulse
XDUBP upm up vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDUBN upm up vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XDUCP uph upm vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDUCN uph upm vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDIP dni dn vdda vdda sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=14.32 ps=21.48
XDDIN dni dn vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XDDAP dnh dni vdda vdda sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XDDAN dnh dni vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* W=3 and W=2 turn the DN dummy off within the pulse
XDDBP dnm dni vdda vdda sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XDDBN dnm dni vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDCP dnl dnm vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDDCN dnl dnm vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Steering switches
* Low-Vt, the PMOS in its own well at pu.
* W=4.5 and W=1.25 couple less gate charge into pu and core than wider switches. W=9 for the PMOS flattened the
* ss static error over 0.45 to 1.25 V (0.54 fC against 1.54 fC at code 16) but bent the net charge near zero
* offset twice as much at tt, so the narrow switch stays.
XSUP core upl pu pu sky130_fd_pr__pfet_01v8_lvt W=4.5 L=0.35 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XSUPD dummy uph pu pu sky130_fd_pr__pfet_01v8_lvt W=4.5 L=0.35 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XSDN core dnh nd vss sky130_fd_pr__nfet_01v8_lvt W=1.25 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XSDND dummy dnl nd vss sky130_fd_pr__nfet_01v8_lvt W=1.25 L=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* UP source hold capacitor
* About 110 fF holds pu against the gate edge of the output switch, which removes the backflow from core at the start of each UP pulse.
XCPU pu vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Dummy follower, NMOS half
* Tail at 4 x iref for gm; wide low-Vt loads keep the diode drop small, so the half still follows 1.25 V at 1.71 V supply.
XMNT ntail iref vss vss sky130_fd_pr__nfet_01v8 W=48 L=2 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XMN1 na core ntail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN2 dummy dummy ntail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMP3 na na vdda vdda sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMP4 dummy na vdda vdda sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* Dummy follower, PMOS half
* Tail at 4 x iref; this half alone holds the dummy near 0.45 V, where the trim's idle current offset is largest.
XMPT ptail pbias vdda vdda sky130_fd_pr__pfet_01v8 W=64 L=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XMP5 pa core ptail ptail sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMP6 dummy dummy ptail ptail sky130_fd_pr__pfet_01v8_lvt W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMN7 pa pa vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMN8 dummy pa vss vss sky130_fd_pr__nfet_01v8 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Dummy hold capacitor, about 4 pF
* The follower cannot keep up with a single-sided pulse, so the dummy drifts by Icp times the offset over this
* capacitance, and the next switch edge shares that difference with core. 1 pF let it drift 9 mV in 200 ps.
XCD dummy vss sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* Mode controls
XCALP calb cal vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCALN calb cal vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XAZP1 azb cal vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAZP2 azb zero vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAZN1 azb cal azs vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAZN2 azs zero vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAZIP az azb vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XAZIN az azb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output select
* W=32 and W=64, because with W=8 and W=16 core rose 60 mV above out during an UP pulse, and the charge on pu
* that followed it bent the net charge near zero offset (local gain 16 % low from 100 to 200 ps at tt).
XSON core calb out vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XSOP core cal out vdda sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
* As wide as the output select, so that core swings no more in calibration than on the filter
XSCN core cal ccal vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XSCP core calb ccal vdda sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* Calibration capacitor, 0.5 pF
XCCAL ccal vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Calibration comparator
* A separate NMOS-input stage, because with either half of the follower taken for it the other half alone
* held the dummy 9 mV below core and moved the net charge by 0.6 fC a cycle (about three codes).
* Under zero it follows vmid onto core and the calibration capacitor, which stores its offset; then it compares.
* Tail at 2 x iref, gated by cal, for a follower time constant near 2 ns on 0.8 pF.
XKT ktail iref kgate vss sky130_fd_pr__nfet_01v8 W=24 L=2 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XKTS kgate cal vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XK1 ka vmid ktail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XK2 kout core ktail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XK3 ka ka vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XK4 kout ka vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Comparator feedback under zero
XZON kout az core vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZOP kout azb core vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Comparator output stage, kit nand2_1 and inv_1 sizes
* The NAND holds the stage off outside calibration, where kout may sit mid-supply.
XKAP1 kx kout vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKAP2 kx cal vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKAN1 kx kout ks vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XKAN2 ks cal vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XKBP ky kx vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBN ky kx vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XKCP cmp ky vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKCN cmp ky vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* Precharge switches to vmid
XPREP preb pre vdda vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPREN preb pre vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPON out pre vmid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPOP out preb vmid vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPCN c1top pre vmid vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCP c1top preb vmid vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends pump
