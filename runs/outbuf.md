# Output buffer bench CPU

Figures from the outbuf bench (`signoff sim signoff/synth.toml outbuf --corner C -j 1 --samples N`) on the schematic. CPU is the `user` time of the command, one thread.

The CPU table of the CI run of c97de85 estimated the bench at about one minute a mismatch sample. Measured, it is far less: 9.2 s for the nominal run at ss, 16.2 s for two mismatch samples at ss (about 8 s a sample with the command's own start), and in the CI run of c97de85 each of the ten ss samples took 8 s from deck to log. The bench already meets its budget of 0.5 minutes a sample.

A cheaper form was tried and dropped, because it moved the row's figure:

| Form | Corner | duty_pct | duty_pct_2g4 | duty_pct_0v3 | duty_pct_0v8 | rise_ps | fall_ps | idd_ma | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 200 steps a cycle, 16 settling cycles (kept) | tt | 50.388 | 50.442 | 50.496 | 50.385 | 46.61 | 32.87 | 2.0847 | 10.1 |
| 100 steps a cycle, 10 settling cycles | tt | 50.355 | 50.415 | 50.464 | 50.353 | 46.69 | 32.96 | 2.0865 | 5.4 |
| 200 steps a cycle, 16 settling cycles (kept) | ss | 49.892 | 49.953 | 49.989 | 49.833 | 55.08 | 43.46 | 2.0261 | 9.2 |
| 100 steps a cycle, 10 settling cycles | ss | 49.826 | 49.892 | 49.934 | 49.752 | 55.11 | 43.59 | 2.0268 | 5.7 |

The duty cycle moved by up to 0.08 points, a fifth of its mismatch sigma at ss, for about 4 s a sample.

The unchanged bench at the end of this work: 8.6 s at tt and 8.9 s at ff for the nominal run, and 77.3 s for ten mismatch samples at ss (`--samples 10`), where the duty cycle ran from 49.45 to 50.58 % and the row held.
