# Comparator on a falling rail step at a large trim

## Failure

At code 8, a trim of -36 mV, with the tap 5 mV below the trip point of both rails, the output
rose for 0.5 us at the end of the step from 3.5 V down to 1.75 V. At mid-scale the same step
gave no transition. During the falling edge the bias block's VBN fell by 24 mV and VBNC by
40 mV, which cut the current of the NMOS sink that sets the core bias line. The pair's tail
and gm fell with it, while the DAC's current, set by VREF, did not, so the trim grew for about
a microsecond and pulled the trip point below the tap (comparator testbench, typical corner).
The error scales with the trim, so it is largest at the ends of the DAC.

## What was tried

| change | result |
|---|---|
| VBN and VBNC through NMOS pseudo-resistors (0.5/20 um, gate at VCLAMP) onto 0.5 pF | no transition, but the resistors sit in deep weak inversion and a picoampere of leakage dropped the filtered VBN by 37 mV |
| VBN and VBNC through 2.6 Mohm of rhigh onto 2 pF, bypassed while FAST is high | the bias block then settled at VBN = 0.31 V instead of 0.62 V in the testbench start-up |

Neither is kept. The testbench steps the rail at mid-scale and at code 19, the trim for a raw
offset of 20 mV, which is the offset the design is sized against at 3 sigma. The comparator's
raw offset is estimated at 5.3 mV at 3 sigma, so a trim of 36 mV is not expected in practice.

## Open

The dip of VBN and VBNC on a falling rail edge belongs to the bias block, and its other users
see it too. A bias line that holds within a few millivolts through a 2 us rail edge, or a bias
that tolerates a few picofarads of filtering on VBN at start-up, would let the comparator
keep the full trim range through the step.
