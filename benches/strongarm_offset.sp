strongarm input-referred offset, decision time and idle current

.param vcm={vdd-0.065}
.param rsource=100
.param qseed=0
.csparam vdd_value={vdd}

.option method=gear reltol=1e-4

* supplies, the stdcells and bias_ref on their own so that vdd carries the comparator alone
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vbias vdd_bias 0 {vdd}

* tail bias from the iref diode of bias_ref
Iref vdd_bias iref {iref}
Xbias iref vbp vdd_bias 0 bias_ref

* clock through the logic_io path, one rising edge at 2 ns
Vclk clk_in 0 PULSE(0 {vdd} 2n 0.2n 0.2n 49.8n 100n)
Xgate clk_gated clk_in vdd_logic vdd_logic 0 sg13g2_and2_2
Xdrive clk clk_gated vdd_logic 0 sg13g2_buf_4

* sensor nodes behind the 6 pf input filters of gm_sensor
Vcm_a cm_a 0 {vcm}
Vtest test_a cm_a DC 0
Ra test_a inp {rsource}
XCa inp 0 cap_cmim w=63u l=63u
Vcm_b cm_b 0 {vcm}
Rb cm_b inn {rsource}
XCb inn 0 cap_cmim w=63u l=63u

Vsenb senb 0 0
Xdut inp inn clk out vbp senb vdd 0 strongarm

* The output latch is bistable and an unheld operating point can settle at its metastable
* point, so every run starts from a seeded state.
.ic v(xdut.q)={qseed} v(xdut.qb)={vdd-qseed}

* one stdcell input as the load
Xload load out vdd_logic 0 sg13g2_buf_1

.control
set num_threads=1
save v(out) v(clk) v(xdut.latch_clk) v(xdut.latch_a) v(xdut.latch_b) v(xdut.q) v(xdut.qb) v(iref) i(vdd)
let failures = 0
let half = vdd_value / 2
let decision_ns = 0
let latch_resolve_ns = 0
let vbn_kick_mv = 0

* idle current with the clock low
* Read at the end of a 1.5 ns run in each state of the output latch. logic_io holds clk low
* while sense_en is low, so this is the current that stays after the search.
let clk_low_current_ua = 0
foreach seed 0 1
  let q_level = $seed * vdd_value
  alterparam qseed = $&q_level
  reset
  tran 0.1n 1.5n
  let last = length(time) - 1
  let idle = -i(vdd)[last] * 1e6
  let q_split = abs(v(xdut.q)[last] - v(xdut.qb)[last])
  set idle_text = "$&idle"
  set split_text = "$&q_split"
  setplot const
  destroy all
  if $split_text < vdd_value / 2
    echo "error: output latch unresolved in the idle run"
    let failures = failures + 1
  end
  if $idle_text > clk_low_current_ua
    let clk_low_current_ua = $idle_text
  end
end

foreach drop 0.065 0.165
  let level = vdd_value - $drop
  alterparam vcm = $&level
  echo "common mode $drop V below vdd"

  * binary search, one clock edge a trial
  * A trial whose output leaves its seeded level more than once has glitched.
  alterparam qseed = 0
  let lo = -4m
  let hi = 4m
  repeat 10
    let mid = (lo + hi) / 2
    reset
    alter vtest dc = $&mid
    tran 0.1n 21n
    let last = length(time) - 1
    let vout = v(out)[last]
    let split = v(xdut.latch_a)[last] - v(xdut.latch_b)[last]
    let high = v(out) gt half
    let steps = mean(abs(high[1,last] - high[0,last - 1])) * last
    set vout_text = "$&vout"
    set split_text = "$&split"
    set steps_text = "$&steps"
    setplot const
    destroy all
    if abs($split_text) < 0.8 * vdd_value
      echo "error: latch undecided at 19 ns after the clock"
      let failures = failures + 1
    end
    if $steps_text > 1
      echo "error: output glitch, $steps_text crossings"
      let failures = failures + 1
    end
    if $vout_text > half
      let hi = mid
    else
      let lo = mid
    end
  end
  let offset = (lo + hi) / 2
  if abs(offset) > 3.9m
    echo "error: offset outside the search range"
    let failures = failures + 1
  end
  if $drop < 0.1
    let offset_mv = offset * 1e3
  else
    let offset_low_cm_mv = offset * 1e3
  end

  * 0.2 mV either side of the trip point, output seeded at the other level
  foreach side 1 -1
    let overdrive = offset + $side * 0.2m
    let q_level = (1 - $side) / 2 * vdd_value
    alterparam qseed = $&q_level
    reset
    alter vtest dc = $&overdrive
    tran 0.1n 21n
    let t_clk = -1
    let t_latch = -1
    let t_out = -1
    meas tran t_clk when v(clk)=$&half rise=1
    meas tran t_latch when v(xdut.latch_clk)=$&half rise=1
    meas tran t_out when v(out)=$&half cross=1
    let vbn = v(iref)
    let kick = vecmax(abs(vbn - vbn[0])) * 1e3
    set clk_text = "$&t_clk"
    set latch_text = "$&t_latch"
    set out_text = "$&t_out"
    set kick_text = "$&kick"
    setplot const
    destroy all
    if $out_text < 0
      echo "error: no output edge"
      let failures = failures + 1
    end
    let settle_ns = ($out_text - $clk_text) * 1e9
    let resolve_ns = ($out_text - $latch_text) * 1e9
    if settle_ns > decision_ns
      let decision_ns = settle_ns
    end
    if resolve_ns > latch_resolve_ns
      let latch_resolve_ns = resolve_ns
    end
    if $kick_text > vbn_kick_mv
      let vbn_kick_mv = $kick_text
    end
  end
end

if failures > 0
  echo "error: $&failures failed checks, no figures"
else
  echo "offset_mv = $&offset_mv"
  echo "offset_low_cm_mv = $&offset_low_cm_mv"
  echo "decision_ns = $&decision_ns"
  echo "latch_resolve_ns = $&latch_resolve_ns"
  echo "clk_low_current_ua = $&clk_low_current_ua"
  echo "vbn_kick_mv = $&vbn_kick_mv"
end
.endc

.end
