# Comparator wake

## Failure

After a 40 us power-down at code 8, with the tap 5 mV beyond the trip point, the output was
valid only 36 us to 41 us after pd fell, against about 20 us. Two causes were found in the
typical-corner run:
- during FAST the extra reference current drew the core supply down to 1.2 V, which starved
  the pair's tail and the DAC reference's OTA;
- the short diode that holds the DAC's gate line during FAST was too wide, so the line settled
  24 mV low and then crept up with the 32-unit reference diode's time constant of about 10 us.

## Fix

FAST now adds eight bias currents to the core supply instead of four, and the short diode is
8.4/10 um instead of 13/10 um. The gate line reaches its final value within 2 mV by the end of
a 16 us FAST, and the decision is valid 21 us after pd falls at the typical corner and 17.5 us
at slow_cold and 1.7 V (comparator testbench). The decision time depends on FAST lasting about
16 us; a shorter FAST leaves the gate line below its value for about 10 us more.
