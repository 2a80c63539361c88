# Bandgap stop during the rail ramp

## Failure

Every run of the whole monitor stops with "timestep too small" on the bandgap's npn13G2 (xq1)
while the rail comes up, although the bandgap itself has started by then:

| run | stop |
|---|---|
| system from rest, tt, `reltol=1e-4 method=gear` | 0.095 ms, rail near 1.3 V |
| system from rest, tt, with `trtol=1` as well | 0.119 ms |
| supply_current with d_cosim logic, 10 us ramp to 3.6 V | 2.8 us |
| rail-domain part alone (illas_analog with gate loads), 10 us ramp to 3.6 V | 4.2 us |

The bias and bandgap alone pass the same ramps, and so do they with both comparators added.
Adding the driver brings the stop back, with VBG, VBP and BIAS_OK all settled just before it,
so the trigger is an event in the driver rather than the bandgap's own start-up. Self-heating
of the npn13G2 was already off.

## What was tried

On the 20 us ramp of the rail-domain part: `method=trap`, `maxord=2`, `abstol=1e-10` and
`gmin=1e-11` stop as before; `rshunt=1e10` and `gmin=1e-10` move the stop later; `vntol=1e-5`
cures the bias, bandgap and driver case but not the whole rail-domain part; `trtol=1` cures
both. signoff/illas.toml now sets `trtol=1`, which roughly doubles the time points. The whole
system still stops at 0.119 ms.

The driver's block bench found the mechanism. The kit's MOS and resistor models have no Newton
limiting, so a fast driver edge that starts inside a long time step can drive the solution to
NaN, and the stop is then reported on whichever device fails first. `chgtol=1e-16` with a
40 ns maximum step, and without `trtol=1`, runs the 20 us ramp of the rail-domain part
through to the end (scratch run, tt).

## Self-heating

The npn13G2 self-heating node was the stiff one. With `selft=0.01` the rail-domain monitor with
its gate loads (rail 2.6 V, bottom cell 0.62 V, no logic, `reltol=1e-4 method=gear
chgtol=1e-16`, 1 us step limit) stopped at 17 us, and its steps stayed near 33 ns. With
`selft=0` the same run reached 300 us in 159 s with steps at the 1 us limit in quiet stretches
(scratch runs at tt). The cell now has self-heating off. The startup bench gives the same
figures at tt with it off, and passes at slow_cold and fast_hot.

## Later stops

With the transistor-level logic added, the monitor still stopped with "timestep too small",
reported on the bandgap's xq1, but at the logic's clock edges. The same stop with a plain
Gummel-Poon npn in place of npn13G2 showed that xq1 is only the first device whose convergence
test fails there. The logic now runs in Icarus (see the note on the calibration logic in the
benches).
