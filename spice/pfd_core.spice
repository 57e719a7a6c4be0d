* Phase-frequency detector, charge path
.subckt pfd_core vddd vss ref fdiv cal up upb dn dnb clkup clkdn qup qdn

* Pin receivers
* The same chain on ref and fdiv, so that each pin carries 17 fF and the select's 100 fF hangs on a stage of
* the PFD's own rather than on whatever drives the pin
XRXREFAN refa ref vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switches at 0.86 / 0.87 / 0.86 V at tt / ss / ff (DC sweep at these sizes); N 1.5 left 2.8 ps sigma between the pins' rising edges, N 4 1.3 ps
XRXREFAP refa ref vddd vddd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ switches at 0.86 / 0.87 / 0.86 V at tt / ss / ff (DC sweep at these sizes); N 1.5 left 2.8 ps sigma between the pins' rising edges, N 4 1.3 ps
XRXREFBN refr refa vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ fanout 3 into the three select inputs
XRXREFBP refr refa vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ fanout 3 into the three select inputs
XRXDIVAN fdiva fdiv vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as on ref
XRXDIVAP fdiva fdiv vddd vddd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ as on ref
XRXDIVBN fdivr fdiva vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as on ref
XRXDIVBP fdivr fdiva vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ as on ref

* Select enables
* Both polarities come from this pair, so that the enable gates of the UP and DN selects see the same
* drive and the same kick from the selects' edges. Driven straight from cal and a small inverter, the
* kick made DN 21 ps shorter than UP at ss.
XCALN calb cal vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCALP calb cal vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XCALON calon calb vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XCALOP calon calb vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* Calibration select behind the receivers
* Two clocked inverters a side: A passes its receiver in lock, B passes the ref receiver in calibration. UP's pair takes ref
* on both inputs, so each path keeps the same structure, enable nets and load in both modes.
* N 8 and P 16 stacked: at half the size the select's slow edge into the buffer left 2.0 ps sigma of width
* spread at ss against 1.0 ps (prototype runs, 20 samples).
XSUAPI suap refr vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSUAPE selup calon suap vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSUANE selup calb suan vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSUANI suan refr vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSUBPI subp refr vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSUBPE selup calb subp vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSUBNE selup calon subn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSUBNI subn refr vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSDAPI sdap fdivr vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSDAPE seldn calon sdap vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSDANE seldn calb sdan vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSDANI sdan fdivr vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSDBPI sdbp refr vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSDBPE seldn calb sdbp vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSDBNE seldn calon sdbn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSDBNI sdbn refr vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Pin load match
* Two disabled copies on fdivr, so that both receivers drive three select inputs, one of them enabled in lock
XSFAPI sfap fdivr vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSFAPE vss vddd sfap vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSFANE vss vss sfan vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSFANI sfan fdivr vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSFBPI sfbp fdivr vddd vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSFBPE vss vddd sfbp vddd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XSFBNE vss vss sfbn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XSFBNI sfbn fdivr vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* Input buffers
* About four times the select's stacked drive, for a sharp edge at the flip-flop
XBUFUPN clkup selup vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XBUFUPP clkup selup vddd vddd sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XBUFDNN clkdn seldn vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XBUFDNP clkdn seldn vddd vddd sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9

* UP flip-flop, D tied high
* arm charges while clk is low and rst is low, and rst discharges it; qb falls on the clk rise when armed.
* Both nodes are dynamic for at most a reference period. At ss and 125 C a set qb held 8 uV for 47 ns
* with no reset, and a cleared arm under a high clock rose by 0.30 V in 100 ns, 0.03 V a period.
* The widths keep every edge short, because each stage's delay spread scales with its own delay:
* with the first sizing (flip-flop a twelfth of these, select a quarter) the UP/DN width spread was 3.4 ps
* sigma at ss, with these 1.0 ps (runs/pfd_charge_path.md).
XARMUPP1 armtopup clkup vddd vddd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XARMUPP2 armup rst armtopup vddd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XARMUPN armup rst vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XSETUPP qbup armup vddd vddd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XSETUPN1 qbup clkup setmidup vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XSETUPN2 setmidup armup vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XQUPN qup qbup vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XQUPP qup qbup vddd vddd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* DN flip-flop, the same
XARMDNP1 armtopdn clkdn vddd vddd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XARMDNP2 armdn rst armtopdn vddd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XARMDNN armdn rst vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XSETDNP qbdn armdn vddd vddd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XSETDNN1 qbdn clkdn setmiddn vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XSETDNN2 setmiddn armdn vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XQDNN qdn qbdn vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XQDNP qdn qbdn vddd vddd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* Reset with its fixed delay
* rst rises when both Q are high, clears both flip-flops together and falls once both Q are low. The chain
* sets the reset pulse at 266 / 334 / 202 ps (tt / ss / ff, PFD window bench), under the 400 ps row and
* above the pump's 162 ps switch-on at ss. Its spread is common to UP and DN.
* NAND of both outputs, W=8, under half the load of the output driver on each Q
XRSTAP1 rstn qup vddd vddd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRSTAP2 rstn qdn vddd vddd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRSTAN1 rstn qup rstmid vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XRSTAN2 rstmid qdn vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Two small stages set most of the delay (reset pulse 334 ps at ss)
XRSTBN rstd1 rstn vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSTBP rstd1 rstn vddd vddd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSTCN rstd2 rstd1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRSTCP rstd2 rstd1 vddd vddd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* Reset driver, N 12 / P 24 for the four arming gates (160 um in all) at a short edge
XRSTDN rst rstd2 vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XRSTDP rst rstd2 vddd vddd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* Output drivers
* Two stages to the pump's switch drivers, fanout about two. upb and dnb are not used by the pump and
* take one small inverter each.
XDRVUPAN upn qup vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XDRVUPAP upn qup vddd vddd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XDRVUPBN up upn vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XDRVUPBP up upn vddd vddd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XDRVUPCN upb qup vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRVUPCP upb qup vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDRVDNAN dnn qdn vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
XDRVDNAP dnn qdn vddd vddd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XDRVDNBN dn dnn vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XDRVDNBP dn dnn vddd vddd sky130_fd_pr__pfet_01v8 W=48 L=0.15 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XDRVDNCN dnb qdn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDRVDNCP dnb qdn vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Wires
cw_refa refa vss 1f
cw_fdiva fdiva vss 1f
cw_refr refr vss 4f
cw_fdivr fdivr vss 4f
cw_calb calb vss 4f
cw_calon calon vss 4f
cw_selup selup vss 3f
cw_seldn seldn vss 3f
cw_clkup clkup vss 2f
cw_clkdn clkdn vss 2f
cw_armup armup vss 1f
cw_armdn armdn vss 1f
cw_qbup qbup vss 1f
cw_qbdn qbdn vss 1f
cw_qup qup vss 3f
cw_qdn qdn vss 3f
cw_rstn rstn vss 2f
cw_rst rst vss 4f
cw_upn upn vss 1f
cw_dnn dnn vss 1f
cw_up up vss 2f
cw_dn dn vss 2f
cw_upb upb vss 2f
cw_dnb dnb vss 2f

.ends pfd_core
