# Temperature sensor macro: datasheet

The macro converts die temperature into a 16-bit count and a trimmed temperature word for the crystal compensation firmware of a sub-GHz radio on SKY130 (sky130A). A cascoded beta-multiplier cell makes a current that follows the mobility of nfet_01v8. A cascoded PMOS mirror copies that current into a 2 pF MIM capacitor, which ramps from ground to VREF (0.6 V), and a comparator and one-shot then discharge it. The oscillator runs at about 1.86 MHz at 27 C on the typical corner and rises by about 0.37 %/C, because C and VREF do not move with temperature. The conversion logic counts the oscillator's cycles during 2^16 cycles of the 16 MHz reference (4.096 ms) and turns the count into a temperature with two trim words and one fixed curvature coefficient.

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

After RST_N rises, the logic waits until the oscillator domain has left reset, and then converts back to back while START is high. Each conversion raises a window gate in the CLK domain. The oscillator domain picks the gate up through a two-flop synchroniser, counts while its copy is high and hands the copy back, and the CLK domain sees the copy rise and fall through its own synchroniser before it reads the count. Both ends of the window pass the same synchroniser, so COUNT is the oscillator frequency times 4.096 ms within one count. The conversion block then forms TEMP in 54 CLK cycles, and DONE, COUNT, ERR and TEMP change together. A full conversion takes 4.096 ms plus the handshakes and the conversion, about 4.1 ms at 2 MHz.

ERR is set with COUNT = 0 and TEMP = 0 when the oscillator or its bias fails. Each handshake phase times out after 2^10 CLK cycles or the window, whichever is shorter, which catches a missing VREF, an open IFORCE in test mode, a bias that did not start and an oscillator that stops before or at the end of a window. Inside a window a rate watchdog sees the oscillator domain's progress through its own synchroniser and ends the window with ERR when it sees none for 30 CLK cycles (1.875 us). The slowest the oscillator legally runs is 0.6 MHz (1 uA forced, a period of 1.67 us), so the watchdog never fires in normal or test use, and any stall of 2 us or more inside a window is caught. A shorter stall is not seen and can cost up to about 4 counts at 2 MHz. Because 0 C is a valid reading, firmware must check ERR before it uses TEMP.

### Test modes

| Mode | Pins | Use |
|---|---|---|
| normal | test pins low | conversions of 4.096 ms |
| short window | TEST_SHORT high | windows of 16 us (2^8 CLK cycles), for production test of the counter; COUNT is about 30 |
| oscillator out | TEST_OSC high | OSC_OUT carries the oscillator, so the tester can measure its frequency directly |
| forced current | TEST_IFORCE high | the tester sinks 1 to 5 uA at IFORCE and measures the current-to-frequency gain alone, without the bias |

The test pins are static. The bias restarts by itself when TEST_IFORCE falls, even with the tester's current left on at IFORCE.

## Trim

The tester converts once at -40 C and once at 85 C, in normal mode with the full window, and keeps the counts N1 and N2. It writes TRIM_OFFSET = N1 and TRIM_GAIN = round(125 x 2^20 / (N2 - N1)), halves rounded up. A part with N2 - N1 under 2001 counts cannot be trimmed and is rejected. The logic then reads

    T_LIN = -40 + (COUNT - TRIM_OFFSET) x TRIM_GAIN / 2^20
    TEMP = T_LIN + c (T_LIN + 40)(T_LIN - 85), in 1/128 C

where c is one curvature coefficient taken from the typical corner and built into the logic (8.15944e-5 per C, written by `make curvature` and `make curvature-rtl`). The page Conversion and trim words gives the widths, rounding and saturation. For example, N1 = 5727 and N2 = 9272, as the model gives at tt, make TRIM_GAIN = 36974, that is 0.0353 C per count.

## Electrical characteristics

Conditions are VDD 1.62 to 1.98 V, VREF 0.6 V and -40 to 85 C. Minimum and maximum are taken over the corners tt (1.8 V, 27 C), ss with high R and C (1.62 V, -40 C), ff with low R and C (1.98 V, 85 C) and fs (1.62 V, 85 C); rows at 27 C set that temperature at each corner's process and supply. "Extracted" means the drawn core as Magic extracts it, with the ring around it (output buffer, IFORCE switch, decoupling) as a schematic. Unless a row says otherwise, its run is the CI run of commit 49fc7f9 on 2026-12-23 (`signoff run signoff/thermo.toml` and `signoff run signoff/core.toml`), and the same figures are in the README.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Oscillator frequency before trim | 27 C | 1.340 | 1.855 | 2.756 | MHz | extracted |
| Oscillator frequency, mismatch | 27 C, tt, 20 fixed-seed samples | 1.742 | | 1.900 | MHz | extracted |
| Chord slope | -40 to 85 C | 0.353 | 0.372 | 0.402 | %/C | extracted |
| Counts per C | full window, at the corner's temperature | 20.1 | 28.3 | 47.1 | counts/C | model |
| Residual error after trim | seven temperatures, two-point trim and curvature | | 0.08 | 1.21 | C | extracted |
| Supply sensitivity | 1.62 to 1.98 V, 27 C | 0.67 | | 0.79 | %/V | extracted |
| Analog noise, one conversion | tt and ss, estimate from .noise | 0.0103 | 0.0121 | | C rms | schematic blocks |
| Noise with quantization, one conversion | 200 conversions at the corner's temperature | 0.0160 | 0.0184 | 0.0258 | C rms | model |
| Bias start-up | from zero, 1 us and 100 us supply ramps | | 9.5 | 11.1 | us | extracted |
| First oscillator edge | same | | 7.3 | 7.9 | us | extracted |
| Supply current | normal mode, test pins low | | 19.0 | | uA | extracted, tt only |
| Frequency with 1 uA forced | TEST_IFORCE high | 0.672 | 0.750 | 0.841 | MHz | extracted |
| Frequency with 5 uA forced | TEST_IFORCE high | 3.265 | 3.624 | 4.055 | MHz | extracted |
| Dead time | share of the period, 2.5 uA forced, 27 C | 5.27 | 5.45 | 5.45 | % | extracted |
| Count error of the whole circuit | short window, against f at OSC_OUT | | 0.33 | 0.50 | counts | extracted, logic in d_cosim |
| Model frequency against transistors | 27 C | 0.43 | 0.43 | 0.47 | % | model and extracted |
| Model chord slope against transistors | -40 to 85 C | 0.19 | 0.21 | 0.29 | % | model and extracted |
| Core area | drawn core, 245.6 by 98.6 um | | 24,221 | | um^2 | layout |
| Logic setup slack | CLK 62.5 ns, OSC 250 ns, 5% derate, slow and fast corners | 38.87 | | | ns | flow bench |
| Logic hold slack | same | 0.084 | | | ns | flow bench |
| Logic area | thermo_digital through the stock flow, 208.6 by 208.6 um die, 44% utilisation | | 17,928 | | um^2 | flow bench |

Counts per C is f times 4.096 ms times the local fractional slope, from the model's frequencies 5 C either side of each corner's temperature in the model bench of the same run. The start-up rows give 0 us for the 100 us ramp, because bias and oscillator settle before the supply reaches 1.62 V. The stretch goals of the specification are 0.02 C rms of analog noise, which is met, and a residual within 1.0 C, which is missed at ff (1.21 C).

![Frequency and residual against temperature](tempco.png)

![Start-up at tt, 1 us supply ramp](startup.png)

![Noise shares at tt and ss](noise.png)

## Records on the model

Full-window conversions and 1 C sweeps are too long for transistor benches, so they run on the real-number model (model/thermo_model.sv) through the conversion block (rtl/thermo_convert.sv). Each corner's parameters come from the model bench's block runs on the extracted core. The tester's trim is one noisy conversion at each end, as on a real part, so its error is part of each figure.

| Record | Corner | Mean error | Standard deviation | Largest error |
|---|---|---|---|---|
| 1000 full-window conversions at 27 C | tt | -0.082 C | 0.020 C | -0.141 C |
| 1000 full-window conversions at 27 C | ss | +0.739 C | 0.024 C | +0.789 C |
| one conversion at every degree, -40 to 85 C | tt | -0.053 C | 0.034 C | -0.148 C at 44 C |
| one conversion at every degree, -40 to 85 C | ss | +0.485 C | 0.231 C | +0.766 C at 21 C |
| one conversion at every degree, -40 to 85 C | ff | -0.852 C | 0.389 C | -1.320 C at 29 C |

These records were made by benches/model/records.py (seed 1) on the parameter sets of `signoff sim signoff/thermo.toml model --samples 0` of 2026-12-23, which is what `make model-conversions` and `make model-sweep` do after `make model-runs`. Every record is within the specification's 2.0 C. The spread at 27 C is the noise of one conversion with quantization and the 1/128 C LSB of TEMP. The mean error at ss and ff is the residual of those corners, whose curvature differs from the typical corner's constant (the transistor residual is 0.77 C at ss and 1.21 C at ff), together with the noise of the two trim conversions.

![Error after trim, one conversion a degree](sweep.png)

## Model for chip simulation

model/thermo_model.sv has the macro's pins, with the temperature, VREF and the forced current as real inputs (TEMP_C, VREF_V, IFORCE_A). Its current is a quadratic fit of the ramp current at seven temperatures, and its frequency is f = I / (C VREF + Q_dead), with the dead time's charge Q_dead fitted at -40, 27 and 85 C. Each window gets a fractional frequency error drawn from a seeded Gaussian of the corner's Allan deviation, and the count starts from a random phase. The typical corner is the default, and model/thermo_model_corners.svh holds every corner's set, for example `thermo_model #(`THERMO_MODEL_SS) sensor (...)` with `-I model`. The model runs in Icarus and has no testbench constructs. It does not model the supply, the start-up or the conversion block, and it applies the temperature of each window's start to the whole window.

## Layout

![Layout of the core](core_layout.png)

The core is drawn flat by layout/core.py: the bias resistor and start-up leak at the bottom, then the nfet pair, the bias nfets beside the one-shot, the PMOS row with the common-centroid bias pair and mirror beside the comparator, and the cascodes, with the three MIM capacitors over the bias and mirror. It is 245.6 by 98.6 um. The output buffer, the IFORCE switch and the decoupling capacitors are placed by the chip's integrator.
