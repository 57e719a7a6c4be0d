| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Small-signal gain (transistors, oscillator bench) | at least 10 | 10.25 | dB | ss | 10.25 | 14 | met on the schematic |
| Worst spur (model) | at most -40 | -41 | dBc | ss | -47.25 | -41 | met on the schematic |
| Supply power (transistors, loop run) | at most 30 | 12.75 | mW | tt | 12.75 | 12.75 | met on the schematic |
| Worst setup slack | at least 0 |  | ns |  |  |  | not measured |
| Static offset (transistors, pump bench) | at most 15 | 31.25 | ps | ss sample 3 | -4.5 | 31.25 | missed on the schematic |
