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
