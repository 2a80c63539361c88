* whole monitor: rail-domain part and the calibration logic on the kit's cells
.subckt illas vdd vss vddd bot clk rst_n pd ready st1 st0
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
xanalog vdd vss vddd bot pd short fast hold
+ tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0
+ a_d b_d analog_ok
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog
xlogic a_d b_d clk rst_n pd analog_ok short fast hold ready st1 st0
+ tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0 vddd vss cal_fsm
.ends illas
