# Modulator runs

Every figure here comes from the RTL in Icarus or from the Python model (no circuit is involved). The
comparison was run again on the pipelined RTL (stages 2 and 3 behind stage 1, the fraction less the
returned term registered ahead); the range, line and period runs were made on commit 0f97d01, whose
arithmetic is the same. The modulator runs in the corrected mode by default (tv_plain = 0) and in
the specification's plain form with tv_plain = 1. CPU is user time on one core.

## Bit-exact comparison

`python3 scripts/logic_bench.py`, also run through `signoff sim signoff/synth.toml logic`. It
compares y, P and the RTL's range flag with the model, cycle by cycle from reset, over the 31
fractions of `tests/cases/modulator_fractions.txt` at INT 24 and fraction 0 at INT 25, each in both
modes.

| Fractions (LSB of 2^−20) | Cycles each |
|---|---|
| 0, 1/512 (2048), 2060, 2101, 1/2, 1 − 2^−9, 1 − 2^−20 | 16,384 |
| 1/4 | 32,768 |
| 1, 2, 17, 128, 173, 255 (within 256 LSB of 0) | 8,192 |
| 2^20 − 256, − 128, − 97, − 17, − 2 (within 256 LSB of 1) | 8,192 |
| 512, 515 (near 1/2047), 2049, 2052 (near 4/2047), 8196, 8199 (near 16/2047), 524032, 524035 (near 1023/2047) | 8,192 |
| 1/8, near 1/3 (349525), 3/4, 7/8 | 8,192 |
| INT 25, fraction 0 | 4,096 |

| Figure | Value |
|---|---|
| modulator_samples | 679,936 over both modes |
| modulator_mismatches | 0 |
| Outputs outside −3 to +4 (RTL, RTL flag or model) | 0 |
| CPU | 0.65 to 0.86 minutes |

With the planted fault modulator_scaled_about_zero applied by `patch -p1` to a copy, the same bench
gave 434,281 mismatches in 679,936 outputs (433,973 on the RTL before the pipeline).

A 22-bit stage-1 adder was tried first, in a copy of the RTL. It gave 22 mismatches in 16,384
outputs at 1 − 2^−20 and 8 at 1 − 2·2^−20, because the stage-1 sum reaches 2^21 + 116 there. The
RTL uses 23 bits.

## Output range in the model

`python3 model/modulator.py` (3,000 fractions drawn with numpy's default generator, seed 1, and every
fraction within 1024 LSB of 0 and of 1; 65,536 cycles each from reset; both modes; 131 s of CPU).

| Fractions | Mode | y | Outputs outside −3..+4 | Stage-1 sum |
|---|---|---|---|---|
| 3,000 random | corrected | −3 to +4 | 0 | −27 to 2^21 − 93 |
| 3,000 random | plain | −3 to +4 | 0 | 100 to 2^21 − 221 |
| 2,048 within 1024 LSB of 0 and 1 | corrected | −3 to +4 | 0 | −128 to 2^21 + 116 |
| 2,048 within 1024 LSB of 0 and 1 | plain | −3 to +4 | 0 | 0 to 2^21 − 2 |

## Lines and periods with an ideal pump

`python3 model/spectrum.py F ...` over the fractions of the comparison at INT 24, each a record of
2^21 + 2^16 cycles from reset. The lines are those of the divider phase 2π·Σ(y − mean) with |H| = 1,
from 740 Hz (16 bins) to 1 MHz, 15 dB over the floor. Through the loop the in-band levels change only
by the closed-loop gain. The period is that of the output's steady end where the record shows one of
at most 2^20 cycles. Cycles count from stage 1's first cycle after reset, and the RTL's output shows
each one two cycles later. 9.6 minutes of CPU for the 62 records.

| Fraction | Corrected: worst line | Corrected: period from cycle | Plain: worst line |
|---|---|---|---|
| 0 | −62.3 dBc at 869.6 kHz | 10,235 (5 × 2047) from 12,810 | −45.1 dBc at 48.85 kHz |
| 2^−20 | no line | none | −94.4 dBc at 900.2 kHz |
| 2 | no line | none | −99.9 dBc at 566.3 kHz |
| 17 | −104.0 dBc at 389.2 kHz | none | −46.6 dBc at 1.63 kHz |
| 128 | −100.1 dBc at 378.6 kHz | none | −53.0 dBc at 36.6 kHz |
| 173 | −102.8 dBc at 276.6 kHz | none | −36.6 dBc at 1.21 kHz |
| 255 | −103.8 dBc at 73.3 kHz | none | −45.2 dBc at 24.4 kHz |
| 512 (near 1/2047) | −97.9 dBc at 390.8 kHz | none | −55.5 dBc at 97.7 kHz |
| 515 | −104.3 dBc at 195.7 kHz | none | −48.9 dBc at 48.85 kHz |
| 1/512 | no line | none | −43.7 dBc at 48.85 kHz |
| 2049 (near 4/2047) | −94.1 dBc at 781.6 kHz | none | −48.6 dBc at 48.85 kHz |
| 2052 | −103.6 dBc at 195.1 kHz | none | −50.8 dBc at 48.85 kHz |
| 2060 | −101.3 dBc at 487.5 kHz | none | −21.1 dBc at 1.02 kHz |
| 2101 | −90.8 dBc at 940.4 kHz | none | −35.0 dBc at 4.95 kHz |
| 8196 (near 16/2047) | −94.2 dBc at 732.8 kHz | none | −51.5 dBc at 48.85 kHz |
| 8199 | −104.1 dBc at 195.7 kHz | none | −55.7 dBc at 48.85 kHz |
| 1/8 | −83.3 dBc at 987.4 kHz | 163,760 (80 × 2047) from 483,523 | −38.2 dBc at 6.11 kHz |
| 1/4 | −71.5 dBc at 946.5 kHz | 16,376 (8 × 2047) from 857,539 | −42.1 dBc at 12.21 kHz |
| 349525 (near 1/3) | −98.4 dBc at 602.5 kHz | none | −46.5 dBc at 16.28 kHz |
| 524032 (near 1023/2047) | −97.3 dBc at 146.6 kHz | none | −55.7 dBc at 48.85 kHz |
| 524035 | −103.8 dBc at 146.9 kHz | none | −58.9 dBc at 5.69 kHz |
| 1/2 | −80.9 dBc at 989.3 kHz | 32,752 (16 × 2047) from 268,093 | −45.1 dBc at 24.43 kHz |
| 3/4 | −76.1 dBc at 935.4 kHz | 180,136 (88 × 2047) from 508,847 | −42.1 dBc at 12.21 kHz |
| 7/8 | −82.8 dBc at 940.4 kHz | 32,752 (16 × 2047) from 176,709 | −36.7 dBc at 6.11 kHz |
| 1 − 2^−9 | no line | none | −43.8 dBc at 48.85 kHz |
| 2^20 − 256 | −95.3 dBc at 708.4 kHz | none | −51.0 dBc at 24.43 kHz |
| 2^20 − 128 | −100.9 dBc at 378.6 kHz | none | −53.0 dBc at 36.6 kHz |
| 2^20 − 97 | −102.5 dBc at 430.4 kHz | none | −43.7 dBc at 2.59 kHz |
| 2^20 − 17 | −103.2 dBc at 438.0 kHz | none | −46.7 dBc at 1.63 kHz |
| 2^20 − 2 | no line | none | no line |
| 1 − 2^−20 | no line | none | −98.3 dBc at 664.9 kHz |

In the plain mode the only period seen was 311,144 cycles (152 × 2047) from cycle 201,725 at 1/2.
In the corrected mode every line of these fractions lies below −80 dBc except at 0, 1/4 and 3/4,
whose exact cycles put lines near the bandwidth edge. The plain mode keeps the stage-1 beats of
−21.1 dBc at 1.02 kHz (2060) and −35.0 dBc at 4.95 kHz (2101). None of these records includes a
pump mismatch or a loop transfer.
