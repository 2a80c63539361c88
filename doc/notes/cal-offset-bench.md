# Calibrated-offset bench

## Method

`cal_offset` holds what the calibration needs and nothing more: the bias, the bandgap with its
filter, both comparators with their DACs, the up-shifters of SHORT, FAST and the twelve trim
bits, the down-shifters of A, B and ANALOG_OK, and the calibration logic as the mapped gate
netlist in Icarus through d_cosim (benches/logic.inc). Each comparator output is loaded by the
driver's input inverter (drv_inv) and its down-shifter. The driver, the sense divider, the bank,
the pump and the switch gate loads are left out.

The rail comes from a stiff 1 ohm source. It ramps to the corner's value in 10 us and the logic
calibrates there. READY must rise before the rail leaves that value at t_cal. The rail then
steps to 1.75 V and later to 3.5 V with 2 us edges, and after 10 us of settling each rail gets
four ramps of a tap against VREF at 0.25 mV/us, from -4 mV to +4 mV and back:

| ramp | tap | other tap |
|---|---|---|
| L up, L down | TAPL | TAPH parked at -4 mV |
| H up, H down | TAPH | TAPL parked at -4 mV |

Each tap is driven through the divider's output impedance at that tap, 446 kohm for TAPL and
315 kohm for TAPH (the 1.8 Mohm string with taps near 16/35 and 8/35), with 50 fF. The tap
sources ride on the simulated VREF, so every window is centred on its trip point at every
corner and sample.

## What the bench supplies for the driver

| signal | in the monitor | in the bench |
|---|---|---|
| pd_a | driver, held by the power-on flag until the rail detector trips | held until the rail ramp passes 1.4 V |
| SETTLED | driver's settle timer, about 10 us after BIAS_OK, RAIL_OK and VREF_OK | rises at 50 us |
| ANALOG_OK | BIAS_OK and RAIL_OK and SETTLED | the driver's own output gates (drv_nand3, drv_inv) |
| REF_FAST | FAST or not SETTLED | the driver's own output gates (drv_inv, drv_nand2) |

The run is void unless BIAS_OK, RAIL_OK and VREF_OK are all above half the rail over the 10 us
before SETTLED rises, so the bench never releases the logic before the driver would.

## Trip points and trim step

At each output edge (half the rail) the bench reads the tap and VREF. A comparator's trip point
at one rail is the mean of the tap less VREF at the rising edge of its up ramp and at the
falling edge of its down ramp, so the decision delay cancels. offset_mv is the largest
magnitude of the four trip points (two comparators, two rails).

The raw offset needs the trim step of the sample itself. The logic runs in a bench wrapper
(tb/cal_fsm_step.sv, built as build/cal_fsm_step.vvp) that flips bit 4 of both codes on the
first clock edge that arrives while READY is high. The host gates the clock off with READY, so
that edge comes only from the bench's single probe pulse after the 3.5 V ramps. Both taps drop
30 mV before the pulse, below the trip point of either direction of the move, and return
centred on 16 design steps above or below, as bit 4 of the new code says. One more pair of
ramps at 0.5 mV/us and 3.5 V then gives each comparator's trip point at the moved code, and

step = (trip after the move - trip at 3.5 V) / (moved code - code)

raw_offset_mv is the larger over both comparators of the magnitude of the mean trip point at
the two rails less (code - 31.5) steps, which is the trim once SHORT is open.

The run prints no figure when it ends early, READY is later than t_cal or falls after it has
risen, an edge is missing from its window, a code bit read from the logic differs from the same
bit on the rail side (at t_cal and before the probe, and again at the end), the probe did not
move each code by exactly 16, or a flag was low before SETTLED. Each measure is preset to a
value that fails, so a failed measure counts as missing rather than keeping an old value.

## Options and run time

The deck now sets `xtrtol=7 chgtol=1e-16` and a 75 ns step limit, and SETTLED rises at 50 us
(it rose at 30 us, and at slow_cold a flag was still low in the 10 us before it). The cause of
the stops and the step limit are in the note on a comparator decision inside one long step; the
shunt of signoff/illas.toml mends the cost of factoring at slow_cold. Scratch runs with no
mismatch:

| corner | options, step limit, SETTLED | result | CPU (s) | accepted points |
|---|---|---|---|---|
| slow_cold | as before: none, 1 us, 30 us | not finished in 8 minutes (CI run) | | |
| slow_cold | `xtrtol=7 chgtol=1e-16`, 200 ns, 30 us | stop at 363.2 us; 1,056 s of the 1,255 s factoring | 1,255 | 10,009 |
| slow_cold | same with `rshunt=1e12` | stop at 363.2 us | 136 | 10,040 |
| slow_cold | same, 100 ns | complete, voided by a flag low before SETTLED | 147 | 14,123 |
| slow_cold | same, 100 ns, 50 us | stop at 241.3 us | 108 | |
| slow_cold | same, 75 ns, 50 us | offset 0.637 mV, raw 0.176 mV, steps 1.591 mV, codes 31, 31 | 154 | 16,031 |
| tt | same, 100 ns, 50 us | offset 0.582 mV, raw 0.257 mV, steps 1.638 mV, codes 31, 31 | 158 | 14,829 |

The earlier runs, below, used no option of the deck's own. d_cosim lowers the truncation
tolerance to 1 for the whole circuit, and the earlier deck's `xtrtol=7` undid that. Scratch
runs at tt (1.33/10 um gate-line mirror, otherwise the cell as then) with the signoff options
`reltol=1e-4 method=gear`:

| variant | result | CPU (s) | points (accepted, rejected) |
|---|---|---|---|
| 5 us rail ramp, pd_a released at 6 us | stop at 30.0 us, at the SETTLED edge | 76 | 2,182, 896 |
| same with `xtrtol=7` | stop at 13.2 us | 48 | 1,058, 462 |
| same with `xtrtol=7 chgtol=1e-15` | stop at 8.9 us | 62 | 1,691, 775 |
| 10 us rail ramp, pd_a released at 1.4 V, `xtrtol=7` | stop at 14.4 us | 39 | |
| 10 us rail ramp, pd_a released at 1.4 V (the deck) | complete | 197 | 9,082, 3,100 |

Every stop was "timestep too small" reported on the bandgap's npn13G2. The clock is a pulse with
5 ns edges, and neither the sine clock nor the charge tolerance of the earlier deck was needed
at tt or fast_hot. In the complete run the start-up to 10 us took 1,728 points, 10 us to 30 us
317, the calibration about 3,650 (about 70 a clock cycle), each comparator edge 180 to 210, and
the ramps about one a microsecond. A point costs about 16 ms, so the run is about twice the
90 s target.

## Figures

Schematic, no mismatch, `signoff sim signoff/illas.toml cal_offset --corner C --samples 0 -j 1`:

| corner | offset_mv | raw_offset_mv | step L, H (mV) | codes L, H | READY | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 0.572 | 0.261 | 1.638, 1.640 | 31, 31 | 80.5 us | about 200 |
| fast_hot | 0.502 | 0.387 | 1.703, 1.704 | 31, 31 | 80.5 us | about 215 |
| slow_cold | no figure | | | | | over 475, stopped by the 8-minute time-out then set |

The bench's time-out is now 15 minutes, and slow_cold has not been run to its end.

## Mismatch samples

`signoff sim signoff/illas.toml cal_offset --corner tt --samples 20 -j 2`, stopped after 12
samples for lack of time. Each sample took 160 s to 280 s of CPU.

| sample | offset_mv | raw_offset_mv | step L, H (mV) | codes L, H |
|---|---|---|---|---|
| 1 | 0.958 | 3.358 | 1.923, 1.638 | 31, 30 |
| 3 | 0.424 | 4.994 | 1.647, 1.539 | 30, 35 |
| 6 | 0.246 | 1.081 | 1.680, 1.697 | 31, 32 |
| 11 | 0.768 | 0.355 | 1.647, 1.558 | 32, 32 |

Samples 2, 5 and 12 stopped with "timestep too small" at 219.9 us, 215.4 us and 153.1 us, at
comparator edges of the 1.75 V ramps. Samples 4, 7, 9 and 10 found every crossing but were
voided by the bench itself, whose test for a failed code measure (a reading below 0 V) also
caught low code bits that read a fraction of a nanovolt below 0 V. The test is now against
-0.5 V, and those samples have not been rerun. Sample 8 missed three crossings as well. The step
of 1.92 mV on comparator L of sample 1 is far from the others and has not been explained.

## CI run with the 75 ns step limit

`.ci/run` on a clean clone of commit e928eaf, 20 samples at each corner, 154 s to 190 s of CPU
a run on average:

| corner | samples with figures | worst offset_mv | worst raw_offset_mv |
|---|---|---|---|
| tt | 16 of 20 | 1.297 | 4.38 |
| slow_cold | 11 of 20 | 1.062 | 2.64 |
| fast_hot | 16 of 20 | 1.309 | 4.41 |

The measured steps spread from 1.328 mV to 1.982 mV. The 17 samples without figures:

| cause | samples |
|---|---|
| a crossing of the probe ramps outside their 6 mV window, after the move of 16 codes | 2, 5, 16 at tt; 1, 5, 16 at fast_hot; 15 at slow_cold |
| VREF_OK read low at the end of the 10 us before SETTLED | 10 at tt and at fast_hot |
| READY never rose | 2, 5, 9, 10, 16 at slow_cold |
| "timestep too small" at 437 us to 453 us, in the probe ramps | 7, 17, 20 at slow_cold |

The probe window is centred on 16 design steps and reaches 6 mV either side. The smallest
measured step, 19 % below the design, moves the trip point 5.0 mV from that centre, so with the
offset and the decision delay a crossing can fall outside; a wider window is the next change.
The same sample numbers fail at several corners, so the causes follow the mismatch of those
samples; none is traced per sample yet.
