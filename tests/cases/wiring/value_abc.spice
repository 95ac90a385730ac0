* Wire Rw1 with a value that is not a number
.subckt wiring_garbled VREFP VG VDD VSS
X1 s_msb__a xsw_msb_db VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
X2 s_msb__c xtrim_m_msb VSS sky130_fd_pr__res_xhigh_po_1p41 l=2.0
X3 xtrim_m_msb VG__g VSS sky130_fd_pr__res_xhigh_po_1p41 l=3.0
Rw1 s_msb__a s_msb__c abc
Rw2 VG__g VG 5
.ends
