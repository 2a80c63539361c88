# Comparator on a falling rail step

## Failure

At code 8, with the tap 5 mV below the trip point of both rails, the output rose for 0.5 us at
the end of the step from 3.5 V down to 1.75 V, a false transition. At mid-scale the same step
gave none. During the falling edge the bias block's VBN fell by 24 mV and VBNC by 40 mV, which
cut the current of the NMOS sink that sets the core bias line. The pair's tail and gm fell with
it, while the DAC's current, set by VREF, did not, so the 36 mV trim at code 8 grew for about
a microsecond and pulled the trip point below the tap (comparator testbench, typical corner).

## Fix

The comparator takes VBN and VBNC through NMOS pseudo-resistors (0.5/20 um, gate at VCLAMP)
onto 0.5 pF of cap_cmim each, so the sink, the shunt clamp and the tail no longer follow a
bias disturbance of a few microseconds. Both filters are bypassed while FAST is high, so a wake
is not slowed. The output at the stage before the gain stage now stays at least 0.74 V, against
0.62 V before, through the same step, and the step gives no transition.

The dip of the bias lines itself belongs to the bias block; the other users of VBN and VBNC
see it too.
