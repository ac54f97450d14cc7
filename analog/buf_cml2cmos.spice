* buf_cml2cmos: ring-node pair (0 .. vring swing) -> 1.8 V CMOS, one per output phase.
* DCVS level shifter (NMOS inputs from opposite ring nodes, cross-coupled PMOS to vdd),
* then three inverters to 20 fF. out follows in_p. en = 0: the footer cuts the shifter's
* current, both shifter nodes are pulled to vdd, so out is low and nothing toggles.
* vring: kept in the port list (blocks.md); this DCVS form draws nothing from it.
.subckt buf_cml2cmos vdd vss vring in_p in_n en out
* input pair: small, it is the ring's load (matched by dummies on cells 1 and 3)
XMI1 x1 in_p ft vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMI2 x2 in_n ft vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
* footer: en gate, wide so it adds little resistance
XMF ft en vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled PMOS: weak, the NMOS pair must win from a 1.45 V gate drive
XML1 x1 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XML2 x2 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
* disable pull-ups: en = 0 parks x1 = x2 = vdd
XMU1 x1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU2 x2 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* first inverters on both shifter nodes (the x2 one is a dummy for equal load); threshold set
* low (N 1.5 : P 0.6) to meet the slow PMOS-pulled rise of x1: duty 57% -> 52% at tt
XA1N y1 x1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XA1P y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
XA2N y2 x2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
XA2P y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
* second and third inverters: taper x3 to the 20 fF load
XB1N z1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
XB1P z1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.46 as=0.46 pd=3.78 ps=3.78
XC1N out z1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1P out z1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wire load estimate
Cwx1 x1 vss 1f
Cwx2 x2 vss 1f
Cwz z1 vss 1f
.ends buf_cml2cmos
