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
