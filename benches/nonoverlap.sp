nonoverlap: dead time of the driver at the bench bank's gates, AS SP AP SP AS
.include benches/bank.inc
.param rail = {vdd}
.csparam rail = {vdd}

* rail and the bank, its top on the rail and its cells at rail/4 in AS
* small cells recharge to each new state within nanoseconds, so the rail holds its value
vrail vdd 0 {vdd}
xbank vdd 0 bot g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b bank
+ ccell=10n esr=0.5 rleak=2meg vc0={vdd/4}
.ic v(xbank.c1p)={vdd/4} v(xbank.c2p)={vdd/2} v(xbank.c3p)={3*vdd/4} v(xbank.c4p)={vdd}
.ic v(xbank.n_e)={vdd/4} v(xbank.n_c)={vdd/2} v(xbank.n_a)={3*vdd/4}

* bias stand-in, bench only: I0 forced into diode-connected unit devices
ibp vbp 0 250n
xbp vbp vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
ibpc vbpc 0 250n
xbpc1 bpc vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbpc2 vbpc vbpc bpc vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
ibn vdd vbn 250n
xbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibnc vdd vbnc 250n
xbnc1 bnc vbn 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbnc2 vbnc vbnc bnc 0 sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control inputs through 1k, 10 ns edges
vbias_ok bias_ok_s 0 pwl(0 0 2u 0 2.01u {vdd})
vrail_ok rail_ok_s 0 pwl(0 0 3u 0 3.01u {vdd})
va a_s 0 pwl(0 0 30u 0 30.01u {vdd} 105u {vdd} 105.01u 0)
vb b_s 0 pwl(0 0 55u 0 55.01u {vdd} 80u {vdd} 80.01u 0)
rbias_ok bias_ok_s bias_ok 1k
rrail_ok rail_ok_s rail_ok 1k
ra a_s a 1k
rb b_s b 1k
vhold hold 0 0
vpd pd 0 0
vfast fast 0 0

xdrv a b hold pd fast bias_ok rail_ok vdd 0 vbp vbpc vbn vbnc
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b sl sh pd_a ref_fast analog_ok driver
.ic v(xdrv.power_on)={vdd} v(xdrv.power_on_n)=0
.ic v(xdrv.inner)=0 v(xdrv.inner_n)={vdd} v(xdrv.outer)=0 v(xdrv.outer_n)={vdd}

.control
save g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b sl sh a b analog_ok
tran 20n 120u

let half = rail/2
let low = 0.4
let high = rail - 0.4
let failed = 0
let overlaps = 0

* AS TO SP at 30 us
let b0_as_sp = -1
meas tran b0_as_sp when v(g_s1)=$&half rise=1 td=30u
let bo0_as_sp = -1
meas tran bo0_as_sp when v(g_s1)=$&high rise=1 td=30u
let b1_as_sp = -1
meas tran b1_as_sp when v(g_s2)=$&half fall=1 td=30u
let bo1_as_sp = -1
meas tran bo1_as_sp when v(g_s2)=$&low fall=1 td=30u
let m0_as_sp = -1
meas tran m0_as_sp when v(g_p1t)=$&half fall=1 td=30u
let mo0_as_sp = -1
meas tran mo0_as_sp when v(g_p1t)=$&high fall=1 td=30u
let m1_as_sp = -1
meas tran m1_as_sp when v(g_p2t)=$&half fall=1 td=30u
let mo1_as_sp = -1
meas tran mo1_as_sp when v(g_p2t)=$&high fall=1 td=30u
let m2_as_sp = -1
meas tran m2_as_sp when v(g_p1b)=$&half rise=1 td=30u
let mo2_as_sp = -1
meas tran mo2_as_sp when v(g_p1b)=$&low rise=1 td=30u
let m3_as_sp = -1
meas tran m3_as_sp when v(g_p2b)=$&half rise=1 td=30u
let mo3_as_sp = -1
meas tran mo3_as_sp when v(g_p2b)=$&low rise=1 td=30u
compose brk values $&b0_as_sp $&b1_as_sp
compose mak values $&m0_as_sp $&m1_as_sp $&m2_as_sp $&m3_as_sp
compose brk_off values $&bo0_as_sp $&bo1_as_sp
compose mak_on values $&mo0_as_sp $&mo1_as_sp $&mo2_as_sp $&mo3_as_sp
let window = 30u + 5u
if vecmin(brk) < 0 or vecmin(mak) < 0 or vecmin(brk_off) < 0 or vecmin(mak_on) < 0
  let failed = failed + 1
end
if vecmax(mak) > window or vecmax(mak_on) > window
  let failed = failed + 1
end
let dead_as_sp = (vecmin(mak) - vecmax(brk)) * 1e9
if vecmin(mak_on) < vecmax(brk_off)
  let overlaps = overlaps + 1
end

* SP TO AP at 55 us
let b0_sp_ap = -1
meas tran b0_sp_ap when v(g_s3)=$&half fall=1 td=55u
let bo0_sp_ap = -1
meas tran bo0_sp_ap when v(g_s3)=$&low fall=1 td=55u
let m0_sp_ap = -1
meas tran m0_sp_ap when v(g_p3t)=$&half fall=1 td=55u
let mo0_sp_ap = -1
meas tran mo0_sp_ap when v(g_p3t)=$&high fall=1 td=55u
let m1_sp_ap = -1
meas tran m1_sp_ap when v(g_p3b)=$&half rise=1 td=55u
let mo1_sp_ap = -1
meas tran mo1_sp_ap when v(g_p3b)=$&low rise=1 td=55u
compose brk values $&b0_sp_ap
compose mak values $&m0_sp_ap $&m1_sp_ap
compose brk_off values $&bo0_sp_ap
compose mak_on values $&mo0_sp_ap $&mo1_sp_ap
let window = 55u + 5u
if vecmin(brk) < 0 or vecmin(mak) < 0 or vecmin(brk_off) < 0 or vecmin(mak_on) < 0
  let failed = failed + 1
end
if vecmax(mak) > window or vecmax(mak_on) > window
  let failed = failed + 1
end
let dead_sp_ap = (vecmin(mak) - vecmax(brk)) * 1e9
if vecmin(mak_on) < vecmax(brk_off)
  let overlaps = overlaps + 1
end

* AP TO SP at 80 us
let b0_ap_sp = -1
meas tran b0_ap_sp when v(g_p3t)=$&half rise=1 td=80u
let bo0_ap_sp = -1
meas tran bo0_ap_sp when v(g_p3t)=$&high rise=1 td=80u
let b1_ap_sp = -1
meas tran b1_ap_sp when v(g_p3b)=$&half fall=1 td=80u
let bo1_ap_sp = -1
meas tran bo1_ap_sp when v(g_p3b)=$&low fall=1 td=80u
let m0_ap_sp = -1
meas tran m0_ap_sp when v(g_s3)=$&half rise=1 td=80u
let mo0_ap_sp = -1
meas tran mo0_ap_sp when v(g_s3)=$&low rise=1 td=80u
compose brk values $&b0_ap_sp $&b1_ap_sp
compose mak values $&m0_ap_sp
compose brk_off values $&bo0_ap_sp $&bo1_ap_sp
compose mak_on values $&mo0_ap_sp
let window = 80u + 5u
if vecmin(brk) < 0 or vecmin(mak) < 0 or vecmin(brk_off) < 0 or vecmin(mak_on) < 0
  let failed = failed + 1
end
if vecmax(mak) > window or vecmax(mak_on) > window
  let failed = failed + 1
end
let dead_ap_sp = (vecmin(mak) - vecmax(brk)) * 1e9
if vecmin(mak_on) < vecmax(brk_off)
  let overlaps = overlaps + 1
end

* SP TO AS at 105 us
let b0_sp_as = -1
meas tran b0_sp_as when v(g_p1t)=$&half rise=1 td=105u
let bo0_sp_as = -1
meas tran bo0_sp_as when v(g_p1t)=$&high rise=1 td=105u
let b1_sp_as = -1
meas tran b1_sp_as when v(g_p2t)=$&half rise=1 td=105u
let bo1_sp_as = -1
meas tran bo1_sp_as when v(g_p2t)=$&high rise=1 td=105u
let b2_sp_as = -1
meas tran b2_sp_as when v(g_p1b)=$&half fall=1 td=105u
let bo2_sp_as = -1
meas tran bo2_sp_as when v(g_p1b)=$&low fall=1 td=105u
let b3_sp_as = -1
meas tran b3_sp_as when v(g_p2b)=$&half fall=1 td=105u
let bo3_sp_as = -1
meas tran bo3_sp_as when v(g_p2b)=$&low fall=1 td=105u
let m0_sp_as = -1
meas tran m0_sp_as when v(g_s1)=$&half fall=1 td=105u
let mo0_sp_as = -1
meas tran mo0_sp_as when v(g_s1)=$&high fall=1 td=105u
let m1_sp_as = -1
meas tran m1_sp_as when v(g_s2)=$&half rise=1 td=105u
let mo1_sp_as = -1
meas tran mo1_sp_as when v(g_s2)=$&low rise=1 td=105u
compose brk values $&b0_sp_as $&b1_sp_as $&b2_sp_as $&b3_sp_as
compose mak values $&m0_sp_as $&m1_sp_as
compose brk_off values $&bo0_sp_as $&bo1_sp_as $&bo2_sp_as $&bo3_sp_as
compose mak_on values $&mo0_sp_as $&mo1_sp_as
let window = 105u + 5u
if vecmin(brk) < 0 or vecmin(mak) < 0 or vecmin(brk_off) < 0 or vecmin(mak_on) < 0
  let failed = failed + 1
end
if vecmax(mak) > window or vecmax(mak_on) > window
  let failed = failed + 1
end
let dead_sp_as = (vecmin(mak) - vecmax(brk)) * 1e9
if vecmin(mak_on) < vecmax(brk_off)
  let overlaps = overlaps + 1
end

* state after each move
meas tran sl_sp1 find v(sl) at=50e-6
meas tran sh_sp1 find v(sh) at=50e-6
meas tran sh_ap find v(sh) at=75e-6
meas tran sh_sp2 find v(sh) at=100e-6
meas tran sl_sp2 find v(sl) at=100e-6
meas tran sl_as find v(sl) at=119e-6
if sl_sp1 < half or sh_sp1 > half or sh_ap < half or sh_sp2 > half or sl_sp2 < half or sl_as > half
  let failed = failed + 1
end

compose dead values $&dead_as_sp $&dead_sp_ap $&dead_ap_sp $&dead_sp_as
let dead_min_ns = vecmin(dead)
let dead_max_ns = vecmax(dead)
if failed > 0
  echo "nonoverlap: a move or a measure failed, figures forced to fail"
  let dead_min_ns = 0
  let dead_max_ns = 1e6
  let overlaps = 99
end
print dead_as_sp dead_sp_ap dead_ap_sp dead_sp_as
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "overlaps = $&overlaps"
.endc
.end
