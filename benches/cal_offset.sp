cal_offset: trip points of both comparators after start-up calibration, at rails of 1.75 V and 3.5 V
.csparam vddd_level={vddd}

* options: xtrtol keeps d_cosim from cutting the truncation tolerance to 1 for the whole
* circuit, the charge tolerance keeps the small logic and dac-cell nodes in the step control,
* and the 75 ns step limit in the control section keeps each comparator decision over several
* steps (note on a comparator decision inside one long step). With these options the run
* stopped at tt at the first crossing of the 1.75 V ramps with a 1 us limit, and at slow_cold at
* 363 us with 200 ns and at 241 us with 100 ns.
.option xtrtol=7 chgtol=1e-16

* schedule
* the rail leaves the corner's value at t_cal, and READY must have risen by then. both taps
* then ramp together against vref at each rail, up and back down. one clock edge then moves
* both codes by 4, and a last ramp gives the trim step of each comparator.
* keep every ramp at 0.25 mV/us under the 75 ns limit. At 0.5 mV/us the gain node of
* comparator L fell 0.28 V in one step at slow_cold and Newton failed.
* the probe's 6 mV window holds steps of 1.05 mV to 2.25 mV with a trip point at 2.5 mV,
* because the steps of the samples spread from 1.31 mV to 2.23 mV.
.param t_release={10u*1.4/vdd} t_settle=50u n_clock=54
.param t_cal={t_settle + 54u} edge=2u settle=10u
.param window=4m slope=0.25e3 ramp={2*window/slope}
.param probe_window=6m probe_slope=0.25e3 probe_ramp={2*probe_window/probe_slope}
.param start_low={t_cal + edge + settle}
.param t_step={start_low + 2*ramp + 2u}
.param start_high={t_step + edge + settle}
.param t_probe={start_high + 2*ramp + 4u}
.param start_probe={t_probe + settle}
.param t_stop={start_probe + 2*probe_ramp + 2u}
.param move=4 step_design=1.64m
.csparam t_settle={t_settle} t_cal={t_cal} t_probe={t_probe} t_stop={t_stop} move={move}
.csparam ramp={ramp} probe_ramp={probe_ramp} slope={slope} probe_slope={probe_slope}
.csparam start_low={start_low} start_high={start_high} start_probe={start_probe}

* rail: calibration at the corner's value, then 1.75 V and 3.5 V
vrail rail_s 0 pwl(0 0 10u {vdd} {t_cal} {vdd} {t_cal + edge} 1.75 {t_step} 1.75
+ {t_step + edge} 3.5)
rrail rail_s vdd 1
crail vdd 0 100n

* reference and bias
xbias vdd 0 pd_a vbg vbp vbpc vbn vbnc bias_ok rail_ok vddd logic_off bias
xbandgap vdd 0 pd_a ref_fast vbp vbpc vbn vbnc vbg vref vref_ok bandgap

* comparators
xcomp_l tapl vref a vdd 0 pd_a short fast tl5 tl4 tl3 tl2 tl1 tl0 vbp vbpc vbn vbnc comparator
xcomp_h taph vref b vdd 0 pd_a short fast th5 th4 th3 th2 th1 th0 vbp vbpc vbn vbnc comparator

* each output loaded as in the monitor: the driver's input inverter and a down-shifter
.include cells/driver.spice
xload_a a a_n vdd 0 drv_inv
xload_b b b_n vdd 0 drv_inv
xdn_a a a_d vddd vdd 0 lvldn
xdn_b b b_d vddd vdd 0 lvldn

* what the driver gives in the monitor
* pd_a is held until the rail ramp passes 1.4 V, as the driver's power-on flag holds it.
* SETTLED stands for the driver's settle timer and rises at t_settle, 50 us, as at slow_cold a
* flag was still low in the 10 us before an earlier 30 us. The control section voids the run
* unless BIAS_OK, RAIL_OK and VREF_OK were all high for the 10 us before it.
* ANALOG_OK and REF_FAST then come from the driver's own output gates.
vpd_plan pd_plan 0 pwl(0 1 {t_release} 1 {t_release + 10n} 0)
bpd_a pd_a_s 0 v = v(vdd) * v(pd_plan)
rpd_a pd_a_s pd_a 1k
vsettle_plan settle_plan 0 pwl(0 0 {t_settle} 0 {t_settle + 10n} 1)
bsettled settled_s 0 v = v(vdd) * v(settle_plan)
rsettled settled_s settled 1k
xref_fast_n fast fast_n vdd 0 drv_inv
xref_fast fast_n settled ref_fast vdd 0 drv_nand2
xanalog_ok_n bias_ok rail_ok settled analog_ok_n vdd 0 drv_nand3
xanalog_ok analog_ok_n analog_ok vdd 0 drv_inv
xdn_ok analog_ok analog_ok_d vddd vdd 0 lvldn

* up-shifters from the logic
xup_short short_d short vddd vdd 0 logic_off lvlup
xup_fast fast_d fast vddd vdd 0 logic_off lvlup
xup_tl5 tl5_d tl5 vddd vdd 0 logic_off lvlup
xup_tl4 tl4_d tl4 vddd vdd 0 logic_off lvlup
xup_tl3 tl3_d tl3 vddd vdd 0 logic_off lvlup
xup_tl2 tl2_d tl2 vddd vdd 0 logic_off lvlup
xup_tl1 tl1_d tl1 vddd vdd 0 logic_off lvlup
xup_tl0 tl0_d tl0 vddd vdd 0 logic_off lvlup
xup_th5 th5_d th5 vddd vdd 0 logic_off lvlup
xup_th4 th4_d th4 vddd vdd 0 logic_off lvlup
xup_th3 th3_d th3 vddd vdd 0 logic_off lvlup
xup_th2 th2_d th2 vddd vdd 0 logic_off lvlup
xup_th1 th1_d th1 vddd vdd 0 logic_off lvlup
xup_th0 th0_d th0 vddd vdd 0 logic_off lvlup

* wire loads, as in the monitor
cw_vref vref 0 60f
cw_vbg vbg 0 30f
cw_a a 0 30f
cw_b b 0 30f
cw_vbp vbp 0 80f
cw_vbn vbn 0 80f
cw_vbpc vbpc 0 80f
cw_vbnc vbnc 0 80f
cw_pd_a pd_a 0 60f
cw_short short 0 40f
cw_fast fast 0 40f
cw_logic_off logic_off 0 40f

* calibration logic, with the bench's wrapper that moves the codes on the probe's clock edge
.include benches/logic.inc
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm_step.vvp"]

* host: logic supply, reset, and a 1 MHz clock through 1 kohm, gated off by READY as the host
* gates it, then the probe's single edge
* 100 ns clock edges, because ngspice restarts its step small at every edge of a pulse source
* and 5 ns edges cost about ten more time points a cycle
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
cvddd vddd 0 100n
vrst rst_n_s 0 pwl(0 0 5u 0 5.01u {vddd})
rrst rst_n_s rst_n 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vclock clock_raw 0 pulse(0 {vddd} {t_settle + 0.5u} 100n 100n 400n 1u {n_clock})
vprobe probe_raw 0 pulse(0 {vddd} {t_probe} 100n 100n 400n 1u 1)
bclock clk_s 0 v = v(clock_raw) * (v(ready) < {vddd/2} && v(pd) < {vddd/2} && v(rst_n) > {vddd/2} ? 1 : 0)
+ + v(probe_raw)
rclk clk_s clk 1k
cclk clk 0 5f

* divider taps, each behind the divider's output impedance at that tap (1.8 Mohm string,
* taps near 16/35 and 8/35) and the string's share of capacitance
* each tap rides on vref, so that every window is centred on its trip point at every corner
* and sample. for the probe ramp both taps first drop below the trip point that either
* direction of the move gives, and then come back centred on 4 design steps above or below,
* as bit 2 of that comparator's code now says.
.param low={-window} high={window} parked={-window - 2*move*step_design}
.param probe_low={-probe_window} probe_high={probe_window}
vplan plan 0 pwl(0 {low}
+ {start_low} {low} {start_low + ramp} {high} {start_low + 2*ramp} {low}
+ {start_high} {low} {start_high + ramp} {high} {start_high + 2*ramp} {low}
+ {t_probe - 3u} {low} {t_probe - 1u} {parked} {t_probe + 3u} {parked} {t_probe + 5u} {probe_low}
+ {start_probe} {probe_low} {start_probe + probe_ramp} {probe_high}
+ {start_probe + 2*probe_ramp} {probe_low})
vprobe_on probe_on 0 pwl(0 0 {t_probe + 3u} 0 {t_probe + 5u} 1)
btap_l tapl_s 0 v = v(vref) + v(plan)
+ + v(probe_on) * {move*step_design} * (2 * v(tl2) / v(vdd) - 1)
btap_h taph_s 0 v = v(vref) + v(plan)
+ + v(probe_on) * {move*step_design} * (2 * v(th2) / v(vdd) - 1)
rtap_l tapl_s tapl 446k
rtap_h taph_s taph 315k
ctap_l tapl 0 50f
ctap_h taph 0 50f

.control
save vdd vddd ready a b clk pd_a settled fast ref_fast tapl taph vref bias_ok rail_ok vref_ok analog_ok
+ tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0
+ tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d th5_d th4_d th3_d th2_d th1_d th0_d
tran 100n $&t_stop 0 75n
rusage all
let misses = 0
let complete = time[length(time)-1] gt t_stop - 0.1u
let half = 0.5*vddd_level

* the flags must have held high for 10 us before the bench released SETTLED
let flags_from = t_settle - 10u
let flags_low = 0
foreach flag bias_ok rail_ok vref_ok
  let flag_min = -1
  meas tran flag_min min v($flag) from=$&flags_from to=$&t_settle
  meas tran rail_min min v(vdd) from=$&flags_from to=$&t_settle
  let flags_low = flags_low + (flag_min lt 0.5*rail_min)
end

* calibration done at the corner's rail, and READY held to the end
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
let cal_late = (t_ready lt 0) + (t_ready gt t_cal)
let ready_low = -1
if t_ready gt 0
  let held_from = t_ready + 1u
  meas tran ready_low min v(ready) from=$&held_from to=$&t_stop
end
let cal_late = cal_late + (ready_low lt half)

* codes from the logic at t_cal and on the rail side before the probe, then both after it
let code_l = 0
let code_h = 0
let probe_l = 0
let probe_h = 0
let weight = 32
let t_before = t_probe - 1u
let t_after = t_stop - 1u
foreach bit 5 4 3 2 1 0
  let logic_l = -1
  let logic_h = -1
  let rail_l = -1
  let rail_h = -1
  let after_l = -1
  let after_h = -1
  let after_logic_l = -1
  let after_logic_h = -1
  meas tran logic_l find v(tl{$bit}_d) at=$&t_cal
  meas tran logic_h find v(th{$bit}_d) at=$&t_cal
  meas tran rail_l find v(tl$bit) at=$&t_before
  meas tran rail_h find v(th$bit) at=$&t_before
  meas tran after_logic_l find v(tl{$bit}_d) at=$&t_after
  meas tran after_logic_h find v(th{$bit}_d) at=$&t_after
  meas tran after_l find v(tl$bit) at=$&t_after
  meas tran after_h find v(th$bit) at=$&t_after
  let misses = misses + ((logic_l gt half) ne (rail_l gt 1.75)) + ((logic_h gt half) ne (rail_h gt 1.75))
  let misses = misses + ((after_logic_l gt half) ne (after_l gt 1.75))
  let misses = misses + ((after_logic_h gt half) ne (after_h gt 1.75))
  let misses = misses + (logic_l lt -0.5) + (logic_h lt -0.5) + (after_l lt -0.5) + (after_h lt -0.5)
  let misses = misses + (rail_l lt -0.5) + (rail_h lt -0.5) + (after_logic_l lt -0.5) + (after_logic_h lt -0.5)
  let code_l = code_l + weight*(logic_l gt half)
  let code_h = code_h + weight*(logic_h gt half)
  let probe_l = probe_l + weight*(after_l gt 1.75)
  let probe_h = probe_h + weight*(after_h gt 1.75)
  let weight = weight/2
end

* the logic sends the code with its msb inverted
let code_l = code_l + 32 - 64*(code_l ge 32)
let code_h = code_h + 32 - 64*(code_h ge 32)
let probe_l = probe_l + 32 - 64*(probe_l ge 32)
let probe_h = probe_h + 32 - 64*(probe_h ge 32)
let move_l = probe_l - code_l
let move_h = probe_h - code_h
let misses = misses + (abs(move_l) ne move) + (abs(move_h) ne move)

* trip points
* each is the mean of the tap against vref at the output's rising edge on the up ramp and at
* its falling edge on the down ramp, so the comparator's delay cancels
* cases: L and H at 1.75 V, L and H at 3.5 V, L and H after the probe's move
compose trip values 0 0 0 0 0 0
compose delay values 0 0 0 0 0 0
let case = 0
while case lt 6
  let side = case - 2*floor(case/2)
  let rail_half = 1.75
  let rate = slope
  let up_from = start_high
  let up_to = up_from + ramp
  if case lt 2
    let rail_half = 0.875
    let up_from = start_low
    let up_to = up_from + ramp
  end
  if case ge 4
    let rate = probe_slope
    let up_from = start_probe
    let up_to = up_from + probe_ramp
  end
  let down_from = up_to
  let down_to = up_to + (up_to - up_from)
  let t_up = -1
  let t_down = -1
  if side eq 0
    meas tran t_up when v(a)=$&rail_half rise=1 from=$&up_from to=$&up_to
    meas tran t_down when v(a)=$&rail_half fall=1 from=$&down_from to=$&down_to
  else
    meas tran t_up when v(b)=$&rail_half rise=1 from=$&up_from to=$&up_to
    meas tran t_down when v(b)=$&rail_half fall=1 from=$&down_from to=$&down_to
  end
  let found = (t_up gt up_from) and (t_up lt up_to) and (t_down gt down_from) and (t_down lt down_to)
  if found
    if side eq 0
      meas tran tap_up find v(tapl) at=$&t_up
      meas tran tap_down find v(tapl) at=$&t_down
    else
      meas tran tap_up find v(taph) at=$&t_up
      meas tran tap_down find v(taph) at=$&t_down
    end
    meas tran ref_up find v(vref) at=$&t_up
    meas tran ref_down find v(vref) at=$&t_down
    let trip[case] = 0.5*((tap_up - ref_up) + (tap_down - ref_down))
    let delay[case] = 0.5*((tap_up - ref_up) - (tap_down - ref_down))/rate
  else
    let misses = misses + 1
  end
  let case = case + 1
end

* after calibration: worst of both comparators and both rails
let offset_mv = 1000*max(max(abs(trip[0]), abs(trip[1])), max(abs(trip[2]), abs(trip[3])))
let delay_us = 1e6*vecmax(abs(delay))
let trip_l_low_mv = 1000*trip[0]
let trip_h_low_mv = 1000*trip[1]
let trip_l_high_mv = 1000*trip[2]
let trip_h_high_mv = 1000*trip[3]

* before trim: the trip point less the trim, (code - 31.5) steps once SHORT is open, with each
* comparator's step measured at 3.5 V over the probe's move of 4 codes
let step_l = (trip[4] - trip[2])/(move_l + (move_l eq 0))
let step_h = (trip[5] - trip[3])/(move_h + (move_h eq 0))
let step_l_mv = 1000*step_l
let step_h_mv = 1000*step_h
let raw_l = abs(0.5*(trip[0] + trip[2]) - (code_l - 31.5)*step_l)
let raw_h = abs(0.5*(trip[1] + trip[3]) - (code_h - 31.5)*step_h)
let raw_offset_mv = 1000*max(raw_l, raw_h)

let t_ready_us = 1e6*t_ready
if complete and (cal_late eq 0) and (misses eq 0) and (flags_low eq 0)
  print offset_mv raw_offset_mv
  print trip_l_low_mv trip_h_low_mv trip_l_high_mv trip_h_high_mv step_l_mv step_h_mv
  print delay_us code_l code_h t_ready_us
else
  echo cal_offset: run incomplete, READY late or lost, a flag low at release, or a trip point or code missing; no figures
  print complete cal_late misses flags_low t_ready_us
end
.endc
.end
