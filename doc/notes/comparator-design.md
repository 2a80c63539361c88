# Comparator

## Design

The comparator is used twice, once on each divider tap. Its analog part runs from a core
supply (VCLAMP) that is fed by eight copies of the bias current from the rail and held near
1.37 V at the typical corner by a shunt PMOS whose gate sits at VBN. The pair, the gain stage,
the trim DAC and its reference, and the gate drive of every internal switch hang on that
supply, so a rail step reaches them only through the current source. Only the restoring stage
and the output buffer see the rail.

| stage | circuit | current |
|---|---|---|
| input pair | PMOS 8/4 um pair with a four-unit tail (1 uA) from VCLAMP, NMOS mirror load 2/8 um | 1 uA |
| gain stage | NMOS 1/4 um against a 60 nA current source, output swing 0 to VCLAMP | 60 nA |
| restoring stage | inverter on VCLAMP, then a cross-coupled up-shifter and an inverter on the rail | none static |
| trim DAC | NMOS cells of 1 to 32 fingers of 0.5/100 um, a half-LSB unit and a fixed unit, steered between the two load nodes | 0.31 uA, inside the pair's current |
| DAC reference | OTA forcing VREF across eight units of the bias resistor (rppd 0.5/428 um), PMOS mirror into a 32-finger diode | 0.36 uA |

The tail, the gain-stage source and the OTA tail are mirrored from a PMOS diode on VCLAMP
whose current comes from VBN, so they follow VCLAMP and hold their currents when it moves.
VCLAMP has 2 pF of cap_cmim to ground. The OTA loop has 46 dB of gain at DC and crosses unity
at 280 kHz with 70 degrees of phase margin at the typical corner (loop broken at the OTA's
input, comparator alone with ideal bias lines).

## Ports

| port | direction | level | function |
|---|---|---|---|
| inp | input | near 0.4 V | divider tap |
| vref | input | 0.40 V | filtered reference; gates only, no DC current |
| out | output | rail | high when inp is above the trip point |
| vdd, vss | supply | rail | 1.7 V to 3.6 V |
| pd | input | rail | high turns the comparator off, out low |
| short | input | rail | high ties the input-side gate to vref and opens the tap |
| fast | input | rail | high raises the DAC reference current tenfold |
| t5 to t0 | input | rail | trim code, t5 inverted |
| vbp, vbpc, vbn, vbnc | input | bias | from the bias block, I0 = 250 nA |

The comparator loads VBP and VBPC with two 32/2 um and two 32/1 um PMOS gates, and takes
eight I0 from the rail, sixteen while FAST is high.

## Trim DAC

The DAC code is d = {~t5, t4, t3, t2, t1, t0}, so all-low trims give d = 32. Bit k steers a
cell of 2^k units to the mirror side, which raises the trip point, or to the output side. A
fixed unit always sinks from the output side, and the half-LSB unit sinks from the mirror
side while short is low and into VCLAMP while short is high. The trip point is then

trip = vref + Vos + (d - 32) * LSB + (short ? 0 : LSB/2)

with LSB = 2 Iu / gm of the pair. The unit current Iu is VREF across the rppd string, so the
step in millivolts keeps the ratio of that string to the bias resistor, which sets the pair's
gm. The mirror from the string into the DAC's gate line (1.38/10 um against two 1/10 um) sets
Iu near 4.8 nA and the step near 1.64 mV at the typical corner.

Bit k is one NMOS of 2^k fingers, each finger the 0.5/100 um unit, and the reference diode is
one device of 32 fingers. The kit's mismatch divides the threshold and mobility spread by the
square root of the total gate area, so one device of N fingers spreads like N units in sum.
The half-LSB and fixed cells are single units.

The calibration runs with short high and keeps a bit while out is high. The half-LSB unit then
moves the trip point up by half a step when short opens, so the search rounds instead of
truncating. After a change of code with short high, the output settles in 0.5 us to 0.6 us
for a net input of 0.4 mV to 1 mV at the typical corner.

FAST adds eight bias currents to the core supply, nine reference currents to the DAC's gate
line and a short diode (8.4/10 um) that holds the line at the same voltage as the 32-unit
reference diode at the typical corner. The gate line carries about 11 pF.

## Matching

The pair (8/4 um, 4.5 mV um) gives 1.12 mV for the difference of the two devices, and the load
(2/8 um, 7 mV um) gives 2.47 mV scaled by the load-to-pair gm ratio of 0.55, so the raw offset
has a sigma of 1.8 mV, 5.3 mV at 3 sigma, well inside the design target of 20 mV and the span
of 48 mV. A unit of the DAC has a current sigma of 1.0 % (gm/I of 10 per volt), which gives a
sigma of 0.08 LSB for the step at the major carry, 0.25 LSB at 3 sigma. These are estimates
from the kit's coefficients; no mismatch run has been made.

## Power-down and wake

With pd high the core supply is cut at the rail and discharged, the up-shifter is reset so out
is low, and the comparator draws 0.2 nA at the typical corner even with the bias running. On
a wake the core supply returns within 2 us. FAST must stay high for about 16 us, so that the
DAC's gate line reaches its value before the decision is used.

Note that the pair's common source falls by about 0.9 V in power-down and rises again on a
wake, which moves vref by up to 20 mV through the gate of the reference-side device. The
reference's fast-settle bypass, which follows FAST, removes this within a few microseconds.

## Results

Schematic, real bias and bandgap, comparator testbench. The trip points are taken against vref
from up and down ramps of the tap at 0.25 mV/us, averaged so the decision delay cancels. The
rail-step and wake cases are described in the testbench note.

| figure | tt, 2.6 V | slow_cold, 1.7 V (reference stand-in) | unit |
|---|---|---|---|
| trim_lsb_mv | 1.515 | 1.477 | mV |
| trim_dnl_lsb | 0.040 | 0.053 | LSB |
| span_low_mv | -48.37 | -47.13 | mV |
| span_high_mv | +47.08 | +45.90 | mV |
| half_lsb_mv | 0.728 | 0.699 | mV |
| trip_mid_mv (Vos + LSB/2) | 0.98 | 0.84 | mV |
| rail_shift_mv, trip at 3.5 V against 1.75 V | 0.14 | 0.12 | mV |
| cal_code | 31 | 31 | code |
| cal_residual_mv | -0.48 | -0.54 | mV |
| i_comp_ua | 1.91 | 1.47 | uA |
| i_pd_na | 0.22 | 0.14 | nA |
| t_decision_us | 20.7 | 20.7 | us |
| step_false_20mv | 0 | 0 | count |
| step_false_5mv | 0 | 0 | count |

At slow_cold the span fell 1 mV short of 48 mV on the high side, because the step is 3 %
small there. These figures are from the 1.25/10 um gate-line mirror and the DAC of single
units. The mirror is now 1.38/10 um, and the DAC figures with it are in the note on the
comparator trim span.
