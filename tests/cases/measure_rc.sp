rc divider with op, ac, noise and tran
vs src 0 dc 0.6 ac 1 sin(0.6 0.3 1.5e9)
rs src in 50
rseries in out 100
rload out 0 50
cload out 0 1p
.op
.ac dec 5 1e8 1e10
.noise v(out) vs dec 5 1e8 1e10
.tran 10p 2n
.end
