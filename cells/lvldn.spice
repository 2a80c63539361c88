.subckt lvldn in out vddd vdd vss

* both stages on vddd; the first takes rail-level gates, which the thick oxide allows
xn1 mid in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 mid in vddd vddd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xn2 out mid vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 out mid vddd vddd sg13_hv_pmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends lvldn
