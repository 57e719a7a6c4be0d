* Phase-frequency detector
.subckt pfd vddd vss ref fdiv cal up upb dn dnb

* Select inversion
Xcalinv cal vss vss vddd vddd calb sky130_fd_sc_hd__inv_1

* Input buffers
Xrefa ref calb vss vss vddd vddd refn sky130_fd_sc_hd__nand2_1
Xrefb refn vss vss vddd vddd refrun sky130_fd_sc_hd__inv_2
Xrefc ref cal vss vss vddd vddd refcaln sky130_fd_sc_hd__nand2_1
Xrefd refcaln vss vss vddd vddd refcal sky130_fd_sc_hd__inv_2
Xdiva fdiv calb vss vss vddd vddd divn sky130_fd_sc_hd__nand2_1
Xdivb divn vss vss vddd vddd divrun sky130_fd_sc_hd__inv_2
Xdivc fdiv cal vss vss vddd vddd divdummy sky130_fd_sc_hd__nand2_1

* Input select
Xmuxup refrun refcal cal vss vss vddd vddd clkup sky130_fd_sc_hd__mux2_1
Xmuxdn divrun refcal cal vss vss vddd vddd clkdn sky130_fd_sc_hd__mux2_1

* Flip-flops
Xffup clkup vddd killb vss vss vddd vddd qup sky130_fd_sc_hd__dfrtp_1
Xffdn clkdn vddd killb vss vss vddd vddd qdn sky130_fd_sc_hd__dfrtp_1

* Reset hold
Xhold qup qdn kill vss vss vddd vddd kill sky130_fd_sc_hd__maj3_1
Xkill kill vss vss vddd vddd killb sky130_fd_sc_hd__inv_2

* UP drivers
Xupa qup killb vss vss vddd vddd upn sky130_fd_sc_hd__nand2_2
Xupb upn vss vss vddd vddd up sky130_fd_sc_hd__inv_4
Xupc qup killb vss vss vddd vddd upb sky130_fd_sc_hd__nand2_2
Xupd up vss vss vddd vddd upb sky130_fd_sc_hd__inv_1

* DN drivers
Xdna qdn killb vss vss vddd vddd dnn sky130_fd_sc_hd__nand2_2
Xdnb dnn vss vss vddd vddd dn sky130_fd_sc_hd__inv_4
Xdnc qdn killb vss vss vddd vddd dnb sky130_fd_sc_hd__nand2_2
Xdnd dn vss vss vddd vddd dnb sky130_fd_sc_hd__inv_1

* Wires
cw_refrun refrun vss 3f
cw_divrun divrun vss 3f
cw_refcal refcal vss 5f
cw_calb calb vss 3f
cw_clkup clkup vss 2f
cw_clkdn clkdn vss 2f
cw_qup qup vss 3f
cw_qdn qdn vss 3f
cw_kill kill vss 2f
cw_upn upn vss 1f
cw_dnn dnn vss 1f
cw_killb killb vss 4f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f

.ends pfd
