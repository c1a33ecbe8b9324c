* Wiring of the drawn delay cell, for decks that simulate its schematic among drawn blocks
* LVS refuses capacitors in the cell's schematic, so these sit on the ring's nets from outside,
* through the hierarchical node names of XDUT (aon_vco). Values in fF, typed from
* build/extracted/delay_cell.spice as `signoff extract signoff/delay_cell.toml delay_cell` writes
* it from layout/delay_cell.tcl; a net's capacitances to VDD and VSS are summed, and couplings
* under 0.1 fF are left out. Redo them whenever the cell's layout changes.

* cell A: INP on BN, INN on BP, OUTP on AP, OUTN on AN
CWAOUTP xdut.xring.ap 0 3.70f
CWAOUTN xdut.xring.an 0 3.70f
CWAOUT xdut.xring.ap xdut.xring.an 0.95f
CWAINP xdut.bn 0 1.23f
CWAINN xdut.bp 0 0.81f
CWAINPOUTN xdut.bn xdut.xring.an 0.22f
CWAINNOUTP xdut.bp xdut.xring.ap 0.17f
CWAINPT xdut.bn xdut.xring.xa.tail 0.26f
CWAINNT xdut.bp xdut.xring.xa.tail 0.17f
CWATAIL xdut.xring.xa.tail 0 2.92f
CWAMID xdut.xring.xa.mid 0 0.55f
CWAMIDT xdut.xring.xa.mid xdut.xring.xa.tail 0.27f
CWAMIDNG xdut.xring.xa.mid xdut.ng 0.40f
CWANCT xdut.nc xdut.xring.xa.tail 0.18f
CWANG xdut.ng 0 1.30f
CWANC xdut.nc 0 0.62f

* cell B: INP on AP, INN on AN, OUTP on BP, OUTN on BN
CWBOUTP xdut.bp 0 3.70f
CWBOUTN xdut.bn 0 3.70f
CWBOUT xdut.bp xdut.bn 0.95f
CWBINP xdut.xring.ap 0 1.23f
CWBINN xdut.xring.an 0 0.81f
CWBINPOUTN xdut.xring.ap xdut.bn 0.22f
CWBINNOUTP xdut.xring.an xdut.bp 0.17f
CWBINPT xdut.xring.ap xdut.xring.xb.tail 0.26f
CWBINNT xdut.xring.an xdut.xring.xb.tail 0.17f
CWBTAIL xdut.xring.xb.tail 0 2.92f
CWBMID xdut.xring.xb.mid 0 0.55f
CWBMIDT xdut.xring.xb.mid xdut.xring.xb.tail 0.27f
CWBMIDNG xdut.xring.xb.mid xdut.ng 0.40f
CWBNCT xdut.nc xdut.xring.xb.tail 0.18f
CWBNG xdut.ng 0 1.30f
CWBNC xdut.nc 0 0.62f
