# Modulator timing at 125 MHz

The specification asks the modulator to close timing at 125 MHz (8.0 ns). The OpenROAD flow of the
logic is not built, so these are estimates before placement: Yosys reads the RTL with `read_slang`,
synthesises it flat with the stock flow's Kogge-Stone carry map
(`-extra-map $FLOW_HOME/platforms/common/lcu_kogge_stone.v`), maps it with `abc -D 8000` on each
sky130_fd_sc_hd Liberty file, and OpenSTA times it with an ideal clock, zero input and output delay
and 10 fF on each output. There is no wire load, no resizing and no 5 % derate, so a routed result
will differ. Each figure is the worst setup slack in ns.

| # | RTL | tt 25 C 1.80 V | ss 100 C 1.60 V | ss −40 C 1.76 V | ff −40 C 1.95 V |
|---|---|---|---|---|---|
| 1 | plain form in one cycle (the RTL before the stage-1 correction) | −1.94 | −12.56 | −9.26 | +2.27 |
| 2 | corrected stage 1, three stages in one cycle (commit 0f97d01) | −3.56 | −16.05 | −11.93 | +1.40 |
| 3 | stages 2 and 3 one and two cycles behind stage 1, each stored error kept apart from its term (adopted) | +1.76 | −5.09 | −2.61 | +4.29 |
| 4 | as 3, with each term kept as a value and a carry so that no negation ripples in the cycle (not adopted) | +1.38 | −5.58 | −3.23 | +4.14 |

In forms 1 and 2 the worst path runs through the three chained accumulators and the scaling of stage
3. In form 3 it is stage 1's own loop: the stored error through the 23-bit sum of fraction, error,
term and the term taken back, then through the scaling term into the term register, 12.9 ns at ss
100 C 1.60 V. Form 4 adds two operands to that sum, and the wider sum cost more than the negation
saved. Form 3 meets 8.0 ns at tt and ff and misses at both slow libraries. The kit has no slow
library at the specification's lowest supply of 1.71 V, so the corner that the flow uses decides the
slow figure.
