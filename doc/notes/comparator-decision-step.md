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

The rail comparator's `low` node and the band-gap detector's `absent` node in the bias have
only current-source loads, like the driver's detectors. Both now carry 100 fF: with 150 ns
steps system_vc18 stopped at 36.1 us on the RAIL_OK trip, where `cb` rose 70 mV a step and
`low` had just begun to fall; with the capacitors it ran to its end with 0 errors.
