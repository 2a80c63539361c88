comparator: trim dac transfer, span on each side, step and differential nonlinearity

* schedule
* the references wake on the rail ramp with their fast-settle, then each code of the list gets its own
* segment: the tap parks 60 mV below while the code changes, comes back to the window's low
* end, and ramps up and down across the predicted trip point
.param t_start=80u park=2u settle=4u window=6m slope=0.5e3 ramp={2*window/slope}
.param segment={park + settle + 2*ramp}
.param step_design=1.64m trip_mid=1m
.csparam t_start={t_start} park={park} settle={settle} ramp={ramp} slope={slope}
.csparam segment={segment} half={vdd/2}

* rail, ramped in 10 us, and the comparator on its own supply branch for its current
vrail vdd 0 pwl(0 0 10u {vdd})
vsupply vdd vdd_comp 0
vvddd vddd 0 {vddd}

* bias and reference, woken as the rail passes 1.4 V with their fast-settle until 60 us, as the
* driver wakes them in the monitor; waking them on a settled rail stopped the run at fast_hot
xbias vdd 0 pd_ref vbg vbp vbpc vbn vbnc bias_ok rail_ok vddd logic_off bias
xbandgap vdd 0 pd_ref fast vbp vbpc vbn vbnc vbg vref vref_ok bandgap
.param t_wake={10u*1.4/vdd}
vpd_plan pd_plan 0 pwl(0 1 {t_wake} 1 {t_wake + 10n} 0)
vfast_plan fast_plan 0 pwl(0 0 {t_wake} 0 {t_wake + 10n} 1 60u 1 60.01u 0)
bpd_ref pd_ref 0 v = v(vdd) * v(pd_plan)
bfast fast_s 0 v = v(vdd) * v(fast_plan)

* codes in the order of the list, each bit through 1 kohm and 10 pF as from an up-shifter
* code 0, 1, 7, 8, 15, 16, 31, 32, 47, 48, 62, 63; t5 is inverted
.param s0={t_start} s1={s0 + segment} s2={s1 + segment} s3={s2 + segment}
.param s4={s3 + segment} s5={s4 + segment} s6={s5 + segment} s7={s6 + segment}
.param s8={s7 + segment} s9={s8 + segment} s10={s9 + segment} s11={s10 + segment}
.param e=10n
vt5 t5_s 0 pwl(0 0 10u {vdd} {s7 + 1u} {vdd} {s7 + 1u + e} 0)
vt4 t4_s 0 pwl(0 0 {s5 + 1u} 0 {s5 + 1u + e} {vdd} {s7 + 1u} {vdd} {s7 + 1u + e} 0
+ {s9 + 1u} 0 {s9 + 1u + e} {vdd})
vt3 t3_s 0 pwl(0 0 {s3 + 1u} 0 {s3 + 1u + e} {vdd} {s5 + 1u} {vdd} {s5 + 1u + e} 0
+ {s6 + 1u} 0 {s6 + 1u + e} {vdd} {s7 + 1u} {vdd} {s7 + 1u + e} 0
+ {s8 + 1u} 0 {s8 + 1u + e} {vdd} {s9 + 1u} {vdd} {s9 + 1u + e} 0
+ {s10 + 1u} 0 {s10 + 1u + e} {vdd})
vt2 t2_s 0 pwl(0 0 {s2 + 1u} 0 {s2 + 1u + e} {vdd} {s3 + 1u} {vdd} {s3 + 1u + e} 0
+ {s4 + 1u} 0 {s4 + 1u + e} {vdd} {s5 + 1u} {vdd} {s5 + 1u + e} 0
+ {s6 + 1u} 0 {s6 + 1u + e} {vdd} {s7 + 1u} {vdd} {s7 + 1u + e} 0
+ {s8 + 1u} 0 {s8 + 1u + e} {vdd} {s9 + 1u} {vdd} {s9 + 1u + e} 0
+ {s10 + 1u} 0 {s10 + 1u + e} {vdd})
vt1 t1_s 0 pwl(0 0 {s2 + 1u} 0 {s2 + 1u + e} {vdd} {s3 + 1u} {vdd} {s3 + 1u + e} 0
+ {s4 + 1u} 0 {s4 + 1u + e} {vdd} {s5 + 1u} {vdd} {s5 + 1u + e} 0
+ {s6 + 1u} 0 {s6 + 1u + e} {vdd} {s7 + 1u} {vdd} {s7 + 1u + e} 0
+ {s8 + 1u} 0 {s8 + 1u + e} {vdd} {s9 + 1u} {vdd} {s9 + 1u + e} 0
+ {s10 + 1u} 0 {s10 + 1u + e} {vdd})
vt0 t0_s 0 pwl(0 0 {s1 + 1u} 0 {s1 + 1u + e} {vdd} {s3 + 1u} {vdd} {s3 + 1u + e} 0
+ {s4 + 1u} 0 {s4 + 1u + e} {vdd} {s5 + 1u} {vdd} {s5 + 1u + e} 0
+ {s6 + 1u} 0 {s6 + 1u + e} {vdd} {s7 + 1u} {vdd} {s7 + 1u + e} 0
+ {s8 + 1u} 0 {s8 + 1u + e} {vdd} {s9 + 1u} {vdd} {s9 + 1u + e} 0
+ {s11 + 1u} 0 {s11 + 1u + e} {vdd})
vpd pd_s 0 0
vshort short_s 0 0
rt5 t5_s t5 1k
rt4 t4_s t4 1k
rt3 t3_s t3 1k
rt2 t2_s t2 1k
rt1 t1_s t1 1k
rt0 t0_s t0 1k
rfast fast_s fast 1k
rpd pd_s pd 1k
rshort short_s short 1k
ct5 t5 0 10p
ct4 t4 0 10p
ct3 t3 0 10p
ct2 t2 0 10p
ct1 t1 0 10p
ct0 t0 0 10p
cfast fast 0 10p
cpd pd 0 10p
cshort short 0 10p

* tap L of the divider behind its 446 kohm, riding on vref so that each window is centred on
* its predicted trip point at every corner
.param low={-window} high={window} parked=-60m
vplan plan 0 pwl(0 {parked}
+ {s0 + park} {parked} {s0 + park + 0.5u} {low} {s0 + park + settle} {low}
+ {s0 + park + settle + ramp} {high} {s0 + park + settle + 2*ramp} {low}
+ {s1 + 0.5u} {parked}
+ {s1 + park} {parked} {s1 + park + 0.5u} {low} {s1 + park + settle} {low}
+ {s1 + park + settle + ramp} {high} {s1 + park + settle + 2*ramp} {low}
+ {s2 + 0.5u} {parked}
+ {s2 + park} {parked} {s2 + park + 0.5u} {low} {s2 + park + settle} {low}
+ {s2 + park + settle + ramp} {high} {s2 + park + settle + 2*ramp} {low}
+ {s3 + 0.5u} {parked}
+ {s3 + park} {parked} {s3 + park + 0.5u} {low} {s3 + park + settle} {low}
+ {s3 + park + settle + ramp} {high} {s3 + park + settle + 2*ramp} {low}
+ {s4 + 0.5u} {parked}
+ {s4 + park} {parked} {s4 + park + 0.5u} {low} {s4 + park + settle} {low}
+ {s4 + park + settle + ramp} {high} {s4 + park + settle + 2*ramp} {low}
+ {s5 + 0.5u} {parked}
+ {s5 + park} {parked} {s5 + park + 0.5u} {low} {s5 + park + settle} {low}
+ {s5 + park + settle + ramp} {high} {s5 + park + settle + 2*ramp} {low}
+ {s6 + 0.5u} {parked}
+ {s6 + park} {parked} {s6 + park + 0.5u} {low} {s6 + park + settle} {low}
+ {s6 + park + settle + ramp} {high} {s6 + park + settle + 2*ramp} {low}
+ {s7 + 0.5u} {parked}
+ {s7 + park} {parked} {s7 + park + 0.5u} {low} {s7 + park + settle} {low}
+ {s7 + park + settle + ramp} {high} {s7 + park + settle + 2*ramp} {low}
+ {s8 + 0.5u} {parked}
+ {s8 + park} {parked} {s8 + park + 0.5u} {low} {s8 + park + settle} {low}
+ {s8 + park + settle + ramp} {high} {s8 + park + settle + 2*ramp} {low}
+ {s9 + 0.5u} {parked}
+ {s9 + park} {parked} {s9 + park + 0.5u} {low} {s9 + park + settle} {low}
+ {s9 + park + settle + ramp} {high} {s9 + park + settle + 2*ramp} {low}
+ {s10 + 0.5u} {parked}
+ {s10 + park} {parked} {s10 + park + 0.5u} {low} {s10 + park + settle} {low}
+ {s10 + park + settle + ramp} {high} {s10 + park + settle + 2*ramp} {low}
+ {s11 + 0.5u} {parked}
+ {s11 + park} {parked} {s11 + park + 0.5u} {low} {s11 + park + settle} {low}
+ {s11 + park + settle + ramp} {high} {s11 + park + settle + 2*ramp} {low})
vcentre centre 0 pwl(0 {trip_mid - 32*step_design}
+ {s1 + 1u} {trip_mid - 32*step_design} {s1 + 1u + e} {trip_mid - 31*step_design}
+ {s2 + 1u} {trip_mid - 31*step_design} {s2 + 1u + e} {trip_mid - 25*step_design}
+ {s3 + 1u} {trip_mid - 25*step_design} {s3 + 1u + e} {trip_mid - 24*step_design}
+ {s4 + 1u} {trip_mid - 24*step_design} {s4 + 1u + e} {trip_mid - 17*step_design}
+ {s5 + 1u} {trip_mid - 17*step_design} {s5 + 1u + e} {trip_mid - 16*step_design}
+ {s6 + 1u} {trip_mid - 16*step_design} {s6 + 1u + e} {trip_mid - step_design}
+ {s7 + 1u} {trip_mid - step_design} {s7 + 1u + e} {trip_mid}
+ {s8 + 1u} {trip_mid} {s8 + 1u + e} {trip_mid + 15*step_design}
+ {s9 + 1u} {trip_mid + 15*step_design} {s9 + 1u + e} {trip_mid + 16*step_design}
+ {s10 + 1u} {trip_mid + 16*step_design} {s10 + 1u + e} {trip_mid + 30*step_design}
+ {s11 + 1u} {trip_mid + 30*step_design} {s11 + 1u + e} {trip_mid + 31*step_design})
btap tap_s 0 v = v(vref) + v(centre) + v(plan)
rtap tap_s inp 446k
ctap inp 0 50f

xcomp inp vref out vdd_comp 0 pd short fast t5 t4 t3 t2 t1 t0 vbp vbpc vbn vbnc comparator

* loads as in the monitor: the driver's input inverter, a down-shifter and the wire
.include cells/driver.spice
xload_driver out out_n vdd 0 drv_inv
xload_shifter out out_d vddd vdd 0 lvldn
cwire out 0 30f

* the run stopped with timestep too small at a decision (slow_cold, falling edge of code 63)
* until the charge tolerance was cut to 1e-16 C; trtol=1 is what d_cosim sets in the logic
* benches, and the 1 Tohm shunt on every node helps the npn13G2 converge. The 150 ns step limit
* keeps each decision over several steps; with 1 us the run stopped at 392.6 us at slow_cold
* (note on a comparator decision inside one long step)
.options trtol=1 rshunt=1e12 chgtol=1e-16
.control
save out vdd vref inp vsupply#branch
let t_stop = t_start + 12*segment
tran 100n $&t_stop 0 150n
rusage all
let complete = time[length(time)-1] gt t_stop - 0.1u
let misses = 0

* trip point of each code: the mean of the tap against vref at the output's rising edge on the
* up ramp and its falling edge on the down ramp, so the comparator's delay cancels
let trips = vector(12)*0
let delays = vector(12)*0
let k = 0
while k lt 12
  let up_from = t_start + k*segment + park + settle
  let up_to = up_from + ramp
  let down_to = up_to + ramp
  let t_up = -1
  let t_down = -1
  meas tran t_up when v(out)=$&half rise=1 from=$&up_from to=$&up_to
  meas tran t_down when v(out)=$&half fall=1 from=$&up_to to=$&down_to
  if (t_up gt up_from) and (t_up lt up_to) and (t_down gt up_to) and (t_down lt down_to)
    meas tran tap_up find v(inp) at=$&t_up
    meas tran ref_up find v(vref) at=$&t_up
    meas tran tap_down find v(inp) at=$&t_down
    meas tran ref_down find v(vref) at=$&t_down
    let trips[k] = 0.5*((tap_up - ref_up) + (tap_down - ref_down))
    let delays[k] = 0.5*((tap_up - ref_up) - (tap_down - ref_down))/slope
  else
    let misses = misses + 1
  end
  let k = k + 1
end

* supply current over the first park, output low
let i_from = t_start - 10u
let i_comp = 1
meas tran i_comp avg vsupply#branch from=$&i_from to=$&t_start

* dac figures
if complete and (misses eq 0) and (i_comp lt 1)
  let trim_lsb_mv = 1000*(trips[11] - trips[0])/63
  let trim_span_pos_mv = 1000*(trips[11] - trips[7])
  let trim_span_neg_mv = 1000*(trips[7] - trips[0])
  let trip_mid_mv = 1000*trips[7]
  let trim_dnl_lsb = 0
  foreach k 0 2 4 6 8 10
    let dnl = 1000*(trips[$k + 1] - trips[$k])/trim_lsb_mv - 1
    let trim_dnl_lsb = max(trim_dnl_lsb, abs(dnl))
  end
  let delay_us = 1e6*vecmax(abs(delays))
  let i_comp_ua = 1e6*i_comp
  print trim_span_pos_mv trim_span_neg_mv trim_lsb_mv trim_dnl_lsb trip_mid_mv delay_us i_comp_ua
else
  echo comparator: run incomplete or a trip point missing; no figures
  print complete misses
end
.endc
.end
