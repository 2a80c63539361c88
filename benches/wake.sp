wake: power-down released, trim retained, to a valid decision of both comparators
.param t_reset=5u t_slow=0 t_again=1
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/monitor_body.inc

* bottom cell between the two thresholds, so A is high and B low
vrail rail_s 0 pwl(0 0 10u {vdd})
vbot bot_s 0 1.2
vpd pd_s 0 pwl(0 0 220u 0 220.01u {vddd} 260u {vddd} 260.01u 0)

* the run holds 100 us after the release, so a wake slower than the 30 us limit still gives
* its figure
.control
save vdd ready st0 st1 vddd pd
tran 100n 360u 0 150n
rusage all
let complete = time[length(time)-1] gt 359.9u
let half = 0.5*v(vddd)[length(v(vddd))-1]

* calibrated before the power-down, then ready again after its release
let t_first = -1
let t_release = -1
let t_woken = -1
meas tran t_first when v(ready)=$&half rise=1
meas tran t_release when v(pd)=$&half fall=1
let found = (t_first gt 0) and (t_first lt 220u) and (t_release gt 255u)
if found
  meas tran t_woken when v(ready)=$&half rise=1 from=$&t_release
  let found = t_woken gt t_release
end

* decisions 2 us after READY: A high and B low
let st_wrong = 2
if found
  let t_check = t_woken + 2u
  let st0_level = -1
  let st1_level = -1
  meas tran st0_level find v(st0) at=$&t_check
  meas tran st1_level find v(st1) at=$&t_check
  let found = (st0_level ge 0) and (st1_level ge 0)
  let st_wrong = (st0_level lt half) + (st1_level gt half)
end

let t_valid_us = (t_woken - t_release)*1e6
if complete and found
  print t_valid_us st_wrong
else
  echo wake: run incomplete, no calibration before the power-down or no READY after it; no figures
  print complete t_first t_release t_woken
end
.endc
.end
