# Comparator trim step and linearity

## Failure

With a PMOS pair of 8/2 um on a 500 nA tail, the pair ran in weak inversion and the DAC's full
scale was 45 % of the tail current. The step grew from 1.72 mV at mid-scale to 2.0 mV at code
0 (0.13 LSB of differential nonlinearity against the mean step), and the span was not symmetric
about mid-scale. A 4/4 um pair on the same tail was linear enough but lowered gm, so the unit
current for a 1.524 mV step fell to 2 nA, which needs even longer DAC units for the same
matching.

## Fix

The tail is four bias currents (1 uA) and the pair 8/4 um. The DAC's full scale is then 29 %
of the tail, the pair's gm is 5.9 uS and the unit current 4.4 nA. The reference mirror into the
DAC's gate line (1.25/10 um against two 1/10 um units on the rppd string) sets the step to
1.515 mV at the typical corner, with 0.04 LSB of differential nonlinearity over the carries at
codes 0/1, 7/8, 15/16, 31/32, 47/48 and 62/63 (comparator testbench, typical corner, 2.6 V).
The current rose from 1.4 uA to 1.9 uA.
