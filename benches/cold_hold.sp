cold_hold: rail held at 1.5 V for 1 ms before its ramp, against a plain ramp
.param t_reset=5u t_hold=1u t_slow={t_hold} n_clock=120
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/monitor_body.inc

* the clock runs at 50 kHz through the hold to keep the run short; the logic only waits there
vrail rail_s 0 pwl(0 0 10u 1.5 {10u+t_hold} 1.5 {20u+t_hold} {vdd})
vbot bot_s 0 {0.95*vdd/4}
vpd pd_s 0 0

.control
save vdd ready vddd tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d
+ th5_d th4_d th3_d th2_d th1_d th0_d
set runs = ( plain held )
foreach run $runs
  set stop = 300u
  if $run eq held
    alterparam t_hold=1m
    reset
    set stop = 1.25m
  end
  tran 100n $stop 0 1u
  let half = 0.5*v(vddd)[length(v(vddd))-1]
  let t_end = 20u
  if $run eq held
    let t_end = 1.02m
  end
  meas tran t_ready when v(ready)=$&half rise=1
  let t_check = t_ready + 2u
  let code_l = 0
  let code_h = 0
  let weight = 32
  foreach bit 5 4 3 2 1 0
    meas tran l_$bit find v(tl{$bit}_d) at=$&t_check
    meas tran h_$bit find v(th{$bit}_d) at=$&t_check
    let code_l = code_l + weight*(l_$bit gt half)
    let code_h = code_h + weight*(h_$bit gt half)
    let weight = weight/2
  end
  let code_l = code_l + 32 - 64*(code_l ge 32)
  let code_h = code_h + 32 - 64*(code_h ge 32)
  let early = t_ready lt t_end
  let after_us = (t_ready - t_end)*1e6
  setplot const
  let code_l_$run = $&code_l
  let code_h_$run = $&code_h
  let early_$run = $&early
  let after_us_$run = $&after_us
end
let ready_in_hold = early_held
let t_ready_held_us = after_us_held
let code_shift = abs(code_l_held - code_l_plain) + abs(code_h_held - code_h_plain)
print ready_in_hold t_ready_held_us code_shift code_l_plain code_h_plain code_l_held code_h_held
.endc
.end
