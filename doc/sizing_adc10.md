# adc10 sizing

This report is written by `cumin size adc10` (`make sizing`) and copied into doc/ by `make commit-views`, so it is a generated file and is not edited by hand. Its figures come from the sizer's own model of the element network, with resistor values from the kit's model card, switch and gate on-resistance from ngspice operating points of the kit's devices (`cumin devices`), and the mismatch coefficient fitted from an ngspice Monte Carlo (`cumin matching`). They are predictions before layout. The figures that sign-off measures come from its own runs on the extracted netlist.

## Design

The unit resistor is 190 kΩ, a res_xhigh_po strip of 1.41 x 128.595 um with both heads. The sizer sized the whole DAC for every unit value from 100 kΩ in steps of 10 kΩ up to 400 kΩ and kept the design of least area among those that met every figure below. Every switch is built from unit fingers (W = 1 µm, L = 0.15 µm), and each element's switch has the leg switch's fingers times the element's conductance over a leg's, so that on-resistance is the same share of every element.

| Element | Weight (LSB) | Built from | Switch fingers (NMOS / PMOS) |
|---|---|---|---|
| msb | 512 | R_C1 + (R_C2 \|\| bank), trimmed | 48 / 208 |
| msb1 | 256 | R_C1 + (R_C2 \|\| bank), trimmed | 24 / 104 |
| msb2 | 128 | R_C1 + (R_C2 \|\| bank), trimmed | 12 / 52 |
| msb3 | 64 | 2 strings of 2 units | 6 / 26 |
| redundant | 64 | 2 strings of 2 units | 6 / 26 |
| ladder legs | 32 to 1 | 2 units each | 3 / 13 |
| ladder series | | 1 unit each, no switch | |
| termination | | 2 units | 3 / 13 (NMOS on) |

## Trimmed elements

R_C2 and the bank sit at the switched end, so the bank's transmission gates see a node next to VREFP or VREFN. R_C1 is set so that mid-code (128) gives the element's weight at tt, 27 °C, 1.8 V. Each bank was drawn for a trim range about the weight at the typical case (column Range). The range grows until, at every case, it holds 5 sigma of the element's untrimmed error beyond the offset of its mid-code weight, and for the MSB also the 16 LSB of the trim rows. R_C1 and R_C2 are each a square grid of equal strips, and the grid with the smallest strip area was kept.

| Element | R_C1 | R_C2 | Range (LSB) | Untrimmed sigma (LSB) |
|---|---|---|---|---|
| msb | 2 x 2 of 1.41 x 12.955 um | 2 x 2 of 1.41 x 3.985 um | ±23.91 | 2.475 |
| msb1 | 1 x 1 of 1.41 x 27.455 um | 1 x 1 of 1.41 x 6.980 um | ±13.92 | 1.723 |
| msb2 | 1 x 1 of 1.41 x 28.790 um | 1 x 1 of 1.41 x 9.980 um | ±4.97 | 0.634 |

Bank of msb:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 10 of 0.35 x 34.235 um | 1 / 4 |
| 1 | 1 | 5 of 0.35 x 34.220 um | 1 / 4 |
| 2 | 1 | 3 of 0.35 x 28.505 um | 1 / 4 |
| 3 | 1 | 2 of 0.35 x 21.355 um | 1 / 4 |
| 4 | 1 | 2 of 0.69 x 24.940 um | 2 / 9 |
| 5 | 3 | 1 of 0.35 x 31.995 um | 3 / 13 |
| 6 | 1 | 2 of 2.85 x 27.365 um | 5 / 22 |
| 7 | 3 | 3 of 2.85 x 27.350 um | 9 / 40 |

Bank of msb1:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 11 of 0.35 x 32.580 um | 1 / 4 |
| 1 | 1 | 6 of 0.35 x 29.855 um | 1 / 4 |
| 2 | 1 | 3 of 0.35 x 29.835 um | 1 / 4 |
| 3 | 1 | 2 of 0.35 x 22.355 um | 1 / 4 |
| 4 | 1 | 1 of 0.35 x 22.295 um | 1 / 4 |
| 5 | 1 | 1 of 0.69 x 26.040 um | 2 / 9 |
| 6 | 1 | 1 of 1.41 x 27.775 um | 4 / 18 |
| 7 | 1 | 1 of 2.85 x 28.620 um | 8 / 35 |

Bank of msb2:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 15 of 0.35 x 34.100 um | 1 / 4 |
| 1 | 1 | 8 of 0.35 x 31.965 um | 1 / 4 |
| 2 | 1 | 4 of 0.35 x 31.950 um | 1 / 4 |
| 3 | 1 | 2 of 0.35 x 31.920 um | 1 / 4 |
| 4 | 1 | 1 of 0.35 x 31.860 um | 1 / 4 |
| 5 | 1 | 1 of 0.35 x 15.950 um | 2 / 9 |
| 6 | 1 | 1 of 0.35 x 7.980 um | 3 / 13 |
| 7 | 1 | 1 of 0.69 x 9.295 um | 6 / 26 |

## Figures at every case

These figures include the card's body temperature coefficient (-2.470e-3 per kelvin at the nominal sheet), which ngspice 45 does not apply to res_xhigh_po. The trim loop starts at mid-code and stops where the sign flips, as in the linearity bench. DNL and INL are after trim, over the 1024 codes with the redundant bit clear, with an endpoint fit and no mismatch.

| Case | Trim codes | DNL | INL | Untrimmed DNL | MSB down | MSB up | MSB step | Iref (µA) | Switch share | Gate share |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40C 1.62V | 123, 126, 126 | 0.047 | 0.035 | 0.582 | 27.17 | 19.72 | 0.267 | 65.2 | 0.072% | 0.54% |
| tt -40C 1.8V | 122, 125, 125 | 0.103 | 0.075 | 0.586 | 27.16 | 19.75 | 0.267 | 72.5 | 0.063% | 0.47% |
| tt -40C 1.98V | 122, 125, 125 | 0.100 | 0.073 | 0.589 | 27.15 | 19.77 | 0.267 | 79.7 | 0.057% | 0.43% |
| tt 27C 1.62V | 129, 129, 129 | 0.082 | 0.047 | 0.036 | 28.04 | 18.93 | 0.268 | 76.8 | 0.084% | 0.63% |
| tt 27C 1.8V | 126, 127, 127 | 0.184 | 0.092 | 0.041 | 28.03 | 18.97 | 0.268 | 85.3 | 0.074% | 0.55% |
| tt 27C 1.98V | 126, 127, 127 | 0.183 | 0.091 | 0.043 | 28.03 | 18.99 | 0.268 | 93.8 | 0.068% | 0.51% |
| tt 125C 1.62V | 131, 130, 129 | 0.146 | 0.085 | 0.156 | 28.37 | 18.56 | 0.268 | 98.0 | 0.135% | 0.94% |
| tt 125C 1.8V | 130, 129, 129 | 0.073 | 0.053 | 0.150 | 28.35 | 18.61 | 0.268 | 108.9 | 0.121% | 0.84% |
| tt 125C 1.98V | 130, 129, 129 | 0.076 | 0.053 | 0.146 | 28.34 | 18.64 | 0.269 | 119.8 | 0.112% | 0.78% |
| slow -40C 1.62V | 122, 125, 125 | 0.095 | 0.052 | 0.660 | 27.04 | 19.83 | 0.267 | 56.2 | 0.071% | 0.53% |
| slow -40C 1.8V | 122, 125, 125 | 0.089 | 0.048 | 0.664 | 27.03 | 19.86 | 0.267 | 62.5 | 0.061% | 0.46% |
| slow -40C 1.98V | 122, 125, 125 | 0.085 | 0.046 | 0.666 | 27.03 | 19.88 | 0.267 | 68.7 | 0.055% | 0.41% |
| slow 27C 1.62V | 126, 127, 127 | 0.120 | 0.070 | 0.102 | 27.94 | 19.02 | 0.268 | 66.8 | 0.083% | 0.63% |
| slow 27C 1.8V | 126, 127, 127 | 0.118 | 0.066 | 0.107 | 27.93 | 19.06 | 0.268 | 74.2 | 0.073% | 0.55% |
| slow 27C 1.98V | 126, 127, 127 | 0.116 | 0.063 | 0.110 | 27.92 | 19.08 | 0.268 | 81.6 | 0.066% | 0.50% |
| slow 125C 1.62V | 130, 130, 129 | 0.069 | 0.058 | 0.149 | 28.36 | 18.56 | 0.268 | 86.9 | 0.139% | 0.96% |
| slow 125C 1.8V | 130, 129, 129 | 0.080 | 0.057 | 0.143 | 28.34 | 18.61 | 0.268 | 96.5 | 0.124% | 0.86% |
| slow 125C 1.98V | 130, 129, 129 | 0.084 | 0.057 | 0.139 | 28.33 | 18.64 | 0.268 | 106.2 | 0.114% | 0.79% |
| fast -40C 1.62V | 123, 126, 126 | 0.146 | 0.073 | 0.483 | 27.33 | 19.58 | 0.267 | 77.4 | 0.075% | 0.57% |
| fast -40C 1.8V | 123, 126, 126 | 0.144 | 0.072 | 0.487 | 27.32 | 19.61 | 0.267 | 86.0 | 0.066% | 0.50% |
| fast -40C 1.98V | 123, 126, 126 | 0.143 | 0.071 | 0.489 | 27.31 | 19.62 | 0.267 | 94.6 | 0.061% | 0.46% |
| fast 27C 1.62V | 129, 129, 129 | 0.017 | 0.021 | 0.055 | 28.19 | 18.80 | 0.268 | 90.3 | 0.086% | 0.65% |
| fast 27C 1.8V | 129, 129, 129 | 0.022 | 0.021 | 0.051 | 28.18 | 18.84 | 0.268 | 100.4 | 0.077% | 0.58% |
| fast 27C 1.98V | 129, 129, 129 | 0.026 | 0.021 | 0.048 | 28.17 | 18.86 | 0.268 | 110.4 | 0.071% | 0.54% |
| fast 125C 1.62V | 131, 130, 130 | 0.079 | 0.052 | 0.189 | 28.42 | 18.52 | 0.268 | 113.1 | 0.135% | 0.94% |
| fast 125C 1.8V | 131, 130, 129 | 0.119 | 0.077 | 0.183 | 28.41 | 18.56 | 0.269 | 125.7 | 0.122% | 0.85% |
| fast 125C 1.98V | 130, 129, 129 | 0.043 | 0.038 | 0.180 | 28.40 | 18.59 | 0.269 | 138.2 | 0.113% | 0.78% |

The worst of the 27 cases, with the card's coefficient and as ngspice 45 will show it:

| Figure | Limit | With coefficient | Case | As ngspice shows | Case |
|---|---|---|---|---|---|
| DNL after trim (LSB) | at most 0.5 | 0.184 | tt 27C 1.8V | 0.178 | fast -40C 1.62V |
| INL after trim (LSB) | at most 1 | 0.092 | tt 27C 1.8V | 0.089 | fast -40C 1.62V |
| MSB trim range down (LSB) | at least 16 | 27.029 | slow -40C 1.98V | 27.083 | slow 125C 1.98V |
| MSB trim range up (LSB) | at least 16 | 18.516 | fast 125C 1.62V | 18.826 | fast 27C 1.62V |
| MSB largest step (LSB) | at most 0.5 | 0.269 | fast 125C 1.98V | 0.268 | fast 27C 1.98V |
| Reference current (µA) | at most 250 | 138.221 | fast 125C 1.98V | 109.919 | fast 27C 1.98V |
| Switch on-resistance share | at most 0.2% (design) | 0.139 | slow 125C 1.62V | 0.107 | fast 125C 1.62V |

The trim figures of MSB-1 and MSB-2 are in build/adc10/sizing.toml under their own names; no row of the specification judges them.

## Modelled yield

The weight Monte Carlo draws every strip's body error from the fitted coefficient (0.04699 µm) over the square root of its drawn area, 4000 samples from seed 1, the same samples at every case. Each sample is trimmed by the sign-based loop from mid-code, so the residual of up to one full step, the drift of the switches at the case and the mismatch of the bank branches are all in the result. A sample passes when no loop saturates and DNL and INL are within the limits. The chance column is the chance that at least 38 of 40 such samples pass, which the sizer holds to at least 0.99 at every case. Head mismatch and MOS mismatch are left out of the model.

| Case | Passed | Saturated | Worst DNL | Worst INL | Yield | Chance of 38 of 40 |
|---|---|---|---|---|---|---|
| tt -40C 1.62V | 3973 of 4000 | 0 | 0.584 | 0.444 | 99.33% | 0.9975 |
| tt -40C 1.8V | 3975 of 4000 | 0 | 0.584 | 0.446 | 99.38% | 0.9980 |
| tt -40C 1.98V | 3973 of 4000 | 0 | 0.599 | 0.447 | 99.33% | 0.9975 |
| tt 27C 1.62V | 3975 of 4000 | 0 | 0.726 | 0.453 | 99.38% | 0.9980 |
| tt 27C 1.8V | 3974 of 4000 | 0 | 0.724 | 0.457 | 99.35% | 0.9977 |
| tt 27C 1.98V | 3977 of 4000 | 0 | 0.687 | 0.459 | 99.42% | 0.9984 |
| tt 125C 1.62V | 3964 of 4000 | 0 | 0.615 | 0.471 | 99.10% | 0.9944 |
| tt 125C 1.8V | 3968 of 4000 | 0 | 0.611 | 0.476 | 99.20% | 0.9959 |
| tt 125C 1.98V | 3970 of 4000 | 0 | 0.608 | 0.479 | 99.25% | 0.9966 |
| slow -40C 1.62V | 3973 of 4000 | 0 | 0.681 | 0.457 | 99.33% | 0.9975 |
| slow -40C 1.8V | 3970 of 4000 | 0 | 0.679 | 0.474 | 99.25% | 0.9966 |
| slow -40C 1.98V | 3971 of 4000 | 0 | 0.678 | 0.472 | 99.28% | 0.9969 |
| slow 27C 1.62V | 3966 of 4000 | 0 | 0.624 | 0.447 | 99.15% | 0.9952 |
| slow 27C 1.8V | 3969 of 4000 | 0 | 0.622 | 0.451 | 99.22% | 0.9963 |
| slow 27C 1.98V | 3968 of 4000 | 0 | 0.621 | 0.454 | 99.20% | 0.9959 |
| slow 125C 1.62V | 3969 of 4000 | 0 | 0.607 | 0.472 | 99.22% | 0.9963 |
| slow 125C 1.8V | 3968 of 4000 | 0 | 0.603 | 0.477 | 99.20% | 0.9959 |
| slow 125C 1.98V | 3969 of 4000 | 0 | 0.600 | 0.480 | 99.22% | 0.9963 |
| fast -40C 1.62V | 3965 of 4000 | 0 | 0.606 | 0.453 | 99.12% | 0.9948 |
| fast -40C 1.8V | 3963 of 4000 | 0 | 0.607 | 0.456 | 99.08% | 0.9939 |
| fast -40C 1.98V | 3962 of 4000 | 0 | 0.609 | 0.457 | 99.05% | 0.9935 |
| fast 27C 1.62V | 3966 of 4000 | 0 | 0.651 | 0.503 | 99.15% | 0.9952 |
| fast 27C 1.8V | 3969 of 4000 | 0 | 0.656 | 0.507 | 99.22% | 0.9963 |
| fast 27C 1.98V | 3969 of 4000 | 0 | 0.658 | 0.509 | 99.22% | 0.9963 |
| fast 125C 1.62V | 3965 of 4000 | 0 | 0.609 | 0.464 | 99.12% | 0.9948 |
| fast 125C 1.8V | 3962 of 4000 | 0 | 0.606 | 0.468 | 99.05% | 0.9935 |
| fast 125C 1.98V | 3967 of 4000 | 0 | 0.605 | 0.471 | 99.17% | 0.9956 |

## Area

These are the bounding boxes that the generator draws from this sizing (`cumin dac`): the array, the trim block with its strips in rows inside a ring of their own, the switch and gate cells in two columns, and the routing channels and trunks between them, which take the rest of the bounding box.

| Part | Area (µm²) |
|---|---|
| Resistor array, 61.34 x 150.38 µm | 9225 |
| Trim block, 108 strips in 3 rows, 57.60 x 154.01 µm | 8871 |
| Switch and gate cells, 175 NMOS and 757 PMOS fingers of switching | 2700 |
| Channels, trunks and the space the columns leave | 12159 |
| DAC bounding box, 195.54 x 168.53 µm | 32954 (limit 20000) |

The other unit values of the search:

| Unit (kΩ) | Trim rows | Reason |
|---|---|---|
| 100 | 1 | reference current 262.6 uA over the budget |
| 100 | 2 | reference current 262.6 uA over the budget |
| 100 | 3 | reference current 262.5 uA over the budget |
| 100 | 4 | reference current 262.5 uA over the budget |
| 110 | 1 | modelled chance of 38 of 40 is 0.6628 at fast -40C 1.98V |
| 110 | 2 | modelled chance of 38 of 40 is 0.6712 at fast -40C 1.98V |
| 110 | 3 | modelled chance of 38 of 40 is 0.7292 at fast -40C 1.98V |
| 110 | 4 | modelled chance of 38 of 40 is 0.7017 at slow 125C 1.62V |
| 120 | 1 | modelled chance of 38 of 40 is 0.7670 at tt 27C 1.8V |
| 120 | 2 | modelled chance of 38 of 40 is 0.8552 at fast -40C 1.98V |
| 120 | 3 | modelled chance of 38 of 40 is 0.8062 at tt 27C 1.8V |
| 120 | 4 | modelled chance of 38 of 40 is 0.8062 at slow 125C 1.62V |
| 130 | 1 | modelled chance of 38 of 40 is 0.8644 at tt 27C 1.8V |
| 130 | 2 | modelled chance of 38 of 40 is 0.8886 at tt 27C 1.8V |
| 130 | 3 | modelled chance of 38 of 40 is 0.9089 at tt 27C 1.8V |
| 130 | 4 | modelled chance of 38 of 40 is 0.9108 at slow 125C 1.62V |
| 140 | 1 | modelled chance of 38 of 40 is 0.9239 at slow 125C 1.62V |
| 140 | 2 | modelled chance of 38 of 40 is 0.9343 at tt 27C 1.8V |
| 140 | 3 | modelled chance of 38 of 40 is 0.9529 at slow 125C 1.62V |
| 140 | 4 | modelled chance of 38 of 40 is 0.9239 at slow 125C 1.62V |
| 150 | 1 | modelled chance of 38 of 40 is 0.9343 at tt 27C 1.8V |
| 150 | 2 | modelled chance of 38 of 40 is 0.9584 at slow 125C 1.62V |
| 150 | 3 | modelled chance of 38 of 40 is 0.9696 at fast -40C 1.98V |
| 150 | 4 | modelled chance of 38 of 40 is 0.9696 at slow 125C 1.62V |
| 160 | 1 | modelled chance of 38 of 40 is 0.9816 at tt 27C 1.8V |
| 160 | 2 | modelled chance of 38 of 40 is 0.9718 at slow 125C 1.62V |
| 160 | 3 | modelled chance of 38 of 40 is 0.9798 at slow 125C 1.62V |
| 160 | 4 | modelled chance of 38 of 40 is 0.9789 at slow 125C 1.62V |
| 170 | 1 | modelled chance of 38 of 40 is 0.9848 at tt 27C 1.8V |
| 170 | 2 | modelled chance of 38 of 40 is 0.9840 at fast -40C 1.98V |
| 170 | 3 | modelled chance of 38 of 40 is 0.9816 at slow 125C 1.62V |
| 170 | 4 | modelled chance of 38 of 40 is 0.9832 at fast -40C 1.98V |
| 180 | 1 | modelled chance of 38 of 40 is 0.9877 at tt 27C 1.8V |
| 180 | 2 | modelled chance of 38 of 40 is 0.9891 at fast -40C 1.62V |
| 180 | 3 | modelled chance of 38 of 40 is 0.9897 at slow 125C 1.98V |
| 180 | 4 | modelled chance of 38 of 40 is 0.9891 at slow 27C 1.8V |
| 190 | 1 | 38780 um2, larger than at 190 kohm with 2 rows |
| 190 | 2 | 33944 um2, larger than at 190 kohm with 3 rows |
| 190 | 4 | 33910 um2, not smaller than the 32954 um2 at 190 kohm |
| 200 | 1 | 39053 um2, not smaller than the 32954 um2 at 190 kohm |
| 200 | 2 | 35141 um2, not smaller than the 32954 um2 at 190 kohm |
| 200 | 3 | 33824 um2, not smaller than the 32954 um2 at 190 kohm |
| 200 | 4 | 34830 um2, not smaller than the 32954 um2 at 190 kohm |
| 210 | 1 | 39838 um2, not smaller than the 32954 um2 at 190 kohm |
| 210 | 2 | 36111 um2, not smaller than the 32954 um2 at 190 kohm |
| 210 | 3 | 35784 um2, not smaller than the 32954 um2 at 190 kohm |
| 210 | 4 | 35474 um2, not smaller than the 32954 um2 at 190 kohm |
| 220 | 1 | 41215 um2, not smaller than the 32954 um2 at 190 kohm |
| 220 | 2 | 37538 um2, not smaller than the 32954 um2 at 190 kohm |
| 220 | 3 | 36515 um2, not smaller than the 32954 um2 at 190 kohm |
| 220 | 4 | 37818 um2, not smaller than the 32954 um2 at 190 kohm |
| 230 | 1 | 42782 um2, not smaller than the 32954 um2 at 190 kohm |
| 230 | 2 | 38359 um2, not smaller than the 32954 um2 at 190 kohm |
| 230 | 3 | 38145 um2, not smaller than the 32954 um2 at 190 kohm |
| 230 | 4 | 39872 um2, not smaller than the 32954 um2 at 190 kohm |
| 240 | 1 | 44247 um2, not smaller than the 32954 um2 at 190 kohm |
| 240 | 2 | 39375 um2, not smaller than the 32954 um2 at 190 kohm |
| 240 | 3 | 38700 um2, not smaller than the 32954 um2 at 190 kohm |
| 240 | 4 | 39221 um2, not smaller than the 32954 um2 at 190 kohm |
| 250 | 1 | 45810 um2, not smaller than the 32954 um2 at 190 kohm |
| 250 | 2 | 40675 um2, not smaller than the 32954 um2 at 190 kohm |
| 250 | 3 | 40058 um2, not smaller than the 32954 um2 at 190 kohm |
| 250 | 4 | 40533 um2, not smaller than the 32954 um2 at 190 kohm |
| 260 | 1 | 47374 um2, not smaller than the 32954 um2 at 190 kohm |
| 260 | 2 | 41963 um2, not smaller than the 32954 um2 at 190 kohm |
| 260 | 3 | 41563 um2, not smaller than the 32954 um2 at 190 kohm |
| 260 | 4 | 42023 um2, not smaller than the 32954 um2 at 190 kohm |
| 270 | 1 | 48252 um2, not smaller than the 32954 um2 at 190 kohm |
| 270 | 2 | 41930 um2, not smaller than the 32954 um2 at 190 kohm |
| 270 | 3 | 41248 um2, not smaller than the 32954 um2 at 190 kohm |
| 270 | 4 | 41459 um2, not smaller than the 32954 um2 at 190 kohm |
| 280 | 1 | 49637 um2, not smaller than the 32954 um2 at 190 kohm |
| 280 | 2 | 42458 um2, not smaller than the 32954 um2 at 190 kohm |
| 280 | 3 | 43464 um2, not smaller than the 32954 um2 at 190 kohm |
| 280 | 4 | 41745 um2, not smaller than the 32954 um2 at 190 kohm |
| 290 | 1 | 51174 um2, not smaller than the 32954 um2 at 190 kohm |
| 290 | 2 | 44479 um2, not smaller than the 32954 um2 at 190 kohm |
| 290 | 3 | 42623 um2, not smaller than the 32954 um2 at 190 kohm |
| 290 | 4 | 42485 um2, not smaller than the 32954 um2 at 190 kohm |
| 300 | 1 | 52711 um2, not smaller than the 32954 um2 at 190 kohm |
| 300 | 2 | 45088 um2, not smaller than the 32954 um2 at 190 kohm |
| 300 | 3 | 44553 um2, not smaller than the 32954 um2 at 190 kohm |
| 300 | 4 | 43761 um2, not smaller than the 32954 um2 at 190 kohm |
| 310 | 1 | 54248 um2, not smaller than the 32954 um2 at 190 kohm |
| 310 | 2 | 46476 um2, not smaller than the 32954 um2 at 190 kohm |
| 310 | 3 | 47892 um2, not smaller than the 32954 um2 at 190 kohm |
| 310 | 4 | 44259 um2, not smaller than the 32954 um2 at 190 kohm |
| 320 | 1 | 55785 um2, not smaller than the 32954 um2 at 190 kohm |
| 320 | 2 | 47739 um2, not smaller than the 32954 um2 at 190 kohm |
| 320 | 3 | 48716 um2, not smaller than the 32954 um2 at 190 kohm |
| 320 | 4 | 45758 um2, not smaller than the 32954 um2 at 190 kohm |
| 330 | 1 | 56358 um2, not smaller than the 32954 um2 at 190 kohm |
| 330 | 2 | 48998 um2, not smaller than the 32954 um2 at 190 kohm |
| 330 | 3 | 50724 um2, not smaller than the 32954 um2 at 190 kohm |
| 330 | 4 | 46676 um2, not smaller than the 32954 um2 at 190 kohm |
| 340 | 1 | 56575 um2, not smaller than the 32954 um2 at 190 kohm |
| 340 | 2 | 50263 um2, not smaller than the 32954 um2 at 190 kohm |
| 340 | 3 | 51250 um2, not smaller than the 32954 um2 at 190 kohm |
| 340 | 4 | 47902 um2, not smaller than the 32954 um2 at 190 kohm |
| 350 | 1 | 58812 um2, not smaller than the 32954 um2 at 190 kohm |
| 350 | 2 | 51523 um2, not smaller than the 32954 um2 at 190 kohm |
| 350 | 3 | 52102 um2, not smaller than the 32954 um2 at 190 kohm |
| 350 | 4 | 48903 um2, not smaller than the 32954 um2 at 190 kohm |
| 360 | 1 | 59109 um2, not smaller than the 32954 um2 at 190 kohm |
| 360 | 2 | 52275 um2, not smaller than the 32954 um2 at 190 kohm |
| 360 | 3 | 51175 um2, not smaller than the 32954 um2 at 190 kohm |
| 360 | 4 | 49878 um2, not smaller than the 32954 um2 at 190 kohm |
| 370 | 1 | 61361 um2, not smaller than the 32954 um2 at 190 kohm |
| 370 | 2 | 53435 um2, not smaller than the 32954 um2 at 190 kohm |
| 370 | 3 | 52166 um2, not smaller than the 32954 um2 at 190 kohm |
| 370 | 4 | 50749 um2, not smaller than the 32954 um2 at 190 kohm |
| 380 | 1 | 60959 um2, not smaller than the 32954 um2 at 190 kohm |
| 380 | 2 | 56065 um2, not smaller than the 32954 um2 at 190 kohm |
| 380 | 3 | 55291 um2, not smaller than the 32954 um2 at 190 kohm |
| 380 | 4 | 52121 um2, not smaller than the 32954 um2 at 190 kohm |
| 390 | 1 | 61738 um2, not smaller than the 32954 um2 at 190 kohm |
| 390 | 2 | 56142 um2, not smaller than the 32954 um2 at 190 kohm |
| 390 | 3 | 54757 um2, not smaller than the 32954 um2 at 190 kohm |
| 390 | 4 | 53547 um2, not smaller than the 32954 um2 at 190 kohm |
| 400 | 1 | 61359 um2, not smaller than the 32954 um2 at 190 kohm |
| 400 | 2 | 55687 um2, not smaller than the 32954 um2 at 190 kohm |
| 400 | 3 | 54268 um2, not smaller than the 32954 um2 at 190 kohm |
| 400 | 4 | 53764 um2, not smaller than the 32954 um2 at 190 kohm |

## Study: the MSB trimmed alone

The same sizer, run with only the MSB trimmed (the reference paper's scheme), must then match MSB-1 and MSB-2 from units. At the same yield rule it needs a unit of 500 kΩ.

| Scheme | Unit (kΩ) | Units in the array | Unit body (µm²) | Worst chance | Bounding box (µm²) |
|---|---|---|---|---|---|
| MSB, MSB-1 and MSB-2 trimmed | 190 | 27 | 181.3 | 0.9935 | 32954 |
| MSB trimmed alone | 500 | 51 | 477.2 | 0.9903 | 74183 |

## Study: the largest-step target

The banks are drawn for a largest step of 0.3 LSB at the typical case. The step falls from code 0 to the top code, and the loop converges a few codes from mid-code, where the step is smaller than the largest. A lower target needs a smaller trim conductance against R_C2 and so longer branch strings, but it also leaves the range less lopsided about mid-code, so the range grows less. Redrawn for 0.2 LSB at the same unit, the MSB's trimmed element and bank take 3400 µm² of strip sites against 2936 µm², and the DAC's bounding box is 35202 µm² against 32954 µm².
