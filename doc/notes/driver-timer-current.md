# Settle and blanking timer current

## Design

Each timer charges a 50 um by 50 um MIM capacitor from a copy of the bias current and trips when
the ramp reaches the threshold of an NMOS whose drain has a weak PMOS pull-up (0.5/8 um, gate on
the ramp). The trip point therefore follows the NMOS threshold rather than the rail, and both
timers run about 10 us at either end of the rail.

The settle timer now counts from the gate voltage of a diode-connected NMOS rather than from
0 V, at i0/8 into 1.2 pF, and its floor draws i0/16 whenever the bias is on (note on the wake
time). The blanking timer is as described here.

## Failure

In the first netlist the mirror kept charging after the trip, and the ramp crawled from the NMOS
threshold to the rail at the bias current. At 3.6 V that took several tens of microseconds,
during which the weak pull-up conducted into the detector node held low, and the mirror drew its
own current. The driver's supply current, taken from a transient of the nonoverlap bench with
the driver on a separate source at the typical corner, was well above the budget of 0.5 uA for
long after each move:

| state, window | 2.6 V | 3.6 V |
|---|---|---|
| all-series, 20 us after SETTLED | 0.44 uA | 1.1 uA |
| series-parallel, 4 us after the blanking ended | 1.2 uA | 4.0 uA |
| all-parallel, after a wake | 0.25 uA | 0.80 uA |

## Fix

The first fix stopped the mirror at the trip and snapped the ramp to the rail, with a lock on the
detector node. That snap stopped runs at the default charge tolerance (see the note on driver
convergence), so the detector's pull-up is now limited to an i0/4 copy of the bias current and
the mirror runs on after the trip until the ramp reaches the rail. The crawl then costs at most
i0/4 in the pull-up and i0 in the mirror after each trip, for a time estimated from i0 into
3.8 pF at about 12 us at 1.7 V and 45 us at 3.6 V, and nothing once the ramp is at the rail.
The supply current of the new timer has not been simulated yet. Power-down freezes the ramp
wherever it stands, so while the bias is off the detector's nmos foot opens and det is held
high; pd_after_move gives the power-down current with PD raised 2 us, 10 us and 29 us after a
move.
