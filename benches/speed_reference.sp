Speed reference, a ring of 31 inverters
* CI prints its CPU in units of this deck's CPU (scripts/ci_speed.py). Keep the deck unchanged,
* because any change to it changes the unit.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Supply
vdd vdd 0 1.8

* Ring of 31 inverters
x1 n0 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_1
x2 n1 0 0 vdd vdd n2 sky130_fd_sc_hd__inv_1
x3 n2 0 0 vdd vdd n3 sky130_fd_sc_hd__inv_1
x4 n3 0 0 vdd vdd n4 sky130_fd_sc_hd__inv_1
x5 n4 0 0 vdd vdd n5 sky130_fd_sc_hd__inv_1
x6 n5 0 0 vdd vdd n6 sky130_fd_sc_hd__inv_1
x7 n6 0 0 vdd vdd n7 sky130_fd_sc_hd__inv_1
x8 n7 0 0 vdd vdd n8 sky130_fd_sc_hd__inv_1
x9 n8 0 0 vdd vdd n9 sky130_fd_sc_hd__inv_1
x10 n9 0 0 vdd vdd n10 sky130_fd_sc_hd__inv_1
x11 n10 0 0 vdd vdd n11 sky130_fd_sc_hd__inv_1
x12 n11 0 0 vdd vdd n12 sky130_fd_sc_hd__inv_1
x13 n12 0 0 vdd vdd n13 sky130_fd_sc_hd__inv_1
x14 n13 0 0 vdd vdd n14 sky130_fd_sc_hd__inv_1
x15 n14 0 0 vdd vdd n15 sky130_fd_sc_hd__inv_1
x16 n15 0 0 vdd vdd n16 sky130_fd_sc_hd__inv_1
x17 n16 0 0 vdd vdd n17 sky130_fd_sc_hd__inv_1
x18 n17 0 0 vdd vdd n18 sky130_fd_sc_hd__inv_1
x19 n18 0 0 vdd vdd n19 sky130_fd_sc_hd__inv_1
x20 n19 0 0 vdd vdd n20 sky130_fd_sc_hd__inv_1
x21 n20 0 0 vdd vdd n21 sky130_fd_sc_hd__inv_1
x22 n21 0 0 vdd vdd n22 sky130_fd_sc_hd__inv_1
x23 n22 0 0 vdd vdd n23 sky130_fd_sc_hd__inv_1
x24 n23 0 0 vdd vdd n24 sky130_fd_sc_hd__inv_1
x25 n24 0 0 vdd vdd n25 sky130_fd_sc_hd__inv_1
x26 n25 0 0 vdd vdd n26 sky130_fd_sc_hd__inv_1
x27 n26 0 0 vdd vdd n27 sky130_fd_sc_hd__inv_1
x28 n27 0 0 vdd vdd n28 sky130_fd_sc_hd__inv_1
x29 n28 0 0 vdd vdd n29 sky130_fd_sc_hd__inv_1
x30 n29 0 0 vdd vdd n30 sky130_fd_sc_hd__inv_1
x31 n30 0 0 vdd vdd n0 sky130_fd_sc_hd__inv_1

* Start one node low
.ic v(n0)=0

.control
set num_threads=1
option method=trap
tran 1p 200n 0 5p

* Measure one period after the start
meas tran period trig v(n0) val=0.9 rise=10 targ v(n0) val=0.9 rise=11
let period_ps = period*1e12
echo "ring_period_ps = $&period_ps"
.endc

.end
