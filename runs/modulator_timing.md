# Modulator timing at 125 MHz

The specification asks the modulator to close timing at 125 MHz (8.0 ns). The OpenROAD flow of the
logic is not built, so these are estimates before placement. Yosys reads the RTL with `read_slang`
and synthesises it flat with the stock flow's Kogge-Stone carry map
(`synth -flatten -extra-map $FLOW_HOME/platforms/common/lcu_kogge_stone.v`). Flip-flops are mapped
with `dfflibmap`, and the logic with `abc -D 8000`, either with Yosys's default script or with the
stock flow's `abc_speed.script` (which buffers and resizes), on each sky130_fd_sc_hd Liberty file.
OpenSTA then times the netlist with an ideal clock, zero input and output delay and 10 fF on each
output. There is no wire load, no placement and no 5 % derate, so a routed result will differ. Each
figure is the worst setup slack in ns, with the speed script first and the default script after the
slash.

| # | RTL | tt 25 C 1.80 V | ss 100 C 1.60 V | ss −40 C 1.76 V | ff −40 C 1.95 V |
|---|---|---|---|---|---|
| 1 | plain form, three stages in one cycle (the RTL before the stage-1 correction) | +1.66 / −1.94 | −4.47 / −12.56 | −2.43 / −9.26 | +4.13 / +2.27 |
| 2 | corrected stage 1, three stages in one cycle (commit 0f97d01) | +0.17 / −3.56 | −7.38 / −16.05 | −4.85 / −11.93 | +3.31 / +1.40 |
| 3 | stages 2 and 3 one and two cycles behind stage 1, each stored error kept apart from its term (commit 99e2522) | +2.17 / +1.76 | −3.30 / −5.09 | −1.85 / −2.61 | +4.55 / +4.29 |
| 4 | as 3, with each term kept as a value and a carry so that no negation ripples in the cycle | not run / +1.38 | not run / −5.58 | not run / −3.23 | not run / +4.14 |
| 5 | as 3, with the fraction less the returned term registered a cycle ahead, so that stage 1 adds three operands (adopted) | +3.32 / +1.51 | −1.36 / −5.18 | +0.17 / −2.80 | +4.88 / +4.22 |
| 6 | as 5, with each term kept as a value and a carry | +3.07 / not run | −1.51 / not run | −0.76 / not run | +4.86 / not run |

In forms 1 and 2 the worst path runs through the three chained accumulators and the scaling of stage
3. In forms 3 to 6 it is each stage's own loop: the stored error through the sum and the scaling
term back into the term register. In form 5 with the speed script, the worst endpoints at ss 100 C
1.60 V are P[3] (−1.36 ns, from stage 3's carry through the output sum), then the terms of stage 1
(−1.30 ns) and stage 2 (−1.23 ns). The loops of stages 1 to 3 are the arithmetic that the
specification's form prescribes (each stored error scaled and added back in the next cycle), so they
cannot be pipelined further without changing the sequence. Form 5 meets 8.0 ns at tt, at ff and at
ss −40 C 1.76 V with the speed script, and misses at ss 100 C 1.60 V by 1.36 ns. The kit has no slow
library at the specification's lowest supply of 1.71 V, so the corner that the flow uses decides the
slow figure.
