cold_hold: rail held at 1.5 V for 1 ms before its ramp, then a second calibration after a host reset
.param t_reset=5u t_hold=1m t_slow={t_hold} t_again=1.14m
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/monitor_body.inc

* the clock runs at 50 kHz through the hold, where the logic only waits for ANALOG_OK
* the reset at t_again makes the logic search again on a rail that never dipped, and both searches
* must give the same codes
vrail rail_s 0 pwl(0 0 10u 1.5 {10u+t_hold} 1.5 {20u+t_hold} {vdd})
vbot bot_s 0 {0.95*vdd/4}
vpd pd_s 0 0

.control
save vdd ready vddd tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d th5_d th4_d th3_d th2_d th1_d th0_d
tran 100n 1.3m 0 150n
rusage all
let complete = time[length(time)-1] gt 1.2999m
let half = 0.5*v(vddd)[length(v(vddd))-1]

* READY must wait for the rail, then rise once before the second reset and once after it
let t_first = -1
let t_second = -1
meas tran t_first when v(ready)=$&half rise=1
let again_from = 1.14m + 2.1u
meas tran t_second when v(ready)=$&half rise=1 from=$&again_from
let found = (t_first gt 0) and (t_first lt 1.14m) and (t_second gt again_from)
let ready_in_hold = t_first lt 1.02m

* codes 2 us after each READY
let code_shift = -1
if found
  let code_shift = 0
  foreach run first second
    let t_check = t_$run + 2u
    let code_l = 0
    let code_h = 0
    let weight = 32
    foreach bit 5 4 3 2 1 0
      let l_level = -1
      let h_level = -1
      meas tran l_level find v(tl{$bit}_d) at=$&t_check
      meas tran h_level find v(th{$bit}_d) at=$&t_check
      let found = found and (l_level ge 0) and (h_level ge 0)
      let code_l = code_l + weight*(l_level gt half)
      let code_h = code_h + weight*(h_level gt half)
      let weight = weight/2
    end
    let code_l_$run = code_l + 32 - 64*(code_l ge 32)
    let code_h_$run = code_h + 32 - 64*(code_h ge 32)
  end
  let code_shift = abs(code_l_first - code_l_second) + abs(code_h_first - code_h_second)
end

let t_ready_held_us = (t_first - 1.02m)*1e6
if complete and found
  print ready_in_hold code_shift t_ready_held_us code_l_first code_h_first code_l_second code_h_second
else
  echo cold_hold: run incomplete or READY missing before or after the second reset; no figures
  print complete t_first t_second
end
.endc
.end
