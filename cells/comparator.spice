.subckt comparator_inv a y vclamp vss
xn y a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp y a vclamp vclamp sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends comparator_inv

.subckt comparator inp vref out vdd vss pd short fast t5 t4 t3 t2 t1 t0 vbp vbpc vbn vbnc

* power-down opens the rail to the core supply, so the comparator draws nothing even while
* the bias runs
xpdsw rail_on pd vdd vdd sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* core supply, eight i0 from the rail
xsrc srcc vbp rail_on vdd sg13_hv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xsrcc vclamp vbpc srcc vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
* eight more i0 while fast is high, for the fast-settle current
xbst bstc vbp rail_on vdd sg13_hv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xbstc bstd vbpc bstc vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u
xbstsw vclamp fast_n bstd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfin fast_n fast vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfip fast_n fast vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* shunt clamp at vbn plus a pmos threshold, and a discharge in power-down so the up-shifter
* never sees half-level gates
xpdclamp vclamp pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xshunt vss vbn vclamp vclamp sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* core supply decoupling
xdecouple vclamp vss cap_cmim w=36u l=36u

* core bias line
xpb pbias pbias vclamp vclamp sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpbc pbias vbnc pbsink vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpbn pbsink vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input switches
xswin inp short_cn input vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xswref vref short_c input vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair, four i0 tail
xtaila source pbias vclamp vclamp sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailb source pbias vclamp vclamp sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailc source pbias vclamp vclamp sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtaild source pbias vclamp vclamp sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xin first input source source sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xref mirror vref source source sg13_hv_pmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xload mirror mirror vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xloadout first mirror vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gain stage
xgain second first vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgainld second pbias vclamp vclamp sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsecn second_n second vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsecp second_n second vclamp vclamp sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* restoring stage, a cross-coupled up-shifter with no static current
xupa up_n second vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupb up second_n vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xupla up_n up vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xuplb up up_n vdd vdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xuppd up pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutn out up_n vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoutp out up_n vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* control in the core domain: the dac and input switch gates swing on the clamped supply, so a
* rail step does not couple into the pair
xinv_short_n short short_cn vclamp vss comparator_inv
xinv_short short_cn short_c vclamp vss comparator_inv
xinv_fast_n fast fast_cn vclamp vss comparator_inv
xinv_fast fast_cn fast_c vclamp vss comparator_inv
xinv_t5_n t5 t5_cn vclamp vss comparator_inv
xinv_t5 t5_cn t5_c vclamp vss comparator_inv
xinv_t4_n t4 t4_cn vclamp vss comparator_inv
xinv_t4 t4_cn t4_c vclamp vss comparator_inv
xinv_t3_n t3 t3_cn vclamp vss comparator_inv
xinv_t3 t3_cn t3_c vclamp vss comparator_inv
xinv_t2_n t2 t2_cn vclamp vss comparator_inv
xinv_t2 t2_cn t2_c vclamp vss comparator_inv
xinv_t1_n t1 t1_cn vclamp vss comparator_inv
xinv_t1 t1_cn t1_c vclamp vss comparator_inv
xinv_t0_n t0 t0_cn vclamp vss comparator_inv
xinv_t0 t0_cn t0_c vclamp vss comparator_inv

* dac reference: vref across eight units of the bias resistor, so the trim step tracks the pair's
* gm over temperature
xotaa ota_mirror ref_top ota_source ota_source sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xotab ref_gate vref ota_source ota_source sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xotat ota_source pbias vclamp vclamp sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xotam ota_mirror ota_mirror vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xotao ref_gate ota_mirror vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcomp ref_gate vclamp cap_cmim w=26u l=26u
xmp0 ref_top ref_gate vclamp vclamp sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp1 ref_top ref_gate vclamp vclamp sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xr0 ref_top ref1 vss rppd w=0.5u l=428u
xr1 ref1 ref2 vss rppd w=0.5u l=428u
xr2 ref2 ref3 vss rppd w=0.5u l=428u
xr3 ref3 ref4 vss rppd w=0.5u l=428u
xr4 ref4 ref5 vss rppd w=0.5u l=428u
xr5 ref5 ref6 vss rppd w=0.5u l=428u
xr6 ref6 ref7 vss rppd w=0.5u l=428u
xr7 ref7 vss vss rppd w=0.5u l=428u
xmq dac_gate ref_gate vclamp vclamp sg13_hv_pmos w=1.25u l=10u as=0.425p ad=0.425p ps=3.18u pd=3.18u

* fast-settle path: nine more reference currents into a short diode sized for the same gate
* voltage at tt
xmfast fast_src ref_gate vclamp vclamp sg13_hv_pmos w=11.25u l=10u as=3.825p ad=3.825p ps=23.18u pd=23.18u
xmfastsw dac_gate fast_cn fast_src vclamp sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfastd fast_drain dac_gate vss vss sg13_hv_nmos w=8.4u l=10u as=2.856p ad=2.856p ps=17.48u pd=17.48u
xfastsw fast_drain fast_c dac_gate vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dac reference diode, 32 units
xdref0 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref1 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref2 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref3 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref4 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref5 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref6 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref7 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref8 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref9 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref10 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref11 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref12 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref13 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref14 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref15 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref16 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref17 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref18 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref19 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref20 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref21 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref22 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref23 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref24 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref25 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref26 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref27 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref28 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref29 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref30 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdref31 dac_gate dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* trim dac: each bit's cell goes to mirror to raise the trip point or to first to lower it;
* t5 arrives inverted, so all-low trims give mid-scale
* bit 0
xb0u0 cell0 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb0up mirror t0_c cell0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb0dn first t0_cn cell0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 1
xb1u0 cell1 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1u1 cell1 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1up mirror t1_c cell1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1dn first t1_cn cell1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 2
xb2u0 cell2 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2u1 cell2 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2u2 cell2 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2u3 cell2 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2up mirror t2_c cell2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2dn first t2_cn cell2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3
xb3u0 cell3 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3u1 cell3 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3u2 cell3 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3u3 cell3 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3u4 cell3 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3u5 cell3 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3u6 cell3 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3u7 cell3 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3up mirror t3_c cell3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3dn first t3_cn cell3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 4
xb4u0 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u1 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u2 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u3 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u4 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u5 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u6 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u7 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u8 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u9 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u10 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u11 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u12 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u13 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u14 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4u15 cell4 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4up mirror t4_c cell4 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4dn first t4_cn cell4 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 5
xb5u0 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u1 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u2 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u3 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u4 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u5 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u6 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u7 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u8 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u9 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u10 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u11 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u12 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u13 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u14 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u15 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u16 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u17 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u18 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u19 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u20 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u21 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u22 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u23 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u24 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u25 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u26 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u27 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u28 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u29 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u30 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5u31 cell5 dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5up mirror t5_cn cell5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5dn first t5_c cell5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* half-lsb cell, dumped to the core supply while short is high
xhalfu cellhalf dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhalfup mirror short_cn cellhalf vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhalfdump vclamp short_c cellhalf vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fixed cell, one unit on first against the half cell
xfixu cellfix dac_gate vss vss sg13_hv_nmos w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixsw first vclamp cellfix vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator
