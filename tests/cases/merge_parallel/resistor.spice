.subckt cell a b
R0 a b 100
.ends
