* Behavioural stand-in for dac_adc10, for the linearity bench tests

* Every element k of weight w_k (in LSB) draws g_lsb w_k (VREFP - VG) from VREFP
* when its code bit is high and g_lsb w_k (VREFN - VG) when it is low, so its
* swing into VG is w_k LSB of g_lsb vdd. A trimmed element weighs w_k + s_k
* (c - 128) at trim code c. The ladder adds a bow of ladder_bow LSB at its
* middle code. The deck that includes this file sets every parameter.

.subckt dac_adc10 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 TM0_0 TM0_1 TM0_2 TM0_3 TM0_4 TM0_5 TM0_6 TM0_7 TM1_0 TM1_1 TM1_2 TM1_3 TM1_4 TM1_5 TM1_6 TM1_7 TM2_0 TM2_1 TM2_2 TM2_3 TM2_4 TM2_5 TM2_6 TM2_7 VREFP VREFN VG VDD VSS

* Element D0
Bhigh0 VREFP VG I = g_lsb*w0*(V(VREFP) - V(VG))*V(D0)/V(VDD)
Blow0 VREFN VG I = g_lsb*w0*(V(VREFN) - V(VG))*(1 - V(D0)/V(VDD))

* Element D1
Bhigh1 VREFP VG I = g_lsb*w1*(V(VREFP) - V(VG))*V(D1)/V(VDD)
Blow1 VREFN VG I = g_lsb*w1*(V(VREFN) - V(VG))*(1 - V(D1)/V(VDD))

* Element D2
Bhigh2 VREFP VG I = g_lsb*w2*(V(VREFP) - V(VG))*V(D2)/V(VDD)
Blow2 VREFN VG I = g_lsb*w2*(V(VREFN) - V(VG))*(1 - V(D2)/V(VDD))

* Element D3
Bhigh3 VREFP VG I = g_lsb*w3*(V(VREFP) - V(VG))*V(D3)/V(VDD)
Blow3 VREFN VG I = g_lsb*w3*(V(VREFN) - V(VG))*(1 - V(D3)/V(VDD))

* Element D4
Bhigh4 VREFP VG I = g_lsb*w4*(V(VREFP) - V(VG))*V(D4)/V(VDD)
Blow4 VREFN VG I = g_lsb*w4*(V(VREFN) - V(VG))*(1 - V(D4)/V(VDD))

* Element D5
Bhigh5 VREFP VG I = g_lsb*w5*(V(VREFP) - V(VG))*V(D5)/V(VDD)
Blow5 VREFN VG I = g_lsb*w5*(V(VREFN) - V(VG))*(1 - V(D5)/V(VDD))

* Element D6
Bhigh6 VREFP VG I = g_lsb*w6*(V(VREFP) - V(VG))*V(D6)/V(VDD)
Blow6 VREFN VG I = g_lsb*w6*(V(VREFN) - V(VG))*(1 - V(D6)/V(VDD))

* Element D7
Bhigh7 VREFP VG I = g_lsb*w7*(V(VREFP) - V(VG))*V(D7)/V(VDD)
Blow7 VREFN VG I = g_lsb*w7*(V(VREFN) - V(VG))*(1 - V(D7)/V(VDD))

* Element D8, trimmed by word 0
Bhigh8 VREFP VG I = g_lsb*(w8 + s8*((1*V(TM0_0) + 2*V(TM0_1) + 4*V(TM0_2) + 8*V(TM0_3) + 16*V(TM0_4) + 32*V(TM0_5) + 64*V(TM0_6) + 128*V(TM0_7))/V(VDD) - 128))*(V(VREFP) - V(VG))*V(D8)/V(VDD)
Blow8 VREFN VG I = g_lsb*(w8 + s8*((1*V(TM0_0) + 2*V(TM0_1) + 4*V(TM0_2) + 8*V(TM0_3) + 16*V(TM0_4) + 32*V(TM0_5) + 64*V(TM0_6) + 128*V(TM0_7))/V(VDD) - 128))*(V(VREFN) - V(VG))*(1 - V(D8)/V(VDD))

* Element D9, trimmed by word 1
Bhigh9 VREFP VG I = g_lsb*(w9 + s9*((1*V(TM1_0) + 2*V(TM1_1) + 4*V(TM1_2) + 8*V(TM1_3) + 16*V(TM1_4) + 32*V(TM1_5) + 64*V(TM1_6) + 128*V(TM1_7))/V(VDD) - 128))*(V(VREFP) - V(VG))*V(D9)/V(VDD)
Blow9 VREFN VG I = g_lsb*(w9 + s9*((1*V(TM1_0) + 2*V(TM1_1) + 4*V(TM1_2) + 8*V(TM1_3) + 16*V(TM1_4) + 32*V(TM1_5) + 64*V(TM1_6) + 128*V(TM1_7))/V(VDD) - 128))*(V(VREFN) - V(VG))*(1 - V(D9)/V(VDD))

* Element D10, trimmed by word 2
Bhigh10 VREFP VG I = g_lsb*(w10 + s10*((1*V(TM2_0) + 2*V(TM2_1) + 4*V(TM2_2) + 8*V(TM2_3) + 16*V(TM2_4) + 32*V(TM2_5) + 64*V(TM2_6) + 128*V(TM2_7))/V(VDD) - 128))*(V(VREFP) - V(VG))*V(D10)/V(VDD)
Blow10 VREFN VG I = g_lsb*(w10 + s10*((1*V(TM2_0) + 2*V(TM2_1) + 4*V(TM2_2) + 8*V(TM2_3) + 16*V(TM2_4) + 32*V(TM2_5) + 64*V(TM2_6) + 128*V(TM2_7))/V(VDD) - 128))*(V(VREFN) - V(VG))*(1 - V(D10)/V(VDD))

* Ladder bow, drawn from VSS
Bbow VSS VG I = g_lsb*V(VDD)*ladder_bow*4/3969*(1*V(D0) + 2*V(D1) + 4*V(D2) + 8*V(D3) + 16*V(D4) + 32*V(D5))/V(VDD)*(63 - (1*V(D0) + 2*V(D1) + 4*V(D2) + 8*V(D3) + 16*V(D4) + 32*V(D5))/V(VDD))
.ends dac_adc10
