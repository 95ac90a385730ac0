# adc10 sizing

This report is written by `cumin size adc10` (`make sizing`) and copied into doc/ by `make commit-views`, so it is a generated file and is not edited by hand. Its figures come from the sizer's own model of the element network, with resistor values from the kit's model card, switch and gate on-resistance from ngspice operating points of the kit's devices (`cumin devices`), and the mismatch coefficient fitted from an ngspice Monte Carlo (`cumin matching`). They are predictions before layout. The figures that sign-off measures come from its own runs on the extracted netlist.

## Design

The unit resistor is 190 kΩ, a res_xhigh_po strip of 1.41 x 128.595 um with both heads. The sizer sized the whole DAC for every unit value from 100 kΩ in steps of 10 kΩ up to 400 kΩ and kept the design of least area among those that met every figure below. Every switch is built from fingers of W = 2 µm, L = 0.15 µm, and each element's switch has the leg switch's fingers times the element's conductance over a leg's, so that on-resistance is the same share of every element.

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

R_C2 and the bank sit at the switched end, so the bank's transmission gates see a node next to VREFP or VREFN. R_C1 is set so that mid-code (128) gives the element's weight at tt, 27 °C, 1.8 V, with the configuration's wire allowance in series (column Wire, the same at every case). Each bank was drawn for a trim range about the weight at the typical case (column Range). The range grows until, at every case, it holds 5 sigma of the element's untrimmed error beyond the offset of its mid-code weight, and for the MSB also the 16 LSB of the trim rows. R_C1 and R_C2 are each a square grid of equal strips, and the grid with the smallest strip area was kept.

| Element | R_C1 | R_C2 | Wire (Ω) | Range (LSB) | Untrimmed sigma (LSB) |
|---|---|---|---|---|---|
| msb | 2 x 2 of 1.41 x 12.885 um | 2 x 2 of 1.41 x 4.060 um | 0 | ±24.08 | 2.472 |
| msb1 | 1 x 1 of 1.41 x 27.430 um | 1 x 1 of 1.41 x 7.020 um | 0 | ±14.00 | 1.722 |
| msb2 | 1 x 1 of 1.41 x 28.765 um | 1 x 1 of 1.41 x 10.055 um | 0 | ±5.01 | 0.633 |

Bank of msb:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 11 of 0.35 x 32.295 um | 1 / 4 |
| 1 | 1 | 6 of 0.35 x 29.605 um | 1 / 4 |
| 2 | 1 | 3 of 0.35 x 29.595 um | 1 / 4 |
| 3 | 1 | 2 of 0.35 x 22.190 um | 1 / 4 |
| 4 | 1 | 2 of 0.69 x 25.875 um | 1 / 4 |
| 5 | 3 | 1 of 0.35 x 33.145 um | 1 / 4 |
| 6 | 1 | 2 of 2.85 x 28.375 um | 2 / 9 |
| 7 | 3 | 3 of 2.85 x 28.375 um | 4 / 18 |

Bank of msb1:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 11 of 0.35 x 32.775 um | 1 / 4 |
| 1 | 1 | 6 of 0.35 x 30.040 um | 1 / 4 |
| 2 | 1 | 3 of 0.35 x 30.030 um | 1 / 4 |
| 3 | 1 | 2 of 0.35 x 22.515 um | 1 / 4 |
| 4 | 1 | 1 of 0.35 x 22.490 um | 1 / 4 |
| 5 | 1 | 1 of 0.69 x 26.195 um | 1 / 4 |
| 6 | 1 | 1 of 1.41 x 27.945 um | 2 / 9 |
| 7 | 1 | 1 of 2.85 x 28.800 um | 4 / 18 |

Bank of msb2:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 15 of 0.35 x 34.365 um | 1 / 4 |
| 1 | 1 | 8 of 0.35 x 32.215 um | 1 / 4 |
| 2 | 1 | 4 of 0.35 x 32.210 um | 1 / 4 |
| 3 | 1 | 2 of 0.35 x 32.195 um | 1 / 4 |
| 4 | 1 | 1 of 0.35 x 32.170 um | 1 / 4 |
| 5 | 1 | 1 of 0.35 x 16.070 um | 1 / 4 |
| 6 | 1 | 1 of 0.35 x 8.050 um | 2 / 9 |
| 7 | 1 | 1 of 0.69 x 9.370 um | 3 / 13 |

## Figures at every case

These figures include the card's body temperature coefficient (-2.470e-3 per kelvin at the nominal sheet), which ngspice 45 does not apply to res_xhigh_po. The trim loop starts at mid-code and stops where the sign flips, as in the linearity bench. DNL and INL are after trim, over the 1024 codes with the redundant bit clear, with an endpoint fit and no mismatch.

| Case | Trim codes | DNL | INL | Untrimmed DNL | MSB down | MSB up | MSB step | Iref (µA) | Switch share | Gate share |
|---|---|---|---|---|---|---|---|---|---|---|
| tt -40C 1.62V | 123, 126, 126 | 0.069 | 0.051 | 0.567 | 27.35 | 19.86 | 0.267 | 65.2 | 0.111% | 0.52% |
| tt -40C 1.8V | 123, 126, 126 | 0.063 | 0.047 | 0.573 | 27.33 | 19.90 | 0.267 | 72.4 | 0.096% | 0.45% |
| tt -40C 1.98V | 123, 126, 126 | 0.059 | 0.044 | 0.576 | 27.33 | 19.92 | 0.267 | 79.7 | 0.087% | 0.41% |
| tt 27C 1.62V | 129, 129, 129 | 0.061 | 0.045 | 0.052 | 28.24 | 19.05 | 0.268 | 76.8 | 0.131% | 0.61% |
| tt 27C 1.8V | 127, 127, 127 | 0.108 | 0.061 | 0.044 | 28.22 | 19.09 | 0.268 | 85.3 | 0.115% | 0.54% |
| tt 27C 1.98V | 127, 127, 127 | 0.103 | 0.057 | 0.039 | 28.21 | 19.12 | 0.268 | 93.8 | 0.105% | 0.49% |
| tt 125C 1.62V | 131, 130, 129 | 0.120 | 0.084 | 0.186 | 28.58 | 18.64 | 0.268 | 97.9 | 0.192% | 0.89% |
| tt 125C 1.8V | 131, 130, 129 | 0.128 | 0.084 | 0.178 | 28.56 | 18.69 | 0.268 | 108.8 | 0.173% | 0.81% |
| tt 125C 1.98V | 131, 130, 129 | 0.133 | 0.084 | 0.172 | 28.55 | 18.73 | 0.268 | 119.7 | 0.161% | 0.75% |
| slow -40C 1.62V | 122, 126, 125 | 0.134 | 0.068 | 0.645 | 27.22 | 19.97 | 0.267 | 56.2 | 0.108% | 0.50% |
| slow -40C 1.8V | 122, 125, 125 | 0.110 | 0.062 | 0.651 | 27.21 | 20.01 | 0.267 | 62.5 | 0.092% | 0.43% |
| slow -40C 1.98V | 122, 125, 125 | 0.106 | 0.060 | 0.655 | 27.20 | 20.04 | 0.267 | 68.7 | 0.082% | 0.38% |
| slow 27C 1.62V | 126, 127, 127 | 0.145 | 0.087 | 0.083 | 28.13 | 19.15 | 0.268 | 66.8 | 0.128% | 0.60% |
| slow 27C 1.8V | 126, 127, 127 | 0.139 | 0.082 | 0.089 | 28.11 | 19.19 | 0.268 | 74.2 | 0.111% | 0.52% |
| slow 27C 1.98V | 126, 127, 127 | 0.134 | 0.078 | 0.094 | 28.10 | 19.22 | 0.268 | 81.6 | 0.101% | 0.47% |
| slow 125C 1.62V | 131, 130, 129 | 0.128 | 0.088 | 0.178 | 28.57 | 18.65 | 0.268 | 86.8 | 0.191% | 0.89% |
| slow 125C 1.8V | 131, 130, 129 | 0.137 | 0.087 | 0.169 | 28.54 | 18.71 | 0.268 | 96.5 | 0.172% | 0.80% |
| slow 125C 1.98V | 131, 130, 129 | 0.143 | 0.087 | 0.163 | 28.53 | 18.75 | 0.268 | 106.2 | 0.160% | 0.75% |
| fast -40C 1.62V | 123, 126, 126 | 0.168 | 0.086 | 0.467 | 27.51 | 19.71 | 0.267 | 77.3 | 0.117% | 0.55% |
| fast -40C 1.8V | 123, 126, 126 | 0.162 | 0.082 | 0.472 | 27.50 | 19.75 | 0.267 | 85.9 | 0.102% | 0.48% |
| fast -40C 1.98V | 123, 126, 126 | 0.159 | 0.080 | 0.475 | 27.49 | 19.77 | 0.267 | 94.5 | 0.094% | 0.44% |
| fast 27C 1.62V | 130, 129, 129 | 0.146 | 0.088 | 0.079 | 28.39 | 18.91 | 0.268 | 90.3 | 0.136% | 0.64% |
| fast 27C 1.8V | 130, 129, 129 | 0.153 | 0.088 | 0.072 | 28.37 | 18.95 | 0.268 | 100.3 | 0.121% | 0.57% |
| fast 27C 1.98V | 130, 129, 129 | 0.157 | 0.088 | 0.068 | 28.36 | 18.98 | 0.268 | 110.4 | 0.112% | 0.52% |
| fast 125C 1.62V | 131, 130, 130 | 0.050 | 0.051 | 0.221 | 28.64 | 18.58 | 0.268 | 113.0 | 0.196% | 0.91% |
| fast 125C 1.8V | 131, 130, 130 | 0.058 | 0.051 | 0.213 | 28.62 | 18.63 | 0.268 | 125.6 | 0.178% | 0.83% |
| fast 125C 1.98V | 131, 130, 129 | 0.098 | 0.071 | 0.208 | 28.60 | 18.67 | 0.268 | 138.2 | 0.165% | 0.77% |

The worst of the 27 cases, with the card's coefficient and as ngspice 45 will show it:

| Figure | Limit | With coefficient | Case | As ngspice shows | Case |
|---|---|---|---|---|---|
| DNL after trim (LSB) | at most 0.5 | 0.168 | fast -40C 1.62V | 0.198 | tt 27C 1.62V |
| INL after trim (LSB) | at most 1 | 0.088 | fast 27C 1.62V | 0.106 | tt 27C 1.62V |
| MSB trim range down (LSB) | at least 16 | 27.199 | slow -40C 1.98V | 27.270 | slow 125C 1.98V |
| MSB trim range up (LSB) | at least 16 | 18.576 | fast 125C 1.62V | 18.931 | fast 27C 1.62V |
| MSB largest step (LSB) | at most 0.5 | 0.268 | fast 125C 1.98V | 0.268 | fast 27C 1.98V |
| Reference current (µA) | at most 250 | 138.173 | fast 125C 1.98V | 109.871 | fast 27C 1.98V |
| Switch on-resistance share | at most 0.2% (design) | 0.196 | fast 125C 1.62V | 0.156 | fast 125C 1.62V |

The trim figures of MSB-1 and MSB-2 are in build/adc10/sizing.toml under their own names; no row of the specification judges them.

## Modelled yield

The weight Monte Carlo draws every strip's body error from the fitted coefficient (0.04699 µm) over the square root of its drawn area, 4000 samples from seed 1, the same samples at every case. Each sample is trimmed by the sign-based loop from mid-code, so the residual of up to one full step, the drift of the switches at the case and the mismatch of the bank branches are all in the result. A sample passes when no loop saturates and DNL and INL are within the limits. The chance column is the chance that at least 38 of 40 such samples pass, which the sizer holds to at least 0.99 at every case. Head mismatch and MOS mismatch are left out of the model.

| Case | Passed | Saturated | Worst DNL | Worst INL | Yield | Chance of 38 of 40 |
|---|---|---|---|---|---|---|
| tt -40C 1.62V | 3962 of 4000 | 0 | 0.692 | 0.525 | 99.05% | 0.9935 |
| tt -40C 1.8V | 3966 of 4000 | 0 | 0.697 | 0.521 | 99.15% | 0.9952 |
| tt -40C 1.98V | 3965 of 4000 | 0 | 0.700 | 0.519 | 99.12% | 0.9948 |
| tt 27C 1.62V | 3970 of 4000 | 0 | 0.728 | 0.527 | 99.25% | 0.9966 |
| tt 27C 1.8V | 3973 of 4000 | 0 | 0.722 | 0.523 | 99.33% | 0.9975 |
| tt 27C 1.98V | 3971 of 4000 | 0 | 0.663 | 0.532 | 99.28% | 0.9969 |
| tt 125C 1.62V | 3961 of 4000 | 0 | 0.668 | 0.533 | 99.02% | 0.9930 |
| tt 125C 1.8V | 3964 of 4000 | 0 | 0.658 | 0.527 | 99.10% | 0.9944 |
| tt 125C 1.98V | 3962 of 4000 | 0 | 0.652 | 0.524 | 99.05% | 0.9935 |
| slow -40C 1.62V | 3965 of 4000 | 0 | 0.671 | 0.507 | 99.12% | 0.9948 |
| slow -40C 1.8V | 3972 of 4000 | 0 | 0.666 | 0.530 | 99.30% | 0.9972 |
| slow -40C 1.98V | 3972 of 4000 | 0 | 0.752 | 0.527 | 99.30% | 0.9972 |
| slow 27C 1.62V | 3959 of 4000 | 0 | 0.758 | 0.548 | 98.98% | 0.9920 |
| slow 27C 1.8V | 3959 of 4000 | 0 | 0.752 | 0.543 | 98.98% | 0.9920 |
| slow 27C 1.98V | 3957 of 4000 | 0 | 0.748 | 0.540 | 98.92% | 0.9909 |
| slow 125C 1.62V | 3957 of 4000 | 0 | 0.666 | 0.531 | 98.92% | 0.9909 |
| slow 125C 1.8V | 3966 of 4000 | 0 | 0.711 | 0.525 | 99.15% | 0.9952 |
| slow 125C 1.98V | 3962 of 4000 | 0 | 0.708 | 0.521 | 99.05% | 0.9935 |
| fast -40C 1.62V | 3962 of 4000 | 0 | 0.705 | 0.521 | 99.05% | 0.9935 |
| fast -40C 1.8V | 3964 of 4000 | 0 | 0.711 | 0.517 | 99.10% | 0.9944 |
| fast -40C 1.98V | 3966 of 4000 | 0 | 0.716 | 0.515 | 99.15% | 0.9952 |
| fast 27C 1.62V | 3969 of 4000 | 0 | 0.690 | 0.526 | 99.22% | 0.9963 |
| fast 27C 1.8V | 3970 of 4000 | 0 | 0.697 | 0.522 | 99.25% | 0.9966 |
| fast 27C 1.98V | 3966 of 4000 | 0 | 0.701 | 0.519 | 99.15% | 0.9952 |
| fast 125C 1.62V | 3970 of 4000 | 0 | 0.728 | 0.530 | 99.25% | 0.9966 |
| fast 125C 1.8V | 3966 of 4000 | 0 | 0.666 | 0.536 | 99.15% | 0.9952 |
| fast 125C 1.98V | 3964 of 4000 | 0 | 0.729 | 0.533 | 99.10% | 0.9944 |

## Area

These are the bounding boxes that the generator draws from this sizing (`cumin dac`): the array, the trim block with its strips in rows inside a ring of their own, the switch and gate cells in two columns, and the routing channels and trunks between them, which take the rest of the bounding box.

| Part | Area (µm²) |
|---|---|
| Resistor array, 61.34 x 150.38 µm | 9225 |
| Trim block, 110 strips in 3 rows, 58.11 x 154.41 µm | 8972 |
| Switch and gate cells, 74 NMOS and 304 PMOS fingers of switching | 2077 |
| Channels, trunks and the space the columns leave | 11034 |
| DAC bounding box, 193.61 x 161.71 µm | 31308 (limit 20000) |

The other unit values of the search:

| Unit (kΩ) | Trim rows | Reason |
|---|---|---|
| 100 | 1 | reference current 262.6 uA over the budget |
| 100 | 2 | reference current 262.5 uA over the budget |
| 100 | 3 | reference current 262.5 uA over the budget |
| 100 | 4 | reference current 262.6 uA over the budget |
| 110 | 1 | modelled chance of 38 of 40 is 0.6517 at fast -40C 1.98V |
| 110 | 2 | modelled chance of 38 of 40 is 0.6712 at fast -40C 1.98V |
| 110 | 3 | modelled chance of 38 of 40 is 0.7155 at tt 27C 1.8V |
| 110 | 4 | modelled chance of 38 of 40 is 0.6878 at tt 27C 1.8V |
| 120 | 1 | modelled chance of 38 of 40 is 0.7697 at slow 125C 1.62V |
| 120 | 2 | modelled chance of 38 of 40 is 0.8361 at slow 125C 1.62V |
| 120 | 3 | modelled chance of 38 of 40 is 0.8164 at tt 27C 1.8V |
| 120 | 4 | modelled chance of 38 of 40 is 0.8138 at tt 27C 1.8V |
| 130 | 1 | modelled chance of 38 of 40 is 0.8800 at fast -40C 1.98V |
| 130 | 2 | modelled chance of 38 of 40 is 0.8969 at fast -40C 1.98V |
| 130 | 3 | modelled chance of 38 of 40 is 0.8969 at slow 125C 1.62V |
| 130 | 4 | modelled chance of 38 of 40 is 0.9146 at fast -40C 1.98V |
| 140 | 1 | modelled chance of 38 of 40 is 0.9165 at fast -40C 1.98V |
| 140 | 2 | modelled chance of 38 of 40 is 0.9274 at slow 125C 1.62V |
| 140 | 3 | modelled chance of 38 of 40 is 0.9624 at fast -40C 1.98V |
| 140 | 4 | modelled chance of 38 of 40 is 0.9376 at tt 27C 1.8V |
| 150 | 1 | modelled chance of 38 of 40 is 0.9584 at fast -40C 1.98V |
| 150 | 2 | modelled chance of 38 of 40 is 0.9673 at slow 125C 1.62V |
| 150 | 3 | modelled chance of 38 of 40 is 0.9750 at fast -40C 1.98V |
| 150 | 4 | modelled chance of 38 of 40 is 0.9673 at tt 27C 1.8V |
| 160 | 1 | modelled chance of 38 of 40 is 0.9739 at fast -40C 1.98V |
| 160 | 2 | modelled chance of 38 of 40 is 0.9770 at fast -40C 1.98V |
| 160 | 3 | modelled chance of 38 of 40 is 0.9832 at tt 27C 1.8V |
| 160 | 4 | modelled chance of 38 of 40 is 0.9684 at fast -40C 1.98V |
| 170 | 1 | modelled chance of 38 of 40 is 0.9832 at fast -40C 1.98V |
| 170 | 2 | modelled chance of 38 of 40 is 0.9884 at fast -40C 1.98V |
| 170 | 3 | modelled chance of 38 of 40 is 0.9848 at tt 27C 1.8V |
| 170 | 4 | modelled chance of 38 of 40 is 0.9877 at fast -40C 1.98V |
| 180 | 1 | modelled chance of 38 of 40 is 0.9897 at slow 125C 1.62V |
| 180 | 2 | modelled chance of 38 of 40 is 0.9897 at tt -40C 1.62V |
| 180 | 3 | modelled chance of 38 of 40 is 0.9870 at fast 125C 1.98V |
| 180 | 4 | 33805 um2, larger than at 190 kohm with 3 rows |
| 190 | 1 | 37300 um2, not smaller than the 33805 um2 at 180 kohm |
| 190 | 2 | modelled chance of 38 of 40 is 0.9891 at fast 27C 1.62V |
| 190 | 4 | 33134 um2, not smaller than the 31308 um2 at 190 kohm |
| 200 | 1 | 38075 um2, not smaller than the 31308 um2 at 190 kohm |
| 200 | 2 | 34121 um2, not smaller than the 31308 um2 at 190 kohm |
| 200 | 3 | 32821 um2, not smaller than the 31308 um2 at 190 kohm |
| 200 | 4 | 33839 um2, not smaller than the 31308 um2 at 190 kohm |
| 210 | 1 | 38855 um2, not smaller than the 31308 um2 at 190 kohm |
| 210 | 2 | 35043 um2, not smaller than the 31308 um2 at 190 kohm |
| 210 | 3 | 34853 um2, not smaller than the 31308 um2 at 190 kohm |
| 210 | 4 | 35449 um2, not smaller than the 31308 um2 at 190 kohm |
| 220 | 1 | 40143 um2, not smaller than the 31308 um2 at 190 kohm |
| 220 | 2 | 36586 um2, not smaller than the 31308 um2 at 190 kohm |
| 220 | 3 | 35558 um2, not smaller than the 31308 um2 at 190 kohm |
| 220 | 4 | 36701 um2, not smaller than the 31308 um2 at 190 kohm |
| 230 | 1 | 41670 um2, not smaller than the 31308 um2 at 190 kohm |
| 230 | 2 | 37113 um2, not smaller than the 31308 um2 at 190 kohm |
| 230 | 3 | 37010 um2, not smaller than the 31308 um2 at 190 kohm |
| 230 | 4 | 37749 um2, not smaller than the 31308 um2 at 190 kohm |
| 240 | 1 | 43093 um2, not smaller than the 31308 um2 at 190 kohm |
| 240 | 2 | 38190 um2, not smaller than the 31308 um2 at 190 kohm |
| 240 | 3 | 37539 um2, not smaller than the 31308 um2 at 190 kohm |
| 240 | 4 | 38034 um2, not smaller than the 31308 um2 at 190 kohm |
| 250 | 1 | 44617 um2, not smaller than the 31308 um2 at 190 kohm |
| 250 | 2 | 39452 um2, not smaller than the 31308 um2 at 190 kohm |
| 250 | 3 | 38864 um2, not smaller than the 31308 um2 at 190 kohm |
| 250 | 4 | 39367 um2, not smaller than the 31308 um2 at 190 kohm |
| 260 | 1 | 46140 um2, not smaller than the 31308 um2 at 190 kohm |
| 260 | 2 | 40699 um2, not smaller than the 31308 um2 at 190 kohm |
| 260 | 3 | 40297 um2, not smaller than the 31308 um2 at 190 kohm |
| 260 | 4 | 40740 um2, not smaller than the 31308 um2 at 190 kohm |
| 270 | 1 | 46977 um2, not smaller than the 31308 um2 at 190 kohm |
| 270 | 2 | 40627 um2, not smaller than the 31308 um2 at 190 kohm |
| 270 | 3 | 39990 um2, not smaller than the 31308 um2 at 190 kohm |
| 270 | 4 | 42236 um2, not smaller than the 31308 um2 at 190 kohm |
| 280 | 1 | 48478 um2, not smaller than the 31308 um2 at 190 kohm |
| 280 | 2 | 41142 um2, not smaller than the 31308 um2 at 190 kohm |
| 280 | 3 | 41921 um2, not smaller than the 31308 um2 at 190 kohm |
| 280 | 4 | 40528 um2, not smaller than the 31308 um2 at 190 kohm |
| 290 | 1 | 49817 um2, not smaller than the 31308 um2 at 190 kohm |
| 290 | 2 | 43316 um2, not smaller than the 31308 um2 at 190 kohm |
| 290 | 3 | 41266 um2, not smaller than the 31308 um2 at 190 kohm |
| 290 | 4 | 43058 um2, not smaller than the 31308 um2 at 190 kohm |
| 300 | 1 | 51313 um2, not smaller than the 31308 um2 at 190 kohm |
| 300 | 2 | 43920 um2, not smaller than the 31308 um2 at 190 kohm |
| 300 | 3 | 44483 um2, not smaller than the 31308 um2 at 190 kohm |
| 300 | 4 | 42364 um2, not smaller than the 31308 um2 at 190 kohm |
| 310 | 1 | 52810 um2, not smaller than the 31308 um2 at 190 kohm |
| 310 | 2 | 45039 um2, not smaller than the 31308 um2 at 190 kohm |
| 310 | 3 | 46451 um2, not smaller than the 31308 um2 at 190 kohm |
| 310 | 4 | 43786 um2, not smaller than the 31308 um2 at 190 kohm |
| 320 | 1 | 54306 um2, not smaller than the 31308 um2 at 190 kohm |
| 320 | 2 | 46257 um2, not smaller than the 31308 um2 at 190 kohm |
| 320 | 3 | 47501 um2, not smaller than the 31308 um2 at 190 kohm |
| 320 | 4 | 44323 um2, not smaller than the 31308 um2 at 190 kohm |
| 330 | 1 | 54838 um2, not smaller than the 31308 um2 at 190 kohm |
| 330 | 2 | 47477 um2, not smaller than the 31308 um2 at 190 kohm |
| 330 | 3 | 49182 um2, not smaller than the 31308 um2 at 190 kohm |
| 330 | 4 | 45129 um2, not smaller than the 31308 um2 at 190 kohm |
| 340 | 1 | 55015 um2, not smaller than the 31308 um2 at 190 kohm |
| 340 | 2 | 48700 um2, not smaller than the 31308 um2 at 190 kohm |
| 340 | 3 | 49661 um2, not smaller than the 31308 um2 at 190 kohm |
| 340 | 4 | 46439 um2, not smaller than the 31308 um2 at 190 kohm |
| 350 | 1 | 57176 um2, not smaller than the 31308 um2 at 190 kohm |
| 350 | 2 | 49921 um2, not smaller than the 31308 um2 at 190 kohm |
| 350 | 3 | 50457 um2, not smaller than the 31308 um2 at 190 kohm |
| 350 | 4 | 47294 um2, not smaller than the 31308 um2 at 190 kohm |
| 360 | 1 | 57470 um2, not smaller than the 31308 um2 at 190 kohm |
| 360 | 2 | 50499 um2, not smaller than the 31308 um2 at 190 kohm |
| 360 | 3 | 49527 um2, not smaller than the 31308 um2 at 190 kohm |
| 360 | 4 | 48889 um2, not smaller than the 31308 um2 at 190 kohm |
| 370 | 1 | 59650 um2, not smaller than the 31308 um2 at 190 kohm |
| 370 | 2 | 51752 um2, not smaller than the 31308 um2 at 190 kohm |
| 370 | 3 | 50483 um2, not smaller than the 31308 um2 at 190 kohm |
| 370 | 4 | 49066 um2, not smaller than the 31308 um2 at 190 kohm |
| 380 | 1 | 59670 um2, not smaller than the 31308 um2 at 190 kohm |
| 380 | 2 | 53509 um2, not smaller than the 31308 um2 at 190 kohm |
| 380 | 3 | 53946 um2, not smaller than the 31308 um2 at 190 kohm |
| 380 | 4 | 50254 um2, not smaller than the 31308 um2 at 190 kohm |
| 390 | 1 | 59974 um2, not smaller than the 31308 um2 at 190 kohm |
| 390 | 2 | 54375 um2, not smaller than the 31308 um2 at 190 kohm |
| 390 | 3 | 52993 um2, not smaller than the 31308 um2 at 190 kohm |
| 390 | 4 | 51782 um2, not smaller than the 31308 um2 at 190 kohm |
| 400 | 1 | 61359 um2, not smaller than the 31308 um2 at 190 kohm |
| 400 | 2 | 55377 um2, not smaller than the 31308 um2 at 190 kohm |
| 400 | 3 | 53968 um2, not smaller than the 31308 um2 at 190 kohm |
| 400 | 4 | 52978 um2, not smaller than the 31308 um2 at 190 kohm |

## Study: the MSB trimmed alone

The same sizer, run with only the MSB trimmed (the reference paper's scheme), must then match MSB-1 and MSB-2 from units. At the same yield rule it needs a unit of 500 kΩ.

| Scheme | Unit (kΩ) | Units in the array | Unit body (µm²) | Worst chance | Bounding box (µm²) |
|---|---|---|---|---|---|
| MSB, MSB-1 and MSB-2 trimmed | 190 | 27 | 181.3 | 0.9909 | 31308 |
| MSB trimmed alone | 500 | 51 | 477.2 | 0.9948 | 73503 |

## Study: the largest-step target

The banks are drawn for a largest step of 0.3 LSB at the typical case. The step falls from code 0 to the top code, and the loop converges a few codes from mid-code, where the step is smaller than the largest. A lower target needs a smaller trim conductance against R_C2 and so longer branch strings, but it also leaves the range less lopsided about mid-code, so the range grows less. Redrawn for 0.2 LSB at the same unit, the MSB's trimmed element and bank take 3400 µm² of strip sites against 3003 µm², and the DAC's bounding box is 33020 µm² against 31308 µm².
