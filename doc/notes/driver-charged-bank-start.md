# Driver start into a charged bank

## Failure

With the cells precharged to 1.8 V and the logic supply absent (system_vc18 at the typical
corner), the driver formed all-series as the rail came up, and the rail reached 5.3 V at
11 us before the first decision moved the bank to series-parallel. All-series on such a bank
heads for four times the cell voltage, 7.2 V. The run used `reltol=1e-4 method=gear
chgtol=1e-16` and a 1 us step limit and stopped at 22.5 us in the bandgap's npn13G2, so it
gave no figure.

## Cause

The power-on flag forces the latch to all-series and also drives the series gates through
the line drivers, not only through the weak pulls. Only BIAS_OK clears it, which took 4.3 us,
and the latch then holds all-series until the settle timer has run, another 6.7 us. A charged
bank powers the rail through P2T and P3T as soon as it is connected, so the rail is already
inside its range when the flag sets, and the pulls meant for an empty bank take it out again.
The expected sequence of the bench was also wrong. From 1.8 V cells the first state must be
all-parallel, and the load then takes the bank through series-parallel to all-series, so the
deck now states AP, SP, AS.

## Fix under test

The fix is not in the driver yet. The version under test changes three things:

| change | purpose |
|---|---|
| the nine line drivers are gated off from the moment the flag clears until 450 ns after the settle timer has run | no group is made before the first decision |
| before that enable the latch follows A and B without blanking, while HOLD and PD are low | the first state made is the one the comparators give, in one step |
| the flag holds PD_A, and a rail detector hung on the flag clears it | the pulls stop near the bottom of the rail range and the bias and bandgap start there |

Two detectors failed at the typical corner. An inverter on the detector node glitched the flag
clear while the rail ramped, so the pulls never acted. A sense transistor that pulls the flag
down directly did not overpower the flag's own pull-up, and the rail again reached 5.4 V.
From 0.6 V cells the same flag stayed set at a 2.4 V rail, so the bias never started. The
detector needs a clean trip between about 1.3 V and 1.6 V at every corner, because the driver
must start at a 1.7 V rail. The power-on check of the nonoverlap bench (`poweron_as`) must then
allow the switches to be off between the flag clearing and the first decision.
