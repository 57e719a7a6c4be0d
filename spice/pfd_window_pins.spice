* Lock window's input pins
* The load that pfd_window puts on the charge path in the whole pfd cell, for benches that run pfd_core alone.
* The pin capacitances are the kit's Liberty figures (sky130_fd_sc_hd__tt_025C_1v80.lib): dlygate4sd3_1 pin A,
* 1.641 fF, on each flip-flop clock and dfxtp_1 pin D, 1.678 fF, on each flip-flop output. The window itself
* is left out because its delay chains switch for about 3 ns after every edge and hold the solver's steps short
* there, and it has no path back into the charge path.
.subckt pfd_window_pins vss clkup clkdn qup qdn
cclkup clkup vss 1.641f
cclkdn clkdn vss 1.641f
cqup qup vss 1.678f
cqdn qdn vss 1.678f
.ends pfd_window_pins
