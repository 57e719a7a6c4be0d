* Phase-frequency detector
.subckt pfd vddd vss ref fdiv cal up upb dn dnb up_late dn_late

* Invert select
Xcalinv cal vss vss vddd vddd calb sky130_fd_sc_hd__inv_1

* Input buffers
* Each input path is gated off when the mux does not select it, so that in both modes
* only the selected mux inputs toggle. Ungated, cal=1 gave 4 ps more UP-DN width offset than cal=0.
* nand2_1 gives ref and fdiv the same single-gate load per path
Xrefa ref calb vss vss vddd vddd refn sky130_fd_sc_hd__nand2_1
Xrefb refn vss vss vddd vddd refrun sky130_fd_sc_hd__inv_2
Xrefc ref cal vss vss vddd vddd refcaln sky130_fd_sc_hd__nand2_1
* inv_2 because refcal drives both muxes
Xrefd refcaln vss vss vddd vddd refcal sky130_fd_sc_hd__inv_2
Xdiva fdiv calb vss vss vddd vddd divn sky130_fd_sc_hd__nand2_1
Xdivb divn vss vss vddd vddd divrun sky130_fd_sc_hd__inv_2
* load-matching copy of Xrefc on fdiv
Xdivc fdiv cal vss vss vddd vddd divdummy sky130_fd_sc_hd__nand2_1

* Input select
Xmuxup refrun refcal cal vss vss vddd vddd clkup sky130_fd_sc_hd__mux2_1
Xmuxdn divrun refcal cal vss vss vddd vddd clkdn sky130_fd_sc_hd__mux2_1

* Flip-flops
* dfrtp_2 and dfrtp_4 shortened the reset pulse by under 10 ps, so the _1 cell is kept
Xffup clkup vddd killb vss vss vddd vddd qup sky130_fd_sc_hd__dfrtp_1
Xffdn clkdn vddd killb vss vss vddd vddd qdn sky130_fd_sc_hd__dfrtp_1

* Reset hold
* The majority gate with its output fed back is a C-element: kill rises when both Q are high
* and falls only when both are low, so the reset cannot release one flip-flop early.
Xhold qup qdn kill vss vss vddd vddd kill sky130_fd_sc_hd__maj3_1
* inv_2 drives both RESET_B pins and four output gates
Xkill kill vss vss vddd vddd killb sky130_fd_sc_hd__inv_2

* UP drivers
* Both phases end on killb, not on the flip-flop reset. The reset-to-Q time of dfrtp grows
* with how long Q has been high, which bent the transfer curve by up to 45 ps at 1 ns.
* nand2_2 and inv_4 drive the pump gate and wire
Xupa qup killb vss vss vddd vddd upn sky130_fd_sc_hd__nand2_2
Xupb upn vss vss vddd vddd up sky130_fd_sc_hd__inv_4
* nand2_1 slows the single-stage phase toward the two-stage one
Xupc qup killb vss vss vddd vddd upb sky130_fd_sc_hd__nand2_1
* dummy load on upn, trims the remaining up/upb edge offset
Xuptrim upn vss vss vddd vddd uptrim sky130_fd_sc_hd__inv_1

* DN drivers
Xdna qdn killb vss vss vddd vddd dnn sky130_fd_sc_hd__nand2_2
Xdnb dnn vss vss vddd vddd dn sky130_fd_sc_hd__inv_4
Xdnc qdn killb vss vss vddd vddd dnb sky130_fd_sc_hd__nand2_1
Xdntrim dnn vss vss vddd vddd dntrim sky130_fd_sc_hd__inv_1

* Lock window
* UP is sampled on the reference edge and DN on the divided edge, each delayed by a chain of kit
* delay cells, so that a pulse that outlasts the window reads as late.
* dlygate4sd3_1 first, because its small input keeps the load on clkup and clkdn as it was
Xwinr1 clkup vss vss vddd vddd winr1 sky130_fd_sc_hd__dlygate4sd3_1
Xwind1 clkdn vss vss vddd vddd wind1 sky130_fd_sc_hd__dlygate4sd3_1
* clkdlybuf4s50_1 for the rest: dlygate4sd3_1 runs faster hot (0.30 ns at ss against 0.38 at tt),
* while the flip-flop's reset path runs slower (1.02 against 0.73 ns), which closed the window at ss.
Xwinr2 winr1 vss vss vddd vddd winr2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwinr3 winr2 vss vss vddd vddd winr3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwinr4 winr3 vss vss vddd vddd winr4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwinr5 winr4 vss vss vddd vddd winr5 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwinr6 winr5 vss vss vddd vddd winr6 sky130_fd_sc_hd__clkdlybuf4s50_1
* dlymetal6s6s_1 adds 0.12 ns at ff, where five clkdlybuf4s50_1 flagged DN from 1.0 to 1.1 ns late, too near the 0.86 ns lock spread
Xwinr7 winr6 vss vss vddd vddd winr7 sky130_fd_sc_hd__dlymetal6s6s_1
Xwind2 wind1 vss vss vddd vddd wind2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwind3 wind2 vss vss vddd vddd wind3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwind4 wind3 vss vss vddd vddd wind4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwind5 wind4 vss vss vddd vddd wind5 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwind6 wind5 vss vss vddd vddd wind6 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwind7 wind6 vss vss vddd vddd wind7 sky130_fd_sc_hd__dlymetal6s6s_1
Xlateup winr7 qup vss vss vddd vddd up_late sky130_fd_sc_hd__dfxtp_1
Xlatedn wind7 qdn vss vss vddd vddd dn_late sky130_fd_sc_hd__dfxtp_1

* Wires
cw_calb calb vss 3f
cw_refrun refrun vss 3f
cw_divrun divrun vss 3f
cw_refcal refcal vss 5f
cw_clkup clkup vss 2f
cw_clkdn clkdn vss 2f
cw_qup qup vss 3f
cw_qdn qdn vss 3f
cw_kill kill vss 2f
cw_killb killb vss 4f
cw_upn upn vss 1f
cw_dnn dnn vss 1f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f

.ends pfd
