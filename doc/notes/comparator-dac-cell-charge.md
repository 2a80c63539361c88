# Trim DAC cells at start-up

## Failure

Two runs stopped with "timestep too small" reported on the bandgap's xq1 while the monitor
started:

| run | stop |
|---|---|
| cold_hold at tt, rail held at 1.5 V | 22.08 us, also with 2 us and 150 ns step limits |
| system at slow_cold, from rest | 93.29 us, rail 1.86 V |

## Cause

Every node was saved up to the stop in scratch copies of the generated decks. In both
comparators the trim DAC cell nodes rose far above the rail. At 1.5 V in cold_hold, cell5
reached 5.9 V, cell4 5.5 V, cellhalf 3.8 V and cell0 2.0 V between 19 us and 21 us, while
dac_gate rose from 0.3 V to 0.6 V. The cells then fell at up to 7 V/us under their own current,
and the run stopped with cell5 at 0.94 V, one step from landing on mirror. No other node moved
by more than 30 mV in the last three steps.

After PD_A is released, each cell node rests where its cascode switch cuts off (gate at the
core supply, about 1.42 V, less a threshold raised by body effect), because dac_gate is still
low and the cell carries no current. With fast high, dac_gate then takes about 5 us to climb
through weak inversion. The kit's MOS model is quasi-static, and it assigns the drain its share
of the 100 um channel's charge as the channel forms. The switch is off, and the node has about
0.4 fF a unit, so nothing supplies that share and the node is pumped upward. When the current
catches up, each cell falls back and lands on first or mirror inside one long step.

In the system run at slow_cold the same pump took cell5 to 2.56 V and cellhalf to 3.73 V near
90 us. Cells 0 to 4 and the fixed cell landed on first at 91.4 us, first fell by 0.14 V, and
both comparators began their first decision. The stop came as the restoring stage latched
(up_n falling at 3.9 V/us, up floating at -0.14 V).

A deck of cell5 and cell0 with their switches, with mirror and first held at 0.82 V and 0.84 V
and dac_gate ramped to 0.72 V in 15 us, shows the pump alone:

| model of the cell devices | cell5 peak | cell0 peak |
|---|---|---|
| quasi-static (rfmode=0) | 4.41 V | 1.19 V |
| non-quasi-static (rfmode=1, the kit's psp103 NQS form) | 0.91 V | 0.84 V |

A 100 um channel fills in microseconds, the same scale as the dac_gate ramp, so the pump is an
artefact of the quasi-static charge partition.

## Fix

The eight cell devices (xb0u to xb5u, xhalfu, xfixu) take `rfmode=1`, which selects the kit's
NQS model card. Its dc parameters are those of the standard card and it keeps the mismatch
terms, and only its charge model differs (dlq, dwq, cfrw and swnqs). In the comparator
testbench the DNL moved by 0.015 LSB and no code's trip point by more than 0.08 mV. The
comparator netlist is not changed yet.

A capacitor on each cell node (cmim, about 5 fF a unit) was tried first and dropped.
The switches run near the edge of triode, so the cell nodes load first and mirror, and the
comparator testbench's delay at tt rose from 2.66 us to 6.48 us.

## Runs

Scratch runs with the change, before the restoring latch got its capacitors, each one ngspice
process:

| run | result | CPU (s) | accepted points |
|---|---|---|---|
| cold_hold, tt | to its end, ready_in_hold 0, code_shift 0, READY 57.0 us after the hold, codes 31 in both searches | 616 to 663 | 27,373 |
| system, slow_cold | stop at 4.074 ms in SP, rail 1.690 V, bottom cell 0.867 V, the mid-rail switch limit (R1 of the design review), so no error count | 940 to 1,053 | 42,796 |
| cold_start, slow_cold | READY at 93.008 us, st_wrong 0, codes 31 and 31, as before the change | 395 | 12,452 |
| cal_offset, tt, no mismatch | offset 0.582 mV (0.581 mV without the change), codes 31 and 31, delay 2.51 us (2.48 us) | 209 | 16,531 |
| comparator, tt | span +51.75 mV and -53.63 mV, step 1.673 mV, DNL 0.128 LSB, mid-scale trip 1.009 mV, delay 2.77 us | 114 | 21,302 |

Without the change the comparator testbench gives +51.75 mV, -53.58 mV, 1.672 mV, 0.113 LSB,
1.034 mV and 2.66 us. Run side by side, the testbench took 113.4 s without the change and
113.6 s with it, so the NQS cells cost no CPU worth noting. The CPU times in the table vary by
about 15 % with the machine's load.

With the capacitors instead, system at slow_cold passed the start and stopped at 1.777 ms in AP,
where comparator H decided on a slow crossing with its `second` node falling at 1.8 V/us across
150 ns steps (note on a comparator decision inside one long step).
