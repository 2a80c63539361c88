# Stop at the clock edges of the transistor-level logic

## Failure

Every bench that runs the rail-domain monitor together with the calibration logic on the kit's
transistor-level cells stopped with "Timestep too small ... timestep = 1.25e-18: trouble with
xdut.xanalog.xbandgap.xcore.xq1", most often within 2 ns of the start of a 1 MHz clock edge. A
scratch run of cold_start at the typical corner with `reltol=1e-4 method=gear chgtol=1e-15`
stopped at 30.0015 us, 1.5 ns into a rising edge. Earlier scratch runs with other charge
tolerances, `itl4=50`, `reltol=1e-3`, `abstol=1e-10` or a smooth clock without breakpoints
stopped between 1.8 us and 34 us.

## Cause

The stop is numerical and comes from the logic and the time step alone. The same clock into the
logic alone, with an ideal 1.2 V supply and ideal inputs, stopped the same way, 1.5 ns into a
clock edge, with "trouble with node ready". In the full deck the bandgap's npn13G2 is named only
because it is the one device whose own junction limiting reports non-convergence. The kit's MOS
and resistor models report nothing.

At a breakpoint ngspice starts with a tenth of the previous step or of the time to the next
breakpoint, whichever is smaller. After a quiet half-period run at steps of 100 ns and more, the
first step of an edge is therefore 0.5 ns, and a shorter step limit does not change that. The
clock ramps linearly and no gate has switched yet, so the truncation error is near zero and the
step doubles. At the failing edge the steps
were 0.5 ns and 1 ns (CLK at 0.36 V), and the next step of 2 ns would have taken CLK to 0.84 V,
through the switching point of the clock inverters of all 32 flops at once. Newton failed on that
point, and every retry failed as well until the step reached 1.25e-18 s. Many earlier edges had
begun with the same 0.5 ns and 1 ns steps and passed, so the stop needs one unlucky point, but
none recovers from it. The likely reason is that the kit's models are evaluated at the previous
iterate, so a retry starts from the failed attempt and not from the last accepted point.

The same stepping also gave wrong results in runs that did not stop. In the run above, count[0]
of the sequencer toggled at 22.0003 us and 27.0002 us, on the first point after the breakpoint
(a 0.25 ns step with CLK at 45 mV and 41 mV), and toggled back on the real edge. The counter
lost two counts, so the search started at 30 us rather than at 28 us. No other flop changed
state away from a clock edge.

The circuit itself is not at fault. The same clock waveform with a breakpoint every 0.5 ns along
each edge runs through, and every state change comes on the edge that the RTL predicts.

## Fix

The benches with the transistor-level logic use `host_drive_split` (benches/host.inc), the same
host with every 5 ns edge of the clock and of the slow clock built as the sum of ten 0.5 ns
ramps. The waveforms are unchanged. Each ramp's corners are breakpoints, so the step across an
edge stays below about 0.3 ns. The decks that include benches/monitor_body.inc (cold_start,
cold_hold, wake) and benches/system_body.inc (system, system_vc1) use it. The d_cosim decks keep
`host_drive`, because their bridges sample the clock and the extra breakpoints would only add
time points.

## Runs

All runs are at the typical corner. "One ramp" is the former clock, "split" the clock above.

| deck | clock | options | result | CPU |
|---|---|---|---|---|
| cold_start | one ramp | `reltol=1e-4 method=gear chgtol=1e-15` | stop at 30.0015 us, count[0] wrong twice | 620 s to the stop |
| cold_start, logic on its own supply with fixed inputs, shifter inputs tied | one ramp | same | 40 us without a stop, logic held in its wait state | 542 s |
| logic alone | one ramp | same | stop at 13.5015 us | 142 s to the stop |
| logic alone | one ramp | signoff/illas.toml (`reltol=1e-4 method=gear trtol=1`) | stop at 19.0015 us | 207 s to the stop |
| logic alone | one ramp | signoff/illas.toml, 20 ns step limit | stop at 50.0018 us, after a 0.68 ns step to CLK at 0.41 V | 549 s to the stop |
| logic alone | split | `reltol=1e-4 method=gear chgtol=1e-15` | 70 us to the end, FAST falls at 14.0033 us, SHORT at 50.0034 us, READY rises at 54.0034 us, as the RTL predicts | 677 s |
| logic alone | split | signoff/illas.toml | 70 us to the end, the same three transitions at the same times | 660 s |
| cold_start | split | `reltol=1e-4 method=gear chgtol=1e-15` | 45 us without a stop, FAST falls at 28.0034 us, first trim change at 34.0033 us | 954 s |
| cold_start | split | signoff/illas.toml | to the end at 250 us, t_ready_us 68.0034, st_wrong 0, code_l 31, code_h 31 | 1637 s |

The last cold_start run is the deck that `signoff sim signoff/illas.toml cold_start --corner tt`
writes, run to its end outside signoff. An earlier version that split only the 1 MHz clock gave
the same four figures in 1824 s. Both codes are 31, one step below mid-scale.

The logic-alone deck is the quickest check of a change to the clock or the options. It holds
build/logic.spice on an ideal 1.2 V supply with reset released at 1 us, ANALOG_OK rising at
3.3 us, A and B low, and the host's clock from 2 us through 1 kOhm, gated by READY. With the
former clock it reaches its stop in 3 to 4 minutes.

## Cost

The split clock costs about a third more points at each edge. In the logic-alone deck the first
23 edges took 121 points each within 100 ns, against 90 with the former clock. Its breakpoints
also go on after READY until the host's n_clock cycles are used up, which costs a few seconds an
edge with nothing switching. A cold_start run takes
about 27 minutes of CPU, well over its 10-minute budget, so `signoff sim` still stops it.
