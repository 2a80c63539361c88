# Calibration logic cycle counts

## Failure

The whole-monitor benches first simulated the calibration logic on the kit's transistor-level
standard cells (see the note on the calibration logic in the benches). A logic-only run of the gate netlist at the typical corner took 124 s for
10 us of clocked operation with `reltol=1e-4 method=gear` (2015 time points, 9129 Newton
iterations), so each clock cycle costs about 12 s of CPU. The plan's sequence (16 clocks of
FAST, 8 clocks a bit, 8 clocks of settling, 16 clocks of FAST again on a wake) made each
calibration about 77 clocks, and six whole-monitor benches at three corners would not fit the
30 minutes of CI on 8 cores.

## Fix

The counts were cut to what the analog blocks need:

| count | plan | now | reason |
|---|---|---|---|
| FastCycles | 16 | 8 | the logic already holds FAST while it waits for ANALOG_OK, which includes the driver's 10 us settle timer with the filter bypassed |
| BitCycles | 8 | 6 | two clocks of synchroniser leave four for the comparator and DAC to settle after each trial bit |
| SettleCycles | 8 | 4 | the taps settle within 0.1 us once SHORT opens |
| WakeFastCycles | 16 | 16 | on a wake FAST is counted from the first clock after PD falls, alongside the analog blocks' wait, and READY follows 4 clocks later or 3 clocks after ANALOG_OK, whichever is later |

A calibration now takes 51 clocks after ANALOG_OK (Icarus run of rtl/cal_fsm.sv with a
comparator model of known offset), and the note on the wake time gives a wake's counts. The
host's clock in the benches runs only out of reset and while READY and PD are low.

## Power-down with the clock stopped

The plan's two-flop synchroniser on PD needed clock edges to see a power-down. With the clock
stopped through PD, the sequencer stayed in its deciding state and READY rose again at the
instant PD fell, before the analog blocks were back. ANALOG_OK's synchroniser is now cleared
asynchronously by PD, and READY is gated by it, so a wake always waits for ANALOG_OK and then
runs the wake sequence.
