# Dead time against the supply: width timer's sources at W 8 L 4

First of three attempts at R6's budget of 5 %/V on the dead time (row dead_supply). The one-shot's two timer sources XTS1 and XTS2 went from W 4 L 2 to W 8 L 4, for less channel-length modulation as TD rises, all else as drawn in commit b356aaf.

    XTS1 TD VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
    XTS2 TD VBP2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

Run: `signoff sim signoff/thermo.toml deadtime --corner ss_rc_low,tt --samples 0 --schematic`, 2026-12-23.

| Corner | dead_pct_per_v, as drawn | dead_pct_per_v, this attempt | dead_pct, this attempt |
|---|---|---|---|
| ss_rc_low | 9.54 | 10.40 | 4.95 |
| tt | 7.43 | 8.47 | 4.04 |

Worse at both corners, and the reset width grows, so the timer's sources are not the cause.
