* ring_core: four ring_cells in a differential ring and eight cap_banks (parent, .included).
* "Fully-Integrated DLL/PLL-Based CMOS Frequency Synthesizers for Wireless Systems", 4.1.4:
* 4-stage differential ring, eight phases incl. quadrature. Each cell is non-inverting
* (out_p follows in_p), so one crossing (cell 3 -> cell 0) closes the ring with an inversion:
* cell k's outputs sit at k*45 deg (n0p 0, n1p 45, n2p 90, n3p 135, n0n 180, ...).
* Cells 0 and 2 carry the four buffers (each node: one buf in_p gate and one buf in_n gate);
* cells 1 and 3 carry matched dummies (the buffer's input NMOS, w=1.5 l=0.15, twice a node).
.subckt ring_core vring vss vi vi_b vp vp_b b0 b1 b2 n0p n0n n1p n1n n2p n2n n3p n3n
XR0 vring vss n3n n3p n0p n0n vi vi_b vp vp_b ring_cell
XR1 vring vss n0p n0n n1p n1n vi vi_b vp vp_b ring_cell
XR2 vring vss n1p n1n n2p n2n vi vi_b vp vp_b ring_cell
XR3 vring vss n2p n2n n3p n3n vi vi_b vp vp_b ring_cell
* band capacitors, one bank per ring node
XB0P n0p vss b0 b1 b2 cap_bank
XB0N n0n vss b0 b1 b2 cap_bank
XB1P n1p vss b0 b1 b2 cap_bank
XB1N n1n vss b0 b1 b2 cap_bank
XB2P n2p vss b0 b1 b2 cap_bank
XB2N n2n vss b0 b1 b2 cap_bank
XB3P n3p vss b0 b1 b2 cap_bank
XB3N n3n vss b0 b1 b2 cap_bank
* dummy buffer inputs on cells 1 and 3 (gate on the node, drain/source/body on vss)
XD1PA vss n1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XD1PB vss n1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XD1NA vss n1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XD1NB vss n1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XD3PA vss n3p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XD3PB vss n3p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XD3NA vss n3n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XD3NB vss n3n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* wire loads: the core is drawn (layout/ring_core.tcl) and simulated from its extraction, which
* brings the real ones (the estimates it replaced: 12 fF on each ring node, 10 fF on vi and
* vi_b, 5 fF on vp and vp_b)
.ends ring_core
