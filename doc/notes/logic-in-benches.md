# Calibration logic in the benches

## Failure

The whole-monitor benches first simulated the calibration logic on the kit's transistor-level
sg13g2_stdcell cells (165 cells, 1,736 MOS, more than the rail-domain monitor itself). One clock
cycle cost about 12 s of CPU, and the runs stopped with "timestep too small" within 2 ns of a
clock edge. After the breakpoint at the start of an edge the step began at 0.5 ns and doubled
while the linear ramp changed no gate, so one step of 2 ns took the clock through the switching
point of all 32 flops at once, where Newton failed and never recovered. The same stepping made
a counter bit toggle on the wrong point in runs that did not stop. A clock edge split into ten
0.5 ns ramps ran through, but a calibration then took 27 minutes of CPU.

## Fix

Every bench now runs the Yosys-mapped gate netlist (build/cal_fsm.v) with the kit's Verilog cell
models in Icarus through d_cosim (benches/logic.inc), behind the real level shifters. Each
output of the logic passes through a B source that scales its level to VDDD, 4 kOhm for an x1
cell's drive and 10 fF of wire.

The input bridges have a single threshold at VDDD/2. The shim hands over every input change of
a time step at once, so an asynchronous input that passed through a two-threshold band as x
on the step of a clock edge put x into a synchroniser flop. The cell models propagate x where
the RTL's `if` takes the else branch, and the gate netlist left its wait state one clock after
ANALOG_OK, with READY at 13 us instead of 54 us in a logic-only deck at tt. With single
thresholds the gate netlist gives the same sequence as the RTL (FAST falls at 14 us and READY
rises at 54 us after reset at 2 us and ANALOG_OK at 3 us, in Icarus alone and through d_cosim).
A metastable sample then resolves to 0 or 1, as the synchronisers expect.
