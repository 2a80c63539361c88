# Calibrated-offset bench

## Method

`cal_offset` holds what the calibration needs and nothing more: the bias, the bandgap with its
filter, both comparators with their DACs, the up-shifters of SHORT, FAST and the twelve trim
bits, the down-shifters of A, B and ANALOG_OK, and the calibration logic as the mapped gate
netlist in Icarus through d_cosim (benches/logic.inc). Each comparator output is loaded by the
driver's input inverter (drv_inv) and its down-shifter. The driver, the sense divider, the bank,
the pump and the switch gate loads are left out.

The rail comes from a stiff 1 ohm source. It ramps to the corner's value in 10 us and the logic
calibrates there. READY must rise before the rail leaves that value at t_cal. The rail then
steps to 1.75 V and later to 3.5 V with 2 us edges, and after 10 us of settling each rail gets
four ramps of a tap against VREF at 0.25 mV/us, from -4 mV to +4 mV and back:

| ramp | tap | other tap |
|---|---|---|
| L up, L down | TAPL | TAPH parked at -4 mV |
| H up, H down | TAPH | TAPL parked at -4 mV |

Each tap is driven through the divider's output impedance at that tap, 446 kohm for TAPL and
315 kohm for TAPH (the 1.8 Mohm string with taps near 16/35 and 8/35), with 50 fF. The tap
sources ride on the simulated VREF, so every window is centred on its trip point at every
corner and sample.

## What the bench supplies for the driver

| signal | in the monitor | in the bench |
|---|---|---|
| pd_a | driver, held by the power-on flag until the rail detector trips | held until the rail ramp passes 1.4 V |
| SETTLED | driver's settle timer, about 10 us after BIAS_OK, RAIL_OK and VREF_OK | rises at 30 us |
| ANALOG_OK | BIAS_OK and RAIL_OK and SETTLED | the driver's own output gates (drv_nand3, drv_inv) |
| REF_FAST | FAST or not SETTLED | the driver's own output gates (drv_inv, drv_nand2) |

The run is void unless BIAS_OK, RAIL_OK and VREF_OK are all above half the rail over the 10 us
before SETTLED rises, so the bench never releases the logic before the driver would.

## Trip points and trim step

At each output edge (half the rail) the bench reads the tap and VREF. A comparator's trip point
at one rail is the mean of the tap less VREF at the rising edge of its up ramp and at the
falling edge of its down ramp, so the decision delay cancels. offset_mv is the largest
magnitude of the four trip points (two comparators, two rails).

The raw offset needs the trim step of the sample itself. The logic runs in a bench wrapper
(tb/cal_fsm_step.sv, built as build/cal_fsm_step.vvp) that flips bit 4 of both codes on the
first clock edge that arrives while READY is high. The host gates the clock off with READY, so
that edge comes only from the bench's single probe pulse after the 3.5 V ramps. Both taps drop
30 mV before the pulse, below the trip point of either direction of the move, and return
centred on 16 design steps above or below, as bit 4 of the new code says. One more pair of
ramps at 0.5 mV/us and 3.5 V then gives each comparator's trip point at the moved code, and

step = (trip after the move - trip at 3.5 V) / (moved code - code)

raw_offset_mv is the larger over both comparators of the magnitude of the mean trip point at
the two rails less (code - 31.5) steps, which is the trim once SHORT is open.

The run prints no figure when it ends early, READY is later than t_cal or falls after it has
risen, an edge is missing from its window, a code bit read from the logic differs from the same
bit on the rail side (at t_cal and before the probe, and again at the end), the probe did not
move each code by exactly 16, or a flag was low before SETTLED. Each measure is preset to a
value that fails, so a failed measure counts as missing rather than keeping an old value.
