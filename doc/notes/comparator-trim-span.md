# Comparator trim span

## Failure

The trim reached +47.1 mV and -48.4 mV at the typical corner and +45.9 mV at slow_cold, short of
the specified 48 mV on the upper side. The span above mid-scale is the trip point at code 63
less that at code 32, which is 31 steps, so it needs a step of at least 1.55 mV at every corner.
The step was 1.515 mV at the typical corner and about 2.5 % smaller at slow_cold.

## Fix

The mirror from the rppd string into the DAC's gate line went from 1.25/10 um to 1.38/10 um, and
the fast-settle mirror from 11.25/10 um to 12.42/10 um to keep its ratio of nine. The short
diode keeps its size, because it still carries nine times the 32-finger diode's current at the
same gate voltage. The unit current is still VREF across eight rppd units matched to the bias
resistor, so the step stays flat over temperature.

| corner | step (mV) | span above (mV) | span below (mV) | DNL (LSB) | CPU (s) |
|---|---|---|---|---|---|
| tt, 2.6 V | 1.672 | 51.75 | 53.57 | 0.107 | not recorded |
| slow_cold, 1.7 V, mirror 1.33/10 um | 1.574 | 48.85 | 50.34 | 0.071 | 166 (17,233 points accepted, 5,891 rejected) |
| fast_hot, 3.6 V | 1.723 | 53.38 | 55.17 | 0.135 | about 200 |

The tt and fast_hot rows are `signoff sim signoff/illas.toml comparator --corner C -j 1`, the
slow_cold row a scratch run of the same deck with the earlier 1.33/10 um mirror. The tt run
woke the references on a settled rail. That start stopped with "timestep too small" at 3.2 us at
fast_hot, so the bench now wakes them on a 10 us rail ramp as the driver does, and the fast_hot
row is from that deck. The final deck has not been run at tt or slow_cold.

The comparator bench ramps the tap at 0.5 mV/us across each trip point. Its DNL is taken over the
carries at codes 0/1, 7/8, 15/16, 31/32, 47/48 and 62/63 against the mean step from code 0 to 63.

## One device a bit

The DAC bits and the reference diode were then built each as one device of 2^k fingers (32 for
the diode). On the same deck at tt, with the 1.38/10 um mirror, the single units gave a step of
1.6718 mV, a span of +51.76 mV and -53.57 mV and a DNL of 0.1067 LSB, against 1.6717 mV,
+51.75 mV, -53.57 mV and 0.1069 LSB with one device a bit. The single-unit run took 295 s of
CPU (18,807 points accepted, 6,669 rejected).
