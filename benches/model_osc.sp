Model bench: oscillator frequency in every band
* Rendered by scripts/model_bench.py, which fills in the fields between at signs.

.include @HEADER@
.include @NETLIST@
.include @STDCELLS@

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vlogic vlogic 0 {vdd}

* Control voltage from a source, and band bits through kit inverters
vctl vctrl 0 0.85
vband3 bin3 0 {vdd}
vband2 bin2 0 {vdd}
vband1 bin1 0 {vdd}
vband0 bin0 0 {vdd}
xband3 bin3 0 0 vlogic vlogic band3 sky130_fd_sc_hd__inv_2
xband2 bin2 0 0 vlogic vlogic band2 sky130_fd_sc_hd__inv_2
xband1 bin1 0 0 vlogic vlogic band1 sky130_fd_sc_hd__inv_2
xband0 bin0 0 0 vlogic vlogic band0 sky130_fd_sc_hd__inv_2
xtie 0 0 vlogic vlogic tie_hi tie_lo sky130_fd_sc_hd__conb_1

* Bias and oscillator, loaded by the first divider cell and the output buffer as in the top level
* A kit inverter stands in for the second cell's clock input.
xbias vdda 0 tie_hi ib_osc ib_cml ib_buf ib_amp iref_pump vmid bias
xosc vdda 0 ib_osc vctrl band3 band2 band1 band0 tankp tankn osc
xcml vddd 0 ib_cml tankp tankn tie_hi tie_lo modout clk1 div_cml23
xoutbuf vdda 0 ib_buf tankp tankn clk_out outbuf
cw_tankp tankp 0 12f
cw_tankn tankn 0 12f
cw_ib_osc ib_osc 0 20f
cw_ib_cml ib_cml 0 20f
cw_ib_buf ib_buf 0 20f
rout_wire clk_out clk_load 50
cout_load clk_load 0 80f
cw_clk1 clk1 0 3f
xclk1_load clk1 0 0 vlogic vlogic clk1_load sky130_fd_sc_hd__inv_2

* Start the tank near its running swing
* The kick sets about 16 mA in the coil, the current of a 0.48 V swing. A kick of 0.15 V a side
* overshot to 2.2 V and left the varactor coupling capacitors drifting for tens of nanoseconds.
.ic v(tankp)={vdd+0.025} v(tankn)={vdd-0.025}

.control
set num_threads=1
option method=trap klu
let vsup = @VDD@

* Run each band and control voltage, the count starting after the swing has settled
foreach setting @SETTINGS@
  let code = floor($setting/10000)
  let vc = ($setting - 10000*code)/1000
  let level = vsup*(1 - floor(code/8))
  alter @vband3[dc] = $&level
  let level = vsup*(1 - (floor(code/4) - 2*floor(code/8)))
  alter @vband2[dc] = $&level
  let level = vsup*(1 - (floor(code/2) - 2*floor(code/4)))
  alter @vband1[dc] = $&level
  let level = vsup*(1 - (code - 2*floor(code/2)))
  alter @vband0[dc] = $&level
  alter @vctl[dc] = $&vc
  tran @STEP@ @STOP@ 0 @STEP@
  let vd = v(tankp) - v(tankn)
  meas tran ta when vd=0 rise=1 td=@SETTLE@
  meas tran tb when vd=0 rise=@LAST_RISE@ td=@SETTLE@
  let fhz = @CYCLES@/(tb - ta)
  echo "band_frequency $setting = $&fhz"
  destroy all
end
rusage time
.endc
.end
