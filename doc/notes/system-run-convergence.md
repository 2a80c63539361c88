# System run stops

## Failure

With the logic in Icarus, the system deck (rest, calibration, AS SP AP SP AS on the scaled
bank) still stops with "Timestep too small ... trouble with xdut.xbandgap.xcore.xq1" before its
first move. The runs below are scratch runs of benches/system.sp at tt, cut at 0.3 ms where
noted, each single-threaded.

| attempt | options and bench change | stop | CPU to the stop |
|---|---|---|---|
| 1 | signoff options, `xtrtol=7`, 1 us step limit | 68.8 us, rail 1.377 V | 42 s |
| 2 | as 1, `chgtol=1e-16`, 200 ns step limit | 87.1 us, rail 1.739 V | 167 s |
| 3 | as 1, breakpoints every 100 ns up to 200 us | 297.9 us, rail 3.571 V, first move to SP | 594 s |
| 3b | as 3 with the driver's timers and delays without snaps | 297.7 us, same move | 547 s |

Single changes to attempt 1 moved or kept the stop: KLU or `gmin=1e-10` passed 68.8 us and
stopped at 81.7 us, `itl4=100` (also with a 200 ns limit) and `rshunt=1e13` stopped at 68.8 us,
and `method=trap` at 68.2 us. A weak PD_A inverter passed 68.8 us and stopped at 81.7 us. A
slower power-on flag with a slew-limited RAIL_OK hysteresis switch stopped at 82.0 us, and 97.2 us
with a 100 ns step limit added.

## Cause

Each stop falls on an event that moves many nodes at once while the step is long. At 68.8 us
the driver's rail detector trips, the power-on flag flips within 3 ns and PD_A releases the
bias, the bandgap and both comparators. Near 1.73 V RAIL_OK trips. At 297.9 us the first
making edge connects the bank to the rail. The kit's MOS models have no Newton limiting, and
ngspice retries a failed time point from its last iterate, so one divergent iterate ends the
run whatever the retry step; the device named is only the last one whose own convergence test
failed. A deck of the rail-domain monitor alone, on a stiff rail ramp with the logic absent,
stops at the same two start-up events, and bias and bandgap alone pass the same ramp, so the
stops need the driver's release of the whole monitor and are not in the logic's bridges.

## State

Mended for the system deck at tt. The last stop, at 3.934 ms in the final move, was comparator
L deciding inside one 200 ns step (note on a comparator decision inside one long step). With a
150 ns step limit, and 100 fF on the bias's `low` and `absent` nodes for the RAIL_OK trip that
stopped system_vc18 at 36.1 us, scratch runs ran to the end at tt:

| deck at tt | result | CPU (s) | accepted points |
|---|---|---|---|
| system, 150 ns, bias as before | 0 errors, 4 moves | 957 | 45,159 |
| system, 150 ns, bias with the two 100 fF | 0 errors, 4 moves | 877 | 45,100 |
| system_vc18, 150 ns, bias with the two 100 fF | 0 errors, 3 moves | 589 | 30,447 |
| system_novddd, 150 ns, bias as before | 0 errors, 4 moves | 777 | 38,159 |
| system_vc1, 150 ns, bias as before | 2 errors: the rail reached 3.779 V before the first move | 887 | 42,855 |
| system_wake_novddd, 150 ns, bias as before | 0 errors, PD low 25.0 us after VDDD was lost | 473 | 15,696 |
| system at slow_cold, 150 ns, bias as before | stop at 4.074 ms in SP, with the rail at 1.691 V and the bottom cell at 0.867 V, before the last move | 923 | 43,133 |

Each run is about three times the 5-minute target.

In the CI run of commit e928eaf, which has the hysteresis delay of RAIL_OK as well, system ran
to its end at tt (0 errors, 873 s) and fast_hot (1 error, the rail at 3.632 V before the first
move, 850 s), system_vc1, system_vc18, system_novddd and system_wake_novddd at tt with the same
error counts as in the table, and system at slow_cold stopped at 93.3 us in the start. That
stop was the trim DAC cells' charge pump (note on the trim DAC cells at start-up), and in the
CI run of f6d9237 system at slow_cold ran to its end with 1 error, the rail at 1.685 V at the
bottom of SP.
