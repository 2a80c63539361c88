# Bias start on a slow rail ramp

## Failure

The startup testbench failed at slow_cold (ss, -20 C, 1.7 V, res, cap and hbt wcs) on its
10 ms rail ramp. At 10.45 ms the bias carried i0 = 31 pA, VBG was 0.4 mV and VREF 0.15 mV,
yet BIAS_OK was high, and RAIL_OK never rose. The 10 us ramp and the wake at the same corner
passed, and so did the whole testbench at tt and fast_hot.

## Cause

The injector was strong enough. It pulled VBP to 2 mV at a 0.70 V rail, the cascode gates
followed, and the pmos side of the core conducted. The start-up sense node compared an i0/4
copy of the pmos side with an i0/8 copy of the nmos side, and so it went high as soon as the
pmos side conducted, before VBN had risen. The injector let go near a 0.73 V rail, which is too
low for the cascoded core, and the core fell back to a few tens of picoamperes with its gates
held by the 2 pF rail-step capacitors. In that state the pmos side still ran ahead of the nmos
side (VBP 0.48 V below the rail, VBN 0.37 V), so the sense node stayed high, the injector stayed
off and BIAS_OK read high. The core was not in a second stable state. A 60 ms run of the same
copy showed it relax out on its own at 17.2 ms, 7 ms after the rail had settled, and reach
194 nA.

## Fix

A second node, nsense, compares an i0/8 cascoded copy of the pmos side with an i0/4 copy of the
nmos side, and falls only once the nmos side carries its share. BIAS_OK is now the AND of sense
and the inverse of nsense, and the injector runs until BIAS_OK rises, so both halves of the core
must carry current in their design ratio. nsense is preset high in power-down and has the same
cmim as sense.

With the injector held until the nmos side conducts, the overdrive on the 10 us ramp grew.
At fast_hot the bandgap settle timer, which counts an i0/8 copy, ran out while VBG still
overshot, and VREF was 3.9 mV off 10 us after RAIL_OK (65.5 us to settle within 1 mV, against
11.7 us before). The injector length went from 10 um to 20 um, which brings VREF back within
0.2 mV. At 40 um the 10 ms ramp at fast_hot stopped with "timestep too small" in the npn core
at the RAIL_OK edge.

The extra branch draws about i0/8 (27 nA at tt and 1.7 V in ref_drift). In a scratch run of
the bias and bandgap with the startup testbench's loads at fast_hot, the power-down current rose
from 1.437 nA to 1.462 nA.

## Runs

`signoff sim signoff/illas.toml startup` after the fix, each run about 60 s to 80 s:

| figure | slow_cold | tt | fast_hot |
|---|---|---|---|
| bias_ok | 1 | 1 | 1 |
| ref_ok | 1 | 1 | 1 |
| t_bias_10us_us | 13.12 | 8.77 | 6.73 |
| t_rail_10us_us | 21.34 | 9.38 | 7.05 |
| t_vref_10us_us | 22.87 | 15.78 | 12.54 |
| t_vref_fine_10us_us | 27.46 | 40.41 | 39.78 |
| vref_follow_10us_mv | -0.011 | -0.156 | -0.191 |
| t_bias_wake_us | 5.20 | 1.85 | 1.15 |
| t_rail_wake_us | 14.99 | 2.88 | 1.56 |
| t_vref_wake_us | 15.79 | 9.26 | 6.66 |
| t_bias_10ms_us | 4526 | 2612 | 1546 |
| t_rail_10ms_us | 9750 | 6364 | 4604 |
| i0 at the end of the 10 ms ramp (nA) | 194 | 249 | 331 |

`signoff sim signoff/illas.toml ref_drift --corner tt --at vdd=1.7` gives VBG = 1.0221 V,
VREF = 0.40071 V, I0 = 248.5 nA and tc_ppm = 3.95 ppm/C, the same as before the change, with
the bias current at 1.001 uA instead of 0.975 uA.

In scratch runs of copies of the testbench's circuits, BIAS_OK stayed high through rail steps
from 1.75 V to 3.5 V and back with 2 us edges at all three corners, and the injector gate stayed
below 7 uV. On every ramp at every corner, BIAS_OK was never high with i0 below 10 nA and the
rail above 0.5 V, except on the 10 us ramp at slow_cold between rails of 0.52 V and 0.61 V. There
BIAS_OK sits at about 0.58 of the rail while the rail is still below the transistor thresholds
of that corner, and the earlier circuit does the same. It is not covered by the
startup testbench, which takes the last rising edge.
