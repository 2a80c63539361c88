ref_loop: phase margin of the bandgap amplifier loop, opened at the amplifier output
* the bandgap halves are not listed cells, so the cell file is read here
.include cells/bandgap.spice

vrail vdd 0 {vdd}

* logic supply and controls through 1k
vlogic logic_s 0 {vddd}
rlogic logic_s vddd 1k
vpd pd_s 0 0
rpd pd_s pd 1k
vfast fast_s 0 0
rfast fast_s fast 1k

xbias vdd 0 pd vbg vbp vbpc vbn vbnc bias_ok rail_ok vddd logic_off bias

* the bandgap as its two halves, wired as in the cell, with the loop opened between the amplifier
* output and vbg: a series voltage and a shunt current injection give the loop gain with the
* loading of both sides kept, and leave the operating point alone
xamp vdd 0 pdb start c1 c2 vbp vbpc vbn vbnc amp_out bandgap_amp
xcore vdd 0 pd fast vbp vbpc vbn vbg c1 c2 start vref pdb vref_ok bandgap_core
vinject vbg amp_out dc 0 ac 0
iinject 0 vbg dc 0 ac 1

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

* Newton fails now and then on the many nA nodes. A 10 GOhm shunt on every node and finer gmin
* steps help over most of the corner range, and the shunt is four decades above the highest loop
* node impedance. At slow_cold the direct operating point still fails since the VREF check was
* added, so a 40 us transient operating point follows, and the VBG check below stops the run when
* it has not found the reference's working point.
.options rshunt=1e10 gminfactor=3

.control
optran 1 1 1 100n 40u 0
op
let op_failed = 0
if v(vbg) < 0.95 or v(vbg) > 1.1
  let op_failed = 1
end
set op_failed_count = $&op_failed

* current injection
ac dec 20 10 100meg
let i_driver = i(vinject)
let t_current = i_driver/(1 - i_driver)

* carried to the next plot as magnitude and offset phase, both positive, because compose
* reads a list with signs as one sum
let current_mag = mag(t_current)
let current_deg = 1000 + 180/pi*cph(t_current)
set current_mag_list = ( $&current_mag )
set current_deg_list = ( $&current_deg )

* voltage injection
alter @vinject[acmag] = 1
alter @iinject[acmag] = 0
ac dec 20 10 100meg
let t_voltage = -v(amp_out)/v(vbg)
compose current_mag values $current_mag_list
compose current_deg values $current_deg_list
let current_rad = (current_deg - 1000)*pi/180
let t_current = current_mag*(cos(current_rad) + j(sin(current_rad)))

let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let failed = $op_failed_count
if length(current_mag) <> length(t_voltage)
  let failed = failed + 1
end
if real(loop[0]) < 0 or loop_db[0] < 40
  let failed = failed + 1
end
let crossing = -1
meas ac crossing when loop_db=0 fall=1
let phase_at = 0
meas ac phase_at find loop_deg when loop_db=0 fall=1
if crossing < 0
  let failed = failed + 1
end
let pm_deg = 180 + phase_at
let ugf_khz = crossing/1e3
let dc_gain_db = loop_db[0]

echo "ref_loop: $&failed failed checks"
if failed = 0
  echo "pm_deg = $&pm_deg"
  echo "ugf_khz = $&ugf_khz"
  echo "dc_gain_db = $&dc_gain_db"
end
.endc
.end
