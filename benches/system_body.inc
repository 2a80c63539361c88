* whole-monitor run shared by the system decks; vc0, vddd_host and t_stop come from the deck

* bank at rest, every cell at vc0, rail capacitor empty
* the 100 nF rail capacitor is 40 % of the series stack, so each move shares charge and leaves
* the bottom cell 55 to 141 mV away from the threshold it crossed; the margin right after a move
* is shown by supply_step at 5 mV, not here
xbank vdd 0 bot g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b bank
+ ccell=1u esr=0.5 rleak=2meg vc0={vc0}
crail vdd 0 100n ic=0

* harvester at 2 mA until the bank first reaches AP, then a 0.75 mA load alone
* the load stays below what the mid-rail switches carry at the bottom of SP, where a 1.73 V rail
* leaves 30 mV above the range across about 30 ohm; 4 mA took the rail to 1.65 V there
xload vdd g_p3b host_load iload=0.75m iharvest=2m

* host: logic supply, reset, and a 1 MHz clock gated by READY and PD
xhost vddd_s rst_n_s clk_s ready pd host_drive vddd_level={vddd_host} t_supply=5u t_reset=100u
rvddd vddd_s vddd 1
rrst rst_n_s rst_n 1k
rclk clk_s clk 1k
vpd pd_s 0 0
rpd pd_s pd 1k
cvddd vddd 0 100n

* the charge tolerance and xtrtol as in benches/monitor_body.inc and the logic-free system decks;
* without them the run stops at the rail detector's trip near 1.38 V
* the 150 ns step limit of the tran line for the reason given in benches/monitor_body.inc
.option chgtol=1e-16 xtrtol=7

xdut vdd 0 vddd bot pd short_d fast_d hold_d tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d
+ th5_d th4_d th3_d th2_d th1_d th0_d a_d b_d analog_ok_d
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog
.include benches/logic.inc
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"]

.control
set wr_singlescale
set wr_vecnames
save vdd bot ready vddd g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
tran 1u $&t_stop 0 150n uic
rusage all
wrdata system.dat vdd bot ready vddd g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
.endc
