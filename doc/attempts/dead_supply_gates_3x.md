# Dead time against the supply: reset path's gates three times as wide

Third of three attempts at R6's budget of 5 %/V on the dead time (row dead_supply). The same gates as in the second attempt were made three times as wide, at L 0.15, all else as drawn in commit b356aaf.

Run: `signoff sim signoff/thermo.toml deadtime --corner ss_rc_low,tt --samples 0 --schematic`, 2026-12-23.

| Corner | dead_pct_per_v, as drawn | dead_pct_per_v, this attempt | dead_pct, this attempt |
|---|---|---|---|
| ss_rc_low | 9.54 | 10.04 | 4.22 |
| tt | 7.43 | 5.77 | 3.44 |

Better at tt, worse at ss_rc_low: the wider gates load the stages before them, so their own speed-up is lost at the slow corner.
