# gerant-thermo

A temperature-to-digital sensor macro on SKY130 (sky130A) for a sub-GHz radio, whose firmware reads it to compensate the crystal reference. A cascoded beta-multiplier cell makes a current that follows the mobility of nfet_01v8. A cascoded PMOS mirror copies it into a 2 pF MIM capacitor, which ramps up to VREF (0.6 V from the bench) and is then discharged by a comparator and a one-shot. The oscillator runs at 1.86 MHz at 27 C on the typical corner and rises by about 0.37 %/C. A SystemVerilog counter counts its cycles during 2^16 cycles of the 16 MHz reference (4.096 ms), so COUNT follows temperature, and a conversion block turns COUNT into a trimmed temperature TEMP. doc/datasheet.md describes the macro for its users.

```
 VDD  VREF                                                CLK RST_N START TEST_SHORT
  |    |                                                   |    |     |      |
  |  +-+------------------ core (cells/core.sp) ---------+ +----+-----+------+------+
  +->| bias --VBP,VBPC--> mirror --RAMP--> comparator -> | |  thermo_counter       |
     |  |  \--VBP2 (second leg) ---------------^   |     | |  thermo_convert       |
     |  |                         reset switch <- oneshot -+-->  (thermo_digital)   |--> COUNT, DONE, ERR, TEMP
     |  start-up, IFORCE select                          | +----------------------+
     +--^------------------------------------------------+
        IFORCE, TEST_IFORCE     ring (cells/ring.sp): OSC --> outbuf --> OSC_OUT (TEST_OSC)
```

The circuits are hand-written SPICE subcircuits in cells/, one block a file, with the reason for each size beside the device. The core (bias with start-up and leak, mirror, and oscillator with comparator, one-shot, switch and ramp capacitor) is drawn by layout/core.py and every bench simulates its extraction. The ring around it (output buffer, IFORCE switch, VDD and VREF decoupling) is not drawn and stays a schematic. The logic is rtl/thermo_digital.sv, which holds the counter (rtl/thermo_counter.sv) and the conversion block (rtl/thermo_convert.sv), and the stock OpenROAD flow takes it to a routed GDS through flow/run.sh. model/thermo_model.sv is a real-number model of sensor, oscillator and counter for chip simulations. The benches in benches/ are plain ngspice decks that read the macro's pins and loads from one include, benches/macro.inc, except the model bench, which is one command (benches/model/run.py).

## Results

The figures below come from one `.ci/run` on a clean clone of the project at commit 49fc7f9 on 2026-12-23, that is `signoff run signoff/core.toml` and `signoff run signoff/thermo.toml`. Every transistor row of the macro runs on the extracted core with the ring as a schematic. signoff's tables mark these rows "schematic", and each run's cells.spice holds the core as extracted by Magic beside the ring's schematic. The noise bench is the exception: its .noise analyses use separate schematic instances of bias, mirror and comparator, because capacitance-only parasitics do not move noise below 1 MHz, and only its oscillator runs use the extracted core. Corners are tt (1.8 V, 27 C), ss with high R and C (1.62 V, -40 C), ff with low R and C (1.98 V, 85 C) and fs (1.62 V, 85 C), which the project added after a crossing run; rows marked 27 C set that temperature at each corner's process and supply.

| Row | Limit | tt | ss | ff | fs | Source | Status |
|---|---|---|---|---|---|---|---|
| f27, MHz at 27 C | 1.0 to 4.0 | 1.855 | 1.340 | 2.756 | 1.851 | extracted core | met |
| f27_mismatch, 20 fixed-seed samples at tt, MHz | 1.0 to 4.0 | 1.742 to 1.900 | | | | extracted core | met |
| slope, %/C | at least 0.20 | 0.372 | 0.353 | 0.402 | 0.379 | extracted core | met |
| residual, C | within 2.0 (stretch 1.0) | 0.08 | 0.77 | 1.21 | 0.54 | extracted core | met; stretch missed at ff |
| residual_fs, C, at 1.62 / 1.98 V (own row) | within 2.0 | | | | 0.54 / 0.47 | extracted core | met |
| supply, %/V at 27 C | at most 1.0 | 0.67 | 0.74 | 0.79 | 0.68 | extracted core | met |
| noise, C rms (estimate from .noise) | at most 0.035 (stretch 0.02) | 0.0121 | 0.0103 | | | schematic blocks | met, stretch met |
| noise_total, C rms, 200 full-window conversions | at most 0.05 | 0.0184 | 0.0258 | | | model | met |
| startup_bias, us, ramp 1 us / 100 us | at most 20 | 9.5 / 0 | 9.7 / 0 | 10.0 / 0 | 11.1 / 0 | extracted core | met |
| startup_edge, us, ramp 1 us / 100 us | at most 50 | 7.3 / 0 | 6.6 / 0 | 7.6 / 0 | 7.9 / 0 | extracted core | met |
| idd, uA | at most 28 | 19.0 | | | | extracted core | met |
| proof_typical and proof, counts | within 1 | 0.33 | 0.27 | 0.50 | 0.10 | extracted core, counter in d_cosim | met |
| model_f27, % | within 2 | 0.43 | 0.45 | 0.45 | 0.47 | model against extracted core | met |
| model_slope, % of the chord slope (own row) | within 2 | 0.21 | 0.24 | 0.19 | 0.29 | model against extracted core | met |
| logic_bench and logic_reset | 0 and 0 | 0 and 0 | | | | Icarus, counter and thermo_digital | met |
| flow_routed, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 38.87, 0.084 | | | | stock OpenROAD flow, slow and fast corners | met |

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

Four planted faults are caught in that run. short_resistor_strips (the bias resistor drawn with 36 um strips instead of 63 um) fails f27_core at ff with 8.53 MHz, startup_tied_off (start-up gates wired to VSS in the netlist and the layout) fails startup_bias with 85 to 103 us, comparator_load_minimum (the comparator's mirror load netlisted and drawn as minimum devices) fails noise_total with 0.064 C rms at tt and 0.050 C rms at ss, and counter_early_capture fails logic_bench with 169 failed checks.

![Frequency and residual over temperature](doc/tempco.png) ![Start-up at tt](doc/startup.png)

The plots are made by `make plots` from fresh runs on the extracted core, and the datasheet shows the others.

## Model

The model bench (benches/model/run.py) is one command at each corner. It runs the ramp current of bias and mirror at seven temperatures, the oscillator in IFORCE mode at -40, 27 and 85 C with the current that the bias gives there, and the noise deck with benches/allan.py in its own folder. It fits one parameter set, runs the whole transistor oscillator in normal mode at the same three temperatures, and runs model/thermo_model.sv in Icarus. The model's current is quadratic in temperature, its frequency is f = I / (C VREF + Q_dead) with the dead time as a charge, and each window draws a fractional frequency error from the corner's Allan deviation. The model bench prints model.f27_error_pct, model.slope_error_pct and model.noise_c_rms, the rms error of 200 full-window conversions at the corner's temperature. model/thermo_model_corners.svh holds the four parameter sets for chip simulations and is written by benches/model/params.py.

Longer records run on the model through the conversion block, outside CI: `make model-runs` then `make model-conversions` (1000 conversions at 27 C, tt and ss) and `make model-sweep` (one conversion at every degree from -40 to 85 C, tt, ss and ff, with the tester's trim and the committed curvature). The datasheet records their results and the run that made them. The largest error of the sweeps is 1.32 C, at ff.

## Logic

rtl/thermo_digital.sv holds the window counter and the conversion block of the page Conversion and trim words (doc/conversion.md). The counter has a rate watchdog that ends a window with ERR when the oscillator makes no progress for 30 CLK cycles (1.875 us), so an outage of 2 us or more inside a window no longer gives a short count. A shorter outage is not seen and can cost up to about 4 counts at 2 MHz. The logic testbenches (tests/logic/) derive both trim words from two counts as the tester does and compare TEMP with the page's equations in real numbers, within 0.52 LSB over 19,585 conversions, cover outages of 2, 10 and 100 us and restarts just before the gate falls in both window lengths, and check every output for unknown values after reset.

flow/run.sh takes thermo_digital through the kit's stock OpenROAD flow (sky130hd, $FLOW_HOME) with CORNERS = slow fast, using the ss -40 C 1.60 V and ff -40 C 1.95 V libraries, because near 1.6 V the cells are slower cold than hot and at 1.95 V fastest cold. Its SDC declares CLK (62.5 ns) and OSC (250 ns) as asynchronous clocks. After routing, flow/timing.tcl loads one corner at a time with the flow's extracted parasitics and a 5% derate on cell and net delays. The flow runs once in CI, inside the flow bench, and in the CI run above it gave 0 route violations, a worst setup slack of 38.87 ns (ss, TRIM_OFFSET into the multiplier) and a worst hold slack of 0.084 ns (ff, a removal check in the OSC domain). The die is 208.6 by 208.6 um with 1,849 standard cells, 17,928 um^2 of cell area at 44% utilisation. `make flow` runs the same script into build/flow/.

The review findings and the run that covers each are in the Design review, and the failures met on the way are in Design failures, both under doc/.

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

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 (with d_cosim), Icarus Verilog, GNU make, Python 3 with NumPy, and the Python in `$PYTHON_EXE`, which has KLayout's module. matplotlib is used by `make plots` only, which installs it with pip into the Python that runs the plots. The process kit is sky130A under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. signoff/pending is empty, so nothing of the specification is left open.

Two commands do the work on a fresh machine:

```
make proof    # whole circuit at tt with the counter in d_cosim: prints COUNT and the pin frequency
make test     # unit tests, the counter's testbench, then signoff on signoff/core.toml and signoff/thermo.toml
```

`make test` is what CI runs (.ci/run). The run above took 1,410 s (23.5 minutes) on 8 cores and ended SIGNOFF PASS for both configurations. Other targets are `make gds` and `make layout-picture` for the drawn core, `make curvature`, which writes benches/curvature.txt from the tempco bench at tt and the logic's constant from it, `make flow`, `make plots`, the model's `make model-runs`, `make model-params`, `make model-conversions` and `make model-sweep`, and the review runs that are too long or too special for CI: `make review`, `make crossings` and `make mismatch`, whose results are in the Design review.

## Files

| Path | Contents |
|---|---|
| cells/ | bias, mirror, comparator, oneshot, osc, core, outbuf, ring and thermo subcircuits |
| layout/ | core.py, which draws the core, and picture.py, which draws a PNG of a GDS |
| rtl/ | thermo_digital, the counter with its d_cosim wrapper, the conversion block, and the curvature constant (generated) |
| model/ | the real-number model and its corners' parameter sets (generated) |
| flow/ | the stock OpenROAD flow's configuration, SDC and script |
| benches/ | ngspice benches and their shared include, measure.py (start-up and temperature figures), allan.py (noise), curvature.txt (generated) |
| benches/model/ | the model bench, its decks and testbenches, and the records' script |
| benches/review/ | review runs outside CI: review.toml and crossings.toml with their decks |
| signoff/ | the locked limits, thermo.toml, core.toml and the pending list |
| tests/ | unit tests, the logic testbench, the d_cosim smoke deck and the planted faults |
| doc/ | datasheet, design review, failures, the conversion arithmetic, and the plots with their generator |
