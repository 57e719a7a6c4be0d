* Oscillator tuning input
.subckt tune vss vctrl vtune

* Series feed and ripple capacitor
* 5 kohm against about 1.5 pF on vtune (this MIM and the varactors' 0.9 pF of channel) is the loop's
* third pole near 21 MHz, and also holds the varactors' second-harmonic current off vctrl.
xrtune vctrl vtune vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xctune vtune vss sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2

.ends tune
