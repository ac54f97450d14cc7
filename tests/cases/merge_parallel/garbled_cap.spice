.subckt cell a b
C0 a b lots
.ends
