# Comparator decision inside one long step

## Failure

The system run stopped at 3.934 ms at tt, in its last move, with "timestep too small" on the
bandgap's npn13G2. Waveforms saved from 3.75 ms (scratch run of the committed deck) show the
cause: comparator L was deciding as the rail fell to 1.705 V. Its gain node `second` fell from
1.39 V to 0.91 V over the last five steps, each at the deck's 200 ns limit, and the next step
failed. A cal_offset run with `xtrtol=7` and its 1 us step argument stops the same way at
119.3 us, on comparator L's first crossing of the 1.75 V ramps, where `first` had moved 0.1 V
in the last 1 us step.

`first` and `second` are high-gain nodes of 10 to 20 fF. Over a long step Newton starts from the
last point with the full gain of the chain, and the kit's MOS models have no limiting, so the
first iterates land far away and give NaN. More Newton iterations change nothing: `itl4=50` and
`itl4=300` stopped at the same 119.303 us.

## What did not mend it (scratch runs of the cal_offset case above)

| change | stop |
|---|---|
| 20 fF or 100 fF on `up` and `up_n` of the restoring stage | 119.303 us, unchanged |
| the restoring stage without positive feedback (current-source pull-up) | 14.1 us, on a floating DAC cell at start-up |
| `itl4=50`, `itl4=300`, `gmin=1e-10`, `nodedamping=1` | 119.303 us, unchanged |
| the logic's A and B inputs held after calibration, so no bridge event | 119.303 us, unchanged |
| 30 fF on `second` | passed, then 362.8 us; in the system deck the start moved and stopped at 87.2 us |
| 1 pF on `second` | ran to its end, but the comparator no longer resolved a ramp crossing in time |

A capacitance large enough to tame Newton at a 1 us step makes the comparator too slow for the
calibration's 1 us clock, so the capacitance is not the fix.

## Fix

The whole-monitor decks and the comparator bench limit the step to 150 ns, and cal_offset to
75 ns, which keeps a decision over several steps. With 150 ns the system deck ran to its end
at tt with 0 errors (45,159 accepted points, 957 s of CPU, scratch run); with 75 ns cal_offset
gave figures at slow_cold, where 200 ns and 100 ns still stopped at a decision. A limit is no
proof: a decision that is faster still, or a corner where the gain is higher, can need less.

That limit failed again once the host clock changed (no capacitance on the clock line, a gated
ring): the system deck at tt stopped at 3.934 ms with 150 ns steps. Waveforms saved from
3.85 ms (scratch run) show comparator L's `second` falling 1.31 V, 1.27 V, 1.23 V, 1.17 V,
1.05 V, 0.83 V on steps of 89 ns to 133 ns, so the step control had not seen the decision
coming, and the next step had to carry the restoring latch (`up`, `up_n`) through its flip, the
output inverter and the driver's input stage at once. `itl4=100` stopped at the same instant.
A 100 ns limit ran to its end (55,911 points, 0 errors), and so did the 150 ns limit with
0.5 pF on each latch node (42,362 points, 0 errors), which stretches the flip to tens of
nanoseconds, much less than the microsecond decisions the monitor needs. The comparator now
carries two 18 x 18 um cmim capacitors there. With them a 300 ns limit still stopped at
1.64 ms and a 1 us limit at 82.9 us, so the decks keep 150 ns.

With the latch capacitors, the non-quasi-static DAC cells (note on the trim DAC cells at
start-up) and the larger VREF_OK check, the same tt deck stopped once more at 3.934 ms with the
default sparse solver, and ran to its end with KLU (42,102 points, 0 errors), as did the
fast_hot and slow_cold decks (1 error each, the rail's excursions). The signoff options now
select KLU, which also halves the factoring time. About 30 fF on `second` was tried next: tt
passed, but slow_cold stopped at 4.078 ms near the bottom of SP, so it was dropped. The
decision's onset is exponential, and ngspice's step control grows the step as `second`
accelerates (90 ns, 108 ns, 141 ns in the stop above), so which run reaches its end still
depends on the solver's rounding. A comparator whose gain stage starts its fall more gently,
or a decision that the bench steps through deliberately, is the lasting cure, and neither is
built.

The rail comparator's `low` node and the band-gap detector's `absent` node in the bias have
only current-source loads, like the driver's detectors. Both now carry 100 fF: with 150 ns
steps system_vc18 stopped at 36.1 us on the RAIL_OK trip, where `cb` rose 70 mV a step and
`low` had just begun to fall; with the capacitors it ran to its end with 0 errors.
