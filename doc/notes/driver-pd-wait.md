# Power-down during a move

## Design

PD from the logic blocks new moves at once, but the driver passes it on to the bias and the
bandgap (PD_A) only when no move is in progress. A move that has started finishes its making
edge on the non-overlap delays, which are RC cells on the rail and need no bias current, and
PD_A rises after that. The path from PD has three inverters ahead of the gate that combines it
with the move state, so that a move starting in the same instant as PD still holds PD_A low.

## Failure

The first netlist took "no move in progress" from the enables of the gate drivers. Those switch
a line-driver delay before the gates themselves, so PD_A rose while the making gates were still
on their way. In the nonoverlap bench at the typical corner and 1.7 V, with PD raised 200 ns
into the dead time of an all-series to series-parallel move, PD_A crossed mid-rail 0.1 ns after
the last making gate did. Slower line drivers at the slow corner would put it ahead of the
gates.

## Fix

The move state now also requires the making group to be seen on at the gate sense inverters,
whose threshold is near mid-rail. PD_A is the NOR of delayed PD inverted, MOVING and not MADE,
followed by two inverters. In the same bench PD_A now crosses mid-rail after the last making
gate on every move that had PD raised in its dead time, by 3.5 ns to 4.5 ns at 1.7 V and 1.5 ns
to 2 ns at 3.6 V. The margin is of the same size at the fast corner and 1.7 V and at the slow
corner and 3.6 V.
