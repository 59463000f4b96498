# Design failures

Each entry is a failure met while building the macro, with its cause and the fix that went in.

## Bias current 30% low at the typical corner

The first cascode bias for the NMOS strings left the narrow-side string in triode, and the current came out at 2.11 uA instead of about 3 uA in the first operating-point run. The cause was the VNC generator, a single long diode that sat too low for a three-device string of 15 um units. The generator is now a PMOS source on VBP into a three-device stack of long NMOS diodes, which tracks the string's own gate-source drop.

## Temperature sweep read stale frequencies

The first tempco deck measured rises 5 to 25 in a 14 us transient. At -40 C the oscillator gave fewer than 25 rises, the measure failed, and the vector kept its initial values, so the sweep printed 0, 1 and 2 as frequencies without an error. The deck now measures rises 4 to 12 in 16 us, deletes every vector after each temperature so that a failed measure stops the run, and writes its table for the post-script, which rejects a missing or non-positive value.

## Supply bench too short at the slow corner

The supply deck measured 40 periods in 24 us. At ss and 27 C the oscillator runs near 1.5 MHz, the 45th rise never came, and the row was not measured. The deck now measures 16 periods from the fourth rise.

## Vectors lost across transient runs

The IFORCE deck computed its return error after a second transient, but `destroy all` had removed the first run's measures with their plot, and ngspice stopped on the missing vector. The figures of the first run are now copied into a vector of the constant plot before the second run.

## wrdata with a single scale on constant vectors

`wrdata` with `wr_singlescale` refuses vectors of the constant plot. Tables that hold one value per temperature are now written line by line with `echo`.

## Bias dead after a supply ramp

The first start-up lifted VN, the gate line of the NMOS strings, from a res_xhigh_po leak node. From a ramp of the supply at the typical corner the resistor voltage reached 56 mV and fell back to zero, and the oscillator never ran, although every transient from the operating point had looked right. The NMOS cascode bias VNC comes from a PMOS device on VBP, so it stayed at zero while VBP followed VDD through its decoupling capacitor, and the lifted VN switched the start-up off by itself. The start-up now pulls VBP and VBPC down instead, and VN rises only when the PMOS side really carries current.

## Counter counted CLK edges twice under d_cosim

The first whole-circuit run gave a window of 8 us instead of 16 us. The adc_bridge had separate low and high thresholds, so a time step inside a CLK edge gave an unknown level, and Icarus takes 0 to X and X to 1 as two rising edges. The bridges now have one threshold at VDD/2.

## False short periods at the fast corner

The start-up bench at ff with the 1 us ramp failed its first-edge measure: among periods of 276 ns it found one of 0.7 ns and others of 233 ns and 389 ns. The rising edge of OSC rang around VDD/2 from one time step to the next, which is the trapezoidal rule's numerical ringing with time steps of up to 1 ns, not the circuit: the same run with a 0.5 ns limit, or with Gear integration, gave every period within 0.4% of 276 ns. Every transient bench now limits the step to 0.5 ns.

## Comparator mirror dominated the noise

The first noise run gave 0.020 C rms at tt, within the specification's limit but over the stretch goal, and 80% of it came from the 1 um by 1 um NMOS mirror load of the comparator's first stage. A 4 um by 4 um load cut the noise to 0.010 C but doubled the comparator delay to 28 ns through the mirror's gate capacitance, and the dead time rose to 6.7% of the period. The load is now 2 um by 2 um: 0.013 C rms at tt with a delay of 19 ns.

## Start-up fault read as a crash

The planted fault that ties the start-up off was not caught by the first full run, although the start-up row failed. The start-up measure stopped with an error on a dead bias, so the row gave no value, and a run with no value counts as a crash rather than a failed figure. The measure now gives a bias or an oscillator that never settles the run's whole length after the supply crossing, at least 60 us, and says why on its error output. Broken or too short records still stop it with an error.

## Leak model overflow at a supply crossing

The tempco deck at sf with high R and C and 1.98 V stopped in its operating point at 0 C with `Error: 1.02454e+215, 2 out of range for ^` from the body of the second leak strip, and signoff voided the run (`signoff sim benches/review/crossings.toml tempco --corner sf_198_rc_high --samples 0`). The leak was then two res_xhigh_po strips of 170 um in series. The number in the message is the body's bq2 |V| Efac, which puts 1.6e217 V across the strip, and the end that ran away was the join between the strips, because at DC nothing but the two bodies held it. The kit's body term makes the resistance of a 170 um strip fall to zero at about 1.4 kV across it and turn negative beyond, where its slope conductance fades as 1/V^2. A Newton trial that threw the join past that point never came back, and the squared term overflowed. The deadtime deck had hidden the same failure with `.option noopiter`.

The leak is now one strip of 340 um from VDD to st, with the same resistance. It has no join, and st is the drain of xnsn, whose junction conducts below VSS and breaks down near 11.7 V. No trial can then put more than about 13 V across the strip, while its model turns over at about 2.6 kV. The same run now ends cleanly, and the deadtime deck has lost its option. The strip must also be drawn as one piece, because strips joined on metal would bring the floating join back in the extracted core.

## Residual of 4.6 C at fs

With XN3 at W 0.5 L 0.5, the tempco bench at fs gave a residual of 4.58 and 4.57 C at 1.62 and 1.98 V, against the limit of 2.0 C (`signoff sim benches/review/crossings.toml tempco --corner fs_162 --samples 0`, on the schematic). Fast pfets against slow nfets make the comparator's load strong and XN3 weak, and when hot the second stage lost to its load. The output fell only part way before the one-shot fired, so the dead time rose with temperature instead of following 1/I, and the frequency stopped rising in proportion above 45 C. XN3 is back at W 1 L 0.5, twice the W/L of XN1, and the residual at fs is 1.27 and 1.07 C on the schematic and 0.54 and 0.47 C on the extracted core. signoff/thermo.toml now runs every row at fs as well, with the row residual_fs at both ends of the supply.

## Dummy fingers kept by LVS

The first LVS run of the drawn core found two nfet_01v8 and six pfet_01v8_lvt devices more in the layout than in the schematic. The dummy fingers at the ends of the nfet pair, the bias PMOS row and the two current-source rows sat under the band's own poly, so their gate was VN, VBP, VBPC or VBP2 while source and drain were tied to the supply, and LVS does not drop such a device. Each dummy now has its own poly, cut from the band and tied to its supply like its diffusion, and the band is contacted in a gap between two of its inner fingers.

## Dead time doubled on the first extraction

The first run of the deadtime bench on the extracted core gave 57.6 ns of dead time at tt, 10.1% of the period, against 25.9 ns on the schematic, and f27 fell from 1.97 to 1.72 MHz (`signoff sim signoff/thermo.toml deadtime --corner tt --samples 0`). The comparator delay had grown from 18.8 to 31.9 ns and the reset width from 6.4 to 24.8 ns. Both are set by bias currents of about 0.5 uA per unit, so every femtofarad of wire on their nodes costs about a nanosecond. The one-shot's timer sources sat at the far end of the second leg's row, which put 11 fF of wire on TD and 12 fF on DN, the comparator output ran 26 fF across the core, and D2 carried 7 fF. Taking the wiring of each node out one at a time in a schematic copy showed D2 as the largest single term, at 7.6 ns for its 7 fF.

The layout now puts the timer sources and the comparator's output load beside the one-shot, stands the one-shot's pfets and nfets in columns across one channel, places the comparator's nfet loads next to its input pair with both drains on the channel's upper tracks, and packs the channel tracks at 0.45 um. That left D2 at about 7 fF, because the loads cannot sit inside the pair's well, so the circuit changed too. The comparator tail has 10 units of the second leg instead of 5, the timer has two source units, and the gates on the reset path are two to two and a half times their first width. XN3 went to W 0.5 L 0.5 for a smaller gate on D2 and came back to W 1 after the crossing run at fs showed its second stage losing to the load when hot (Design review, Crossings of the corners). In the CI run of 2026-12-23 the dead time is 5.27 to 5.45% of the period at tt, ss, ff and fs, and the supply current is 19.0 uA at tt.

## Supply sensitivity nearly doubled after extraction

With the first sizing fix, the supply bench on the extracted core gave 0.97 %/V at ss against 0.43 %/V on the schematic (`signoff sim signoff/thermo.toml supply --corner ss --samples 0`). The dead time moved 12% per volt, because the reset path's small gates drove the drawn wires with edges that depend on VDD, and at 6% of the period that alone was 0.7 %/V. Doubling the gates on the reset path and raising the comparator current brought it to 0.72 %/V at ss, and the CI run of 2026-12-23 gives 0.67 to 0.79 %/V at tt, ss, ff and fs.

## Start-up fault no longer caught

Once the core was listed by its layout, the planted start-up fault was no longer caught, because its patch changed only cells/bias.sp and every start-up run now simulates the extracted core. The patch now makes the same slip in the layout script too, and the fault's build redraws the core.

## Noise deck shorted to the macro's VBP

When the benches moved their pins and loads into one include (benches/macro.inc), the noise bench's operating point came out with 450 mV across the bias resistor and 15 uA in the ramp, and benches/allan.py stopped it (`signoff sim signoff/thermo.toml noise --corner tt --samples 0`). The separate bias of the noise deck had a net called VBP, and the include names the macro's own bias net vbp. ngspice ignores case, so the two biases were one net. The noise deck's own nets are now SBP, SBPC and SBP2, and the same run gives 0.0121 C rms again, the figure from before the change.

## Model slope against the transistors

The first fit of the model took C VREF as the forced current times the ramp time, averaged over -40, 27 and 85 C, and Q_dead as the forced current times the rest of each period. At tt the model then read 1.0% high at 85 C but only 0.03% high at -40 C, and the model_slope row failed with 2.19% (`signoff sim signoff/thermo.toml model --corner tt --samples 0`). The ramp time at a given forced current does not scale exactly as 1/I over temperature. It implies a C that rises by 1.2% from -40 to 85 C, most likely from the mirror's copy of the forced current, so a constant C left that drift to the frequency. Q_dead is now what each period needs beyond the mean C VREF, so it carries the drift and the model meets the forced oscillator at all three temperatures. The same run then gave 0.21% at tt, and 0.19 to 0.29% at the other corners.

## Outage from a window's gate rise gave a short count

The logic testbench with the outage pairs of the Design review's fourth round, run on the counter whose rate watchdog was armed only once the window's acknowledge had been seen (`bash tests/logic/run.sh`), failed 18 checks. An outage of 30 us inside one window was caught, but one of 45 us from the next window's gate rise gave DONE with ERR low, and so did the pairs of 40 and 50 us and of 60 and 55 us. The counts were 8102, 8092 and 8082 against 8192 at 2 MHz, and 5429, 5422 and 5415 against 5488.6 at 1.34 MHz. The short-window pairs were caught by the 256-cycle timeout. The progress toggle now flips at every OSC edge, the watchdog runs from the gate's rise to the capture with one limit of 32 CLK cycles, and the rise check whose limit followed the probe's delay is gone. The same testbench gives 0 failures.

## Dead time not linear in 1/I

The first fit of the new model took the dead time as Q_dead / I_VBP + t0 from the forced oscillator at 1 and 5 uA, as planned. Against the whole oscillator in normal mode at -40, 27 and 85 C it read 0.19 to 0.44 % fast at the five corners (a copy of the law applied to the model bench's runs), against the row model_normal of 0.1 %. Part of the dead time is the comparator's first-stage time constant, which scales as 1/sqrt(I) rather than 1/I, so the line through 1 and 5 uA misses the bias's own current of about 2.5 uA. The model now has a third term, t_1uA sqrt(1 uA / I_VBP), fitted with a third forced current of 3 uA, and the ramp current is cubic in temperature. The same check then gave 0.021 to 0.053 % at tt, ss, ff and ss_rc_low, and 0.156 % at fs.

## Model oscillator deck too short at ss

The model bench's normal-mode deck first measured eight periods in 7 us. At ss and -40 C the eighth rise never came and the run stopped on a failed measure. It now measures four periods from the fourth rise in 8 us, with reltol 1e-4, because at the default tolerance single periods wandered by 0.07 to 0.1 %.

## Supply row missed at ss with low R and C

A run of the supply bench at ss transistors with low R and C, 27 C, on the first drawn core gave 1.141 %/V against the specification's 1.0 %/V (`signoff sim signoff/thermo.toml supply --corner ss_rc_low --samples 0`). Low R and C raise the current and shorten the ramp, so the dead time is 6.4 % of the period there, and it moved 9.6 %/V with VDD. The corner is now part of signoff/thermo.toml with every row.

The second drawing of the core took wire off the comparator's D1 and D2 and the one-shot's nodes and cut the quiet nets' couplings, and the bench then read 0.963 %/V. That figure was luck. At the default tolerance each frequency wanders by about 0.01 % from one window of 16 periods to the next, which moves the supply figure by up to 0.05 %/V, and with reltol 1e-4 the same drawing read 1.003 %/V. Splitting the supply in an extracted copy (the oscillator's devices on a fixed 1.8 V, the bias on VDD, and the other way round) gave 0.35 %/V from the bias and mirror and 0.64 %/V from the comparator, one-shot and second leg. Widening the one-shot's two slowest pull-ups gave 0.987 %/V and making its pfets pfet_01v8_lvt of L 0.35 gave 0.993 to 1.17 %/V, against 0.963 for the same drawing, all at the default tolerance, because their larger gates slowed the stages before them. The bias PMOS cascodes were W 4 L 1. VBP follows VDD and vn does not, so one cascode's drain moves with the supply, and at L 1 that moved the loop's current 0.29 %/V at this corner. At W 8 L 2, with the mirror's output cascode the same, the loop moves 0.15 %/V, and the supply bench reads 0.895 %/V on the copy. The comparator tail went from 10 to 12 units for the dead time (next entry), and on the drawn core the supply row now reads 0.862 %/V, with reltol 1e-4 in the supply and deadtime benches.

## Dead time at 6 % of the period at ss with low R and C

The row dead_share (at most 6 %) gave 6.43 % at ss_rc_low on the first drawn core and 5.96 % on the second, with a comparator delay of 19.0 ns and a reset width of 10.1 ns at 2.5 uA forced. Shortening the one-shot's timer with a third source unit made the reset end on the comparator's recovery instead, and the dead time then moved 19 %/V with VDD and the supply figure rose to 1.7 %/V, so the timer stays at two units. Twelve tail units instead of ten cut the comparator delay to 17.3 ns, and dead_share is 5.77 % at ss_rc_low on the drawn core.

## Reset width grew on the second drawing

On the second drawing the reset width at ss_rc_low rose from 9.34 to 10.1 ns although the one-shot's nodes carried less wire. In the first drawing RAMP coupled 5.6 fF onto VBP2, and its drop at each reset pulled VBP2 down and sped up the timer's source units. With that coupling gone the timer charges at its own current. The width now follows the bias as designed, and the dead time is brought back by the comparator (previous entry).

## Model 0.12 to 0.18 % off at fs

With the three-term dead time the row model_normal was met at tt, ss, ff and ss_rc_low but missed at fs, with 0.156 % on the first drawn core and 0.121 % on the second (`signoff sim signoff/thermo.toml model --corner fs --samples 0`). Taking the ramp current from the extracted core with RAMP held, instead of from the schematic leaf cells, corrected a current 0.06 to 0.08 % low, but left 0.177 % at 85 C. The cause was the mirror's copy. The fit used one gain for all temperatures, 1.0014 at fs, while the copy runs gave 1.0001 at -40 C and 1.0031 at 85 C. The forced runs at 85 C then read a ramp current 0.17 % low, and the dead-time fit took the difference as 0.7 ns less dead time, which the normal-mode oscillator does not have. The gain and offset of the copy are now quadratics through the three fit temperatures, and the same run gives 0.016 % at fs, and 0.009 to 0.015 % at tt, ss and ff.

## Bias bow at fs with low R: the PMOS mirror's headroom

The sixth round of the design review found the residual at -2.21 C at fs transistors, 1.98 V, with low R and C. The attribution bench on the extracted core of commit a2cdf97 (review attribution, section H15 of the design review) put most of that bow in the ramp current itself: -1.55 C of the whole oscillator's -1.94 C, against +0.14 C of +0.32 C at tt. At that crossing the current is about 4.4 uA at 85 C and the slow PMOS needs its largest overdrive, so the wide side's cascode xpac leaves saturation while the narrow side's xpbc does not, and the mirror's ratio bends with temperature. For both devices of one side to stay saturated, the LVT threshold must exceed the cascode's saturation voltage once the VBPC diode is sized for it, and hot, at low R, it no longer does.

Every attempt below ran the attribution bench and the supply bench on the schematic (`signoff sim benches/review/review.toml attribution --corner tt,fs_198_rc_low --schematic` and `signoff sim signoff/thermo.toml supply --corner ss_rc_low --schematic`, on 2026-12-23). The drawn sizes give a current bow of -1.55 C at fs_198_rc_low and a supply figure of 0.533 %/V at ss_rc_low on the schematic, where the extracted core gave 0.862 %/V.

| Cascodes | VBPC diode | Current bow, fs_198_rc_low | Supply row, ss_rc_low |
|---|---|---|---|
| W 8 L 2 (drawn) | W 1 L 9 | -1.55 C | 0.533 %/V |
| W 8 L 2 | W 1.7 L 9 | -1.41 C | 0.731 %/V |
| W 8 L 2 | W 2.5 L 9 | -1.37 C | 1.672 %/V |
| W 8 L 1 | W 1 L 9 | -1.39 C | 0.570 %/V |
| W 8 L 1 | W 2.5 L 9 | -0.90 C | 1.254 %/V |
| W 16 L 1 | W 2.5 L 9 | -0.74 C | 1.045 %/V |
| W 24 L 1 | W 2.5 L 9 | -0.71 C | 0.974 %/V |
| W 24 L 1.5 | W 2.5 L 9 | -0.72 C | 0.941 %/V |
| W 48 L 2 | W 2.5 L 9 | -0.66 C | 0.895 %/V |

The last four rows also had the reset switch of the next entry. One more variant kept the drawn cascodes and VBPC diode and made the mirror devices and the VNC generator's pfet standard-threshold pfet_01v8, for about 0.2 V more threshold. The current bow at fs_198_rc_low fell to -0.44 C (+0.43 C at tt, +0.86 C at sf_198_rc_high), but VBP then sits so low that the nfet side runs out of headroom at 1.62 V: the supply row read 17.0 %/V at ss_rc_low and 1.20 %/V at ss. Wide cascodes with a wider VBPC diode mend the bow, and at W 48 L 2 the current bow spans -0.66 to +0.85 C over the four crossings of the attribution instead of -1.55 to +0.84 C. Every such variant moves the margin from the cascodes to the mirror devices themselves, so the loop's current follows the supply more, and the supply row rises from 0.533 to 0.89 to 1.05 %/V on the schematic. The drawn core adds about 0.33 %/V to the schematic's figure at this corner, so none of them would meet the row of 1.0 %/V. Neither do they fit: three cascodes of W 48 need at least 144 um of finger in a row that has about 34 um left beside the chopped mirror's reserved room, by the widths that layout/core.py computes. The drawn sizes stay. The fix needs more headroom than an LVT threshold gives, from a lower overdrive in the mirror devices (larger devices, so a larger row) or a different cascode bias. That is work for the bias's next revision, and the crossing stays over the limit (signoff/pending).

## Ramp left charged after the short resets

At fs with low R and C and 85 C, the schematic's reset lasts only 2.9 ns, and RAMP discharges through the W 4 switch with a time constant of about 0.55 ns. Its lowest level after the reset was +3.2 mV at 85 C and -1.1 mV at -40 C (fs_162_rc_low, with the cascodes of W 48), so the ramp started higher when hot and the dead time's bow reached -1.10 C. A switch of W 12 with a dummy of W 6 left every crossing between -3.4 and -5.2 mV, with at most 0.9 mV of change over temperature, and the dead time's bow fell to -0.36 C. On the extracted core the reset is longer (5.3 ns at the same crossing and 85 C, because of the drawn timer's wiring), and the lowest level moves only from -1.11 to -0.04 mV over temperature, so the drawn switch costs about 0.2 C there. The larger switch grows the one-shot's first two columns from 11.2 to 24.2 um, into the comparator's TAIL riser, so it was not drawn.

## Comparator with a larger first stage

To cut the comparator's offset for the chopped mode and its delay's share, the input pair went from W 8 L 1 to W 32 L 1 and its load from W 2 L 2 to W 4 L 4, on the schematic with the cascodes of W 48. The larger drains loaded D1 and D2. At sf with high R and C and -40 C the delay to the comparator's output rose from 15.6 to 27.7 ns, the dead time's share at 27 C from 2.80 to 4.56 %, and its bow from +0.29 to +0.83 C. At fs, 1.62 V, with low R and C and 85 C the output no longer crossed half the supply before the reset. The first stage stays as drawn.

## Comparator with twice the tail

On the schematic with the cascodes of W 48, the comparator's delay to its output times the ramp current rises with temperature, 25.1, 29.1 and 31.6 fC at -40, 27 and 85 C at tt, because the first stage works in its linear region, where the delay goes as the square root of the thermal voltage over the current. A tail of 24 units instead of 12 made that product 16.5, 18.2 and 17.0 fC and the dead time's share 2.41 % instead of 3.29 % at tt. At fs with low R and C and 85 C, RAMP then never reached VREF: XN3 mirrors twice the current against the same six load units, so the second stage switched before the crossing. Keeping the stage's ratios needs 12 load units too, and the two changes add about 8 uA to the supply current of 20.1 uA, against the limit of 28 uA. The tail stays at 12 units.

## Dead time moving with the supply

R6 of the first review round budgets the dead time's change with the supply at 5 %/V, and the deadtime bench on the drawn core gave 7.4 to 9.4 %/V at the five corners of the CI run of 285690e. On the schematic, as drawn, it gives 9.54 %/V at ss_rc_low and 7.43 %/V at tt (`signoff sim signoff/thermo.toml deadtime --corner ss_rc_low,tt --schematic`, 2026-12-23). At ss_rc_low the delay to the comparator's output moves by only 1 % over the supply range, and the rest is the reset width and the gates around it. Three attempts on the schematic, each against those figures:

| Attempt | ss_rc_low | tt | dead_share at ss_rc_low |
|---|---|---|---|
| as drawn | 9.54 %/V | 7.43 %/V | 4.09 % |
| width timer's two sources at W 8 L 4 instead of W 4 L 2, for less channel-length modulation | 10.40 %/V | 8.47 %/V | 4.95 % |
| every gate of the reset path in the one-shot twice as wide | 8.54 %/V | 6.33 %/V | 4.15 % |
| the same gates three times as wide | 10.04 %/V | 5.77 %/V | 4.22 % |

The timer's sources are not the cause, and wider gates trade their own delay for the load that they put on the stages before them, as the second drawing had already found with the one-shot's pull-ups. None comes near 5 %/V at ss_rc_low, and the one-shot has no room for wider gates in the drawn core. The row dead_supply of signoff/thermo.toml holds the budget, printed at every corner and pending with these three attempts. A dead time that scales as 1/I with nothing fixed in it (the reset hidden from the period by two ramp capacitors taking turns, in the section Accuracy over the crossings of the architecture) would remove it at its cause.

## Dead-time law held at zero

The sixth round asked for the dead-time law to be fitted by least squares over four or more forced currents with t0 at least zero. With the three terms Q_dead / I + t0 + t_1uA sqrt(1 uA / I) held at zero or above, the fit over 1 to 5 uA left 0.053 % at tt and 0.165 % at fs, and the row model_normal read 0.163 % at fs against its 0.1 % (`signoff sim signoff/thermo.toml model --corner fs --samples 0` on the work that became commit 5712ea0, before the fourth term). A sweep of ten forced currents at fs and 85 C showed the dead time falling faster than 1/I above 4 uA, which no sum of non-negative terms of that form can follow. The law has a fourth term, -t_fall I / 1 uA, also held at zero or above, and the fit residual is then at most 0.008 % at the five corners. The attribution bench suggests a cause that was not proven: at high current the reset is short against the switch's fixed discharge time, and the ramp starts from a higher level (Ramp left charged after the short resets).
