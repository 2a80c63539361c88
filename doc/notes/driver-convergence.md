# Convergence of the driver in transient runs

## Mechanism

The kit's MOS models run as compiled Verilog-A without Newton limiting, and ngspice retries a
rejected time point from the last Newton iterate, not from the last accepted solution. One
Newton failure that leaves a wild or NaN iterate therefore stops the run with "timestep too
small", and the device named in the message (often the bandgap's npn13G2 xq1) is only the last
one whose own limiting fired. A failure is most likely where a long time step lands on an event
that the step control cannot see coming: a slow ramp crossing a high-gain threshold, a node
held only by current sources, or a node that floats.

## Failures and fixes

The nonoverlap bench was run with the signoff options (`reltol=1e-4 method=gear`), without the
charge tolerance and with a 1 us step argument, and saved waveforms were read at each stop.

| stop | cause | fix |
|---|---|---|
| settle timer trip, 22.2 us (tt, 3.6 V, switch gate loads in place of the bank) | the snap pmos and the lock pair made the trip regenerative on a 3.8 pF ramp that rose by 60 mV a microsecond, with steps of 0.1 us to 0.6 us | timer without positive feedback (below) |
| same trip, after the lock was removed | the snap alone was still regenerative through the ramp | snap removed |
| first making edge, 17.0 us (fast_hot, 3.6 V) | with every switch off the inner cell pairs of the bench bank float on junction capacitance, and S2 pulled n_e and n_d through 1.9 V in about 0.1 ns | 50 pF of board and terminal capacitance on every cell node of the bench bank |
| non-overlap delay trip, 68.36 us (tt, 3.6 V, gate loads) | the detector snap on the RC ramp | snap removed, the RC ramp runs on to the rail |
| blank timer trip, 77 us (tt, 3.6 V) | the detector node, held by a current-source pull-up and a 5 fF wire, crossed the rail inside one 1 us step | 100 fF on the detector node |
| run delay trip, 22.9 us (tt, 3.6 V) | the delay detector, the run latch and the line drivers all switched inside one 100 ns step | 100 fF on the delay detector's output |
| settle timer stack node at 8.8 V, 21.8 us (tt, 3.6 V) | the NAND that gated the mirror left its inner node floating once run was high and det low | mirror gated by run alone, and the NAND removed |

## Timer

The detector's pull-up is now an i0/4 copy of the bias current in series with a pmos gated by
the ramp, against a 0.5/2 um nmos, so the trip sits just below the nmos threshold at either end
of the rail and there is no positive feedback. After the trip the ramp runs on to the rail at
i0, which turns the pull-up off. While the ramp crawls, the pull-up draws at most i0/4. A pmos
gated by run pulls det high whenever the timer is stopped, so the blanking starts at the
breaking edge. While the bias is off, a pmos gated by PD_A_N holds det high and an nmos foot
under the detector's nmos opens, so an unfinished count holds through a power-down and a ramp
frozen between the detector's two thresholds draws no current.

## What is still open

With these fixes the runs still stopped at default charge tolerance, in the driver and outside
it:

| stop | where |
|---|---|
| first edge of a decision, 92.0 us (tt, 3.6 V, 50 ns step limit) and 68.0 us (tt, 3.6 V, first netlist) | inner stack nodes of NAND and NOR gates float when both devices are off and drift under the default charge tolerance |
| bias start-up, 11.5 us (tt, 3.6 V) | the bias node pself floats (read at -2.5 V on a 2.1 V rail) while both its pmos are off |
| VREF check, 12.8 us and 13.3 us (tt, 3.6 V) | the bandgap's check stage (node low) has a current-source load and crosses the rail in a few steps |
| wake, 95.3 us (tt, 3.6 V, gate loads) | bias and bandgap restart after power-down |

Neither gmin of 1e-10 nor RSHUNT of 1e10 ohm, more Newton iterations (itl4 of 100) or a 50 ns
step limit alone made the bench run to its end. The bench therefore keeps a charge tolerance of
1e-16 C, which keeps the stack nodes in the step control. Without a step limit it ran to its
end at 3.6 V at tt and slow_cold, but stopped at fast_hot and 3.6 V (176.5 us, in the last
power-down move) and at tt and 1.7 V (27.0 us, in the bias and bandgap start), so the 40 ns step
argument of the transient stays too. The bias and bandgap nodes above need the same treatment
as the driver's timer (a capacitance that the step control can follow, or no floating node)
before either option can go. The committed deck has not yet been run at slow_cold or fast_hot
at 1.7 V, or at 3.6 V at tt and slow_cold.

## Runs

Scratch runs of benches/nonoverlap.sp with the signoff options, single-threaded.

| corner, rail | deck options | dead time | flags | gate stress | points | CPU |
|---|---|---|---|---|---|---|
| tt, 3.6 V | chgtol 1e-16, 1 us step argument | 460.5 ns to 465.4 ns | all pass | 5.44 V | 24,083 | 657 s |
| slow_cold, 3.6 V | chgtol 1e-16, 1 us step argument | 544.5 ns to 549.7 ns | all pass | 5.46 V | 24,572 | 1,331 s |
| fast_hot, 3.6 V | chgtol 1e-16, 1 us step argument | stop at 176.5 us | | | 20,396 | 609 s |
| tt, 1.7 V | chgtol 1e-16, 1 us step argument | stop at 27.0 us | | | 1,984 | 58 s |
| tt, 1.7 V | chgtol 1e-16, 40 ns step argument (as committed) | 476.2 ns to 482.4 ns | all pass | 2.30 V | 23,280 | 691 s |
| fast_hot, 3.6 V | chgtol 1e-16, 40 ns step argument (as committed) | 388.6 ns to 393.1 ns | all pass | 5.42 V | 28,172 | 848 s |

A point costs about 27 ms, 82 % of it in device loading. A plain move takes about 1,700 points
and a move with a power-down and its wake 3,400 to 4,200, so the moves are no cheaper than
before, and the 3-minute aim is not met.
