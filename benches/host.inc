* bench models of the host around the monitor, never part of the IP

* logic supply, power-on reset, and a 1 MHz clock with 5 ns edges that runs out of reset while READY
* and PD are both low, as the host gates it
* the host offers n_clock cycles after reset, because every edge of a free-running source is a
* breakpoint that restarts the time step, also while the clock is gated off
.subckt host_drive vddd rst_n clk ready pd vddd_level=1.2 t_supply=5u t_reset=20u t_slow=0
+ n_clock=120 t_again=1
vsupply vddd 0 pwl(0 0 {t_supply} 0 {t_supply+10u} {vddd_level})
* a second reset pulse of 2 us at t_again
vreset rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+10n} {vddd_level} {t_again} {vddd_level} {t_again+10n} 0
+ {t_again+2u} 0 {t_again+2.01u} {vddd_level})
vclock raw 0 pulse(0 {vddd_level} {(t_reset > t_slow ? t_reset : t_slow) + 1u} 5n 5n 495n 1u {n_clock})

* 50 kHz before t_slow, for long waits
vslow slow 0 pulse(0 {vddd_level} 1u 5n 5n 9.995u 20u {floor(t_slow/20u) + 1})
bclock clk 0 v = (time < {t_slow} ? v(slow) : v(raw)) * (v(ready) < {vddd_level/2} && v(pd) < {vddd_level/2} && v(rst_n) > {vddd_level/2} ? 1 : 0)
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
