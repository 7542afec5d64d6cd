strongarm chopped trip points, decision time, vbp kick and idle current

.param vcm={vdd-0.065}
.param phase=1
.param senb_level=0
.param clock_on=1
.param qseed=0
.csparam vdd_value={vdd}

* search schedule
* A search halves its step from first_step over sar_trials trials down to 3.9 uV and tracks
* the trip with that step over two trials. The first search spans 8 mV either side of zero,
* the later ones a narrower range about an earlier trip.
.param t_first=20n
.param period=400n
.param center=0
.param first_step=4m
.param sar_trials=11
.param track_trials=2
.param t_track={t_first+sar_trials*period}
.param t_final={t_track+track_trials*period}
.param fine_step={first_step/pow(2, sar_trials-1)}
.csparam t_first_value={t_first}
.csparam period_value={period}
.csparam track_value={track_trials}

.option method=gear reltol=1e-4

* supplies, the stdcells and bias_ref on their own so that vdd carries the comparator alone
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vbias vdd_bias 0 {vdd}

* tail bias from the pmos line of bias_ref
Iref vdd_bias iref {iref}
Xbias iref vbp vdd_bias 0 bias_ref

* clock through an and2 and the buf_4 of logic_io, one 50 ns high phase a trial
Vclk clk_in 0 PULSE(0 {vdd*clock_on} {t_first} 0.2n 0.2n 50n {period})

* Breakpoints from 2 ns before each rising edge keep the time step short into the edge.
* A step of tens of ns from the idle phase onto the edge resolved the latch against 16 mV
* at its input at ff_cold_rhigh.
Vpace pace 0 PULSE(0 1 {t_first-2n} 1n 1n 1n {period})
Rpace pace 0 1k
Xgate clk_gated clk_in vdd_logic vdd_logic 0 sg13g2_and2_2
Xdrive clk clk_gated vdd_logic 0 sg13g2_buf_4

* successive approximation on the input difference
* The controller samples out 100 ns after the clock rises. A 10 ns window there moves acc
* by the trial's step, down after a high decision and up after a low one.
Vwindow window 0 PULSE(0 1 {t_first+100n} 2n 2n 8n {period})
Bstep step 0 V={first_step*pow(2, -min(floor((time-t_first+200n)/period), sar_trials-1))*(time < t_final-200n)}
Cacc acc 0 1n
Racc acc 0 1e15
Bacc 0 acc I={-0.1*v(step)*v(window)*tanh((v(out)-vdd/2)/0.05)}

* decision trials
* Two trials follow the tracking at 10 uV either side of the midpoint of the last two inputs,
* the first on the other side of the last decision, which is held from its sample.
Vhold hold_window 0 PULSE(0 1 {t_final-period+100n} 2n 2n 8n)
Chold held 0 1n
Rhold held 0 1e15
Bhold 0 held I={v(hold_window)*(v(out)/vdd-v(held))}
Vfinal final 0 PWL(0 0 {t_final-200n} 0 {t_final-198n} 1)
Voverdrive overdrive 0 PWL(0 10u {t_final+200n} 10u {t_final+202n} -10u)
Bdiff diff 0 V={v(acc)+v(final)*(2*v(held)-1)*(fine_step/2-v(overdrive))}

* sensor load path on each side: supply switches, rsil load, strap and the 6 pf filter
Vcm cm 0 {vcm}
Etop_a top_a cm diff 0 0.5
Etop_b top_b cm diff 0 -0.5
XSWA ta 0 top_a top_a sg13_lv_pmos w=160u l=0.3u ng=32
XRA ta drain_a 0 rsil w=20u l=24u
XLA drain_a inp 0 rsil w=1u l=1u
XCA inp 0 cap_cmim w=63u l=63u
XSWB tb 0 top_b top_b sg13_lv_pmos w=160u l=0.3u ng=32
XRB tb drain_b 0 rsil w=20u l=24u
XLB drain_b inn 0 rsil w=1u l=1u
XCB inn 0 cap_cmim w=63u l=63u

* icmp switch, held on, steered to node a in phase 1 and to node b in phase 2
.model steer sw vt=0.5 vh=0.1 ron=1m roff=1e12
Vphase_a steer_a 0 {2-phase}
Vphase_b steer_b 0 {phase-1}
Sa icmp_drain drain_a steer_a 0 steer
Sb icmp_drain drain_b steer_b 0 steer
XSWC icmp_drain 0 icmp_source vdd sg13_lv_pmos w=104u l=0.13u ng=26

Vsenb senb 0 {senb_level}
Xdut inp inn clk out vbp senb vdd 0 strongarm

* The output latch is bistable and an unheld operating point can settle at its metastable
* point, so every run starts from a seeded state.
.ic v(xdut.q)={qseed} v(xdut.qb)={vdd-qseed} v(acc)={center} v(held)=0

* one stdcell input as the load
Xload load out vdd_logic 0 sg13g2_buf_1

.control
set num_threads=1
save v(out) v(clk) v(xdut.latch_a) v(xdut.latch_b) v(xdut.q) v(xdut.qb) v(diff) v(vbp) i(vdd)
let failures = 0
let half = vdd_value / 2
let metastable_events = 0
let decision_10uv_ns = 0
let vbp_kick_mv = 0

* idle current with sense_enb high and the clock held low
alterparam senb_level = $&vdd_value
alterparam clock_on = 0
let clk_low_current_ua = 0
foreach seed 0 1
  let q_level = $seed * vdd_value
  alterparam qseed = $&q_level
  reset
  tran 0.5n 10n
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
alterparam senb_level = 0
alterparam clock_on = 1
alterparam qseed = 0

let full_step = 4m
let phase1_trip = 0
foreach drop 0.065 0.165
  let level = vdd_value - $drop
  alterparam vcm = $&level
  foreach side 1 2
    alterparam phase = $side
    let final_count = 2 * (2 - $side)
    let center_value = phase1_trip
    let narrow_step = 31.25u
    let narrow_count = 4
    if $side eq 1
      let narrow_step = 250u
      let narrow_count = 7
    end
    let wide = 0
    if $side eq 1
      if $drop < 0.1
        let wide = 1
      end
    end
    let searching = 1
    while searching > 0
      if wide > 0
        let center_value = 0
        let step_value = full_step
        let sar_count = 11
      else
        let step_value = narrow_step
        let sar_count = narrow_count
      end
      let last_trial = sar_count + track_value + final_count - 1
      let t_stop = t_first_value + (last_trial + 1) * period_value
      alterparam center = $&center_value
      alterparam first_step = $&step_value
      alterparam sar_trials = $&sar_count
      reset
      tran 0.5n $&t_stop 0 50n

      * every trial: latch decided before the reset, valid out at the sample, one edge at most
      let n = length(time)
      let high = v(out) gt half
      let edges = abs(high[1,n - 1] - high[0,n - 2])
      let edge_time = time[1,n - 1]
      let errors = 0
      let events = 0
      let trip = 0
      let trial = 0
      while trial <= last_trial
        let t_rise = t_first_value + trial * period_value
        let t_reset = t_rise + 49n
        let t_sample = t_rise + 100n
        let t_input = t_rise + 40n
        meas tran split_a find v(xdut.latch_a) at=$&t_reset
        meas tran split_b find v(xdut.latch_b) at=$&t_reset
        meas tran sampled find v(out) at=$&t_sample
        meas tran input find v(diff) at=$&t_input
        let in_trial = (edge_time gt t_rise) * (edge_time lt t_rise + period_value)
        let crossings = mean(edges * in_trial) * (n - 1)
        if crossings > 1.5
          echo "error: output glitch in trial $&trial, $&crossings crossings"
          let errors = errors + 1
        end
        if abs(split_a - split_b) < half
          let events = events + 1
        else
          if abs(sampled - half) < 0.4 * vdd_value
            let events = events + 1
          end
        end
        if trial >= sar_count
          if trial < sar_count + track_value
            let trip = trip + input / track_value
          end
        end
        let trial = trial + 1
      end
      let in_range = abs(trip - center_value) lt 0.98 * 2 * step_value

      * clock rise to out at 10 uV, rising after a low decision and falling after a high one
      let slowest = 0
      if in_range > 0
        let trial = sar_count + track_value
        while trial <= last_trial
          let t_rise = t_first_value + trial * period_value
          let in_trial = (edge_time gt t_rise) * (edge_time lt t_rise + period_value)
          let crossings = mean(edges * in_trial) * (n - 1)
          if crossings < 0.5
            echo "error: no output edge in trial $&trial at 10 uV"
            let errors = errors + 1
          else
            meas tran t_clk when v(clk)=$&half rise=1 td=$&t_rise
            meas tran t_out when v(out)=$&half cross=1 td=$&t_rise
            let settle_ns = (t_out - t_clk) * 1e9
            if settle_ns > slowest
              let slowest = settle_ns
            end
          end
          let trial = trial + 1
        end
      end

      * vbp kick from the first trial on
      meas tran vbp_start find v(vbp) at=$&t_first_value
      let after = time ge t_first_value
      let kick = vecmax(abs(v(vbp) - vbp_start) * after) * 1e3

      set errors_text = "$&errors"
      set events_text = "$&events"
      set slowest_text = "$&slowest"
      set kick_text = "$&kick"
      set trip_text = "$&trip"
      set range_text = "$&in_range"
      setplot const
      destroy all
      let failures = failures + $errors_text
      let metastable_events = metastable_events + $events_text
      if $slowest_text > decision_10uv_ns
        let decision_10uv_ns = $slowest_text
      end
      if $kick_text > vbp_kick_mv
        let vbp_kick_mv = $kick_text
      end
      let trip_mv = $trip_text * 1e3
      let searching = 0
      if $range_text < 1
        if wide > 0
          echo "error: trip outside the search range, $&trip_mv mV"
          let failures = failures + 1
        else
          echo "trip beyond the narrow range, searching the full range"
          let wide = 1
          let searching = 1
        end
      end
    end
    echo "trip in phase $side, $drop V below vdd: $&trip_mv mV"
    if $side eq 1
      let phase1_trip = $trip_text
    end
    if $drop < 0.1
      if $side eq 1
        let offset_phase1_mv = trip_mv
      else
        let offset_phase2_mv = trip_mv
      end
    else
      if $side eq 1
        let offset_phase1_low_cm_mv = trip_mv
      else
        let offset_phase2_low_cm_mv = trip_mv
      end
    end
  end
end

if failures > 0
  echo "error: $&failures failed checks, no figures"
else
  let offset_mv = (offset_phase1_mv - offset_phase2_mv) / 2
  let offset_low_cm_mv = (offset_phase1_low_cm_mv - offset_phase2_low_cm_mv) / 2
  echo "offset_phase1_mv = $&offset_phase1_mv"
  echo "offset_phase2_mv = $&offset_phase2_mv"
  echo "offset_phase1_low_cm_mv = $&offset_phase1_low_cm_mv"
  echo "offset_phase2_low_cm_mv = $&offset_phase2_low_cm_mv"
  echo "offset_mv = $&offset_mv"
  echo "offset_low_cm_mv = $&offset_low_cm_mv"
  echo "decision_10uv_ns = $&decision_10uv_ns"
  echo "metastable_events = $&metastable_events"
  echo "clk_low_current_ua = $&clk_low_current_ua"
  echo "vbp_kick_mv = $&vbp_kick_mv"
end
.endc

.end
