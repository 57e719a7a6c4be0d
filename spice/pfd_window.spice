* Phase-frequency detector, lock window
.subckt pfd_window vddd vss clkup clkdn qup qdn up_late dn_late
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
* buf_1 last: with the hand-sized charge path's faster clock-to-Q, a dlymetal6s6s_1 here left the window at
* 2.99 ns at ss, and a pulse 2.5 ns late had ended before its sample
Xwinr7 winr6 vss vss vddd vddd winr7 sky130_fd_sc_hd__buf_1
Xwind2 wind1 vss vss vddd vddd wind2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwind3 wind2 vss vss vddd vddd wind3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwind4 wind3 vss vss vddd vddd wind4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwind5 wind4 vss vss vddd vddd wind5 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwind6 wind5 vss vss vddd vddd wind6 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwind7 wind6 vss vss vddd vddd wind7 sky130_fd_sc_hd__buf_1
Xlateup winr7 qup vss vss vddd vddd up_late sky130_fd_sc_hd__dfxtp_1
Xlatedn wind7 qdn vss vss vddd vddd dn_late sky130_fd_sc_hd__dfxtp_1
.ends pfd_window
