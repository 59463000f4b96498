# Temperature sensor macro: datasheet

The macro converts die temperature into a 16-bit count and a trimmed temperature word for the crystal compensation firmware of a sub-GHz radio on SKY130 (sky130A). A cascoded beta-multiplier cell makes a current that follows the mobility of nfet_01v8. A cascoded PMOS mirror copies that current into a 2 pF MIM capacitor, which ramps from ground to VREF (0.6 V), and a comparator and one-shot then discharge it. The oscillator runs at about 1.87 MHz at 27 C on the typical corner and rises by about 0.37 %/C, because C and VREF do not move with temperature. The conversion logic counts the oscillator's cycles during 2^16 cycles of the 16 MHz reference (4.096 ms) and turns the count into a temperature with two trim words and one fixed curvature coefficient.

```
 VDD  VREF                                          CLK RST_N START TEST_SHORT TRIM_GAIN TRIM_OFFSET
  |    |                                             |    |     |      |          |         |
  |  +-+---------------- core (drawn) --------------+ +---+-----+------+----------+---------+---+
  +->| bias --VBP,VBPC--> mirror --RAMP--> comparator| |  counter --COUNT--> conversion block   |--> COUNT, DONE,
     |  |  \--VBP2 (second leg) ---------^    |      | |  (rate watchdog)   (trim, curvature)   |    ERR, TEMP
     |  |                    reset switch <- oneshot -+-->                                      |
     |  start-up, IFORCE select                       | +---------------------------------------+
     +--^---------------------------------------------+         thermo_digital (stock flow)
        IFORCE, TEST_IFORCE            OSC --> outbuf --> OSC_OUT (TEST_OSC)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V analog supply and ground |
| VREF | analog input | ramp reference, 0.6 V from the chip's reference |
| IFORCE | analog input | test current, 1 to 5 uA sunk from the bias PMOS diode node while TEST_IFORCE is high; its switch shunts the pin to VSS otherwise |
| CLK | input | 16 MHz reference clock |
| RST_N | input | asynchronous reset, active low, released synchronously in each clock domain |
| START | input | conversions run back to back while high |
| TEST_SHORT | static input | window of 2^8 instead of 2^16 CLK cycles |
| TEST_OSC | static input | drives the oscillator to OSC_OUT |
| TEST_IFORCE | static input | IFORCE replaces the beta multiplier, whose pair and start-up are held off |
| TRIM_GAIN[15:0], TRIM_OFFSET[15:0] | input | trim words, static registers in the CLK domain |
| COUNT[15:0] | output | oscillator cycles in the last window |
| TEMP[15:0] | output | trimmed and curvature-corrected temperature, two's complement, LSB 1/128 C |
| DONE | output | high for one CLK cycle when COUNT, ERR and TEMP change |
| ERR | output | set with DONE when the window failed; COUNT and TEMP are then 0 |
| OSC_OUT | output | buffered oscillator pulses while TEST_OSC is high, low otherwise |

## Operation

After RST_N rises, the logic waits until the oscillator domain has left reset, and then converts back to back while START is high. Each conversion raises a window gate in the CLK domain. The oscillator domain picks the gate up through a two-flop synchroniser, counts while its copy is high and hands the copy back, and the CLK domain sees the copy rise and fall through its own synchroniser before it reads the count. Both ends of the window pass the same synchroniser, so COUNT is the oscillator frequency times 4.096 ms within one count. The conversion block then forms TEMP, and DONE, COUNT, ERR and TEMP change together 54 CLK cycles (3.4 us) after the count is captured. A full conversion takes 4.096 ms plus the handshakes and the conversion, about 4.1 ms at 2 MHz.

ERR is set with COUNT = 0 and TEMP = 0 when the oscillator or its bias fails. Each handshake phase times out after 2^10 CLK cycles or the window, whichever is shorter, which catches a missing VREF, an open IFORCE in test mode and a bias that did not start. From the rise of the window gate until the count is captured, a rate watchdog follows a toggle that flips at every oscillator edge, through its own synchroniser, and ends the conversion with ERR when it sees no edge for 32 CLK cycles (2 us). The slowest the oscillator legally runs is 0.576 MHz (0.6 MHz with 1 uA forced, less a margin of 4%), a period of 1.74 us, so the watchdog never fires in normal or test use. Because 0 C is a valid reading, firmware must check ERR before it uses TEMP.

The watchdog judges each gap between two oscillator edges on its own. Within the window, from the gate's rise until the oscillator domain hands the gate back after its fall, any gap of 2.06 us or more ends the conversion with ERR, also one that began before the gate rose. The probe handshake that comes before the window is not watched, so a gap there only delays the window. It ends the conversion with ERR only when it outlasts the phase's timeout (16 us with TEST_SHORT, 64 us otherwise), and the logic testbench drives gaps of 3 to 70 us in the probe on both sides of these timeouts. Gaps after the capture, while TEMP is formed or while START is low, have no effect.

A stall shorter than the watchdog's limit can pass unseen, and then COUNT is short by the cycles it lost. The table gives the bound for one stall, taken as the time beyond one period between two oscillator edges. Up to the first time no conversion sees it, from the second every conversion does, and in between the stall's phase against CLK decides. The figures allow one more CLK cycle for a synchroniser's first stage that resolves late, and the logic testbench prints them and drives stalls at both bounds at 0.6 and 5 MHz (`bash tests/logic/run.sh`).

| Oscillator, MHz | 0.6 | 1 | 1.34 | 2 | 3 | 4 | 5 |
|---|---|---|---|---|---|---|---|
| stall never seen up to, us | 0.208 | 0.875 | 1.129 | 1.375 | 1.542 | 1.625 | 1.675 |
| stall always seen from, us | 0.396 | 1.062 | 1.316 | 1.562 | 1.729 | 1.812 | 1.863 |
| counts an unseen stall can cost, beyond the usual one | 0.24 | 1.06 | 1.76 | 3.12 | 5.19 | 7.25 | 9.31 |

Stalls under the limit are not bounded when they repeat. Each gap is shorter than the watchdog's limit, which must stay above the slowest legal period (1.74 us) with room for the synchronisers, so a train of such gaps looks like a slower oscillator. ERR stays low and COUNT carries the edges that arrived in the window, within one, however far that is from f times the window. No fixed limit can tell this case from a slow oscillator, so a system that must catch it has to do so outside the macro, for example by checking that successive readings move no faster than the die can. The logic testbench drives such trains through full windows and prints what they give in its log (build/logic/tb_thermo_counter.log). It is deterministic, so every run of `bash tests/logic/run.sh` on this logic prints the same two windows of each case:

| Oscillator | Pattern | Gap between edges | ERR | COUNT | f times the window | Reading |
|---|---|---|---|---|---|---|
| 1.9 MHz | stopped for 1.3 us after every 20th edge | 1.826 us | 0 | 6925, 6928 | 7782.4 | 11.0 % low, about 29 C at 0.374 %/C |
| 1.9 MHz | stopped for 1.3 us after every edge | 1.826 us | 0 | 2242, 2242 | 7782.4 | 71.2 % low |
| 5 MHz | stopped for 1.6 us after every edge | 1.800 us | 0 | 2275, 2275 | 20480 | 88.9 % low |
| 1.9 MHz | stopped for 1.6 us after every 20th edge | 2.126 us | 1 | 0, 0 | 7782.4 | ERR |

In every window without ERR, COUNT equalled the edges that arrived while the window gate was high, which the testbench checks for every conversion.

### Test modes

| Mode | Pins | Use |
|---|---|---|
| normal | test pins low | conversions of 4.096 ms |
| short window | TEST_SHORT high | windows of 16 us (2^8 CLK cycles), for production test of the counter; COUNT is about 30 |
| oscillator out | TEST_OSC high | OSC_OUT carries the oscillator, so the tester can measure its frequency directly |
| forced current | TEST_IFORCE high | the tester sinks 1 to 5 uA at IFORCE and measures the current-to-frequency gain alone, without the bias |

The test pins are static. The bias restarts by itself when TEST_IFORCE falls, even with the tester's current left on at IFORCE.

## Trim

The tester converts once at -40 C and once at 85 C, in normal mode with the full window and at the supply at which the part will run, and keeps the counts N1 and N2. It writes TRIM_OFFSET = N1 and TRIM_GAIN = round(125 x 2^20 / (N2 - N1)), halves rounded up. A part with N2 - N1 under 2001 counts cannot be trimmed and is rejected. The logic then reads

    T_LIN = -40 + (COUNT - TRIM_OFFSET) x TRIM_GAIN / 2^20
    TEMP = T_LIN + c (T_LIN + 40)(T_LIN - 85), in 1/128 C

where c is one curvature coefficient taken from the typical corner and built into the logic (7.71446e-5 per C, written by `make curvature` and `make curvature-rtl`). The page Conversion and trim words gives the widths, rounding and saturation. For example, N1 = 5724 and N2 = 9294, as the model gives at tt, make TRIM_GAIN = 36715, that is 0.0350 C per count.

## Electrical characteristics

Conditions are VDD 1.62 to 1.98 V, VREF 0.6 V and -40 to 85 C. Minimum and maximum are taken over the corners tt (1.8 V, 27 C), ss with high R and C (1.62 V, -40 C), ff with low R and C (1.98 V, 85 C), fs transistors with low R and C (1.98 V, 85 C) and ss transistors with low R and C (1.62 V, -40 C); rows at 27 C set that temperature at each corner's process and supply. "Extracted" means the drawn core as Magic extracts it, with the ring around it (output buffer, IFORCE switch, decoupling) as a schematic. Unless a row says otherwise, its run is the CI run of commit 3361762 on 2026-12-23 (`signoff run signoff/thermo.toml` and `signoff run signoff/core.toml`), and the same figures are in the README.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Oscillator frequency before trim | 27 C | 1.348 | 1.867 | 2.895 | MHz | extracted |
| Oscillator frequency, mismatch | 27 C, tt, 20 fixed-seed samples | 1.773 | | 1.909 | MHz | extracted |
| Chord slope | -40 to 85 C | 0.354 | 0.374 | 0.418 | %/C | extracted |
| Counts per C | full window, at the corner's temperature | 20.0 | 28.6 | 52.0 | counts/C | extracted |
| Residual error after trim | seven temperatures, two-point trim and curvature, trimmed and read at the same supply | | 0.06 | 2.25 | C | extracted, 2.25 C at fs with low R and C (see below) |
| Supply sensitivity | 1.62 to 1.98 V, 27 C | 0.43 | 0.43 | 0.86 | %/V | extracted |
| Analog noise | two-sample (Allan) deviation of full-window conversions, tt and ss, estimate from .noise | 0.0101 | 0.0120 | | C rms | schematic blocks |
| Noise with quantization, one conversion | rms of 200 conversions about the noiseless count | 0.0215 | 0.0327 | 0.0327 | C rms | model |
| Two-sample noise with quantization | successive full-window conversions | 0.0117 | 0.0157 | 0.0240 | C rms | model |
| Bias start-up | from zero, 1 us and 100 us supply ramps | | 10.3 | 10.5 | us | extracted |
| Oscillator settled | same, first of eight periods within 5 % of the final | | 7.6 | 7.8 | us | extracted |
| Supply current | normal mode, test pins low | | 20.1 | | uA | extracted, tt only |
| Frequency with 1 uA forced | TEST_IFORCE high | 0.676 | 0.754 | 0.845 | MHz | extracted |
| Frequency with 5 uA forced | TEST_IFORCE high | 3.292 | 3.655 | 4.098 | MHz | extracted |
| Dead time | share of the period, 2.5 uA forced, 27 C | 4.72 | 4.79 | 5.77 | % | extracted |
| Dead time against supply | change from 1.62 to 1.98 V over its value at 1.8 V, 2.5 uA forced, 27 C | 5.42 | 6.99 | 9.70 | %/V | extracted |
| Count error of the whole circuit | short window, against f at OSC_OUT | | 0.13 | 0.37 | counts | extracted, logic in d_cosim |
| Model frequency against transistors | normal mode, -40, 27 and 85 C | | 0.014 | 0.014 | % | model and extracted |
| Model against transistors, supply | normal mode at 1.62 and 1.98 V, -40, 27 and 85 C | | 0.016 | 0.016 | % | model and extracted |
| Model against transistors, forced current | 1, 1.5, 2.5 and 5 uA, 0 and 65 C | | 0.010 | 0.075 | % | model and extracted |
| Core area | drawn core, 148.2 by 79.4 um | | 11,768 | | um^2 | layout |
| Logic setup slack | CLK 62.5 ns, OSC 200 ns with a 3 ns high time, 5% derate, slow and fast corners | 39.29 | | | ns | flow bench |
| Logic hold slack | same | 0.178 | | | ns | flow bench |
| Count path slack | against its 62.5 ns bound, same corners | 60.83 | | | ns | flow bench |
| Logic size | thermo_digital through the stock flow, 209.55 by 209.55 um die | | 1,881 | | cells | flow bench |

Counts per C is f times 4.096 ms times the local fractional slope (1/f) df/dT at each corner's temperature, from a cubic fit of log f to the tempco bench's seven temperatures in the same run. The dead time's change with the supply is over the budget of 5 %/V at every corner, and the supply sensitivity, which holds it, is met. Both start-up rows count from the moment the supply crosses 1.62 V. On the 1 us ramp OSC toggles from about that moment, and on the 100 us ramp it starts well before it. Its first periods are longer than the final one, and it has settled by the time of the row Oscillator settled, so firmware should start its first conversion no earlier. The start-up rows give 0 us for the 100 us ramp, because bias and oscillator settle before the supply reaches 1.62 V. The noise of one conversion on the model holds the flicker's slow wander over 200 conversions as well, so it is larger than the two-sample figure, which is the specification's measure. The stretch goals of the specification are 0.02 C rms of analog noise, which is met, and a residual within 1.0 C, which is missed at ff (1.40 C) and with fs transistors and low R and C (2.25 C).

The residual row holds at every crossing of process, supply and passives but one. Over the 20 crossings of five processes, 1.62 and 1.98 V and low or high R and C (`make crossings`, commit e20c181), the residual lies between -2.25 and +0.92 C, and it exceeds the specification's 2.0 C only with fs transistors at 1.98 V and low R and C, where it reaches -2.25 C. There the bias current bends more with temperature than at the typical corner, whose curvature constant the logic holds. The supply sensitivity is largest with ss transistors and low R and C, 0.864 %/V (`make crossings-supply`).

![Frequency and residual against temperature](tempco.png)

![Start-up at tt, 1 us supply ramp](startup.png)

![Noise shares at tt and ss](noise.png)

## Records on the model

Full-window conversions and 1 C sweeps are too long for transistor benches, so they run on the real-number model (model/thermo_model.sv) through the conversion block (rtl/thermo_convert.sv). Each corner's parameters come from the model bench's block runs on the extracted core. The tester's trim is one noisy conversion at each end, as on a real part, so its error is part of each figure.

| Record | Corner | Mean error | Standard deviation | Largest error |
|---|---|---|---|---|
| 1000 full-window conversions at 27 C | tt | +0.056 C | 0.030 C | +0.141 C |
| 1000 full-window conversions at 27 C | ss | +0.779 C | 0.036 C | +0.875 C |
| one conversion at every degree, -40 to 85 C | tt | +0.038 C | 0.070 C | +0.188 C at 58 C |
| one conversion at every degree, -40 to 85 C | ss | +0.506 C | 0.243 C | +0.813 C at 31 C |
| one conversion at every degree, -40 to 85 C | ff | -0.913 C | 0.437 C | -1.430 C at 22 C |

These records were made by benches/model/records.py (seed 1), with the same commands as `make model-conversions` and `make model-sweep`, on the parameter sets that the model bench wrote in the CI run of commit 3361762, the same sets as in model/thermo_model_corners.svh. Every record is within the specification's 2.0 C. The spread at 27 C is the noise of one conversion with quantization and the 1/128 C LSB of TEMP, and the flicker now shared by successive conversions makes it wander slowly. The mean error at ss and ff is the residual of those corners, whose curvature differs from the typical corner's constant (the transistor residual is 0.76 C at ss and 1.40 C at ff), together with the noise of the two trim conversions.

![Error after trim, one conversion a degree](sweep.png)

The plots on this page were drawn by `make plots` from the runs of commit 285690e and were not redrawn for the run of 3361762. They show that run's corners, fs among them rather than fs_rc_low.

## Model for chip simulation

model/thermo_model.sv has the macro's pins, with temperature, supply, VREF and the forced current as real inputs (TEMP_C, VDD_V, VREF_V, IFORCE_A, the current that the pin sinks). Its frequency is f = I_ramp / (C VREF + I_ramp t_dead), where the dead time t_dead = Q_dead / I_VBP + t0 + t_1uA sqrt(1 uA / I_VBP) - t_fall I_VBP / 1 uA follows the current at the bias diode node, the bias current in normal mode and IFORCE_A in IFORCE mode. The ramp current, the mirror's copy and the dead time each move with VDD_V by a law fitted at -40, 27 and 85 C. Below 1.62 V, and with VDD_V unconnected, the model gives no OSC edges, so a conversion ends with ERR, and a supply outside 1.62 to 1.98 V is reported as an error once per excursion while RST_N is high, so the power-up ramp under reset stays quiet. Above 1.98 V it keeps running on its supply law. The counter integrates the oscillator's phase through every change of its inputs inside a window, so a temperature ramp or a VREF step gives the count that the transistors would, and OSC_OUT pulses at the same phase. The noise is white frequency noise, whose variance falls as 1/window, plus a flicker shared by successive windows, so averaging conversions helps only as far as the flicker allows. The draws repeat for a given SEED. The typical set is the default, and model/thermo_model_corners.svh holds every corner's, for example `thermo_model #(`THERMO_MODEL_SS) sensor (...)` with `-I model`. The model runs in Icarus and has no testbench constructs. It does not model the start-up or the conversion block.

In the model bench of the CI run above the model is within 0.016 % of the whole transistor oscillator in normal mode at -40, 27 and 85 C and within 0.090 % with 1 and 5 uA forced at 0 and 65 C, at every corner, and its Allan deviation at 16 us and 4.096 ms is within 2.0 % of the noise analysis's.

## Layout

![Layout of the core](core_layout.png)

The core is drawn flat by layout/core.py in 148.2 by 79.4 um (11,768 um^2). The nfet pair runs along the bottom, with the bias resistor, the start-up leak and the bias nfets above it in one p-tap ring and the VBP and VBPC decaps over the resistor. The bias PMOS row and its cascodes are at the top in an n-tap ring, and the oscillator takes the right side under the 2 pF ramp capacitor, with the comparator's input pair in its own well at the top. No MIM lies over the matched devices, and VREF, VBP2, VBP, VBPC and the resistor node couple under 0.5 fF each to the switching nets. The output buffer, the IFORCE switch and the decoupling capacitors are placed by the chip's integrator.
