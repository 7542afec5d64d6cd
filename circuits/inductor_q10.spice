* lumped inductor, q of 10 at 1.5 GHz

.subckt inductor_q10 a b l=1n
L1 a mid {l}
* series loss fixed at the 1.5 GHz value
R1 mid b r={2*3.14159265*1.5e9*l/10}
.ends inductor_q10
