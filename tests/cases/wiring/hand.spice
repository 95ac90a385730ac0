* Hand-solved element msb: two switch fingers, R_C2, bank 0 and an R_C1 string of two strips
.subckt wiring_hand TM2_0 TM2_1 VREFP VREFN VG VDD VSS
* Element switch: two PMOS fingers, one NMOS finger (off at D = 1)
X1 s_msb__a xsw_msb_db VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 VREFP__p xsw_msb_db__g s_msb__b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X3 s_msb__a xsw_msb_db VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
Rw1 s_msb__a s_msb__c 20
Rw2 s_msb__b s_msb__c 20
Rw3 s_msb__c s_msb__d 30
* R_C2
X4 s_msb__c xtrim_m_msb__m1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.0
* Bank 0: gate and one strip
X5 s_msb__d TM2_0 b_msb_0__e VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 b_msb_0__e xtg_msb_0_tb s_msb__d VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
Rw4 b_msb_0__e b_msb_0__f 40
X7 b_msb_0__f xtrim_m_msb__m2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.46
* Bank 1: gate and one strip
X8 s_msb__d TM2_1 b_msb_1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X9 b_msb_1 xtrim_m_msb__m2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.0
* Trim node and R_C1 string
Rw5 xtrim_m_msb__m1 xtrim_m_msb__m2 50
X10 xtrim_m_msb__m2 net_9_9__j1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.5
Rw6 net_9_9__j1 net_9_9__j2 7
X11 net_9_9__j2 VG__g VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.5
Rw7 VG__g VG 5
* Array and element msb1 on VG, supply wiring
Rw8 VG__g VG__h 100
X12 VG__h array_a VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.0
X13 VG__h s_msb1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=1.0
Rw9 s_msb1 s_msb1__k 10
Rw10 VREFP VREFP__p 3
C1 s_msb__c VSS 1f
.ends
