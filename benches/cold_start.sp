cold_start: rail ramp to calibrated, valid outputs with a 1 MHz clock
.param t_reset=5u t_slow=0 n_clock=120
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
tran 100n 250u 0 1u
let half = 0.5*v(vddd)[length(v(vddd))-1]
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
let t_ready_us = t_ready*1e6
let t_check = t_ready + 2u
let st_wrong = 0
meas tran st0_level find v(st0) at=$&t_check
meas tran st1_level find v(st1) at=$&t_check
if st0_level gt half
  let st_wrong = st_wrong + 1
end
if st1_level gt half
  let st_wrong = st_wrong + 1
end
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
* the dac inverts its msb
let code_l = code_l + 32 - 64*(code_l ge 32)
let code_h = code_h + 32 - 64*(code_h ge 32)
print t_ready_us st_wrong code_l code_h
.endc
.end
