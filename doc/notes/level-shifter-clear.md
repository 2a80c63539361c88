# Up level shifters with the logic supply absent

## Failure

A cross-coupled up-shifter keeps its last state when both of its pull-downs are off, which is
what happens when VDDD is removed: its input and the input inverter on VDDD both fall to 0 V.
HOLD, SHORT, PD and the trims would then stay wherever they were, and a HOLD left high would
freeze the bank.

## Fix

The bias block contains a logic-supply detector. While VDDD is below its trip point (0.54 V
to 0.94 V over the corners and rails), LOGIC_OFF rises and clears every up-shifter through an
NMOS on its inverting node, so all of them output low. With the DAC's inverted MSB, cleared
trims give mid-scale codes. The detector needs no bias current, so it also works in
power-down. A VDDD lost during a power-down therefore clears PD in the rail domain and the
monitor wakes on untrimmed decisions (see the note on the logic-supply detector).

The first sizing of the up-shifter (pull-downs 2 um wide against 0.5/1 um loads) did not flip
at VDDD = 1.08 V. The pull-downs are now 4 um wide and the loads 0.3/3 um; at the typical
corner the output rises 4.5 ns and falls 17 ns after the input at rails of 1.7 V and 3.6 V
(scratch run of the cell alone with VDDD at 1.08 V).
