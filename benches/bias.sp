Bias block bench

* Supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* Enable driver
Ven enin 0 PWL(0 {vdd} 1u {vdd} 1.0001u 0)
Xdrive enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2

Xdut vdda 0 en osc cml buf amp pump vmid bias

* Load each output with a consumer diode
Vsosc osc dosc 0
Vscml cml dcml 0
Vsbuf buf dbuf 0
Vsamp amp damp 0
Vspump pump dpump 0
Xlosc dosc dosc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlcml dcml dcml 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlbuf dbuf dbuf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlamp damp damp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlpump dpump dpump 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Measure one pump reference resistor unit on a replica
Vreplica replica 0 0.1
Xreplica replica 0 0 sky130_fd_pr__res_high_po w=1 l=10

.tran 1n 3u

.control
set num_threads=1
option method=trap
* Tighten the tolerances because the default ones let the sensed currents creep by 10 % at ff
option reltol=1e-5 abstol=1e-13 chgtol=1e-17
run

* Measure the off state
meas tran idd_off avg i(vdda) from=0.5u to=0.95u

* Measure the settled state
meas tran osc_end avg i(vsosc) from=2.8u to=3u
meas tran cml_end avg i(vscml) from=2.8u to=3u
meas tran buf_end avg i(vsbuf) from=2.8u to=3u
meas tran amp_end avg i(vsamp) from=2.8u to=3u
meas tran pump_end avg i(vspump) from=2.8u to=3u
meas tran mid_end avg v(vmid) from=2.8u to=3u
meas tran supply_end avg v(vdda) from=2.8u to=3u
meas tran idd_end avg i(vdda) from=2.8u to=3u
meas tran replica_end avg i(vreplica) from=2.8u to=3u

* Time the enable edge at half supply
let en_half = 0.5*supply_end
meas tran ten when v(en)=en_half rise=1

* Find when each output reaches 99 % of its settled value
let osc_target = 0.99*osc_end
let pump_target = 0.99*pump_end
let mid_target = 0.99*mid_end
meas tran tosc when i(vsosc)=osc_target cross=last
meas tran tpump when i(vspump)=pump_target cross=last
meas tran tmid when v(vmid)=mid_target cross=last

* Print the figures
let startup = (max(max(tosc, tpump), tmid) - ten)*1e6
echo "startup_us = $&startup"
let value = osc_end*1e6
echo "ib_osc_ua = $&value"
let value = cml_end*1e6
echo "ib_cml_ua = $&value"
let value = buf_end*1e6
echo "ib_buf_ua = $&value"
let value = amp_end*1e6
echo "ib_amp_ua = $&value"
let value = pump_end*1e6
echo "iref_pump_ua = $&value"
echo "vmid_v = $&mid_end"
let value = mid_end/supply_end
echo "vmid_ratio = $&value"
* Scale the pump current by the six-unit resistance and the supply
let value = -pump_end*6*0.1/replica_end/supply_end
echo "pump_fraction = $&value"
let value = -idd_end*1e3
echo "idd_ma = $&value"
let value = -idd_off*1e6
echo "idd_off_ua = $&value"
.endc

.end
