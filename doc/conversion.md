# Conversion and trim words

The counter delivers COUNT, the number of oscillator cycles in one window of 2^16 CLK cycles (4.096 ms). The conversion block turns COUNT into a temperature with two trim words written by the tester and one fixed curvature coefficient. This page fixes its arithmetic for the tester, the logic and the model to share.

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

with T in C. In the logic, c is held as a signed 16-bit constant with an LSB of 2^-24 per C, and TEMP is the result in two's complement with an LSB of 1/128 C. These are the same equations as the residual of the specification, so the residual row judges what the logic computes, apart from the rounding.

## In the logic

The constant is round(c x 2^24), with halves rounded up, and `make curvature-rtl` writes it from the committed curvature coefficient. Today c = 8.15944e-5 per C gives 1369.

TEMP_LIN above is what the linear part alone reads. The logic does not round it. It carries T_LIN + 40 with an LSB of 2^-13 C into the curvature term and rounds only the sum, halves up, to 1/128 C. Before the curvature, T_LIN is limited to -552 C to 472 C, far beyond anything the sensor reads. The result then saturates at the 16-bit limits, so a count whose T_OUT lies below -256 C reads -32768 (0x8000) and one above 255.99 C reads 32767 (0x7FFF). With the committed c, T_OUT rises with T_LIN over the whole limited range, so every count beyond that range reads the nearer limit too. For example, N1 = 12000 and N2 = 14001 give TRIM_GAIN = 65503, and COUNT = 0 then reads 0x8000.

The block has one shift-and-add multiplier. When the counter ends a window without ERR, the block reads COUNT and both trim words in that cycle, and forms (COUNT - TRIM_OFFSET) x TRIM_GAIN, then (T_LIN + 40)(T_LIN - 85), then c times that product. DONE comes 54 CLK cycles (3.4 us) after the end of the window, and COUNT, ERR and TEMP change with it. The next window waits for the conversion, so back-to-back conversions are 54 CLK cycles further apart than the windows alone. New trim words apply from the next conversion.

| Outputs | COUNT | ERR | TEMP |
|---|---|---|---|
| after a good window | cycles in the window | 0 | conversion of COUNT |
| after a window that ended with ERR | 0 | 1 | 0 |
| after reset, until the first DONE | 0 | 0 | 0 |

TEMP reads 0 with ERR for the same reason as COUNT, so a stale temperature never repeats. Because 0 is also a valid reading (0 C), firmware must check ERR.

The logic testbench derives the two words from pairs of counts as the tester does, among them the example above and the smallest and largest spans. It converts counts across the 16-bit range, finely stepped from below N1 to above N2, and compares TEMP with this page's equations in real numbers, with c from the same constant. In its run (`make logic`), the worst of 19,585 conversions was 0.516 LSB from the real value.
