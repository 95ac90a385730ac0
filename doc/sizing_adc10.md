# adc10 sizing

This report is written by `cumin size adc10` (`make sizing`) and copied into doc/ by `make commit-views`, so it is a generated file and is not edited by hand. Its figures come from the sizer's own model of the element network, with resistor values from the kit's model card, switch and gate on-resistance and the subthreshold current of the off trim gates from ngspice operating points of the kit's devices (`cumin devices`), and the mismatch coefficient fitted from an ngspice Monte Carlo (`cumin matching`). They are predictions before layout. The figures that sign-off measures come from its own runs on the extracted netlist.

## Design

The unit resistor is 210 kΩ, a res_xhigh_po strip of 1.41 x 142.135 um with both heads. The sizer sized the whole DAC for every unit value from 100 kΩ in steps of 10 kΩ up to 400 kΩ and kept the design of least area among those that met every figure below. Every switch is built from fingers of W = 2 µm, L = 0.15 µm, and each element's switch has the leg switch's fingers times the element's conductance over a leg's, so that on-resistance is the same share of every element.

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

R_C2 and the bank sit at the switched end, so the bank's transmission gates see a node next to VREFP or VREFN. R_C1 is set so that mid-code (128) gives the element's weight at tt, 27 °C, 1.8 V, with the drawn wiring in series (column Wiring: the resistance that the generator computes from its own drawing between the element's switch and VG, at the nominal corner and the interconnect card's reference temperature; R_C1 is drawn shorter by it). Each bank was drawn for a trim range about the weight at the typical case (column Range). The range grows until, at every case, it holds 5 sigma of the element's untrimmed error beyond the offset of its mid-code weight, and for the MSB also the 16 LSB of the trim rows. R_C1 and R_C2 are each a square grid of equal strips, and the grid with the smallest strip area was kept. Each side of a gate has the fewest fingers that hold it within 1% of its branch at every case, NMOS at the 0 V rail and PMOS at the vdd rail, because an off gate leaks in proportion to its fingers. Each off branch conducts its gate's subthreshold current, in series with its string, which at 125 °C raises the carries of the bank. A branch is widened until every carry step, at the typical case, stays within the step limit at 4 sigma of bank mismatch and its one-sigma mismatch is at most 1 of its own step.

| Element | R_C1 | R_C2 | Wiring (Ω) | Range (LSB) | Untrimmed sigma (LSB) |
|---|---|---|---|---|---|
| msb | 2 x 2 of 1.41 x 10.945 um | 2 x 2 of 1.41 x 7.810 um | 147 | ±28.55 | 2.301 |
| msb1 | 1 x 1 of 1.41 x 29.975 um | 1 x 1 of 1.41 x 8.110 um | 161 | ±14.61 | 1.631 |
| msb2 | 1 x 1 of 1.41 x 31.655 um | 1 x 1 of 1.41 x 11.355 um | 176 | ±5.12 | 0.597 |

Bank of msb:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 30 of 0.35 x 39.310 um | 1 / 1 |
| 1 | 1 | 15 of 0.35 x 39.305 um | 1 / 1 |
| 2 | 1 | 8 of 0.35 x 36.845 um | 1 / 1 |
| 3 | 1 | 4 of 0.35 x 36.825 um | 1 / 1 |
| 4 | 1 | 2 of 0.35 x 36.790 um | 1 / 1 |
| 5 | 3 | 3 of 0.35 x 36.715 um | 1 / 1 |
| 6 | 1 | 5 of 2.85 x 37.710 um | 1 / 2 |
| 7 | 1 | 5 of 5.73 x 38.265 um | 2 / 4 |

Bank of msb1:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 11 of 0.35 x 37.810 um | 1 / 1 |
| 1 | 1 | 6 of 0.35 x 34.650 um | 1 / 1 |
| 2 | 1 | 3 of 0.35 x 34.625 um | 1 / 1 |
| 3 | 1 | 2 of 0.35 x 25.940 um | 1 / 1 |
| 4 | 1 | 1 of 0.35 x 25.925 um | 1 / 2 |
| 5 | 1 | 1 of 0.69 x 30.225 um | 1 / 3 |
| 6 | 1 | 1 of 1.41 x 32.240 um | 2 / 6 |
| 7 | 1 | 1 of 2.85 x 33.220 um | 4 / 11 |

Bank of msb2:

| Branch | Strings | Segments in series | Gate fingers (NMOS / PMOS) |
|---|---|---|---|
| 0 | 1 | 15 of 0.35 x 38.790 um | 1 / 1 |
| 1 | 1 | 8 of 0.35 x 36.355 um | 1 / 1 |
| 2 | 1 | 4 of 0.35 x 36.340 um | 1 / 1 |
| 3 | 1 | 2 of 0.35 x 36.305 um | 1 / 1 |
| 4 | 1 | 1 of 0.35 x 36.230 um | 1 / 1 |
| 5 | 1 | 1 of 0.35 x 18.115 um | 1 / 2 |
| 6 | 3 | 1 of 0.35 x 27.160 um | 2 / 4 |
| 7 | 1 | 2 of 2.85 x 23.220 um | 3 / 8 |

## Figures at every case

These figures include the card's body temperature coefficient (-2.470e-3 per kelvin at the nominal sheet), which ngspice 45 does not apply to res_xhigh_po, and the drawn wiring of each trimmed element at the interconnect card's corner values and coefficients, which an extracted netlist does not carry (column Wiring, MSB, MSB-1 and MSB-2 in ohms). The trim loop starts at mid-code and stops where the sign flips, as in the linearity bench. DNL and INL are after trim, over the 1024 codes with the redundant bit clear, with an endpoint fit and no mismatch.

| Case | Trim codes | DNL | INL | Untrimmed DNL | MSB down | MSB up | MSB step | Iref (µA) | Switch share | Gate share | Wiring (Ω) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt -40C 1.62V | 120, 123, 124 | 0.225 | 0.113 | 0.885 | 29.67 | 26.98 | 0.266 | 59.0 | 0.101% | 0.65% | 118.2, 130.0, 145.2 |
| tt -40C 1.8V | 120, 123, 124 | 0.220 | 0.110 | 0.892 | 29.65 | 27.02 | 0.266 | 65.5 | 0.087% | 0.55% | 118.2, 130.0, 145.2 |
| tt -40C 1.98V | 120, 123, 124 | 0.217 | 0.108 | 0.896 | 29.65 | 27.05 | 0.266 | 72.1 | 0.079% | 0.50% | 118.2, 130.0, 145.2 |
| tt 27C 1.62V | 129, 127, 127 | 0.098 | 0.080 | 0.258 | 31.24 | 25.15 | 0.265 | 69.5 | 0.118% | 0.76% | 145.5, 159.9, 174.8 |
| tt 27C 1.8V | 129, 127, 127 | 0.107 | 0.080 | 0.250 | 31.23 | 25.20 | 0.265 | 77.2 | 0.104% | 0.67% | 145.5, 159.9, 174.8 |
| tt 27C 1.98V | 129, 127, 127 | 0.113 | 0.079 | 0.246 | 31.22 | 25.23 | 0.265 | 84.9 | 0.095% | 0.61% | 145.5, 159.9, 174.8 |
| tt 125C 1.62V | 138, 133, 132 | 0.032 | 0.029 | 1.531 | 32.89 | 22.90 | 0.284 | 88.6 | 0.173% | 0.96% | 180.7, 197.5, 212.6 |
| tt 125C 1.8V | 138, 133, 132 | 0.029 | 0.024 | 1.522 | 32.87 | 22.96 | 0.284 | 98.5 | 0.157% | 0.86% | 180.7, 197.5, 212.6 |
| tt 125C 1.98V | 138, 133, 132 | 0.027 | 0.021 | 1.515 | 32.86 | 23.00 | 0.284 | 108.3 | 0.146% | 0.79% | 180.7, 197.5, 212.6 |
| slow -40C 1.62V | 123, 125, 125 | 0.142 | 0.071 | 0.547 | 30.13 | 26.38 | 0.265 | 50.9 | 0.098% | 0.63% | 182.7, 200.1, 233.3 |
| slow -40C 1.8V | 123, 125, 125 | 0.136 | 0.068 | 0.554 | 30.12 | 26.42 | 0.265 | 56.5 | 0.083% | 0.53% | 182.7, 200.1, 233.3 |
| slow -40C 1.98V | 123, 125, 125 | 0.133 | 0.066 | 0.558 | 30.11 | 26.45 | 0.265 | 62.2 | 0.074% | 0.48% | 182.7, 200.1, 233.3 |
| slow 27C 1.62V | 134, 131, 130 | 0.166 | 0.093 | 0.765 | 31.95 | 24.26 | 0.264 | 60.4 | 0.115% | 0.74% | 220.6, 242.2, 276.4 |
| slow 27C 1.8V | 134, 131, 130 | 0.174 | 0.094 | 0.758 | 31.93 | 24.31 | 0.264 | 67.2 | 0.100% | 0.64% | 220.6, 242.2, 276.4 |
| slow 27C 1.98V | 134, 131, 130 | 0.178 | 0.095 | 0.753 | 31.92 | 24.34 | 0.264 | 73.9 | 0.091% | 0.59% | 220.6, 242.2, 276.4 |
| slow 125C 1.62V | 146, 138, 136 | 0.158 | 0.096 | 2.425 | 34.19 | 21.39 | 0.264 | 78.6 | 0.173% | 0.95% | 267.3, 292.4, 328.6 |
| slow 125C 1.8V | 146, 138, 136 | 0.168 | 0.097 | 2.416 | 34.18 | 21.45 | 0.264 | 87.3 | 0.156% | 0.84% | 267.3, 292.4, 328.6 |
| slow 125C 1.98V | 145, 137, 136 | 0.060 | 0.049 | 2.410 | 34.16 | 21.49 | 0.264 | 96.0 | 0.144% | 0.78% | 267.3, 292.4, 328.6 |
| fast -40C 1.62V | 119, 122, 123 | 0.191 | 0.106 | 1.002 | 29.49 | 27.23 | 0.266 | 69.9 | 0.106% | 0.68% | 81.2, 87.3, 93.5 |
| fast -40C 1.8V | 119, 122, 123 | 0.186 | 0.101 | 1.009 | 29.47 | 27.27 | 0.266 | 77.7 | 0.093% | 0.59% | 81.2, 87.3, 93.5 |
| fast -40C 1.98V | 119, 122, 123 | 0.183 | 0.099 | 1.012 | 29.47 | 27.30 | 0.266 | 85.5 | 0.085% | 0.54% | 81.2, 87.3, 93.5 |
| fast 27C 1.62V | 126, 126, 126 | 0.201 | 0.101 | 0.077 | 30.92 | 25.58 | 0.265 | 81.7 | 0.124% | 0.79% | 101.2, 108.8, 114.3 |
| fast 27C 1.8V | 126, 126, 126 | 0.195 | 0.098 | 0.085 | 30.90 | 25.63 | 0.265 | 90.7 | 0.110% | 0.70% | 101.2, 108.8, 114.3 |
| fast 27C 1.98V | 126, 126, 126 | 0.192 | 0.096 | 0.091 | 30.89 | 25.66 | 0.266 | 99.8 | 0.102% | 0.65% | 101.2, 108.8, 114.3 |
| fast 125C 1.62V | 134, 130, 129 | 0.033 | 0.028 | 1.032 | 31.95 | 23.73 | 0.363 | 102.3 | 0.177% | 0.99% | 128.4, 137.4, 142.5 |
| fast 125C 1.8V | 134, 130, 129 | 0.029 | 0.027 | 1.020 | 31.94 | 23.79 | 0.362 | 113.7 | 0.161% | 0.89% | 128.4, 137.4, 142.5 |
| fast 125C 1.98V | 134, 130, 129 | 0.027 | 0.030 | 1.010 | 31.93 | 23.83 | 0.362 | 125.0 | 0.150% | 0.83% | 128.4, 137.4, 142.5 |

The worst of the 27 cases, with the card's coefficient and as ngspice 45 will show it:

| Figure | Limit | With coefficient | Case | As ngspice shows | Case |
|---|---|---|---|---|---|
| DNL after trim (LSB) | at most 0.5 | 0.225 | tt -40C 1.62V | 0.236 | tt -40C 1.8V |
| INL after trim (LSB) | at most 1 | 0.113 | tt -40C 1.62V | 0.118 | tt -40C 1.8V |
| MSB trim range down (LSB) | at least 16 | 29.468 | fast -40C 1.98V | 30.017 | slow 125C 1.98V |
| MSB trim range up (LSB) | at least 16 | 21.388 | slow 125C 1.62V | 24.465 | fast 27C 1.62V |
| MSB largest step (LSB) | at most 0.5 | 0.363 | fast 125C 1.62V | 0.398 | fast 125C 1.62V |
| Reference current (µA) | at most 250 | 125.034 | fast 125C 1.98V | 99.427 | fast 27C 1.98V |
| Switch on-resistance share | at most 0.2% (design) | 0.177 | fast 125C 1.62V | 0.141 | fast 125C 1.62V |

The trim figures of MSB-1 and MSB-2 are in build/adc10/sizing.toml under their own names; no row of the specification judges them.

## Modelled yield

The weight Monte Carlo draws every strip's body error from the fitted coefficient (0.04699 µm) over the square root of its drawn area, 4000 samples from seed 1, the same samples at every case. Each sample is trimmed by the sign-based loop from mid-code, so the residual of up to one full step, the drift of the switches at the case and the mismatch of the bank branches are all in the result. A sample passes when no loop saturates and DNL and INL are within the limits. The chance column is the chance that at least 38 of 40 such samples pass, which the sizer holds to at least 0.99 at every case. Head mismatch and MOS mismatch are left out of the model.

| Case | Passed | Saturated | Worst DNL | Worst INL | Yield | Chance of 38 of 40 |
|---|---|---|---|---|---|---|
| tt -40C 1.62V | 3960 of 4000 | 0 | 0.704 | 0.501 | 99.00% | 0.9925 |
| tt -40C 1.8V | 3963 of 4000 | 0 | 0.699 | 0.497 | 99.08% | 0.9939 |
| tt -40C 1.98V | 3962 of 4000 | 0 | 0.696 | 0.494 | 99.05% | 0.9935 |
| tt 27C 1.62V | 3963 of 4000 | 0 | 0.735 | 0.533 | 99.08% | 0.9939 |
| tt 27C 1.8V | 3964 of 4000 | 0 | 0.731 | 0.528 | 99.10% | 0.9944 |
| tt 27C 1.98V | 3968 of 4000 | 0 | 0.728 | 0.525 | 99.20% | 0.9959 |
| tt 125C 1.62V | 3980 of 4000 | 0 | 0.716 | 0.475 | 99.50% | 0.9989 |
| tt 125C 1.8V | 3978 of 4000 | 0 | 0.710 | 0.470 | 99.45% | 0.9986 |
| tt 125C 1.98V | 3979 of 4000 | 0 | 0.705 | 0.467 | 99.48% | 0.9988 |
| slow -40C 1.62V | 3965 of 4000 | 0 | 0.755 | 0.519 | 99.12% | 0.9948 |
| slow -40C 1.8V | 3963 of 4000 | 0 | 0.751 | 0.515 | 99.08% | 0.9939 |
| slow -40C 1.98V | 3966 of 4000 | 0 | 0.748 | 0.512 | 99.15% | 0.9952 |
| slow 27C 1.62V | 3972 of 4000 | 0 | 0.790 | 0.511 | 99.30% | 0.9972 |
| slow 27C 1.8V | 3966 of 4000 | 0 | 0.751 | 0.510 | 99.15% | 0.9952 |
| slow 27C 1.98V | 3967 of 4000 | 0 | 0.748 | 0.507 | 99.17% | 0.9956 |
| slow 125C 1.62V | 3978 of 4000 | 0 | 0.648 | 0.485 | 99.45% | 0.9986 |
| slow 125C 1.8V | 3979 of 4000 | 0 | 0.644 | 0.479 | 99.48% | 0.9988 |
| slow 125C 1.98V | 3979 of 4000 | 0 | 0.640 | 0.475 | 99.48% | 0.9988 |
| fast -40C 1.62V | 3967 of 4000 | 0 | 0.668 | 0.507 | 99.17% | 0.9956 |
| fast -40C 1.8V | 3970 of 4000 | 0 | 0.664 | 0.503 | 99.25% | 0.9966 |
| fast -40C 1.98V | 3973 of 4000 | 0 | 0.661 | 0.500 | 99.33% | 0.9975 |
| fast 27C 1.62V | 3964 of 4000 | 0 | 0.684 | 0.514 | 99.10% | 0.9944 |
| fast 27C 1.8V | 3963 of 4000 | 0 | 0.680 | 0.510 | 99.08% | 0.9939 |
| fast 27C 1.98V | 3969 of 4000 | 0 | 0.677 | 0.507 | 99.22% | 0.9963 |
| fast 125C 1.62V | 3970 of 4000 | 0 | 0.681 | 0.476 | 99.25% | 0.9966 |
| fast 125C 1.8V | 3972 of 4000 | 0 | 0.673 | 0.497 | 99.30% | 0.9972 |
| fast 125C 1.98V | 3976 of 4000 | 0 | 0.666 | 0.494 | 99.40% | 0.9982 |

## Area

These are the bounding boxes that the generator draws from this sizing (`cumin dac`): the array, the trim block with its strips in rows inside a ring of their own, the switch and gate cells in two columns, and the routing channels and trunks between them, which take the rest of the bounding box.

| Part | Area (µm²) |
|---|---|
| Resistor array, 61.34 x 163.93 µm | 10055 |
| Trim block, 153 strips in 3 rows, 75.52 x 170.44 µm | 12872 |
| Switch and gate cells, 71 NMOS and 213 PMOS fingers of switching | 1930 |
| Channels, trunks and the space the columns leave | 12827 |
| DAC bounding box, 212.02 x 177.74 µm | 37684 (limit 20000) |

The other unit values of the search:

| Unit (kΩ) | Trim rows | Reason |
|---|---|---|
| 100 | 1 | msb: no room for R_C1 (-16112 ohm) |
| 100 | 2 | msb: no room for R_C1 (-8569 ohm) |
| 100 | 3 | msb: no room for R_C1 (-1318 ohm) |
| 100 | 4 | msb: no room for R_C1 (-2743 ohm) |
| 110 | 1 | msb: no room for R_C1 (-3057 ohm) |
| 110 | 2 | a trim range of +-38.1 LSB in 255 steps cannot keep every step within 0.3 LSB |
| 110 | 3 | msb: no room for R_C1 (-23507 ohm) |
| 110 | 4 | dac_adc10: resistor Rect { x0: 105040, y0: 37820, x1: 106450, y1: 38875 } is 1055 nm wide, not a kit width |
| 120 | 1 | msb: no room for R_C1 (-672 ohm) |
| 120 | 2 | msb: no room for R_C1 (-296 ohm) |
| 120 | 3 | msb: no room for R_C1 (-682 ohm) |
| 120 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 7 |
| 130 | 1 | msb: no room for R_C1 (-20404 ohm) |
| 130 | 2 | modelled chance of 38 of 40 is 0.7724 at fast -40C 1.98V |
| 130 | 3 | msb: no room for R_C1 (-2927 ohm) |
| 130 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 1 |
| 140 | 1 | msb: no room for R_C1 (-7844 ohm) |
| 140 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 140 | 3 | MSB trim step 0.582 LSB over the limit |
| 140 | 4 | msb: no room for R_C1 (-17379 ohm) |
| 150 | 1 | msb: no room for R_C1 (-244 ohm) |
| 150 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 7 |
| 150 | 3 | MSB trim step 0.555 LSB over the limit |
| 150 | 4 | dac_adc10: the strips of msb do not reach its bank branch 4 |
| 160 | 1 | msb: no room for R_C1 (-459 ohm) |
| 160 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 160 | 3 | modelled chance of 38 of 40 is 0.9165 at fast -40C 1.98V |
| 160 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 3 |
| 170 | 1 | MSB trim step 0.708 LSB over the limit |
| 170 | 2 | modelled chance of 38 of 40 is 0.9485 at fast -40C 1.98V |
| 170 | 3 | modelled chance of 38 of 40 is 0.9309 at tt 27C 1.8V |
| 170 | 4 | modelled chance of 38 of 40 is 0.9470 at fast -40C 1.98V |
| 180 | 1 | MSB trim step 0.616 LSB over the limit |
| 180 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 7 |
| 180 | 3 | modelled chance of 38 of 40 is 0.9696 at tt 27C 1.8V |
| 180 | 4 | modelled chance of 38 of 40 is 0.9770 at fast -40C 1.98V |
| 190 | 1 | MSB trim step 0.649 LSB over the limit |
| 190 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 190 | 3 | modelled chance of 38 of 40 is 0.9684 at fast -40C 1.98V |
| 190 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 200 | 1 | MSB trim step 0.588 LSB over the limit |
| 200 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 7 |
| 200 | 3 | modelled chance of 38 of 40 is 0.9856 at fast -40C 1.98V |
| 200 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 210 | 1 | MSB trim step 0.520 LSB over the limit |
| 210 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 210 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 7 |
| 220 | 1 | 48338 um2, not smaller than the 37684 um2 at 210 kohm |
| 220 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 220 | 3 | 38742 um2, not smaller than the 37684 um2 at 210 kohm |
| 220 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 230 | 1 | 48770 um2, not smaller than the 37684 um2 at 210 kohm |
| 230 | 2 | 39777 um2, not smaller than the 37684 um2 at 210 kohm |
| 230 | 3 | 39109 um2, not smaller than the 37684 um2 at 210 kohm |
| 230 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 3 |
| 240 | 1 | 49055 um2, not smaller than the 37684 um2 at 210 kohm |
| 240 | 2 | 41495 um2, not smaller than the 37684 um2 at 210 kohm |
| 240 | 3 | 40293 um2, not smaller than the 37684 um2 at 210 kohm |
| 240 | 4 | 41550 um2, not smaller than the 37684 um2 at 210 kohm |
| 250 | 1 | 50508 um2, not smaller than the 37684 um2 at 210 kohm |
| 250 | 2 | 43154 um2, not smaller than the 37684 um2 at 210 kohm |
| 250 | 3 | 42133 um2, not smaller than the 37684 um2 at 210 kohm |
| 250 | 4 | 42872 um2, not smaller than the 37684 um2 at 210 kohm |
| 260 | 1 | 51776 um2, not smaller than the 37684 um2 at 210 kohm |
| 260 | 2 | 43843 um2, not smaller than the 37684 um2 at 210 kohm |
| 260 | 3 | 42705 um2, not smaller than the 37684 um2 at 210 kohm |
| 260 | 4 | 44083 um2, not smaller than the 37684 um2 at 210 kohm |
| 270 | 1 | 52482 um2, not smaller than the 37684 um2 at 210 kohm |
| 270 | 2 | 45124 um2, not smaller than the 37684 um2 at 210 kohm |
| 270 | 3 | 43757 um2, not smaller than the 37684 um2 at 210 kohm |
| 270 | 4 | 45103 um2, not smaller than the 37684 um2 at 210 kohm |
| 280 | 1 | 53607 um2, not smaller than the 37684 um2 at 210 kohm |
| 280 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 280 | 3 | 45293 um2, not smaller than the 37684 um2 at 210 kohm |
| 280 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 3 |
| 290 | 1 | 54746 um2, not smaller than the 37684 um2 at 210 kohm |
| 290 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 290 | 3 | 46259 um2, not smaller than the 37684 um2 at 210 kohm |
| 290 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 3 |
| 300 | 1 | 56198 um2, not smaller than the 37684 um2 at 210 kohm |
| 300 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 300 | 3 | 46796 um2, not smaller than the 37684 um2 at 210 kohm |
| 300 | 4 | 47999 um2, not smaller than the 37684 um2 at 210 kohm |
| 310 | 1 | 57485 um2, not smaller than the 37684 um2 at 210 kohm |
| 310 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 310 | 3 | 47118 um2, not smaller than the 37684 um2 at 210 kohm |
| 310 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 320 | 1 | 60643 um2, not smaller than the 37684 um2 at 210 kohm |
| 320 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 320 | 3 | 48325 um2, not smaller than the 37684 um2 at 210 kohm |
| 320 | 4 | 49882 um2, not smaller than the 37684 um2 at 210 kohm |
| 330 | 1 | 60668 um2, not smaller than the 37684 um2 at 210 kohm |
| 330 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 330 | 3 | 49031 um2, not smaller than the 37684 um2 at 210 kohm |
| 330 | 4 | 49779 um2, not smaller than the 37684 um2 at 210 kohm |
| 340 | 1 | 61899 um2, not smaller than the 37684 um2 at 210 kohm |
| 340 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 340 | 3 | 50172 um2, not smaller than the 37684 um2 at 210 kohm |
| 340 | 4 | 51709 um2, not smaller than the 37684 um2 at 210 kohm |
| 350 | 1 | 63066 um2, not smaller than the 37684 um2 at 210 kohm |
| 350 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 5 |
| 350 | 3 | 51373 um2, not smaller than the 37684 um2 at 210 kohm |
| 350 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 360 | 1 | 62686 um2, not smaller than the 37684 um2 at 210 kohm |
| 360 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 360 | 3 | 53401 um2, not smaller than the 37684 um2 at 210 kohm |
| 360 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 370 | 1 | 64242 um2, not smaller than the 37684 um2 at 210 kohm |
| 370 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 7 |
| 370 | 3 | 53886 um2, not smaller than the 37684 um2 at 210 kohm |
| 370 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 380 | 1 | 65798 um2, not smaller than the 37684 um2 at 210 kohm |
| 380 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 7 |
| 380 | 3 | 54220 um2, not smaller than the 37684 um2 at 210 kohm |
| 380 | 4 | 55850 um2, not smaller than the 37684 um2 at 210 kohm |
| 390 | 1 | 70636 um2, not smaller than the 37684 um2 at 210 kohm |
| 390 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 6 |
| 390 | 3 | 55685 um2, not smaller than the 37684 um2 at 210 kohm |
| 390 | 4 | 56549 um2, not smaller than the 37684 um2 at 210 kohm |
| 400 | 1 | 70588 um2, not smaller than the 37684 um2 at 210 kohm |
| 400 | 2 | dac_adc10: the strips of msb2 do not reach its bank branch 4 |
| 400 | 3 | 58775 um2, not smaller than the 37684 um2 at 210 kohm |
| 400 | 4 | dac_adc10: the strips of msb2 do not reach its bank branch 2 |

## Study: the MSB trimmed alone

The same sizer, run with only the MSB trimmed (the reference paper's scheme), must then match MSB-1 and MSB-2 from units. At the same yield rule it needs a unit of 500 kΩ.

| Scheme | Unit (kΩ) | Units in the array | Unit body (µm²) | Worst chance | Bounding box (µm²) |
|---|---|---|---|---|---|
| MSB, MSB-1 and MSB-2 trimmed | 210 | 27 | 200.4 | 0.9925 | 37684 |
| MSB trimmed alone | 500 | 51 | 477.2 | 0.9903 | 74183 |

## Study: the largest-step target

The banks are drawn for a largest step of 0.3 LSB at the typical case. The step falls from code 0 to the top code, and the loop converges a few codes from mid-code, where the step is smaller than the largest. A lower target needs a smaller trim conductance against R_C2 and so longer branch strings, but it also leaves the range less lopsided about mid-code, so the range grows less. Redrawn for 0.2 LSB at the same unit, the MSB's trimmed element and bank take 3708 µm² of strip sites against 5324 µm², and the DAC's bounding box is 36120 µm² against 37684 µm².
