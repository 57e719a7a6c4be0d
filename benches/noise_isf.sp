Oscillator impulse sensitivity and tail sensitivity
* Rendered by model/noise.py, which fills in the fields between at signs.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* Supplies
* The oscillator has its own source, so that i(vosc) is its current alone.
vosc vosc 0 {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* Bias with its enable through a kit tie cell
xtie vss vss vddd vddd tie_hi tie_lo sky130_fd_sc_hd__conb_1
xbias vdda vss tie_hi ib_osc ib_cml ib_buf ib_amp iref_pump vmid bias

* Extra bias current into the tail diode, raised in the second run
iextra vdda ib_osc dc 0

* Oscillator at the lock band and control voltage
vctl vctrl 0 @VCTRL@
xosc vosc vss ib_osc vctrl @BAND@ outp outn osc

* Next stages' input pairs, as in the osc bench, with the top level's tank wires
* The whole divider and buffer cost 1.4 ms a time point against 0.9 ms for the oscillator, so only
* their input devices load the tank here.
cw_tankp outp vss 15f
cw_tankn outn vss 15f
xdivp vddd outp sdiv vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdivn vddd outn sdiv vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xrdiv sdiv vss vss sky130_fd_pr__res_high_po w=1 l=3
xbufp vddd outp sbuf vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbufn vddd outn sbuf vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrbuf sbuf vss vss sky130_fd_pr__res_high_po w=1 l=3

* Charge kicks between the tank nodes
ikick outn outp pwl(@KICKS@)

.ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}

.control
set num_threads=1
option method=trap klu
save v(outp) v(outn) i(vosc)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @DATA@ v(outp) v(outn) i(vosc)
destroy all

* Raise the tail current and run the baseline window again
alter iextra dc = @EXTRA@
save v(outp) v(outn) i(vosc)
tran @STEP@ @STOP2@ 0 @STEP@
wrdata @DATA2@ v(outp) v(outn) i(vosc)
rusage time
.endc
.end
