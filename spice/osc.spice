* LC oscillator
.subckt osc vdda vss ib vctrl band3 band2 band1 band0 outp outn

* Tank coil
xcoil outp outn vdda vss coil

* Cross-coupled pair
* W=160: gm 18.7 mS at ss 125 C against 13 mS for the 153 ohm band-15 tank; W=80 left 0.14 V differential swing there
xmp outp outn tail vss sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
xmn outn outp tail vss sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9

* Bias current gain
* The PMOS copies run at 0.25 uA/um (lvt, L=1), so the tap copy stays saturated with the top tap
* 0.18 V under vdda at ss.
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsink pgate ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdiode pgate pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* three copies, 60 uA for the tail diode
xmptail ntail pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=240 L=1 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54
xmptap vbias2 pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* Tail mirror
* 125:3 at 60 uA measures 3.0 mA at tt while oscillating; the old W=1 diode ran 125:1 at 20 uA.
xmdiode ntail ntail vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtail tail tgate vss vss sky130_fd_pr__nfet_01v8 W=125 L=0.5 nf=25 ad=18.85 as=18.85 pd=137.5 ps=137.5

* Tail gate filter
* About 100 kohm and 5 pF, a 320 kHz corner against the noise of the diode and the bias block
xrtg ntail tgate vss sky130_fd_pr__res_high_po w=0.35 l=100
xctg tgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* Filter bypass at start-up
* Through the filter alone the tail took 2.8 us to reach 90 % at ss. xmshort shorts the resistor from the
* moment ib appears until the timer ends, so that the diode charges the capacitor itself, and it is off
* in steady state, where the filter works as before.
* idle is high while ib is absent and holds the timer empty
xmidlep idle vss vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmidlen idle ib vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmclear timer idle vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.5 uA into 0.29 pF opens the switch 0.27 to 0.44 us after the bias enable (ff, ss)
xmcharge timer pgate vdda vdda sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctimer timer vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xmbypp bypass timer vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbypn bypass timer vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* W=1 left tgate 44 mV behind ntail while it charged at tt, and the tail needed 0.41 us to reach 90 %
xmshort ntail bypass tgate vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Varactor bias taps
* Two diodes referred to vss set the outer taps and a divider the middle one, so the taps move with
* vdda only through ib. Both diodes sit near their zero-temperature-coefficient current, and the taps
* stay within 2.5 % over the corners (0.73, 1.12 and 1.51 V at tt).
* bottom tap, 0.73 V at 20 uA
xmbot vbias0 vbias0 vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* top tap, lvt to stay under vdda by 0.18 V at ss
xmtop vbias2 vbias2 vbias0 vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* middle tap, 4 uA
xrdt vbias2 vbias1 vss sky130_fd_pr__res_high_po w=0.35 l=100
xrdb vbias1 vbias0 vss sky130_fd_pr__res_high_po w=0.35 l=100
* 2 pF each against supply and gate-feed ripple
xcb0 vbias0 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcb1 vbias1 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcb2 vbias2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Varactor segments
* Each pfet is coupled by 1.3 pF, with its well on vtune. Its source and drain sit on vss, so that no
* channel can invert: with them on vtune the lowest segment inverted above 1.15 V at ss, and Kv fell
* to 52 MHz/V there. Widths 70, 30 and 62 um come from each segment's measured Kv at ss, tt and ff.
* The 40 kohm gate feeds cost under 5 % of the tank's parallel resistance.
xccp0 outp vgp0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrbp0 vgp0 vbias0 vss sky130_fd_pr__res_high_po w=0.35 l=40
xmvp0 vss vgp0 vss vtune sky130_fd_pr__pfet_01v8 W=70 L=0.5 nf=34 ad=10.15 as=10.75 pd=79.86 ps=84.56
xccn0 outn vgn0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrbn0 vgn0 vbias0 vss sky130_fd_pr__res_high_po w=0.35 l=40
xmvn0 vss vgn0 vss vtune sky130_fd_pr__pfet_01v8 W=70 L=0.5 nf=34 ad=10.15 as=10.75 pd=79.86 ps=84.56
xccp1 outp vgp1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrbp1 vgp1 vbias1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xmvp1 vss vgp1 vss vtune sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=14 ad=4.35 as=4.971 pd=34.06 ps=38.93
xccn1 outn vgn1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrbn1 vgn1 vbias1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xmvn1 vss vgn1 vss vtune sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=14 ad=4.35 as=4.971 pd=34.06 ps=38.93
xccp2 outp vgp2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrbp2 vgp2 vbias2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xmvp2 vss vgp2 vss vtune sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=30 ad=8.99 as=9.589 pd=70.7 ps=75.41
xccn2 outn vgn2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xrbn2 vgn2 vbias2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xmvn2 vss vgn2 vss vtune sky130_fd_pr__pfet_01v8 W=62 L=0.5 nf=30 ad=8.99 as=9.589 pd=70.7 ps=75.41

* Band inverters
* The inverters run from the middle tap, so an open bank switch sees at most 1.60 V from gate to drain at ff (osc bench); from vdda it saw 2.37 V.
xip0 bandb0 band0 vbias1 vbias1 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip1 bandb1 band1 vbias1 vbias1 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip2 bandb2 band2 vbias1 vbias1 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip3 bandb3 band3 vbias1 vbias1 sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Capacitor bank
* A set bit puts its capacitors in, so a higher band code gives a lower frequency.
* The LSB is 88 fF a side (about 1 % a band at tt). The bank spans 2.2624 to 2.6396 GHz at vmid at tt,
* 16.7 %, where 2.40 to 2.50 GHz over the corners' spread needs 16.2 %. At 81 fF it spanned 15.0 %, and
* band 0 at vmid fell 0.93 % short of 2.50 GHz at ss (osc bench).
* Switch width is 6 um per LSB with 6 um fingers, because 3 um fingers at W=6 fail the ff model's
* parameter check.
* The 20 kohm feeds hold an open switch's nodes at the 1.15 V tap to shrink its junction capacitance.
xcbp0 outp bp0 sky130_fd_pr__cap_mim_m3_1 w=6.457 l=6.457
xcbn0 outn bn0 sky130_fd_pr__cap_mim_m3_1 w=6.457 l=6.457
xms0 bp0 band0 bn0 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrsp0 bp0 bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrsn0 bn0 bandb0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xcbp1 outp bp1 sky130_fd_pr__cap_mim_m3_1 w=9.196 l=9.196
xcbn1 outn bn1 sky130_fd_pr__cap_mim_m3_1 w=9.196 l=9.196
xms1 bp1 band1 bn1 vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xrsp1 bp1 bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrsn1 bn1 bandb1 vss sky130_fd_pr__res_high_po w=0.35 l=20
xcbp2 outp bp2 sky130_fd_pr__cap_mim_m3_1 w=13.070 l=13.070
xcbn2 outn bn2 sky130_fd_pr__cap_mim_m3_1 w=13.070 l=13.070
xms2 bp2 band2 bn2 vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xrsp2 bp2 bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrsn2 bn2 bandb2 vss sky130_fd_pr__res_high_po w=0.35 l=20
xcbp3 outp bp3 sky130_fd_pr__cap_mim_m3_1 w=18.549 l=18.549
xcbn3 outn bn3 sky130_fd_pr__cap_mim_m3_1 w=18.549 l=18.549
xms3 bp3 band3 bn3 vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xrsp3 bp3 bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=20
xrsn3 bn3 bandb3 vss sky130_fd_pr__res_high_po w=0.35 l=20

* Fixed tank capacitance
* 1.39 pF centres the bank on the range over the corners: at vmid band 0 holds 2.5059 GHz at ss and band
* 15 2.3948 GHz at ff (osc bench), each about 0.2 % past the end of the range.
xcfix outp outn sky130_fd_pr__cap_mim_m3_1 w=26.22 l=26.22

* Wire loads
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_tail tail vss 10f
cw_timer timer vss 2f
cw_bypass bypass vss 2f
cw_vctrl vctrl vss 20f
cw_vtune vtune vss 10f

* Tuning input
xtune vss vctrl vtune tune
.ends osc
