.subckt cell a b
X0 a b b b sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=1 l=0.15 m=2
.ends
