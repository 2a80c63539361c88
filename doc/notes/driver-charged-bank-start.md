# Driver start into a charged bank

## Design

The driver makes no switch group before its first decision, so a bank that is already charged
is never put into a state that the comparators have not chosen. The start runs in three steps.

| step | ends when | driver state |
|---|---|---|
| power-on flag | the rail detector trips | latch forced to all-series, weak pulls hold every switch off, PD_A held high |
| wait for the reference | SETTLED, then 450 ns | line drivers hold every switch off, latch follows A and B without blanking, HOLD or PD |
| first decision | RUN rises | line drivers make the latch's state, normal moves from then on |

With VDDD present, the logic raises HOLD only once ANALOG_OK has passed its two-flop
synchroniser, at least one clock (1 us) after ANALOG_OK and so after the first decision, and
SHORT one clock after HOLD. The first decision is therefore always taken on the taps with the
trims at mid-scale, and HOLD keeps its state through the calibration.

The flag wakes up set on any rail ramp and is cleared by a rail detector, a PMOS diode and an
NMOS sense stage that trip near |Vtp| + Vtn. In scratch runs of the detector alone on a 50 us
ramp it tripped at 1.16 V (fast_hot), 1.38 V (tt) and 1.57 V (slow_cold), and on a 1 us ramp
at 1.30 V, 1.51 V and 1.69 V. The detector draws current only while the flag is set. Holding
PD_A under the flag keeps the bias and the bandgap off until the rail is inside their headroom,
which also removes the slow crawl of the bandgap at 1.1 V to 1.3 V that stopped earlier runs.

The settle timer runs only while BIAS_OK, RAIL_OK and VREF_OK hold. VREF_OK comes from a small
comparator in the bandgap that holds VREF against a tap at 98 % of the divider output. REF_FAST
stays high until SETTLED, so the filter is bypassed at every start and every wake until that
check has passed, whatever FAST and VDDD do. RUN is set 450 ns after SETTLED and is cleared
only by the next power-on, so a power-down never turns the line drivers off.

The bank is not connected while the driver waits, so the harvester must carry the rail from the
detector's trip to RAIL_OK (1.65 V) on the rail capacitor alone. A bank with no charging current
does not start the monitor. A bank below about 0.43 V a cell pulls the rail below 1.7 V when
all-series is made, because the rail capacitor then shares its charge with the empty cells.

## Failure

With the cells precharged to 1.8 V and the logic supply absent (system_vc18 at the typical
corner), the driver formed all-series as the rail came up, and the rail reached 5.3 V at 11 us
before the first decision moved the bank to series-parallel. The power-on flag forced the latch
to all-series and drove the series gates through the line drivers until BIAS_OK (4.3 us) and the
settle timer (another 6.7 us). A charged bank powers the rail through P2T and P3T before the
monitor has a supply, so the rail was already near its range when the flag set.

## Attempts

| attempt | result |
|---|---|
| an inverter on a rail detector node clears the flag | the node lagged the ramp and the inverter cleared the flag at once, so the pulls never acted |
| a sense transistor pulls the flag down directly | it did not overpower the flag's pull-up, and the rail reached 5.4 V |
| the same flag with 0.6 V cells | the flag stayed set at a 2.4 V rail and the bias never started |
| pulls toward all-series under the flag, line drivers floating under it | from 1.8 V cells the pulls formed all-series at a 1.0 V rail (2.0 us to 3.0 us) before the detector tripped at 1.44 V, so a state was made before the first decision (scratch run, tt) |
| VREF check with the pair's output buffered by an inverter | the pair's output cannot rise above its tail, near 1.1 V, so at a 3.4 V rail the inverter read it low and VREF_OK fell after the first decision (scratch run, tt) |

The detector now has a MIM capacitor from its node to the rail and a second one from its output
to ground, so both power up in the untripped state on a fast ramp, and the flag latch is
released through its own NOR input. The pulls now hold every switch off. With pulls toward
all-series, a bank at 0.6 V a cell also showed all-series and then about 20 us with every
switch off before the first decision. The VREF check has a common-source stage after the pair.

## First state from 1.8 V cells

Before the monitor has a supply, the rail capacitor charges from the bottom cell through P2T
and P3T, and the bottom cell falls from 1.80 V to 1.73 V. That is below the 1.7675 V rising
threshold of the move to all-parallel, so the first decision is series-parallel, and the rail
then sits at 3.43 V. system_vc18 therefore expects SP, AP, SP, AS.

## Runs

All runs are at the typical corner. Scratch runs used a reduced deck (the rail-domain monitor,
the nologic system body, `reltol=1e-4 method=gear trtol=1 chgtol=1e-16`, 200 ns step limit).

| run | result |
|---|---|
| scratch, 1.8 V cells, 60 us | flag cleared at 17.7 us (rail 1.40 V), RAIL_OK 36.3 us, VREF_OK held from 25.3 us, SETTLED 45.8 us, first state SP at 46.2 us, rail 1.70 V to 3.43 V, 3 min |
| system_vc18 | SP, AP, SP, AS with moves at Vc 1.791 V, 1.736 V and 0.866 V, no overlap, gap or wrong move, rail maximum 3.591 V, 8.5 min, 1 error |
| system_wake_novddd | t_ready 122 us, the bank stayed in all-series, rail 1.702 V to 2.287 V, 0 errors, 9.3 min |
| system_novddd | AS, SP, AP, SP with moves at Vc 0.891 V, 1.788 V and 1.736 V, no overlap, gap or wrong move, rail 1.701 V to 3.597 V, 9.2 min, 1 error |
| nonoverlap at 1.7 V | dead time 450.3 ns to 457.4 ns, no illegal move, no lost power-down, blanking held, first decision at 37.5 us, poweron_as 1, 7.2 min |
| nonoverlap at 3.6 V | dead time 445.4 ns to 449.3 ns, no illegal move, no lost power-down, blanking held, poweron_as 1, 8.6 min |

The one error of system_vc18 is the rail falling to 1.649 V between 1190 us and 1211 us, while
the bank is in series-parallel at Vc near 0.885 V with the 4 mA load on. The rail there is
twice the cell voltage less the load's drop across the mid-rail switches, as in R1 of the
design review, and the start is not involved. The one error of system_novddd is a sequence
error: the run ends at 2.2 ms before the last move from series-parallel to all-series.

In the first nonoverlap run the power-on check read P2T's gate at 26 % of the rail for a few
nanoseconds at the first making edge, coupled through the switches' overlap capacitance. The
check now allows up to half the rail within 1 us of that edge, and 20 % elsewhere. The two
nonoverlap rows above are from the runs with that check.

## Wake without the logic supply

system_wake_novddd does not yet reach a wake. A probed rerun of the same deck (scratch, tt)
shows PD in the rail domain still high at 450 us, after VDDD and the PD pin fell at 300 us to
310 us. The PD up-shifter keeps its state with both pull-downs off, and LOGIC_OFF cannot clear
it, because the logic supply detector runs on the bias current and is held off in power-down.
The bank therefore stays frozen in all-series, which the bench passes, but the VREF check on a
wake with FAST low has not been exercised. Releasing PD when VDDD is lost during power-down
needs a logic supply detector that works without the bias, within the power-down current.

## Corners

The later start moved the first decision of the nonoverlap bench to 37.2 us at tt and 1.7 V,
19.4 us at fast_hot and 49.1 us at slow_cold. The bench's first move was at 48 us, so at
slow_cold its power-on window was empty and its moves came before the driver ran. The moves now
start at 68 us. At 1.7 V every corner then passes (dead time 535.7 ns to 543.9 ns at slow_cold,
380.8 ns to 387.3 ns at fast_hot), with no illegal move and no lost power-down.

At 3.6 V the runs at slow_cold and fast_hot stopped with "timestep too small" on the bench
bank's mid-rail switch xs3 (30.7 us and 17.0 us) as the first decision made all-series into the
empty bench cells. With every switch off, the inner cell pairs float on junction capacitance
alone, and the first making edge pulled them through about 1.9 V in 0.1 ns. Each cell node of
the bench bank now has 50 pF of board and terminal capacitance. With that and the driver
changes in the note on driver convergence, the run at slow_cold and 3.6 V reached its end
(dead time 544.5 ns to 549.7 ns), and the one at fast_hot and 3.6 V passed its first decision
and stopped later, at 176.5 us (both without a step limit).
