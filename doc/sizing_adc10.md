# adc10 sizing

This report is written by `cumin size adc10` (`make sizing`) and copied into doc/ by `make commit-views`, so it is a generated file and is not edited by hand. Its figures come from the sizer's own model of the element network, with resistor values from the kit's model card, switch and gate on-resistance from ngspice operating points of the kit's devices (`cumin devices`), and the mismatch coefficient fitted from an ngspice Monte Carlo (`cumin matching`). They are predictions before layout. The figures that sign-off measures come from its own runs on the extracted netlist.

## Design

The unit resistor is 220 kΩ, a res_xhigh_po strip of 1.41 x 148.905 um with both heads. The sizer sized the whole DAC for every unit value from 100 kΩ in steps of 10 kΩ up to 400 kΩ and kept the design of least area among those that met every figure below. Every switch is built from fingers of W = 2 µm, L = 0.15 µm, and each element's switch has the leg switch's fingers times the element's conductance over a leg's, so that on-resistance is the same share of every element.

| Element | Weight (LSB) | Built from | Switch fingers (NMOS / PMOS) |
|---|---|---|---|
| msb | 512 | R_C1 + (R_C2 \|\| bank), trimmed | 16 / 64 |
| msb1 | 256 | R_C1 + (R_C2 \|\| bank), trimmed | 8 / 32 |
| msb2 | 128 | R_C1 + (R_C2 \|\| bank), trimmed | 4 / 16 |
| msb3 | 64 | 2 strings of 2 units | 2 / 8 |
| redundant | 64 | 2 strings of 2 units | 2 / 8 |
| ladder legs | 32 to 1 | 2 units each | 1 / 4 |
| ladder series | | 1 unit each, no switch | |
| termination | | 2 units | 1 / 4 (NMOS on) |

## Trimmed elements

R_C2 and the bank sit at the switched end, so the bank's transmission gates see a node next to VREFP or VREFN. R_C1 is set so that mid-code (128) gives the element's weight at tt, 27 °C, 1.8 V, with the drawn wiring in series (column Wiring: the resistance that the generator computes from its own drawing between the element's switch and VG, at the nominal corner and the interconnect card's reference temperature; R_C1 is drawn shorter by it). Each bank was drawn for a trim range about the weight at the typical case (column Range). The range grows until, at every case, it holds 5 sigma of the element's untrimmed error beyond the offset of its mid-code weight, and for the MSB also the 16 LSB of the trim rows. R_C1 and R_C2 are each a square grid of equal strips, and the grid with the smallest strip area was kept.

| Element | R_C1 | R_C2 | Wiring (Ω) | Range (LSB) | Untrimmed sigma (LSB) |
|---|---|---|---|---|---|
| msb | 2 x 2 of 1.41 x 11.720 um | 2 x 2 of 1.41 x 7.930 um | 145 | ±28.32 | 2.251 |
| msb1 | 1 x 1 of 1.41 x 31.570 um | 1 x 1 of 1.41 x 8.265 um | 138 | ±14.22 | 1.596 |
| msb2 | 1 x 1 of 1.41 x 33.285 um | 1 x 1 of 1.41 x 11.575 um | 154 | ±4.98 | 0.588 |

Bank of msb:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 28 of 0.35 x 41.455 um | 1 / 4 |
| 1 | 1 | 14 of 0.35 x 41.455 um | 1 / 4 |
| 2 | 1 | 7 of 0.35 x 41.450 um | 1 / 4 |
| 3 | 1 | 4 of 0.35 x 36.265 um | 1 / 4 |
| 4 | 1 | 2 of 0.35 x 36.250 um | 1 / 4 |
| 5 | 3 | 3 of 0.35 x 36.225 um | 1 / 4 |
| 6 | 1 | 5 of 2.85 x 37.170 um | 1 / 4 |
| 7 | 1 | 5 of 5.73 x 37.725 um | 2 / 9 |

Bank of msb1:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 11 of 0.35 x 38.555 um | 1 / 4 |
| 1 | 1 | 6 of 0.35 x 35.340 um | 1 / 4 |
| 2 | 1 | 3 of 0.35 x 35.330 um | 1 / 4 |
| 3 | 1 | 2 of 0.35 x 26.490 um | 1 / 4 |
| 4 | 1 | 1 of 0.35 x 26.460 um | 1 / 4 |
| 5 | 1 | 1 of 0.69 x 30.840 um | 1 / 4 |
| 6 | 1 | 1 of 1.41 x 32.905 um | 2 / 9 |
| 7 | 1 | 1 of 2.85 x 33.915 um | 4 / 18 |

Bank of msb2:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 15 of 0.35 x 39.550 um | 1 / 4 |
| 1 | 1 | 8 of 0.35 x 37.075 um | 1 / 4 |
| 2 | 1 | 4 of 0.35 x 37.070 um | 1 / 4 |
| 3 | 1 | 2 of 0.35 x 37.055 um | 1 / 4 |
| 4 | 1 | 1 of 0.35 x 37.030 um | 1 / 4 |
| 5 | 1 | 1 of 0.35 x 18.500 um | 1 / 4 |
| 6 | 1 | 1 of 0.35 x 9.265 um | 2 / 9 |
| 7 | 1 | 1 of 0.69 x 10.790 um | 3 / 13 |

## Figures at every case

These figures include the card's body temperature coefficient (-2.470e-3 per kelvin at the nominal sheet), which ngspice 45 does not apply to res_xhigh_po, and the drawn wiring of each trimmed element at the interconnect card's corner values and coefficients, which an extracted netlist does not carry (column Wiring, MSB, MSB-1 and MSB-2 in ohms). The trim loop starts at mid-code and stops where the sign flips, as in the linearity bench. DNL and INL are after trim, over the 1024 codes with the redundant bit clear, with an endpoint fit and no mismatch.

| Case | Trim codes | DNL | INL | Untrimmed DNL | MSB down | MSB up | MSB step | Iref (µA) | Switch share | Gate share | Wiring (Ω) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40C 1.62V | 121, 123, 124 | 0.060 | 0.043 | 0.863 | 29.56 | 26.60 | 0.266 | 56.3 | 0.096% | 0.43% | 116.4, 112.2, 127.6 |
| tt -40C 1.8V | 121, 123, 124 | 0.055 | 0.039 | 0.867 | 29.55 | 26.63 | 0.266 | 62.6 | 0.083% | 0.37% | 116.4, 112.2, 127.6 |
| tt -40C 1.98V | 121, 123, 124 | 0.051 | 0.037 | 0.869 | 29.54 | 26.65 | 0.266 | 68.8 | 0.075% | 0.34% | 116.4, 112.2, 127.6 |
| tt 27C 1.62V | 129, 127, 129 | 0.070 | 0.050 | 0.256 | 31.06 | 24.88 | 0.265 | 66.3 | 0.113% | 0.51% | 143.5, 137.2, 152.7 |
| tt 27C 1.8V | 129, 127, 129 | 0.065 | 0.050 | 0.252 | 31.04 | 24.92 | 0.265 | 73.7 | 0.099% | 0.45% | 143.5, 137.2, 152.7 |
| tt 27C 1.98V | 129, 127, 129 | 0.061 | 0.050 | 0.250 | 31.03 | 24.94 | 0.265 | 81.1 | 0.091% | 0.41% | 143.5, 137.2, 152.7 |
| tt 125C 1.62V | 138, 132, 132 | 0.066 | 0.056 | 1.549 | 32.73 | 22.78 | 0.264 | 84.6 | 0.165% | 0.75% | 178.3, 167.9, 184.2 |
| tt 125C 1.8V | 138, 132, 132 | 0.071 | 0.055 | 1.545 | 32.71 | 22.83 | 0.264 | 94.0 | 0.150% | 0.68% | 178.3, 167.9, 184.2 |
| tt 125C 1.98V | 138, 132, 132 | 0.074 | 0.054 | 1.541 | 32.70 | 22.86 | 0.264 | 103.4 | 0.139% | 0.63% | 178.3, 167.9, 184.2 |
| slow -40C 1.62V | 123, 125, 126 | 0.187 | 0.093 | 0.540 | 30.01 | 26.02 | 0.265 | 48.6 | 0.094% | 0.42% | 180.4, 179.2, 211.4 |
| slow -40C 1.8V | 123, 125, 126 | 0.184 | 0.092 | 0.543 | 29.99 | 26.06 | 0.265 | 54.0 | 0.079% | 0.36% | 180.4, 179.2, 211.4 |
| slow -40C 1.98V | 123, 125, 126 | 0.183 | 0.091 | 0.545 | 29.99 | 26.08 | 0.265 | 59.4 | 0.071% | 0.32% | 180.4, 179.2, 211.4 |
| slow 27C 1.62V | 133, 130, 131 | 0.037 | 0.030 | 0.742 | 31.73 | 24.03 | 0.264 | 57.7 | 0.110% | 0.50% | 218.1, 215.8, 249.3 |
| slow 27C 1.8V | 133, 130, 130 | 0.075 | 0.053 | 0.738 | 31.71 | 24.07 | 0.264 | 64.1 | 0.096% | 0.43% | 218.1, 215.8, 249.3 |
| slow 27C 1.98V | 133, 130, 130 | 0.077 | 0.054 | 0.735 | 31.70 | 24.09 | 0.264 | 70.5 | 0.087% | 0.39% | 218.1, 215.8, 249.3 |
| slow 125C 1.62V | 145, 136, 136 | 0.171 | 0.102 | 2.394 | 33.89 | 21.34 | 0.262 | 75.0 | 0.165% | 0.75% | 264.3, 258.1, 294.0 |
| slow 125C 1.8V | 144, 136, 135 | 0.047 | 0.044 | 2.389 | 33.87 | 21.39 | 0.262 | 83.3 | 0.149% | 0.67% | 264.3, 258.1, 294.0 |
| slow 125C 1.98V | 144, 136, 135 | 0.052 | 0.045 | 2.386 | 33.86 | 21.42 | 0.262 | 91.7 | 0.138% | 0.62% | 264.3, 258.1, 294.0 |
| fast -40C 1.62V | 120, 122, 124 | 0.109 | 0.064 | 0.974 | 29.39 | 26.83 | 0.266 | 66.8 | 0.101% | 0.46% | 79.9, 72.7, 79.5 |
| fast -40C 1.8V | 120, 122, 124 | 0.104 | 0.061 | 0.977 | 29.38 | 26.86 | 0.266 | 74.2 | 0.088% | 0.40% | 79.9, 72.7, 79.5 |
| fast -40C 1.98V | 120, 122, 124 | 0.100 | 0.059 | 0.979 | 29.38 | 26.88 | 0.266 | 81.6 | 0.081% | 0.37% | 79.9, 72.7, 79.5 |
| fast 27C 1.62V | 126, 125, 127 | 0.149 | 0.096 | 0.148 | 30.75 | 25.28 | 0.266 | 78.0 | 0.118% | 0.53% | 99.8, 90.0, 96.6 |
| fast 27C 1.8V | 126, 125, 126 | 0.111 | 0.066 | 0.154 | 30.74 | 25.32 | 0.266 | 86.6 | 0.105% | 0.47% | 99.8, 90.0, 96.6 |
| fast 27C 1.98V | 126, 125, 126 | 0.110 | 0.064 | 0.158 | 30.73 | 25.34 | 0.266 | 95.3 | 0.097% | 0.44% | 99.8, 90.0, 96.6 |
| fast 125C 1.62V | 135, 130, 130 | 0.127 | 0.085 | 1.115 | 32.11 | 23.56 | 0.264 | 97.6 | 0.169% | 0.77% | 126.6, 112.8, 119.5 |
| fast 125C 1.8V | 135, 130, 130 | 0.132 | 0.084 | 1.110 | 32.09 | 23.61 | 0.264 | 108.5 | 0.154% | 0.69% | 126.6, 112.8, 119.5 |
| fast 125C 1.98V | 135, 130, 130 | 0.136 | 0.083 | 1.107 | 32.08 | 23.64 | 0.264 | 119.4 | 0.143% | 0.65% | 126.6, 112.8, 119.5 |

The worst of the 27 cases, with the card's coefficient and as ngspice 45 will show it:

| Figure | Limit | With coefficient | Case | As ngspice shows | Case |
|---|---|---|---|---|---|
| DNL after trim (LSB) | at most 0.5 | 0.187 | slow -40C 1.62V | 0.238 | slow 125C 1.62V |
| INL after trim (LSB) | at most 1 | 0.102 | slow 125C 1.62V | 0.119 | slow 125C 1.62V |
| MSB trim range down (LSB) | at least 16 | 29.375 | fast -40C 1.98V | 29.929 | slow 125C 1.98V |
| MSB trim range up (LSB) | at least 16 | 21.337 | slow 125C 1.62V | 24.237 | fast 27C 1.62V |
| MSB largest step (LSB) | at most 0.5 | 0.266 | fast -40C 1.98V | 0.266 | slow -40C 1.98V |
| Reference current (µA) | at most 250 | 119.358 | fast 125C 1.98V | 94.920 | fast -40C 1.98V |
| Switch on-resistance share | at most 0.2% (design) | 0.169 | fast 125C 1.62V | 0.135 | fast 125C 1.62V |

The trim figures of MSB-1 and MSB-2 are in build/adc10/sizing.toml under their own names; no row of the specification judges them.

## Modelled yield

The weight Monte Carlo draws every strip's body error from the fitted coefficient (0.04699 µm) over the square root of its drawn area, 4000 samples from seed 1, the same samples at every case. Each sample is trimmed by the sign-based loop from mid-code, so the residual of up to one full step, the drift of the switches at the case and the mismatch of the bank branches are all in the result. A sample passes when no loop saturates and DNL and INL are within the limits. The chance column is the chance that at least 38 of 40 such samples pass, which the sizer holds to at least 0.99 at every case. Head mismatch and MOS mismatch are left out of the model.

| Case | Passed | Saturated | Worst DNL | Worst INL | Yield | Chance of 38 of 40 |
|---|---|---|---|---|---|---|
| tt -40C 1.62V | 3979 of 4000 | 0 | 0.596 | 0.419 | 99.48% | 0.9988 |
| tt -40C 1.8V | 3981 of 4000 | 0 | 0.594 | 0.417 | 99.52% | 0.9991 |
| tt -40C 1.98V | 3982 of 4000 | 0 | 0.593 | 0.415 | 99.55% | 0.9992 |
| tt 27C 1.62V | 3975 of 4000 | 0 | 0.594 | 0.409 | 99.38% | 0.9980 |
| tt 27C 1.8V | 3976 of 4000 | 0 | 0.619 | 0.405 | 99.40% | 0.9982 |
| tt 27C 1.98V | 3976 of 4000 | 0 | 0.618 | 0.406 | 99.40% | 0.9982 |
| tt 125C 1.62V | 3983 of 4000 | 0 | 0.637 | 0.437 | 99.58% | 0.9993 |
| tt 125C 1.8V | 3983 of 4000 | 0 | 0.643 | 0.432 | 99.58% | 0.9993 |
| tt 125C 1.98V | 3982 of 4000 | 0 | 0.647 | 0.429 | 99.55% | 0.9992 |
| slow -40C 1.62V | 3975 of 4000 | 0 | 0.610 | 0.431 | 99.38% | 0.9980 |
| slow -40C 1.8V | 3973 of 4000 | 0 | 0.626 | 0.428 | 99.33% | 0.9975 |
| slow -40C 1.98V | 3973 of 4000 | 0 | 0.624 | 0.427 | 99.33% | 0.9975 |
| slow 27C 1.62V | 3984 of 4000 | 0 | 0.590 | 0.415 | 99.60% | 0.9994 |
| slow 27C 1.8V | 3981 of 4000 | 0 | 0.554 | 0.412 | 99.52% | 0.9991 |
| slow 27C 1.98V | 3984 of 4000 | 0 | 0.553 | 0.409 | 99.60% | 0.9994 |
| slow 125C 1.62V | 3992 of 4000 | 0 | 0.569 | 0.423 | 99.80% | 0.9999 |
| slow 125C 1.8V | 3990 of 4000 | 0 | 0.567 | 0.418 | 99.75% | 0.9999 |
| slow 125C 1.98V | 3991 of 4000 | 0 | 0.605 | 0.414 | 99.78% | 0.9999 |
| fast -40C 1.62V | 3969 of 4000 | 0 | 0.622 | 0.421 | 99.22% | 0.9963 |
| fast -40C 1.8V | 3968 of 4000 | 0 | 0.620 | 0.418 | 99.20% | 0.9959 |
| fast -40C 1.98V | 3970 of 4000 | 0 | 0.619 | 0.417 | 99.25% | 0.9966 |
| fast 27C 1.62V | 3975 of 4000 | 0 | 0.561 | 0.428 | 99.38% | 0.9980 |
| fast 27C 1.8V | 3978 of 4000 | 0 | 0.574 | 0.425 | 99.45% | 0.9986 |
| fast 27C 1.98V | 3977 of 4000 | 0 | 0.573 | 0.422 | 99.42% | 0.9984 |
| fast 125C 1.62V | 3977 of 4000 | 0 | 0.650 | 0.440 | 99.42% | 0.9984 |
| fast 125C 1.8V | 3978 of 4000 | 0 | 0.647 | 0.435 | 99.45% | 0.9986 |
| fast 125C 1.98V | 3981 of 4000 | 0 | 0.645 | 0.432 | 99.52% | 0.9991 |

## Area

These are the bounding boxes that the generator draws from this sizing (`cumin dac`): the array, the trim block with its strips in rows inside a ring of their own, the switch and gate cells in two columns, and the routing channels and trunks between them, which take the rest of the bounding box.

| Part | Area (µm²) |
|---|---|
| Resistor array, 61.34 x 170.69 µm | 10470 |
| Trim block, 146 strips in 3 rows, 70.96 x 176.28 µm | 12508 |
| Switch and gate cells, 71 NMOS and 290 PMOS fingers of switching | 2050 |
| Channels, trunks and the space the columns leave | 13239 |
| DAC bounding box, 208.46 x 183.57 µm | 38268 (limit 20000) |

The other unit values of the search:

| Unit (kΩ) | Trim rows | Reason |
|---|---|---|
| 100 | 1 | msb: no room for R_C1 (-14435 ohm) |
| 100 | 2 | msb: no room for R_C1 (-13009 ohm) |
| 100 | 3 | msb: no room for R_C1 (-2308 ohm) |
| 100 | 4 | msb: no room for R_C1 (-2803 ohm) |
| 110 | 1 | msb: no room for R_C1 (-3656 ohm) |
| 110 | 2 | a trim range of +-38.2 LSB in 255 steps cannot keep every step within 0.3 LSB |
| 110 | 3 | msb: no room for R_C1 (-19992 ohm) |
| 110 | 4 | a trim range of +-39.0 LSB in 255 steps cannot keep every step within 0.3 LSB |
| 120 | 1 | dac_adc10: resistor Rect { x0: 106930, y0: 29595, x1: 108340, y1: 29680 } is 85 nm wide, not a kit width |
| 120 | 2 | dac_adc10: resistor Rect { x0: 99370, y0: 22395, x1: 100780, y1: 22715 } is 320 nm wide, not a kit width |
| 120 | 3 | msb: no room for R_C1 (-4687 ohm) |
| 120 | 4 | msb: no room for R_C1 (-15445 ohm) |
| 130 | 1 | msb: no room for R_C1 (-18261 ohm) |
| 130 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 2 |
| 130 | 3 | dac_adc10: resistor Rect { x0: 103150, y0: 57150, x1: 104560, y1: 57610 } is 460 nm wide, not a kit width |
| 130 | 4 | msb: no room for R_C1 (-19 ohm) |
| 140 | 1 | msb: no room for R_C1 (-5942 ohm) |
| 140 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 140 | 3 | modelled chance of 38 of 40 is 0.8410 at fast -40C 1.98V |
| 140 | 4 | modelled chance of 38 of 40 is 0.8734 at fast -40C 1.98V |
| 150 | 1 | dac_adc10: resistor Rect { x0: 106930, y0: 29595, x1: 108340, y1: 30010 } is 415 nm wide, not a kit width |
| 150 | 2 | modelled chance of 38 of 40 is 0.8822 at fast -40C 1.98V |
| 150 | 3 | modelled chance of 38 of 40 is 0.8843 at tt 27C 1.8V |
| 150 | 4 | dac_adc10: the strips of msb1 do not reach its bank branch 0 |
| 160 | 1 | msb: no room for R_C1 (-828 ohm) |
| 160 | 2 | modelled chance of 38 of 40 is 0.9440 at tt 27C 1.8V |
| 160 | 3 | the drawn wiring does not settle within one trim step in 6 passes at 160 kohm with 3 rows (last off msb by 42.1 ohm, 3.59 steps) |
| 160 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 7 |
| 170 | 1 | dac_adc10: resistor Rect { x0: 106930, y0: 29595, x1: 108340, y1: 30955 } is 1360 nm wide, not a kit width |
| 170 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 170 | 3 | modelled chance of 38 of 40 is 0.9661 at fast -40C 1.98V |
| 170 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 180 | 1 | modelled chance of 38 of 40 is 0.9636 at tt 27C 1.8V |
| 180 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 180 | 3 | modelled chance of 38 of 40 is 0.9891 at tt 27C 1.98V |
| 180 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 190 | 1 | modelled chance of 38 of 40 is 0.9718 at fast -40C 1.98V |
| 190 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 190 | 3 | modelled chance of 38 of 40 is 0.9707 at fast -40C 1.98V |
| 190 | 4 | modelled chance of 38 of 40 is 0.9611 at fast -40C 1.98V |
| 200 | 1 | modelled chance of 38 of 40 is 0.9779 at fast -40C 1.98V |
| 200 | 2 | modelled chance of 38 of 40 is 0.9832 at tt 27C 1.8V |
| 200 | 3 | modelled chance of 38 of 40 is 0.9877 at tt 27C 1.8V |
| 200 | 4 | modelled chance of 38 of 40 is 0.9779 at fast -40C 1.98V |
| 210 | 1 | modelled chance of 38 of 40 is 0.9807 at tt 27C 1.8V |
| 210 | 2 | 39267 um2, larger than at 220 kohm with 3 rows |
| 210 | 3 | modelled chance of 38 of 40 is 0.9884 at tt -40C 1.98V |
| 210 | 4 | dac_adc10: the strips of msb1 do not reach its bank branch 7 |
| 220 | 1 | 47582 um2, not smaller than the 39267 um2 at 210 kohm |
| 220 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 220 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 230 | 1 | 47876 um2, not smaller than the 38268 um2 at 220 kohm |
| 230 | 2 | 40165 um2, not smaller than the 38268 um2 at 220 kohm |
| 230 | 3 | 39256 um2, not smaller than the 38268 um2 at 220 kohm |
| 230 | 4 | 41230 um2, not smaller than the 38268 um2 at 220 kohm |
| 240 | 1 | 48459 um2, not smaller than the 38268 um2 at 220 kohm |
| 240 | 2 | 40910 um2, not smaller than the 38268 um2 at 220 kohm |
| 240 | 3 | 39319 um2, not smaller than the 38268 um2 at 220 kohm |
| 240 | 4 | dac_adc10: the strips of msb1 do not reach its bank branch 3 |
| 250 | 1 | 48357 um2, not smaller than the 38268 um2 at 220 kohm |
| 250 | 2 | 42505 um2, not smaller than the 38268 um2 at 220 kohm |
| 250 | 3 | 41905 um2, not smaller than the 38268 um2 at 220 kohm |
| 250 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 260 | 1 | 51033 um2, not smaller than the 38268 um2 at 220 kohm |
| 260 | 2 | 42769 um2, not smaller than the 38268 um2 at 220 kohm |
| 260 | 3 | 42378 um2, not smaller than the 38268 um2 at 220 kohm |
| 260 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 7 |
| 270 | 1 | 51474 um2, not smaller than the 38268 um2 at 220 kohm |
| 270 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 7 |
| 270 | 3 | 42683 um2, not smaller than the 38268 um2 at 220 kohm |
| 270 | 4 | 42826 um2, not smaller than the 38268 um2 at 220 kohm |
| 280 | 1 | 52398 um2, not smaller than the 38268 um2 at 220 kohm |
| 280 | 2 | 45354 um2, not smaller than the 38268 um2 at 220 kohm |
| 280 | 3 | 44731 um2, not smaller than the 38268 um2 at 220 kohm |
| 280 | 4 | dac_adc10: the strips of msb1 do not reach its bank branch 2 |
| 290 | 1 | 54075 um2, not smaller than the 38268 um2 at 220 kohm |
| 290 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 290 | 3 | 44154 um2, not smaller than the 38268 um2 at 220 kohm |
| 290 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 300 | 1 | 56640 um2, not smaller than the 38268 um2 at 220 kohm |
| 300 | 2 | 46341 um2, not smaller than the 38268 um2 at 220 kohm |
| 300 | 3 | 47769 um2, not smaller than the 38268 um2 at 220 kohm |
| 300 | 4 | dac_adc10: the strips of msb1 do not reach its bank branch 3 |
| 310 | 1 | 56716 um2, not smaller than the 38268 um2 at 220 kohm |
| 310 | 2 | 47032 um2, not smaller than the 38268 um2 at 220 kohm |
| 310 | 3 | 48164 um2, not smaller than the 38268 um2 at 220 kohm |
| 310 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 3 |
| 320 | 1 | 58698 um2, not smaller than the 38268 um2 at 220 kohm |
| 320 | 2 | 48848 um2, not smaller than the 38268 um2 at 220 kohm |
| 320 | 3 | 48817 um2, not smaller than the 38268 um2 at 220 kohm |
| 320 | 4 | 48901 um2, not smaller than the 38268 um2 at 220 kohm |
| 330 | 1 | 59016 um2, not smaller than the 38268 um2 at 220 kohm |
| 330 | 2 | 49922 um2, not smaller than the 38268 um2 at 220 kohm |
| 330 | 3 | 49235 um2, not smaller than the 38268 um2 at 220 kohm |
| 330 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 340 | 1 | 59612 um2, not smaller than the 38268 um2 at 220 kohm |
| 340 | 2 | 50825 um2, not smaller than the 38268 um2 at 220 kohm |
| 340 | 3 | 49325 um2, not smaller than the 38268 um2 at 220 kohm |
| 340 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 3 |
| 350 | 1 | 61770 um2, not smaller than the 38268 um2 at 220 kohm |
| 350 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 350 | 3 | 50783 um2, not smaller than the 38268 um2 at 220 kohm |
| 350 | 4 | 51076 um2, not smaller than the 38268 um2 at 220 kohm |
| 360 | 1 | 61808 um2, not smaller than the 38268 um2 at 220 kohm |
| 360 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 360 | 3 | 54174 um2, not smaller than the 38268 um2 at 220 kohm |
| 360 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 370 | 1 | 63342 um2, not smaller than the 38268 um2 at 220 kohm |
| 370 | 2 | 55210 um2, not smaller than the 38268 um2 at 220 kohm |
| 370 | 3 | 54028 um2, not smaller than the 38268 um2 at 220 kohm |
| 370 | 4 | 53723 um2, not smaller than the 38268 um2 at 220 kohm |
| 380 | 1 | 64779 um2, not smaller than the 38268 um2 at 220 kohm |
| 380 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 380 | 3 | 54746 um2, not smaller than the 38268 um2 at 220 kohm |
| 380 | 4 | 54133 um2, not smaller than the 38268 um2 at 220 kohm |
| 390 | 1 | 68544 um2, not smaller than the 38268 um2 at 220 kohm |
| 390 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 390 | 3 | 56007 um2, not smaller than the 38268 um2 at 220 kohm |
| 390 | 4 | 54824 um2, not smaller than the 38268 um2 at 220 kohm |
| 400 | 1 | 70503 um2, not smaller than the 38268 um2 at 220 kohm |
| 400 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 400 | 3 | 56414 um2, not smaller than the 38268 um2 at 220 kohm |
| 400 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |

## Study: the MSB trimmed alone

The same sizer, run with only the MSB trimmed (the reference paper's scheme), must then match MSB-1 and MSB-2 from units. At the same yield rule it needs a unit of 500 kΩ.

| Scheme | Unit (kΩ) | Units in the array | Unit body (µm²) | Worst chance | Bounding box (µm²) |
|---|---|---|---|---|---|
| MSB, MSB-1 and MSB-2 trimmed | 220 | 27 | 210.0 | 0.9959 | 38268 |
| MSB trimmed alone | 500 | 51 | 477.2 | 0.9948 | 73503 |

## Study: the largest-step target

The banks are drawn for a largest step of 0.3 LSB at the typical case. The step falls from code 0 to the top code, and the loop converges a few codes from mid-code, where the step is smaller than the largest. A lower target needs a smaller trim conductance against R_C2 and so longer branch strings, but it also leaves the range less lopsided about mid-code, so the range grows less. Redrawn for 0.2 LSB at the same unit, the MSB's trimmed element and bank take 3896 µm² of strip sites against 5437 µm², and the DAC's bounding box is 35836 µm² against 38268 µm².
