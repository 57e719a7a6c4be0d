* Loop filter
.subckt filter vss vctrl c1top

* Component values
* C1 68 pF and R1 17.5 kohm put the zero at 134 kHz; the third pole is the oscillator's tuning input.
.param r1=17.5k c1=68p c2=1p

* Convert values to geometry
* Resistor lengths come from a tt fit of res_high_po at w=1.41 (278 ohm of heads, 230.3 ohm/um of body).
* MIM sides come from 2.0 fF/um2 with 0.15 um of edge growth; C1 is eight equal plates.
.param rwidth=1.41
.param lr1={(r1-278)/230.3}
.param sc1={sqrt(c1/8/2e-15)-0.15} sc2={sqrt(c2/2e-15)-0.15}

* Zero resistor R1
XR1 vctrl c1top vss sky130_fd_pr__res_high_po w={rwidth} l={lr1}

* Integrating capacitor C1, bottom plate (c1) on vss
XC1a c1top vss sky130_fd_pr__cap_mim_m3_1 w={sc1} l={sc1}
XC1b c1top vss sky130_fd_pr__cap_mim_m3_1 w={sc1} l={sc1}
XC1c c1top vss sky130_fd_pr__cap_mim_m3_1 w={sc1} l={sc1}
XC1d c1top vss sky130_fd_pr__cap_mim_m3_1 w={sc1} l={sc1}
XC1e c1top vss sky130_fd_pr__cap_mim_m3_1 w={sc1} l={sc1}
XC1f c1top vss sky130_fd_pr__cap_mim_m3_1 w={sc1} l={sc1}
XC1g c1top vss sky130_fd_pr__cap_mim_m3_1 w={sc1} l={sc1}
XC1h c1top vss sky130_fd_pr__cap_mim_m3_1 w={sc1} l={sc1}

* Ripple capacitor C2
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w={sc2} l={sc2}

.ends filter
