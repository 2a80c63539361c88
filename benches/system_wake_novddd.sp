system_wake_novddd: whole monitor in all-series at 0.6 V cells, power-down, then the logic supply removed
.param vc0=0.6 t_reset=20u t_pd=130u t_lost=150u
.csparam t_stop=250u
.csparam t_lost=150u
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/logic.inc
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"]

* xtrtol keeps d_cosim from cutting the truncation tolerance to 1 for the whole circuit. Without
* the fine charge tolerance the run stops at 20.3 us on the bandgap's npn13G2, with a 1 us and
* with a 200 ns step limit alike. The 150 ns step limit keeps a comparator decision over several
* steps (note on a comparator decision inside one long step); with a 1 us limit the run stopped
* at 162.8 us.
.option xtrtol=7 chgtol=1e-16

* bank at rest, every cell at vc0, rail capacitor empty
xbank vdd 0 bot g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b bank
+ ccell=1u esr=0.5 rleak=2meg vc0={vc0}
crail vdd 0 100n ic=0

* harvester at 10 mA until the rail capacitor is at 2.5 V, then idle, so that the cells stay
* near 0.6 V and the bank stays in all-series through the sleep
iharvest 0 vdd pwl(0 10m 25u 10m 26u 0)

* host: logic supply from the start, power-down at t_pd, then the logic supply removed at t_lost
* with reset and the power-down pin falling with it
vvddd vddd_s 0 pwl(0 0 10u {vddd} {t_lost} {vddd} {t_lost+10u} 0)
rvddd vddd_s vddd 1
cvddd vddd 0 100n
vreset rst_n_s 0 pwl(0 0 {t_reset} 0 {t_reset+10n} {vddd} {t_lost} {vddd} {t_lost+10u} 0)
rrst rst_n_s rst_n 1k
vpd pd_s 0 pwl(0 0 {t_pd} 0 {t_pd+10n} {vddd} {t_lost} {vddd} {t_lost+10u} 0)
rpd pd_s pd 1k

* clock cycles only up to power-down, since every pulse edge is a breakpoint
vclock raw 0 pulse(0 {vddd} {t_reset+1u} 5n 5n 495n 1u {floor((t_pd - t_reset)/1u) - 1})
bclock clk_s 0 v = v(raw) * (v(ready) < {vddd/2} && v(pd) < {vddd/2} && v(rst_n) > {vddd/2} ? 1 : 0)
rclk clk_s clk 1k
xdut vdd 0 vddd bot pd short_d fast_d hold_d tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d
+ th5_d th4_d th3_d th2_d th1_d th0_d a_d b_d analog_ok_d
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog

.control
set wr_singlescale
set wr_vecnames
save vdd bot ready vddd pd g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
+ xdut.pd xdut.analog_ok xdut.logic_off xdut.short xdut.fast xdut.hold
+ xdut.tl5 xdut.tl4 xdut.tl3 xdut.tl2 xdut.tl1 xdut.tl0
+ xdut.th5 xdut.th4 xdut.th3 xdut.th2 xdut.th1 xdut.th0
tran 1u $&t_stop 0 150n uic
rusage all
wrdata system.dat vdd bot ready vddd g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
echo AS > system.states

* the wake: rail-domain pd low and the analog blocks back after the logic supply is lost
let t_check = t_stop - 2u
let pd_rail = v(xdut.pd) - v(vdd)/2
let ok_rail = v(xdut.analog_ok) - v(vdd)/2
let pd_before = -1
meas tran pd_before find pd_rail at=$&t_lost
let pd_low = -1
meas tran pd_low when pd_rail=0 fall=1 from=$&t_lost
let ok_back = -1
meas tran ok_back when ok_rail=0 rise=1 from=$&t_lost
let cleared = 0
foreach line short fast hold tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0
  let level = 1
  meas tran level find v(xdut.$line) at=$&t_check
  let cleared = cleared + (level lt 0.1)
end
if pd_before > 0 and pd_low > 0 and ok_back > pd_low and cleared = 15
  let t_wake_pd_us = (pd_low - t_lost)*1e6
  let t_wake_us = (ok_back - t_lost)*1e6
  echo "t_wake_pd_us = $&t_wake_pd_us"
  echo "t_wake_us = $&t_wake_us"
else
  echo "system_wake_novddd: no wake, pd $&pd_before $&pd_low, analog_ok $&ok_back, $&cleared lines cleared"
end
.endc
.end
