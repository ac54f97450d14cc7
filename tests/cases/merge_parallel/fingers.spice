* a made-up flat extraction: a pair of fingers (one drawn the other way round), a finger of
* another width, a shorted dummy in two fingers, two MIM units on one pair of plates and one
* on another, and two wiring capacitors
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.4 pd=3 as=0.9 ps=6 w=2.75 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8_lvt ad=0.2 pd=2 as=0.1 ps=1 w=2.75 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8_lvt ad=0.3 pd=2.5 as=0.3 ps=2.5 w=1.35 l=0.15
X3 vss g vss vss sky130_fd_pr__nfet_01v8 ad=1.0 pd=8 as=0 ps=0 w=1.5 l=0.15
X4 vss g vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0.2 ps=2 w=1.5 l=0.15
X5 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X6 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 b a sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 a vss 1.5f
C1 b g 0.25f
.ends
