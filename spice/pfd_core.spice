* Phase-frequency detector, charge path: input select, flip-flops, reset and the pump's gate drivers
.subckt pfd_core vddd vss ref fdiv cal up upb dn dnb clkup clkdn qup qdn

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

.ends pfd_core
