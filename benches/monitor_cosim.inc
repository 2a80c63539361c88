* rail-domain monitor with the calibration logic in Icarus behind the real level shifters,
* on a stiff rail with the switch gate loads; the deck gives the cal_fsm d_cosim model, drives
* rail_s, bot_s and pd_s and sets t_reset and t_slow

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
+ [short fast hold ready st1 st0 tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0] logic_out

* the kit's mos models have no newton limiting, so logic edges need a fine charge tolerance;
* d_cosim cuts the truncation tolerance to 1 for the whole circuit, and xtrtol gives the analog
* part its default back
.option chgtol=1e-16 xtrtol=7

rrail rail_s vdd 1
crail vdd 0 100n
rbot bot_s bot 0.5
cbot bot 0 1u

xload vdd 0 g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b gate_load

xhost vddd_s rst_n_s clk_s ready pd host_drive vddd_level={vddd} t_supply=0 t_reset={t_reset} t_slow={t_slow} n_clock={n_clock}
rvddd vddd_s vddd 1
cvddd vddd 0 100n
rrst rst_n_s rst_n 1k
rclk clk_s clk 1k
cclk clk 0 5f
rpd pd_s pd 1k

xanalog vdd 0 vddd bot pd short fast hold tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0
+ a_d b_d analog_ok g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog
