dac6 linearity, range and compliance into mb at its real vbias

.csparam iref_value={iref}
.option method=gear reltol=1e-4

* supply and reference
vsupply vdd 0 {vdd}
iiref vdd iref {iref}

* code bits and their complements from the swept code
vcode code 0 0
bc0 c0_s 0 v=vdd*bit0(v(code))
bc1 c1_s 0 v=vdd*bit1(v(code))
bc2 c2_s 0 v=vdd*bit2(v(code))
bc3 c3_s 0 v=vdd*bit3(v(code))
bc4 c4_s 0 v=vdd*bit4(v(code))
bc5 c5_s 0 v=vdd*bit5(v(code))
bcb0 cb0_s 0 v=vdd*(1 - bit0(v(code)))
bcb1 cb1_s 0 v=vdd*(1 - bit1(v(code)))
bcb2 cb2_s 0 v=vdd*(1 - bit2(v(code)))
bcb3 cb3_s 0 v=vdd*(1 - bit3(v(code)))
bcb4 cb4_s 0 v=vdd*(1 - bit4(v(code)))
bcb5 cb5_s 0 v=vdd*(1 - bit5(v(code)))
.func bit0(x) {floor((x + 0.5)/1) - 2*floor((x + 0.5)/2)}
.func bit1(x) {floor((x + 0.5)/2) - 2*floor((x + 0.5)/4)}
.func bit2(x) {floor((x + 0.5)/4) - 2*floor((x + 0.5)/8)}
.func bit3(x) {floor((x + 0.5)/8) - 2*floor((x + 0.5)/16)}
.func bit4(x) {floor((x + 0.5)/16) - 2*floor((x + 0.5)/32)}
.func bit5(x) {floor((x + 0.5)/32) - 2*floor((x + 0.5)/64)}

* 100 ohm drivers, like the stdcell outputs
rc0 c0_s c0 100
rc1 c1_s c1 100
rc2 c2_s c2 100
rc3 c3_s c3 100
rc4 c4_s c4 100
rc5 c5_s c5 100
rcb0 cb0_s cb0 100
rcb1 cb1_s cb1 100
rcb2 cb2_s cb2 100
rcb3 cb3_s cb3 100
rcb4 cb4_s cb4 100
rcb5 cb5_s cb5 100

* sensor held off
vsen sen_s 0 0
rsen sen_s sen 100
vsenb senb_s 0 {vdd}
rsenb senb_s senb 100

* dac into mb, the vbias decoupling, rbias and the sensor's step network
xbias iref vbp vdd 0 bias_ref
xdut c0 c1 c2 c3 c4 c5 cb0 cb1 cb2 cb3 cb4 cb5 vbp dac_out vdd 0 dac6
vmeas dac_out vbias 0
xcore gate src drain vcas vbias gate_a gate_b drain_a drain_b 0 lna_core
xpas rfin gate src drain rfout vcas vbias vdd 0 lna_passives
xsen vbias gate_a gate_b drain_a drain_b node_a node_b iref sen senb 0 vdd vdd 0 gm_sensor

* rf ports terminated
rsource rfin 0 50
rload rfout 0 50

.control
set num_threads=1
let failures = 0
let misses = 0
let i0_ua = 0
let i18_ua = 0
let i63_ua = 0
let lsb = 0
let dnl_max = 0
let inl_max = 0
let step_min_lsb = 0
let vbias_63 = 0
let unit_margin = 0
let switch_margin = 0

* static sweep, one mismatch sample for all codes
save i(vmeas) v(vbias)
+ @n.xdut.xmbase.nsg13_lv_pmos[vds] @n.xdut.xmbase.nsg13_lv_pmos[vdss]
+ @n.xdut.xmu0.nsg13_lv_pmos[vds] @n.xdut.xmu0.nsg13_lv_pmos[vdss]
+ @n.xdut.xmu1.nsg13_lv_pmos[vds] @n.xdut.xmu1.nsg13_lv_pmos[vdss]
+ @n.xdut.xmu2.nsg13_lv_pmos[vds] @n.xdut.xmu2.nsg13_lv_pmos[vdss]
+ @n.xdut.xmu3.nsg13_lv_pmos[vds] @n.xdut.xmu3.nsg13_lv_pmos[vdss]
+ @n.xdut.xmu4.nsg13_lv_pmos[vds] @n.xdut.xmu4.nsg13_lv_pmos[vdss]
+ @n.xdut.xmu5.nsg13_lv_pmos[vds] @n.xdut.xmu5.nsg13_lv_pmos[vdss]
+ @n.xdut.xmo0.nsg13_lv_pmos[vds] @n.xdut.xmo0.nsg13_lv_pmos[vdss]
+ @n.xdut.xmo1.nsg13_lv_pmos[vds] @n.xdut.xmo1.nsg13_lv_pmos[vdss]
+ @n.xdut.xmo2.nsg13_lv_pmos[vds] @n.xdut.xmo2.nsg13_lv_pmos[vdss]
+ @n.xdut.xmo3.nsg13_lv_pmos[vds] @n.xdut.xmo3.nsg13_lv_pmos[vdss]
+ @n.xdut.xmo4.nsg13_lv_pmos[vds] @n.xdut.xmo4.nsg13_lv_pmos[vdss]
+ @n.xdut.xmo5.nsg13_lv_pmos[vds] @n.xdut.xmo5.nsg13_lv_pmos[vdss]
dc vcode 0 63 1
if length(i(vmeas)) <> 64
  echo "error: code sweep stopped early"
  let const.failures = const.failures + 1
else
  let iout = i(vmeas)
  let lsb = (iout[63] - iout[0]) / 63
  if lsb <= 0
    echo "error: dac output does not rise with the code"
    let const.failures = const.failures + 1
    let lsb = 1
  end
  let steps = iout[1,63] - iout[0,62]
  let dnl = steps / lsb - 1
  let inl = (iout - iout[0] - vector(64) * lsb) / lsb
  let const.i0_ua = iout[0] * 1e6
  let const.i18_ua = iout[18] * 1e6
  let const.i63_ua = iout[63] * 1e6
  let const.lsb = lsb
  let const.dnl_max = vecmax(abs(dnl))
  let const.inl_max = vecmax(abs(inl))
  let const.step_min_lsb = vecmin(steps) / lsb
  let const.vbias_63 = v(vbias)[63]

* saturation margin at code 63, psp gives vds and vdss of the pmos as magnitudes
  let unit_margin = vector(7)
  let unit_margin[0] = @n.xdut.xmbase.nsg13_lv_pmos[vds][63] - @n.xdut.xmbase.nsg13_lv_pmos[vdss][63]
  let unit_margin[1] = @n.xdut.xmu0.nsg13_lv_pmos[vds][63] - @n.xdut.xmu0.nsg13_lv_pmos[vdss][63]
  let unit_margin[2] = @n.xdut.xmu1.nsg13_lv_pmos[vds][63] - @n.xdut.xmu1.nsg13_lv_pmos[vdss][63]
  let unit_margin[3] = @n.xdut.xmu2.nsg13_lv_pmos[vds][63] - @n.xdut.xmu2.nsg13_lv_pmos[vdss][63]
  let unit_margin[4] = @n.xdut.xmu3.nsg13_lv_pmos[vds][63] - @n.xdut.xmu3.nsg13_lv_pmos[vdss][63]
  let unit_margin[5] = @n.xdut.xmu4.nsg13_lv_pmos[vds][63] - @n.xdut.xmu4.nsg13_lv_pmos[vdss][63]
  let unit_margin[6] = @n.xdut.xmu5.nsg13_lv_pmos[vds][63] - @n.xdut.xmu5.nsg13_lv_pmos[vdss][63]
  let switch_margin = vector(6)
  let switch_margin[0] = @n.xdut.xmo0.nsg13_lv_pmos[vds][63] - @n.xdut.xmo0.nsg13_lv_pmos[vdss][63]
  let switch_margin[1] = @n.xdut.xmo1.nsg13_lv_pmos[vds][63] - @n.xdut.xmo1.nsg13_lv_pmos[vdss][63]
  let switch_margin[2] = @n.xdut.xmo2.nsg13_lv_pmos[vds][63] - @n.xdut.xmo2.nsg13_lv_pmos[vdss][63]
  let switch_margin[3] = @n.xdut.xmo3.nsg13_lv_pmos[vds][63] - @n.xdut.xmo3.nsg13_lv_pmos[vdss][63]
  let switch_margin[4] = @n.xdut.xmo4.nsg13_lv_pmos[vds][63] - @n.xdut.xmo4.nsg13_lv_pmos[vdss][63]
  let switch_margin[5] = @n.xdut.xmo5.nsg13_lv_pmos[vds][63] - @n.xdut.xmo5.nsg13_lv_pmos[vdss][63]
  let const.unit_margin = vecmin(unit_margin)
  let const.switch_margin = vecmin(switch_margin)
end
setplot const
destroy all

* budgets
if dnl_max > 0.5
  echo "miss: dnl $&dnl_max lsb outside +-0.5 lsb"
  let misses = misses + 1
end
if step_min_lsb <= 0
  echo "miss: not monotonic, smallest step $&step_min_lsb lsb"
  let misses = misses + 1
end
if unit_margin < 0
  echo "miss: a unit source leaves saturation at code 63"
  let misses = misses + 1
end

if failures > 0
  echo "error: $&failures failed measures, figures below are void"
else
  let lsb_ua = lsb * 1e6
  let range_ratio = i63_ua / i0_ua
  let ratio_0_18 = i0_ua / i18_ua
  let ratio_63_18 = i63_ua / i18_ua
  let i18_error_pct = (i18_ua / (6.5e6 * iref_value) - 1) * 100
  echo "dac_i0_ua = $&i0_ua"
  echo "dac_i18_ua = $&i18_ua"
  echo "dac_i63_ua = $&i63_ua"
  echo "dac_lsb_ua = $&lsb_ua"
  echo "dac_dnl_max_lsb = $&dnl_max"
  echo "dac_inl_max_lsb = $&inl_max"
  echo "dac_step_min_lsb = $&step_min_lsb"
  echo "dac_range_ratio = $&range_ratio"
  echo "dac_ratio_0_18 = $&ratio_0_18"
  echo "dac_ratio_63_18 = $&ratio_63_18"
  echo "dac_i18_error_pct = $&i18_error_pct"
  echo "vbias_63_v = $&vbias_63"
  echo "dac_unit_sat_margin_63_v = $&unit_margin"
  echo "dac_switch_sat_margin_63_v = $&switch_margin"
  echo "dac_budget_misses = $&misses"
end
.endc

.end
