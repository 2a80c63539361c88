cal_offset: trip points of both comparators after start-up calibration, at rails of 1.75 V and 3.5 V
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.csparam vddd_level={vddd}

* calibration logic in Icarus, behind the real level shifters
.model logic_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd}
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
.model cal_fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_fsm.vvp"]
abridge_in [clk rst_n pd analog_ok a b] [d_clk d_rst_n d_pd d_ok d_a d_b] logic_in
alogic [d_clk d_rst_n d_pd d_ok d_a d_b] [d_short d_fast d_hold d_ready d_st1 d_st0
+ d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_h5 d_h4 d_h3 d_h2 d_h1 d_h0] null cal_fsm
abridge_out [d_short d_fast d_hold d_ready d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_h5 d_h4 d_h3 d_h2 d_h1 d_h0]
+ [short fast hold ready l5 l4 l3 l2 l1 l0 h5 h4 h3 h2 h1 h0] logic_out

* rail: calibration at the corner's value, then 1.75 V and 3.5 V
vrail rail_s 0 pwl(0 0 10u {vdd} 120u {vdd} 122u 1.75 1010u 1.75 1012u 3.5)
rrail rail_s vdd 1
crail vdd 0 100n

* host: logic supply, reset, and a 1 MHz clock through 1 kohm until READY
xhost vddd_s rst_s clk_s ready pd host_drive vddd_level={vddd} t_supply=0 t_reset=5u
rvddd vddd_s vddd 1
rrst rst_s rst_n 1k
rclk clk_s clk 1k
cclk clk 0 5f
vpd pd 0 0

* bottom cell: slow ramps across each trip point, both ways, once at each rail
* (0.1 mV/us at the tap inside each window of +-8 mV around the reference)
vbot bot_s 0 pwl(0u 0.80000 130u 0.80000 140u 0.86608 300u 0.90143 310u 0.93000 330u 0.93000
+ 340u 0.88357 500u 0.84893 510u 0.80000 530u 0.80000 550u 1.60000 570u 1.60000 580u 1.73215
+ 740u 1.80285 750u 1.85000 770u 1.85000 780u 1.76715 940u 1.69785 950u 1.60000 970u 1.60000
+ 990u 0.80000 1030u 0.80000 1040u 0.86608 1200u 0.90143 1210u 0.93000 1230u 0.93000
+ 1240u 0.88357 1400u 0.84893 1410u 0.80000 1430u 0.80000 1450u 1.60000 1470u 1.60000
+ 1480u 1.73215 1640u 1.80285 1650u 1.85000 1670u 1.85000 1680u 1.76715 1840u 1.69785
+ 1850u 1.60000 1870u 1.60000 1890u 0.80000)
rbot bot_s bot 0.5
cbot bot 0 1u

xdut vdd 0 vddd bot pd short fast hold l5 l4 l3 l2 l1 l0 h5 h4 h3 h2 h1 h0 a b analog_ok
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog
xload vdd 0 g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b gate_load

.control
save vdd ready l5 l4 l3 l2 l1 l0 h5 h4 h3 h2 h1 h0 xdut.a xdut.b xdut.tapl xdut.taph xdut.vref
tran 100n 1890u 0 1u
let half = 0.5*vddd_level
meas tran t_ready when v(ready)=$&half rise=1
let cal_late = t_ready gt 118u

* codes after calibration; the dac inverts its msb
let code_l = 0
let code_h = 0
let weight = 32
foreach bit 5 4 3 2 1 0
  meas tran l_$bit find v(l$bit) at=118u
  meas tran h_$bit find v(h$bit) at=118u
  let code_l = code_l + weight*(l_$bit gt half)
  let code_h = code_h + weight*(h_$bit gt half)
  let weight = weight/2
end
let code_l = code_l + 32 - 64*(code_l ge 32)
let code_h = code_h + 32 - 64*(code_h ge 32)

* trip point at the comparator input, tap less reference at each output edge
let offset = 0
foreach start 140u 1040u
  let rail_half = 0.875
  if $start gt 500u
    let rail_half = 1.75
  end
  let w_start = $start
  let w_end = $start + 160u
  meas tran t_e when v(xdut.a)=$&rail_half rise=1 from=$&w_start to=$&w_end
  meas tran e find v(xdut.tapl)-v(xdut.vref) at=$&t_e
  if abs(e) gt offset
    let offset = abs(e)
  end
  let w_start = $start + 200u
  let w_end = $start + 360u
  meas tran t_e when v(xdut.a)=$&rail_half fall=1 from=$&w_start to=$&w_end
  meas tran e find v(xdut.tapl)-v(xdut.vref) at=$&t_e
  if abs(e) gt offset
    let offset = abs(e)
  end
  let w_start = $start + 440u
  let w_end = $start + 600u
  meas tran t_e when v(xdut.b)=$&rail_half rise=1 from=$&w_start to=$&w_end
  meas tran e find v(xdut.taph)-v(xdut.vref) at=$&t_e
  if abs(e) gt offset
    let offset = abs(e)
  end
  let w_start = $start + 640u
  let w_end = $start + 800u
  meas tran t_e when v(xdut.b)=$&rail_half fall=1 from=$&w_start to=$&w_end
  meas tran e find v(xdut.taph)-v(xdut.vref) at=$&t_e
  if abs(e) gt offset
    let offset = abs(e)
  end
end
let offset_mv = offset*1000

* offset before trim, estimated from the final codes to within half a step
let lsb_mv = 96/63
let raw_offset_mv = abs(code_l - 31.5)*lsb_mv
if abs(code_h - 31.5)*lsb_mv gt raw_offset_mv
  let raw_offset_mv = abs(code_h - 31.5)*lsb_mv
end
print offset_mv raw_offset_mv code_l code_h cal_late
.endc
.end
