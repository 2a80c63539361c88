supply_current: current from the rail and the bottom cell after calibration, and in power-down
.param t_reset=5u t_slow=0 n_clock=120
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/monitor_body.inc

* both inputs below their trip points, then comparator L above, then both above, then power-down
vrail rail_s 0 pwl(0 0 10u {vdd})
vbot bot_s 0 pwl(0 {0.95*vdd/4} 200u {0.95*vdd/4} 201u 1.2 250u 1.2 251u 2.0)
vpd pd_s 0 pwl(0 0 300u 0 300.01u {vddd})

.control
save vdd ready vddd vrail#branch vbot#branch
tran 100n 400u 0 1u
let half = 0.5*v(vddd)[length(v(vddd))-1]
meas tran t_ready when v(ready)=$&half rise=1
let cal_late = (t_ready gt 180u)
meas tran rail_low avg i(vrail) from=180u to=200u
meas tran bot_low avg i(vbot) from=180u to=200u
meas tran rail_mid avg i(vrail) from=230u to=250u
meas tran bot_mid avg i(vbot) from=230u to=250u
meas tran rail_high avg i(vrail) from=280u to=300u
meas tran bot_high avg i(vbot) from=280u to=300u
meas tran rail_pd avg i(vrail) from=350u to=400u
meas tran bot_pd avg i(vbot) from=350u to=400u
let i_below_ua = -(rail_low + bot_low)*1e6
let i_between_ua = -(rail_mid + bot_mid)*1e6
let i_above_ua = -(rail_high + bot_high)*1e6
let i_active_ua = i_below_ua
if i_between_ua gt i_active_ua
  let i_active_ua = i_between_ua
end
if i_above_ua gt i_active_ua
  let i_active_ua = i_above_ua
end
let i_pd_na = -(rail_pd + bot_pd)*1e9
print i_active_ua i_below_ua i_between_ua i_above_ua i_pd_na cal_late
.endc
.end
