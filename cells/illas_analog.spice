* rail-domain part of the monitor with its level shifters; the logic connects at the *_d ports
.subckt illas_analog vdd vss vddd bot pd_d short_d fast_d hold_d
+ tl5_d tl4_d tl3_d tl2_d tl1_d tl0_d th5_d th4_d th3_d th2_d th1_d th0_d
+ a_d b_d analog_ok_d
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b

* reference and bias
xbias vdd vss pd_a vbg vbp vbpc vbn vbnc bias_ok rail_ok vddd logic_off bias
xbandgap vdd vss pd_a ref_fast vbp vbpc vbn vbnc vbg vref vref_ok bandgap

* sensing
xsense bot vdd vss pd_a sl sh tapl taph sense
xcomp_l tapl vref a vdd vss pd_a short fast tl5 tl4 tl3 tl2 tl1 tl0 vbp vbpc vbn vbnc comparator
xcomp_h taph vref b vdd vss pd_a short fast th5 th4 th3 th2 th1 th0 vbp vbpc vbn vbnc comparator

* switch driver
xdriver a b hold pd fast bias_ok rail_ok vref_ok vdd vss vbp vbpc vbn vbnc
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b sl sh pd_a ref_fast analog_ok driver

* up-shifters from the logic
xup_pd pd_d pd vddd vdd vss logic_off lvlup
xup_short short_d short vddd vdd vss logic_off lvlup
xup_fast fast_d fast vddd vdd vss logic_off lvlup
xup_hold hold_d hold vddd vdd vss logic_off lvlup
xup_tl5 tl5_d tl5 vddd vdd vss logic_off lvlup
xup_tl4 tl4_d tl4 vddd vdd vss logic_off lvlup
xup_tl3 tl3_d tl3 vddd vdd vss logic_off lvlup
xup_tl2 tl2_d tl2 vddd vdd vss logic_off lvlup
xup_tl1 tl1_d tl1 vddd vdd vss logic_off lvlup
xup_tl0 tl0_d tl0 vddd vdd vss logic_off lvlup
xup_th5 th5_d th5 vddd vdd vss logic_off lvlup
xup_th4 th4_d th4 vddd vdd vss logic_off lvlup
xup_th3 th3_d th3 vddd vdd vss logic_off lvlup
xup_th2 th2_d th2 vddd vdd vss logic_off lvlup
xup_th1 th1_d th1 vddd vdd vss logic_off lvlup
xup_th0 th0_d th0 vddd vdd vss logic_off lvlup

* down-shifters to the logic
xdn_a a a_d vddd vdd vss lvldn
xdn_b b b_d vddd vdd vss lvldn
xdn_ok analog_ok analog_ok_d vddd vdd vss lvldn

* estimated wire loads between blocks
cw_vref vref vss 60f
cw_tapl tapl vss 20f
cw_taph taph vss 20f
cw_vbg vbg vss 30f
cw_a a vss 30f
cw_b b vss 30f
cw_vbp vbp vss 80f
cw_vbn vbn vss 80f
cw_vbpc vbpc vss 80f
cw_vbnc vbnc vss 80f
cw_pd_a pd_a vss 60f
cw_short short vss 40f
cw_fast fast vss 40f
cw_logic_off logic_off vss 40f
.ends illas_analog
