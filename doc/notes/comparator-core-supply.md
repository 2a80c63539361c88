# Comparator core supply at a decision

## Failure

In the first version the core supply VCLAMP was held by a stack of two diode-connected
devices (NMOS and PMOS, 1/4 um each) and fed the gain stage's complement through a minimum
inverter. At each decision VCLAMP moved from 1.45 V to 1.27 V while the inverter crossed mid
supply, and it settled 150 mV higher with the output high than with it low, because the gain
stage's 125 nA load stops when its output reaches VCLAMP and the long diodes, in strong
inversion, took that current with a large step in voltage. The disturbance reached VBPC by
1.5 mV through the core supply's source and moved vref by 0.1 mV (typical corner, tap ramped
across the trip point at 0.2 mV/us).

## Fix

| change | effect |
|---|---|
| the complement inverter is 0.5/4 um on both sides | its crossing current stays well below the core supply's 2 uA |
| 2 pF cap_cmim on VCLAMP | no dip at a decision |
| the shunt is one PMOS 2/4 um whose gate sits at VBN, so VCLAMP is VBN plus a PMOS threshold and tracks the pair's headroom over corners | a lower impedance than the stack |
| the gain stage's load is 60 nA | a smaller step in shunt current |

VCLAMP now moves by 35 mV between the two output states and does not dip at a decision (same
ramp test).
