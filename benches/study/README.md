# Series switch study

These two decks test whether the always-on transmission gates in the series units of the adc10 R-2R ladder can work. Those gates join ladder nodes that sit near VG = vdd/2, where both devices lose most of their overdrive when cold at low supply. The first deck measures switch on-resistance at a rail and at mid-rail. The second simulates the 6-bit ladder with and without the series gates and gives the DNL of its 31 to 32 step.

## Running the decks

You run both decks at both corners with

    make -C benches/study

PDK_ROOT must be set. Each deck loads the models with `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, which ngspice 45 expands, so you can also run a deck by hand at tt with `ngspice -b`. For the other corner the Makefile rewrites the `.lib` section, the `.temp` line and the `vdd` parameter.

| Run name | Models | Temperature | vdd |
|---|---|---|---|
| tt | tt | 27 °C | 1.8 V |
| ss | ss | −40 °C | 1.62 V |

Every run gets its own folder, /tmp/cumin-study/DECK-RUN by default (set RUNS to move it). The folder holds the rewritten deck (deck.sp), the kit's spinit as .spiceinit and the ngspice output (run.log). Each figure is printed as `name = value` in ohms, amperes or LSB, and a run takes about 5 s on one thread.

## Switch on-resistance

midrail_switch.sp measures sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8 and a transmission gate of both, all at L = 0.15 µm and W = 1 µm or 10 µm. The NMOS gate is at vdd with its body at 0 V, and the PMOS gate is at 0 V with its body at vdd. A 10 mV drop is applied across each device. At a rail one terminal sits on the rail and the other 10 mV inside it. At mid-rail the terminals sit at vdd/2 ± 5 mV. In the gate, both devices have width W.

| Device | Channel | Printed name | tt (kΩ) | ss (kΩ) |
|---|---|---|---|---|
| NMOS, 1 µm | 0 V | ron_n_w1_rail | 0.821 | 0.839 |
| NMOS, 1 µm | vdd/2 | ron_n_w1_mid | 13.4 | 378 |
| PMOS, 1 µm | vdd | ron_p_w1_rail | 3.62 | 4.76 |
| PMOS, 1 µm | vdd/2 | ron_p_w1_mid | 62.0 | 8,790 |
| Gate, 1 µm | 0 V | ron_tg_w1_low | 0.821 | 0.843 |
| Gate, 1 µm | vdd/2 | ron_tg_w1_mid | 11.0 | 337 |
| Gate, 1 µm | vdd | ron_tg_w1_high | 3.62 | 4.76 |
| NMOS, 10 µm | 0 V | ron_n_w10_rail | 0.0761 | 0.0746 |
| NMOS, 10 µm | vdd/2 | ron_n_w10_mid | 0.746 | 10.5 |
| PMOS, 10 µm | vdd | ron_p_w10_rail | 0.326 | 0.412 |
| PMOS, 10 µm | vdd/2 | ron_p_w10_mid | 10.0 | 2,000 |
| Gate, 10 µm | 0 V | ron_tg_w10_low | 0.0761 | 0.0746 |
| Gate, 10 µm | vdd/2 | ron_tg_w10_mid | 0.695 | 10.5 |
| Gate, 10 µm | vdd | ron_tg_w10_high | 0.326 | 0.412 |

At mid-rail in the ss run, the 1 µm gate is 400 times its own value at the rail, and almost all its conduction comes from the NMOS. Mid-rail on-resistance does not scale as 1/W there. From 1 µm to 10 µm it falls by a factor of 32, against about 11 at the rail, so the 10 µm gate measures 10.5 kΩ. The plan quotes 10.5 kΩ at tt and 295 kΩ at ss for the 1 µm gate, against 11.0 and 337 kΩ here, and the case estimated about 30 kΩ for the 10 µm gate.

## Ladder with and without series gates

ladder_series_switch.sp builds the 6-bit ladder three times on shared references and code drive. Each copy has six legs of 2 R_u, five series units of R_u and a termination of 2 R_u, with R_u = 200 kΩ as an ideal resistor. Its top node is held at vdd/2 by its own source, and the current into that source is the output. Every leg is switched to VREFP = vdd by a 1.75 µm PMOS and to VREFN = 0 by a 0.49 µm NMOS (L = 0.15 µm). These widths give at most 2 kΩ at the rail at tt, which is 0.5% of the 400 kΩ leg. The termination ends in a copy of the leg switch with its NMOS on.

| Variant | Series units |
|---|---|
| a | always-on gate (NMOS 0.98 µm, PMOS 3.5 µm) at the unit's end towards VG, as in the plan |
| b | no gate |
| c | the gate of variant a, moved to the unit's end away from VG |

The deck steps the code from 0 to 63 in one DC sweep. The LSB is (I(63) − I(0))/63 of the same variant and run, and the DNL of a step is its size in LSB minus one. Because VG is held, each step from k to k+1 below 31 repeats at k+32, and the deck reports the first worst step.

| Variant | Run | I(31) (nA) | I(32) (nA) | LSB (nA) | DNL 31 to 32 (LSB) | Worst DNL (LSB) | Worst step |
|---|---|---|---|---|---|---|---|
| a | tt | −181.7 | 40.8 | 138.6 | +0.605 | +0.605 | 31 to 32 |
| a | ss | −666.8 | 277.3 | 112.8 | +7.37 | +7.37 | 31 to 32 |
| b | tt | −133.8 | −7.40 | 140.1 | −0.098 | −0.098 | 31 to 32 |
| b | ss | −121.0 | −9.33 | 126.1 | −0.114 | −0.114 | 31 to 32 |
| c | tt | −144.3 | 2.02 | 139.8 | +0.046 | +0.046 | 31 to 32 |
| c | ss | −141.7 | 1.34 | 125.6 | +0.139 | +2.65 | 21 to 22 |

The deck also prints the on-resistance of the top series gate of variant a and of the top leg switch of variant b, taken from node voltages in the circuit.

| Device in circuit | Printed name | tt (kΩ) | ss (kΩ) |
|---|---|---|---|
| Top series gate, code 31 | ron_gate_top_31 | 9.00 | 162 |
| Top series gate, code 32 | ron_gate_top_32 | 8.38 | 65.8 |
| Top leg NMOS, code 31 | ron_leg_n | 1.99 | 2.12 |
| Top leg PMOS, code 32 | ron_leg_p | 1.99 | 2.56 |

## Conclusion for the design

The case is real, and worse than its estimate of about 2 LSB. A series gate of twice the leg switch's width measures about 9 kΩ in circuit at tt, which is more than four times the leg switch rather than half of it. In the ss run it measures 66 to 162 kΩ. With these gates the 31 to 32 step is off by 0.61 LSB at tt and 7.4 LSB in the ss run, so the plan's ladder fails the 0.5 LSB limit even at tt. Moving the gates to the other end of each series unit does not help. It passes the 31 to 32 step but reaches 2.65 LSB at the 21 to 22 step in the ss run.

Without series gates (variant b), the 31 to 32 step stays within 0.5 LSB at both corners, at −0.098 LSB at tt and −0.114 LSB in the ss run. That leaves 0.40 and 0.39 LSB of margin, and no other step of the ladder is worse. In the ss run the leg switches sized for 0.5% at tt measure 2.12 and 2.56 kΩ, so both are above the plan's 0.5% limit at the worst corner, the PMOS at 0.64% of its leg. A 0.2% sizing has not been simulated.

These figures cover the 6-bit ladder alone with ideal unit resistors. Resistor mismatch, the binary elements and the other corner cases are not included.
