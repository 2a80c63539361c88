# Convergence of the driver in transient runs

## Failure

With the real bias and bandgap in place, the nonoverlap bench stopped with "Timestep too small"
at the typical corner at both 1.7 V and 3.6 V, each time within a few nanoseconds of a driver
edge: a delay detector tripping about 0.4 us after a decision, a timer tripping, or the latch
flipping on an input edge. ngspice reported every node as NaN on the rejected point, and the run
could not recover from it. The same stop occurred with the bandgap replaced by a fixed VBG and
with the bank replaced by 2 pF gate loads, so neither of them caused it. A driver-only deck at
3.6 V with ideal bias lines stopped at the first delay trip (50.40 us) in all four variants of
the input timing that were tried.

The kit's MOS and resistor models run as compiled Verilog-A and have no Newton limiting. A fast
edge that starts inside a long time step can throw an iterate far off, and once an iterate has
gone to NaN every retry of the point starts from it, so the step shrinks until the run stops.
The default charge tolerance (1e-14 C) is larger than the charge swing of the driver's small
nodes, which are a few femtofarads, so the time step stayed at its maximum right up to such an
edge.

## Fix

| change | where |
|---|---|
| charge tolerance of 1e-16 C, so the step shortens as soon as a small node moves | nonoverlap bench |
| maximum step of 40 ns (step argument of the transient) | nonoverlap bench |
| an estimated 5 fF of wiring on every gate output and on the timer's detector node | driver |
| the delay detector pulls its ramp to the rail once it trips, and each timer latches its detector node, so no slow crossing lingers at mid-rail | driver |
| the held rail feeds the bench bank through 20 ohm, so that each move recharges the cells with tens of milliamperes rather than amperes | nonoverlap bench |

With the charge tolerance alone the driver-only deck passed in all four variants. The full bench
now runs to the end at both rails at the typical, slow and fast corners. These did not help on
their own: gmin of 1e-11, up to 200 Newton iterations a point, RELTOL of 1e-3, looser ABSTOL and
VNTOL, RSHUNT from 1e9 to 1e12 ohm, the KLU solver, trapezoidal integration and a 5 ns maximum
step. Backward Euler (maxord of 1) ran both rails through but took 9 and 14 minutes.

The cost is run time. With the configuration's options (RELTOL of 1e-4, Gear and TRTOL of 1) the
bench takes 329 s at 1.7 V and 397 s at 3.6 V at the typical corner, against an aim of 3
minutes. Each break or make edge costs 1000 to 2000 time points within 100 ns, and each
power-down and restart about 2000 more, while the quiet stretches run at the 40 ns maximum step.
The bench bank adds nothing measurable: the same run with 2 pF gate loads in its place took as
many points. With TRTOL at its default the same events cost about half as many points. A charge
tolerance of 1e-15 C cut the points by about a third at 3.6 V and also ran through at 1.7 V at
the typical corner, but has not been run at the other corners.

Any deck that contains the driver needs the same charge tolerance.
