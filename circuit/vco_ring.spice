* aon_vco ring: two delay cells, B crossed back into A
.subckt vco_ring VDD VSS VCTRL VREF VCAS TAILA CTLA1 CTLA2 CTLA3 TAILB CTLB1 CTLB2 CTLB3 EN BP BN

XA VDD VSS BN BP AP AN VCTRL VREF VCAS TAILA CTLA1 CTLA2 CTLA3 EN delay_cell
XB VDD VSS AP AN BP BN VCTRL VREF VCAS TAILB CTLB1 CTLB2 CTLB3 VDD delay_cell

* estimated wire loads
* Stage B's outputs also run to both restorers, so they carry twice the wiring of stage A's.
CWAP AP VSS 0.5f
CWAN AN VSS 0.5f
CWBP BP VSS 1f
CWBN BN VSS 1f
.ends
