ref_drift: untrimmed drift of vref from -20 to 85 C, with the bias and the currents of both blocks
.csparam rail = {vdd}

* rail, each block through its own ammeter
vrail vdd 0 {vdd}
vbias_supply vdd vdd_bias 0
vref_supply vdd vdd_ref 0

* logic supply and controls through 1k
vlogic logic_s 0 {vddd}
rlogic logic_s vddd 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vfast fast_s 0 0
rfast fast_s fast 1k

xbias vdd_bias 0 pd vbg vbp vbpc vbn vbnc bias_ok rail_ok vddd logic_off bias
xbandgap vdd_ref 0 pd fast vbp vbpc vbn vbnc vbg vref vref_ok bandgap

* i0 read from a cascoded copy into a diode like the reference branch
xcopy copy_m vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcopyc copy vbpc copy_m vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vi0 copy copy_d 0
xcopyd copy_d copy_d 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vref inputs of both comparators, pmos with the body on its own source
xtail_l tail_lm vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailc_l tail_l vbpc tail_lm vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_l in_l vref tail_l tail_l sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xload_l in_l in_l 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail_h tail_hm vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailc_h tail_h vbpc tail_hm vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin_h in_h vref tail_h tail_h sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xload_h in_h in_h 0 0 sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* flag inputs of the driver and the level shifters
xok_n ok_in bias_ok 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xok_p ok_in bias_ok vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrail_n rail_in rail_ok 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrail_p rail_in rail_ok vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoff_n off_in logic_off 0 0 sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoff_p off_in logic_off vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wires
cw_vref vref 0 60f
cw_vbg vbg 0 30f
cw_vbp vbp 0 80f
cw_vbpc vbpc 0 80f
cw_vbn vbn 0 80f
cw_vbnc vbnc 0 80f

* Newton fails now and then on the many nA nodes, and ngspice then falls back to a transient
* operating point that spoils small-signal and sweep results. A 1 TOhm shunt on every node and
* finer gmin steps avoid that, at under 2 uV on vref.
.options rshunt=1e12 gminfactor=3

.control
optran 1 1 1 0 10u 0

* temperature sweep from the hot end, where the operating point is easiest
dc temp 85 -20 -1
let failed = 0
let points = length(v(vref))
if points < 106
  let failed = failed + 1
end
if vecmin(v(vbg)) < 0.95 or vecmax(v(vbg)) > 1.1
  let failed = failed + 1
end
let vbg_27 = -1
meas dc vbg_27 find v(vbg) at=27
let vref_27 = -1
meas dc vref_27 find v(vref) at=27
if vbg_27 < 0 or vref_27 < 0
  let failed = failed + 1
end
let vbg_v = vbg_27
let vref_v = vref_27
let tc_ppm = (vecmax(v(vref)) - vecmin(v(vref))) / vref_v / 105 * 1e6
let tc_vbg_ppm = (vecmax(v(vbg)) - vecmin(v(vbg))) / vbg_v / 105 * 1e6
let i0_27 = -1
meas dc i0_27 find i(vi0) at=27
let ibias_27 = -1
meas dc ibias_27 find i(vbias_supply) at=27
let iref_27 = -1
meas dc iref_27 find i(vref_supply) at=27
if i0_27 < 0 or ibias_27 < 0 or iref_27 < 0
  let failed = failed + 1
end
let i0_na = i0_27 * 1e9
let i_bias_ua = ibias_27 * 1e6
let i_bandgap_ua = iref_27 * 1e6

echo "ref_drift: $&failed failed checks over $&points temperatures"
if failed = 0
  echo "tc_ppm = $&tc_ppm"
  echo "tc_vbg_ppm = $&tc_vbg_ppm"
  echo "vbg_v = $&vbg_v"
  echo "vref_v = $&vref_v"
  echo "i0_na = $&i0_na"
  echo "i_bias_ua = $&i_bias_ua"
  echo "i_bandgap_ua = $&i_bandgap_ua"
end
.endc
.end
