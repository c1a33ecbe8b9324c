* aon_vco top level
.subckt aon_vco VDD VSS IREF VCTRL EN RANGE CLK

XBIAS VDD VSS IREF VCTRL EN RANGE NG NC RA RB SA SB BS ENB bias_mirror
XRING VDD VSS NG NC EN BP BN vco_ring

* restorers park at opposite levels while EN is low
XRP VDD VSS BP BN RA SA ENB VDD CKP level_restorer
XRN VDD VSS BN BP RB SB VSS EN CKN level_restorer

XBUF VDD VSS CKP CKN BS EN CLK output_buffer

* estimated wire loads
* NG and NC run to both cells' tails.
CWCKP CKP VSS 0.5f
CWCKN CKN VSS 0.5f
CWNG NG VSS 2f
CWNC NC VSS 2f
.ends
