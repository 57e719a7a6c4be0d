# Pump cascode headroom

The pump's DC operating point was run at tt, ss and ff with the output held at 0.45, 0.85 and
1.25 V, to read the drain-source voltage that each cascode keeps. The deck below, a scratch bench,
was run on the schematic of commit 7dfcdfc with

    signoff sim -j 1 build/scratch/pump_dcop.toml dcop --corner C --schematic --samples 0

where `build/scratch/pump_dcop.toml` is `signoff/pump.toml` with this deck added as bench `dcop`.
The PFD is idle (up and dn low), so the UP current flows through the dummy switch into the dummy
and the DN current out of it. The trim is at code 16. Capacitance plays no part in a DC point, so
the extraction would give the same figures. Each run took about 4 s.

## Results

Voltages in mV. Vds is the source-drain voltage for the PMOS, and Vdsat is the model's saturation
voltage at that point. A cascode is out of saturation where its Vds is below its Vdsat.

| Corner | Output (V) | UP cascode Vds | UP cascode Vdsat | DN cascode Vds | DN cascode Vdsat | ps | pu | nd | ns |
|---|---|---|---|---|---|---|---|---|---|
| ss | 0.45 | 630 | 177 | **84** | 192 | 1436 | 807 | 388 | 304 |
| ss | 0.85 | 423 | 184 | 318 | 157 | 1445 | 1022 | 664 | 345 |
| ss | 1.25 | **140** | 219 | 398 | 156 | 1483 | 1343 | 745 | 347 |
| tt | 0.45 | 711 | 152 | **130** | 136 | 1550 | 839 | 410 | 279 |
| tt | 0.85 | 529 | 158 | 435 | 127 | 1556 | 1027 | 725 | 290 |
| tt | 1.25 | 232 | 174 | 552 | 126 | 1574 | 1341 | 843 | 292 |
| ff | 0.45 | 801 | 137 | 181 | 112 | 1652 | 851 | 424 | 243 |
| ff | 0.85 | 629 | 143 | 518 | 107 | 1658 | 1029 | 767 | 249 |
| ff | 1.25 | 331 | 155 | 693 | 106 | 1671 | 1341 | 944 | 251 |

At ss the DN cascode keeps 84 mV at 0.45 V and the UP cascode 140 mV at 1.25 V, both under their
saturation voltages, so neither holds its source's drain at that end of the range. At tt the DN
cascode sits just under its saturation voltage at 0.45 V. The sources themselves stay saturated at
every point (UP source 227 to 274 mV against 155 mV at ss, DN sink 304 to 347 mV against 187 mV).
The switches' source nodes follow the output: at ss nd moves from 388 to 745 mV and pu from 807 to
1343 mV over the range, which is what eats the cascodes' headroom. The netlist's comment said that
both cascodes stay saturated at both ends with a 1.71 V supply, and now gives these figures. The
circuit was not changed.

## Deck

```
Pump DC operating point: cascode drain-source voltages at both ends of the control range

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
.csparam vsupply={vdd}

Venin enin 0 0
Xen enin 0 0 vddd vddd en sky130_fd_sc_hd__inv_2
Xbias vdda 0 en ib_osc ib_cml ib_buf ib_amp iref vmid bias
Xlosc ib_osc ib_osc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlcml ib_cml ib_cml 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlbuf ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PFD idle: up and dn low, upb and dnb high, from kit inverters
Vlo lo 0 0
Vhi hi 0 {vdd}
Xup hi 0 0 vddd vddd up sky130_fd_sc_hd__inv_2
Xupb lo 0 0 vddd vddd upb sky130_fd_sc_hd__inv_2
Xdn hi 0 0 vddd vddd dn sky130_fd_sc_hd__inv_2
Xdnb lo 0 0 vddd vddd dnb sky130_fd_sc_hd__inv_2
Xlow hi 0 0 vddd vddd low sky130_fd_sc_hd__inv_2

* Trim at code 16
Vtrim4 tin4 0 0
Vtrim3 tin3 0 {vdd}
Vtrim2 tin2 0 {vdd}
Vtrim1 tin1 0 {vdd}
Vtrim0 tin0 0 {vdd}
Xtrim4 tin4 0 0 vddd vddd trim4 sky130_fd_sc_hd__inv_2
Xtrim3 tin3 0 0 vddd vddd trim3 sky130_fd_sc_hd__inv_2
Xtrim2 tin2 0 0 vddd vddd trim2 sky130_fd_sc_hd__inv_2
Xtrim1 tin1 0 0 vddd vddd trim1 sky130_fd_sc_hd__inv_2
Xtrim0 tin0 0 0 vddd vddd trim0 sky130_fd_sc_hd__inv_2

Xpump vdda 0 up upb dn dnb iref trim4 trim3 trim2 trim1 trim0 low low low vmid out c1top cmp pump
Xfilter 0 out c1top filter
Xcmpload cmp 0 0 vddd vddd cmpn sky130_fd_sc_hd__inv_2

Vout hold 0 0.85
Rhold hold out 100

.control
set num_threads=1
foreach vo 0.45 0.85 1.25
  alter @vout[dc] = $vo
  op
  let ucvsd = v(xpump.ps) - v(xpump.pu)
  let ucsat = abs(@m.xpump.xmuc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let dcvds = v(xpump.nd) - v(xpump.ns)
  let dcsat = abs(@m.xpump.xmdc.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let upvsd = v(vdda) - v(xpump.ps)
  let upsat = abs(@m.xpump.xmup.msky130_fd_pr__pfet_01v8[vdsat])
  let dnvds = v(xpump.ns)
  let dnsat = abs(@m.xpump.xmdn.msky130_fd_pr__nfet_01v8[vdsat])
  let iuc = @m.xpump.xmuc.msky130_fd_pr__pfet_01v8_lvt[id]
  let idc = @m.xpump.xmdc.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "at $vo V: ps $&v(xpump.ps) pu $&v(xpump.pu) nd $&v(xpump.nd) ns $&v(xpump.ns) dummy $&v(xpump.dummy) core $&v(xpump.core)"
  echo "at $vo V: UP cascode vsd $&ucvsd vdsat $&ucsat id $&iuc; UP source vsd $&upvsd vdsat $&upsat"
  echo "at $vo V: DN cascode vds $&dcvds vdsat $&dcsat id $&idc; DN sink vds $&dnvds vdsat $&dnsat"
  destroy all
end
.endc
.end
```
