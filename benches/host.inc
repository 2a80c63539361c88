* bench models of the host around the monitor, never part of the IP

* logic supply, power-on reset, and a 1 MHz clock with 5 ns edges that runs out of reset while READY
* and PD are both low, as the host gates it
* the clock is a gated digital ring behind a bridge, so that a gated clock has no edges at all,
* where a gated pulse source keeps its corners as breakpoints
.subckt host_drive vddd rst_n clk ready pd vddd_level=1.2 t_supply=5u t_reset=20u t_slow=0
+ t_again=1
vsupply vddd 0 pwl(0 0 {t_supply} 0 {t_supply+10u} {vddd_level})
* a second reset pulse of 2 us at t_again
vreset rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+10n} {vddd_level} {t_again} {vddd_level} {t_again+10n} 0
+ {t_again+2u} 0 {t_again+2.01u} {vddd_level})

* gate: out of reset, READY and PD low
.model host_in adc_bridge in_low={vddd_level/2} in_high={vddd_level/2}
.model host_gate d_and
.model host_idle d_nor
.model host_not d_inverter
vslow_plan slow_plan 0 pwl(0 {vddd_level} {t_slow} {vddd_level} {t_slow+1n} 0)
asense [ready pd rst_n slow_plan] [ready_d pd_d rst_d slow_d] host_in
aidle [ready_d pd_d] idle_n host_idle
arun [idle_n rst_d] run host_gate

* 50 kHz before t_slow, for long waits, then 1 MHz
.model half_fast d_nand rise_delay=500n fall_delay=500n
.model half_slow d_nand rise_delay=10u fall_delay=10u
ainv_slow slow_d fast_d host_not
arun_fast [run fast_d] run_fast host_gate
arun_slow [run slow_d] run_slow host_gate
aring_fast [run_fast ring_fast] ring_fast half_fast
aring_slow [run_slow ring_slow] ring_slow half_slow
ainv_fast ring_fast ring_fast_n host_not
ainv_ring_slow ring_slow ring_slow_n host_not
atick_fast [run_fast ring_fast_n] tick_fast host_gate
atick_slow [run_slow ring_slow_n] tick_slow host_gate
.model host_or d_or
atick [tick_fast tick_slow] tick host_or

.model host_out dac_bridge out_low=0 out_high={vddd_level} t_rise=5n t_fall=5n
aclock [tick] [clk] host_out

* the decks feed clk to the logic's bridge through 1 kohm and no capacitance, since 5 fF there
* collapsed the step after every edge (note on the host clock breakpoints)
.ends host_drive

* harvester and load of the host, the load switched on and the harvester off once the bank first
* reaches AP, sensed on the P3B gate
.subckt host_load vdd sense iload=1m iharvest=0
blatch 0 on i = (v(sense) > v(vdd)/2 && v(on) < 1) ? 1u : 0
con on 0 1p ic=0
ron on 0 1t
bload vdd 0 i = {iload} * (v(on) > 0.5 ? 1 : 0) * min(1, max(0, v(vdd)))
bharvest 0 vdd i = {iharvest} * (v(on) > 0.5 ? 0 : 1)
.ends host_load
