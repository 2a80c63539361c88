# Reference bypass from the driver

## Failure

REF_FAST closes the bypass switch across the bandgap's output filter. It must be high from
power-up, and again from every wake, until the driver's settle timer has run, and otherwise
follow the logic's FAST. The first netlist built it as a NAND of FAST inverted and SETTLED
followed by an inverter, which gives the complement: the bypass stayed open while the reference
settled and closed for good once SETTLED rose with FAST low. The nonoverlap bench at the typical
corner and a 1.7 V rail read REF_FAST at 0 V 0.2 us before ANALOG_OK rose and at 1.7 V 0.2 us
after it.

## Fix

The inverter after the NAND was removed, so REF_FAST is FAST or not SETTLED. The same bench now
reads the rail before ANALOG_OK rises and 0 V after it at both 1.7 V and 3.6 V. The bench voids
its run when either reading is wrong.
