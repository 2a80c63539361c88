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

The cost is run time. On a shared machine the bench takes about 4.5 minutes at 1.7 V and 5.5
minutes at 3.6 V at the typical corner, and about 9 minutes at the slow corner, against an aim
of 3 minutes. About a third of the 204 us simulated is spent waiting for VBG to come back down
after each of the three wakes, which takes about 24 us at 1.7 V before RAIL_OK returns.

Any deck that contains the driver needs the same charge tolerance.
