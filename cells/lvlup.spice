.subckt lvlup in out vddd vdd vss clr

* input inverter on vddd
xin_n in_n in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xin_p in_n in vddd vddd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* cross-coupled pair
* pull-downs see only vddd on their gates, so they are four times wider than the loads
xpull_x x in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpull_y y in_n vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload_x x y vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_y y x vdd vdd sg13_hv_pmos w=0.3u l=3u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output low while the logic supply is absent, as both pull-downs are then off
xclear y clr vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffer
xout_n out x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xout_p out x vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends lvlup
