# Comparator power-down current

## Failure

The comparator relied on the bias block's power-down clamps to stop its current sources. With
its own pd high but the bias running, it drew 1.9 uA. A PMOS switch was then put between the
core supply's source and VCLAMP, which left the node between them floating whenever the bias
was off; the transient then stopped with "Timestep too small" a few microseconds after the
bias woke. Once the source was cut at the rail instead, VCLAMP decayed only to 0.5 V in
power-down, because every load on it is a PMOS that stops conducting below its threshold. The
gain stage's output followed it to 0.5 V and the up-shifter's pull-down fought its load, so the
comparator drew 260 nA in power-down.

## Fix

The power-down switch (PMOS 8/0.4 um) sits between the rail and the sources of the core
supply's mirrors, and an NMOS (1/0.45 um) discharges VCLAMP while pd is high. The up-shifter's
reset holds out low. The comparator now draws 0.22 nA in power-down at the typical corner and
0.14 nA at slow_cold and 1.7 V, with the bias running (comparator testbench, last 10 us of a
40 us power-down).
