ref_psrr: rejection of 10 kHz rail ripple at vref, from a transient with the bias
.param ripple = 20m

* rail ramps up in 10 us, settles, then carries the ripple from 500 us
vrail rail_dc 0 pwl(0 0 10u {vdd})
vripple vdd rail_dc sin(0 {ripple} 10k 500u)
vbias_supply vdd vdd_bias 0
vref_supply vdd vdd_ref 0

* logic supply and controls through 1k
vlogic logic_s 0 pwl(0 0 10u {vddd})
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

.control
save vdd vbg vref
tran 0.2u 1m 0 0.2u
linearize vdd vbg vref

* fundamental by projection over the last three periods, once the filter has forgotten the
* start of the ripple
let first = 3500
let last = 4999
let phase = 2*pi*10k*time[first,last]
let sin_ref = sin(phase)
let cos_ref = cos(phase)
let rail_a = 2*sqrt(mean(v(vdd)[first,last]*sin_ref)^2 + mean(v(vdd)[first,last]*cos_ref)^2)
let vbg_a = 2*sqrt(mean(v(vbg)[first,last]*sin_ref)^2 + mean(v(vbg)[first,last]*cos_ref)^2)
let vref_a = 2*sqrt(mean(v(vref)[first,last]*sin_ref)^2 + mean(v(vref)[first,last]*cos_ref)^2)
let vref_mean = mean(v(vref)[first,last])

let failed = 0
if length(time) < 5000
  let failed = failed + 1
end
if abs(rail_a/20m - 1) > 0.01
  let failed = failed + 1
end
if vref_mean < 0.38 or vref_mean > 0.42
  let failed = failed + 1
end
let psrr_10k_db = 20*log10(rail_a/vref_a)
let psrr_vbg_10k_db = 20*log10(rail_a/vbg_a)

echo "ref_psrr: $&failed failed checks"
if failed = 0
  echo "psrr_10k_db = $&psrr_10k_db"
  echo "psrr_vbg_10k_db = $&psrr_vbg_10k_db"
end
.endc
.end
