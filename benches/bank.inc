* scaled four-cell bank with its nine switches, for benches only
* cells: ideal capacitance with series and leakage resistance
.subckt bank vdd vss bot g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
+ ccell=1u esr=0.5 rleak=2meg vc0=0.65 cnode=50p
c1 c1p vss {ccell} ic={vc0}
r1 c1p bot {esr}
rl1 bot vss {rleak}
c2 c2p n_e {ccell} ic={vc0}
r2 c2p n_d {esr}
rl2 n_d n_e {rleak}
c3 c3p n_c {ccell} ic={vc0}
r3 c3p n_b {esr}
rl3 n_b n_c {rleak}
c4 c4p n_a {ccell} ic={vc0}
r4 c4p vdd {esr}
rl4 vdd n_a {rleak}

* board and terminal capacitance of each cell node
* With every switch off, the inner cells float as pairs held only by junction capacitance, and
* the first making edge snapped them through volts in picoseconds.
cn_a n_a vss {cnode}
cn_b n_b vss {cnode}
cn_c n_c vss {cnode}
cn_d n_d vss {cnode}
cn_e n_e vss {cnode}
cn_bot bot vss {cnode}

* series switches
xs1 n_a g_s1 n_b vdd sg13_hv_pmos w=800u l=0.4u ng=80 as=272p ad=272p ps=1.6m pd=1.6m
xs2 n_e g_s2 bot vss sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=0.8m pd=0.8m
* mid-rail switches with the body tied to the lower terminal
xs3 n_d g_s3 n_c n_c sg13_hv_nmos w=800u l=0.45u ng=80 as=272p ad=272p ps=1.6m pd=1.6m

* parallel switches, top pair
xp1t vdd g_p1t n_b vdd sg13_hv_pmos w=800u l=0.4u ng=80 as=272p ad=272p ps=1.6m pd=1.6m
xp1b n_a g_p1b n_c n_c sg13_hv_nmos w=800u l=0.45u ng=80 as=272p ad=272p ps=1.6m pd=1.6m

* parallel switches, bottom pair
xp2t bot g_p2t n_d n_d sg13_hv_pmos w=1600u l=0.4u ng=160 as=544p ad=544p ps=3.2m pd=3.2m
xp2b n_e g_p2b vss vss sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=0.8m pd=0.8m

* outer switches
xp3t vdd g_p3t n_d vdd sg13_hv_pmos w=800u l=0.4u ng=80 as=272p ad=272p ps=1.6m pd=1.6m
xp3b n_c g_p3b vss vss sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=0.8m pd=0.8m
.ends bank

* gate loads of the nine switches alone, channels tied to their bodies
.subckt gate_load vdd vss g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b
xs1 vdd g_s1 vdd vdd sg13_hv_pmos w=800u l=0.4u ng=80 as=272p ad=272p ps=1.6m pd=1.6m
xs2 vss g_s2 vss vss sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=0.8m pd=0.8m
xs3 vss g_s3 vss vss sg13_hv_nmos w=800u l=0.45u ng=80 as=272p ad=272p ps=1.6m pd=1.6m
xp1t vdd g_p1t vdd vdd sg13_hv_pmos w=800u l=0.4u ng=80 as=272p ad=272p ps=1.6m pd=1.6m
xp1b vss g_p1b vss vss sg13_hv_nmos w=800u l=0.45u ng=80 as=272p ad=272p ps=1.6m pd=1.6m
xp2t vdd g_p2t vdd vdd sg13_hv_pmos w=1600u l=0.4u ng=160 as=544p ad=544p ps=3.2m pd=3.2m
xp2b vss g_p2b vss vss sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=0.8m pd=0.8m
xp3t vdd g_p3t vdd vdd sg13_hv_pmos w=800u l=0.4u ng=80 as=272p ad=272p ps=1.6m pd=1.6m
xp3b vss g_p3b vss vss sg13_hv_nmos w=400u l=0.45u ng=40 as=136p ad=136p ps=0.8m pd=0.8m
.ends gate_load
