* CML 2/3 cell
.subckt div_cml23 vddd vss ib inp inn modin p modout out

* Bias mirror
Xmb ib ib vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.74 V at 20 uA leaves the tails 0.2 V at ss

* Input coupling
* Couple the tank through MIM onto vck, because clock pairs at the tank's vdda level leave the tails no headroom
Xccp inp ckp sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF, four clock gates take about 40 fF
Xccn inn ckn sky130_fd_pr__cap_mim_m3_1 w=9 l=9 $ 160 fF, four clock gates take about 40 fF
Xrbp vck ckp vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20k, corner near 50 MHz
Xrbn vck ckn vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20k, corner near 50 MHz
Xrvt vddd vck vss sky130_fd_pr__res_high_po w=0.35 l=35 $ vck near 0.6 vddd, 20 uA
Xrvb vck vss vss sky130_fd_pr__res_high_po w=0.35 l=55 $ vck near 0.6 vddd, 20 uA
Xcvck vck vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF against clock feedthrough
cw_ckp ckp vss 4f
cw_ckn ckn vss 4f

* Logic reference
* The latch inputs are single-ended against vref, so each gate needs one level of stacking only
Xmrf vref ib vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.25 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 30 uA, an eighth of a latch tail
Xrref vddd vref vss sky130_fd_pr__res_high_po w=0.69 l=17.8 $ four loads at an eighth of the tail put vref mid-swing
Xcref vref vddd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ holds vref against gate kicks

* X master, nor of X and Z
Xmtxm txm ib vss vss sky130_fd_pr__nfet_01v8 W=50 L=0.25 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 250 uA, 0.7 V swing over the loads
Xmcsxm sxm ckn txm vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ steers fully on the 0.4 V coupled clock
Xmchxm hxm ckp txm vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ steers fully on the 0.4 V coupled clock
Xmlxm0 mxp xp sxm vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, to load the slave outputs lightly
Xmlxm1 mxp zp sxm vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, to load the slave outputs lightly
Xmlxm2 mxn vref sxm vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ wider than both inputs together, so two low inputs lose to vref
Xmhpxm mxp mxn hxm vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W=2 lost the level in hold and locked up
Xmhnxm mxn mxp hxm vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W=2 lost the level in hold and locked up
Xrpxm vddd mxp vss sky130_fd_pr__res_high_po w=0.69 l=3.6 $ 2.2k, wide swing for the single-ended logic
Xrnxm vddd mxn vss sky130_fd_pr__res_high_po w=0.69 l=3.6 $ 2.2k, wide swing for the single-ended logic
cw_xmp mxp vss 2f
cw_xmn mxn vss 2f

* X slave
Xmtxs txs ib vss vss sky130_fd_pr__nfet_01v8 W=50 L=0.25 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 250 uA, 0.7 V swing over the loads
Xmcsxs sxs ckp txs vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ steers fully on the 0.4 V coupled clock
Xmchxs hxs ckn txs vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ steers fully on the 0.4 V coupled clock
Xmlxs0 xn mxp sxs vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, to load the slave outputs lightly
Xmlxs1 xp mxn sxs vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, to load the slave outputs lightly
Xmhpxs xp xn hxs vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W=2 lost the level in hold and locked up
Xmhnxs xn xp hxs vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W=2 lost the level in hold and locked up
Xrpxs vddd xp vss sky130_fd_pr__res_high_po w=0.69 l=3.6 $ 2.2k, wide swing for the single-ended logic
Xrnxs vddd xn vss sky130_fd_pr__res_high_po w=0.69 l=3.6 $ 2.2k, wide swing for the single-ended logic
cw_xsp xp vss 2f
cw_xsn xn vss 2f

* Z master, X and modin and p
Xmtzm tzm ib vss vss sky130_fd_pr__nfet_01v8 W=50 L=0.25 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 250 uA, 0.7 V swing over the loads
Xmcszm szm ckn tzm vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ steers fully on the 0.4 V coupled clock
Xmchzm hzm ckp tzm vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ steers fully on the 0.4 V coupled clock
Xmlzm0 mzp xn szm vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, to load the slave outputs lightly
Xmlzm1 mzp nmp szm vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, to load the slave outputs lightly
Xmlzm2 mzn vref szm vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=2 ad=1.087 as=2.175 pd=8.08 ps=16.16 $ wider than both inputs together, so two low inputs lose to vref
Xmhpzm mzp mzn hzm vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W=2 lost the level in hold and locked up
Xmhnzm mzn mzp hzm vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W=2 lost the level in hold and locked up
Xrpzm vddd mzp vss sky130_fd_pr__res_high_po w=0.69 l=3.6 $ 2.2k, wide swing for the single-ended logic
Xrnzm vddd mzn vss sky130_fd_pr__res_high_po w=0.69 l=3.6 $ 2.2k, wide swing for the single-ended logic
cw_zmp mzp vss 2f
cw_zmn mzn vss 2f

* Z slave
Xmtzs tzs ib vss vss sky130_fd_pr__nfet_01v8 W=50 L=0.25 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ 250 uA, 0.7 V swing over the loads
Xmcszs szs ckp tzs vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ steers fully on the 0.4 V coupled clock
Xmchzs hzs ckn tzs vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ steers fully on the 0.4 V coupled clock
Xmlzs0 zn mzp szs vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, to load the slave outputs lightly
Xmlzs1 zp mzn szs vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ small, to load the slave outputs lightly
Xmhpzs zp zn hzs vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W=2 lost the level in hold and locked up
Xmhnzs zn zp hzs vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W=2 lost the level in hold and locked up
Xrpzs vddd zp vss sky130_fd_pr__res_high_po w=0.69 l=3.6 $ 2.2k, wide swing for the single-ended logic
Xrnzs vddd zn vss sky130_fd_pr__res_high_po w=0.69 l=3.6 $ 2.2k, wide swing for the single-ended logic
cw_zsp zp vss 2f
cw_zsn zn vss 2f

* Swallow request, minimum devices as modin and p are slow
Xmnap nmp modin vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmnbp nmp p vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmnan nmp modin na vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmnbn na p vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CML to CMOS
Xmct ct ib vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.25 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 200 uA
Xmcp cd xp ct vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ W=4 left ca stuck low
Xmcn ca xn ct vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ W=4 left ca stuck low
Xmcd cd cd vddd vddd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W=2 dropped cd to 0.6 V
Xmcm ca cd vddd vddd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ W=2 dropped cd to 0.6 V
Xmi1n cb ca vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on ca
Xmi1p cb ca vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on ca
Xmi2n out cb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives two TSPC clocks and an inverter
Xmi2p out cb vddd vddd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives two TSPC clocks and an inverter
cw_out out vss 3f

* Modulus output, minimum devices as it is unloaded in the chain
Xmmap nmo modin vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmmbp nmo out vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmman nmo modin ma vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmmbn ma out vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmmon modout nmo vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xmmop modout nmo vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends div_cml23
