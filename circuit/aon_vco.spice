* aon_vco top level
.subckt aon_vco VDD VSS IREF VCTRL EN RANGE CLK

XBIAS VDD VSS IREF VCTRL EN RANGE NG NC RA RB SA SB BS ENI ENB bias_mirror
XRING VDD VSS NG NC ENI BP BN vco_ring

* restorers park at opposite levels while EN is low; every block takes EN from the bias block's pin input
XRP VDD VSS BP BN RA SA ENB VDD CKP level_restorer
XRN VDD VSS BN BP RB SB VSS ENI CKN level_restorer

XBUF VDD VSS CKP CKN BS ENI CLK output_buffer

* estimated wire loads
* NG and NC run to both cells' tails.
CWCKP CKP VSS 0.5f
CWCKN CKN VSS 0.5f
CWNG NG VSS 2f
CWNC NC VSS 2f
.ends
