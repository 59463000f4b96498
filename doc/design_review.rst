Design review
=============

The plan was reviewed before any design work by reading the specification and the architecture, working concrete cases by hand and against the kit's model files. No simulator was run for the review itself. Each finding below was fixed in the plan, and the table names the bench or run that now covers it, with the figure that run gave on the final design: the drawn core extracted, with the ring (output buffer, IFORCE switch and decoupling) as a schematic, unless a figure says schematic. ``run`` is the whole ``signoff run signoff/thermo.toml`` of one ``.ci/run`` on a clean clone, runs named ``sim B C`` are ``signoff sim signoff/thermo.toml B --corner C --samples 0`` and runs named ``review B C`` use ``benches/review/review.toml`` in the same way, all on 2026-12-23. The corners are tt, ss, ff and fs, the last added after a crossing run (Crossings of the corners).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - R1
     - serious
     - A reset triggered by a rising comparator edge leaves the switch open whenever RAMP passes VREF without a clean edge (from the operating point, after a VREF dip, on a slow supply ramp), and RAMP parks above VREF.
     - Level-sensitive reset: the switch conducts while the comparator output says RAMP is above VREF and for a minimum width after it. Oscillator benches start RAMP from 0 V.
     - osc bench: first OSC edge at 0.53 us at tt (run). VREF at 0 V for 10 us, then 0.6 V: OSC resumes 0.51 us after VREF returns and runs at 1.855 MHz over the next eight periods (review vref_dip tt). Supply held at 1.2 V for 10 us inside the 100 us ramp at ss: bias and oscillator had settled 23.5 and 22.4 us before the supply reached 1.62 V, with no parked ramp, so bias_settle_us and first_edge_us are 0 (review startup_hold ss).
   * - R2
     - serious
     - The start-up figures could pass a dead bias or an oscillator that stalls after a few edges.
     - The bias must end above 50 mV across the resistor, the first edge starts eight good periods, and OSC must toggle to the end. A failed measure never becomes zero.
     - benches/measure.py implements the definitions, with unit tests for a dead bias, a stall after 20 edges and a stall near the end. A bias or oscillator that never settles is given the run's whole length after the crossing (at least 60 us), with the reason, so it fails both start-up rows and is never read as zero. The fault startup_tied_off (start-up gates wired to VSS in the netlist and in the layout) gives bias_settle_us of 85 to 103 us at every corner and ramp, and the row fails (run, faults).
   * - R3
     - serious
     - The first count after reset is one or two short, because the OSC domain's reset synchroniser still holds the gate synchroniser for the first OSC edges.
     - The first window opens only after the OSC domain has come out of reset. In the counter this is done by the probe handshake that precedes every window, whose acknowledge cannot rise before that release.
     - Logic testbench: reset released at 16 phases of one OSC period at 1 MHz and 5 MHz, first COUNT within one count (sim logic: 0 failures). Proof reads the first DONE: count_error 0.33, 0.27, 0.50 and 0.10 at tt, ss, ff and fs (run).
   * - R4
     - serious
     - ERR misses a silent oscillator, in the short window because the gate falls before the timeout, and an oscillator that stops mid-window leaves DONE and ERR low.
     - Four-phase handshake with a timeout on each phase of 2^10 CLK cycles or the window, whichever is shorter. A timeout gives DONE with ERR and COUNT = 0.
     - Logic testbench: OSC silent from reset in both window lengths, stopped mid-window, and silent after a good conversion (sim logic: 0 failures).
   * - R5
     - serious
     - A tester current left on at IFORCE after TEST_IFORCE falls pulls the pin below ground, and the switch's NMOS then draws current from the bias diode node.
     - A shunt NMOS holds the pin side of the switch at VSS while TEST_IFORCE is low.
     - iforce bench, 5 uA left on when TEST_IFORCE falls at 20 us: lowest pin voltage -2.0 mV, frequency 40 us later within 0.042% of normal mode at tt (run). Rows iforce_pin and iforce_return hold it at every corner.
   * - R6
     - serious
     - The comparator delay, set by its first-stage time constant, makes the dead time about 5.5% of the period, and a delay that moves with VDD alone breaks the supply row.
     - Dead time budgeted at 6% of the period and at less than 5 %/V. Every delay is set by a bias current.
     - deadtime bench, 2.5 uA forced, 27 C: dead time 29.6, 33.0, 26.2 and 28.9 ns, that is 5.45, 5.45, 5.38 and 5.27% of the period at tt, ss, ff and fs (row dead_share, run). On the schematic it was 3.2 to 3.6% (Crossings of the corners); the drawn wires added the rest (Design failures, Dead time doubled on the first extraction). It moves 10.0, 7.7, 7.9 and 9.6 %/V from 1.62 to 1.98 V, over the budget of 5 %/V, and the budget stays open. The bench resolves the dead time to about 0.1 ns, so these figures are good to about 1 %/V. The movement costs the frequency about 0.5 %/V, and the supply row is met at every corner (R7).
   * - R7
     - serious
     - Two terms that grow with VDD were missing from the supply budget: a trigger edge slewed to VDD/2 by a bias-current load, and the reset switch's charge injection.
     - The trigger edge is pulled by an NMOS, the one-shot is timed by a current-starved stage, and the switch has a half-size dummy.
     - supply bench at 27 C: 0.67, 0.74, 0.79 and 0.68 %/V at tt, ss, ff and fs (run), against the limit of 1 %/V. Comparator delay 21.7 and 21.6 ns and reset width 8.5 and 8.1 ns at 1.62 and 1.98 V at tt, and 19.6 and 19.5 ns, 7.7 and 7.4 ns at ff (run, deadtime).
   * - R8
     - serious
     - The comparator's second stage on VBP would switch between saturation and triode every period and kick VBP by a large fraction of its current.
     - A second bias leg through an NMOS mirror biases the comparator and the one-shot. VBP and VBPC are decoupled to VDD by MIM. Bias settling is judged on per-period means.
     - osc bench: VBP ripple 5.6, 4.6, 8.7 and 4.7 mV at tt, ss, ff and fs (run). The resistor voltage ripples by 0.22 to 0.26% peak to peak on the extracted core against 0.004% on the schematic (``sim osc tt --schematic``), through the drawn wires' coupling to VN and the narrow string. Per-period means of the resistor voltage over the last 5 us of the start-up run vary by at most 1.0e-4% (run, startup).
   * - R9
     - serious
     - The kit's mobility exponent UTE changes from bin to bin, and a pair built from two sizes loses most of its slope.
     - Both sides of the pair are one repeated unit, nfet_01v8 W 7.5 um L 15 um (UTE -1.81 in its bin), three in series on each string, one string on the narrow side and four on the wide side. c is taken from the simulated typical corner.
     - Ramp current from -40 to 85 C at tt, bias and mirror on the schematic: 1.884 to 3.098 uA, 2.536 uA at 27 C, chord slope 0.383 %/C (review bias_tempco tt). cells/bias.sp shows the one W and L on all 15 pair instances, and the drawn pair row has 15 units of that size (LVS of core).
   * - R10
     - minor
     - The flicker allocation was too small for the kit's noise parameters.
     - At least 150 um^2 for each device of the pair and of the bias PMOS (pair strings 337 um^2, PMOS 162 um^2).
     - noise bench prints each device's share: at tt the comparator's NMOS mirror load (xcmp.xn2 25.6%, xcmp.xn1 24.4% of sigma_y squared), the bias PMOS xbias.xpa 15.9%, the narrow string's first unit xbias.xn1a 11.8%, xbias.xpb 6.9%, and each poly resistor segment 0.24% (run; the .noise analyses on schematic blocks, the local slope on the extracted core). The total is 0.0121 C rms at tt and 0.0103 C rms at ss. After a first cut with a 1 um^2 mirror load, which gave 80% of the noise and 0.020 C, the load was enlarged to 4 um^2.
   * - R11
     - minor
     - Quantization was taken as 1/sqrt(12) count instead of 0.41 count with random start and end phases.
     - Noise table corrected. The model draws a random start phase for every window.
     - The model bench runs ten steps of the fractional count at its corner's temperature, twenty noiseless conversions each (``signoff sim signoff/thermo.toml model --samples 0``, 2026-12-23). At ss the rms count error is 0.41 count on average over the steps and 0.51 at the worst step, and model.noise_c_rms, which holds quantization and analog noise together, is 0.0258 C.
   * - R12
     - minor
     - A comparator tail on VBP left 70 mV of headroom at ss, -40 C, 1.62 V.
     - Tails from the second leg, input pair body tied to its source.
     - Comparator at its balance point (both inputs at 0.6 V) at ss, -40 C, 1.62 V, with the ten-unit tail of 2.69 uA: tail Vds 0.310 V against Vdsat 0.068 V, a margin of 0.24 V (review cmp_headroom ss, with --schematic, which device parameters need).

Second review
-------------

A second reading of the plan found three more cases. The first and the third held for the plan as written. The second held for the handshake of the plan and is fixed in the counter.

.. list-table::
   :header-rows: 1
   :widths: 5 35 25 35

   * - Case
     - Failing case
     - Fix
     - Test or run, and result
   * - 1
     - With TEST_IFORCE high the plan holds the pair and the start-up off. If the second leg and the VBPC sink hang on the pair's gate line, the comparator and one-shot lose their bias and OSC stops, and no bench sets TEST_IFORCE.
     - Only the wide side's NMOS cascode is switched off in IFORCE mode. The narrow side keeps VN alive for the second leg, the VBPC sink and the start-up sense.
     - iforce bench at 1 and 5 uA forced: 0.786 and 3.824 MHz at tt, and back in normal mode within 0.014% (sim iforce). Rows iforce_low, iforce_high and iforce_return hold it at every corner.
   * - 2
     - After a timed-out window the acknowledge can still be high, so the next window's rise phase passes at once and the counter, never cleared, adds both windows with ERR low. An oscillator that restarts after the gate rises loses counts without ERR.
     - Every window is preceded by a probe handshake whose acknowledge must rise and fall within the phase timeouts. Both edges of the window's acknowledge must also come within twice the probe's fall delay plus four CLK cycles, or the conversion ends with ERR.
     - Logic testbench: an oscillator stopped mid-window with the acknowledge high and restarted in the next window, and one restarting 50 us after the gate rises, in both window lengths. Every DONE with ERR low carries a count within one of f times the window (sim logic: 0 failures). An outage that starts and ends inside one window, or a restart within about four OSC periods of the gate's fall, cannot be seen by any handshake, so the counter has a rate watchdog in the CLK domain. It follows a toggle of the OSC domain through its own synchroniser and ends the window with ERR after 30 CLK cycles (1.875 us) without progress, between the slowest legal period (0.6 MHz, 1.67 us) and the shortest outage to catch (2 us). The testbench covers outages of 2, 10 and 100 us inside a window and restarts just before the gate falls, in both window lengths, and 0.588 MHz without ERR (``bash tests/logic/run.sh``: 0 failures). With the watchdog disabled in a copy, 34 checks fail. A stall shorter than about 1.9 us is still not seen.
   * - 3
     - The trim words had no equation, width, sign or scale, so the tester and the logic could read them differently.
     - The page Conversion and trim words fixes the equation, both words (16-bit unsigned, offset in counts, gain in 2^-20 C per count) and the rounding.
     - rtl/thermo_convert.sv implements the page. The logic testbench derives both words from seven pairs of counts as the tester does, among them the smallest and largest spans, and compares TEMP with the page's equations in real numbers: the worst of 19,585 conversions is 0.516 LSB (``bash tests/logic/run.sh``).

Crossings of the corners
------------------------

The named corners move process, supply, temperature and the passives together. The ranges of the specification also let them cross, so each block's shortest bench ran once at four crossings, and the tempco bench ran at all five processes at both ends of the supply. Every run was on the schematic, with the one-strip leak and the comparator of this section, on 2026-12-22. ``make crossings`` repeats them, and a run named ``cross B C`` is ``signoff sim benches/review/crossings.toml B --corner C --samples 0``. The residuals use the committed curvature (c = 1.21812e-4). No run.log of these runs holds an ngspice error.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 15 15

   * - Corner
     - Process
     - VDD
     - Temperature
     - R and C
   * - ss_cold_198
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_162
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_rc_high
     - ff
     - 1.98 V
     - 85 C
     - high
   * - tt, ss, ff, sf, fs at 162 and 198
     - as named
     - 1.62 and 1.98 V
     - swept by the bench
     - high for ss, low for ff, nominal otherwise
   * - sf_198_rc_high
     - sf
     - 1.98 V
     - swept by the bench
     - high

Each block got its shortest bench that exercises it:

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Block
     - Bench
     - Why this one
   * - bias with start-up
     - startup
     - the only bench that starts the bias from zero, with both supply ramps
   * - mirror
     - bias_tempco
     - operating points only, ramp current through the mirror from -40 to 85 C
   * - comparator
     - cmp_headroom
     - operating point at balance, tail headroom
   * - one-shot
     - deadtime
     - reset width and comparator delay at 1.62, 1.8 and 1.98 V, with 2.5 uA forced
   * - oscillator
     - osc
     - f27 in one short transient
   * - output buffer
     - proof
     - the only bench with TEST_OSC high
   * - IFORCE switch
     - iforce
     - deadtime also passes current through the switch, but only iforce drives both its states and the shunt

.. list-table::
   :header-rows: 1
   :widths: 14 10 36 22 18

   * - Case
     - Bench
     - Figures
     - Result against the limit
     - Action
   * - ss_cold_198
     - startup
     - bias settled after 9.4 and 0 us, first edge after 7.6 and 0 us, for ramps of 1 and 100 us
     - met (20 and 50 us)
     - none
   * - ss_cold_198
     - bias_tempco
     - ramp current 2.03 uA at 27 C, chord slope 0.362 %/C
     - no limit of its own; the frequency slope must reach 0.20 %/C
     - none
   * - ss_cold_198
     - cmp_headroom
     - tail Vds 0.666 V against Vdsat 0.068 V, a margin of 0.60 V, tail current 1.44 uA
     - no limit of its own; the margin is positive
     - none
   * - ss_cold_198
     - deadtime
     - reset width 5.55 and 5.24 ns, comparator delay 13.3 and 13.0 ns at 1.62 and 1.98 V, dead time 3.46 % of the period, moving 12.5 %/V
     - under the 6 % of the row dead_share; over the 5 %/V budget, as at the named corners
     - none; R6 keeps that budget open, and the supply row is met at every named corner
   * - ss_cold_198
     - osc
     - f27 1.435 MHz
     - met (1.0 to 4.0 MHz)
     - none
   * - ss_cold_198
     - proof
     - COUNT 17, pin frequency 1.090 MHz, count error 0.43
     - met (1 count)
     - none
   * - ss_cold_198
     - iforce
     - 0.721 and 3.524 MHz with 1 and 5 uA forced, return error 0.004 %, lowest pin -1.6 mV
     - met (0.6 to 1.0 and 3.0 to 5.0 MHz, 0.1 %, -0.1 V)
     - none
   * - ff_hot_162
     - startup
     - bias settled after 11.1 and 0 us, first edge after 8.6 and 0 us, for ramps of 1 and 100 us
     - met (20 and 50 us)
     - none
   * - ff_hot_162
     - bias_tempco
     - ramp current 3.38 uA at 27 C, chord slope 0.411 %/C
     - no limit of its own; the frequency slope must reach 0.20 %/C
     - none
   * - ff_hot_162
     - cmp_headroom
     - tail Vds 0.585 V against Vdsat 0.170 V, a margin of 0.41 V, tail current 4.96 uA
     - no limit of its own; the margin is positive
     - none
   * - ff_hot_162
     - deadtime
     - reset width 3.84 and 3.70 ns, comparator delay 11.9 and 11.9 ns at 1.62 and 1.98 V, dead time 3.14 % of the period, moving 2.6 %/V
     - under the 6 % of the row dead_share, and within the 5 %/V budget
     - none
   * - ff_hot_162
     - osc
     - f27 2.987 MHz
     - met (1.0 to 4.0 MHz)
     - none
   * - ff_hot_162
     - proof
     - COUNT 59, pin frequency 3.697 MHz, count error 0.16
     - met (1 count)
     - none
   * - ff_hot_162
     - iforce
     - 0.903 and 4.442 MHz with 1 and 5 uA forced, return error 0.064 %, lowest pin -2.3 mV
     - met (0.6 to 1.0 and 3.0 to 5.0 MHz, 0.1 %, -0.1 V)
     - none
   * - ss_rc_low
     - startup
     - bias settled after 8.7 and 0 us, first edge after 6.9 and 0 us, for ramps of 1 and 100 us
     - met (20 and 50 us)
     - none
   * - ss_rc_low
     - bias_tempco
     - ramp current 3.56 uA at 27 C, chord slope 0.413 %/C
     - no limit of its own; the frequency slope must reach 0.20 %/C
     - none
   * - ss_rc_low
     - cmp_headroom
     - tail Vds 0.280 V against Vdsat 0.083 V, a margin of 0.20 V, tail current 2.27 uA
     - no limit of its own; the margin is positive
     - none
   * - ss_rc_low
     - deadtime
     - reset width 5.57 and 5.24 ns, comparator delay 12.5 and 12.2 ns at 1.62 and 1.98 V, dead time 4.17 % of the period, moving 10.9 %/V
     - under the 6 % of the row dead_share; over the 5 %/V budget, as at the named corners
     - none; R6 keeps that budget open, and the supply row is met at every named corner
   * - ss_rc_low
     - osc
     - f27 3.131 MHz
     - met (1.0 to 4.0 MHz)
     - none
   * - ss_rc_low
     - proof
     - COUNT 36, pin frequency 2.281 MHz, count error 0.50
     - met (1 count)
     - none
   * - ss_rc_low
     - iforce
     - 0.902 and 4.406 MHz with 1 and 5 uA forced, return error 0.006 %, lowest pin -2.0 mV
     - met (0.6 to 1.0 and 3.0 to 5.0 MHz, 0.1 %, -0.1 V)
     - none
   * - ff_rc_high
     - startup
     - bias settled after 11.5 and 0 us, first edge after 9.0 and 0 us, for ramps of 1 and 100 us
     - met (20 and 50 us)
     - none
   * - ff_rc_high
     - bias_tempco
     - ramp current 1.94 uA at 27 C, chord slope 0.360 %/C
     - no limit of its own; the frequency slope must reach 0.20 %/C
     - none
   * - ff_rc_high
     - cmp_headroom
     - tail Vds 0.995 V against Vdsat 0.137 V, a margin of 0.86 V, tail current 2.97 uA
     - no limit of its own; the margin is positive
     - none
   * - ff_rc_high
     - deadtime
     - reset width 3.82 and 3.67 ns, comparator delay 12.5 and 12.5 ns at 1.62 and 1.98 V, dead time 2.54 % of the period, moving 6.8 %/V
     - under the 6 % of the row dead_share; over the 5 %/V budget, as at the named corners
     - none; R6 keeps that budget open, and the supply row is met at every named corner
   * - ff_rc_high
     - osc
     - f27 1.376 MHz
     - met (1.0 to 4.0 MHz)
     - none
   * - ff_rc_high
     - proof
     - COUNT 26, pin frequency 1.657 MHz, count error 0.51
     - met (1 count)
     - none
   * - ff_rc_high
     - iforce
     - 0.722 and 3.562 MHz with 1 and 5 uA forced, return error 0.009 %, lowest pin -1.9 mV
     - met (0.6 to 1.0 and 3.0 to 5.0 MHz, 0.1 %, -0.1 V)
     - none
   * - tt_162, tt_198
     - tempco
     - slope 0.376 and 0.374 %/C, residual 0.35 and 0.19 C
     - met (0.20 %/C, 2.0 C)
     - none
   * - ss_162, ss_198
     - tempco
     - slope 0.356 and 0.354 %/C, residual 0.43 and 0.50 C
     - met
     - none
   * - ff_162, ff_198
     - tempco
     - slope 0.406 and 0.406 %/C, residual 1.43 and 1.52 C
     - met; the stretch goal of 1.0 C is missed
     - none
   * - sf_162, sf_198
     - tempco
     - slope 0.375 and 0.373 %/C, residual 0.13 and 0.23 C
     - met
     - none
   * - fs_162, fs_198, XN3 at W 0.5
     - tempco
     - slope 0.352 and 0.350 %/C, residual 4.58 and 4.57 C. The frequency stopped rising in proportion above 45 C. In ``cross deadtime fs_162`` with ``--at temp=85`` the comparator output never crossed VDD/2 before the one-shot fired, so the measure found no edge.
     - missed (2.0 C)
     - XN3 widened from W 0.5 to W 1, L 0.5 kept; fs added as a corner of signoff/thermo.toml with the row residual_fs at 1.62 and 1.98 V
   * - fs_162, fs_198
     - tempco
     - slope 0.384 and 0.382 %/C, residual 1.27 and 1.07 C
     - met; the stretch goal of 1.0 C is missed
     - none
   * - sf_198_rc_high
     - tempco
     - slope 0.352 %/C, residual 0.70 C. With the two-strip leak the operating point at 0 C overflowed the leak's body model and signoff voided the run.
     - met
     - leak made one strip (Design failures, Leak model overflow at a supply crossing)
   * - tt, 10 fixed-seed samples
     - tempco
     - slope 0.366 to 0.395 %/C, residual 0.16 to 0.33 C after each sample's own two-point trim and the committed curvature
     - met (0.20 %/C, 2.0 C)
     - none
   * - ss, 5 fixed-seed samples
     - startup
     - bias settled after 9.8 to 10.7 us and first edge after 7.9 to 8.0 us with the 1 us ramp. With the 100 us ramp both had settled 24 to 32 us before the supply crossed 1.62 V, so both read 0.
     - met (20 and 50 us)
     - none
   * - tt, 10 fixed-seed samples, extracted core
     - tempco
     - slope 0.365 to 0.377 %/C, residual 0.10 to 0.14 C with the curvature refitted on the extracted tt run
     - met (0.20 %/C, 2.0 C)
     - none
   * - ss, 5 fixed-seed samples, extracted core
     - startup
     - bias settled after 8.7 to 9.8 us and first edge after 6.5 to 6.7 us with the 1 us ramp. With the 100 us ramp both had settled 23 to 32 us before the supply crossed 1.62 V, so both read 0.
     - met (20 and 50 us)
     - none

Each crossing row comes from ``cross BENCH CASE``. The schematic mismatch rows come from ``signoff sim signoff/thermo.toml tempco --corner tt --samples 10 --schematic`` and ``signoff sim signoff/thermo.toml startup --corner ss --samples 5 --at ramp_us=1,100 --schematic``, run on 2026-12-22 with the committed curvature of that day (c = 1.21812e-4). The rows on the extracted core come from ``make mismatch``, the same two commands without ``--schematic``, on 2026-12-23 with the final core and c = 8.15944e-5.

The one mend, XN3 at W 1, restores the pull-down that the second stage had before the drawn core resized it. It costs margin at ff, where the residual with the committed curvature rose from 0.90 C to 1.52 C (``sim tempco ff --schematic``), still inside 2.0 C. Every row of signoff/thermo.toml at tt, ss, ff and the new fs corner was run again on the schematic after it:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row (``sim B C --schematic``)
     - tt
     - ss
     - ff
     - fs
   * - f27, MHz
     - 1.997
     - 1.433
     - 2.990
     - 1.997
   * - slope, %/C
     - 0.375
     - 0.356
     - 0.406
     - 0.384
   * - residual, C
     - 0.27
     - 0.43
     - 1.52
     - 1.27
   * - supply, %/V
     - 0.36
     - 0.50
     - 0.43
     - 0.36
   * - noise, C rms
     - 0.0121
     - 0.0103
     -
     -
   * - startup_bias, us, ramp 1 us / 100 us
     - 10.5 / 0
     - 9.8 / 0
     - 10.8 / 0
     - 11.5 / 0
   * - startup_edge, us, ramp 1 us / 100 us
     - 8.0 / 0
     - 7.9 / 0
     - 8.3 / 0
     - 8.9 / 0
   * - idd, uA
     - 18.6
     -
     -
     -
   * - proof, counts
     - 0.05
     - 0.39
     - 0.29
     - 0.13
   * - iforce_low and iforce_high, MHz
     - 0.804, 3.929
     - 0.717, 3.523
     - 0.907, 4.424
     - 0.798, 3.965
   * - iforce_return, %, and iforce_pin, mV
     - 0.013, -2.0
     - 0.008, -2.0
     - 0.013, -2.0
     - 0.026, -2.7
   * - dead_share, %
     - 3.54
     - 3.58
     - 3.41
     - 3.17

All of them are met. The stretch goal for the residual is missed at ff and fs. The same rows on the drawn core, with XN3 at W 1 and the curvature refitted on the extracted tt run, are in the README's results (run, 2026-12-23).

Third round
-----------

A third reading covered the drawn core, the two configurations, the model and the logic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - T1
     - serious
     - signoff builds a listed cell's schematic only from its own files, other listed cells and the kit. cells/core.sp calls bias, mirror and osc without including them, so extraction and LVS of core would stop at the missing subcircuits.
     - core has a cell entry in signoff/thermo.toml and signoff/core.toml whose schematic lists core.sp, bias.sp, mirror.sp, osc.sp, comparator.sp and oneshot.sp.
     - ``signoff extract signoff/thermo.toml core`` and ``signoff extract signoff/core.toml core`` both write build/extracted/core.spice (111 devices, dummies and fingers counted one by one, and 261 wiring capacitors). ``signoff run signoff/core.toml`` in the CI run: 93 devices and 6 ports match.
   * - T2
     - serious
     - The extracted core is flat and signoff renames a probe only from the extracted cell's instance at the top of the deck, so probes through an outer instance find nothing. Under a layout fault only the top cell's labels survive, and ramp was not labelled.
     - Every bench instantiates xcore beside xring (output buffer, IFORCE switch, decoupling), cells/thermo.sp is core plus ring, probes are written from xcore, and ramp and xbias_vr are labelled in the core's top cell.
     - osc bench at tt prints vres_ripple_pct with no missing vector on the extraction (0.243%, ``sim osc tt``) and on the schematic (0.0040%, ``sim osc tt --schematic``). The layout fault short_resistor_strips fails the row f27_core at ff with 8.53 MHz, a failed row and not a crash (``signoff run signoff/core.toml`` in the CI run).
   * - T3
     - serious
     - The model bench had no source for its noise, because the Allan deviation exists only in the noise bench's folder, which is never run at ff.
     - The model bench runs the noise deck's .noise analyses and oscillator runs itself and applies benches/allan.py to its own folder.
     - benches/model/run.py writes the noise deck into its own folder, runs it and applies benches/allan.py there. ``signoff sim signoff/thermo.toml model --samples 0`` ran it at all four corners with no noise bench beside it. At ff it gave sigma_y 4.31e-5 and model.noise_c_rms 0.0160 C. The fault comparator_load_minimum (the comparator's mirror load netlisted and drawn as minimum devices) raises the analog estimate at tt from 0.0121 to 0.068 C on the noise bench (``signoff sim signoff/thermo.toml noise --corner tt --samples 0`` in a patched copy), and in the CI run of commit 49fc7f9 it fails noise_total with 0.064 C rms at tt and 0.050 C rms at ss.
   * - T4
     - serious
     - A fixed dead time bows the model against the circuit, whose dead time scales as 1/I, by about 0.75 C after trim at tt.
     - The dead time is a charge, f = I / (C VREF + Q_dead), fitted from block runs at three temperatures, and a project row compares the model's chord slope with the transistor oscillator.
     - The model bench fits Q_dead from IFORCE runs at -40, 27 and 85 C, each at the ramp current that the bias gives there, and runs the normal-mode oscillator at the same temperatures. Project row model_slope (within 2%), same runs: 0.21, 0.24, 0.19 and 0.29% at tt, ss, ff and fs. After the two-point trim and the committed curvature, the model reads 26.93 C at 27 C at tt where the transistors read 27.04 C (ss 27.75 against 27.75, ff 25.72 against 25.79, fs 26.24 against 26.58).
   * - T5
     - minor
     - The CI table left out several benches, the faults and the serial DRC, LVS and extraction, and the stock flow was to run twice.
     - The flow runs once, inside its bench, and CI is timed again on the extracted core.
     - One ``.ci/run`` on a clean clone with an empty HOME, with the fs corner and every transistor row on the extracted core: 1,001 s (16.7 minutes) on 8 cores before the model, the conversion block and the flow. With them, the model bench at four corners, the flow bench once and the fault comparator_load_minimum, one ``.ci/run`` of commit 49fc7f9 took 1,410 s (23.5 minutes) on 8 cores, recorded in the README. The flow ran once, inside its bench. No bench was shortened.
