# gerant-thermo

A temperature-to-digital sensor macro on SKY130 (sky130A) for a sub-GHz radio, whose firmware reads it to compensate the crystal reference. A cascoded beta-multiplier cell makes a current that follows the mobility of nfet_01v8. A cascoded PMOS mirror copies it into a 2 pF MIM capacitor, which ramps up to VREF (0.6 V from the bench) and is then discharged by a comparator and a one-shot. The oscillator runs at 1.86 MHz at 27 C on the typical corner and rises by about 0.37 %/C. A SystemVerilog counter counts its cycles during 2^16 cycles of the 16 MHz reference (4.096 ms), so COUNT follows temperature.

```
 VDD  VREF                                                CLK RST_N START TEST_SHORT
  |    |                                                   |    |     |      |
  |  +-+------------------ core (cells/core.sp) ---------+ +----+-----+------+------+
  +->| bias --VBP,VBPC--> mirror --RAMP--> comparator -> | |  thermo_counter       |
     |  |  \--VBP2 (second leg) ---------------^   |     | |  (rtl/, d_cosim in   |
     |  |                         reset switch <- oneshot -+-->  the whole bench)  |--> COUNT, DONE, ERR
     |  start-up, IFORCE select                          | +----------------------+
     +--^------------------------------------------------+
        IFORCE, TEST_IFORCE     ring (cells/ring.sp): OSC --> outbuf --> OSC_OUT (TEST_OSC)
```

The circuits are hand-written SPICE subcircuits in cells/, one block a file, with the reason for each size beside the device. The core (bias with start-up and leak, mirror, and oscillator with comparator, one-shot, switch and ramp capacitor) is drawn by layout/core.py and every bench simulates its extraction. The ring around it (output buffer, IFORCE switch, VDD and VREF decoupling) is not drawn and stays a schematic. The counter is rtl/thermo_counter.sv, and the benches in benches/ are plain ngspice decks.

## Results

The figures below come from one `.ci/run` on a clean clone of the project on 2026-12-23, that is `signoff run signoff/core.toml` and `signoff run signoff/thermo.toml`. Every transistor row of the macro runs on the extracted core with the ring as a schematic. signoff's tables mark these rows "schematic", and each run's cells.spice holds the core as extracted by Magic beside the ring's schematic. The noise bench is the exception: its .noise analyses use separate schematic instances of bias, mirror and comparator, because capacitance-only parasitics do not move noise below 1 MHz, and only its oscillator runs use the extracted core. Corners are tt (1.8 V, 27 C), ss with high R and C (1.62 V, -40 C), ff with low R and C (1.98 V, 85 C) and fs (1.62 V, 85 C), which the project added after a crossing run; rows marked 27 C set that temperature at each corner's process and supply.

| Row | Limit | tt | ss | ff | fs | Source | Status |
|---|---|---|---|---|---|---|---|
| f27, MHz at 27 C | 1.0 to 4.0 | 1.855 | 1.340 | 2.756 | 1.851 | extracted core | met |
| f27_mismatch, 20 fixed-seed samples at tt, MHz | 1.0 to 4.0 | 1.742 to 1.900 | | | | extracted core | met |
| slope, %/C | at least 0.20 | 0.372 | 0.353 | 0.402 | 0.379 | extracted core | met |
| residual, C | within 2.0 (stretch 1.0) | 0.08 | 0.77 | 1.21 | 0.54 | extracted core | met; stretch missed at ff |
| residual_fs, C, at 1.62 / 1.98 V (own row) | within 2.0 | | | | 0.54 / 0.47 | extracted core | met |
| supply, %/V at 27 C | at most 1.0 | 0.67 | 0.74 | 0.79 | 0.68 | extracted core | met |
| noise, C rms (estimate from .noise) | at most 0.035 (stretch 0.02) | 0.0121 | 0.0103 | | | schematic blocks | met, stretch met |
| noise_total, C rms (model) | at most 0.05 | | | | | | pending: no model yet |
| startup_bias, us, ramp 1 us / 100 us | at most 20 | 9.5 / 0 | 9.7 / 0 | 10.0 / 0 | 11.1 / 0 | extracted core | met |
| startup_edge, us, ramp 1 us / 100 us | at most 50 | 7.3 / 0 | 6.6 / 0 | 7.6 / 0 | 7.9 / 0 | extracted core | met |
| idd, uA | at most 28 | 19.0 | | | | extracted core | met |
| proof_typical and proof, counts | within 1 | 0.33 | 0.27 | 0.50 | 0.10 | extracted core, counter in d_cosim | met |
| model_f27, % | within 2 | | | | | | pending: no model yet |
| logic_bench and logic_reset | 0 and 0 | 0 and 0 | | | | Icarus | met |
| flow_routed, flow_setup, flow_hold | 0, 0 ns, 0 ns | | | | | | pending: no flow yet |

The curvature constant c = 8.15944e-5 per C in benches/curvature.txt is written by `make curvature` from the tempco bench at tt on the extracted core. A start-up time of 0 means that the bias or the oscillator had settled before the supply ramp reached 1.62 V. The project's own rows hold the IFORCE mode and the dead time, in the same run:

| Row | Limit | tt | ss | ff | fs |
|---|---|---|---|---|---|
| iforce_low, MHz with 1 uA forced | 0.6 to 1.0 | 0.750 | 0.672 | 0.841 | 0.742 |
| iforce_high, MHz with 5 uA forced | 3.0 to 5.0 | 3.624 | 3.265 | 4.055 | 3.594 |
| iforce_return, % after TEST_IFORCE falls | at most 0.1 | 0.042 | 0.026 | 0.022 | 0.014 |
| iforce_pin, V, lowest IFORCE pin | at least -0.1 | -0.002 | -0.002 | -0.002 | -0.003 |
| dead_share, % of the period, 2.5 uA forced, 27 C | at most 6 | 5.45 | 5.45 | 5.38 | 5.27 |

The drawn core alone (`signoff run signoff/core.toml`, same run) ends SIGNOFF PASS:

| Item | Limit | Result |
|---|---|---|
| f27_core, MHz at 27 C, core with its next stage's load | 1.0 to 4.0 | 1.855, 1.340 and 2.756 at tt, ss and ff |
| DRC, kit's KLayout deck and Magic's full rules | no violation | no violation |
| LVS | match | 93 devices and 6 ports match |
| core.area_um2 (reported only) | | 24,221 um^2 (245.6 by 98.6 um) |
| core.wiring_fF (reported only) | | 1,295 fF |

Three planted faults are caught in that run. short_resistor_strips (the bias resistor drawn with 36 um strips instead of 63 um) fails f27_core at ff with 8.53 MHz, startup_tied_off (start-up gates wired to VSS in the netlist and the layout) fails startup_bias with 85 to 103 us, and counter_early_capture fails logic_bench with 166 failed checks.

![Frequency and residual over temperature](doc/tempco.png) ![Start-up at tt](doc/startup.png)

The two plots are made by `make plots` from fresh tempco runs at every corner and a start-up run at tt, on the extracted core.

What is not built yet stands in signoff/pending: the real-number model, the conversion block (its arithmetic is fixed on the page Conversion and trim words), the counter's stock flow, the datasheet, the fault that must move a model figure, and an oscillator outage inside one window, which no handshake of the counter can see yet. The review findings and the run that covers each are in the Design review, and the failures met on the way are in Design failures, both under doc/.

## Drawn core

![Layout of the core](doc/core_layout.png)

layout/core.py draws the core flat with klayout.db into build/gds/core.gds. Devices are drawn from the kit's layers, in rows of fingers under horizontal poly bands, with metal 1 stubs to metal 2 tracks in the channels between the rows and metal 1 risers beside and between the rows. From the bottom up the rows are the bias resistor and the start-up leak, the nfet pair, the bias nfets beside the one-shot's nfets, the bias PMOS row beside the comparator and the one-shot's pfets, and the cascodes beside the second leg's current sources. VDD and VSS run as rails at both sides. The three MIM capacitors sit over the bias and mirror, which use no metal above metal 2.

| Group | As drawn |
|---|---|
| nfet pair | one row of 15 units of W 7.5 L 15 and a dummy at each end; the narrow string's units at positions 3, 8 and 13 of 15, each level of the wide strings on the row's centre |
| bias PMOS pair and mirror output | A B C C B A, each device two fingers of W 9 L 9, a dummy at each end; the cascodes above them in the same order |
| bias resistor | four res_high_po strips of W 1.41 L 63 between two dummy strips, joined in series on metal 1 |
| start-up leak | one res_xhigh_po device folded into four strips, extracted as L 340.23 um |
| comparator input pair | two fingers each, A B B A, in its own n-well tied to TAIL, its nfet loads beside it |
| dummies | own poly, tied to their supply like their diffusion, so LVS drops them |

Every port (VDD, VSS, VREF, TEST_IFORCE, VBP, OSC) is labelled on metal in the top cell, and so are ramp and xbias_vr, so that a run on a layout that no longer matches its schematic still finds the nets that the benches probe. `make layout-picture` draws doc/core_layout.png from the GDS. Magic adds a capacitance of about 0.75 fF per um of capm edge between the MIM plates, 97 fF on the ramp capacitor, which lowers f27 by about 5% against the schematic.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 (with d_cosim), Icarus Verilog, GNU make, Python 3 with NumPy, and the Python in `$PYTHON_EXE`, which has KLayout's module. matplotlib is needed by `make plots` only. The process kit is sky130A under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the whole run of signoff/thermo.toml ends SIGNOFF OPEN.

Two commands do the work on a fresh machine:

```
make proof    # whole circuit at tt with the counter in d_cosim: prints COUNT and the pin frequency
make test     # unit tests, the counter's testbench, then signoff on signoff/core.toml and signoff/thermo.toml
```

`make test` is what CI runs (.ci/run). The run above took 1,001 s (16.7 minutes) on 8 cores. Other targets are `make gds` and `make layout-picture` for the drawn core, `make curvature`, which writes benches/curvature.txt from the tempco bench at tt, `make plots`, and the review runs that are too long or too special for CI: `make review`, `make crossings` and `make mismatch`, whose results are in the Design review.

## Files

| Path | Contents |
|---|---|
| cells/ | bias, mirror, comparator, oneshot, osc, core, outbuf, ring and thermo subcircuits |
| layout/ | core.py, which draws the core, and picture.py, which draws a PNG of a GDS |
| rtl/ | the counter and its d_cosim wrapper |
| benches/ | ngspice benches, measure.py (start-up and temperature figures), allan.py (noise), curvature.txt (generated) |
| benches/review/ | review runs outside CI: review.toml and crossings.toml with their decks |
| signoff/ | the locked limits, thermo.toml, core.toml and the pending list |
| tests/ | unit tests, the logic testbench, the d_cosim smoke deck and the planted faults |
| doc/ | design review, failures, the conversion arithmetic, and the plots with their generator |
