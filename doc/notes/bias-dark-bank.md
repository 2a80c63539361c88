# Charged bank with the harvester dark

## Testbench

system_dark starts the whole monitor on the scaled bank with every cell at 1.8 V, the rail
capacitor empty, no harvester current and VDDD absent, because the host's own supply comes from
the same rail. It runs for 300 us. Before the monitor has a supply, the rail capacitor charges
from the bottom cell through P2T and P3T.

The deck prints the number of switches whose gate drive passed half the rail while the rail was
above 0.5 V (the judgement of the system runs, PMOS drive taken from the rail), the largest
voltage across any switch from gate to either channel terminal or across its channel, and the
rail's range. The rows dark_bank_switches (at most 0) and dark_bank_stress (at most 3.6 V) hold
the first two at the typical corner.

## Runs

`signoff sim signoff/illas.toml system_dark --corner tt`, with no options beyond the
configuration's: 632 time points, 43.6 s of CPU.

| figure | value |
|---|---|
| switches_closed | 0 |
| stress_max_v | 1.787 V |
| rail from 10 us to the end | 1.129 V to 1.295 V |
| bottom cell at the end | 1.714 V |

The rail settles near 1.3 V, below the 1.65 V at which RAIL_OK rises, so the monitor does not
start, and the bank stays open as the architecture states.
