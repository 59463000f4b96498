# Dead time against the supply: reset path's gates twice as wide

Second of three attempts at R6's budget of 5 %/V on the dead time (row dead_supply). Every gate of the one-shot's reset path (XI1P and XI1N, XH1P, XH3P and XH1N, XR1P and XR1N, XC1N, XE1P and XE1N, XE2P and XE2N) was made twice as wide, at L 0.15, all else as drawn in commit b356aaf.

Run: `signoff sim signoff/thermo.toml deadtime --corner ss_rc_low,tt --samples 0 --schematic`, 2026-12-23.

| Corner | dead_pct_per_v, as drawn | dead_pct_per_v, this attempt | dead_pct, this attempt |
|---|---|---|---|
| ss_rc_low | 9.54 | 8.54 | 4.15 |
| tt | 7.43 | 6.33 | 3.38 |

About 1 %/V better, still over 5 %/V at both corners, and the one-shot has no room for the wider gates in the drawn core.
