# Conversion and trim words

The counter delivers COUNT, the number of oscillator cycles in one window of 2^16 CLK cycles (4.096 ms). The conversion block turns COUNT into a temperature with two trim words written by the tester and one fixed curvature coefficient. This page fixes its arithmetic for the tester, the logic, the firmware and the model to share. The integer algorithm below is what the logic computes, bit for bit, and the real-number equations are its intent.

## Trim at the tester

The tester converts at -40 C and 85 C in normal mode with the full window, at the supply at which the part will run, and keeps the two counts N1 and N2. It then writes:

| Word | Width | Sign | LSB | Value |
|---|---|---|---|---|
| TRIM_OFFSET | 16 bits | unsigned | 1 count | N1, the count that reads -40 C |
| TRIM_GAIN | 16 bits | unsigned | 2^-20 C per count | round(125 x 2^20 / (N2 - N1)) |

Rounding is to the nearest integer, with halves rounded up. A part with N2 - N1 under 2001 counts cannot be trimmed (TRIM_GAIN would not fit 16 bits) and is rejected. For example, N1 = 6050 and N2 = 10130 give TRIM_OFFSET = 6050 and TRIM_GAIN = round(131072000 / 4080) = 32125, that is 0.030636 C per count.

## Equations

In real numbers, with T in C, the conversion is

    T_LIN = -40 + (COUNT - TRIM_OFFSET) x TRIM_GAIN x 2^-20
    T_OUT = T_LIN + c (T_LIN + 40) (T_LIN - 85)
    TEMP  = 128 T_OUT

where c is the committed curvature coefficient of the typical corner, in 1/C. These are the same equations as the residual of the specification, so the residual row judges what the logic computes, apart from its truncations. The integer algorithm stays within one LSB (1/128 C) of them.

## Integer algorithm

The logic holds c as K = round(c x 2^24), a signed 16-bit constant, with halves rounded up. `make curvature-rtl` writes it from the committed coefficient, and today c = 7.71446e-5 per C gives K = 1294.

Every step below is exact in the width given, for every COUNT, every pair of trim words and every 16-bit K, so nothing wraps. `x >> n` is an arithmetic shift, that is floor(x / 2^n), which rounds towards minus infinity also for negative x. Integer division that truncates towards zero, as in C, gives other results for negative values.

| Step | Operation | Width, signed | LSB | Meaning |
|---|---|---|---|---|
| 1 | D = COUNT - TRIM_OFFSET | 17 bits | 1 count | |
| 2 | P = D x TRIM_GAIN | 34 bits | 2^-20 C | T_LIN + 40 |
| 3 | L = P >> 7, then limited to -2^22 ... 2^22 - 1 | 23 bits | 2^-13 C | T_LIN + 40, limited to -512 ... 512 C |
| 4 | A = L >> 5 | 18 bits | 2^-8 C | T_LIN + 40, coarse |
| 5 | H = A - 32000 | 19 bits | 2^-8 C | T_LIN - 85 |
| 6 | S = A x H | 36 bits | 2^-16 C^2 | (T_LIN + 40) (T_LIN - 85) |
| 7 | Q = S >> 12 | 24 bits | 2^-4 C^2 | |
| 8 | B = Q x K | 40 bits | 2^-28 C | the curvature term |
| 9 | E = B >> 15 | 25 bits | 2^-13 C | |
| 10 | U = L + E - 327680 | 25 bits | 2^-13 C | T_OUT (327680 is 40 C) |
| 11 | R = (U + 32) >> 6 | 19 bits | 2^-7 C | T_OUT rounded, halves up |
| 12 | TEMP = R, limited to -32768 ... 32767 | 16 bits | 2^-7 C | |

So there are four truncations towards minus infinity (steps 3, 4, 7 and 9) and one rounding (step 11), in that order. T_LIN is never rounded on its own. Step 3 limits T_LIN to -552 C ... 472 C, far beyond anything the sensor reads, and step 12 saturates the result, so a count whose T_OUT lies below -256 C reads -32768 (0x8000) and one above 255.99 C reads 32767 (0x7FFF). With the committed K, T_OUT rises with T_LIN over the whole limited range, so every count beyond that range reads the nearer limit too. For example, N1 = 12000 and N2 = 14001 give TRIM_GAIN = 65503, and COUNT = 0 then reads 0x8000.

A worked example with the trim words above (TRIM_OFFSET = 6050, TRIM_GAIN = 32125, K = 1294) and COUNT = 9000:

| Step | Value | In C |
|---|---|---|
| D | 2950 | |
| P | 94768750 | 90.37852 |
| L | 740380 | 90.37842 |
| A | 23136 | 90.375 |
| H | -8864 | -34.625 |
| S | -205077504 | -3129.234 C^2 |
| Q | -50068 | -3129.25 C^2 |
| B | -64787992 | -0.24135 |
| E | -1978 | -0.24146 |
| U | 410722 | 50.13696 |
| R, TEMP | 6418 (0x1912) | 50.141 |

In real numbers the same count gives T_LIN = 50.37852 C and T_OUT = 50.13713 C, that is 6417.55 LSB, so TEMP is 0.45 LSB from the equations. Q and E show the floor of a negative value: -50067.75 becomes -50068 and -1977.17 becomes -1978.

## In the logic

The block has one shift-and-add multiplier, which forms P, then S, then B, each top bit first. When the counter captures a window's count without ERR, the block reads COUNT and both trim words in the next cycle. DONE comes 54 CLK cycles (3.4 us) after the capture, and COUNT, ERR and TEMP change with it. The capture itself comes one to two oscillator periods and about three CLK cycles after the window gate's fall, once the second oscillator edge after the fall has taken the gate's copy down and the acknowledge's synchroniser has passed that on. The next window waits for the conversion, so back-to-back conversions are 54 CLK cycles further apart than the windows alone. New trim words apply from the next conversion.

| Outputs | COUNT | ERR | TEMP |
|---|---|---|---|
| after a good window | cycles in the window | 0 | conversion of COUNT |
| after a window that ended with ERR | 0 | 1 | 0 |
| after reset, until the first DONE | 0 | 0 | 0 |

TEMP reads 0 with ERR for the same reason as COUNT, so a stale temperature never repeats. Because 0 is also a valid reading (0 C), firmware must check ERR.

## Test

The logic testbench derives the two words from pairs of counts as the tester does, among them the example above and the smallest and largest spans. It converts counts across the 16-bit range, finely stepped from below N1 to above N2, and compares every TEMP with its own copy of the integer algorithm above, which must match exactly, and with the real-number equations, which must hold within one LSB. It also checks that every DONE comes 54 cycles after the counter's capture. In its run (`bash tests/logic/run.sh`), all 19,585 conversions of the block alone and 17 through thermo_digital matched the algorithm bit for bit, the worst was 0.516 LSB from the real value, and DONE came 54 cycles after the capture every time, and 62 to 97 cycles after the window gate's fall with the oscillator at 4 to 0.59 MHz.
