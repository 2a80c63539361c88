# Logic-supply detector without bias

## Design

LOGIC_OFF is high while VDDD is absent and clears every up-shifter, so that PD, SHORT, FAST,
HOLD and the trims read low in the rail domain. The detector in the bias cell needs no bias
current. A single PMOS of 0.3/3200 um with its gate at VSS pulls the sense node toward the rail,
and an NMOS of 0.3/60 um with its gate on VDDD pulls it down. Two inverters follow. The first
has a 2/0.45 um NMOS against a 0.3/10 um PMOS, so it switches with the sense node between
0.4 V and 1.1 V, well below the lowest rail. The pull-up lags a rising rail step by its own
channel charge, and that threshold keeps the lag from reaching LOGIC_OFF.

The trip point follows the threshold of the HV NMOS, as does the lowest VDDD at which an
up-shifter still flips. The pull-up current rises with the rail, so the trip point does too.

| corner | up-shifter flips down to | trip at 1.7 V | trip at 2.6 V | trip at 3.6 V |
|---|---|---|---|---|
| tt | 0.62 V to 0.63 V | 0.654 V | 0.751 V | 0.836 V |
| slow_cold | 0.73 V to 0.74 V | 0.749 V | 0.849 V | 0.939 V |
| fast_hot | 0.47 V to 0.50 V | 0.536 V | 0.631 V | 0.719 V |

The trip points are from a dc sweep of VDDD downward on the bias cell in power-down, and the
up-shifter limits from a scratch run of one lvlup whose input toggles every 5 us while VDDD
falls by 1 mV/us. With VDDD at 1.295 V and the bias in power-down, the cell draws 1.6 nA,
5.8 nA and 11.9 nA at tt and rails of 1.7 V, 2.6 V and 3.6 V, and 10.6 nA at fast_hot and
3.6 V, nearly all of it the detector. `signoff sim signoff/illas.toml supply_current --corner
fast_hot` gave i_pd_na = 23.9 nA against 13.8 nA before, and i_active_ua = 12.75 uA (1,264 s
of CPU). At slow_cold and 1.7 V the trip point is only 15 mV
above the lowest VDDD that flips an up-shifter, so a VDDD that stalls in that band would leave
the up-shifters neither driven nor cleared.

The pull-up's channel charge sits on the sense node, so LOGIC_OFF falls late on a slow VDDD
ramp. On a ramp of 5 mV/us it falls at 0.96 V to 1.03 V, but on a VDDD that steps back to its
corner value it falls within 2.1 us.

## Failure

The first detector was a 25 nA copy of the bias current against the same kind of NMOS, and
power-down cleared its sense node. Power-down turns the bias off, so VDDD lost during a
power-down left PD latched high in the rail domain. The bank then stayed frozen and the monitor
never woke.

## Fix

The detector above. Its pull-up was first a stack of 16 PMOS of 0.3/200 um. That stack gave the
same dc trip points, but in transient its floating inner nodes drifted as far as -9.5 V, and
the startup bench stopped at 6.4 us at tt with "timestep too small" on VDDD. The single long
device does not have those inner nodes.

## Runs

`signoff sim signoff/illas.toml startup --corner C` (copy a: VDDD lost at 420 us in power-down
and back at 451 us, then lost at 600 us in operation and ramped back from 620 us to 1.32 V at
880 us). The bench fails when LOGIC_OFF takes more than 50 us to rise.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| t_logic_off_pd_us, loss in power-down | 9.88 | 29.80 | 5.59 |
| t_logic_off_us, loss in operation | 9.88 | 29.79 | 5.59 |
| t_logic_on_pd_us, VDDD back in power-down | 1.66 | 0.22 | 2.04 |
| logic_off_v, VDDD on the slow ramp | 1.021 | 0.955 | 1.026 |
| CPU | 137 s | 230 s | 158 s |

bias_ok and ref_ok were 1 in every run.
