wake: power-down released, trim retained, to a valid decision of both comparators
.param t_reset=5u t_slow=0 n_clock=300
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/monitor_body.inc

* bottom cell between the two thresholds, so A is high and B low
vrail rail_s 0 pwl(0 0 10u {vdd})
vbot bot_s 0 1.2
vpd pd_s 0 pwl(0 0 220u 0 220.01u {vddd} 260u {vddd} 260.01u 0)

.control
save vdd ready st0 st1 vddd pd
tran 100n 300u 0 1u
let half = 0.5*v(vddd)[length(v(vddd))-1]
meas tran t_first when v(ready)=$&half rise=1
meas tran t_release when v(pd)=$&half fall=1
meas tran t_again when v(ready)=$&half rise=1 from=$&t_release
let t_valid_us = (t_again - t_release)*1e6
let t_check = t_again + 2u
meas tran st0_level find v(st0) at=$&t_check
meas tran st1_level find v(st1) at=$&t_check
let st_wrong = (st0_level lt half) + (st1_level gt half)
let cal_late = (t_first gt 220u)
print t_valid_us st_wrong cal_late
.endc
.end
