* whole monitor on a stiff rail with the switch gate loads, shared by the shorter decks
* the deck drives rail_s, bot_s and pd_s and sets t_reset, t_slow and t_again

rrail rail_s vdd 1
crail vdd 0 100n
rbot bot_s bot 0.5
cbot bot 0 1u

xload vdd 0 g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b gate_load

xhost vddd_s rst_n_s clk_s ready pd host_drive vddd_level={vddd} t_supply=0 t_reset={t_reset} t_slow={t_slow}
+ t_again={t_again}
rvddd vddd_s vddd 1
cvddd vddd 0 100n
rrst rst_n_s rst_n 1k
rclk clk_s clk 1k
rpd pd_s pd 1k

xdut vdd 0 vddd bot pd short_d fast_d hold_d tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d
+ th5_d th4_d th3_d th2_d th1_d th0_d a_d b_d analog_ok_d
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog

* a charge tolerance below the charge of the small logic nodes keeps the step short at every
* edge, because the kit's MOS models have no Newton limiting and a failed step inherits its
* iterate; xtrtol gives the analog part the default truncation tolerance that the bridges cut to 1
.option chgtol=1e-16 xtrtol=7
* each whole-monitor deck's step limit of 150 ns (75 ns in supply_step) keeps a comparator
* decision over several steps; across one longer step the gain chain sends Newton to NaN (note
* on a comparator decision inside one long step)

.include benches/logic.inc
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"]
