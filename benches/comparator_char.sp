comparator_char: trim dac transfer, half-lsb cell, calibration, current, wake and rail step
.csparam rail = {vdd}

* every stimulus is a piecewise-linear wave that the control section writes before each run

* rail, and the comparator on its own supply branch for its current
vrail vdd 0 pwl(0 {vdd} 1 {vdd})
vsupply vdd vdd_comp 0
vvddd vddd 0 {vddd}

* bias and reference, woken at the start of every run and then left on
* reference_stand_in = 1 replaces the bandgap by its settled output behind the same 7 Mohm and
* 3 pF; the bandgap's npn13G2 can stall the time step when the comparator switches
.param reference_stand_in = 0
xbias vdd 0 pd_ref vbg vbp vbpc vbn vbnc bias_ok rail_ok vddd logic_off bias
.if (reference_stand_in == 0)
xbandgap vdd 0 pd_ref fast_ref vbp vbpc vbn vbnc vbg vref vref_ok bandgap
.else
vbg vbg 0 1.0216
vvref_raw vref_raw 0 0.4005
rvref vref_raw vref 7meg
cvref vref 0 3p
.endif
vpd_ref pd_ref 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
vfast_start fast_start 0 pwl(0 0 2u 0 2.01u {vdd} 60u {vdd} 60.01u 0)

* the reference's fast-settle follows the comparator's fast as well, as it does in the monitor
bfast_ref fast_ref 0 v = max(v(fast_start), v(vdd) * v(fast_bit))

* comparator controls as 0 or 1, raised to the rail, through 1k with 10 ns edges
vcontrol_pd pd_bit 0 pwl(0 0 1 0)
vcontrol_fast fast_bit 0 pwl(0 0 1 0)
vcontrol_short short_bit 0 pwl(0 0 1 0)
vcontrol_t5 t5_bit 0 pwl(0 0 1 0)
vcontrol_t4 t4_bit 0 pwl(0 0 1 0)
vcontrol_t3 t3_bit 0 pwl(0 0 1 0)
vcontrol_t2 t2_bit 0 pwl(0 0 1 0)
vcontrol_t1 t1_bit 0 pwl(0 0 1 0)
vcontrol_t0 t0_bit 0 pwl(0 0 1 0)
bpd pd_s 0 v = v(vdd) * v(pd_bit)
bfast fast_s 0 v = v(vdd) * v(fast_bit)
bshort short_s 0 v = v(vdd) * v(short_bit)
bt5 t5_s 0 v = v(vdd) * v(t5_bit)
bt4 t4_s 0 v = v(vdd) * v(t4_bit)
bt3 t3_s 0 v = v(vdd) * v(t3_bit)
bt2 t2_s 0 v = v(vdd) * v(t2_bit)
bt1 t1_s 0 v = v(vdd) * v(t1_bit)
bt0 t0_s 0 v = v(vdd) * v(t0_bit)
rpd pd_s pd 1k
rfast fast_s fast 1k
rshort short_s short 1k
rt5 t5_s t5 1k
rt4 t4_s t4 1k
rt3 t3_s t3 1k
rt2 t2_s t2 1k
rt1 t1_s t1 1k
rt0 t0_s t0 1k
cpd pd 0 10p
cfast fast 0 10p
cshort short 0 10p
ct5 t5 0 10p
ct4 t4 0 10p
ct3 t3 0 10p
ct2 t2 0 10p
ct1 t1 0 10p
ct0 t0 0 10p

* divider tap behind its 450k and the string's capacitance
vtap tap_s 0 pwl(0 0.37 1 0.37)
rtap tap_s inp 450k
ctap inp 0 50f

xcomp inp vref out vdd_comp 0 pd short fast t5 t4 t3 t2 t1 t0 vbp vbpc vbn vbnc comparator

* loads: the driver's gate, the down-shifter's gate and wire
xload_driver out load_driver vdd 0 load_inverter
xload_shifter out load_shifter vdd 0 load_inverter
cwire out 0 30f

.subckt load_inverter a y vdd vss
xn y a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends load_inverter

* the kit's compiled models have no Newton limiting: a charge tolerance below the swing of the
* small nodes and a 40 ns step keep a fast edge from throwing an iterate off, and a 1 Tohm shunt
* on every node lets the npn13G2 converge
.options chgtol=1e-16 rshunt=1e12

.control
setplot new
set store = $curplot
let failed = 0
let half = rail / 2
set half_s = "$&half"
let trips = vector(64) * 0
let coarse = vector(64) * 0
let rail_trips = vector(4) * 0
let seg_start = vector(120) * 0
let seg_dur = vector(120) * 0
let seg_tap0 = vector(120) * 0
let seg_tap1 = vector(120) * 0
let seg_code = vector(120) * 0
let seg_pd = vector(120) * 0
let seg_fast = vector(120) * 0
let seg_short = vector(120) * 0
let seg_rail = vector(120) * 0
let vref_nominal = 0.4
let lsb_nominal = 0.00164
let i_comp_ua = 0
let i_pd_na = 0
let t_decision_us = 0
let step_false_20mv = 0
let step_false_5mv = 0
compose ramp_code values 32 0 63 16 48 15 47 31 8 7 1 62
compose ramp_seg values 0 0 0 0 0 0 0 0 0 0 0 0
compose check_seg values 0 0 0 0 0
compose check_code values 0 0 0 0 0
compose rail_seg values 0 0 0 0
compose wake_seg values 0 0
compose case_code values 32 32 32 32 19 19
compose case_above values 1 0 1 0 1 0
compose case_overdrive values 0.02 0.02 0.005 0.005 0.005 0.005
compose case_seg values 0 0 0 0 0 0

foreach run 1 2 3 4
  setplot $store

  * start-up: the references wake at 2 us, the comparator sits at mid-scale below its trip point
  let ns = 0
  let t_now = 0
  let dur = 100u
  let tap0 = 0.37
  let tap1 = 0.37
  let code = 32
  let pd_on = 0
  let fast_on = 0
  let short_on = 0
  let rail_to = rail
  let seg_start[ns] = t_now
  let seg_dur[ns] = dur
  let seg_tap0[ns] = tap0
  let seg_tap1[ns] = tap1
  let seg_code[ns] = code
  let seg_pd[ns] = pd_on
  let seg_fast[ns] = fast_on
  let seg_short[ns] = short_on
  let seg_rail[ns] = rail_to
  let t_now = t_now + dur
  let ns = ns + 1

  * each ramp is three segments: a 4 us settle below the predicted trip point, then up and down
  * across it at the same rate, so the decision delay cancels in the mean of the two crossings
  let ramps = 0
  let wakes = 0
  let checks = 0
  let cases = 0
  let rails = 0
  if $run = 1
    let width = 0.03
    let rate = 2e3
    let last_ramp = 3
  end
  if $run = 2
    let width = 0.004
    let rate = 0.25e3
    let last_ramp = 12
  end
  if $run = 3
    let width = 0.003
    let rate = 0.25e3
    let last_ramp = 0
  end
  if $run = 4
    let last_ramp = 0
  end

  * run 1: supply current with the output low and high
  if $run = 1
    foreach level 0.37 0.43
      let dur = 15u
      let tap0 = $level
      let tap1 = $level
      let seg_start[ns] = t_now
      let seg_dur[ns] = dur
      let seg_tap0[ns] = tap0
      let seg_tap1[ns] = tap1
      let seg_code[ns] = code
      let seg_pd[ns] = pd_on
      let seg_fast[ns] = fast_on
      let seg_short[ns] = short_on
      let seg_rail[ns] = rail_to
      let t_now = t_now + dur
      let ns = ns + 1
    end
  end

  * run 2: half-lsb cell current with short low and high, then the short-mode decisions
  * around the code that the coarse trip points predict for calibration
  if $run = 2
    let cal_guess = 0
    let c = 0
    while c < 64
      if c < 32
        let predicted = coarse[0] + c * (coarse[32] - coarse[0]) / 32
      else
        let predicted = coarse[32] + (c - 32) * (coarse[63] - coarse[32]) / 31
      end
      if predicted < (coarse[63] - coarse[0]) / 126
        let cal_guess = c
      end
      let c = c + 1
    end
    let c = cal_guess - 2
    while checks < 7
      if checks < 2
        let dur = 10u
        let short_on = checks
      else
        let dur = 8u
        let short_on = 1
        let code = min(max(c, 0), 63)
        let check_code[checks - 2] = code
        let check_seg[checks - 2] = ns
        let c = c + 1
      end
      if checks = 0
        let half_seg = ns
      end
      let tap0 = 0.37
      let tap1 = 0.37
      let seg_start[ns] = t_now
      let seg_dur[ns] = dur
      let seg_tap0[ns] = tap0
      let seg_tap1[ns] = tap1
      let seg_code[ns] = code
      let seg_pd[ns] = pd_on
      let seg_fast[ns] = fast_on
      let seg_short[ns] = short_on
      let seg_rail[ns] = rail_to
      let t_now = t_now + dur
      let ns = ns + 1
      let checks = checks + 1
    end
    let short_on = 0
  end

  * run 3: the trip point at the calibrated code, then the wake test
  if $run = 3
    let ramp_code[0] = cal_code
    let last_ramp = 1
  end

  * ramps at the corner's rail
  while ramps < last_ramp
    let code = ramp_code[ramps]
    if $run = 1
      let centre = vref_nominal + 0.00076 + (code - 32) * lsb_nominal
    else
      if code < 32
        let centre = coarse[0] + code * (coarse[32] - coarse[0]) / 32
      else
        let centre = coarse[32] + (code - 32) * (coarse[63] - coarse[32]) / 31
      end
      let centre = vref_run + centre
    end
    let ramp_seg[ramps] = ns
    foreach part 0 1 2
      if $part = 0
        let dur = 4u
        let tap0 = centre - width
        let tap1 = centre - width
      end
      if $part = 1
        let dur = 2 * width / rate
        let tap1 = centre + width
      end
      if $part = 2
        let tap0 = centre + width
        let tap1 = centre - width
      end
      let seg_start[ns] = t_now
      let seg_dur[ns] = dur
      let seg_tap0[ns] = tap0
      let seg_tap1[ns] = tap1
      let seg_code[ns] = code
      let seg_pd[ns] = pd_on
      let seg_fast[ns] = fast_on
      let seg_short[ns] = short_on
      let seg_rail[ns] = rail_to
      let t_now = t_now + dur
      let ns = ns + 1
    end
    let ramps = ramps + 1
  end

  * run 3: wake at code 8 with the tap 5 mV beyond its trip point: power-down for 40 us, then
  * fast for 16 us and 24 us more
  if $run = 3
    let code = 8
    foreach side 1 -1
      let tap0 = vref_run + trips[8] + $side * 0.005
      let tap1 = tap0
      let wake_seg[wakes] = ns
      foreach part 0 1 2
        if $part = 0
          let dur = 40u
          let pd_on = 1
          let fast_on = 0
        end
        if $part = 1
          let dur = 16u
          let pd_on = 0
          let fast_on = 1
        end
        if $part = 2
          let dur = 24u
          let fast_on = 0
        end
        let seg_start[ns] = t_now
        let seg_dur[ns] = dur
        let seg_tap0[ns] = tap0
        let seg_tap1[ns] = tap1
        let seg_code[ns] = code
        let seg_pd[ns] = pd_on
        let seg_fast[ns] = fast_on
        let seg_short[ns] = short_on
        let seg_rail[ns] = rail_to
        let t_now = t_now + dur
        let ns = ns + 1
      end
      let wakes = wakes + 1
    end
  end

  * run 3: trip points of codes 32 and 19 at rails of 1.75 V and 3.5 V, the rail moving at
  * 0.1 V/us between them; code 19 is the trim for a raw offset of 20 mV
  if $run = 3
    foreach rail_level 1.75 3.5
      let dur = abs($rail_level - rail_to) / 0.1e6 + 1u
      let rail_to = $rail_level
      let tap0 = 0.37
      let tap1 = 0.37
      let seg_start[ns] = t_now
      let seg_dur[ns] = dur
      let seg_tap0[ns] = tap0
      let seg_tap1[ns] = tap1
      let seg_code[ns] = code
      let seg_pd[ns] = pd_on
      let seg_fast[ns] = fast_on
      let seg_short[ns] = short_on
      let seg_rail[ns] = rail_to
      let t_now = t_now + dur
      let ns = ns + 1
      foreach rail_code 32 19
        let code = $rail_code
        let centre = vref_run + trips[16] + (code - 16) * (trips[32] - trips[16]) / 16
        let rail_seg[rails] = ns
        foreach part 0 1 2
          if $part = 0
            let dur = 8u
            let tap0 = centre - width
            let tap1 = centre - width
          end
          if $part = 1
            let dur = 2 * width / rate
            let tap1 = centre + width
          end
          if $part = 2
            let tap0 = centre + width
            let tap1 = centre - width
          end
          let seg_start[ns] = t_now
          let seg_dur[ns] = dur
          let seg_tap0[ns] = tap0
          let seg_tap1[ns] = tap1
          let seg_code[ns] = code
          let seg_pd[ns] = pd_on
          let seg_fast[ns] = fast_on
          let seg_short[ns] = short_on
          let seg_rail[ns] = rail_to
          let t_now = t_now + dur
          let ns = ns + 1
        end
        let rails = rails + 1
      end
    end
  end

  * run 4: rail steps from 1.75 V to 3.5 V and back with 2 us edges, the tap held beyond the
  * trip point of both rails, at codes 32 and 19
  if $run = 4
    let dur = abs(1.75 - rail_to) / 0.1e6 + 1u
    let rail_to = 1.75
    let seg_start[ns] = t_now
    let seg_dur[ns] = dur
    let seg_tap0[ns] = tap0
    let seg_tap1[ns] = tap1
    let seg_code[ns] = code
    let seg_pd[ns] = pd_on
    let seg_fast[ns] = fast_on
    let seg_short[ns] = short_on
    let seg_rail[ns] = rail_to
    let t_now = t_now + dur
    let ns = ns + 1
    while cases < 6
      let code = case_code[cases]
      if code = 32
        let edge_low = min(rail_trips[0], rail_trips[2])
        let edge_high = max(rail_trips[0], rail_trips[2])
      else
        let edge_low = min(rail_trips[1], rail_trips[3])
        let edge_high = max(rail_trips[1], rail_trips[3])
      end
      if case_above[cases] > 0
        let tap0 = vref_run + edge_high + case_overdrive[cases]
      else
        let tap0 = vref_run + edge_low - case_overdrive[cases]
      end
      let tap1 = tap0
      let case_seg[cases] = ns
      foreach part 0 1 2 3 4
        if $part = 0
          let dur = 10u
        end
        if $part = 1 or $part = 3
          let dur = 2u
          let rail_to = 5.25 - rail_to
        end
        if $part = 2 or $part = 4
          let dur = 15u
        end
        let seg_start[ns] = t_now
        let seg_dur[ns] = dur
        let seg_tap0[ns] = tap0
        let seg_tap1[ns] = tap1
        let seg_code[ns] = code
        let seg_pd[ns] = pd_on
        let seg_fast[ns] = fast_on
        let seg_short[ns] = short_on
        let seg_rail[ns] = rail_to
        let t_now = t_now + dur
        let ns = ns + 1
      end
      let cases = cases + 1
    end
  end

  * segments to waves: a point at the start and at the end of each segment, 10 ns apart
  let points = 2 * ns
  let wave_tap = vector(2 * points)
  let wave_rail = vector(2 * points)
  let wave_pd = vector(2 * points)
  let wave_fast = vector(2 * points)
  let wave_short = vector(2 * points)
  let wave_t5 = vector(2 * points)
  let wave_t4 = vector(2 * points)
  let wave_t3 = vector(2 * points)
  let wave_t2 = vector(2 * points)
  let wave_t1 = vector(2 * points)
  let wave_t0 = vector(2 * points)
  let s = 0
  let rail_from = rail
  while s < ns
    foreach end_point 0 1
      let k = 2 * (2 * s + $end_point)
      if $end_point = 0
        let t_point = seg_start[s] + 10n * (s gt 0)
        let wave_tap[k + 1] = seg_tap0[s]
        let wave_rail[k + 1] = rail_from
      else
        let t_point = seg_start[s] + seg_dur[s]
        let wave_tap[k + 1] = seg_tap1[s]
        let wave_rail[k + 1] = seg_rail[s]
      end
      let c = seg_code[s]
      let wave_tap[k] = t_point
      let wave_rail[k] = t_point
      let wave_pd[k] = t_point
      let wave_fast[k] = t_point
      let wave_short[k] = t_point
      let wave_t5[k] = t_point
      let wave_t4[k] = t_point
      let wave_t3[k] = t_point
      let wave_t2[k] = t_point
      let wave_t1[k] = t_point
      let wave_t0[k] = t_point
      let wave_pd[k + 1] = seg_pd[s]
      let wave_fast[k + 1] = seg_fast[s]
      let wave_short[k + 1] = seg_short[s]
      let wave_t5[k + 1] = 1 - floor(c / 32)
      let wave_t4[k + 1] = floor(c / 16) - 2 * floor(c / 32)
      let wave_t3[k + 1] = floor(c / 8) - 2 * floor(c / 16)
      let wave_t2[k + 1] = floor(c / 4) - 2 * floor(c / 8)
      let wave_t1[k + 1] = floor(c / 2) - 2 * floor(c / 4)
      let wave_t0[k + 1] = c - 2 * floor(c / 2)
    end
    let rail_from = seg_rail[s]
    let s = s + 1
  end
  alter @vtap[pwl] = [ $&wave_tap ]
  alter @vrail[pwl] = [ $&wave_rail ]
  alter @vcontrol_pd[pwl] = [ $&wave_pd ]
  alter @vcontrol_fast[pwl] = [ $&wave_fast ]
  alter @vcontrol_short[pwl] = [ $&wave_short ]
  alter @vcontrol_t5[pwl] = [ $&wave_t5 ]
  alter @vcontrol_t4[pwl] = [ $&wave_t4 ]
  alter @vcontrol_t3[pwl] = [ $&wave_t3 ]
  alter @vcontrol_t2[pwl] = [ $&wave_t2 ]
  alter @vcontrol_t1[pwl] = [ $&wave_t1 ]
  alter @vcontrol_t0[pwl] = [ $&wave_t0 ]
  let run_end = t_now
  set run_end_s = "$&run_end"
  save out vdd vref tap_s vsupply#branch
  save @n.xcomp.xhalfup.nsg13_hv_nmos[ids] @n.xcomp.xb0dn.nsg13_hv_nmos[ids]
  tran 40n $run_end_s 0 40n
  set result = $curplot
  setplot $store
  let run_reached = {$result}.time[length({$result}.time) - 1]
  if run_reached < run_end - 1n
    echo "comparator: run $run stopped early"
    let failed = failed + 1
  end
  let vref_run = {$result}.vref[length({$result}.time) - 1]
  if vref_run < 0.35 or vref_run > 0.45
    echo "comparator: reference not settled in run $run, vref $&vref_run"
    let failed = failed + 1
  end

  * run 1: supply current over the last 5 us of each level
  if $run = 1
    foreach sg 1 2
      let ta = seg_start[$sg] + 10u
      let tb = seg_start[$sg] + seg_dur[$sg]
      set ta_s = "$&ta"
      set tb_s = "$&tb"
      setplot $result
      let i_avg = 0
      meas tran i_avg avg vsupply#branch from=$ta_s to=$tb_s
      set i_s = "$&i_avg"
      setplot $store
      let i_comp_ua = max(i_comp_ua, 1e6 * $i_s)
    end
  end

  * run 2: half-lsb cell current, short-mode decisions as the calibration takes them
  if $run = 2
    foreach sg 0 1
      let ta = seg_start[half_seg + $sg] + seg_dur[half_seg + $sg] - 1u
      let tb = seg_start[half_seg + $sg] + seg_dur[half_seg + $sg]
      set ta_s = "$&ta"
      set tb_s = "$&tb"
      setplot $result
      let window = (time gt $ta_s) * (time lt $tb_s)
      let half_current = mean(@n.xcomp.xhalfup.nsg13_hv_nmos[ids] * window) / mean(window)
      let unit_current = mean(@n.xcomp.xb0dn.nsg13_hv_nmos[ids] * window) / mean(window)
      set half_s2 = "$&half_current"
      set unit_s = "$&unit_current"
      setplot $store
      if $sg = 0
        let half_on = $half_s2
        let unit = $unit_s
      else
        let half_off = $half_s2
      end
    end
    let cal_code = -1
    foreach k 0 1 2 3 4
      let ta = seg_start[check_seg[$k]] + seg_dur[check_seg[$k]] - 1u
      let tb = seg_start[check_seg[$k]] + seg_dur[check_seg[$k]]
      set ta_s = "$&ta"
      set tb_s = "$&tb"
      setplot $result
      let window = (time gt $ta_s) * (time lt $tb_s)
      let level = mean(v(out) * window) / mean(window)
      set level_s = "$&level"
      setplot $store
      if $level_s > half
        let cal_code = max(cal_code, check_code[$k])
      end
    end
    if cal_code < check_code[0] or cal_code = check_code[4]
      echo "comparator: calibration code outside the codes checked, $&cal_code"
      let failed = failed + 1
      let cal_code = max(cal_code, 0)
    end
  end

  * trip points of every ramp against vref, in mV
  let r = 0
  let ramp_total = last_ramp + rails
  while r < ramp_total
    if r < last_ramp
      let u = ramp_seg[r] + 1
      set threshold_s = "$&half"
    else
      let u = rail_seg[r - last_ramp] + 1
      let threshold = seg_rail[u] / 2
      set threshold_s = "$&threshold"
    end
    let ta = seg_start[u]
    let tb = seg_start[u] + seg_dur[u]
    let tc = seg_start[u + 1]
    let td = seg_start[u + 1] + seg_dur[u + 1]
    set ta_s = "$&ta"
    set tb_s = "$&tb"
    set tc_s = "$&tc"
    set td_s = "$&td"
    setplot $result
    let t_up = -1
    let t_down = -1
    meas tran t_up when v(out)=$threshold_s rise=1 from=$ta_s to=$tb_s
    meas tran t_down when v(out)=$threshold_s fall=1 from=$tc_s to=$td_s
    let mid_mv = -999
    if t_up > 0 and t_down > 0
      meas tran tap_up find v(tap_s) at=$&t_up
      meas tran ref_up find v(vref) at=$&t_up
      meas tran tap_down find v(tap_s) at=$&t_down
      meas tran ref_down find v(vref) at=$&t_down
      let mid_mv = 500 * (tap_up - ref_up + tap_down - ref_down)
    end
    set mid_s = "$&mid_mv"
    setplot $store
    if $mid_s < -998
      echo "comparator: no trip point in run $run, ramp $&r"
      let failed = failed + 1
    else
      let found = 0.001 * $mid_s
      let measured_code = ramp_code[r]
      if $run = 1
        let coarse[measured_code] = found
      end
      if $run = 2
        let trips[measured_code] = found
      end
      if $run = 3 and r = 0
        let cal_residual_mv = $mid_s
      end
      if $run = 3 and r > 0
        let rail_trips[r - 1] = found
      end
    end
    let r = r + 1
  end

  * run 3: wake, the decision time being the last moment the output was wrong
  if $run = 3
    foreach w 0 1
      let ws = wake_seg[$w]
      let ta = seg_start[ws] + 30u
      let tb = seg_start[ws] + 40u
      let t_release = seg_start[ws + 1]
      let t_stop = seg_start[ws + 2] + seg_dur[ws + 2]
      set ta_s = "$&ta"
      set tb_s = "$&tb"
      set release_s = "$&t_release"
      set stop_s = "$&t_stop"
      setplot $result
      let i_avg = 0
      meas tran i_avg avg vsupply#branch from=$ta_s to=$tb_s
      let window = (time gt $release_s) * (time lt $stop_s)
      if $w = 0
        let wrong = v(out) lt $half_s
      else
        let wrong = v(out) gt $half_s
      end
      let t_wrong = vecmax(time * wrong * window) - $release_s
      set i_s = "$&i_avg"
      set wrong_s = "$&t_wrong"
      setplot $store
      let i_pd_na = max(i_pd_na, 1e9 * $i_s)
      if $wrong_s > 39u
        echo "comparator: no valid decision after wake, case $w"
        let failed = failed + 1
      end
      let t_decision_us = max(t_decision_us, 1e6 * $wrong_s)
    end
  end

  * run 4: output changes over each case, from the end of its settling, plus one for an output
  * that was wrong before the first step
  if $run = 4
    foreach k 0 1 2 3 4 5
      let cs = case_seg[$k]
      let ta = seg_start[cs] + seg_dur[cs]
      let tb = seg_start[cs + 4] + seg_dur[cs + 4]
      let side = case_above[$k]
      set ta_s = "$&ta"
      set tb_s = "$&tb"
      set side_s = "$&side"
      setplot $result
      let n = length(time) - 1
      let high = v(out) gt 0.5 * v(vdd)
      let window = (time gt $ta_s) * (time lt $tb_s)
      let changes = abs(high[1,n] - high[0,n - 1]) * window[1,n]
      let at_start = (time gt $ta_s - 1u) * (time lt $ta_s)
      let start_level = mean(high * at_start) / mean(at_start)
      let count = mean(changes) * length(changes) + abs(start_level - ($side_s gt 0))
      set count_s = "$&count"
      setplot $store
      let case_code_now = case_code[$k]
      let case_side_now = case_above[$k]
      let case_overdrive_now = case_overdrive[$k]
      echo "rail step at code $&case_code_now, above $&case_side_now, $&case_overdrive_now V beyond: $count_s changes"
      if case_overdrive[$k] > 0.01
        let step_false_20mv = step_false_20mv + $count_s
      else
        let step_false_5mv = step_false_5mv + $count_s
      end
    end
  end
  destroy $result
end

* dac figures
setplot $store
let trim_lsb_mv = 1000 * (trips[63] - trips[0]) / 63
let span_low_mv = 1000 * (trips[0] - trips[32])
let span_high_mv = 1000 * (trips[63] - trips[32])
let trip_mid_mv = 1000 * trips[32]
let trim_dnl_lsb = 0
foreach k 0 7 15 31 47 62
  let step_mv = 1000 * (trips[$k + 1] - trips[$k])
  let dnl = step_mv / trim_lsb_mv - 1
  echo "step from code $k: $&step_mv mV, dnl $&dnl lsb"
  let trim_dnl_lsb = max(trim_dnl_lsb, abs(dnl))
end
let half_lsb_mv = 1000 * (trips[32] - trips[31]) * (half_on - half_off) / (2 * unit)
let rail_shift_mv = 1000 * max(abs(rail_trips[2] - rail_trips[0]), abs(rail_trips[3] - rail_trips[1]))

* results
if failed > 0
  echo "comparator: a measure failed, figures forced to fail"
  let trim_lsb_mv = 0
  let trim_dnl_lsb = 99
  let span_low_mv = 0
  let span_high_mv = 0
  let half_lsb_mv = 0
  let cal_residual_mv = 99
  let rail_shift_mv = 99
  let i_comp_ua = 99
  let t_decision_us = 999
  let step_false_20mv = 99
  let step_false_5mv = 99
end
echo "trim_lsb_mv = $&trim_lsb_mv"
echo "trim_dnl_lsb = $&trim_dnl_lsb"
echo "span_low_mv = $&span_low_mv"
echo "span_high_mv = $&span_high_mv"
echo "half_lsb_mv = $&half_lsb_mv"
echo "trip_mid_mv = $&trip_mid_mv"
echo "rail_shift_mv = $&rail_shift_mv"
echo "cal_code = $&cal_code"
echo "cal_residual_mv = $&cal_residual_mv"
echo "i_comp_ua = $&i_comp_ua"
echo "i_pd_na = $&i_pd_na"
echo "t_decision_us = $&t_decision_us"
echo "step_false_20mv = $&step_false_20mv"
echo "step_false_5mv = $&step_false_5mv"
.endc
.end
