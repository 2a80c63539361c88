.subckt bias vdd vss pd vbg vbp vbpc vbn vbnc bias_ok rail_ok vddd logic_off

* power-down inverter
xpdn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdp pdb pd vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* beta multiplier, reference branch
xp1 p1 vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc1 vbn vbpc p1 vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnc1 vbn vbnc n1 vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1 n1 vbn vss vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* beta multiplier, resistor branch, four units against one
xp2 p2 vbp vdd vdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpc2 vbp vbpc p2 vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnc2 vbp vbnc n2 vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xn2a n2 vbn source vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2b n2 vbn source vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2c n2 vbn source vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn2d n2 vbn source vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* sets i0 to 250 nA, about 212k
xr source vss vss rppd w=0.5u l=412u

* cascode gates from self-cascode pairs at i0/2
* both hang on vbp alone, because a vbpc sink taken from vbn lets the core latch with the pmos
* cascodes off
xpm vbnc vbp vdd vdd sg13_hv_pmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnct vbnc vbnc nself vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xncb nself vbnc vss vss sg13_hv_nmos w=2u l=30u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnmt vbpc vbnc nsink vss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnmb nsink vbnc vss vss sg13_hv_nmos w=2u l=30u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpct vbpc vbpc pself vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcb pself vbpc vdd vdd sg13_hv_pmos w=4u l=24u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* rail-step hold, 2 pF each
* A falling rail edge of 0.9 V/us outruns the i0 pull-down of vbp against its wire and load
* capacitance to ground, and vbn follows the lost current. The mim capacitors keep the pmos
* gates on the rail and the nmos gates on vss through the 2 us edge.
xholdp vdd vbp cap_cmim w=36u l=36u
xholdpc vdd vbpc cap_cmim w=36u l=36u
xholdn vbn vss cap_cmim w=36u l=36u
xholdnc vbnc vss cap_cmim w=36u l=36u

* power-down clamps
xoffp vbp pdb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffpc vbpc pdb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffn vbn pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffnc vbnc pd vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* start-up
* sense compares an i0/4 copy of the pmos side with an i0/8 copy of the nmos side. A core at
* zero current leaves sense low through the leakage of xleak and its capacitor, and so does a
* core whose cascode gates are still low, because vbn then floats high.
* nsense compares an i0/8 copy of the pmos side with an i0/4 copy of the nmos side, so it falls
* only once the nmos side has caught up. Sense alone also rises while the injector drives the
* pmos side and vbn still lags, which on a 10 ms ramp at slow_cold let the injector go near
* 0.73 V and left the core at 30 pA with bias_ok high.
xsense senseup vbp vdd vdd sg13_hv_pmos w=4u l=8u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsensec sense vbpc senseup vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsink sense vbn vss vss sg13_hv_nmos w=2u l=16u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleak sense vss vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreset sense pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold sense vss cap_cmim w=7u l=7u
* i0/8 from the pmos side, cascoded like xsense so it follows vbpc during the start
xnsource nsenseup vbp vdd vdd sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xnsourcec nsense vbpc nsenseup vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* i0/4 from the nmos side, twice the pull-up for the same margin as sense
xnsink nsense vbn vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* presets nsense high in power-down, where both copies are off
xnset nsense pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* same cmim as xhold, so both nodes ride a rail step alike
xnhold nsense vss cap_cmim w=7u l=7u

* injector, on until bias_ok or pd
xsna start bias_ok vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsnb start pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xspa startp bias_ok vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspb start pd startp vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* l=20u halves the injected current. The injector now holds until the nmos side conducts, and
* at l=10u the overdrive on the 10 us ramp ran the bandgap settle timer out while vbg was still
* high, leaving vref 3.9 mV off when rail_ok rose at fast_hot.
xinject vbp start vss vss sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bias_ok = and(sense, not nsense)
xnbn nsenseb nsense vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnbp nsenseb nsense vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokn1 okb sense okmid vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xokn1b okmid nsenseb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xokp1 okb sense vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokp1b okb nsenseb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xokn2 bias_ok okb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xokp2 bias_ok okb vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* rail divider, 1.65 V rising and 1.62 V falling against vbg
xdivsw top pd vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrhys top hys vss rhigh w=0.5u l=147u
xrtop hys tap vss rhigh w=0.5u l=2930u
xrbot tap vss vss rhigh w=0.5u l=5000u
xhys top hysg hys vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the hysteresis follows rail_ok through about 1.6 Mohm and 0.6 pF, about 1 us, so the trip
* itself has no positive feedback inside a time step; with the feedback direct, the loop through
* railb, the tap, cb, low and rail_ok snapped inside one step after a wake and Newton diverged
* (note on a comparator decision inside one long step)
xrhysd railb hysg vss rhigh w=0.5u l=600u
xchysd hysg vss cap_cmim w=20u l=20u

* rail comparator
xca ca tap ctail vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcb cb vbg ctail vss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xctail ctail vbn vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcla ca ca vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclb cb ca vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcoff cb pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* slows the rail_ok snap, whose kick through xcb into vbg otherwise stalls ngspice in the npn core
xcslow cb vss cap_cmim w=5u l=5u
xclow low cb vdd vdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcsink low vbn vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcset low pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* low has only a current-source load; 100 fF slows its edge so that the step control follows
* it, where the bare node began to fall inside one 150 ns step at the RAIL_OK trip and Newton
* diverged (note on a comparator decision inside one long step)
xclowc low vss cap_cmim w=8u l=8u

* vbg detector, about 0.85 V
xdetp absent vbp vdd vdd sg13_hv_pmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdetn absent vbg vss vss sg13_hv_nmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdetset absent pdb vdd vdd sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 100 fF for the same reason: absent has a current-source pull-up against a long nmos
xabsentc absent vss cap_cmim w=8u l=8u

* rail_ok = nor(low, absent, pd)
* low and absent are preset high in power-down, so rail_ok stays low after a wake until both
* the comparator and the vbg detector have seen a good rail
xrp1 rp1 low vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp2 rp2 absent rp1 vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrp3 rail_ok pd rp2 vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrn1 rail_ok low vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn2 rail_ok absent vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrn3 rail_ok pd vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrbn railb rail_ok vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrbp railb rail_ok vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* logic supply detector, logic_off high while vddd is absent
* Bias-free, so that it also clears the up-shifters when vddd is lost in power-down. The pull-up
* is one 3.2 mm pmos gate with its gate at vss, drawn as a serpentine, about 10 nA at fast_hot
* and 3.6 V. A stack of 16 shorter devices did the same in dc, but its floating inner nodes
* drifted to -9.5 V in transient and stopped the run. Against it, the long nmos on vddd trips
* above the lowest vddd that still flips an up-shifter and below 0.95 V at every rail.
* The first inverter switches below 1 V, so a lsense that lags a rising rail step stays above it.
xlpu lsense vss vdd vdd sg13_hv_pmos w=0.3u l=3200u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlpull lsense vddd vss vss sg13_hv_nmos w=0.3u l=60u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* swamps the rail's kick through the first inverter's gate
xlhold lsense vss cap_cmim w=5u l=5u
xlin1 lsense_n lsense vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlip1 lsense_n lsense vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xlin2 logic_off lsense_n vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlip2 logic_off lsense_n vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias
