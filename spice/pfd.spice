* Phase-frequency detector
.subckt pfd vddd vss ref fdiv cal up upb dn dnb

* Input buffers
Xrefin1 ref vss vss vddd vddd refn sky130_fd_sc_hd__inv_1
Xrefin2 refn vss vss vddd vddd refbuf sky130_fd_sc_hd__inv_2
Xdivin1 fdiv vss vss vddd vddd divn sky130_fd_sc_hd__inv_1
Xdivin2 divn vss vss vddd vddd divbuf sky130_fd_sc_hd__inv_2

* Input select
Xmuxup refbuf refbuf cal vss vss vddd vddd clkup sky130_fd_sc_hd__mux2_1
Xmuxdn divbuf refbuf cal vss vss vddd vddd clkdn sky130_fd_sc_hd__mux2_1
Xmuxdummy divbuf divbuf cal vss vss vddd vddd dummy sky130_fd_sc_hd__mux2_1

* Flip-flops
Xffup clkup vddd rstb vss vss vddd vddd qup sky130_fd_sc_hd__dfrtp_1
Xffdn clkdn vddd rstb vss vss vddd vddd qdn sky130_fd_sc_hd__dfrtp_1

* Reset path
Xboth qup qdn vss vss vddd vddd bothb sky130_fd_sc_hd__nand2_1
Xdelay bothb vss vss vddd vddd rstb sky130_fd_sc_hd__buf_1

* UP drivers
Xupa qup vss vss vddd vddd upn sky130_fd_sc_hd__inv_1
Xupb upn vss vss vddd vddd up sky130_fd_sc_hd__inv_4
Xupc qup vss vss vddd vddd upb sky130_fd_sc_hd__inv_4

* DN drivers
Xdna qdn vss vss vddd vddd dnn sky130_fd_sc_hd__inv_1
Xdnb dnn vss vss vddd vddd dn sky130_fd_sc_hd__inv_4
Xdnc qdn vss vss vddd vddd dnb sky130_fd_sc_hd__inv_4

* Wires
cw_refbuf refbuf vss 4f
cw_divbuf divbuf vss 4f
cw_clkup clkup vss 2f
cw_clkdn clkdn vss 2f
cw_qup qup vss 3f
cw_qdn qdn vss 3f
cw_rstb rstb vss 3f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f

.ends pfd
