# Calibrated-offset bench

## Method

`cal_offset` holds what the calibration needs and nothing more: the bias, the bandgap with its
filter, both comparators with their DACs, the up-shifters of SHORT, FAST and the twelve trim
bits, the down-shifters of A, B and ANALOG_OK, and the calibration logic as the mapped gate
netlist in Icarus through d_cosim (benches/logic.inc). Each comparator output is loaded by the
driver's input inverter (drv_inv) and its down-shifter. The driver, the sense divider, the bank,
the pump and the switch gate loads are left out.

The rail comes from a stiff 1 ohm source. It ramps to the corner's value in 10 us and the logic
calibrates there. READY must rise before the rail leaves that value at t_cal, 54 us after
SETTLED (READY rises 50.5 us after it). The rail then steps to 1.75 V and later to 3.5 V with
2 us edges, and after 10 us of settling both taps ramp together against VREF at 0.25 mV/us,
from -4 mV to +4 mV and back:

| time (us) | rail | ramp |
|---|---|---|
| 116 to 180 | 1.75 V | TAPL and TAPH up, then down |
| 194 to 258 | 3.5 V | TAPL and TAPH up, then down |
| 272 to 368 | 3.5 V | after the probe's move, each tap centred on 4 design steps away, from -6 mV to +6 mV and back |

The run ends at 370 us. The two comparators decide on the same ramp, and their trip points
agree within 0.031 mV with those of the earlier deck, which ramped one tap at a time with the
other parked below its window (table below).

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
(tb/cal_fsm_step.sv, built as build/cal_fsm_step.vvp) that flips bit 2 of both codes on the
first clock edge that arrives while READY is high. The host gates the clock off with READY, so
that edge comes only from the bench's single probe pulse after the 3.5 V ramps. Both taps drop
to 17 mV below VREF before the pulse, below the trip point of either direction of the move,
and return centred on 4 design steps (6.56 mV) above or below, as bit 2 of the new code says.
One more ramp at 3.5 V and 0.25 mV/us, 6 mV either side, then gives each comparator's trip
point at the moved code, and

step = (trip after the move - trip at 3.5 V) / (moved code - code)

raw_offset_mv is the larger over both comparators of the magnitude of the mean trip point at
the two rails less (code - 31.5) steps, which is the trim once SHORT is open.

The run prints no figure when it ends early, READY is later than t_cal or falls after it has
risen, an edge is missing from its window, a code bit read from the logic differs from the same
bit on the rail side (at t_cal and before the probe, and again at the end), the probe did not
move each code by exactly 4, or a flag was low before SETTLED. Each measure is preset to a
value that fails, so a failed measure counts as missing rather than keeping an old value.

## Options and run time

The deck sets `xtrtol=7 chgtol=1e-16` and a 75 ns step limit,
and SETTLED rises at 50 us (it rose at 30 us, and at slow_cold a flag was still low in the
10 us before it). The cause of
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

Slow_cold was not run to its end with that deck.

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
of 1.92 mV on comparator L of sample 1 belongs to the spread described under the CI run below.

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

The causes, traced by rerunning samples alone with their seeds (slow_cold samples 5, 9, 10
and 16 are placed by their VBG, below):

| miss | cause | where |
|---|---|---|
| probe crossing outside its window | the step spread (1.31 mV to 2.23 mV in the reruns, against the 1.64 mV design) moved the trip point after 16 codes up to 9.4 mV from the window's centre, and the decision delay (1.5 mV at 0.5 mV/us) put one edge beyond 6 mV | bench, mended |
| "timestep too small" in the probe ramps | a decision at 0.5 mV/us under the 75 ns limit, described below | bench, mended |
| VREF_OK low at sample 10 | the offset of the VREF_OK check exceeds its 2 % margin | bandgap |
| READY never rose at slow_cold | RAIL_OK stays low at 1.7 V in the samples with the highest VBG | bandgap and bias |

The step is shared by both comparators of a sample (1.93 and 1.91 mV in sample 1, 1.41 and
1.33 mV in sample 20) and nearly the same at every corner, so it comes from mismatch in a block
that both comparators use, not from their DACs. It is real, and sample 1 is one end of it.

## Probe and ramp rate

A move of 16 codes spreads the trip point after the move over 21 to 36 mV, which needs a probe
window of about 16 mV either side. A move of 4 codes keeps it within 1.3 mV below and 2.4 mV
above the centre for the steps seen (1.31 mV to 2.23 mV), and an error in its trip point
reaches the step divided by 4. The probe window of 6 mV either side holds steps of 1.05 mV to
2.25 mV with a trip point at the 2.5 mV limit and a decision delay of 1 mV. On the samples
rerun below the step over 4 codes agrees with the step over 16 codes within 0.021 mV.

Every ramp stays at 0.25 mV/us. With ramps at 0.5 mV/us, slow_cold sample 20 stopped with
"timestep too small" at 148.9 us, on the down ramp at 1.75 V. Its waveforms show comparator L's
gain node `second` falling 0.28 V in one 73 ns step while the step control had already cut to
44 ns, and the next step failed. The gain node moves as fast as the tap, so the limit that
matters is the tap's move in one step, about 19 uV at 0.25 mV/us and 75 ns. The three stops of
the CI run fell on comparator L's down ramp of the old probe at 0.5 mV/us, and the same samples
run to their end with every ramp at 0.25 mV/us. A ramp therefore costs about 53 time points a
millivolt, whatever its rate, and the bench saves time by sweeping fewer millivolts: 56 mV in
six sweeps, against 112 mV in twelve.

At 1 mV/us (scratch run, tt, sample 1) the trip points moved by -0.05 to -0.09 mV against the
earlier deck, because the rising and falling delays differ.

## Flags at start-up

VREF_OK compares VREF with a tap 2 % below the divider output (8.9 mV at sample 10). At
sample 10, VREF equals the divider output, yet the check's output node sits at 0.21 V against
0.56 V on its mirror, and VREF_OK never rises. The offset of the check (4/4 um pmos pair,
2/4 um nmos mirror) is larger than its margin. With the pair at 8/8 um and the mirror at
4/8 um (scratch copy of the cell, tt, sample 10, same seed) VREF_OK rises at 14.2 us and holds.

RAIL_OK's rising trip (1.65 V) follows VBG, and at 1.7 V it leaves 3 %. VBG spreads by 3.2 %
(one sigma) over the 20 samples: VREF at tt runs from 0.380 V to 0.430 V. The five samples
whose READY never rose at slow_cold are the five with the highest VREF at tt, and sample 4,
next in line, passed. At slow_cold sample 2 VBG is 1.072 V against 1.024 V without mismatch,
and RAIL_OK rose at 1.749 V on a 2 mV/us rail ramp (scratch run). An amplifier pair of 4/16 um
in place of 1/8 um moved that VBG by only 6 mV. The kit gives every npn13G2 an area spread of
10 % (one sigma) whatever its size, and the core multiplies the resulting difference in VBE by
about 7, which accounts for about 2 % of VBG. More unit devices in parallel for Q1 and Q2, or
a RAIL_OK trip further below 1.7 V, would give these samples a calibration.

Scratch copies of the cells confirm both. With the upper resistor of the RAIL_OK divider at
2440 um in place of 2930 um (a rising trip near 1.55 V by calculation), slow_cold sample 2
gave figures (offset 1.431 mV). With that change and the larger VREF_OK check, slow_cold
sample 10 did too (offset 0.723 mV). A trip that low puts the samples with the lowest VBG near
1.47 V, close to the input pair's headroom, so a smaller VBG spread is the better change.

Both causes lie in the cells, and the bench keeps its check of the flags.

## Agreement with the earlier schedule

Trip points of the present deck less those of the CI run above, for the same samples (the
earlier deck's trip points are read from its logs, also where its probe failed). The step
columns compare the move of 4 codes with the move of 16 codes where the CI run had a step.

| run | corner, sample | trip L, H at 1.75 V (mV) | trip L, H at 3.5 V (mV) | step L, H (mV) | difference, trips (mV) | difference, steps (mV) |
|---|---|---|---|---|---|---|
| signoff | tt, 1 | 1.270, -0.385 | 1.293, -0.366 | 1.919, 1.903 | -0.003 to +0.015 | -0.014, -0.005 |
| signoff | tt, 2 | 0.700, 0.521 | 0.777, 0.510 | 1.905, 1.932 | -0.003 to +0.006 | |
| scratch, 4 mV probe | tt, 3 | 0.009, -0.292 | 0.050, -0.196 | 1.466, 1.473 | -0.010 to +0.025 | +0.010, +0.010 |
| signoff | slow_cold, 1 | 1.038, -0.429 | 1.065, -0.429 | 1.906, 1.904 | -0.003 to +0.020 | -0.021, -0.006 |
| scratch | slow_cold, 3 | -0.146, -0.367 | -0.035, -0.321 | 1.421, 1.456 | -0.009 to +0.008 | +0.010, -0.003 |
| scratch, 4 mV probe | slow_cold, 17 | 0.720, -0.076 | 0.683, -0.042 | 1.390, 1.372 | +0.004 to +0.031 | |
| scratch | fast_hot, 16 | -0.528, 0.188 | -0.530, 0.211 | 2.230, 2.062 | -0.013 to +0.002 | |

The signoff runs are `signoff sim signoff/illas.toml cal_offset --corner C --samples 2 -j 1`
on the present deck. The scratch runs are the generated deck run alone with the sample's seed,
and those marked "4 mV probe" had the probe window at 4 mV either side. A scratch run of tt
sample 1 gave the signoff run's figures to the last digit. Samples 5 and 16 at tt, 1 and 5 at
fast_hot, and 7 and 15 at slow_cold also gave figures in scratch runs with the 4 mV probe window.
Sample 2 at slow_cold (signoff run) and sample 10 at fast_hot (scratch run) still give none,
for the causes above.

## Run time

Time points of a run, against the CI run above:

| run | CI run (accepted points, CPU s) | present deck (accepted points, CPU s) |
|---|---|---|
| tt, sample 1 | 17,674, 184 | 15,215, 158 |
| tt, sample 2 | 17,742, 176 | 15,272, 156 |
| fast_hot, sample 16 | 16,903, 186 | 15,228, 153 |
| slow_cold, sample 1 | 17,166, 161 | 14,687, 172 |
| slow_cold, sample 3 | 16,261, 161 | 13,735, 129 |

The present runs shared the machine with seven other runs, and the CPU time of one and the same
deck varied by more than 40 % with that load, so the points are the figure to compare. Of the 15,215
points of tt sample 1, the start-up to SETTLED takes about 3,200, the calibration about 5,300
and each ramp about 850 (16 mV at 53 points a millivolt). The calibration cost about 5,900
points with 5 ns clock edges, because every edge of the pulse source restarts the step at tens
of picoseconds. KLU halves the time spent factoring and solving (24.3 s against 12.5 s in the
same scratch run, tt sample 1, equal figures). At the CI run's cost of a point less that
saving, about 9.5 ms, a run takes about 145 s. The start-up and the calibration alone take about
80 s, so the 90 s target cannot be met by the schedule, only by fewer points at start-up and in
the calibration cycles or by a cheaper point.

## CI run of the present deck

`.ci/run` on a clean clone of commit f6d9237 (the schedule above, the larger VREF_OK check):
20 of 20 samples at tt (worst 1.396 mV) and at fast_hot (1.208 mV), and 15 of 20 at slow_cold
(1.229 mV), 147 s to 174 s of CPU a run on average. The worst raw offsets are 4.32 mV, 4.18 mV
and 4.36 mV. The steps spread from 1.360 mV to 2.160 mV. Slow_cold samples 2, 5, 9, 10 and 16
never raised READY, the five with the highest VBG.
