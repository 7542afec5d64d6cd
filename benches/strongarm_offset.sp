strongarm input-referred offset, decision time and idle current

.param vcm={vdd-0.1}
.param rsource=100
.csparam vdd_value={vdd}


.option method=gear reltol=1e-4

* supplies, the stdcells on their own so that vdd carries the comparator alone
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* clock through the logic_io path, rising at 10 ns and 110 ns
Vclk clk_in 0 PULSE(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
Xgate clk_gated clk_in vdd_logic vdd_logic 0 sg13g2_and2_2
Xdrive clk clk_gated vdd_logic 0 sg13g2_buf_4

* sensor nodes
* The first cycle sees the preset step and leaves out at a known level, so
* only the second cycle at 110 ns decides on vtest.
Vcm_a cm_a 0 {vcm}
Vpreset preset_a cm_a PULSE(-20m 0 70n 1n 1n 1 2)
Vtest test_a preset_a DC 0
Ra test_a inp {rsource}
Vcm_b cm_b 0 {vcm}
Rb cm_b inn {rsource}

Xdut inp inn clk out vdd 0 strongarm

* seeds the output latch for the idle reads below; every transient's first cycle overwrites it
.param qseed=0
.ic v(xdut.q)={qseed} v(xdut.qb)={vdd-qseed}

* one stdcell input as the load
Xload load out vdd_logic 0 sg13g2_buf_1

.control
set num_threads=1
save v(out) v(clk) v(xdut.latch_clk) v(xdut.latch_a) v(xdut.latch_b) v(xdut.q) v(xdut.qb) i(vdd)
let failures = 0
let half = vdd_value / 2

* Idle current with the clock held low, in each state of the output latch, at the common
* mode 0.1 V below vdd: a 2 ns run from the operating point, where .ic holds the latch (an
* unheld operating point can settle at its metastable point), read at its end, 8 ns before
* the first clock edge. In the off state logic_io holds clk low for as long as sense_en is
* low, so this is the current that stays. Read 25 ns after a falling edge, the supply
* current still carries the charge flowing into the preamp tail nodes.
let clk_low_current_ua = 0
foreach seed 0 1
  let q_level = $seed * vdd_value
  alterparam qseed = $&q_level
  reset
  tran 0.1n 2n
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

foreach drop 0.1 0.3
  let level = vdd_value - $drop
  alter vcm_a dc = $&level
  alter vcm_b dc = $&level
  echo "common mode $drop V below vdd"

  * binary search on the second cycle, out preset low by the first
  alter @vpreset[pulse] = [ -20m 0 70n 1n 1n 1 2 ]
  let lo = -8m
  let hi = 8m
  repeat 11
    let mid = (lo + hi) / 2
    alter vtest dc = $&mid
    tran 20p 205n
    let vout = -1
    let latch_a = 0
    let latch_b = 0
    meas tran latch_a find v(xdut.latch_a) at=150n
    meas tran latch_b find v(xdut.latch_b) at=150n
    if length(v(out)) > 1
      let vout = v(out)[length(v(out)) - 1]
    end
    set vout_text = "$&vout"
    set split_text = "$&latch_a - $&latch_b"
    setplot const
    destroy all
    let vout = $vout_text
    let split = $split_text
    if vout < 0
      echo "error: transient stopped before the output was read"
      let failures = failures + 1
    end
    if abs(split) < 0.8 * vdd_value
      echo "error: latch undecided at the end of the high phase"
      let failures = failures + 1
    end
    if vout > half
      let hi = mid
    else
      let lo = mid
    end
  end
  let offset = (lo + hi) / 2
  if abs(offset) > 7.9m
    echo "error: offset outside the search range"
    let failures = failures + 1
  end
  let offset_mv = offset * 1e3

  * 0.2 mV past the trip point, rising output
  let overdrive = offset + 0.2m
  alter vtest dc = $&overdrive
  tran 20p 205n
  let t_clk = -1
  let t_latch = -1
  let t_out = -1
  meas tran t_clk when v(clk)=$&half rise=2
  meas tran t_latch when v(xdut.latch_clk)=$&half rise=2
  meas tran t_out when v(out)=$&half rise=1 from=105n
  set clk_text = "$&t_clk"
  set latch_text = "$&t_latch"
  set out_text = "$&t_out"
  setplot const
  destroy all
  if $out_text < 0
    echo "error: no rising output"
    let failures = failures + 1
  end
  let rise_ns = ($out_text - $clk_text) * 1e9
  let rise_latch_ns = ($out_text - $latch_text) * 1e9

  * 0.2 mV short of the trip point, falling output after a high preset
  let underdrive = offset - 0.2m
  alter vtest dc = $&underdrive
  alter @vpreset[pulse] = [ 20m 0 70n 1n 1n 1 2 ]
  tran 20p 205n
  let t_clk = -1
  let t_latch = -1
  let t_out = -1
  meas tran t_clk when v(clk)=$&half rise=2
  meas tran t_latch when v(xdut.latch_clk)=$&half rise=2
  meas tran t_out when v(out)=$&half fall=1 from=105n
  set clk_text = "$&t_clk"
  set latch_text = "$&t_latch"
  set out_text = "$&t_out"
  setplot const
  destroy all
  if $out_text < 0
    echo "error: no falling output"
    let failures = failures + 1
  end
  let fall_ns = ($out_text - $clk_text) * 1e9
  let fall_latch_ns = ($out_text - $latch_text) * 1e9

  let decision_ns = rise_ns
  if fall_ns > rise_ns
    let decision_ns = fall_ns
  end
  let latch_resolve_ns = rise_latch_ns
  if fall_latch_ns > rise_latch_ns
    let latch_resolve_ns = fall_latch_ns
  end
  if failures > 0
    echo "error: $&failures failed checks, no figures"
  else
    if $drop < 0.2
      echo "offset_mv = $&offset_mv"
    else
      echo "offset_low_cm_mv = $&offset_mv"
    end
    echo "decision_ns = $&decision_ns"
    echo "latch_resolve_ns = $&latch_resolve_ns"
    echo "clk_low_current_ua = $&clk_low_current_ua"
  end
end
.endc

.end
