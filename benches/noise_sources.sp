Noise sources at the oscillator's bias points, the pump's on-state and the tuning line
* Rendered by model/noise.py, which fills in the fields between at signs.
* Each circuit below has its own bias cell. A held node is held by a source whose current a unit
* current-controlled source turns into the voltage that .noise reports.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
xtie vss vss vddd vddd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* Oscillator with its tank nodes held at one point of the cycle
xbias_a vdda vss tie_hi ib_a ib_cml_a ib_buf_a ib_amp_a iref_a vmid_a bias
vctl_a vctrl_a 0 @VCTRL@
xosc_a vdda vss ib_a vctrl_a @BAND@ outp_a outn_a osc
vhold_p outp_a 0 dc @VDD@
vhold_n outn_a 0 dc @VDD@
hsense_p sense_p 0 vhold_p 1
hsense_n sense_n 0 vhold_n 1

* Oscillator with both tank nodes held at the common mode, for the tail current
xbias_b vdda vss tie_hi ib_b ib_cml_b ib_buf_b ib_amp_b iref_b vmid_b bias
vctl_b vctrl_b 0 @VCTRL@
xosc_b vdda vss ib_b vctrl_b @BAND@ tank_b tank_b osc
vhold_b tank_b 0 dc @COMMON@
hsense_b sense_b 0 vhold_b 1

* Pump with UP and DN both on, output held at the control voltage
xbias_c vdda vss tie_hi ib_c ib_cml_c ib_buf_c ib_amp_c iref_c vmid_c bias
xpump_c vdda vss tie_hi tie_lo tie_hi tie_lo iref_c @TRIM@ tie_lo tie_lo tie_lo vmid_c out_c c1top_c cmp_c pump
vhold_c out_c 0 dc @VCTRL@
vhold_c1 c1top_c 0 dc @VCTRL@
hsense_c sense_c 0 vhold_c 1

* Filter and oscillator with the pump open, fed at DC only
* The 1 Gohm feed stands in for the pump's high output resistance and is noiseless, so that
* vtune carries the filter's, the tuning input's and the oscillator's own noise alone.
xbias_d vdda vss tie_hi ib_d ib_cml_d ib_buf_d ib_amp_d iref_d vmid_d bias
xfilter_d vss vctrl_d c1top_d filter
xosc_d vdda vss ib_d vctrl_d @BAND@ outp_d outn_d osc
vfeed_d feed_d 0 dc @VCTRL@
rfeed_d feed_d vctrl_d 1g noisy=0

* Kit gates of the reference path at their trip points
* A noiseless 1 Gohm from output to input biases each gate at its trip point and opens above 100 kHz.
* Each output carries the input of the gate that follows it in the PFD.
xinv_e in_inv vss vss vddd vddd out_inv sky130_fd_sc_hd__inv_2
rinv_e out_inv in_inv 1g noisy=0
xinv_load out_inv tie_hi vss vss vddd vddd load_inv sky130_fd_sc_hd__nand2_1
xnand_e in_nand tie_hi vss vss vddd vddd out_nand sky130_fd_sc_hd__nand2_1
rnand_e out_nand in_nand 1g noisy=0
xnand_load out_nand vss vss vddd vddd load_nand sky130_fd_sc_hd__inv_2

* Reference for the input-referred figures, which are not used
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@ANALYSES@
rusage time
.endc
.end
