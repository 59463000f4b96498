Design review
=============

The plan was reviewed before any design work by reading the specification and the architecture, working concrete cases by hand and against the kit's model files. No simulator was run for the review itself. Each finding below was fixed in the plan, and the table names the bench or run that now covers it, with the figure that run gave on the final design: the drawn core extracted, with the ring (output buffer, IFORCE switch and decoupling) as a schematic, unless a figure says schematic. ``run`` is the whole ``signoff run signoff/thermo.toml`` (or ``signoff/core.toml``, where it says so) of one ``.ci/run`` on a clean clone of commit 285690e, with the core as drawn the second time (Fourth round). Runs named ``sim B C`` are ``signoff sim signoff/thermo.toml B --corner C --samples 0`` and runs named ``review B C`` use ``benches/review/review.toml`` in the same way, all on 2026-12-23; a figure from the first drawing of the core says so. The corners are tt, ss, ff, fs and ss_rc_low, the last two added after crossing runs (Crossings of the corners, and H14 in the Fourth round). From the sixth round on, fs_rc_low (fs, 1.98 V, low R and C) takes the place of fs, and the sixth round's runs name their own commits.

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
     - osc bench: first OSC edge at 0.53 us at tt (run). VREF at 0 V for 10 us, then 0.6 V: OSC resumes 0.16 us after VREF returns and runs at 1.869 MHz over the next eight periods (review vref_dip tt). Supply held at 1.2 V for 10 us inside the 100 us ramp at ss: bias and oscillator had both settled 23.4 us before the supply reached 1.62 V, with no parked ramp, so bias_settle_us and first_edge_us are 0 (review startup_hold ss).
   * - R2
     - serious
     - The start-up figures could pass a dead bias or an oscillator that stalls after a few edges.
     - The bias must end above 50 mV across the resistor, the first edge starts eight good periods, and OSC must toggle to the end. A failed measure never becomes zero.
     - benches/measure.py implements the definitions, with unit tests for a dead bias, a stall after 20 edges and a stall near the end. A bias or oscillator that never settles is given the run's whole length after the crossing (at least 60 us), with the reason, so it fails both start-up rows and is never read as zero. The fault startup_tied_off (start-up gates wired to VSS in the netlist and in the layout) gives bias_settle_us of 85.0 to 103.2 us at every corner and ramp, and the row fails (run, faults).
   * - R3
     - serious
     - The first count after reset is one or two short, because the OSC domain's reset synchroniser still holds the gate synchroniser for the first OSC edges.
     - The first window opens only after the OSC domain has come out of reset. In the counter this is done by the probe handshake that precedes every window, whose acknowledge cannot rise before that release.
     - Logic testbench: reset released at 16 phases of one OSC period at 1 MHz and 5 MHz, first COUNT within one count (sim logic: 0 failures). Proof reads the first DONE: count_error 0.12, 0.37, 0.03, 0.60 and 0.17 at tt, ss, ff, fs and ss_rc_low (run).
   * - R4
     - serious
     - ERR misses a silent oscillator, in the short window because the gate falls before the timeout, and an oscillator that stops mid-window leaves DONE and ERR low.
     - Four-phase handshake with a timeout on each phase of 2^10 CLK cycles or the window, whichever is shorter. A timeout gives DONE with ERR and COUNT = 0.
     - Logic testbench: OSC silent from reset in both window lengths, stopped mid-window, and silent after a good conversion (sim logic: 0 failures).
   * - R5
     - serious
     - A tester current left on at IFORCE after TEST_IFORCE falls pulls the pin below ground, and the switch's NMOS then draws current from the bias diode node.
     - A shunt NMOS holds the pin side of the switch at VSS while TEST_IFORCE is low.
     - iforce bench, 5 uA left on when TEST_IFORCE falls at 20 us: lowest pin voltage -2.0 mV, frequency 40 us later within 0.003% of normal mode at tt, and within 0.035% at every corner with 1 or 5 uA (run). Rows iforce_pin and iforce_return hold it at every corner.
   * - R6
     - serious
     - The comparator delay, set by its first-stage time constant, makes the dead time about 5.5% of the period, and a delay that moves with VDD alone breaks the supply row.
     - Dead time budgeted at 6% of the period and at less than 5 %/V. Every delay is set by a bias current.
     - deadtime bench, 2.5 uA forced, 27 C: dead time 25.9, 29.0, 22.8, 24.2 and 28.0 ns, that is 4.80, 4.83, 4.72, 4.46 and 5.77% of the period at tt, ss, ff, fs and ss_rc_low (row dead_share, run). On the schematic it was 3.2 to 3.6% (Crossings of the corners); the drawn wires added the rest (Design failures, Dead time doubled on the first extraction). From 1.62 to 1.98 V it moves from 26.33 to 25.64 ns at tt, 29.60 to 28.67 ns at ss, 23.06 to 22.61 ns at ff, 24.54 to 24.03 ns at fs and 28.56 to 27.62 ns at ss_rc_low, that is 7.4, 8.9, 5.6, 5.9 and 9.4 %/V, over the budget of 5 %/V, and the budget stays open. The bench now runs at reltol 1e-4. Most of the movement is the gate delays of the reset path and the one-shot at the slow corners and the ramp's start after reset (Design failures, Supply row missed at ss with low R and C). It costs the frequency about 0.5 %/V at ss_rc_low, and the supply row is met at every corner (R7).
   * - R7
     - serious
     - Two terms that grow with VDD were missing from the supply budget: a trigger edge slewed to VDD/2 by a bias-current load, and the reset switch's charge injection.
     - The trigger edge is pulled by an NMOS, the one-shot is timed by a current-starved stage, and the switch has a half-size dummy.
     - supply bench at 27 C, reltol 1e-4: 0.43, 0.51, 0.44, 0.38 and 0.86 %/V at tt, ss, ff, fs and ss_rc_low (run), against the limit of 1 %/V. Comparator delay 16.62 and 16.59 ns and reset width 8.42 and 8.05 ns at 1.62 and 1.98 V at tt, and 14.98 and 15.00 ns, 7.47 and 7.19 ns at ff (run, deadtime).
   * - R8
     - serious
     - The comparator's second stage on VBP would switch between saturation and triode every period and kick VBP by a large fraction of its current.
     - A second bias leg through an NMOS mirror biases the comparator and the one-shot. VBP and VBPC are decoupled to VDD by MIM. Bias settling is judged on per-period means.
     - osc bench: VBP ripple 7.7, 3.7, 8.5, 4.6 and 3.9 mV at tt, ss, ff, fs and ss_rc_low (run). The resistor voltage ripples by 0.054 to 0.063% peak to peak on the extracted core, against 0.22 to 0.26% on the first drawing, through what is left of the wires' coupling to VN and the narrow string. Per-period means of the resistor voltage over the last 5 us of the start-up run vary by at most 6.2e-5% (run, startup).
   * - R9
     - serious
     - The kit's mobility exponent UTE changes from bin to bin, and a pair built from two sizes loses most of its slope.
     - Both sides of the pair are one repeated unit, nfet_01v8 W 7.5 um L 15 um (UTE -1.81 in its bin), three in series on each string, one string on the narrow side and four on the wide side. c is taken from the simulated typical corner.
     - Ramp current from -40 to 85 C at tt, bias and mirror on the schematic: 1.883 to 3.095 uA, 2.535 uA at 27 C, chord slope 0.383 %/C (review bias_tempco tt). cells/bias.sp shows the one W and L on all 15 pair instances, and the drawn pair row has 15 units of that size (LVS of core).
   * - R10
     - minor
     - The flicker allocation was too small for the kit's noise parameters.
     - At least 150 um^2 for each device of the pair and of the bias PMOS (pair strings 337 um^2, PMOS 162 um^2).
     - noise bench prints each device's share: at tt the comparator's NMOS mirror load (xcmp.xn2 25.6%, xcmp.xn1 24.3% of sigma_y squared), the bias PMOS xbias.xpa 15.9%, the narrow string's first unit xbias.xn1a 12.1%, xbias.xpb 6.9% (run; the .noise analyses on schematic blocks, the local slope on the extracted core). The total is 0.0120 C rms at tt and 0.0102 C rms at ss. After a first cut with a 1 um^2 mirror load, which gave 80% of the noise and 0.020 C, the load was enlarged to 4 um^2.
   * - R11
     - minor
     - Quantization was taken as 1/sqrt(12) count instead of 0.41 count with random start and end phases.
     - Noise table corrected. The model draws a random start phase for every window.
     - The model bench runs ten steps of the fractional count at its corner's temperature, twenty noiseless conversions each (run). At ss the rms count error is 0.38 count on average over the steps and 0.52 at the worst step, and model.noise_c_rms, which holds quantization and analog noise together, is 0.0310 C. With flicker shared between successive windows that figure also holds the slow wander over 200 conversions; their two-sample deviation is 0.0224 C.
   * - R12
     - minor
     - A comparator tail on VBP left 70 mV of headroom at ss, -40 C, 1.62 V.
     - Tails from the second leg, input pair body tied to its source.
     - Comparator at its balance point (both inputs at 0.6 V) at ss, -40 C, 1.62 V, with the twelve-unit tail of 2.68 uA: tail Vds 0.300 V against Vdsat 0.068 V, a margin of 0.23 V (review cmp_headroom ss, with --schematic, which device parameters need).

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
     - Every window is preceded by a probe handshake whose acknowledge must rise and fall within the phase timeouts. Both edges of the window's acknowledge must also come within twice the probe's fall delay plus four CLK cycles, or the conversion ends with ERR. The watchdog and this rise check were replaced after the fourth round (H1): the watchdog now runs from the window gate's rise with 32 CLK cycles, and the rise check is gone.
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
     - slope 0.366 to 0.384 %/C, residual 0.06 to 0.13 C with the curvature refitted on the extracted tt run (second drawing)
     - met (0.20 %/C, 2.0 C)
     - none
   * - ss, 5 fixed-seed samples, extracted core
     - startup
     - bias settled after 9.7 to 10.2 us and first edge after 6.7 to 7.1 us with the 1 us ramp (second drawing). With the 100 us ramp both had settled 24 to 32 us before the supply crossed 1.62 V, so both read 0.
     - met (20 and 50 us)
     - none

Each crossing row comes from ``cross BENCH CASE``. The schematic mismatch rows come from ``signoff sim signoff/thermo.toml tempco --corner tt --samples 10 --schematic`` and ``signoff sim signoff/thermo.toml startup --corner ss --samples 5 --at ramp_us=1,100 --schematic``, run on 2026-12-22 with the committed curvature of that day (c = 1.21812e-4). The rows on the extracted core come from ``make mismatch``, the same two commands without ``--schematic``, on 2026-12-23 with the core as drawn the second time and c = 8.15944e-5.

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
     - ``signoff extract signoff/thermo.toml core`` and ``signoff extract signoff/core.toml core`` both write build/extracted/core.spice (133 devices, dummies and fingers counted one by one, and 281 wiring capacitors on the second drawing). ``signoff run signoff/core.toml`` in the run: 95 devices and 6 ports match.
   * - T2
     - serious
     - The extracted core is flat and signoff renames a probe only from the extracted cell's instance at the top of the deck, so probes through an outer instance find nothing. Under a layout fault only the top cell's labels survive, and ramp was not labelled.
     - Every bench instantiates xcore beside xring (output buffer, IFORCE switch, decoupling), cells/thermo.sp is core plus ring, probes are written from xcore, and ramp and xbias_vr are labelled in the core's top cell.
     - osc bench at tt prints vres_ripple_pct with no missing vector on the extraction (0.061%, run) and on the schematic (0.0040% on the first circuit, ``sim osc tt --schematic``). The layout fault short_resistor_strips fails the row f27_core at ff with 8.66 MHz, a failed row and not a crash (``signoff run signoff/core.toml`` in the run).
   * - T3
     - serious
     - The model bench had no source for its noise, because the Allan deviation exists only in the noise bench's folder, which is never run at ff.
     - The model bench runs the noise deck's .noise analyses and oscillator runs itself and applies benches/allan.py to its own folder.
     - benches/model/run.py writes the noise deck into its own folder, runs it and applies benches/allan.py there. The run has it at all five corners with no noise bench beside it. At ff it gave sigma_y 4.30e-5 and model.noise_c_rms 0.0314 C. The fault comparator_load_minimum (the comparator's mirror load netlisted and drawn as minimum devices) raised the analog estimate at tt from 0.0121 to 0.068 C on the noise bench on the first drawing (``signoff sim signoff/thermo.toml noise --corner tt --samples 0`` in a patched copy), and in the run it fails noise_total with 0.168 C rms at tt and 0.127 C rms at ss.
   * - T4
     - serious
     - A fixed dead time bows the model against the circuit, whose dead time scales as 1/I, by about 0.75 C after trim at tt.
     - The dead time is a charge, f = I / (C VREF + Q_dead), fitted from block runs at three temperatures, and a project row compares the model's chord slope with the transistor oscillator.
     - The model bench fits the dead time from IFORCE runs at 1, 3 and 5 uA at -40, 27 and 85 C (H5, P2) and runs the normal-mode oscillator at the same temperatures. Project row model_slope (within 2%): 0.013, 0.018, 0.015, 0.016 and 0.005% at tt, ss, ff, fs and ss_rc_low (run). After the two-point trim and the committed curvature, the model reads 27.00 C at 27 C at tt where the transistors read 27.00 C (ss 27.77 against 27.75, ff 25.56 against 25.58, fs 25.96 against 26.01, ss_rc_low 27.05 against 27.03).
   * - T5
     - minor
     - The CI table left out several benches, the faults and the serial DRC, LVS and extraction, and the stock flow was to run twice.
     - The flow runs once, inside its bench, and CI is timed again on the extracted core.
     - One ``.ci/run`` on a clean clone with an empty HOME, with the fs corner and every transistor row on the extracted core: 1,001 s (16.7 minutes) on 8 cores before the model, the conversion block and the flow, and 1,410 s with them (commit 49fc7f9). With the corner ss_rc_low, the new model bench and the fifth fault, the run of commit 285690e took 1,786 s (29.8 minutes) on 8 cores, with the start-up bench at Gear integration and 2 ns steps, which halves its runs and moves its figures by under 0.05 us. The flow ran once, inside its bench, and no row was dropped.

Fourth round
------------

The built macro was then run against cases that it was never tuned on: the logic in Icarus with short pulses, forced synchroniser resolutions, stops, resets and stalls, the conversion block against its page in exact rationals, the whole extracted oscillator at temperatures off the model's fit grid, the model under changes inside a window, and the drawn core's GDS and extraction measured for centroids, coverage, well edges, couplings and area, together with four benches at six crossings. These runs were made apart from the project's own benches, and the project does not hold them. Each finding below was fixed as its row says. The second drawing of the core, the three circuit changes that followed it and the new model come from this round.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - H1
     - serious
     - The start of a window was not watched. The rate watchdog armed only once the window's acknowledge had been seen, and the rise check's limit grew with the probe's delay, so an outage of 30 us inside one window (caught) and one of 45 us from the next window's gate rise gave DONE with ERR low and a count 91 short at 2 MHz.
     - The progress toggle flips at every OSC edge, and the watchdog runs from the gate's rise to the capture with one limit of 32 CLK cycles. The probe's limit is gone.
     - Logic testbench: the pairs 30 and 45 us, 40 and 50 us, 60 and 55 us at 2 MHz and 1.34 MHz in both window lengths end with ERR, and every DONE with ERR low is within one count (``bash tests/logic/run.sh``, 0 failures in the run). On the counter before the fix the same testbench failed 18 checks, with 8102, 8092 and 8082 counts against 8192 at 2 MHz (Design failures). The fault watchdog_armed_at_ack, a patch that arms the watchdog at the acknowledge again, fails logic_bench with 20 failed checks in the run.
   * - H2
     - minor
     - Some single stalls of 2.0 to 3.2 us at 0.62 to 0.90 MHz gave no ERR and counts up to 3 short, although the datasheet said that every stall of 2 us or more is caught.
     - The datasheet states the stall that the watchdog cannot see, in time and in counts, from 0.6 to 5 MHz.
     - Logic testbench: the bound printed from the counter's limit and synchroniser, 0.21 to 0.40 us at 0.6 MHz and 1.68 to 1.86 us at 5 MHz (0.24 and 9.31 counts), and single stalls at eight phases at both ends. Just under the lower bound no conversion has ERR, just over the upper bound every one does, and none without ERR is short by more than one count plus the stall's cycles.
   * - H3
     - minor
     - The SDC timed OSC at 250 ns with 50 % duty, while the counter is tested to 5 MHz with 3 ns pulses, and the count's path into the CLK domain had no bound. The worst hold slack, 0.084 ns, lay under the flow's own margin.
     - OSC at 200 ns with a 3 ns high time, false paths into the synchronisers' first stages, a 62.5 ns bound on the count's path, hold slack of at least 0.1 ns (P5).
     - Flow bench in the run: 0 route violations, worst setup slack 37.06 ns, worst hold slack 0.194 ns (row flow_hold_margin, at least 0.1 ns), count path 60.92 ns against its bound (row flow_count_path). flow/timing.tcl stops when a capture of the count is unbounded or another crossing is timed.
   * - H4
     - minor
     - The page Conversion and trim words was not bit-exact. It rounded T_LIN before the curvature in one place and not in another, and four truncations of the logic were unstated, so a tester could not reproduce TEMP.
     - The page gives the integer algorithm step by step with its widths, four truncations and one rounding, and a worked example.
     - Logic testbench: TEMP equals its own copy of the page's algorithm in all 19,602 conversions and lies within 0.516 LSB of the real-number equations.
   * - H5
     - serious
     - The model ran 0.38 to 0.59 % fast against the whole oscillator in normal mode, because C VREF and Q_dead were fitted in IFORCE mode as if the ramp current were the forced current.
     - The fit takes the mirror's copy, C from the ramp's slope and the forced oscillator at 1, 3 and 5 uA. The normal-mode oscillator at -40, 27 and 85 C is a check that the fit never sees.
     - Row model_normal (within 0.1 %), model bench in the run: 0.015, 0.014, 0.009, 0.016 and 0.010 % at tt, ss, ff, fs and ss_rc_low. Three attempts on the way are in Design failures (Dead time not linear in 1/I, Model 0.12 to 0.18 % off at fs).
   * - H6
     - serious
     - The model read its frequency once before the window and held it, so a 1 C/ms ramp through a full window gave 58 counts too few, and OSC_OUT and COUNT disagreed.
     - The model integrates the oscillator's phase through every change of its inputs, and COUNT and OSC_OUT come from that phase.
     - Row model_ramp (within one count): 0.05, 0.31, 0.27, 0.66 and 0.58 counts at tt, ss, ff, fs and ss_rc_low, with noise off for this check.
   * - H7
     - minor
     - In IFORCE mode the model scaled its dead time with the forced current while the circuit's followed its own bias, -2.0 to +1.4 % at tt.
     - The dead time follows the current at the bias diode node, which in IFORCE mode is the forced current, because the narrow side, the second leg, the comparator and the one-shot follow it there (P2).
     - Row model_forced (within 0.5 %), 1 and 5 uA forced at 0 and 65 C, temperatures the fit does not use: 0.009, 0.018, 0.020, 0.090 and 0.011 % at tt, ss, ff, fs and ss_rc_low.
   * - H8
     - minor
     - The model drew the full window's Allan deviation for the short window too, 4.2 times too low there, and independent draws let averaged conversions improve as 1/sqrt(N).
     - White frequency noise whose variance falls as 1/window, and a flicker of six first-order stages from 16 us to 1 s shared by successive windows, both set from the noise analysis.
     - Row model_allan (within 20 %), the model's Allan deviation from its phase at 16 us and 4.096 ms against benches/allan.py's: 1.9, 1.7, 2.0, 1.6 and 2.0 % at tt, ss, ff, fs and ss_rc_low. At tt the analysis gives 1.85e-4 at 16 us and 4.49e-5 at 4.096 ms, and the model 1.85e-4 and 4.41e-5.
   * - H9
     - serious
     - The comparator's RAMP fingers sat 0.5 um from the edge of their n-well and the VREF fingers 5.7 and 6.7 um, the pair had no dummies, and its centroids were 0.5 um apart.
     - A B B A on one centroid, dummies at both ends, every input finger the same distance from its well edge. The kit's documentation states no well-proximity distance, so the project takes 2.0 um.
     - Command bench layout of ``signoff/core.toml`` in the run: every input finger 2.2 um from its well edge, spread 0 um, centroid offset 0 um (rows well_gap, well_gap_spread and pair_centroid).
   * - H10
     - serious
     - The ramp MIM covered the matched PMOS row unevenly, 46 to 100 % of each finger's gate, and three of eight cascodes.
     - No MIM over the nfet pair, the PMOS row with its cascodes or the comparator pair. The VBP and VBPC decaps lie over the bias resistor and the leak.
     - Command bench layout: MIM area over the gates of those three groups 0, 0 and 0 um^2 (rows mim_nfet_pair, mim_pmos, mim_comparator).
   * - H11
     - minor
     - VREF ran 32 um beside OSC (3.4 fF), and VBP2 ran 205 um through the one-shot's channel with 15.5 fF to switching nets.
     - Quiet nets are kept away from switching ones, with grounded shields where they cross.
     - Command bench layout, each quiet net's coupling to all switching nets together (rows quiet_*, under 0.5 fF): VREF 0.32, VBP2 0.40, VBP 0.007, VBPC 0.09 and the resistor node 0 fF. RAMP's coupling to the reset path and one-shot fell from 4.9 to 1.3 fF (extraction of the second drawing).
   * - H12
     - minor
     - No guard ring, the resistor row partly untapped, and the pair's substrate tap on a VSS track that also carried the reset switch's current.
     - p-tap ring round the nfet pair and resistor, n-tap rings round the PMOS row and the comparator pair, and a VSS rail of its own for the oscillator, meeting the ring only at the VSS port.
     - Drawn so in layout/core.py and checked by reading the GDS (doc/core_layout.png). A capacitance-only extraction has no substrate, so no bench sees it; the rule stands in.
   * - H13
     - minor
     - Devices and MIMs covered 20.9 % of the core's 24,221 um^2 box.
     - The core is drawn again into at most 12,000 um^2, with 31.1 by 12 um kept free beside the cascodes for later work.
     - Row core_area of signoff/core.toml: 11,768 um^2 (148.2 by 79.4 um).
   * - H14
     - serious
     - The supply row at ss transistors with low R and C (27 C, extracted core) gave 1.14 %/V against the specification's 1.0 %/V.
     - ss_rc_low is a corner of signoff/thermo.toml, and every row runs there. The second drawing cut the reset path's wire and the couplings, the bias PMOS cascodes and the mirror's output cascode went to W 8 L 2, which halves the loop's own supply movement, and the comparator tail to 12 units (Design failures, Supply row missed at ss with low R and C).
     - supply bench at ss_rc_low in the run: 0.86 %/V. deadtime bench there: 28.56 ns at 1.62 V and 27.62 ns at 1.98 V (9.4 %/V), 5.77 % of the period (row dead_share, at most 6 %).

Fifth round
-----------

A reading of the plan's repairs and of its chopped mirror mode corrected three of the first fixes before they were built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - P1
     - serious
     - A watchdog armed at the gate's rise with a one-period limit would trip on every good conversion at ss -40 C and with 1 uA forced, because the progress toggle then flipped only once the gate's copy was high, and a three-period limit would let a 5 us stall at 3.5 MHz lose about 18 counts with ERR low.
     - The progress toggle runs free, and one limit of 32 CLK cycles holds from the gate's rise to the capture.
     - Logic testbench: 0.576 MHz (0.6 MHz less 4 %) from reset, 40 short and 4 full windows without ERR, longest gap 28 cycles against 32; a 2.5 us outage at 5 MHz caught in both window lengths; the outage pairs of H1.
   * - P2
     - serious
     - The plan's dead time from the internal bias was wrong in IFORCE mode, and fitting C VREF and Q_dead to the normal-mode runs would have made the check on them zero by construction.
     - t_dead = Q_dead / I_VBP + t0 + t_1uA sqrt(1 uA / I_VBP), with I_VBP the bias current in normal mode and the forced current in IFORCE mode. The third term was added when the first two left the model 0.19 to 0.44 % fast (Design failures). Neither check is used by the fit.
     - Rows model_normal and model_forced in the run (H5, H7).
   * - P5
     - serious
     - A derated hold slack of at least 0.1 ns failed with the flow's margin at 0.1 ns, because the 5 % derate comes after repair, and the installed OpenSTA has no -datapath_only, while asynchronous clock groups would override a bound on the count's path.
     - HOLD_SLACK_MARGIN 0.2 ns, false paths into the synchronisers instead of clock groups, and set_max_delay -ignore_clock_latency 62.5 on the count's path.
     - Flow bench in the run (H3): hold 0.194 ns, count path 60.92 ns.

R6 stays open. With the second drawing the deadtime bench in the run gives the dead time moving 7.4, 8.9, 5.6, 5.9 and 9.4 %/V from 1.62 to 1.98 V at tt, ss, ff, fs and ss_rc_low, against the budget of 5 %/V. Most of it is gate delays of the reset path and one-shot at the slow corners, and the ramp's start after reset. The supply row is met at every corner.

Sixth round
-----------

The sixth round ran the macro of commit a2cdf97 at crossings of process, supply and passives that the five CI corners do not hold, and found the residual at -2.21 C at fs transistors, 1.98 V, with low R and C. Its findings are below. The runs of this round were made on 2026-12-23 on the circuit and drawing of commit a2cdf97, with the benches of commit 231b55c (tempco and osc at reltol 1e-4), unless a row says otherwise. ``grid`` is ``make crossings``, ``supply grid`` is ``make crossings-supply``, and ``review attribution C`` is ``signoff sim benches/review/review.toml attribution --corner C --samples 0``.

Attribution (H15)
~~~~~~~~~~~~~~~~~

The attribution bench holds RAMP at half of VREF and takes the ramp current of bias and mirror at -40, 27 and 85 C on the extracted core, then runs the whole oscillator at the same temperatures and splits each period into the ramp, the delay from RAMP crossing VREF to the reset's rise, the reset width and the rest. Each bow is the error at 27 C of the straight line through -40 and 85 C, in C. The dead time's bow is the oscillator's less the current's (review attribution at each crossing).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bow of the ramp current
     - Bow of the oscillator
     - Bow from the dead time
     - Dead time, % of the period, -40 / 27 / 85 C
     - Delay to reset, ns
     - Reset width, ns
     - Rest, ns
     - RAMP after reset, mV
   * - tt
     - +0.14
     - +0.32
     - +0.18
     - 4.62 / 4.80 / 4.75
     - 20.4 / 17.0 / 14.7
     - 11.2 / 8.15 / 6.60
     - +1.41 / +0.58 / -0.41
     - -1.42 / -1.11 / -0.79
   * - fs, 1.98 V, low R and C
     - -1.55
     - -1.94
     - -0.40
     - 5.16 / 5.11 / 4.85
     - 16.0 / 12.5 / 9.74
     - 8.89 / 6.35 / 5.12
     - +0.02 / -0.92 / -1.21
     - -1.59 / -1.14 / -0.59
   * - fs, 1.62 V, low R and C
     - -0.46
     - -0.97
     - -0.51
     - 5.35 / 5.21 / 4.83
     - 16.4 / 12.7 / 9.68
     - 9.38 / 6.64 / 5.33
     - +0.06 / -0.96 / -1.30
     - -1.11 / -0.58 / -0.04
   * - sf, 1.98 V, high R and C
     - +0.84
     - +1.20
     - +0.36
     - 3.73 / 4.10 / 4.30
     - 24.1 / 20.5 / 18.3
     - 12.6 / 9.40 / 7.72
     - +0.18 / +0.99 / +1.01
     - -1.57 / -1.36 / -1.14

Most of the moving bow is the bias's. At the worst crossing the ramp current alone bends by -1.55 C of the oscillator's -1.94 C, and against tt the current moves by -1.69 C and +0.70 C at the two ends, the dead time by -0.69 C and +0.19 C. The reset width times the current stays within 4 % over temperature at every crossing, so the timer follows 1/I. The delay times the current rises from -40 to 85 C by 19 % at tt and 20 % at sf, and by 1 to 5 % at fs, because the comparator's first stage works in its linear region. The rest swings by up to 1.8 ns, partly the charge that the reset leaves on RAMP. The current's own bow comes from the PMOS mirror's headroom: at fs with low R and C the ramp current reaches 4.4 uA at 85 C, and the wide side's cascode leaves saturation while its partner does not (Design failures, Bias bow at fs with low R).

The attempts on the circuit are in Design failures, each with its figures: nine sizings of the cascodes and their gate bias and a standard-threshold mirror for the bias, a larger first stage and a doubled tail for the comparator, a larger reset switch for the ramp's start, and three for R6. Every mend of the bias's bow that was found moves the supply row over its limit or does not fit the core, and the comparator's and the switch's either broke another crossing or did not fit. None was built, so the circuit is that of commit a2cdf97, the drawing differs from it only by the repairs of H21, and H15 stays open (signoff/pending).

The grid (H15)
~~~~~~~~~~~~~~

``make crossings`` runs the tempco bench on the extracted core at 20 crossings, five processes at 1.62 and 1.98 V with low or high R and C, each at the seven temperatures of the bench, with the committed curvature c = 7.71446e-5. The table is the one that benches/review/grid.py prints (grid, commit e20c181, with the layout repairs of H21). The same grid on the drawing of commit a2cdf97, with c = 8.15944e-5 (grid, commit 231b55c), gave the same table within 0.03 C and 0.01 MHz.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Residual, C
     - Bow before curvature, C
     - Dead share at -40 C, %
     - Dead share at 85 C, %
     - f27, MHz
   * - tt, 1.62 V, low
     - -0.41
     - +0.20
     - 5.46
     - 5.55
     - 2.8312
   * - tt, 1.62 V, high
     - +0.58
     - +0.88
     - 4.15
     - 4.21
     - 1.3218
   * - tt, 1.98 V, low
     - -0.84
     - -0.54
     - 5.26
     - 5.47
     - 2.8373
   * - tt, 1.98 V, high
     - +0.55
     - +0.85
     - 3.99
     - 4.15
     - 1.3236
   * - ss, 1.62 V, low
     - +0.26
     - +0.47
     - 5.93
     - 6.30
     - 2.8946
   * - ss, 1.62 V, high
     - +0.76
     - +1.06
     - 4.52
     - 4.73
     - 1.3484
   * - ss, 1.98 V, low
     - -0.64
     - -0.38
     - 5.67
     - 6.12
     - 2.9037
   * - ss, 1.98 V, high
     - +0.75
     - +1.05
     - 4.31
     - 4.64
     - 1.3509
   * - ff, 1.62 V, low
     - -0.86
     - -0.57
     - 4.97
     - 4.80
     - 2.7700
   * - ff, 1.62 V, high
     - -0.06
     - +0.32
     - 3.77
     - 3.66
     - 1.2960
   * - ff, 1.98 V, low
     - -1.40
     - -1.10
     - 4.83
     - 4.77
     - 2.7743
   * - ff, 1.98 V, high
     - -0.07
     - +0.33
     - 3.66
     - 3.63
     - 1.2974
   * - sf, 1.62 V, low
     - -0.20
     - +0.40
     - 5.21
     - 5.89
     - 2.8356
   * - sf, 1.62 V, high
     - +0.92
     - +1.22
     - 3.91
     - 4.37
     - 1.3242
   * - sf, 1.98 V, low
     - -0.38
     - -0.13
     - 4.96
     - 5.77
     - 2.8420
   * - sf, 1.98 V, high
     - +0.90
     - +1.20
     - 3.73
     - 4.30
     - 1.3263
   * - fs, 1.62 V, low
     - -1.27
     - -0.99
     - 5.34
     - 4.83
     - 2.8354
   * - fs, 1.62 V, high
     - -0.47
     - -0.17
     - 4.13
     - 3.95
     - 1.3215
   * - fs, 1.98 V, low
     - -2.25
     - -1.95
     - 5.16
     - 4.85
     - 2.8428
   * - fs, 1.98 V, high
     - -0.40
     - -0.10
     - 3.99
     - 3.99
     - 1.3230

19 of the 20 crossings are within 2.0 C. fs at 1.98 V with low R and C gives -2.25 C and stays over the limit. The supply row ran over the ten crossings of process and passives (supply grid, commit e20c181; the bench sweeps the supply itself). It is largest with low R and C at ss (0.864 %/V), then fs (0.722), sf (0.622), tt (0.592) and ff (0.433), and with high R and C it lies between 0.278 and 0.510 %/V. CI therefore keeps ss_rc_low for the supply row, and fs_rc_low (fs, 1.98 V, low R and C, 85 C) replaces fs for the residual. The row residual_fs is aimed at fs_rc_low at both ends of the supply, where the grid gives -1.27 C at 1.62 V and -2.25 C at 1.98 V. The residual and residual_fs rows are pending at that corner.

The stretch residual of 1.0 C is missed at ff (1.42 C in the CI run of 285690e) and at fs_rc_low, and met at tt, ss and ss_rc_low. Each circuit attempt above was also an attempt at the stretch at every named corner, judged by the bow that it left at the worst crossings, and none of them was built. The stretch needs the bow to stop moving with the crossing, which the bias's headroom prevents today.

Comparator share (Q3 of the seventh round)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

benches/review/comparator_share.py takes f27 of one mismatch sample as built, then swaps the comparator's two input devices and the two sides of its mirror load in a copy of the extracted netlist, so that each device of the first stage sits in its partner's place with its own mismatch draw, and the stage's offset changes sign. Over the 20 fixed-seed samples at tt (``signoff sim benches/review/review.toml comparator_share --corner tt --samples 20``, commit b356aaf, on the extracted core of commit a2cdf97), f27 as built has a mean of 1.8677 MHz and a sigma of 2.325 % (1.777 to 1.954 MHz), and swapped a sigma of 2.228 %. Half the difference of the two, the comparator's part, has a sigma of 0.957 %, 17 % of the variance, and the rest 2.072 %.

For the chopped mode to halve the spread, everything that the rotation does not cancel must stay under 1.16 %. The comparator leaves 0.957 %, so the nfet pair, the resistor and the capacitor together may leave up to 0.66 %. A Pelgrom estimate for the nfet pair (a threshold mismatch of 0.3 mV between the narrow string and the four wide ones, against about 145 mV across the resistor) gives about 0.2 %, and the resistor and the capacitor carry no mismatch between two devices. The rotation alone should then leave about 1.0 %, and the comparator's swap is not built now. This margin is inside the sampling error of 20 samples (about 16 % on a sigma), so the chopped mode's own attribution, with the three phases of each sample, decides it again, and its switches would load D1 and D2, where dead_share has 0.23 % of margin at ss_rc_low. The larger first stage that would have cut the comparator's share without a swap is in Design failures (Comparator with a larger first stage).

Findings
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and result
   * - H15
     - serious
     - The residual reaches -2.21 C at fs transistors, 1.98 V, low R and C, on the extracted core, and before the curvature term the bow moves from -1.89 to +1.24 C over the crossings against +0.31 C at tt.
     - Attribution first, then the circuit. The bow is mostly the bias's (attribution above). The mends of the bias that were found cost the supply row or do not fit the core, so none is built. CI's own corners are now the grid's worst: fs_rc_low for the residual and ss_rc_low for the supply row.
     - Open (signoff/pending). Attribution, grid and supply grid above. Grid: 19 of 20 crossings within 2.0 C, -2.25 C at fs, 1.98 V, low R and C.
   * - H16
     - minor
     - The model's VDD_V has no floor and no check: unconnected it reads 0 V in Icarus, and at 0 V the oscillator still runs.
     - Below 1.62 V, and with VDD_V unconnected, the model gives no edges, so the counter ends with ERR and COUNT 0. Out of range is an error once for each excursion while RST_N is high, so a chip's power-up ramp under reset stays quiet. Above 1.98 V it runs on its supply law.
     - benches/model/tb_supply.sv on each corner's own fitted set: a 0 to 1.6 V ramp under reset, 1.8, 1.5, 0 and 2.1 V out of reset, reset released at 0 V, a drop to 1.5 V inside a window, and a second instance with VDD_V unconnected. Row model_vdd_range: 0 failed checks, no edges and ERR below the floor, the five expected errors in order and none under the power-up ramp, at tt, ss, ff, fs and ss_rc_low (sim model C, commit 5712ea0 on the drawing of a2cdf97), and at the CI corners in the run.
   * - H17
     - minor
     - The model's supply slope is taken at 27 C and used at every temperature.
     - The supply acts on the ramp current, the mirror's copy and the dead time, each as 1 + a dV + b dV^2 with a and b fitted at -40, 27 and 85 C. The dead time's part comes from forced runs at normal mode's bias current at 1.62, 1.8 and 1.98 V.
     - Rows model_supply (normal mode at 1.62 and 1.98 V at -40, 27 and 85 C against the whole transistor oscillator, at most 0.1 %) and model_supply_slope (at most 0.1 %/V). Worst of six points 0.020, 0.012, 0.014, 0.011 and 0.004 %, slope error 0.017, 0.030, 0.007, 0.017 and 0.005 %/V at tt, ss, ff, fs and ss_rc_low (sim model C, commit 5712ea0). The transistors' own slope spans 0.39 to 1.93 %/V over those corners and temperatures. The fit never sees the whole oscillator at the two supplies.
   * - H18
     - minor
     - The dead-time law's three terms are solved exactly from three forced currents, and t0 comes out negative.
     - Least squares over 1, 2, 3, 4 and 5 uA with every term at least zero. With t0 held at zero the three terms left 0.053 % at tt and 0.165 % at fs, because at fs and 85 C the dead time falls faster than 1/I above 4 uA, so the law has a fourth term, -t_fall I / 1 uA (Design failures, Dead-time law held at zero).
     - Rows model_deadtime_fit (largest period error of the fit, at most 0.03 %) and model_offgrid (1.5 and 2.5 uA forced at 0 and 65 C, off the fit's grid, at most 0.1 %). Fit residual 0.0012, 0.0039, 0.0078, 0.0080 and 0.0033 %, off-grid error 0.006, 0.003, 0.021, 0.058 and 0.007 % at tt, ss, ff, fs and ss_rc_low (sim model C, commit 5712ea0).
   * - H19
     - minor
     - tempco and osc ran at the default reltol, where one frequency carries 0.03 to 0.05 % of solver error.
     - reltol 1e-4 in both. The tempco bench prints period_drift_pct, the largest difference of early and late periods over its seven temperatures, and the dead share at each temperature.
     - Grid: period_drift_pct within 0.005 % at 15 of 20 crossings, at most 0.0085 % (sf, 1.98 V, high R and C), about 0.02 C. The tempco bench at tt took 501 s instead of 368 s, and osc 34 s instead of 25 s (``sim tempco tt`` and ``sim osc tt``, one thread each).
   * - H20
     - minor
     - Short stalls that repeat are not bounded by the watchdog, the datasheet's gap rule was too broad, and the counter's comment gave 53 cycles where the page gives 54.
     - The datasheet says what the watchdog sees (single gaps of at least 2.06 us end with ERR) and what it cannot (short gaps that repeat read as a slower oscillator, and a gap in the probe only delays the window). DONE follows the capture by 54 CLK cycles in the RTL comment and on the page.
     - Logic testbench: at 1.9 MHz, stopped for 1.3 us after every 20th edge, COUNT 6925 and 6928 against 7782.4 with ERR low, and after every edge 2242; at 5 MHz, 1.6 us after every edge, 2275 against 20480; 1.6 us after every 20th edge ends with ERR. Each case prints what it gives, and every DONE is checked against the edges in its window (sim logic: 0 failures).
   * - H21
     - minor
     - Layout: vn couples 0.517 fF to RAMP, two ring sides have no metal, the VREF shield sits on the oscillator's VSS, the oscillator's VDD runs along the PMOS row's source rail, the comparator's input fingers sit at unequal side distances, and the resistor comment is wrong.
     - vn's stubs go up to the channel above the cascodes and reach the bias nfets by a riser beside the bias pfets, and vn is in the quiet list with its own row. Every ring side carries metal 1 with contacts, and the wires that cross a side do so on metal 2. The VREF shield is tied to the p-ring's VSS by its own riser. The oscillator's VDD comes from the pin on its own metal 2 feed. The resistor's comment is mended. The comparator's input fingers keep their side distances: in one A B B A row A is always outside, and equal distances need the pair drawn two by two, which is left open (signoff/pending).
     - ``signoff run signoff/core.toml`` on commit d1c3a59: SIGNOFF PASS, box unchanged at 148.2 by 79.4 um, layout.vn_ff 0.054 fF (was 0.517), vbpc_ff 0.098, vbp_ff 0.003, vref_ff 0.322 and vbp2_ff 0.404 fF. Side distances 7.5 and 13.1 um to the nearest side edge for A and B.
   * - Q3
     - serious
     - The chopped mode's need for the comparator's input swap rested on an estimate of the comparator's share, and the swap's switches would load D1 and D2 where dead_share has little margin.
     - The comparator's share is measured (section above): 0.957 % of a sigma of 2.325 %. By that figure the rotation alone should halve the spread, so the swap is not built into the comparator now, and the chopped mode's three-phase attribution decides it again.
     - review comparator_share tt, 20 samples (commit b356aaf, extracted core of a2cdf97).
   * - H22
     - minor
     - Datasheet and README called the settled oscillator the first edge, and omitted the residual's trim supply and the noise row's two-sample form.
     - Rows and the tester's paragraphs now state each.
     - Documents only, nothing run.
