* Three-element network for the calibration loop, solved by hand
* MSB-2 (D8) is R_C1 + (R_C2 || trim bank) against MSB-3 (D7) and the
* redundant element (D6), each of 100 kohm. Switches and gates are 1.8 V
* transistors; the test gives them fixed conductances.

.subckt three_element D6 D7 D8 TM0_0 TM0_1 TM0_2 TM0_3 TM0_4 TM0_5 TM0_6 TM0_7 VREFP VREFN VG VDD VSS
* Code inverters and element switches
Xi6p d6b D6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xi6n d6b D6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xs6p s6 d6b VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xs6n s6 d6b VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xi7p d7b D7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xi7n d7b D7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xs7p s7 d7b VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xs7n s7 d7b VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Xi8p d8b D8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xi8n d8b D8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xs8p s8 d8b VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Xs8n s8 d8b VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
* Untrimmed elements
R6 s6 VG 100000
R7 s7 VG 100000
* MSB-2: R_C1 from the trim node to VG, R_C2 from the switch to the trim node
RC1 j VG 48000
RC2 s8 j 4000
* Trim branches: a gate and a resistor, 512 kohm / 2^k in all
Xt0i t0b TM0_0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xt0j t0b TM0_0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xt0n s8 TM0_0 b0 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xt0p s8 t0b b0 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rb0 b0 j 511500
Xt1i t1b TM0_1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xt1j t1b TM0_1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xt1n s8 TM0_1 b1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xt1p s8 t1b b1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rb1 b1 j 255500
Xt2i t2b TM0_2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xt2j t2b TM0_2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xt2n s8 TM0_2 b2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xt2p s8 t2b b2 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rb2 b2 j 127500
Xt3i t3b TM0_3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xt3j t3b TM0_3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xt3n s8 TM0_3 b3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xt3p s8 t3b b3 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rb3 b3 j 63500
Xt4i t4b TM0_4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xt4j t4b TM0_4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xt4n s8 TM0_4 b4 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xt4p s8 t4b b4 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rb4 b4 j 31500
Xt5i t5b TM0_5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xt5j t5b TM0_5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xt5n s8 TM0_5 b5 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xt5p s8 t5b b5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rb5 b5 j 15500
Xt6i t6b TM0_6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xt6j t6b TM0_6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xt6n s8 TM0_6 b6 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xt6p s8 t6b b6 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rb6 b6 j 7500
Xt7i t7b TM0_7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
Xt7j t7b TM0_7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
Xt7n s8 TM0_7 b7 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xt7p s8 t7b b7 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
Rb7 b7 j 3500
.ends three_element
