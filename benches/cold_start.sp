cold_start: rail ramp to calibrated, valid outputs with a 1 MHz clock
.param t_reset=5u t_slow=0 t_again=1
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/monitor_body.inc

* rail from 0 to the corner's value in 10 us, bottom cell below the first threshold
vrail rail_s 0 pwl(0 0 10u {vdd})
vbot bot_s 0 {0.95*vdd/4}
vpd pd_s 0 0

.control
save vdd ready st0 st1 vddd tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d
+ th5_d th4_d th3_d th2_d th1_d th0_d
tran 100n 250u 0 150n
rusage all
let complete = time[length(time)-1] gt 249.9u
let half = 0.5*v(vddd)[length(v(vddd))-1]

* readiness, then both decisions low and both codes 2 us later
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
let found = (t_ready gt 0) and (t_ready lt 247u)
let st_wrong = 2
let code_l = -1
let code_h = -1
if found
  let t_check = t_ready + 2u
  let st0_level = -1
  let st1_level = -1
  meas tran st0_level find v(st0) at=$&t_check
  meas tran st1_level find v(st1) at=$&t_check
  let found = found and (st0_level ge 0) and (st1_level ge 0)
  let st_wrong = (st0_level gt half) + (st1_level gt half)
  let code_l = 0
  let code_h = 0
  let weight = 32
  foreach bit 5 4 3 2 1 0
    let l_$bit = -1
    let h_$bit = -1
    meas tran l_$bit find v(tl{$bit}_d) at=$&t_check
    meas tran h_$bit find v(th{$bit}_d) at=$&t_check
    let found = found and (l_$bit ge 0) and (h_$bit ge 0)
    let code_l = code_l + weight*(l_$bit gt half)
    let code_h = code_h + weight*(h_$bit gt half)
    let weight = weight/2
  end
  * the dac inverts its msb
  let code_l = code_l + 32 - 64*(code_l ge 32)
  let code_h = code_h + 32 - 64*(code_h ge 32)
end

let t_ready_us = t_ready*1e6
if complete and found
  print t_ready_us st_wrong code_l code_h
else
  echo cold_start: run incomplete, READY missing or a level not found; no figures
  print complete t_ready
end
.endc
.end
