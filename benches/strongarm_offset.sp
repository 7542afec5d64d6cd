strongarm input-referred offset and decision time

.param vcm={vdd-0.3}
.param rsrc_a=100
.param rsrc_b=100
.param vpreset=20m

.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* clock, rising at 10 ns and 110 ns
Vclk clk_src 0 PULSE(0 {vdd} 10n 0.5n 0.5n 49.5n 100n)
Rclk clk_src clk 50

* sensor nodes, node a carries the test step
Vcm_a cm_a 0 {vcm}
Vpreset preset_a cm_a PULSE({-vpreset} 0 70n 1n 1n 1 2)
Vtest test_a preset_a DC 0
Ra test_a inp {rsrc_a}
Vcm_b cm_b 0 {vcm}
Rb cm_b inn {rsrc_b}

Xdut inp inn clk out vdd 0 strongarm

* one stdcell input as the load
Xload load out vdd 0 sg13g2_inv_1

.control
set num_threads=1

* binary search on the cycle at 110 ns, out preset low by the first cycle
let lo = -8m
let hi = 8m
repeat 9
  let mid = (lo + hi) / 2
  alter vtest dc = $&mid
  tran 20p 209n
  meas tran vout find v(out) at=205n
  meas tran vsup find v(vdd) at=205n
  set decided_high = 0
  if vout > vsup / 2
    set decided_high = 1
  end
  setplot const
  if $decided_high = 1
    let hi = mid
  else
    let lo = mid
  end
end
let offset = (lo + hi) / 2
let offset_mv = offset * 1e3
if abs(offset) > 7.9m
  echo "error: offset outside the search range"
end
echo "offset_mv = $&offset_mv"

* decision time for 0.2 mV past the trip point, both directions
let vover = offset + 0.2m
alter vtest dc = $&vover
tran 20p 209n
let half = v(vdd)[0] / 2
meas tran t_clk when v(clk)=$&half rise=2
meas tran t_rise when v(out)=$&half rise=1 from=105n
let rise_ns = (t_rise - t_clk) * 1e9
set rise_text = "$&rise_ns"
setplot const

let vunder = offset - 0.2m
alter vtest dc = $&vunder
alter @vpreset[pulse] = [ 20m 0 70n 1n 1n 1 2 ]
tran 20p 209n
let half = v(vdd)[0] / 2
meas tran t_clk when v(clk)=$&half rise=2
meas tran t_fall when v(out)=$&half fall=1 from=105n
meas tran idd_low avg i(vdd) from=185n to=205n
let fall_ns = (t_fall - t_clk) * 1e9
let rise_ns = $rise_text
let decision_ns = rise_ns
if fall_ns > rise_ns
  let decision_ns = fall_ns
end
let current_ua = -idd_low * 1e6
echo "decision_rise_ns = $&rise_ns"
echo "decision_fall_ns = $&fall_ns"
echo "decision_ns = $&decision_ns"
echo "clk_low_current_ua = $&current_ua"
.endc

.end
