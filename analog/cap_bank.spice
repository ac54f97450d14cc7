* cap_bank: 3-bit binary band capacitor on one ring node (one bank per ring node, 8 in the ring).
* Band code b2 b1 b0; b = 1 (vdd) switches that capacitor in; code 000 = band 0 = fastest.
* Unit MIM (cap_mim_m3_1, about 2 fF/um^2) sized from the tuning table (benches/vco.sp): each
* band spans about 4 : 1 (the TG's tuning range over vint 0.5 .. 1.3 V), so the bank only has to
* move band 7's bottom below 360 MHz at ff -40 C; a larger bank costs band 0's top at ss (its
* off-state parasitics load every node). wu = 2.0 (8 fF a unit, 56 fF a node in band 7), vco
* bench: band 7 / band 0 at vint 0.5 V: 260 / 361 MHz ff -40 C; band 0 top 926 MHz ss 125 C.
* Switches: NMOS to vss, 0.5 um a unit (about 3 kohm a unit: R*C about 25 ps, small against the
* 1.25 ns period at 800 MHz), so every bit has the same R*C and little off-state junction.
.subckt cap_bank node vss b0 b1 b2
.param wu=2.0
* bit 0: 1 x unit
XC0 node bt0 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu}
XS0 bt0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* bit 1: 2 x unit (two unit cells, exact ratio)
XC1a node bt1 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu}
XC1b node bt1 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu}
XS1 bt1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2: 4 x unit (four unit cells)
XC2a node bt2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu}
XC2b node bt2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu}
XC2c node bt2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu}
XC2d node bt2 sky130_fd_pr__cap_mim_m3_1 w={wu} l={wu}
XS2 bt2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire loads: the bank is drawn (layout/cap_bank.tcl); its extraction brings them (the
* 0.3 / 0.6 / 1.2 fF estimates on the bottom plates left with the drawing)
.ends cap_bank
