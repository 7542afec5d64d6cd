gm sensor transfer, headroom and power-down

.include circuits/narrowgm.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.option method=gear reltol=1e-4

.param code=32 sense=1
.param b0={floor(code/1)%2} b1={floor(code/2)%2} b2={floor(code/4)%2}
.param b3={floor(code/8)%2} b4={floor(code/16)%2} b5={floor(code/32)%2}

* supply and reference
vsupply vdd 0 {vdd}
iiref vdd iref {iref}

* code lines and enable through 100 ohm, like a stdcell driver
vc0 c0_s 0 {b0*vdd}
vc1 c1_s 0 {b1*vdd}
vc2 c2_s 0 {b2*vdd}
vc3 c3_s 0 {b3*vdd}
vc4 c4_s 0 {b4*vdd}
vc5 c5_s 0 {b5*vdd}
rc0 c0_s c0 100
rc1 c1_s c1 100
rc2 c2_s c2 100
rc3 c3_s c3 100
rc4 c4_s c4 100
rc5 c5_s c5 100
vsen sen_s 0 {sense*vdd}
rsen sen_s sen 100

* clock held low
vclk clk_s 0 0
rclk clk_s clk 100

* rf ports in 50 ohm
rin rfin 0 50
rout rfout 0 50

xdut rfin rfout vdd 0 iref c0 c1 c2 c3 c4 c5 sen clk cmp narrowgm
ccmp cmp 0 5f

* The output latch holds while clk is low. Steer the operating points off its metastable state, which
* would draw crowbar current in the power-down figure.
.nodeset v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.qb)={vdd}

.control
set num_threads=1
set failed = 0

* code range ends
alterparam sense = 1
alterparam code = 0
reset
op
let diff = v(xdut.node_a) - v(xdut.node_b)
set diff_text = "$&diff"
setplot const
let diff_low = $diff_text

alterparam code = 63
reset
op
let diff = v(xdut.node_a) - v(xdut.node_b)
set diff_text = "$&diff"
setplot const
let diff_high = $diff_text

if diff_low > 0
  echo "error: node a is above node b at code 0, no crossing"
  set failed = 1
end
if diff_high <= 0
  echo "error: node a stays below node b at code 63, no crossing"
  set failed = 1
end

* bisection for the first code with node a above node b
let low = 0
let high = 63
let diff_below = diff_low
if $failed = 0
  while high - low > 1
    let middle = floor((low + high) / 2)
    alterparam code = $&middle
    reset
    op
    let diff = v(xdut.node_a) - v(xdut.node_b)
    set diff_text = "$&diff"
    setplot const
    let diff_middle = $diff_text
    if diff_middle > 0
      let high = middle
    else
      let low = middle
      let diff_below = diff_middle
    end
  end
end
let trimmed = high
if trimmed >= 63
  echo "error: trim ends on code 63"
  set failed = 1
end
if trimmed <= 1
  echo "error: trim ends at the bottom of the code range"
  set failed = 1
end

if $failed = 0
  * figures at the trimmed code
  set diff_below_text = "$&diff_below"
  alterparam code = $&trimmed
  reset
  op
  let diff = v(xdut.node_a) - v(xdut.node_b)
  let diff_below = $diff_below_text
  let mv_per_lsb = (diff - diff_below) * 1e3

  let worst_ma = 10
  let worst_mb = 10
  let worst_mac = 10
  let worst_mbc = 10
  foreach index 1 2 3 4 5 6 7 8
    let margin = @n.xdut.xcore.xma_{$index}.nsg13_lv_nmos[vds] - @n.xdut.xcore.xma_{$index}.nsg13_lv_nmos[vdss]
    if margin < worst_ma
      let worst_ma = margin
    end
    let margin = @n.xdut.xcore.xmb_{$index}.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmb_{$index}.nsg13_lv_nmos[vdss]
    if margin < worst_mb
      let worst_mb = margin
    end
    let margin = @n.xdut.xcore.xmac_{$index}.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmac_{$index}.nsg13_lv_nmos[vdss]
    if margin < worst_mac
      let worst_mac = margin
    end
    let margin = @n.xdut.xcore.xmbc_{$index}.nsg13_lv_nmos[vds] - @n.xdut.xcore.xmbc_{$index}.nsg13_lv_nmos[vdss]
    if margin < worst_mbc
      let worst_mbc = margin
    end
  end

  let offset_a = abs(v(xdut.xcore.da) - v(xdut.xcore.d1))
  let offset_b = abs(v(xdut.xcore.db) - v(xdut.xcore.d1))
  let drain_offset_mv = offset_a * 1e3
  if offset_b > offset_a
    let drain_offset_mv = offset_b * 1e3
  end

  let istep_source = @n.xdut.xsen.xmps.nsg13_lv_pmos[ids]
  let istep_sink = @n.xdut.xsen.xmnk.nsg13_lv_nmos[ids]
  let istep = (istep_source + istep_sink) / 2
  let icmp = @n.xdut.xsen.xmni.nsg13_lv_nmos[ids]
  let istep_ua = istep * 1e6
  let istep_source_ua = istep_source * 1e6
  let istep_sink_ua = istep_sink * 1e6
  let icmp_ua = icmp * 1e6
  let icmp_over_istep = icmp / istep
  let step_mv = (v(xdut.gate_b) - v(xdut.gate_a)) * 1e3
  let node_a_v = v(xdut.node_a)
  let node_b_v = v(xdut.node_b)
  let vbias_on = v(xdut.vbias)
  set vbias_text = "$&vbias_on"

  echo "trimmed_code = $&trimmed"
  echo "node_a_v = $&node_a_v"
  echo "node_b_v = $&node_b_v"
  echo "vds_minus_vdsat_ma_v = $&worst_ma"
  echo "vds_minus_vdsat_mb_v = $&worst_mb"
  echo "vds_minus_vdsat_mac_v = $&worst_mac"
  echo "vds_minus_vdsat_mbc_v = $&worst_mbc"
  echo "replica_drain_offset_mv = $&drain_offset_mv"
  echo "istep_ua = $&istep_ua"
  echo "istep_source_ua = $&istep_source_ua"
  echo "istep_sink_ua = $&istep_sink_ua"
  echo "icmp_ua = $&icmp_ua"
  echo "icmp_over_istep = $&icmp_over_istep"
  echo "step_mv = $&step_mv"
  echo "mv_per_lsb = $&mv_per_lsb"

  * headroom at the top of the code range
  alterparam code = 63
  reset
  op
  let worst = 10
  foreach index 1 2 3 4 5 6 7 8
    foreach group xma xmb xmac xmbc
      let margin = @n.xdut.xcore.{$group}_{$index}.nsg13_lv_nmos[vds] - @n.xdut.xcore.{$group}_{$index}.nsg13_lv_nmos[vdss]
      if margin < worst
        let worst = margin
      end
    end
  end
  let node_a_63_v = v(xdut.node_a)
  echo "vds_minus_vdsat_min_63_v = $&worst"
  echo "node_a_63_v = $&node_a_63_v"

  * sensor powered down at the trimmed code
  * Only pmos sources and n-wells of xsen sit on vdd. Their currents are read at the end of a
  * short transient, whose operating point holds the comparator latch through .ic. The
  * comparator's own share is measured by strongarm_offset with a supply of its own.
  alterparam code = $&trimmed
  alterparam sense = 0
  reset
  save all
  foreach index 1 2 3 4 5 6 7 8
    foreach device xsta xstb
      save @n.xdut.xsen.{$device}_{$index}.nsg13_lv_pmos[ise] @n.xdut.xsen.{$device}_{$index}.nsg13_lv_pmos[ibe]
    end
  end
  foreach device xmpr_1 xmpr_2 xmps xmpk xpur xswc
    save @n.xdut.xsen.{$device}.nsg13_lv_pmos[ise] @n.xdut.xsen.{$device}.nsg13_lv_pmos[ibe]
  end
  tran 1n 100n
  let last = length(time) - 1
  let vbias_on = $vbias_text
  let vbias_step_mv = abs(v(xdut.vbias)[$&last] - vbias_on) * 1e3

  * psp reports pmos terminal currents with the nmos sign
  let sensor_current = 0
  foreach index 1 2 3 4 5 6 7 8
    foreach device xsta xstb
      let sensor_current = sensor_current - @n.xdut.xsen.{$device}_{$index}.nsg13_lv_pmos[ise][$&last] - @n.xdut.xsen.{$device}_{$index}.nsg13_lv_pmos[ibe][$&last]
    end
  end
  foreach device xmpr_1 xmpr_2 xmps xmpk xpur
    let sensor_current = sensor_current - @n.xdut.xsen.{$device}.nsg13_lv_pmos[ise][$&last] - @n.xdut.xsen.{$device}.nsg13_lv_pmos[ibe][$&last]
  end
  let sensor_current = sensor_current - @n.xdut.xsen.xswc.nsg13_lv_pmos[ibe][$&last]
  let latch_split = abs(v(xdut.xcmp.q)[$&last] - v(xdut.xcmp.qb)[$&last])
  if latch_split < v(vdd)[$&last] / 2
    echo "error: comparator output latch unresolved when off"
  end
  let sensor_off_ua = sensor_current * 1e6
  echo "sensor_off_ua = $&sensor_off_ua"
  echo "vbias_step_mv = $&vbias_step_mv"
end
.endc

.end
