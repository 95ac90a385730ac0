# adc10 sizing

This report is written by `cumin size adc10` (`make sizing`) and copied into doc/ by `make commit-views`, so it is a generated file and is not edited by hand. Its figures come from the sizer's own model of the element network, with resistor values from the kit's model card, switch and gate on-resistance from ngspice operating points of the kit's devices (`cumin devices`), and the mismatch coefficient fitted from an ngspice Monte Carlo (`cumin matching`). They are predictions before layout. The figures that sign-off measures come from its own runs on the extracted netlist.

## Design

The unit resistor is 200 kΩ, a res_xhigh_po strip of 1.41 x 135.365 um with both heads. The sizer sized the whole DAC for every unit value from 100 kΩ in steps of 10 kΩ up to 400 kΩ and kept the design of least area among those that met every figure below. Every switch is built from unit fingers (W = 1 µm, L = 0.15 µm), and each element's switch has the leg switch's fingers times the element's conductance over a leg's, so that on-resistance is the same share of every element.

| Element | Weight (LSB) | Built from | Switch fingers (NMOS / PMOS) |
|---|---|---|---|
| msb | 512 | R_C1 + (R_C2 \|\| bank), trimmed | 32 / 144 |
| msb1 | 256 | R_C1 + (R_C2 \|\| bank), trimmed | 16 / 72 |
| msb2 | 128 | R_C1 + (R_C2 \|\| bank), trimmed | 8 / 36 |
| msb3 | 64 | 2 strings of 2 units | 4 / 18 |
| redundant | 64 | 2 strings of 2 units | 4 / 18 |
| ladder legs | 32 to 1 | 2 units each | 2 / 9 |
| ladder series | | 1 unit each, no switch | |
| termination | | 2 units | 2 / 9 (NMOS on) |

## Trimmed elements

R_C2 and the bank sit at the switched end, so the bank's transmission gates see a node next to VREFP or VREFN. R_C1 is set so that mid-code (128) gives the element's weight at tt, 27 °C, 1.8 V. Each bank was drawn for a trim range about the weight at the typical case (column Range). The range grows until, at every case, it holds 5 sigma of the element's untrimmed error beyond the offset of its mid-code weight, and for the MSB also the 16 LSB of the trim rows. R_C1 and R_C2 are each a square grid of equal strips, and the grid with the smallest strip area was kept.

| Element | R_C1 | R_C2 | Range (LSB) | Untrimmed sigma (LSB) |
|---|---|---|---|---|
| msb | 2 x 2 of 1.41 x 13.605 um | 2 x 2 of 1.41 x 4.235 um | ±23.99 | 2.410 |
| msb1 | 2 x 2 of 1.41 x 31.250 um | 2 x 2 of 1.41 x 3.825 um | ±7.29 | 0.902 |
| msb2 | 1 x 1 of 1.41 x 60.800 um | 1 x 1 of 1.41 x 10.280 um | ±4.87 | 0.618 |

Bank of msb:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 3 of 0.35 x 122.195 um | 1 / 4 |
| 1 | 1 | 2 of 0.35 x 91.625 um | 1 / 4 |
| 2 | 1 | 1 of 0.35 x 91.565 um | 1 / 4 |
| 3 | 1 | 1 of 0.35 x 45.740 um | 1 / 4 |
| 4 | 1 | 1 of 0.69 x 53.300 um | 1 / 4 |
| 5 | 1 | 1 of 1.41 x 56.900 um | 2 / 9 |
| 6 | 1 | 1 of 2.85 x 58.675 um | 4 / 18 |
| 7 | 2 | 1 of 5.73 x 119.190 um | 8 / 35 |

Bank of msb1:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 2 of 0.35 x 98.515 um | 1 / 4 |
| 1 | 1 | 1 of 0.35 x 98.455 um | 1 / 4 |
| 2 | 1 | 1 of 0.35 x 49.185 um | 1 / 4 |
| 3 | 1 | 1 of 0.35 x 24.550 um | 1 / 4 |
| 4 | 1 | 1 of 0.35 x 12.290 um | 2 / 9 |
| 5 | 1 | 1 of 0.35 x 6.160 um | 4 / 18 |
| 6 | 1 | 1 of 0.69 x 7.165 um | 7 / 31 |
| 7 | 1 | 1 of 2.85 x 15.720 um | 14 / 62 |

Bank of msb2:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 4 of 0.35 x 131.665 um | 1 / 4 |
| 1 | 1 | 2 of 0.35 x 131.635 um | 1 / 4 |
| 2 | 1 | 1 of 0.35 x 131.580 um | 1 / 4 |
| 3 | 1 | 1 of 0.35 x 65.745 um | 1 / 4 |
| 4 | 1 | 1 of 0.35 x 32.830 um | 1 / 4 |
| 5 | 1 | 1 of 0.35 x 16.430 um | 2 / 9 |
| 6 | 1 | 1 of 0.35 x 8.220 um | 3 / 13 |
| 7 | 1 | 1 of 0.69 x 9.580 um | 6 / 26 |

## Figures at every case

These figures include the card's body temperature coefficient (-2.470e-3 per kelvin at the nominal sheet), which ngspice 45 does not apply to res_xhigh_po. The trim loop starts at mid-code and stops where the sign flips, as in the linearity bench. DNL and INL are after trim, over the 1024 codes with the redundant bit clear, with an endpoint fit and no mismatch.

| Case | Trim codes | DNL | INL | Untrimmed DNL | MSB down | MSB up | MSB step | Iref (µA) | Switch share | Gate share |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40C 1.62V | 123, 125, 127 | 0.185 | 0.092 | 0.519 | 27.37 | 19.66 | 0.267 | 61.9 | 0.099% | 0.53% |
| tt -40C 1.8V | 123, 125, 127 | 0.177 | 0.088 | 0.527 | 27.36 | 19.70 | 0.267 | 68.8 | 0.086% | 0.46% |
| tt -40C 1.98V | 123, 124, 126 | 0.086 | 0.046 | 0.532 | 27.35 | 19.72 | 0.267 | 75.7 | 0.078% | 0.42% |
| tt 27C 1.62V | 129, 130, 129 | 0.023 | 0.029 | 0.044 | 28.22 | 18.90 | 0.268 | 73.0 | 0.116% | 0.61% |
| tt 27C 1.8V | 129, 130, 129 | 0.027 | 0.030 | 0.040 | 28.20 | 18.94 | 0.268 | 81.1 | 0.103% | 0.54% |
| tt 27C 1.98V | 129, 130, 129 | 0.029 | 0.031 | 0.037 | 28.19 | 18.97 | 0.268 | 89.2 | 0.095% | 0.50% |
| tt 125C 1.62V | 131, 131, 129 | 0.106 | 0.077 | 0.242 | 28.55 | 18.50 | 0.268 | 93.0 | 0.193% | 0.97% |
| tt 125C 1.8V | 130, 130, 129 | 0.030 | 0.027 | 0.229 | 28.53 | 18.56 | 0.268 | 103.4 | 0.173% | 0.88% |
| tt 125C 1.98V | 130, 130, 129 | 0.028 | 0.024 | 0.220 | 28.51 | 18.60 | 0.268 | 113.7 | 0.160% | 0.81% |
| slow -40C 1.62V | 123, 124, 126 | 0.049 | 0.035 | 0.596 | 27.26 | 19.76 | 0.267 | 53.4 | 0.098% | 0.52% |
| slow -40C 1.8V | 122, 124, 126 | 0.193 | 0.097 | 0.605 | 27.24 | 19.80 | 0.267 | 59.3 | 0.083% | 0.44% |
| slow -40C 1.98V | 122, 124, 126 | 0.188 | 0.094 | 0.610 | 27.23 | 19.82 | 0.267 | 65.3 | 0.075% | 0.40% |
| slow 27C 1.62V | 129, 129, 129 | 0.128 | 0.077 | 0.035 | 28.12 | 18.98 | 0.268 | 63.5 | 0.116% | 0.61% |
| slow 27C 1.8V | 127, 127, 127 | 0.051 | 0.042 | 0.046 | 28.10 | 19.03 | 0.268 | 70.5 | 0.103% | 0.53% |
| slow 27C 1.98V | 127, 127, 127 | 0.048 | 0.039 | 0.052 | 28.09 | 19.06 | 0.268 | 77.5 | 0.094% | 0.49% |
| slow 125C 1.62V | 130, 130, 129 | 0.034 | 0.031 | 0.237 | 28.54 | 18.50 | 0.268 | 82.5 | 0.198% | 1.00% |
| slow 125C 1.8V | 130, 130, 129 | 0.030 | 0.027 | 0.223 | 28.52 | 18.56 | 0.268 | 91.7 | 0.177% | 0.89% |
| slow 125C 1.98V | 130, 130, 129 | 0.028 | 0.028 | 0.214 | 28.50 | 18.60 | 0.268 | 100.8 | 0.163% | 0.82% |
| fast -40C 1.62V | 124, 125, 127 | 0.105 | 0.055 | 0.420 | 27.53 | 19.53 | 0.267 | 73.5 | 0.103% | 0.55% |
| fast -40C 1.8V | 124, 125, 127 | 0.097 | 0.051 | 0.428 | 27.51 | 19.56 | 0.267 | 81.6 | 0.091% | 0.49% |
| fast -40C 1.98V | 124, 125, 127 | 0.093 | 0.049 | 0.433 | 27.51 | 19.58 | 0.267 | 89.8 | 0.084% | 0.45% |
| fast 27C 1.62V | 130, 130, 129 | 0.099 | 0.064 | 0.122 | 28.36 | 18.78 | 0.268 | 85.8 | 0.118% | 0.63% |
| fast 27C 1.8V | 130, 130, 129 | 0.108 | 0.066 | 0.112 | 28.34 | 18.82 | 0.268 | 95.3 | 0.106% | 0.56% |
| fast 27C 1.98V | 130, 130, 129 | 0.114 | 0.067 | 0.106 | 28.33 | 18.84 | 0.268 | 104.9 | 0.098% | 0.52% |
| fast 125C 1.62V | 131, 131, 129 | 0.073 | 0.062 | 0.275 | 28.60 | 18.46 | 0.268 | 107.4 | 0.192% | 0.97% |
| fast 125C 1.8V | 131, 131, 129 | 0.086 | 0.065 | 0.262 | 28.58 | 18.51 | 0.268 | 119.3 | 0.174% | 0.88% |
| fast 125C 1.98V | 131, 131, 129 | 0.094 | 0.066 | 0.254 | 28.56 | 18.55 | 0.268 | 131.3 | 0.161% | 0.81% |

The worst of the 27 cases, with the card's coefficient and as ngspice 45 will show it:

| Figure | Limit | With coefficient | Case | As ngspice shows | Case |
|---|---|---|---|---|---|
| DNL after trim (LSB) | at most 0.5 | 0.193 | slow -40C 1.8V | 0.196 | tt 125C 1.8V |
| INL after trim (LSB) | at most 1 | 0.097 | slow -40C 1.8V | 0.098 | tt 125C 1.8V |
| MSB trim range down (LSB) | at least 16 | 27.234 | slow -40C 1.98V | 27.303 | slow 125C 1.98V |
| MSB trim range up (LSB) | at least 16 | 18.460 | fast 125C 1.62V | 18.796 | fast 27C 1.62V |
| MSB largest step (LSB) | at most 0.5 | 0.268 | fast 125C 1.98V | 0.268 | fast 27C 1.98V |
| Reference current (µA) | at most 250 | 131.286 | fast 125C 1.98V | 104.405 | fast 27C 1.98V |
| Switch on-resistance share | at most 0.2% (design) | 0.198 | slow 125C 1.62V | 0.153 | fast 125C 1.62V |

The trim figures of MSB-1 and MSB-2 are in build/adc10/sizing.toml under their own names; no row of the specification judges them.

## Modelled yield

The weight Monte Carlo draws every strip's body error from the fitted coefficient (0.04699 µm) over the square root of its drawn area, 4000 samples from seed 1, the same samples at every case. Each sample is trimmed by the sign-based loop from mid-code, so the residual of up to one full step, the drift of the switches at the case and the mismatch of the bank branches are all in the result. A sample passes when no loop saturates and DNL and INL are within the limits. The chance column is the chance that at least 38 of 40 such samples pass, which the sizer holds to at least 0.99 at every case. Head mismatch and MOS mismatch are left out of the model.

| Case | Passed | Saturated | Worst DNL | Worst INL | Yield | Chance of 38 of 40 |
|---|---|---|---|---|---|---|
| tt -40C 1.62V | 3976 of 4000 | 0 | 0.712 | 0.524 | 99.40% | 0.9982 |
| tt -40C 1.8V | 3981 of 4000 | 0 | 0.721 | 0.528 | 99.52% | 0.9991 |
| tt -40C 1.98V | 3982 of 4000 | 0 | 0.726 | 0.531 | 99.55% | 0.9992 |
| tt 27C 1.62V | 3970 of 4000 | 0 | 0.685 | 0.516 | 99.25% | 0.9966 |
| tt 27C 1.8V | 3970 of 4000 | 0 | 0.676 | 0.521 | 99.25% | 0.9966 |
| tt 27C 1.98V | 3976 of 4000 | 0 | 0.705 | 0.519 | 99.40% | 0.9982 |
| tt 125C 1.62V | 3976 of 4000 | 0 | 0.655 | 0.523 | 99.40% | 0.9982 |
| tt 125C 1.8V | 3977 of 4000 | 0 | 0.670 | 0.529 | 99.42% | 0.9984 |
| tt 125C 1.98V | 3977 of 4000 | 0 | 0.679 | 0.533 | 99.42% | 0.9984 |
| slow -40C 1.62V | 3971 of 4000 | 0 | 0.626 | 0.520 | 99.28% | 0.9969 |
| slow -40C 1.8V | 3971 of 4000 | 0 | 0.635 | 0.524 | 99.28% | 0.9969 |
| slow -40C 1.98V | 3970 of 4000 | 0 | 0.640 | 0.527 | 99.25% | 0.9966 |
| slow 27C 1.62V | 3971 of 4000 | 0 | 0.753 | 0.525 | 99.28% | 0.9969 |
| slow 27C 1.8V | 3975 of 4000 | 0 | 0.609 | 0.509 | 99.38% | 0.9980 |
| slow 27C 1.98V | 3973 of 4000 | 0 | 0.603 | 0.512 | 99.33% | 0.9975 |
| slow 125C 1.62V | 3975 of 4000 | 0 | 0.660 | 0.523 | 99.38% | 0.9980 |
| slow 125C 1.8V | 3977 of 4000 | 0 | 0.676 | 0.530 | 99.42% | 0.9984 |
| slow 125C 1.98V | 3976 of 4000 | 0 | 0.686 | 0.534 | 99.40% | 0.9982 |
| fast -40C 1.62V | 3972 of 4000 | 0 | 0.742 | 0.530 | 99.30% | 0.9972 |
| fast -40C 1.8V | 3974 of 4000 | 0 | 0.750 | 0.534 | 99.35% | 0.9977 |
| fast -40C 1.98V | 3972 of 4000 | 0 | 0.755 | 0.536 | 99.30% | 0.9972 |
| fast 27C 1.62V | 3975 of 4000 | 0 | 0.734 | 0.518 | 99.38% | 0.9980 |
| fast 27C 1.8V | 3976 of 4000 | 0 | 0.744 | 0.522 | 99.40% | 0.9982 |
| fast 27C 1.98V | 3978 of 4000 | 0 | 0.750 | 0.525 | 99.45% | 0.9986 |
| fast 125C 1.62V | 3969 of 4000 | 0 | 0.728 | 0.542 | 99.22% | 0.9963 |
| fast 125C 1.8V | 3976 of 4000 | 0 | 0.637 | 0.522 | 99.40% | 0.9982 |
| fast 125C 1.98V | 3975 of 4000 | 0 | 0.655 | 0.526 | 99.38% | 0.9980 |

## Area estimate

The array part follows the drawing's own pitches. The trimmed elements and banks are packed into columns as tall as the unit strip, beside the array, inside a ring of their own. The switch row counts every finger of the element switches, the termination copy, the trim gates and one inverter a gate, at the finger pitch times 2.5 for wells, taps, drivers and wiring. That factor is an estimate until the switch cells are drawn.

| Part | Area (µm²) |
|---|---|
| Resistor array, 61.34 x 157.16 µm | 9640 |
| Trimmed elements and banks, 23 columns, 46.18 µm wide | 7257 |
| Switches and gates, 168 NMOS and 661 PMOS fingers | 1123 |
| Routing channel | 1140 |
| DAC bounding box, 107.52 x 178.20 µm | 19160 (limit 20000) |

The other unit values of the search:

| Unit (kΩ) | Reason |
|---|---|
| 100 | reference current 262.6 uA over the budget |
| 110 | modelled chance of 38 of 40 is 0.6712 at slow 125C 1.62V |
| 120 | modelled chance of 38 of 40 is 0.7985 at fast -40C 1.98V |
| 130 | modelled chance of 38 of 40 is 0.8800 at slow 125C 1.62V |
| 140 | modelled chance of 38 of 40 is 0.9256 at slow 125C 1.62V |
| 150 | modelled chance of 38 of 40 is 0.9515 at fast -40C 1.98V |
| 160 | modelled chance of 38 of 40 is 0.9750 at tt 27C 1.8V |
| 170 | modelled chance of 38 of 40 is 0.9877 at slow 125C 1.62V |
| 180 | 19231 um2, larger than at 200 kohm |
| 190 | modelled chance of 38 of 40 is 0.9891 at tt 27C 1.8V |
| 210 | 20317 um2, not smaller than the 19160 um2 at 200 kohm |
| 220 | 21543 um2, not smaller than the 19160 um2 at 200 kohm |
| 230 | 21963 um2, not smaller than the 19160 um2 at 200 kohm |
| 240 | 22227 um2, not smaller than the 19160 um2 at 200 kohm |
| 250 | 23137 um2, not smaller than the 19160 um2 at 200 kohm |
| 260 | 23435 um2, not smaller than the 19160 um2 at 200 kohm |
| 270 | 22899 um2, not smaller than the 19160 um2 at 200 kohm |
| 280 | 23881 um2, not smaller than the 19160 um2 at 200 kohm |
| 290 | 23981 um2, not smaller than the 19160 um2 at 200 kohm |
| 300 | 24410 um2, not smaller than the 19160 um2 at 200 kohm |
| 310 | 25331 um2, not smaller than the 19160 um2 at 200 kohm |
| 320 | 25718 um2, not smaller than the 19160 um2 at 200 kohm |
| 330 | 26653 um2, not smaller than the 19160 um2 at 200 kohm |
| 340 | 27587 um2, not smaller than the 19160 um2 at 200 kohm |
| 350 | 27793 um2, not smaller than the 19160 um2 at 200 kohm |
| 360 | 28372 um2, not smaller than the 19160 um2 at 200 kohm |
| 370 | 28208 um2, not smaller than the 19160 um2 at 200 kohm |
| 380 | 28706 um2, not smaller than the 19160 um2 at 200 kohm |
| 390 | 29041 um2, not smaller than the 19160 um2 at 200 kohm |
| 400 | 29665 um2, not smaller than the 19160 um2 at 200 kohm |

## Study: the MSB trimmed alone

The same sizer, run with only the MSB trimmed (the reference paper's scheme), must then match MSB-1 and MSB-2 from units. At the same yield rule it needs a unit of 500 kΩ.

| Scheme | Unit (kΩ) | Units in the array | Unit body (µm²) | Worst chance | Bounding box (µm²) |
|---|---|---|---|---|---|
| MSB, MSB-1 and MSB-2 trimmed | 200 | 27 | 190.9 | 0.9963 | 19160 |
| MSB trimmed alone | 500 | 51 | 477.2 | 0.9939 | 46498 |

## Study: the largest-step target

The banks are drawn for a largest step of 0.3 LSB at the typical case. The step falls from code 0 to the top code, and the loop converges a few codes from mid-code, where the step is smaller than the largest. A lower target needs a smaller trim conductance against R_C2 and so longer branch strings, but it also leaves the range less lopsided about mid-code, so the range grows less. Redrawn for 0.2 LSB at the same unit, the MSB's trimmed element and bank take 2715 µm² of strip sites against 2738 µm², and the DAC's bounding box is 19780 µm² against 19160 µm².
