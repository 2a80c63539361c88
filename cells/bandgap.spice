.subckt bandgap_amp vdd vss pdb start c1 c2 vbp vbpc vbn vbnc out

* input pair, i0 tail
* long input pair keeps gm low, so the loop crosses over below the collector poles
xin1 la c2 tail vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 lb c1 tail vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtailc tail vbnc tailn vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtail tailn vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* symmetrical load, output referred to vss so that a rail step asks nothing of the compensation
xla la la vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xlb lb lb vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma first la vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb fold lb vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnd fold fold vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnm first fold vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output stage, nmos sink under a cascoded 6 i0 source
xsrc srcm vbp vdd vdd sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xsrcc out vbpc srcm vdd sg13_hv_pmos w=24u l=1u as=8.16p ad=8.16p ps=48.68u pd=48.68u
xsink out first vss vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* miller compensation
xzero first zero vss rppd w=0.5u l=100u
xcomp zero out cap_cmim w=18u l=18u

* power-down and start-up
* the kick is limited to i0, so the output cannot slam vbg to the rail on a fast ramp
xoff first pdb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkick first start kickn vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xkicklim kickn vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends bandgap_amp

.subckt bandgap_core vdd vss pd fast vbp vbpc vbn vbg c1 c2 start vref pdb vref_ok

xpdn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdp pdb pd vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* brokaw core, 1:8
* rhigh throughout: its negative tc bends the ptat current enough to cancel most of the vbe
* curvature, and only ratios set vbg
* self-heating is off. The kit's thermal node has a time constant of tens of picoseconds, and
* even at a hundredth of its scale it holds the whole monitor's steps near 30 ns and stops the
* solver with NaN on the rail ramp. The real rise at about 1 uW is under 0.02 K.
xrc1 vdd c1 vss rhigh w=0.5u l=400u
xrc2 vdd c2 vss rhigh w=0.5u l=400u
xq1 c1 vbg emit vss npn13G2 Nx=1 selft=0
xq2a c2 vbg emit8 vss npn13G2 Nx=1 selft=0
xq2b c2 vbg emit8 vss npn13G2 Nx=1 selft=0
xq2c c2 vbg emit8 vss npn13G2 Nx=1 selft=0
xq2d c2 vbg emit8 vss npn13G2 Nx=1 selft=0
xq2e c2 vbg emit8 vss npn13G2 Nx=1 selft=0
xq2f c2 vbg emit8 vss npn13G2 Nx=1 selft=0
xq2g c2 vbg emit8 vss npn13G2 Nx=1 selft=0
xq2h c2 vbg emit8 vss npn13G2 Nx=1 selft=0
xr1 emit8 emit vss rhigh w=0.5u l=40u
xr2 emit vss vss rhigh w=0.5u l=138u

* start-up, releases near 0.85 V on vbg
xsup start vbp vdd vdd sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsdown start vbg vss vss sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsclr start pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* vref divider, ratio set from the simulated vbg of 1.022 V
xrtop vbg raw vss rhigh w=0.5u l=236.5u
xrbot raw raw_low vss rhigh w=0.5u l=3u
xrlow raw_low vss vss rhigh w=0.5u l=149.5u

* settle timer, counts i0/8 into a cmim once the start-up has let go
* holds the bypass closed for about 20 us, so vref follows vbg at every start even with fast low
xtsrc tsrc vbp vdd vdd sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtcas ramp vbpc tsrc vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtcap ramp vss cap_cmim w=25u l=25u
xtpd ramp pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtstart ramp start vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* weak pull-up puts the trip point near the nmos threshold
xtdn wait ramp vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtdp wait ramp vdd vdd sg13_hv_pmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtin1 wait_n wait vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtip1 wait_n wait vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtin2 settling wait_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtip2 settling wait_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* filter, about 50 us, and fast-settle bypass
xrfilter raw vref vss rhigh w=0.5u l=5400u
xcfilter vref vss cap_cmim w=45u l=45u
xbypass raw bypass vref vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bypass gate, closed while fast or the settle timer is high
* the gate falls through a 40 nA pull-down into its cmim over about 8 us, so the channel charge
* drains into the divider rather than the filter cmim. A dummy switch would cancel it too, but
* would couple every rail step into vref through its gate. The cmim also holds the gate down
* against the drain junction of xgp when the rail steps.
xbn1 bypass_n fast vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbn2 bypass_n settling vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbp1 bypass_m fast vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp2 bypass_n settling bypass_m vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgp bypass bypass_n vdd vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgn bypass bypass_n slow vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xglim slow vbn vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgcap bypass vss cap_cmim w=8u l=8u

* vref check, high once vref is within 2 % of the divider tap
* the driver takes no decision before it, whatever the logic's fast does, because a wake with
* the filter still charging would put both taps above vref
xctail ctail vbp vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 8 um by 8 um pair against a tap 2 % (8 mV) below the divider output, and a 4/8 mirror; at
* 4/4 and 2/4 the offset of one mismatch sample in twenty kept VREF_OK low
xcref cmirror vref ctail ctail sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xclow check raw_low ctail ctail sg13_hv_pmos w=8u l=8u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xcdiode cmirror cmirror vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmirror check cmirror vss vss sg13_hv_nmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcclr check pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the pair's output cannot rise above its tail, so a common-source stage restores the level
* its load is a copy of the tail current from vbp
xcgain low check vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcload low vbp vdd vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcset low pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcin vref_ok low vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcip vref_ok low vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bandgap_core

.subckt bandgap vdd vss pd fast vbp vbpc vbn vbnc vbg vref vref_ok
xamp vdd vss pdb start c1 c2 vbp vbpc vbn vbnc vbg bandgap_amp
xcore vdd vss pd fast vbp vbpc vbn vbg c1 c2 start vref pdb vref_ok bandgap_core
.ends bandgap
