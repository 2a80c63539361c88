# Comparator testbench method

The characterization testbench below is benches/comparator_char.sp. The signoff bench,
benches/comparator.sp, keeps only the DAC transfer: one transient in which the tap ramps across
the trip points of codes 0, 1, 7, 8, 15, 16, 31, 32, 47, 48, 62 and 63 at 0.5 mV/us, each from a
window centred on the trip point that a 1.64 mV step predicts. It prints the span on each side of
code 32, the step, the DNL over the carries, the delay and the supply current.

## Failure

The trip points were first taken from DC sweeps of the tap. The operating point of the bias,
bandgap and comparator together does not converge from zero: the npn13G2 devices return NaN
on the first iterations and ngspice falls back to a transient operating point that leaves the
bandgap at 2.3 V. Node sets made it converge at 2.6 V only. A single long transient that moved
the stimulus between stops then failed too: resuming a stopped transient after an alter
aborted with "Timestep too small" within 10 ns in about half of the runs.

## Fix

Every stimulus is a piecewise-linear wave that the control section writes before each of four
transients, and each transient starts from the power-down state of the reference, which always
converges:

| run | content |
|---|---|
| 1 | supply current with the output low and high; coarse ramps at 2 mV/us for codes 32, 0 and 63 |
| 2 | half-LSB cell current with short low and high; short-mode decisions, 8 us each, around the predicted calibration code; fine ramps at 0.25 mV/us for codes 0, 1, 7, 8, 15, 16, 31, 32, 47, 48, 62 and 63 |
| 3 | fine ramp at the calibrated code; two wakes at code 8 with the tap 5 mV above and then below its trip point (40 us of power-down, then FAST for 16 us); fine ramps for codes 32 and 19 at rails of 1.75 V and 3.5 V |
| 4 | rail steps from 1.75 V to 3.5 V and back with 2 us edges: code 32 with the tap 20 mV and 5 mV beyond the trip point of both rails on either side, and code 19 with 5 mV on either side |

A trip point is the mean of the tap, against vref, at the output's rising crossing of an up
ramp and its falling crossing of the down ramp that follows, so the decision delay cancels.
The transients need a charge tolerance of 1e-16 C, a 40 ns maximum step and a 1 Tohm shunt on
every node; without them the run stops with "Timestep too small" at a fast edge of the
comparator, most often reported on the bandgap's npn13G2. A run that stops early voids the
figures.

The bias and the bandgap wake once at the start of each run and stay on, and the bandgap's
fast-settle input follows the comparator's FAST, as in the monitor. The wake figure is the
last moment the output was on the wrong side after pd fell. A rail-step case counts every
change of the output against half the rail from the end of its settling, plus one if the
output was wrong before the first edge.

The parameter reference_stand_in = 1 replaces the bandgap by its settled output behind the
same 7 Mohm and 3 pF. It exists because the bandgap's npn13G2 still stops some runs at 1.75 V
and at slow_cold; the figures of such a run do not use the real reference.
