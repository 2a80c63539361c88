# Wake after the logic supply is lost in power-down

## Testbench

system_wake_novddd runs the whole monitor on the scaled bank with every cell at 0.6 V and the
calibration logic in Icarus (benches/logic.inc). A 10 mA harvester takes the empty rail
capacitor to 2.5 V in 25 us and then stops, so the first decision makes all-series and the bank
stays there. RST_N rises at 20 us and the logic calibrates. The host raises PD at 130 us and
removes VDDD at 150 us, with RST_N and PD falling with it. The logic's outputs fall with VDDD.

The deck prints two figures, both from the loss of VDDD at 150 us. t_wake_pd_us is the time to
the rail-domain PD falling below half the rail, and t_wake_us the time to the rail-domain
ANALOG_OK rising, which needs the bias, the reference and the driver's settle timer again. It
prints neither unless PD was high when VDDD went, and SHORT, FAST, HOLD and all twelve trim
lines read below 0.1 V at the end, so a run without the wake has no figure. The state, rail and
move checks come from tests/measure.py, which expects all-series throughout.

## Failure

With the first logic-supply detector the rail-domain PD stayed high after VDDD was gone, and
the monitor never woke. The earlier deck also scaled the bridge outputs with ideal sources of
its own instead of the shared logic cells, and it stopped at 59.5 us with "timestep too small".

## Fix

The logic-supply detector without bias (see its note), and the deck on the shared logic.
Without `chgtol=1e-16` the run stops at 20.3 us with "timestep too small" on the bandgap's
npn13G2, with a 1 us or a 200 ns step limit alike. With it, a 200 ns step limit saves no time
points, so the deck keeps the 1 us limit. The stop was not traced further.

## Runs

Typical corner, `reltol=1e-4 method=gear` from the corner header, on a shared machine:

| run | step limit | time points | CPU | t_wake_pd_us | t_wake_us | errors |
|---|---|---|---|---|---|---|
| scratch run of the deck, mk.sh header | 1 us | 15,194 accepted | 856 s | 13.36 | 24.32 | 0 |
| scratch run of the deck, mk.sh header | 200 ns | 15,356 accepted | 744 s | 13.36 | 24.14 | 0 |
| `signoff sim signoff/illas.toml system_wake_novddd --corner tt` | 1 us | 15,194 accepted | 839 s | 13.36 | 24.32 | 0 |
| `signoff sim signoff/illas.toml system_wake_novddd --corner tt` | 200 ns | 15,356 accepted | 866 s | 13.36 | 24.14 | 0 |

READY rose at 79.0 us and the rail stayed between 1.701 V and 2.547 V in the 200 ns runs. The
deck as committed has the 1 us limit. Most
of the time points come in the calibration, at the clock edges, so the run is well over its
3-minute target.
