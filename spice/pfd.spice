* Phase-frequency detector
* Two leaves and the cell that joins them. pfd_core is the charge path, from the inputs to the pump's
* gates; pfd_window is the lock window, which reads the core's flip-flop clocks and outputs. Benches
* that measure only the charge path may take pfd_core with the window's input pins as their load.
.subckt pfd vddd vss ref fdiv cal up upb dn dnb up_late dn_late
Xcore vddd vss ref fdiv cal up upb dn dnb clkup clkdn qup qdn pfd_core
Xwindow vddd vss clkup clkdn qup qdn up_late dn_late pfd_window
.ends pfd
