# gerant-thermo

A temperature-to-digital sensor macro on SKY130 (sky130A) for a sub-GHz radio, whose firmware reads it to compensate the crystal reference. A cascoded beta-multiplier cell makes a current that follows the mobility of nfet_01v8. A cascoded PMOS mirror copies it into a 2 pF MIM capacitor, which ramps up to VREF (0.6 V from the bench) and is then discharged by a comparator and a one-shot. The oscillator runs at 1.87 MHz at 27 C on the typical corner and rises by about 0.37 %/C. A SystemVerilog counter counts its cycles during 2^16 cycles of the 16 MHz reference (4.096 ms), so COUNT follows temperature, and a conversion block turns COUNT into a trimmed temperature TEMP. doc/datasheet.md describes the macro for its users.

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

The figures below come from one `.ci/run` on a clean clone of the project at commit 3361762 on 2026-12-23, that is `signoff run signoff/core.toml`, which ended SIGNOFF PASS, and `signoff run signoff/thermo.toml`, which ended SIGNOFF OPEN, because three rows fail and stand in signoff/pending: the residual and residual_fs at fs_rc_low, and dead_supply. In that run the record files of dead_supply's three attempts did not yet exist, so signoff reported the row as an error; they were added after it. Every transistor row of the macro runs on the extracted core with the ring as a schematic. signoff's tables mark these rows "schematic", and each run's cells.spice holds the core as extracted by Magic beside the ring's schematic. The noise bench is the exception: its .noise analyses use separate schematic instances of bias, mirror and comparator, because capacitance-only parasitics do not move noise below 1 MHz, and only its oscillator runs use the extracted core. Corners are tt (1.8 V, 27 C), ss with high R and C (1.62 V, -40 C), ff with low R and C (1.98 V, 85 C), and two of the project's own, chosen from the review grid (Accuracy over the crossings): fs_rc_low (fs transistors with low R and C, 1.98 V, 85 C) for the residual and ss_rc_low (ss transistors with low R and C, 1.62 V, -40 C) for the supply row. Rows marked 27 C set that temperature at each corner's process and supply.

| Row | Limit | tt | ss | ff | fs_rc_low | ss_rc_low | Source | Status |
|---|---|---|---|---|---|---|---|---|
| f27, MHz at 27 C | 1.0 to 4.0 | 1.867 | 1.348 | 2.774 | 2.843 | 2.895 | extracted core | met |
| f27_mismatch, 20 fixed-seed samples at tt, MHz | 1.0 to 4.0 | 1.773 to 1.909 | | | | | extracted core | met |
| slope, %/C | at least 0.20 | 0.374 | 0.354 | 0.405 | 0.418 | 0.401 | extracted core | met |
| residual, C, trimmed and read at the same supply | within 2.0 (stretch 1.0) | 0.06 | 0.76 | 1.40 | 2.25 | 0.26 | extracted core | missed at fs_rc_low (pending); stretch missed at ff and fs_rc_low |
| residual_fs, C, at 1.62 / 1.98 V, each trimmed and read at that supply (own row) | within 2.0 | | | | 1.27 / 2.25 | | extracted core | missed at 1.98 V (pending) |
| supply, %/V at 27 C | at most 1.0 | 0.43 | 0.51 | 0.43 | 0.72 | 0.86 | extracted core | met |
| noise, C rms, two-sample (Allan) deviation at 4.096 ms (estimate from .noise) | at most 0.035 (stretch 0.02) | 0.0120 | 0.0101 | | | | schematic blocks | met, stretch met |
| noise_total, C rms, 200 full-window conversions | at most 0.05 | 0.0327 | 0.0321 | | | | model | met |
| startup_bias, us, ramp 1 us / 100 us | at most 20 | 10.3 / 0 | 10.0 / 0 | 10.5 / 0 | 10.4 / 0 | 8.4 / 0 | extracted core | met |
| startup_edge, oscillator settled (first of eight periods within 5 % of the final), us, ramp 1 us / 100 us | at most 50 | 7.6 / 0 | 6.9 / 0 | 7.8 / 0 | 7.8 / 0 | 6.4 / 0 | extracted core | met |
| idd, uA | at most 28 | 20.1 | | | | | extracted core | met |
| proof_typical and proof, counts | within 1 | 0.13 | 0.37 | 0.01 | 0.12 | 0.18 | extracted core, counter in d_cosim | met |
| model_f27, % | within 2 | 0.006 | 0.001 | 0.009 | 0.007 | 0.005 | model against extracted core | met |
| logic_bench and logic_reset | 0 and 0 | 0 and 0 | | | | | Icarus, counter and thermo_digital | met |
| flow_routed, flow_setup, flow_hold | 0, at least 0 ns, at least 0 ns | 0, 39.29, 0.178 | | | | | stock OpenROAD flow, slow and fast corners | met |

The curvature constant c = 7.71446e-5 per C in benches/curvature.txt was written by `make curvature` from the tempco bench at tt on the drawing of this run. A start-up time of 0 means that the bias or the oscillator had settled before the supply ramp reached 1.62 V. The project's own rows, in the same run:

| Row | Limit | tt | ss | ff | fs_rc_low | ss_rc_low |
|---|---|---|---|---|---|---|
| iforce_low, MHz with 1 uA forced | 0.6 to 1.0 | 0.754 | 0.676 | 0.845 | 0.837 | 0.838 |
| iforce_high, MHz with 5 uA forced | 3.0 to 5.0 | 3.655 | 3.292 | 4.098 | 4.086 | 4.068 |
| iforce_return, % after TEST_IFORCE falls, 1 / 5 uA | at most 0.1 | 0.015 / 0.025 | 0.003 / 0.024 | 0.034 / 0.064 | 0.005 / 0.029 | 0.065 / 0.017 |
| iforce_pin, mV, lowest IFORCE pin | at least -100 | -2.0 | -2.0 | -2.0 | -2.3 | -2.0 |
| dead_share, % of the period, 2.5 uA forced, 27 C | at most 6 | 4.79 | 4.83 | 4.72 | 4.90 | 5.77 |
| dead_supply, %/V, the dead time from 1.62 to 1.98 V, 27 C | at most 5 | 6.99 | 8.89 | 5.42 | 6.04 | 9.70 |
| model_slope, % of the chord slope | within 2 | 0.026 | 0.010 | 0.024 | 0.005 | 0.003 |
| model_normal, % against the normal-mode oscillator at -40, 27, 85 C | within 0.1 | 0.014 | 0.002 | 0.012 | 0.007 | 0.006 |
| model_forced, % against 1 and 5 uA forced at 0 and 65 C | within 0.5 | 0.008 | 0.018 | 0.019 | 0.075 | 0.010 |
| model_offgrid, % against 1.5 and 2.5 uA forced at 0 and 65 C | within 0.1 | 0.010 | 0.005 | 0.021 | 0.049 | 0.007 |
| model_supply, % at 1.62 and 1.98 V, -40, 27 and 85 C | within 0.1 | 0.016 | 0.008 | 0.012 | 0.007 | 0.008 |
| model_supply_slope, %/V at -40, 27 and 85 C | within 0.1 | 0.008 | 0.017 | 0.006 | 0.005 | 0.019 |
| model_deadtime_fit, % largest error of the dead-time fit | within 0.03 | 0.001 | 0.004 | 0.006 | 0.005 | 0.004 |
| model_vdd_range, failed checks of the supply range | 0 | 0 | 0 | 0 | 0 | 0 |
| model_ramp, counts under a 1 C/ms ramp | within 1 | 0.11 | 0.03 | 0.49 | 0.07 | 0.82 |
| model_allan, % at 16 us and 4.096 ms | within 20 | 1.9 | 1.7 | 2.0 | 1.8 | 2.0 |
| flow_hold_margin, ns | at least 0.1 | 0.178 | | | | |
| flow_count_path, ns against its 62.5 ns bound | at least 0 | 60.83 | | | | |

dead_supply is R6's budget from the first review round. It is missed at every corner and stands in signoff/pending with its three recorded attempts, whose records the row lists, best figure 5.42 %/V at ff and 9.70 %/V at ss_rc_low.

The drawn core alone (`signoff run signoff/core.toml`, same run) ends SIGNOFF PASS:

| Item | Limit | Result |
|---|---|---|
| f27_core, MHz at 27 C, core with its next stage's load | 1.0 to 4.0 | 1.868, 1.349 and 2.775 at tt, ss and ff |
| DRC, kit's KLayout deck and Magic's full rules | no violation | no violation |
| LVS | match | 95 devices and 6 ports match |
| core_area (own row), um^2 | at most 12,000 | 11,768 (148.2 by 79.4 um) |
| core.wiring_fF (reported only) | | 1,137 fF |
| layout review (own rows) | see Drawn core | met |

Five planted faults are caught in that run. short_resistor_strips (the bias resistor drawn with 36 um strips instead of 63 um) fails f27_core at ff with 8.65 MHz, startup_tied_off (start-up gates wired to VSS in the netlist and the layout) fails startup_bias with 85.0 to 103.2 us, comparator_load_minimum (the comparator's mirror load netlisted and drawn as minimum devices) fails noise_total with 0.170 C rms at tt and 0.126 C rms at ss, counter_early_capture fails logic_bench with 620 failed checks, and watchdog_armed_at_ack (the rate watchdog armed at the window's acknowledge instead of the gate's rise) fails it with 20.

![Frequency and residual over temperature](doc/tempco.png) ![Start-up at tt](doc/startup.png)

The plots are made by `make plots` from fresh runs on the extracted core, and the datasheet shows the others. The committed plots come from the runs of commit 285690e and were not redrawn for the run above, so they show fs rather than fs_rc_low.

## Accuracy over the crossings

The residual's limit holds at every corner of the kit, and a corner is any crossing of process, supply and passives. `make crossings` runs the tempco bench on the extracted core at 20 of them: five processes at 1.62 and 1.98 V with low or high R and C. In its run on commit e20c181, 19 crossings are within 2.0 C. fs transistors at 1.98 V with low R and C give -2.25 C (the bow before the curvature term is -1.95 C there, against +0.31 C at tt), and the next worst are ff at 1.98 V with low R and C (-1.40 C) and fs at 1.62 V with low R and C (-1.27 C). The table and the attribution of the bow are in the Design review (Sixth round). Most of the moving bow is the bias's own: at that crossing the ramp current reaches 4.4 uA at 85 C, and the wide side's PMOS cascode leaves saturation while its partner does not. Every mend found so far, wider cascodes or a standard-threshold mirror, moves the supply row over its limit or does not fit the core (Design failures), so the crossing stays open in signoff/pending. CI runs it as the corner fs_rc_low, and ss_rc_low stays for the supply row, which is largest there of the grid's ten crossings of process and passives (0.864 %/V in `make crossings-supply`).

The stretch residual of 1.0 C is met at tt, ss and ss_rc_low and missed at ff (1.40 C) and fs_rc_low (2.25 C) in the CI run of 3361762. Its best figure is the typical corner's, and it stays out of reach at the others for the same reason as the crossing: the curvature constant is one number from the typical corner, and the bias's bow moves with the crossing.

## Model

The model bench (benches/model/run.py) is one command at each corner. Its block runs are the ramp current of bias and mirror at seven temperatures, taken on the very core that the other runs simulate with its ramp node held at half of VREF, the mirror's copy of a forced current at -40, 27 and 85 C, the oscillator in IFORCE mode at 1, 2, 3, 4 and 5 uA at the same temperatures, forced runs at normal mode's bias current at 1.62, 1.8 and 1.98 V, and the noise deck with benches/allan.py in its own folder. From them it fits one set: a cubic ramp current, the mirror's gain and offset as quadratics in temperature, C from the ramp's slope, a dead time set by the current at the bias diode node, and a supply law,

    f = I_ramp / (C VREF + I_ramp t_dead)
    t_dead = Q_dead / I_VBP + t0 + t_1uA sqrt(1 uA / I_VBP) - t_fall I_VBP / 1 uA

where I_VBP is the bias current in normal mode and the forced current in IFORCE mode. The four dead-time terms are fitted by least squares, none below zero, and the fit's largest error is printed. The ramp current, the mirror's copy and the dead time each move with the supply as 1 + a dV + b dV^2, with a and b fitted at -40, 27 and 85 C. Below 1.62 V, or with VDD_V unconnected, the model gives no edges, so a conversion ends with ERR, and an out-of-range supply is an error once per excursion while RST_N is high. The runs that the bench then compares with are ones the fit never sees: the whole oscillator in normal mode at -40, 27 and 85 C at the corner's supply and at 1.62 and 1.98 V, the oscillator with 1, 1.5, 2.5 and 5 uA forced at 0 and 65 C, and a testbench of the supply range on the corner's own set. In Icarus the counter integrates the oscillator's phase through every change of its inputs, and the noise is white frequency noise plus a flicker shared by successive windows, set so that the model's Allan deviation at 16 us and 4.096 ms meets the noise analysis's. The bench prints model.f27_error_pct, slope_error_pct, noise_c_rms, normal_error_pct, forced_error_pct, offgrid_error_pct, supply_error_pct, supply_slope_error_pct_per_v, deadtime_residual_pct, vdd_check_failures, ramp_error_counts (a 1 C/ms ramp through a full window, noise off) and allan_error_pct. model/thermo_model_corners.svh holds the five parameter sets and is written by benches/model/params.py.

Longer records run on the model through the conversion block, outside CI: `make model-runs` then `make model-conversions` (1000 conversions at 27 C, tt and ss) and `make model-sweep` (one conversion at every degree from -40 to 85 C, tt, ss and ff, with the tester's trim and the committed curvature). The datasheet records their results and the run that made them.

## Logic

rtl/thermo_digital.sv holds the window counter and the conversion block of the page Conversion and trim words (doc/conversion.md), which gives the conversion's integer algorithm bit for bit. The counter has a rate watchdog, armed from the window gate's rise until the capture, that follows a toggle flipping at every oscillator edge and ends the conversion with ERR when it sees no edge for 32 CLK cycles (2 us). A shorter stall is not seen and can cost up to about 3 counts at 2 MHz and 9 at 5 MHz (datasheet). The logic testbenches (tests/logic/) derive both trim words from two counts as the tester does, compare TEMP bit for bit with the page's integer algorithm and within 0.52 LSB of its equations over 19,602 conversions, cover outages of 2, 10 and 100 us, pairs of outages from a window gate's rise, 0.576 MHz without ERR, single stalls at the watchdog's bounds at 0.6 and 5 MHz and restarts just before the gate falls in both window lengths, and check every output for unknown values after reset.

flow/run.sh takes thermo_digital through the kit's stock OpenROAD flow (sky130hd, $FLOW_HOME) with CORNERS = slow fast, using the ss -40 C 1.60 V and ff -40 C 1.95 V libraries, because near 1.6 V the cells are slower cold than hot and at 1.95 V fastest cold. Its SDC declares CLK (62.5 ns) and OSC (200 ns, 5 MHz, with a 3 ns high time), false paths into the first stages of the gate, acknowledge and progress synchronisers, and a 62.5 ns maximum delay on the count's path into the CLK domain, with `-ignore_clock_latency` because the installed OpenSTA has no `-datapath_only`. HOLD_SLACK_MARGIN is 0.2 ns, because the flow repairs hold before the 5% derate. After routing, flow/timing.tcl loads one corner at a time with the flow's extracted parasitics and the derate on cell and net delays, and stops if a capture of the count is unbounded or another crossing is timed. The flow runs once in CI, inside the flow bench, and in the CI run above it gave 0 route violations, a worst setup slack of 39.29 ns (slow corner), a worst hold slack of 0.178 ns (fast corner) and 60.83 ns of slack on the count path. The die is 209.55 by 209.55 um with 1,881 standard cells. `make flow` runs the same script into build/flow/.

The review findings and the run that covers each are in the Design review, and the failures met on the way are in Design failures, both under doc/.

## Drawn core

![Layout of the core](doc/core_layout.png)

layout/core.py draws the core flat with klayout.db into build/gds/core.gds, 148.2 by 79.4 um. Devices are drawn from the kit's layers in rows of fingers under horizontal poly bands, with metal 1 stubs to metal 2 tracks in the channels between the rows. The nfet pair runs along the bottom. Above it, in the same p-tap ring, lie the bias resistor with the start-up leak folded over it and the bias nfets, and the VBP and VBPC decaps sit over the resistor and the leak. The bias PMOS row is at the top under the VDD rail, in an n-tap ring with its cascodes below its centre. The bias pfets are to their left, and an empty region of 31.1 by 12 um to their right is kept for a later switch matrix. The oscillator takes the right side, with the VBP2 units in rows under the ramp capacitor, the one-shot above them, the comparator's nfet loads on the one-shot's VSS rail and the input pair at the top in its own well. The oscillator returns its current on its own VSS rail down the right edge, which meets the p-ring only at the VSS port in the corner, and takes its VDD from the pin on a metal 2 feed of its own, apart from the PMOS row's source rail. Every side of both tap rings carries metal 1 over its contacts, and wires that cross a ring side do so on metal 2.

VREF, VBP2, VBP, VBPC, vn and the resistor node neither cross nor run beside a switching net. The narrow cascode's vn drains go up to the channel above the cascodes and reach the bias nfets by a riser beside the bias pfets, clear of RAMP. Every VBP2 unit has one drain contact at the centre of its finger and a VDD cover of metal 1 over its gate, and VREF leaves the input pair on metal 2 over a metal 1 shield tied to the p-ring's VSS, apart from the oscillator's switching VSS rail. RAMP reaches the reset switch and its dummy on the top track of the one-shot's channel over a VDD shield, and the comparator's RAMP gates take it from the capacitor's top plate on metal 4 over a strip of its VSS bottom plate. The kit's documentation states no well-proximity distance, so the input fingers are held at least 2.0 um from their well's edge. Every port (VDD, VSS, VREF, TEST_IFORCE, VBP, OSC) is labelled on metal in the top cell, and so are ramp and xbias_vr, so that a run on a layout that no longer matches its schematic still finds the nets that the benches probe. `make layout-picture` draws doc/core_layout.png from the GDS.

| Group | As drawn |
|---|---|
| nfet pair | one row of 15 units of W 7.5 L 15 and a dummy at each end; the narrow string's units at positions 3, 8 and 13 of 15, each level of the wide strings on the row's centre |
| bias PMOS pair and mirror output | A B C C B A, each device two fingers of W 9 L 9, a dummy at each end; the cascodes (W 8 L 2) below them as four fingers of W 2 L 2 each, A A B B C C C C B B A A between two dummies |
| bias resistor | four res_high_po strips of W 1.41 L 63 between two dummy strips, joined in series on metal 1 |
| start-up leak | one res_xhigh_po device folded into six strips, extracted as L 339.99 um |
| comparator input pair | two fingers each of W 4 L 1, A B B A with a dummy at each end, in its own n-well tied to TAIL, every input channel 2.2 um from the well edge, grounded field poly between the gates of different nets |
| comparator tail and VBP2 units | 12 tail units in two rows of six, the leg's two diode units in a row of their own, the six loads and the timer's three units, a dummy at each end of every row |
| dummies | own poly, tied to their supply like their diffusion, so LVS drops them |

layout/review.py measures the layout from the GDS and the extraction, as the command bench layout of signoff/core.toml, whose rows hold these figures (CI run above):

| Layout figure | Limit | As drawn |
|---|---|---|
| core.area_um2 | at most 12,000 | 11,768 |
| layout.well_gap_min_um, input finger to well edge | at least 2.0 | 2.2 |
| layout.well_gap_spread_um, layout.pair_centroid_um | at most 0.01 | 0, 0 |
| layout.mim_nfet_pair_um2, mim_pmos_um2, mim_comparator_um2, MIM over the matched gates | 0 each | 0, 0, 0 |
| layout.vref_ff, coupling to all switching nets together | under 0.5 | 0.322 (TAIL 0.292) |
| layout.vbp2_ff | under 0.5 | 0.404 (TAIL 0.196) |
| layout.vbp_ff, vbpc_ff, vr_ff, vn_ff | under 0.5 | 0.003, 0.098, 0, 0.054 |

Magic adds a capacitance of about 0.75 fF per um of capm edge between the MIM plates, 95 fF on the ramp capacitor, which lowers f27 by about 5% against the schematic.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 (with d_cosim), Icarus Verilog, GNU make, Python 3 with NumPy, and the Python in `$PYTHON_EXE`, which has KLayout's module. matplotlib is used by `make plots` only, which installs it with pip into the Python that runs the plots. The process kit is sky130A under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. signoff/pending lists what is open, and `signoff run signoff/thermo.toml` ends SIGNOFF OPEN while it holds a row that fails: the residual at fs_rc_low (-2.25 C against 2.0 C) with its row residual_fs at 1.98 V, the dead time's supply budget dead_supply, the rest of the sixth round's H15, and the comparator's side-well distances of H21.

Two commands do the work on a fresh machine:

```
make proof    # whole circuit at tt with the counter in d_cosim: prints COUNT and the pin frequency
make test     # unit tests, the counter's testbench, then signoff on signoff/core.toml and signoff/thermo.toml
```

`make test` is what CI runs (.ci/run). The run above took 2,732 s (45.5 minutes) on 8 cores. It ended SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for signoff/thermo.toml, whose open rows are in signoff/pending. The model bench, which now fits the dead time over five forced currents and the supply law at three temperatures, and the fault that reruns it at the end are the longest part. A second run, on commit 4597ac7 with the attempts' records in place, took 2,629 s and gave the same verdicts, with dead_supply read as a missed row. Other targets are `make gds` and `make layout-picture` for the drawn core, `make curvature`, which writes benches/curvature.txt from the tempco bench at tt and the logic's constant from it, `make flow`, `make plots`, the model's `make model-runs`, `make model-params`, `make model-conversions` and `make model-sweep`, and the review runs that are too long or too special for CI: `make review`, `make crossings` (tempco at the 20 crossings of the grid, with its table, and `make crossings-table` to print it again), `make crossings-supply` (the supply row at the ten crossings of process and passives), `make crossings-blocks` and `make mismatch`, whose results are in the Design review. benches/review/review.toml also holds the attribution and comparator_share benches, run with `signoff sim benches/review/review.toml attribution --corner C --samples 0` and `... comparator_share --corner tt --samples 20`.

## Files

| Path | Contents |
|---|---|
| cells/ | bias, mirror, comparator, oneshot, osc, core, outbuf, ring and thermo subcircuits |
| layout/ | core.py, which draws the core, review.py, which measures it, and picture.py, which draws a PNG of a GDS |
| rtl/ | thermo_digital, the counter with its d_cosim wrapper, the conversion block, and the curvature constant (generated) |
| model/ | the real-number model and its corners' parameter sets (generated) |
| flow/ | the stock OpenROAD flow's configuration, SDC and script |
| benches/ | ngspice benches and their shared include, measure.py (start-up and temperature figures), allan.py (noise), curvature.txt (generated) |
| benches/model/ | the model bench, its decks and testbenches, and the records' script |
| benches/review/ | review runs outside CI: review.toml and crossings.toml with their decks, the grid's table (grid.py), the attribution and the comparator share |
| signoff/ | the locked limits, thermo.toml, core.toml and the pending list |
| tests/ | unit tests, the logic testbench, the d_cosim smoke deck and the planted faults |
| doc/ | datasheet, design review, failures, the conversion arithmetic, and the plots with their generator |
