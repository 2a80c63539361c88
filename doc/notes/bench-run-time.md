# Whole-monitor bench run time

## Failure

The logic's gate netlist on the kit's transistor-level cells costs about 12 s of CPU for every
clock cycle at `reltol=1e-4` (see the note on the calibration logic cycle counts). The plan had
six whole-monitor benches at three corners on those gates, each with a full calibration, which
does not fit 30 minutes of CI on 8 cores next to the 60 mismatch runs of `cal_offset`.

## Fix

The benches whose subject is the calibration sequence keep the transistor-level gates:
`system`, `system_vc1`, `cold_start`, `cold_hold` and `wake`. The benches whose subject is the
rail-domain circuit after calibration run the same RTL in Icarus through d_cosim behind the real
level shifters, as the mismatch bench does: `cal_offset`, `supply_step` and `supply_current`.
The logic is static in the second group once READY has risen, so its gates would only add
devices to every time point.

d_cosim makes ngspice lower its truncation-error tolerance to 1 for the whole circuit, which
made a 1.9 ms `cal_offset` run take more than 14 minutes. The decks set `xtrtol=7`, the default
of the analog circuit, and gate the bench clock off once READY is high.

The two runs with the logic supply absent (`system_vc18`, `system_novddd`) leave the unpowered
logic out, and tie its outputs to ground through 100 kOhm.
