# Conversion and trim words

The counter delivers COUNT, the number of oscillator cycles in one window of 2^16 CLK cycles (4.096 ms). The conversion block turns COUNT into a temperature with two trim words written by the tester and one fixed curvature coefficient. The block itself is not built yet, so this page fixes its arithmetic for the tester, the logic and the model to share.

## Trim at the tester

The tester converts at -40 C and 85 C in normal mode with the full window and keeps the two counts N1 and N2. It then writes:

| Word | Width | Sign | LSB | Value |
|---|---|---|---|---|
| TRIM_OFFSET | 16 bits | unsigned | 1 count | N1, the count that reads -40 C |
| TRIM_GAIN | 16 bits | unsigned | 2^-20 C per count | round(125 x 2^20 / (N2 - N1)) |

Rounding is to the nearest integer, with halves rounded up. A part with N2 - N1 under 2001 counts cannot be trimmed (TRIM_GAIN would not fit 16 bits) and is rejected. For example, N1 = 6050 and N2 = 10130 give TRIM_OFFSET = 6050 and TRIM_GAIN = round(131072000 / 4080) = 32125, that is 0.030636 C per count.

## Conversion

With the words above, the linear temperature in units of 1/128 C is

    TEMP_LIN = -5120 + floor(((COUNT - TRIM_OFFSET) x TRIM_GAIN + 2^12) / 2^13)

where COUNT - TRIM_OFFSET is a signed 17-bit difference and the product is a signed 34-bit value. The curvature correction then applies the committed constant c (in 1/C) of the typical corner:

    T_OUT = T_LIN + c (T_LIN + 40) (T_LIN - 85)

with T in C. In the logic, c is held as a signed 16-bit constant with an LSB of 2^-24 per C, and TEMP is the result in two's complement with an LSB of 1/128 C, rounded as above. These are the same equations as the residual of the specification, so the residual row judges what the logic will compute, apart from the rounding.

The logic bench will derive the two words from two counts exactly as the tester does and compare TEMP against this page's equations in real numbers. Until the block is built, this rule stands in the pending list.
