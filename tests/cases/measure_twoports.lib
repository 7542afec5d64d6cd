* two-ports for the measurement tests

* matched 50 ohm pi pad of loss_db
.subckt pi_pad a b params: loss_db=6
.param ratio={pwr(10, loss_db/20)}
rshunt_a a 0 {50*(ratio+1)/(ratio-1)}
rseries a b {50*(ratio*ratio-1)/(2*ratio)}
rshunt_b b 0 {50*(ratio+1)/(ratio-1)}
.ends

* inverting unilateral amplifier, |S21| near 25 ohm x gm (+10 dB), S12 set by rfeedback
.subckt vccs_amp a b
rin a 0 50
gforward b 0 a 0 0.1265
rout b 0 50
cout b 0 0.2p
rfeedback a b 10k
.ends
