cal_offset: trip points of both comparators after start-up calibration, at rails of 1.75 V and 3.5 V
.include cells/illas_analog.spice
.include benches/bank.inc
.csparam vddd_level={vddd}

* the kit's mos models have no newton limiting, so the logic edges need a fine charge tolerance.
* xtrtol keeps d_cosim from cutting the truncation tolerance to 1 for the whole circuit.
.option chgtol=1e-15 xtrtol=7 klu

* schedule
* the rail leaves the corner's value at t_cal, and READY must have risen by then. each rail then
* gets four ramps of the tap against vref: L up, H up, H down and L down, so that the driver
* makes four moves (AS, SP, AP, SP, AS) and every tap under test is the one it selects.
.param t_cal=150u settle=8u move=2u
.param slope=0.25e3 window=8m ramp={2*window/slope}
.param segment={4*ramp + 4*move}
.param start_low={t_cal + 2u + settle + move}
.param t_step={start_low + segment}
.param start_high={t_step + 2u + settle + move}
.param t_stop={start_high + segment}
.csparam t_cal={t_cal} move={move} slope={slope} ramp={ramp}
.csparam start_low={start_low} start_high={start_high} t_stop={t_stop}

* calibration logic in Icarus, behind the real level shifters
.model logic_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
* a clock that passed through the unknown band between two thresholds would give the logic two
* rising edges (0 to x, x to 1) for one
.model clock_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"]
abridge_in [rst_n pd analog_ok a_d b_d] [d_rst_n d_pd d_ok d_a d_b] logic_in
abridge_clock [clk] [d_clk] clock_in
alogic [d_clk d_rst_n d_pd d_ok d_a d_b] [d_short d_fast d_hold d_ready d_st1 d_st0
+ d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_h5 d_h4 d_h3 d_h2 d_h1 d_h0] null cal_fsm
abridge_out [d_short d_fast d_hold d_ready d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_h5 d_h4 d_h3 d_h2 d_h1 d_h0]
+ [short fast hold ready tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0] logic_out

* host: logic supply, reset, and a 1 MHz clock through 1 kohm until READY
* the clock is a sine squared by its own bridge, which has no breakpoints and costs fewer time
* points than a pulse. while it runs, the truncation error of cclk holds the step near 20 ns.
vvddd vddd_s 0 {vddd}
rvddd vddd_s vddd 1
cvddd vddd 0 100n
vrst rst_n_s 0 pwl(0 0 5u 0 5.01u {vddd})
rrst rst_n_s rst_n 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vclock clock_raw 0 sin({vddd/2} {vddd/2} 1meg 1u)
bclock clk_s 0 v = v(clock_raw) * (v(ready) < {vddd/2} && v(pd) < {vddd/2} && v(rst_n) > {vddd/2} ? 1 : 0)
rclk clk_s clk 1k
cclk clk 0 50f

* rail: calibration at the corner's value, then 1.75 V and 3.5 V
vrail rail_s 0 pwl(0 0 5u {vdd} {t_cal} {vdd} {t_cal + 2u} 1.75 {t_step} 1.75 {t_step + 2u} 3.5)
rrail rail_s vdd 1
crail vdd 0 100n

* bottom cell
* the plan gives each tap against a reference of 0.4 V. it is scaled by the actual vref, so every
* ramp stays centred on the trip point at every corner and a drift of vref after a rail step
* does not change the ramp's rate at the comparator input.
.param ratio_l_rise={16/35/1.01} ratio_l_fall={16*1.01/35}
.param ratio_h_rise={8/35/1.01} ratio_h_fall={8*1.01/35}
.param below={0.4 - window} above={0.4 + window} rest=0.8
vplan plan 0 pwl(0 {rest}
+ {start_low - move} {rest}
+ {start_low} {below/ratio_l_rise}
+ {start_low + ramp} {above/ratio_l_rise}
+ {start_low + ramp + move} {below/ratio_h_rise}
+ {start_low + 2*ramp + move} {above/ratio_h_rise}
+ {start_low + 2*ramp + 2*move} {above/ratio_h_fall}
+ {start_low + 3*ramp + 2*move} {below/ratio_h_fall}
+ {start_low + 3*ramp + 3*move} {above/ratio_l_fall}
+ {start_low + 4*ramp + 3*move} {below/ratio_l_fall}
+ {start_low + 4*ramp + 4*move} {rest}
+ {start_high - move} {rest}
+ {start_high} {below/ratio_l_rise}
+ {start_high + ramp} {above/ratio_l_rise}
+ {start_high + ramp + move} {below/ratio_h_rise}
+ {start_high + 2*ramp + move} {above/ratio_h_rise}
+ {start_high + 2*ramp + 2*move} {above/ratio_h_fall}
+ {start_high + 3*ramp + 2*move} {below/ratio_h_fall}
+ {start_high + 3*ramp + 3*move} {above/ratio_l_fall}
+ {start_high + 4*ramp + 3*move} {below/ratio_l_fall}
+ {start_high + 4*ramp + 4*move} {rest})
bbot bot_s 0 v = v(plan) * min(max(v(xdut.vref)/0.4, 0.9), 1.1)
rbot bot_s bot 0.5
cbot bot 0 1u

xdut vdd 0 vddd bot pd short fast hold tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0
+ a_d b_d analog_ok g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog
xload vdd 0 g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b gate_load

.control
save vdd ready tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0 xdut.a xdut.b xdut.tapl xdut.taph
+ xdut.vref xdut.tl5 xdut.tl4 xdut.tl3 xdut.tl2 xdut.tl1 xdut.tl0 xdut.th5 xdut.th4 xdut.th3
+ xdut.th2 xdut.th1 xdut.th0
tran 100n $&t_stop 0 1u
let misses = 0
let complete = time[length(time)-1] gt t_stop - 0.1u
let half = 0.5*vddd_level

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

* codes from the logic at t_cal, and the same codes on the rail side at the end
let code_l = 0
let code_h = 0
let weight = 32
let t_read = t_stop - 1u
foreach bit 5 4 3 2 1 0
  meas tran logic_l find v(tl$bit) at=$&t_cal
  meas tran logic_h find v(th$bit) at=$&t_cal
  meas tran rail_l find v(xdut.tl$bit) at=$&t_read
  meas tran rail_h find v(xdut.th$bit) at=$&t_read
  let misses = misses + ((logic_l gt half) ne (rail_l gt 1.75)) + ((logic_h gt half) ne (rail_h gt 1.75))
  let code_l = code_l + weight*(logic_l gt half)
  let code_h = code_h + weight*(logic_h gt half)
  let weight = weight/2
end

* the logic sends the code with its msb inverted
let code_l = code_l + 32 - 64*(code_l ge 32)
let code_h = code_h + 32 - 64*(code_h ge 32)

* trip points
* each is the mean of the tap against vref at the output's rising edge on the up ramp and at its
* falling edge on the down ramp, so the comparator's delay cancels
compose trip values 0 0 0 0
compose delay values 0 0 0 0
let case = 0
let rail_index = 0
while rail_index lt 2
  let start = start_low
  let rail_half = 0.875
  if rail_index eq 1
    let start = start_high
    let rail_half = 1.75
  end
  let side = 0
  while side lt 2
    let up_from = start + side*(ramp + move)
    let up_to = up_from + ramp
    let down_from = start + (3 - side)*(ramp + move)
    let down_to = down_from + ramp
    let t_up = -1
    let t_down = -1
    if side eq 0
      meas tran t_up when v(xdut.a)=$&rail_half rise=1 from=$&up_from to=$&up_to
      meas tran t_down when v(xdut.a)=$&rail_half fall=1 from=$&down_from to=$&down_to
    else
      meas tran t_up when v(xdut.b)=$&rail_half rise=1 from=$&up_from to=$&up_to
      meas tran t_down when v(xdut.b)=$&rail_half fall=1 from=$&down_from to=$&down_to
    end
    let found = (t_up gt up_from) and (t_up lt up_to) and (t_down gt down_from) and (t_down lt down_to)
    if found
      if side eq 0
        meas tran tap_up find v(xdut.tapl) at=$&t_up
        meas tran tap_down find v(xdut.tapl) at=$&t_down
      else
        meas tran tap_up find v(xdut.taph) at=$&t_up
        meas tran tap_down find v(xdut.taph) at=$&t_down
      end
      meas tran ref_up find v(xdut.vref) at=$&t_up
      meas tran ref_down find v(xdut.vref) at=$&t_down
      let trip[case] = 0.5*((tap_up - ref_up) + (tap_down - ref_down))
      let delay[case] = 0.5*((tap_up - ref_up) - (tap_down - ref_down))/(slope*ref_up/0.4)
    else
      let misses = misses + 1
    end
    let case = case + 1
    let side = side + 1
  end
  let rail_index = rail_index + 1
end

* after calibration: worst of both comparators and both rails
let offset_mv = 1000*vecmax(abs(trip))
let delay_us = 1e6*vecmax(abs(delay))
let trip_l_low_mv = 1000*trip[0]
let trip_h_low_mv = 1000*trip[1]
let trip_l_high_mv = 1000*trip[2]
let trip_h_high_mv = 1000*trip[3]

* before trim: the trip point less the trim, from the design step of 96 mV/63
let lsb = 96m/63
let raw_l = abs(0.5*(trip[0] + trip[2]) - (code_l - 31.5)*lsb)
let raw_h = abs(0.5*(trip[1] + trip[3]) - (code_h - 31.5)*lsb)
let raw_offset_mv = 1000*raw_l
if raw_h gt raw_l
  let raw_offset_mv = 1000*raw_h
end

let t_ready_us = 1e6*t_ready
if complete and (cal_late eq 0) and (misses eq 0)
  print offset_mv raw_offset_mv
  print trip_l_low_mv trip_h_low_mv trip_l_high_mv trip_h_high_mv delay_us code_l code_h t_ready_us
else
  echo cal_offset: run incomplete, READY late or lost, or a trip point or code missing; no figures
  print complete cal_late misses t_ready_us
end
.endc
.end
