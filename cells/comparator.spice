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
* about 0.5 pF on each side stretches the latch's flip to tens of nanoseconds, so that it spans
* several time steps instead of snapping inside one (note on a comparator decision inside one
* long step)
xslowa up vss cap_cmim w=18u l=18u
xslowb up_n vss cap_cmim w=18u l=18u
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
* the gate line's mirror is 1.38/10 against the two 1/10 on the string, for a step near 1.64 mV
* at tt and a span beyond 48 mV on both sides at tt and fast_hot
xmq dac_gate ref_gate vclamp vclamp sg13_hv_pmos w=1.38u l=10u as=0.4692p ad=0.4692p ps=3.44u pd=3.44u

* fast-settle path: nine more reference currents into a short diode sized for the same gate
* voltage at tt
xmfast fast_src ref_gate vclamp vclamp sg13_hv_pmos w=12.42u l=10u as=4.2228p ad=4.2228p ps=25.52u pd=25.52u
xmfastsw dac_gate fast_cn fast_src vclamp sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfastd fast_drain dac_gate vss vss sg13_hv_nmos w=8.4u l=10u as=2.856p ad=2.856p ps=17.48u pd=17.48u
xfastsw fast_drain fast_c dac_gate vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* dac reference diode, 32 units as one device
xdref dac_gate dac_gate vss vss sg13_hv_nmos w=16u l=100u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u

* trim dac: each bit's cell goes to mirror to raise the trip point or to first to lower it;
* t5 arrives inverted, so all-low trims give mid-scale
* the cells take the kit's non-quasi-static model (rfmode=1), because a 100 um channel fills in
* microseconds. With the quasi-static model the drain share of its channel charge pumped each
* cell node to as much as 5.9 V while dac_gate rose after a start, with the cell's switch cut off.
* a cell of 2^k units is one device of 2^k fingers; the kit's mismatch scales with the total
* width, so it spreads as the units would in sum
* bit 0
xb0u cell0 dac_gate vss vss sg13_hv_nmos rfmode=1 w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb0up mirror t0_c cell0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb0dn first t0_cn cell0 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 1
xb1u cell1 dac_gate vss vss sg13_hv_nmos rfmode=1 w=1u l=100u ng=2 as=0.34p ad=0.19p ps=3.36u pd=1.76u
xb1up mirror t1_c cell1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb1dn first t1_cn cell1 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 2
xb2u cell2 dac_gate vss vss sg13_hv_nmos rfmode=1 w=2u l=100u ng=4 as=0.53p ad=0.38p ps=5.12u pd=3.52u
xb2up mirror t2_c cell2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2dn first t2_cn cell2 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 3
xb3u cell3 dac_gate vss vss sg13_hv_nmos rfmode=1 w=4u l=100u ng=8 as=0.91p ad=0.76p ps=8.64u pd=7.04u
xb3up mirror t3_c cell3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3dn first t3_cn cell3 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 4
xb4u cell4 dac_gate vss vss sg13_hv_nmos rfmode=1 w=8u l=100u ng=16 as=1.67p ad=1.52p ps=15.68u pd=14.08u
xb4up mirror t4_c cell4 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb4dn first t4_cn cell4 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bit 5
xb5u cell5 dac_gate vss vss sg13_hv_nmos rfmode=1 w=16u l=100u ng=32 as=3.19p ad=3.04p ps=29.76u pd=28.16u
xb5up mirror t5_cn cell5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb5dn first t5_c cell5 vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* half-lsb cell, dumped to the core supply while short is high
xhalfu cellhalf dac_gate vss vss sg13_hv_nmos rfmode=1 w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhalfup mirror short_cn cellhalf vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhalfdump vclamp short_c cellhalf vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* fixed cell, one unit on first against the half cell
xfixu cellfix dac_gate vss vss sg13_hv_nmos rfmode=1 w=0.5u l=100u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfixsw first vclamp cellfix vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator
