startup: the bias and the reference leave their zero-current state on a 10 us and a 10 ms
+ rail ramp and on a wake from power-down
.csparam rail = {vdd}

* copy a: 10 us ramp with fast low, power-down from 400 us to 500 us, then a wake with fast held
* high for 16 us as the logic does; the logic supply drops at 420 us in power-down and returns
* at 450 us, then drops at 600 us in operation and ramps back to 1.32 V from 620 us for the
* logic_off threshold
vrail_a vdd_a 0 pwl(0 0 10u {vdd})
vbias_supply_a vdd_a vdd_bias_a 0
vref_supply_a vdd_a vdd_ref_a 0
vlogic_a logic_s_a 0 pwl(0 0 10u {vddd} 420u {vddd} 421u 0 450u 0 451u {vddd} 600u {vddd} 601u 0 620u 0 880u 1.32)
rlogic_a logic_s_a vddd_a 1k
vpd_a pd_s_a 0 pwl(0 0 400u 0 400.01u {vdd} 500u {vdd} 500.01u 0)
rpd_a pd_s_a pd_a 1k
vfast_a fast_s_a 0 pwl(0 0 500u 0 500.01u {vdd} 516u {vdd} 516.01u 0)
rfast_a fast_s_a fast_a 1k
xbias_a vdd_bias_a 0 pd_a vbg_a vbp_a vbpc_a vbn_a vbnc_a bias_ok_a rail_ok_a vddd_a logic_off_a bias
xbandgap_a vdd_ref_a 0 pd_a fast_a vbp_a vbpc_a vbn_a vbnc_a vbg_a vref_a vref_ok_a bandgap

* i0 read from a cascoded copy into a diode like the reference branch
xcopy_a copy_m_a vbp_a vdd_a vdd_a sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcopyc_a copy_a vbpc_a copy_m_a vdd_a sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vi0_a copy_a copy_d_a 0
xcopyd_a copy_d_a copy_d_a 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vref inputs of both comparators, pmos with the body on its own source
xtail_l_a tail_lm_a vbp_a vdd_a vdd_a sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailc_l_a tail_l_a vbpc_a tail_lm_a vdd_a sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_l_a in_l_a vref_a tail_l_a tail_l_a sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xload_l_a in_l_a in_l_a 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_h_a tail_hm_a vbp_a vdd_a vdd_a sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailc_h_a tail_h_a vbpc_a tail_hm_a vdd_a sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_h_a in_h_a vref_a tail_h_a tail_h_a sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xload_h_a in_h_a in_h_a 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* flag inputs of the driver and the level shifters
xok_n_a ok_in_a bias_ok_a 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xok_p_a ok_in_a bias_ok_a vdd_a vdd_a sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrail_n_a rail_in_a rail_ok_a 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrail_p_a rail_in_a rail_ok_a vdd_a vdd_a sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_n_a off_in_a logic_off_a 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_p_a off_in_a logic_off_a vdd_a vdd_a sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wires
cw_vref_a vref_a 0 60f
cw_vbg_a vbg_a 0 30f
cw_vbp_a vbp_a 0 80f
cw_vbpc_a vbpc_a 0 80f
cw_vbn_a vbn_a 0 80f
cw_vbnc_a vbnc_a 0 80f

* copy b: 10 ms ramp with fast low and the logic supply absent
vrail_b vdd_b 0 pwl(0 0 10m {vdd})
vbias_supply_b vdd_b vdd_bias_b 0
vref_supply_b vdd_b vdd_ref_b 0
vlogic_b logic_s_b 0 0
rlogic_b logic_s_b vddd_b 1k
vpd_b pd_s_b 0 0
rpd_b pd_s_b pd_b 1k
vfast_b fast_s_b 0 0
rfast_b fast_s_b fast_b 1k
xbias_b vdd_bias_b 0 pd_b vbg_b vbp_b vbpc_b vbn_b vbnc_b bias_ok_b rail_ok_b vddd_b logic_off_b bias
xbandgap_b vdd_ref_b 0 pd_b fast_b vbp_b vbpc_b vbn_b vbnc_b vbg_b vref_b vref_ok_b bandgap

* i0 read from a cascoded copy into a diode like the reference branch
xcopy_b copy_m_b vbp_b vdd_b vdd_b sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcopyc_b copy_b vbpc_b copy_m_b vdd_b sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vi0_b copy_b copy_d_b 0
xcopyd_b copy_d_b copy_d_b 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vref inputs of both comparators, pmos with the body on its own source
xtail_l_b tail_lm_b vbp_b vdd_b vdd_b sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailc_l_b tail_l_b vbpc_b tail_lm_b vdd_b sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_l_b in_l_b vref_b tail_l_b tail_l_b sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xload_l_b in_l_b in_l_b 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_h_b tail_hm_b vbp_b vdd_b vdd_b sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailc_h_b tail_h_b vbpc_b tail_hm_b vdd_b sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_h_b in_h_b vref_b tail_h_b tail_h_b sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xload_h_b in_h_b in_h_b 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* flag inputs of the driver and the level shifters
xok_n_b ok_in_b bias_ok_b 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xok_p_b ok_in_b bias_ok_b vdd_b vdd_b sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrail_n_b rail_in_b rail_ok_b 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrail_p_b rail_in_b rail_ok_b vdd_b vdd_b sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_n_b off_in_b logic_off_b 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_p_b off_in_b logic_off_b vdd_b vdd_b sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wires
cw_vref_b vref_b 0 60f
cw_vbg_b vbg_b 0 30f
cw_vbp_b vbp_b 0 80f
cw_vbpc_b vbpc_b 0 80f
cw_vbn_b vbn_b 0 80f
cw_vbnc_b vbnc_b 0 80f

.control
save vdd_a vddd_a vbg_a vref_a bias_ok_a rail_ok_a logic_off_a i(vi0_a)
save vdd_b vbg_b vref_b bias_ok_b rail_ok_b i(vi0_b)

* copy a on its own, copy b held at zero
* the wake and the fast ramp need steps of 0.2 us at most, or the npn core stalls the solver
alter @vrail_b[pwl] = [ 0 0 10m 0 ]
tran 0.01u 900u 0 0.2u
rusage all
let failed = 0
let bias_ok = 1
let ref_ok = 1

* flags against half the rail
let ok_a = v(bias_ok_a) - v(vdd_a)/2
let rail_a = v(rail_ok_a) - v(vdd_a)/2

* 10 us ramp, settled values just before power-down
let vbg_end = -1
meas tran vbg_end find v(vbg_a) at=390u
let vref_end = -1
meas tran vref_end find v(vref_a) at=390u
let i0_end = -1
meas tran i0_end find i(vi0_a) at=390u
let ok_end = -1
meas tran ok_end find ok_a at=390u
let bias_up = -1
meas tran bias_up when ok_a=0 rise=last to=390u
let rail_up = -1
meas tran rail_up when rail_a=0 rise=last to=390u
let vbg_error = abs(v(vbg_a) - vbg_end)
let vbg_in = -1
meas tran vbg_in when vbg_error=1m fall=last to=390u
let vref_error = abs(v(vref_a) - vref_end)
let vref_in = -1
meas tran vref_in when vref_error=1m fall=last to=390u
let vref_fine = -1
meas tran vref_fine when vref_error=0.1m fall=last to=390u
let follow = bias_up + 10u
if rail_up > bias_up
  let follow = rail_up + 10u
end
let vref_follow = 0
meas tran vref_follow find v(vref_a) at=$&follow
if ok_end < 0 or bias_up < 0 or i0_end < 125n or i0_end > 375n
  let bias_ok = 0
end
if vbg_end < 0.95 or vbg_end > 1.1 or vref_end < 0.38 or vref_end > 0.42 or vbg_in < 0 or vref_in < 0
  let ref_ok = 0
end
if rail_up < 0 or vref_fine < 0
  let failed = failed + 1
end
let t_bias_10us_us = bias_up*1e6
let t_rail_10us_us = rail_up*1e6
let t_vbg_10us_us = vbg_in*1e6
let t_vref_10us_us = vref_in*1e6
let t_vref_fine_10us_us = vref_fine*1e6
let vref_follow_10us_mv = (vref_follow - vref_end)*1e3

* power-down, outputs low and the reference off
let ok_pd = 1
meas tran ok_pd find v(bias_ok_a) at=490u
let rail_pd = 1
meas tran rail_pd find v(rail_ok_a) at=490u
let vbg_pd = 1
meas tran vbg_pd find v(vbg_a) at=490u
if ok_pd > 0.1*rail or rail_pd > 0.1*rail or vbg_pd > 0.1
  let failed = failed + 1
end

* wake at 500 us with fast high
let vbg_wake_end = -1
meas tran vbg_wake_end find v(vbg_a) at=890u
let vref_wake_end = -1
meas tran vref_wake_end find v(vref_a) at=890u
let i0_wake_end = -1
meas tran i0_wake_end find i(vi0_a) at=890u
let bias_wake = -1
meas tran bias_wake when ok_a=0 rise=last from=500u to=890u
let rail_wake = -1
meas tran rail_wake when rail_a=0 rise=last from=500u to=890u
let rail_wake_first = -1
meas tran rail_wake_first when rail_a=0 rise=1 from=500u to=890u
let wake_error = abs(v(vref_a) - vref_wake_end)
let vref_wake = -1
meas tran vref_wake when wake_error=1m fall=last from=500u to=890u
let vref_wake_fine = -1
meas tran vref_wake_fine when wake_error=0.1m fall=last from=500u to=890u
let follow = bias_wake + 10u
if rail_wake > bias_wake
  let follow = rail_wake + 10u
end
let vref_follow = 0
meas tran vref_follow find v(vref_a) at=$&follow
if bias_wake < 0 or i0_wake_end < 125n or i0_wake_end > 375n
  let bias_ok = 0
end
if vbg_wake_end < 0.95 or vbg_wake_end > 1.1 or vref_wake < 0
  let ref_ok = 0
end
if rail_wake < 0 or vref_wake_fine < 0
  let failed = failed + 1
end

* logic_off low with the logic supply present, high within 50 us of its loss, in power-down
* and in operation, and low again once the supply is back
let off_a = v(logic_off_a) - v(vdd_a)/2
let off_on = 1
meas tran off_on max off_a from=20u to=420u
let off_on_late = 1
meas tran off_on_late max off_a from=560u to=600u
let off_rise_pd = -1
meas tran off_rise_pd when off_a=0 rise=1 from=420u to=490u
let off_rise = -1
meas tran off_rise when off_a=0 rise=1 from=600u to=880u
let off_fall_pd = -1
meas tran off_fall_pd when off_a=0 fall=last from=421u to=599u
let off_fall = -1
meas tran off_fall when off_a=0 fall=last from=601u to=890u
let off_back = 1
meas tran off_back find off_a at=890u
let logic_off_v = -1
if off_fall > 0
  meas tran logic_off_v find v(vddd_a) at=$&off_fall
end
if off_on > 0 or off_on_late > 0 or off_back > 0 or off_rise_pd < 0 or off_rise < 0
  let failed = failed + 1
end
if off_fall_pd < 451u or logic_off_v < 0
  let failed = failed + 1
end
let t_logic_off_pd_us = (off_rise_pd - 420u)*1e6
let t_logic_off_us = (off_rise - 600u)*1e6
let t_logic_on_pd_us = (off_fall_pd - 451u)*1e6
if t_logic_off_pd_us > 50 or t_logic_off_us > 50
  let failed = failed + 1
end

* rail_ok rises once, and only after the reference is back
let rail_wake_glitch = 0
if rail_wake_first < rail_wake or rail_wake_first < 0
  let rail_wake_glitch = 1
end
let t_bias_wake_us = (bias_wake - 500u)*1e6
let t_rail_wake_us = (rail_wake - 500u)*1e6
let t_vref_wake_us = (vref_wake - 500u)*1e6
let t_vref_fine_wake_us = (vref_wake_fine - 500u)*1e6
let vref_follow_wake_mv = (vref_follow - vref_wake_end)*1e3

set failed_a = "$&failed"
set bias_ok_a = "$&bias_ok"
set ref_ok_a = "$&ref_ok"
set keep_t_bias_10us_us = "$&t_bias_10us_us"
set keep_t_rail_10us_us = "$&t_rail_10us_us"
set keep_t_vbg_10us_us = "$&t_vbg_10us_us"
set keep_t_vref_10us_us = "$&t_vref_10us_us"
set keep_t_vref_fine_10us_us = "$&t_vref_fine_10us_us"
set keep_vref_follow_10us_mv = "$&vref_follow_10us_mv"
set keep_t_bias_wake_us = "$&t_bias_wake_us"
set keep_t_rail_wake_us = "$&t_rail_wake_us"
set keep_t_vref_wake_us = "$&t_vref_wake_us"
set keep_t_vref_fine_wake_us = "$&t_vref_fine_wake_us"
set keep_vref_follow_wake_mv = "$&vref_follow_wake_mv"
set keep_rail_wake_glitch = "$&rail_wake_glitch"
set keep_logic_off_v = "$&logic_off_v"
set keep_t_logic_on_pd_us = "$&t_logic_on_pd_us"
set keep_t_logic_off_us = "$&t_logic_off_us"
set keep_t_logic_off_pd_us = "$&t_logic_off_pd_us"

* copy b on its own, copy a held at zero
* steps of 1 us at most, as the rail_ok snap at 1.65 V otherwise stalls the solver in the npn core
alter @vrail_a[pwl] = [ 0 0 10u 0 ]
alter @vlogic_a[pwl] = [ 0 0 10u 0 ]
alter @vpd_a[pwl] = [ 0 0 10u 0 ]
alter @vfast_a[pwl] = [ 0 0 10u 0 ]
alter @vrail_b[pwl] = [ 0 0 10m $&rail ]
tran 1u 10.5m 0 1u
let failed = $failed_a
let bias_ok = $bias_ok_a
let ref_ok = $ref_ok_a

* 10 ms ramp
let ok_b = v(bias_ok_b) - v(vdd_b)/2
let rail_b = v(rail_ok_b) - v(vdd_b)/2
let vbg_slow_end = -1
meas tran vbg_slow_end find v(vbg_b) at=10.45m
let vref_slow_end = -1
meas tran vref_slow_end find v(vref_b) at=10.45m
let i0_slow_end = -1
meas tran i0_slow_end find i(vi0_b) at=10.45m
let ok_slow_end = -1
meas tran ok_slow_end find ok_b at=10.45m
let bias_slow = -1
meas tran bias_slow when ok_b=0 rise=last to=10.45m
let rail_slow = -1
meas tran rail_slow when rail_b=0 rise=last to=10.45m
let slow_error = abs(v(vbg_b) - vbg_slow_end)
let vbg_slow = -1
meas tran vbg_slow when slow_error=1m fall=last to=10.45m
let follow = bias_slow + 10u
if rail_slow > bias_slow
  let follow = rail_slow + 10u
end
let vref_follow = 0
meas tran vref_follow find v(vref_b) at=$&follow
if ok_slow_end < 0 or bias_slow < 0 or i0_slow_end < 125n or i0_slow_end > 375n
  let bias_ok = 0
end
if vbg_slow_end < 0.95 or vbg_slow_end > 1.1 or vref_slow_end < 0.38 or vref_slow_end > 0.42 or vbg_slow < 0
  let ref_ok = 0
end
if rail_slow < 0
  let failed = failed + 1
end
let t_bias_10ms_us = bias_slow*1e6
let t_rail_10ms_us = rail_slow*1e6
let t_vbg_10ms_us = vbg_slow*1e6
let vref_follow_10ms_mv = (vref_follow - vref_slow_end)*1e3

echo "startup: $&failed failed checks"
if failed = 0
  echo "bias_ok = $&bias_ok"
  echo "ref_ok = $&ref_ok"
  echo "t_bias_10us_us = $keep_t_bias_10us_us"
  echo "t_rail_10us_us = $keep_t_rail_10us_us"
  echo "t_vbg_10us_us = $keep_t_vbg_10us_us"
  echo "t_vref_10us_us = $keep_t_vref_10us_us"
  echo "t_vref_fine_10us_us = $keep_t_vref_fine_10us_us"
  echo "vref_follow_10us_mv = $keep_vref_follow_10us_mv"
  echo "t_bias_wake_us = $keep_t_bias_wake_us"
  echo "t_rail_wake_us = $keep_t_rail_wake_us"
  echo "t_vref_wake_us = $keep_t_vref_wake_us"
  echo "t_vref_fine_wake_us = $keep_t_vref_fine_wake_us"
  echo "vref_follow_wake_mv = $keep_vref_follow_wake_mv"
  echo "rail_wake_glitch = $keep_rail_wake_glitch"
  echo "logic_off_v = $keep_logic_off_v"
  echo "t_logic_on_pd_us = $keep_t_logic_on_pd_us"
  echo "t_logic_off_us = $keep_t_logic_off_us"
  echo "t_logic_off_pd_us = $keep_t_logic_off_pd_us"
  echo "t_bias_10ms_us = $&t_bias_10ms_us"
  echo "t_rail_10ms_us = $&t_rail_10ms_us"
  echo "t_vbg_10ms_us = $&t_vbg_10ms_us"
  echo "vref_follow_10ms_mv = $&vref_follow_10ms_mv"
end
.endc
.end
