# Wake time

## Design

A wake from power-down restarts the analog blocks from zero with the trims retained. The bias
starts when PD_A falls, the bandgap follows, and the driver's settle timer runs once BIAS_OK,
RAIL_OK and VREF_OK hold. ANALOG_OK rises when the timer has run. The logic counts its own part
of the wake from the first clock after PD falls, in parallel with the analog blocks:

| step | clocks after PD falls | note |
|---|---|---|
| FAST high | 1 to 16 | comparator DAC reference boosted, reference filter bypassed |
| settling | 16 to 20 | FAST low, HOLD and SHORT low |
| READY | 20, or the third clock after ANALOG_OK if that is later | two for the synchroniser, one for the sequencer |

The reference filter stays bypassed after FAST falls until the driver's timer has run, because
REF_FAST is FAST or not SETTLED. A wake with the trim-valid flag clear runs the whole start.

## Failure

The wake bench took 43.0 us at slow_cold against the 30 us limit (24.0 us at tt, CI run of
e864bd6). A scratch copy of the deck at slow_cold, with PD asserted at 110 us and released at
150 us, split the time as follows after PD fell:

| event | time |
|---|---|
| BIAS_OK | 5.9 us |
| VREF within 2 % | 12.8 us, and within 0.5 mV at 18.6 us |
| RAIL_OK | 16.0 us |
| settle timer run | 16.0 us to 32.5 us |
| ANALOG_OK at the logic | 32.5 us |
| FAST low | 39.0 us |
| READY | 43.0 us |

Two causes were found:
- The logic counted FAST (4 clocks) and settling (4 clocks) only after ANALOG_OK, which with the
  synchroniser and the wait state put READY 10.5 us after ANALOG_OK.
- The settle timer counted the bias current into 3.8 pF from 0 V up to the threshold of an
  nmos. At slow_cold the bias current is lowest (170 nA) and the threshold highest (0.71 V at
  the trip), so the timer ran 16.6 us, against 3.3 us at fast_hot (0.61 V, about 400 nA).

RAIL_OK comes 10 us after BIAS_OK at slow_cold, because the bandgap's start overshoot (1.23 V on
VBG) drives the rail comparator's internal node to 0.13 V, and with only 28 mV of overdrive at
a 1.7 V rail its mirror takes 10 us to bring it back. That path is not changed here.

VREF_OK does not hold the timer back on a wake either. It compares VREF with the divider tap
ahead of the filter, so it reads high while both are near 0 V right after PD falls (from 2.4 us
at slow_cold, 1 us at tt and 0.5 us at fast_hot) and while VBG is still rising with the bypass
closed. At tt and fast_hot the timer therefore starts on RAIL_OK with VREF 15 % and 12 % below
its final value. This is not changed here.

## Fix

The logic now counts FAST and settling from the first clock after PD falls (clocks since PD are
kept in a 5-bit count cleared by PD), so they overlap the analog blocks' wait, and READY needs
only ANALOG_OK through the synchroniser at the end. The calibration after RST_N is unchanged.

The settle timer's capacitor now stands on a diode-connected nmos of the detector's length that
carries the charging current, i0/8 into 1.2 pF. The ramp starts one gate voltage up and counts
only the last 0.14 V (slow_cold) to 0.23 V (fast_hot) to the trip, so the threshold's spread
drops out and the bias current's remains. The blanking timer keeps its capacitor on vss.

The settle timer now runs 8.8 us at slow_cold, 6.3 us at tt and 3.1 us at fast_hot after
RAIL_OK, against 16.6 us at slow_cold and 3.3 us at fast_hot before (scratch copies of the deck
without the logic). The wake bench gives:

| corner | before (CI run of e864bd6) | signoff sim runs | CI run of f6d9237 |
|---|---|---|---|
| tt | 24.0 us | 19.0 us | 19.5 us |
| slow_cold | 43.0 us | 27.0 us | 27.5 us |
| fast_hot | voided (16.0 us) | 19.0 us | 19.5 us |

No output was wrong in any run. The CI run has the gated host clock, whose first edge comes
0.5 us later than the pulse source's. At tt and fast_hot READY now comes from the logic's 20 clocks,
and at slow_cold from ANALOG_OK at 24 us, where RAIL_OK at 16 us leaves 3 us to the limit.

The shorter timer also brings the cold start's READY forward, from 71.0 us to 68.0 us at tt and
from 93.0 us to 85.0 us at slow_cold, with no wrong output and the same codes as before at tt
(signoff sim runs of cold_start, the earlier figures from the CI run of e864bd6 and, for the
codes at tt, a run of e864bd6's files).
