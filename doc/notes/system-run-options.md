# Whole-monitor runs without the logic supply

## Run length

A run from rest (system_novddd) or from charged cells (system_vc18) takes the bank through
every move, and the time of each stage is the charge moved over the net current. The scaled
bank has 1 uF cells and a 100 nF rail capacitor. The decks charge at 2 mA until the bank first
reaches AP, then stop the harvester and load the rail with 0.75 mA. The whole cycle then takes
about 4 ms from rest and 3 ms from 1.8 V cells, most of it the discharge through SP.

The charging current cannot rise much further, because the rail must stay between 1.7 V and
3.6 V. The top of AS and of SP is 3.54 V at the nominal thresholds, and the untrimmed trip
point adds up to 1 %. During each 450 ns dead time the rail capacitor alone takes the net
current, so 2 mA moves the rail by 9 mV. At 5 mA of charge the rail reached 3.63 V before the
first move and 3.65 V in its dead time (scratch run, typical corner).

The load is limited at the other end. At the bottom of SP the rail is twice the cell voltage,
1.73 V at the nominal threshold, less the drop across the mid-rail switches, which carry the
load with only half the rail as gate drive (R1 of the design review). A 4 mA load took the rail
to 1.65 V there in system_vc18 at tt, about 30 ohm. With 0.75 mA the lowest rail was 1.702 V in
system_vc18 (649 s) and 1.702 V in system_novddd (761 s), both with 0 errors at tt.

## Convergence

| run at tt, `reltol=1e-4 method=gear chgtol=1e-16` | step limit | result |
|---|---|---|
| from rest, 1 mA | 1 us | stop at 90 us, bandgap npn13G2, rail 1.17 V |
| from rest, 1 mA | 100 ns | 0.2 ms without a stop, 130 s |
| from rest, 5 mA | 1 us | first move passed, stop at 486 us in the second move |
| from rest, 5 mA | 500 ns | stop at 29 us, bandgap npn13G2 |
| from rest, 5 mA | 200 ns | 0.5 ms and two moves without a stop, 272 s |
| from rest, 2 mA | 200 ns and 400 ns | stop at 51.7 us, bandgap npn13G2, rail 1.3 V |

Every stop on the ramp comes while the bandgap leaves its zero-current state at a rail of
1.1 V to 1.3 V, with no driver edge near it, and the VBIC temperature node is the first to go
to NaN. The driver change under test holds the bias and the bandgap off until the rail is
inside their headroom, which removes that crawl, but its detector does not yet release them
(see the note on the driver start into a charged bank), so the effect on convergence is not
shown. The decks keep a 200 ns step limit and a deck-level `chgtol=1e-16`. A run costs about
30 ms of CPU a time point, and each move about 1,700 points, so a 2.2 ms run is estimated at
10 minutes. No run of either deck has reached its end yet.
