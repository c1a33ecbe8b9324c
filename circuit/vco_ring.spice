* aon_vco ring: two delay cells, B crossed back into A
.subckt vco_ring VDD VSS NG NC EN BP BN

XA VDD VSS BN BP AP AN NG NC EN delay_cell
XB VDD VSS AP AN BP BN NG NC VDD delay_cell

* estimated wire loads
* Stage B's outputs also run to both restorers, so they carry twice the wiring of stage A's.
CWAP AP VSS 0.5f
CWAN AN VSS 0.5f
CWBP BP VSS 1f
CWBN BN VSS 1f
.ends
