* aon_vco top level
.subckt aon_vco VDD VSS IREF VCTRL EN RANGE CLK

XBIAS VDD VSS IREF EN RANGE ENB VREF VCAS TAILA CTLA1 CTLA2 CTLA3 TAILB CTLB1 CTLB2 CTLB3 RA RB SA SB BS bias_mirror
XRING VDD VSS VCTRL VREF VCAS TAILA CTLA1 CTLA2 CTLA3 TAILB CTLB1 CTLB2 CTLB3 EN BP BN vco_ring

* restorers park at opposite levels while EN is low
XRP VDD VSS BP BN RA SA ENB VDD CKP level_restorer
XRN VDD VSS BN BP RB SB VSS EN CKN level_restorer

XBUF VDD VSS CKP CKN BS EN CLK output_buffer

* estimated wire loads
CWCKP CKP VSS 0.5f
CWCKN CKN VSS 0.5f
CWVREF VREF VSS 2f
CWVCAS VCAS VSS 2f
.ends
