* Oscillator tuning input
.subckt tune vss vctrl vtune

* Series feed
* 5 kohm against the varactors' 1.4 to 1.7 pF on vtune (tune bench, tt, while oscillating) is the
* loop's fourth pole near 20 MHz. The varactors alone give the 1.5 pF, so vtune has no MIM of its own.
* Without a MIM the second-harmonic ripple on vtune is 30 mV and moves the tank 210 ppm against a
* stiff vtune, which the tuning curves include; a 0.6 pF MIM only cut that to 18 mV and 160 ppm.
xrtune vctrl vtune vss sky130_fd_pr__res_high_po w=1.41 l=20.5

.ends tune
