* lna passives: input match, drain tank, output tap and bias decoupling

.subckt lna_passives rfin gate src drain rfout vcas vbias vdd vss

* input: dc block, lg, bias feed
XCDC rfin nin cap_cmim w=80u l=80u
XLG nin gate inductor_q10 l=16.5n
* rbias 10k keeps its noise near 0.1 dB at the gate
XRBIAS gate vbias vss rppd w=0.5u l=19u

* degeneration, sets the 50 ohm real part with m1's ft
XLS src vss inductor_q10 l=0.7n

* drain tank, rl carries about two thirds of the drain conductance
XLD vdd drain inductor_q10 l=4.4n
XRL vdd drain vss rppd w=8u l=6u

* capacitive tap into the 50 ohm load
XC1 drain rfout cap_cmim w=50u l=50u
XC2 rfout vss cap_cmim w=45u l=45u

* cascode gate, dc at vdd, ac ground on chip
XRCAS vdd vcas vss rppd w=0.5u l=19u
XCCAS vcas vss cap_cmim w=115u l=115u

* vbias decoupling
XCBIAS vbias vss cap_cmim w=80u l=80u

* estimated wire loads
XCW1 nin vss cparasitic c=20f
XCW2 rfout vss cparasitic c=30f
.ends lna_passives
