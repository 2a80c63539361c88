pd_after_move: current in power-down with PD raised about 2, 10 and 29 us after a move
* The rail domain without the logic, so the moves and power-downs cost no clock. SHORT, FAST
* and HOLD are low and the trims at mid-scale, each through 1 kohm from the logic's side. Each
* move steps the bottom cell across a threshold (AS to SP at 0.8 V to 1.2 V, and back). PD then
* rises at a set time after the step and is held for 25 us, and the current of the rail and the
* bottom cell is averaged over the last 10 us of it. The blanking timer's ramp runs from 0 V
* to the rail over some tens of microseconds after a making edge, and power-down freezes it, so
* the three delays leave it below the detector's nmos threshold, between the detector's two
* thresholds, and high on its way to the rail. Each wake and move costs thousands of time
* points, so there are three.
.include cells/illas_analog.spice
.include benches/bank.inc
.csparam rail = {vdd}

vrail rail_s 0 pwl(0 0 10u {vdd})
rrail rail_s vdd 10
crail vdd 0 100n
xload vdd 0 g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b gate_load

* steps at 30, 70 and 120 us; power-downs from 33, 82 and 150 us, each for 25 us
vbot bot_s 0 pwl(0 0.8 30u 0.8 30.1u 1.2 70u 1.2 70.1u 0.8 120u 0.8 120.1u 1.2)
rbot bot_s bot 0.5
cbot bot 0 1u
vpd pd_s 0 pwl(0 0
+ 33u 0 33.01u {vddd} 58u {vddd} 58.01u 0
+ 82u 0 82.01u {vddd} 107u {vddd} 107.01u 0
+ 150u 0 150.01u {vddd} 175u {vddd})
rpd pd_s pd 1k

vddd_s vddd_s 0 {vddd}
rvddd vddd_s vddd 1
cvddd vddd 0 100n
vlow low 0 0
rshort low short_d 1k
rfast low fast_d 1k
rhold low hold_d 1k
rtl5 low tl5_d 1k
rtl4 low tl4_d 1k
rtl3 low tl3_d 1k
rtl2 low tl2_d 1k
rtl1 low tl1_d 1k
rtl0 low tl0_d 1k
rth5 low th5_d 1k
rth4 low th4_d 1k
rth3 low th3_d 1k
rth2 low th2_d 1k
rth1 low th1_d 1k
rth0 low th0_d 1k

xdut vdd 0 vddd bot pd short_d fast_d hold_d tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d
+ th5_d th4_d th3_d th2_d th1_d th0_d a_d b_d analog_ok_d
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog

* the logic's input bridges and wires as the next stage of the down-shifters
ca_d a_d 0 10f
cb_d b_d 0 10f
cok_d analog_ok_d 0 10f

* the charge tolerance of the whole-monitor decks, for the driver's small logic nodes
.option chgtol=1e-16

.control
save vdd bot pd g_s2 g_p1b vrail#branch vbot#branch
tran 100n 175u 0 150n
rusage all
let complete = time[length(time)-1] gt 174.9u
let half = 0.5*rail

* making edge of each move: P1B on for SP, S2 on for AS
let t_make_1 = -1
let t_make_2 = -1
let t_make_3 = -1
meas tran t_make_1 when v(g_p1b)=$&half rise=1 from=30u
meas tran t_make_2 when v(g_s2)=$&half rise=1 from=70u
meas tran t_make_3 when v(g_p1b)=$&half rise=1 from=120u

* each making edge must come after its step and before its power-down
let found = (t_make_1 gt 30u) and (t_make_1 lt 33u) and (t_make_2 gt 70u) and (t_make_2 lt 82u)
let found = found and (t_make_3 gt 120u) and (t_make_3 lt 150u)

* averages over the last 10 us of each power-down
foreach k 1 2 3
  let rail_$k = 1
  let bot_$k = 1
end
meas tran rail_1 avg i(vrail) from=48u to=58u
meas tran bot_1 avg i(vbot) from=48u to=58u
meas tran rail_2 avg i(vrail) from=97u to=107u
meas tran bot_2 avg i(vbot) from=97u to=107u
meas tran rail_3 avg i(vrail) from=165u to=175u
meas tran bot_3 avg i(vbot) from=165u to=175u
* the rail source delivers current, so each measured average is negative
foreach k 1 2 3
  let found = found and (rail_$k lt 0)
end

* delays from each making edge to PD, and the currents in the same order
let delay_1_us = (33u - t_make_1)*1e6
let delay_2_us = (82u - t_make_2)*1e6
let delay_3_us = (150u - t_make_3)*1e6
let i_pd_1_na = -(rail_1 + bot_1)*1e9
let i_pd_2_na = -(rail_2 + bot_2)*1e9
let i_pd_3_na = -(rail_3 + bot_3)*1e9
let i_pd_max_na = i_pd_1_na
if i_pd_2_na gt i_pd_max_na
  let i_pd_max_na = i_pd_2_na
end
if i_pd_3_na gt i_pd_max_na
  let i_pd_max_na = i_pd_3_na
end

if complete and found
  print i_pd_max_na i_pd_1_na i_pd_2_na i_pd_3_na delay_1_us delay_2_us delay_3_us
else
  echo pd_after_move: run incomplete, a move missing or a current not measured; no figures
  print complete t_make_1 t_make_2 t_make_3
end
.endc
.end
