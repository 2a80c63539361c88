.subckt bandgap_amp vdd vss pdb start c1 c2 vbn vbnc out

* input stage, i0 tail
* long input pair keeps gm low, so the loop crosses over below the collector poles
xin1 mirror c2 tail vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 first c1 tail vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload1 mirror mirror vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xload2 first mirror vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtailc tail vbnc tailn vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail tailn vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage, 6x load for zero systematic offset at 0.75 uA
xout out first vdd vdd sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xsinkc out vbnc sinkn vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsink sinkn vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* miller compensation
xzero first zero vss rppd w=0.5u l=100u
xcomp zero out cap_cmim w=36u l=36u

* power-down and start-up
xoff first pdb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick first start vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bandgap_amp

.subckt bandgap_core vdd vss pd fast vbp vbg c1 c2 start vref pdb

xpdn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdp pdb pd vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* brokaw core, 1:8
* rhigh throughout: its negative tc bends the ptat current enough to cancel most of the vbe
* curvature, and only ratios set vbg
xrc1 vdd c1 vss rhigh w=0.5u l=400u
xrc2 vdd c2 vss rhigh w=0.5u l=400u
xq1 c1 vbg emit vss npn13G2 Nx=1
xq2a c2 vbg emit8 vss npn13G2 Nx=1
xq2b c2 vbg emit8 vss npn13G2 Nx=1
xq2c c2 vbg emit8 vss npn13G2 Nx=1
xq2d c2 vbg emit8 vss npn13G2 Nx=1
xq2e c2 vbg emit8 vss npn13G2 Nx=1
xq2f c2 vbg emit8 vss npn13G2 Nx=1
xq2g c2 vbg emit8 vss npn13G2 Nx=1
xq2h c2 vbg emit8 vss npn13G2 Nx=1
xr1 emit8 emit vss rhigh w=0.5u l=40u
xr2 emit vss vss rhigh w=0.5u l=138u

* start-up, releases near 0.85 V on vbg
xsup start vbp vdd vdd sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsdown start vbg vss vss sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsclr start pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vref divider
xrtop vbg raw vss rhigh w=0.5u l=473u
xrbot raw vss vss rhigh w=0.5u l=305u

* filter and fast-settle bypass
xrfilter raw vref vss rhigh w=0.5u l=2700u
xcfilter vref vss cap_cmim w=45u l=45u
xbypass raw fast vref vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends bandgap_core

.subckt bandgap vdd vss pd fast vbp vbpc vbn vbnc vbg vref
xamp vdd vss pdb start c1 c2 vbn vbnc vbg bandgap_amp
xcore vdd vss pd fast vbp vbg c1 c2 start vref pdb bandgap_core
.ends bandgap
