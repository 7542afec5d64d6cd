* lna passives: input match, drain tank, output tap and bias decoupling

.subckt lna_passives rfin gate src drain rfout vcas vbias vdd vss

* input: dc block, lg, bias feed
XCDC rfin nin cap_cmim w=80u l=80u ; 9.6 pf, 11 ohm at 1.5 ghz in series with the 50 ohm source
XLG nin gate inductor_q10 l=16.0n ; with ls, resonates the extracted gate port at 1.5 ghz
XRBIAS gate vbias vss rppd w=0.5u l=19u ; 10k, adds about 0.1 db of noise at the gate

* degeneration, sets the 50 ohm real part with m1's ft
XLS src vss inductor_q10 l=0.7n ; wt x ls sets the 50 ohm input resistance

* drain tank, rl about 40% of the drain conductance
XLD vdd drain inductor_q10 l=4.4n ; tunes the drain node with the tap and m2 drain to 1.5 ghz
XRL vdd drain vss rppd w=8u l=6u ; 195 ohm, about 5.1 of the 13 ms at the drain, the tap load most of the rest

* capacitive tap into the 50 ohm load
XC1 drain rfout cap_cmim w=50u l=50u ; 3.7 pf, tap ratio with xc2 matches 50 ohm at loaded q below 2
XC2 rfout vss cap_cmim w=45u l=45u ; 3.0 pf, see xc1

* cascode gate, dc at vdd, ac ground on chip
XRCAS vdd vcas vss rppd w=0.5u l=19u ; 10k, vcas carries gate leakage only
XCCAS vcas vss cap_cmim w=115u l=115u ; 20 pf, 5 ohm at 1.5 ghz, keeps k above 1 to 10 ghz

* vbias decoupling
XCBIAS vbias vss cap_cmim w=80u l=80u ; 9.6 pf, filters the dac and holds vbias when the sensor powers down

* estimated wire loads
XCW1 nin vss cparasitic c=20f ; route from the pad
XCW2 rfout vss cparasitic c=30f ; route to the output pad
XCW3 gate vss cparasitic c=20f ; lg to the core's gate pin
XCW4 drain vss cparasitic c=30f ; core's drain pin to ld, rl and c1
XCW5 src vss cparasitic c=20f ; core's source pin to ls
.ends lna_passives
