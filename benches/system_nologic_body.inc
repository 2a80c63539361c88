* whole-monitor run with the logic supply absent, shared by the decks that need it
* the unpowered logic is left out; its outputs sit at 0 V through its own n-wells, which the
* 100 kohm resistors stand for

* the kit's mos models have no newton limiting, so every driver edge needs a fine charge
* tolerance to keep the iterates finite
* the 150 ns step limit of the tran line for the reason given in benches/monitor_body.inc
.option chgtol=1e-16

* bank at rest, every cell at vc0, rail capacitor empty
* the rail capacitor shares charge with the cells at every move, as in benches/system_body.inc
xbank vdd 0 bot g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b bank
+ ccell=1u esr=0.5 rleak=2meg vc0={vc0}
crail vdd 0 100n ic=0

* harvester at 2 mA until the bank first reaches AP, then a 0.75 mA load alone
* the load stays below what the mid-rail switches carry at the bottom of SP, where a 1.73 V rail
* leaves 30 mV above the range across about 30 ohm; 4 mA took the rail to 1.65 V there
xload vdd g_p3b host_load iload=0.75m iharvest=2m

* host: logic supply absent
vvddd vddd_s 0 0
rvddd vddd_s vddd 1
cvddd vddd 0 100n
rready ready 0 100k

xdut vdd 0 vddd bot pd short fast hold tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0
+ a_d b_d analog_ok_d g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog
rpd pd 0 100k
rshort short 0 100k
rfast fast 0 100k
rhold hold 0 100k
rtl5 tl5 0 100k
rtl4 tl4 0 100k
rtl3 tl3 0 100k
rtl2 tl2 0 100k
rtl1 tl1 0 100k
rtl0 tl0 0 100k
rth5 th5 0 100k
rth4 th4 0 100k
rth3 th3 0 100k
rth2 th2 0 100k
rth1 th1 0 100k
rth0 th0 0 100k
ca_d a_d 0 10f
cb_d b_d 0 10f
cok_d analog_ok_d 0 10f

.control
set wr_singlescale
set wr_vecnames
save vdd bot ready vddd g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
tran 1u $&t_stop 0 150n uic
rusage all
wrdata system.dat vdd bot ready vddd g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
.endc
