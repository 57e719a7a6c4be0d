* Centre-tapped tank coil
.subckt coil a b ct vss

* Inductance halves
* Each half is 0.667 nH with k = 0.5, so a to b is 2.0 nH differential.
* The halves are written a to ct and ct to b, so that the coupling adds for a differential current.
la a na 0.667n
lb nb b 0.667n
kab la lb 0.5

* Winding loss
* 1.54 ohm a half gives Q 10 at 2.45 GHz and 27 C. The tc1 is copper-like metal, so Q drops about 28 % at 125 C.
ra na ct 1.54 tc1=0.0039
rb nb ct 1.54 tc1=0.0039

* Substrate and interwinding capacitance
csa a vss 60f
csb b vss 60f
csct ct vss 30f
cab a b 10f
.ends coil
