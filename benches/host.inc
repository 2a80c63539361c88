* bench models of the host around the monitor, never part of the IP

* logic supply, power-on reset, and a 1 MHz clock with 5 ns edges that runs out of reset while READY
* and PD are both low, as the host gates it
* the host offers n_clock cycles after reset, because every edge of a free-running source is a
* breakpoint that restarts the time step, also while the clock is gated off
.subckt host_drive vddd rst_n clk ready pd vddd_level=1.2 t_supply=5u t_reset=20u t_slow=0
+ n_clock=120
vsupply vddd 0 pwl(0 0 {t_supply} 0 {t_supply+10u} {vddd_level})
vreset rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+10n} {vddd_level})
vclock raw 0 pulse(0 {vddd_level} {(t_reset > t_slow ? t_reset : t_slow) + 1u} 5n 5n 495n 1u {n_clock})

* 50 kHz before t_slow, for long waits
vslow slow 0 pulse(0 {vddd_level} 1u 5n 5n 9.995u 20u {floor(t_slow/20u) + 1})
bclock clk 0 v = (time < {t_slow} ? v(slow) : v(raw)) * (v(ready) < {vddd_level/2} && v(pd) < {vddd_level/2} && v(rst_n) > {vddd_level/2} ? 1 : 0)
.ends host_drive

* the same host for the transistor-level logic, with every 5 ns edge made of ten 0.5 ns ramps
* each ramp's corners are breakpoints, after which the step starts at a tenth of the time to the next
* one, so the flops' switching point is crossed in steps near 0.1 ns. With one 5 ns ramp the step
* doubled from 0.5 ns to 2 ns across it, and Newton failed there without recovering.
.subckt host_drive_split vddd rst_n clk ready pd vddd_level=1.2 t_supply=5u t_reset=20u t_slow=0
+ n_clock=120
.param t_clock = {(t_reset > t_slow ? t_reset : t_slow) + 1u}
.param n_slow = {floor(t_slow/20u) + 1}
vsupply vddd 0 pwl(0 0 {t_supply} 0 {t_supply+10u} {vddd_level})
vreset rst_n 0 pwl(0 0 {t_reset} 0 {t_reset+10n} {vddd_level})
vclock0 raw0 0 pulse(0 {vddd_level/10} {t_clock + 0n} 0.5n 0.5n 499.5n 1u {n_clock})
vclock1 raw1 0 pulse(0 {vddd_level/10} {t_clock + 0.5n} 0.5n 0.5n 499.5n 1u {n_clock})
vclock2 raw2 0 pulse(0 {vddd_level/10} {t_clock + 1n} 0.5n 0.5n 499.5n 1u {n_clock})
vclock3 raw3 0 pulse(0 {vddd_level/10} {t_clock + 1.5n} 0.5n 0.5n 499.5n 1u {n_clock})
vclock4 raw4 0 pulse(0 {vddd_level/10} {t_clock + 2n} 0.5n 0.5n 499.5n 1u {n_clock})
vclock5 raw5 0 pulse(0 {vddd_level/10} {t_clock + 2.5n} 0.5n 0.5n 499.5n 1u {n_clock})
vclock6 raw6 0 pulse(0 {vddd_level/10} {t_clock + 3n} 0.5n 0.5n 499.5n 1u {n_clock})
vclock7 raw7 0 pulse(0 {vddd_level/10} {t_clock + 3.5n} 0.5n 0.5n 499.5n 1u {n_clock})
vclock8 raw8 0 pulse(0 {vddd_level/10} {t_clock + 4n} 0.5n 0.5n 499.5n 1u {n_clock})
vclock9 raw9 0 pulse(0 {vddd_level/10} {t_clock + 4.5n} 0.5n 0.5n 499.5n 1u {n_clock})
braw raw 0 v = v(raw0) + v(raw1) + v(raw2) + v(raw3) + v(raw4) + v(raw5) + v(raw6) + v(raw7) + v(raw8) + v(raw9)

* 50 kHz before t_slow
vslow0 slow0 0 pulse(0 {vddd_level/10} {1u + 0n} 0.5n 0.5n 9.9995u 20u {n_slow})
vslow1 slow1 0 pulse(0 {vddd_level/10} {1u + 0.5n} 0.5n 0.5n 9.9995u 20u {n_slow})
vslow2 slow2 0 pulse(0 {vddd_level/10} {1u + 1n} 0.5n 0.5n 9.9995u 20u {n_slow})
vslow3 slow3 0 pulse(0 {vddd_level/10} {1u + 1.5n} 0.5n 0.5n 9.9995u 20u {n_slow})
vslow4 slow4 0 pulse(0 {vddd_level/10} {1u + 2n} 0.5n 0.5n 9.9995u 20u {n_slow})
vslow5 slow5 0 pulse(0 {vddd_level/10} {1u + 2.5n} 0.5n 0.5n 9.9995u 20u {n_slow})
vslow6 slow6 0 pulse(0 {vddd_level/10} {1u + 3n} 0.5n 0.5n 9.9995u 20u {n_slow})
vslow7 slow7 0 pulse(0 {vddd_level/10} {1u + 3.5n} 0.5n 0.5n 9.9995u 20u {n_slow})
vslow8 slow8 0 pulse(0 {vddd_level/10} {1u + 4n} 0.5n 0.5n 9.9995u 20u {n_slow})
vslow9 slow9 0 pulse(0 {vddd_level/10} {1u + 4.5n} 0.5n 0.5n 9.9995u 20u {n_slow})
bslow slow 0 v = v(slow0) + v(slow1) + v(slow2) + v(slow3) + v(slow4) + v(slow5) + v(slow6) + v(slow7) + v(slow8) + v(slow9)
bclock clk 0 v = (time < {t_slow} ? v(slow) : v(raw)) * (v(ready) < {vddd_level/2} && v(pd) < {vddd_level/2} && v(rst_n) > {vddd_level/2} ? 1 : 0)
.ends host_drive_split

* harvester and load of the host, the load switched on and the harvester off once the bank first
* reaches AP, sensed on the P3B gate
.subckt host_load vdd sense iload=1m iharvest=0
blatch 0 on i = (v(sense) > v(vdd)/2 && v(on) < 1) ? 1u : 0
con on 0 1p ic=0
ron on 0 1t
bload vdd 0 i = {iload} * (v(on) > 0.5 ? 1 : 0) * min(1, max(0, v(vdd)))
bharvest 0 vdd i = {iharvest} * (v(on) > 0.5 ? 0 : 1)
.ends host_load
