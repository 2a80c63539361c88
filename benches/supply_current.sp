supply_current: current from the rail and the bottom cell after calibration, and in power-down
.param t_reset=5u t_slow=0 t_again=1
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
tran 100n 400u 0 150n
rusage all
let complete = time[length(time)-1] gt 399.9u
let half = 0.5*v(vddd)[length(v(vddd))-1]

* READY before the first window and held until the power-down
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
let found = (t_ready gt 0) and (t_ready lt 180u)
let ready_low = -1
if found
  let held_from = t_ready + 1u
  meas tran ready_low min v(ready) from=$&held_from to=299u
end
let found = found and (ready_low gt half)

* average currents from the rail and the bottom cell in each window
foreach window low mid high pd
  let rail_$window = 1
  let bot_$window = 1
end
meas tran rail_low avg i(vrail) from=180u to=200u
meas tran bot_low avg i(vbot) from=180u to=200u
meas tran rail_mid avg i(vrail) from=230u to=250u
meas tran bot_mid avg i(vbot) from=230u to=250u
meas tran rail_high avg i(vrail) from=280u to=300u
meas tran bot_high avg i(vbot) from=280u to=300u
meas tran rail_pd avg i(vrail) from=350u to=400u
meas tran bot_pd avg i(vbot) from=350u to=400u
* the sources deliver current, so every average that was measured is negative
foreach window low mid high pd
  let found = found and (rail_$window lt 0)
end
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

if complete and found
  print i_active_ua i_below_ua i_between_ua i_above_ua i_pd_na
else
  echo supply_current: run incomplete, READY missing or lost, or a current not measured; no figures
  print complete t_ready ready_low
end
.endc
.end
