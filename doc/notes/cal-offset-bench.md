# Calibrated-offset bench

## Method

`cal_offset` runs the rail-domain monitor (cells/illas_analog.spice) with the switch gate loads
and the calibration RTL in Icarus through d_cosim, behind the real level shifters. The rail
ramps to the corner's value in 5 us and the logic calibrates there. READY must rise before the
rail leaves that value at 150 us. The rail then steps to 1.75 V and later to 3.5 V, and after
10 us of settling each rail gets four ramps of the tap against VREF, each from -8 mV to +8 mV at
0.25 mV/us:

| ramp | tap | driver move at the edge |
|---|---|---|
| L up | TAPL, rising tap | AS to SP |
| H up | TAPH, rising tap | SP to AP |
| H down | TAPH, falling tap | AP to SP |
| L down | TAPL, falling tap | SP to AS |

The bottom cell is driven by a plan for a reference of 0.40 V, scaled by the simulated VREF
(limited to 0.9 to 1.1 of nominal), so every window is centred on the trip point at every
corner. Near the trip point the ramp rate at the comparator input is then independent of any
drift of VREF after a rail step.

At each output edge (half the rail) the bench reads the tap and VREF. A comparator's trip point
at one rail is the mean of the tap less VREF at the rising edge of its up ramp and at the
falling edge of its down ramp. offset_mv is the largest magnitude of the four trip points
(two comparators, two rails). raw_offset_mv is the larger of the two comparators' mean trip
point less the trim, which moves the trip point by (code - 31.5) times the design step of
96 mV/63 once SHORT is open.

The run prints no figure when the run ends early, READY is later than 150 us or falls after it
has risen, an edge is missing from its window, or a code bit read from the logic at 150 us
differs from the same bit on the rail side at the end. Each edge time and READY measure is set
to -1 before it runs, so a failed measure counts as missing rather than keeping an old value.

## Delay error

With a ramp rate r at the comparator input and decision delays t_up and t_down, the two
crossings read T + r t_up and T - r t_down for a trip point T. Their mean is
T + r (t_up - t_down)/2, and half their difference, divided by r, is the mean delay, which the
bench prints as delay_us. It is 1.86 us at 1 mV/us and 2.62 us at 0.25 mV/us (typical corner,
worst of the four cases), so rising edges alone would be in error by 1.9 mV and 0.65 mV.

The residual r (t_up - t_down)/2 was taken from the same deck at both rates, typical corner,
without mismatch:

| case | trip point at 1 mV/us (mV) | at 0.25 mV/us (mV) | difference (mV) |
|---|---|---|---|
| L, 1.75 V | -0.553 | -0.503 | -0.050 |
| H, 1.75 V | -0.505 | -0.501 | -0.004 |
| L, 3.5 V | -0.639 | -0.497 | -0.142 |
| H, 3.5 V | -0.495 | -0.550 | +0.055 |

If the delay asymmetry t_up - t_down does not change with the rate, the difference is
0.375 (t_up - t_down) in millivolts for delays in microseconds, so the asymmetry is at most
0.38 us. The residual is then at most 0.19 mV at 1 mV/us and 0.05 mV at 0.25 mV/us. The two
runs cost the same CPU time within 3 %, because the ramps themselves take few time points, so
the bench uses 0.25 mV/us and its delay error is taken as 0.05 mV.

## Clock

The logic's clock enters the event domain through its own bridge with one threshold (half of
VDDD). The logic inputs' bridge has an unknown band between 0.3 and 0.7 of VDDD, and a clock
through it gives the RTL two rising edges for each clock edge (0 to x, and x to 1). With that
bridge the calibration took 26 clock cycles instead of 52 at the typical corner, so each bit of
the search had half its designed settling time. benches/monitor_cosim.inc, which supply_step
and supply_current include, and system_wake_novddd now give the clock the same single-threshold
bridge. supply_step at tt then raised READY at 68 us instead of 43 us and still gave 0 false
transitions.

The clock is a 1 MHz sine gated by READY, PD and RST_N as the host gates it. A pulse clock with
5 ns edges cost about 70 time points a cycle through its breakpoints, 55 with 50 ns edges, and
the sine about 47. A clock made in the event domain (a gated NAND ring) costs almost nothing,
but d_cosim then stops with "time reversal in Icarus Shim VPI", because the clock's events run
ahead of a time step that is later rejected.

## Run time

CPU time of `signoff sim signoff/illas.toml cal_offset --corner tt --samples 0` (user time of
the whole command) for each variant. Runs marked partial stopped at the time given, to find
where the time goes.

| variant | simulated | CPU | time points (accepted, rejected) | result |
|---|---|---|---|---|
| earlier deck, 1.89 ms of ramps at 0.1 mV/us, options of signoff/illas.toml only | 1.89 ms | over 10 min | | stopped |
| new schedule, 5 ns pulse clock, `chgtol=1e-16 xtrtol=7` | 356 us | over 4 min | | bench time-out |
| same, partial | 170 us | 300 s | 16544, 4021 | |
| same, partial | 40 us | 226 s | 11237, 3443 | |
| same with `chgtol=1e-15`, partial | 40 us | 169 s | 7781, 2555 | |
| rail at its value from the start, PD high for 2 us, partial | 40 us | 339 s | 12733, 4164 | operating point fails, 55 s of transient operating point |
| same with `chgtol=1e-15`, partial | 40 us | 255 s | 8925, 3253 | |
| event-domain clock, PD high through a 5 us rail ramp | 24.5 us | 158 s | 7060, 2487 | d_cosim time reversal |
| 50 ns pulse clock, `chgtol=1e-15`, partial | 60 us | 187 s | 9216, 2971 | |
| same with `klu` | 60 us | 164 s | 9194, 2961 | |
| sine clock, `chgtol=1e-15 xtrtol=7 klu`, step limit 1 us (the deck) | 340 us | 497 s | 25989, 9884 | complete |
| same, step limit 0.4 us and no clock RC | 284 us | 401 s | | "timestep too small" on the bandgap's npn13G2 |
| the deck at 0.25 mV/us (now the deck) | 700 us | 483 s | | complete |

In the complete run the start-up to ANALOG_OK (15 us) takes about 4,400 time points, each
clock cycle about 47, and each of the eight comparator edges with its driver move about 1,700.
The edges alone are more than half of the run: after the output crosses half the rail the step
stays near 10 ps for about 10 ns. The ramps themselves cost about one point a microsecond. A run
of about 90 s has not been reached. The bench's time-out is 10 minutes, and 60 runs in CI cost
about 8 hours of CPU. The other machines' load during these runs was not controlled, so the
times may read high by some percent.

## Figures

Schematic, typical corner (2.6 V, 27 C). Each row is one `signoff sim signoff/illas.toml
cal_offset --corner tt` run of the deck at the rate given.

| run | offset_mv | raw_offset_mv | trip L, H at 1.75 V (mV) | trip L, H at 3.5 V (mV) | codes L, H | READY |
|---|---|---|---|---|---|---|
| no mismatch (`--samples 0`), 0.25 mV/us | 0.550 | 0.262 | -0.503, -0.501 | -0.497, -0.550 | 31, 31 | 64.0 us |
| no mismatch (`--samples 0`), 1 mV/us | 0.639 | 0.262 | -0.553, -0.505 | -0.639, -0.495 | 31, 31 | 64.0 us |
| mismatch sample 1 (`--samples 2 -j 1`), 1 mV/us | 0.377 | 0.583 | +0.330, -0.196 | +0.377, -0.162 | 32, 31 | 63.0 us |
| mismatch sample 2 (same run), 1 mV/us | no figure | | | | | 64.0 us |

Without mismatch the calibrated trip points sit about 0.5 mV below VREF, which is the residual
of code 31 (the systematic offset plus the half-LSB cell, against a step of 1.52 mV). Sample 1
moves comparator L to code 32 and its trip point to the other side, so the mismatch models are
applied. Only tt has been run. slow_cold, fast_hot and the 20 samples of the locked rows have
not, and READY at slow_cold has not been checked against the 150 us of calibration time.

## Still open

Mismatch sample 2 stopped at 285 us with "timestep too small" on the bandgap's npn13G2 (xq1),
at an edge after the step to 3.5 V, as did the variant with a 0.4 us step limit at 284 us. Both
ran with `chgtol=1e-15`. A rerun with `chgtol=1e-16`, which should cost about 30 % more CPU
time, has not been made, so the deck is not yet known to complete every sample. The cost of
each comparator edge, which sets the run time, is not yet understood either.
