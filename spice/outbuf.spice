* CML output buffer
.subckt outbuf vdda vss ib inp inn out

* tail mirror
* L=1 for matching; the 40x ratio gives a 0.84 mA tail (ss bench)
xbias_diode ib ib vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 W=80 L=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18

* input pair
* 8 um keeps 93 % of the CML swing at 0.3 V per side and loads the tank with about 12 fF a side
xpair_a cml_a inp tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xpair_b cml_b inn tail vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* loads
* About 1 kOhm at ss, for a 0.72 V swing
xload_a vdda cml_a vss sky130_fd_pr__res_high_po w=2 l=4
xload_b vdda cml_b vss sky130_fd_pr__res_high_po w=2 l=4

* MIM bottom plate and wire
cw_cml_a cml_a vss 4f
cw_cml_b cml_b vss 4f

* AC coupling
* 130 fF passes 0.9 of the CML swing onto the inverter gate
xcouple_a cml_a in_a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcouple_b cml_b in_b sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* self-biased inverters
* Each input sits at its own inverter's threshold, which cancels that inverter's offset.
* 4/8 um rather than 1.5/3 um cut the duty sigma at ss from 0.96 to 0.55 %.
xsb_n_a sb_a in_a vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb_p_a sb_a in_a vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfeedback_a sb_a in_a vss sky130_fd_pr__res_high_po w=0.35 l=20
xsb_n_b sb_b in_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb_p_b sb_b in_b vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfeedback_b sb_b in_b vss sky130_fd_pr__res_high_po w=0.35 l=20

* second stage
* 3/6 um rather than 2/4 um sharpened its edges and cut the duty sigma to 0.39 %
xst2_n_a st2_a sb_a vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xst2_p_a st2_a sb_a vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xst2_n_b st2_b sb_b vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xst2_p_b st2_b sb_b vdda vdda sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* complementary latch
* Kept weak so that it aligns the two sides without slowing them; twice the size gained nothing
xlatch_n_a st2_b st2_a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlatch_p_a st2_b st2_a vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_n_b st2_a st2_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlatch_p_b st2_a st2_b vdda vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* predriver and its dummy
* Twice this size loaded st2_b and raised the duty sigma to 1.4 %.
* The dummy gives st2_a the same load as st2_b.
xst3_n st3 st2_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xst3_p st3 st2_b vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xdummy_n dummy st2_a vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xdummy_p dummy st2_a vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
cw_st3 st3 vss 2f
cw_dummy dummy vss 2f

* output driver
* 22 um PMOS centres the ss duty cycle (24 um gave 50.9 %); 55/43 ps edges into the load at ss
xout_n out st3 vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xout_p out st3 vdda vdda sky130_fd_pr__pfet_01v8 W=22 L=0.15 nf=8 ad=3.19 as=3.987 pd=24.32 ps=30.4
.ends outbuf
