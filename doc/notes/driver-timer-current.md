# Settle and blanking timer current

## Design

Each timer charges a 50 um by 50 um MIM capacitor from a copy of the bias current and trips when
the ramp reaches the threshold of an NMOS whose drain has a weak PMOS pull-up (0.5/8 um, gate on
the ramp). The trip point therefore follows the NMOS threshold rather than the rail, and both
timers run about 10 us at either end of the rail.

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

The charging switch is now driven by a NAND of RUN and the detector node, so the mirror stops at
the trip. A 0.5/1 um PMOS gated by the detector node then takes the ramp to the rail, which
turns the weak pull-up off. An NMOS pair gated by DONE and RUN holds the detector node low until
the timer is reset, which also makes the trip regenerative. The same measurement now reads 0.04
nA to 0.18 nA in every window at both rails.

The ramp jumps to the rail only after the mirror's switch has opened, so the only path from that
step into the shared bias lines is the overlap capacitance of the cascode.
