# Corner crossings

The sign-off corners tie process, supply, temperature and passives together: ss is slow, hot, at low supply with high R and C, and ff is fast, cold, at high supply with low R and C. The crossings below pull them apart, once, outside CI. Each block's shortest bench was run at each crossing on the schematic, with the same deck, rows and limits as in CI.

| Crossing | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 | −40 | high |
| ff_hot_low | ff | 1.71 | 125 | low |
| tt_rc_high | tt | 1.80 | 27 | high |
| tt_rc_low | tt | 1.80 | 27 | low |

The crossings are corners of `runs/crossings.toml`, which includes the project's configuration and with it the locked limits, and adds only these four corners. Each run was one bench at one crossing, for example:

    signoff sim runs/crossings.toml bias --corner ss_cold,ff_hot_low,tt_rc_high,tt_rc_low -j 1 --out build/cross_bias

The outbuf bench ran with `--samples 0`, so its duty cycle is the nominal one without mismatch.
