system_wake_novddd: whole monitor in all-series at 0.6 V cells, power-down, then the logic supply removed
.param vc0=0.6 t_reset=20u
.csparam t_stop=450u
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"]

* the kit's mos models have no newton limiting, so every driver edge needs a fine charge
* tolerance and a 200 ns step limit to keep the iterates finite
.option chgtol=1e-16

* bank at rest, every cell at vc0, rail capacitor empty
xbank vdd 0 bot g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b bank
+ ccell=1u esr=0.5 rleak=2meg vc0={vc0}
crail vdd 0 100n ic=0

* harvester at 2 mA until the first decision, then idle, so that the cells stay near 0.6 V and
* the bank stays in all-series through the sleep
iharvest 0 vdd pwl(0 2m 100u 2m 101u 0)

* host: logic supply from the start, power-down at 250 us and the logic supply removed at
* 300 us, with the power-down pin falling with it
vvddd vddd_s 0 pwl(0 0 10u {vddd} 300u {vddd} 310u 0)
rvddd vddd_s vddd 1
cvddd vddd 0 100n
vreset rst_n_s 0 pwl(0 0 {t_reset} 0 {t_reset+10n} {vddd} 300u {vddd} 310u 0)
rrst rst_n_s rst_n 1k
vpd pd_s 0 pwl(0 0 250u 0 250.01u {vddd} 300u {vddd} 310u 0)
rpd pd_s pd 1k
vclock raw 0 pulse(0 {vddd} 1u 5n 5n 495n 1u)
bclock clk_s 0 v = v(raw) * (v(ready) < {vddd/2} && v(pd) < {vddd/2} && v(rst_n) > {vddd/2} ? 1 : 0)
rclk clk_s clk 1k
cclk clk 0 5f

* calibration logic in Icarus behind the real level shifters
.model logic_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
* the clock gets a single threshold, because an edge through the band between in_low and
* in_high reaches the logic as 0, x, 1, which Icarus counts as two rising edges
.model clock_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
abridge_clock [clk] [d_clk] clock_in
abridge_in [rst_n pd analog_ok a_d b_d] [d_rst_n d_pd d_ok d_a d_b] logic_in
alogic [d_clk d_rst_n d_pd d_ok d_a d_b] [d_short d_fast d_hold d_ready d_st1 d_st0
+ d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_h5 d_h4 d_h3 d_h2 d_h1 d_h0] null cal_fsm
abridge_out [d_short d_fast d_hold d_ready d_st1 d_st0 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0
+ d_h5 d_h4 d_h3 d_h2 d_h1 d_h0]
+ [short_l fast_l hold_l ready_l st1 st0 tl5_l tl4_l tl3_l tl2_l tl1_l tl0_l th5_l th4_l th3_l th2_l th1_l th0_l] logic_out

* the bridges drive a fixed level, so each output is scaled by the logic supply to fall with
* it, as the unpowered gates would
bshort short 0 v = v(short_l) * v(vddd) / {vddd}
bfast fast 0 v = v(fast_l) * v(vddd) / {vddd}
bhold hold 0 v = v(hold_l) * v(vddd) / {vddd}
bready ready 0 v = v(ready_l) * v(vddd) / {vddd}
btl5 tl5 0 v = v(tl5_l) * v(vddd) / {vddd}
btl4 tl4 0 v = v(tl4_l) * v(vddd) / {vddd}
btl3 tl3 0 v = v(tl3_l) * v(vddd) / {vddd}
btl2 tl2 0 v = v(tl2_l) * v(vddd) / {vddd}
btl1 tl1 0 v = v(tl1_l) * v(vddd) / {vddd}
btl0 tl0 0 v = v(tl0_l) * v(vddd) / {vddd}
bth5 th5 0 v = v(th5_l) * v(vddd) / {vddd}
bth4 th4 0 v = v(th4_l) * v(vddd) / {vddd}
bth3 th3 0 v = v(th3_l) * v(vddd) / {vddd}
bth2 th2 0 v = v(th2_l) * v(vddd) / {vddd}
bth1 th1 0 v = v(th1_l) * v(vddd) / {vddd}
bth0 th0 0 v = v(th0_l) * v(vddd) / {vddd}

xdut vdd 0 vddd bot pd short fast hold tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0
+ a_d b_d analog_ok g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog

.control
set wr_singlescale
set wr_vecnames
save vdd bot ready vddd pd g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
tran 1u $&t_stop 0 200n uic
wrdata system.dat vdd bot ready vddd g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
echo AS > system.states
.endc
.end
