system_dark: whole monitor on cells precharged to 1.8 V with the harvester dark and the logic supply absent
.param vc0=1.8
.csparam t_stop=300u
.include cells/illas_analog.spice
.include benches/bank.inc

* bank at rest, every cell at vc0, rail capacitor empty, no harvester current
xbank vdd 0 bot g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b bank
+ ccell=1u esr=0.5 rleak=2meg vc0={vc0}
crail vdd 0 100n ic=0

* host: logic supply absent, as the host's own supply comes from the same rail
vvddd vddd_s 0 0
rvddd vddd_s vddd 1
cvddd vddd 0 100n

xdut vdd 0 vddd bot pd short fast hold tl5 tl4 tl3 tl2 tl1 tl0 th5 th4 th3 th2 th1 th0
+ a_d b_d analog_ok_d g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b illas_analog

* unpowered logic outputs, at 0 V through their own n-wells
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
save vdd bot g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
+ xbank.n_a xbank.n_b xbank.n_c xbank.n_d xbank.n_e
tran 1u $&t_stop 0 1u uic
rusage all

* a switch counts as closed once its gate drive passes half the rail, the judgement of the
* system runs, while the rail is above 0.5 V
let failed = 0
let awake = v(vdd) gt 0.5
let closed = 0
foreach gate g_s1 g_p1t g_p2t g_p3t
  let over = awake * (v(vdd) - v($gate) - v(vdd)/2)
  let peak = -1e9
  meas tran peak max over
  let failed = failed + (peak eq -1e9)
  let closed = closed + (peak gt 0)
end
foreach gate g_s2 g_s3 g_p1b g_p2b g_p3b
  let over = awake * (v($gate) - v(vdd)/2)
  let peak = -1e9
  meas tran peak max over
  let failed = failed + (peak eq -1e9)
  let closed = closed + (peak gt 0)
end

* largest voltage across any switch, gate to either channel terminal and across the channel
let stress = 0
foreach pair g_s1,xbank.n_a g_s1,xbank.n_b g_s2,xbank.n_e g_s2,bot g_s3,xbank.n_d g_s3,xbank.n_c
+ g_p1t,vdd g_p1t,xbank.n_b g_p1b,xbank.n_a g_p1b,xbank.n_c g_p2t,bot g_p2t,xbank.n_d
+ g_p2b,xbank.n_e g_p2b g_p3t,vdd g_p3t,xbank.n_d g_p3b,xbank.n_c g_p3b
+ xbank.n_a,xbank.n_b xbank.n_e,bot xbank.n_d,xbank.n_c vdd,xbank.n_b xbank.n_a,xbank.n_c
+ bot,xbank.n_d xbank.n_e vdd,xbank.n_d xbank.n_c
  let across = 0*time - 1
  let across = abs(v({$pair}))
  let peak = -1e9
  meas tran peak max across
  let failed = failed + (peak lt 0)
  if peak gt stress
    let stress = peak
  end
end
let rail_min = -1
meas tran rail_min min v(vdd) from=10u
let rail_max = -1
meas tran rail_max max v(vdd)
let t_end = t_stop - 1u
let rail_end = -1
meas tran rail_end find v(vdd) at=$&t_end
let bot_end = -1
meas tran bot_end find v(bot) at=$&t_end
if rail_min < 0 or rail_max < 0 or rail_end < 0 or bot_end < 0
  let failed = failed + 1
end
if failed = 0
  echo "switches_closed = $&closed"
  echo "stress_max_v = $&stress"
  echo "rail_min_v = $&rail_min"
  echo "rail_max_v = $&rail_max"
  echo "rail_end_v = $&rail_end"
  echo "bot_end_v = $&bot_end"
else
  echo "system_dark: $&failed measures failed"
end
.endc
.end
