* logic gates, each with an estimated 5 fF of output wiring
.subckt drv_inv a y vdd vss
xn y a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire y vss 5f
.ends drv_inv

.subckt drv_nand2 a b y vdd vss
xna y a m1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnb m1 b vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpa y a vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire y vss 5f
.ends drv_nand2

.subckt drv_nand3 a b c y vdd vss
xna y a m1 vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnb m1 b m2 vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xnc m2 c vss vss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpa y a vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpb y b vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpc y c vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire y vss 5f
.ends drv_nand3

.subckt drv_nor2 a b y vdd vss
xna y a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa m1 a vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpb y b m1 vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwire y vss 5f
.ends drv_nor2

.subckt drv_nor3 a b c y vdd vss
xna y a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnc y c vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpa m1 a vdd vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpb m2 b m1 vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpc y c m2 vdd sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cwire y vss 5f
.ends drv_nor3

* gate level sense
.subckt drv_sense a y vdd vss
* threshold near vdd/2, as the dead time is timed from there
xn y a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vdd vdd sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
cwire y vss 5f
.ends drv_sense

* gate line drivers
.subckt drv_line a y vdd vss
xn1 m1 a vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1 m1 a vdd vdd sg13_hv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn2 y m1 vss vss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xp2 y m1 vdd vdd sg13_hv_pmos w=20u l=0.4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends drv_line

* non-overlap delay, rppd into cmim
.subckt drv_delay in out vdd vss
xinv in in_n vdd vss drv_inv
* about 305 kohm into 2 pF, tripping near mid-rail, for 450 ns of dead time
xr in ramp vss rppd w=0.5u l=29.4u b=19
xc ramp vss cap_cmim w=36.5u l=36.5u
* fast reset so that a short break leaves no charge behind
xrst ramp in_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdet ramp ramp_n vdd vss drv_sense
* 100 fF slows the detector's edge to about 10 ns. The step control then shortens the step
* before the gates that follow switch. With 5 fF the slow ramp's crossing, the run latch and
* the line drivers all fell inside one 100 ns step and Newton diverged.
xdc ramp_n vss cap_cmim w=8u l=8u
xout ramp_n out vdd vss drv_inv
.ends drv_delay

* bias current timer
* the capacitor's bottom plate is floor, vss for a timer that counts from 0 V
.subckt drv_timer run reset done vdd vss vbp vbpc bias_on floor mirror_w=4u mirror_l=2u side=50u
xgate run charge_n vdd vss drv_inv
xsw top charge_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmir mid vbp top vdd sg13_hv_pmos w={mirror_w} l={mirror_l} as={0.34u*mirror_w} ad={0.34u*mirror_w}
+ ps={2*mirror_w+0.68u} pd={2*mirror_w+0.68u}
xcas ramp vbpc mid vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 3.8 pF from 0 V reaches the nmos threshold in about 10 us at the bias current
xc ramp floor cap_cmim w={side} l={side}
xrst ramp reset floor vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* i0/4 pull-up against a long nmos, so the trip sits near its threshold whatever the rail
* The detector has no positive feedback on purpose. A snap on the slow ramp let a long time
* step land across it, and Newton left NaN in every retry. The ramp runs on to the rail,
* which turns the pull-up off.
xdref pref vbp vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* while the bias is off the detector holds det high with its foot open, so an unfinished count
* holds until the bias returns and a ramp frozen between the two thresholds draws no current
* full pull-up of pref, which would otherwise float
xdoff pref bias_on vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* det itself, for a ramp frozen above vdd - |vtp|, where xdp is off; 0.5/0.4 um as xdrst, since it
* only has to hold det's 100 fF against off devices
xdoffd det bias_on vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrst det run vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdp det ramp pref vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdn det ramp dfoot vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* foot, open while the bias is off; 2/0.45 um, a few percent of xdn's resistance, so the trip
* barely moves
xdfoot dfoot bias_on vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* det has only current-source loads, so it is given 100 fF and slews over about a
* microsecond, which the step control follows. With 5 fF it crossed the rail inside one long
* step and Newton diverged.
xdc det vss cap_cmim w=8u l=8u
xout det done vdd vss drv_inv
.ends drv_timer

.subckt driver a b hold pd fast bias_ok rail_ok vref_ok vdd vss vbp vbpc vbn vbnc
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b sl sh pd_a ref_fast analog_ok

* power-on flag, set by the rail ramp and cleared once the rail detector trips
* skewed nor and inverter with caps to opposite rails, so the flag wakes up set on any ramp
xpf1 power_on rail_up vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpf2 power_on power_on_n vss vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpf3 pf_mid rail_up vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf4 power_on power_on_n pf_mid vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf5 power_on_n power_on vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpf6 power_on_n power_on vdd vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpf7 vdd power_on cap_cmim w=7u l=7u
xpf8 power_on_n vss cap_cmim w=7u l=7u

* rail detector, powered until the flag has flipped
* trips near |vtp| + vtn with a little overdrive, about 1.16 V fast_hot, 1.38 V tt and 1.57 V
* slow_cold on a slow ramp, so the bias starts inside its headroom and below the 1.7 V rail
* the cmim ties the detector node to the rail, because a node that lags a fast ramp reads as
* a tripped detector and clears the flag at once
xden det_top power_on_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xddiode det_gate det_gate det_top vdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdres det_gate vss vss rhigh w=0.5u l=735u
xdsense det_node det_gate vss vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdpull det_node vss det_top vdd sg13_hv_pmos w=0.5u l=10u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdhold vdd det_node cap_cmim w=5u l=5u
xdclr det_node power_on_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdinv det_node rail_up vdd vss drv_inv
xdlow rail_up vss cap_cmim w=5u l=5u

* inputs
xia a a_n vdd vss drv_inv
xib b b_n vdd vss drv_inv

* settle timer
xbok bias_ok bias_ok_n vdd vss drv_inv
xsr0 rail_ok vref_ok ref_ready_n vdd vss drv_nand2
xsr3 ref_ready_n ref_ready vdd vss drv_inv
xsr1 ref_ready settled rail_or_settled_n vdd vss drv_nor2
xsr2 bias_ok_n rail_or_settled_n settle_run vdd vss drv_nor2
* The capacitor stands on a diode-connected nmos that carries the charging current, so the ramp
* starts one nmos gate voltage up and counts only the last 0.14 V (slow_cold) to 0.23 V
* (fast_hot) to the detector's trip. From 0 V it ran 0.71 V and 0.61 V, and the threshold's
* spread on top of the bias current's gave 16.6 us at slow_cold against 3.3 us at fast_hot.
* i0/8 into 1.2 pF for about 9 us at slow_cold and 3 us at fast_hot
xsettle settle_run bias_ok_n settled vdd vss vbp vbpc pd_a_n settle_floor drv_timer
+ mirror_w=2u mirror_l=8u side=28u
* floor at a twentieth of the detector's current density while the ramp charges, on the
* detector's length so that their thresholds track, and held by i0/16 between counts so that
* the ramp does not jump when a count starts
xfloor settle_floor settle_floor vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u
+ pd=16.68u
xfloorsrc settle_floor vbp vdd vdd sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xset_n settled settled_n vdd vss drv_inv

* blanking timer, held in reset from a state change to its making edge
xblank idle moving blank_done vdd vss vbp vbpc pd_a_n vss drv_timer

* first decision, 450 ns after the settle timer, and held until the next power-on
xrund settled settled_late vdd vss drv_delay
xrun1 power_on run_n run vdd vss drv_nor2
xrun2 settled_late run run_n vdd vss drv_nor2

* moves allowed
* until the first decision nothing is made, so hold, pd and the blanking are ignored and the
* latch goes straight to the state that the comparators give
xh1 hold pd unheld vdd vss drv_nor2
xh2 unheld run_n held vdd vss drv_nor2
xf1 held moving quiet vdd vss drv_nor2
xbl blank_done run_n blank_wait vdd vss drv_nor2
xf2 settled_n blank_wait ready vdd vss drv_nor2
xf3 quiet ready follow_n vdd vss drv_nand2
xf4 follow_n follow vdd vss drv_inv

* inner state (sl)
xis1 follow a inner_n inner_set_n vdd vss drv_nand3
xis2 inner_set_n inner_set vdd vss drv_inv
xir1 a b follow_n down vdd vss drv_nor3
xir2 down inner s3_on inner_reset_n vdd vss drv_nand3
xir3 inner_reset_n inner_reset vdd vss drv_inv
xil1 power_on inner_reset inner_n inner vdd vss drv_nor3
xil2 inner_set inner inner_n vdd vss drv_nor2

* outer state (sh)
xos1 follow a b up_n vdd vss drv_nand3
xos2 up_n up vdd vss drv_inv
xos3 up outer_n parallel_on outer_set_n vdd vss drv_nand3
xos4 outer_set_n outer_set vdd vss drv_inv
xor1 follow b_n outer outer_reset_n vdd vss drv_nand3
xor2 outer_reset_n outer_reset vdd vss drv_inv
xol1 power_on outer_reset outer_n outer vdd vss drv_nor3
xol2 outer_set outer outer_n vdd vss drv_nor2

* gate sense
xss1 g_s1 s1_low vdd vss drv_sense
xss2 g_s2 s2_low vdd vss drv_sense
xss3 g_s3 s3_low vdd vss drv_sense
xsp1t g_p1t p1t_low vdd vss drv_sense
xsp1b g_p1b p1b_low vdd vss drv_sense
xsp2t g_p2t p2t_low vdd vss drv_sense
xsp2b g_p2b p2b_low vdd vss drv_sense
xsp3t g_p3t p3t_low vdd vss drv_sense
xsp3b g_p3b p3b_low vdd vss drv_sense

* groups off
xso1 s2_low s2_high vdd vss drv_inv
xso2 s1_low s2_high series_off vdd vss drv_nor2
xpo1 p1b_low p2b_low pb_high vdd vss drv_nand2
xpo2 p1t_low p2t_low pb_high parallel_off vdd vss drv_nor3
xp3o1 p3b_low p3b_high vdd vss drv_inv
xp3o2 p3t_low p3b_high p3_off vdd vss drv_nor2

* making edges arrived
xsm1 s1_low s2_high series_made_n vdd vss drv_nand2
xpm1 p1b_low p2b_low pb_both_high vdd vss drv_nor2
xpm2 p1t_low p2t_low pb_both_high parallel_made_n vdd vss drv_nand3
xim1 series_made_n parallel_made_n inner_made vdd vss drv_nand2
xp3m1 p3t_low p3b_high p3_made_n vdd vss drv_nand2
xom1 s3_low p3_made_n outer_made vdd vss drv_nand2
xmd1 inner_made outer_made made_n vdd vss drv_nand2

* non-overlap delays
xdser series_off series_clear vdd vss drv_delay
xdpar parallel_off parallel_clear vdd vss drv_delay
xds3 s3_low s3_clear vdd vss drv_delay
xdp3 p3_off p3_clear vdd vss drv_delay

* enables, the power-on flag stands in for the delay while the rail comes up
xe1 parallel_clear power_on series_wait vdd vss drv_nor2
xe2 inner series_wait series_on vdd vss drv_nor2
xe3 inner series_clear parallel_on_n vdd vss drv_nand2
xe4 parallel_on_n parallel_on vdd vss drv_inv
xe5 p3_clear power_on s3_wait vdd vss drv_nor2
xe6 outer s3_wait s3_on vdd vss drv_nor2
xe7 outer s3_clear p3_on_n vdd vss drv_nand2
xe8 p3_on_n p3_on vdd vss drv_inv

* idle when each group has its making side on
xid1 series_on parallel_on inner_idle_n vdd vss drv_nor2
xid2 s3_on p3_on outer_idle_n vdd vss drv_nor2
xid3 inner_idle_n outer_idle_n idle vdd vss drv_nor2
xid4 idle moving vdd vss drv_inv

* gate lines, off until the first decision
xgo1 series_on run series_go_n vdd vss drv_nand2
xgo2 series_go_n series_go vdd vss drv_inv
xgo3 parallel_on run parallel_go_n vdd vss drv_nand2
xgo4 parallel_go_n parallel_go vdd vss drv_inv
xgo5 s3_on run s3_go_n vdd vss drv_nand2
xgo6 s3_go_n s3_go vdd vss drv_inv
xgo7 p3_on run p3_go_n vdd vss drv_nand2
xgo8 p3_go_n p3_go vdd vss drv_inv
xls1 series_go_n g_s1 vdd vss drv_line
xls2 series_go g_s2 vdd vss drv_line
xls3 s3_go g_s3 vdd vss drv_line
xlp1t parallel_go_n g_p1t vdd vss drv_line
xlp1b parallel_go g_p1b vdd vss drv_line
xlp2t parallel_go_n g_p2t vdd vss drv_line
xlp2b parallel_go g_p2b vdd vss drv_line
xlp3t p3_go_n g_p3t vdd vss drv_line
xlp3b p3_go g_p3b vdd vss drv_line

* weak power-on pulls, every switch off
* they take the gates while the line drivers are still too low on supply to drive them, so
* that neither the top cell's short through p1t and s1 nor the path from the rail through p3t
* and p2t into the bottom cell can hold the rail down
xus1 g_s1 power_on_n vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xus2 g_s2 power_on vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xus3 g_s3 power_on vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup1t g_p1t power_on_n vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup1b g_p1b power_on vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup2t g_p2t power_on_n vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup2b g_p2b power_on vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3t g_p3t power_on_n vdd vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xup3b g_p3b power_on vss vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* outputs
xsl1 inner_n sl vdd vss drv_inv
xsh1 outer_n sh vdd vss drv_inv
xrf1 fast fast_n vdd vss drv_inv
xrf2 fast_n settled ref_fast vdd vss drv_nand2
xao1 bias_ok rail_ok settled analog_ok_n vdd vss drv_nand3
xao2 analog_ok_n analog_ok vdd vss drv_inv

* pd_a is held while the flag is set, and otherwise waits for the making gates of a move in
* progress, and a few gates after pd, so that a move starting in the same instant still holds
* it low
xpd1 pd pd_1 vdd vss drv_inv
xpd2 pd_1 pd_2 vdd vss drv_inv
xpd3 pd_2 pd_3 vdd vss drv_inv
xpd4 pd_3 moving made_n pd_go vdd vss drv_nor3
xpd5 pd_go power_on pd_a_n vdd vss drv_nor2
xpd6 pd_a_n pd_a vdd vss drv_inv
.ends driver
