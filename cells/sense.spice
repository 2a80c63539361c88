.subckt sense bot vdd vss pd sl sh tapl taph

* state inverters
xpd_n pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpd_p pdb pd vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsl_n sl_n sl vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsl_p sl_n sl vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsh_n sh_n sh vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsh_p sh_n sh vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* divider, 1.8 Mohm
* taps at 16/35 and 8/35 of bot, each divided by 1.01 or 0.99 for the hysteresis
xr_top bot d vss rhigh w=0.5u l=299.08u
xr_d d c vss rhigh w=0.5u l=5.02u
xr_c c b vss rhigh w=0.5u l=123.12u
xr_b b a vss rhigh w=0.5u l=2.45u
xr_a a foot vss rhigh w=0.5u l=125.57u

* cut in power-down; its 0.9 kohm is taken out of the bottom segment
xcut foot pdb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tap selection, rising threshold while the state bit is low
xl_rise tapl sl_n c vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl_fall tapl sl d vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh_rise taph sh_n a vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh_fall taph sh b vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends sense
