# Host clock breakpoints

## Failure

The whole-monitor runs took about 28 time points a microsecond in stretches where nothing in
the monitor moved, for example before reset and after READY (system deck at tt, 0.10 ms to
0.11 ms). The bench host's 1 MHz clock was a free-running pulse source whose output the host
gates with READY, PD and RST_N. Every edge of a pulse source is a breakpoint, and ngspice
restarts its step from a small value after each one, so the gated clock still set four short
steps a microsecond for the whole run.

## Fix

The host offers `n_clock` clock cycles from 1 us after reset (`n_clock` in the host block,
120 by default and 300 in the wake deck, which needs clocks after power-down), and the 50 kHz
clock of the long waits stops at `t_slow`. Once the pulses end the step grows to the deck's
limit of 1 us. In the system deck the stretch from 60 us to 100 us then took 4 time points for
every 4 us instead of 139 (scratch run at tt). A deck whose logic has not finished within its
clock cycles counts READY as missing, so a short count cannot hide a fault.

## Gated ring and an unloaded clock line

A counted pulse train still ran while READY gated it off, and a wake deck needs clocks long
after the start, so the wake deck carried 360 cycles of which about 95 reached the logic. The
host now makes its clock from a digital ring (a NAND with 500 ns of delay, and a 10 us one for
the 50 kHz clock before `t_slow`) that runs only while RST_N is high and READY and PD are low,
and a bridge turns it into 5 ns edges. A gated clock then has no edge at all, and `n_clock` is
gone. The wake deck at tt took 19,649 points against 23,943 in the CI run of e864bd6, and
27.5 us at slow_cold gave 15,353 points (signoff sim runs).

In a calibration each clock cycle still cost about 100 points (cold_start at tt, scratch run to
80 us). The step after each edge collapsed to 5 ps and grew back by doubling, because the
5 fF on the clock line behind its 1 kohm made a 5 ps corner. The line feeds only the logic's
bridge, so the decks now leave out that capacitance, and the same run to 80 us took 7,480
points instead of 10,236, about five points an edge.
