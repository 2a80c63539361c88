# ILLAS

ILLAS is a self-calibrating reconfiguration monitor for a four-cell supercapacitor bank, built
as hard IP on IHP SG13G2. It watches the bottom cell of the bank and moves the bank's nine
switches through the all-series (AS), series-parallel (SP) and all-parallel (AP) states, break
before make. The monitor runs from the bank's own output, so every move halves or doubles its
supply (the rail). Its main figure is the trip-point offset after start-up calibration, at most
2.5 mV at the comparator input. With its inputs shorted, each comparator nulls its own offset by
a 6-bit successive-approximation search on a current trim DAC.

All analog blocks are hand-written SPICE on the kit's sg13_hv MOS, npn13G2, rhigh, rppd and
cap_cmim. The calibration logic is SystemVerilog, mapped by Yosys to sg13g2_stdcell on the
host's 1.2 V supply (VDDD).

## Block diagram

```
 BOT ──► sense (rhigh divider) ── TAPL ──► comparator L ── A ──┐
                               ── TAPH ──► comparator H ── B ──┤
 VDD ──► bias (cascoded constant-gm) ── BIAS_OK, RAIL_OK,      │
         LOGIC_OFF                                             │
         bandgap (1:8 npn13G2) ── VBG ──► rhigh/cmim filter ── VREF ──► both comparators
                                                               ▼
         driver (latch, decode, settle and blanking timers, cmim non-overlap) ──► nine gates
         lvlup: trims, SHORT, FAST, HOLD, PD        lvldn: A, B, ANALOG_OK
 CLK, RST_N, PD ──► cal_fsm (VDDD) ──► trims, SHORT, FAST, HOLD, READY, ST
```

| Cell | File | Function |
|---|---|---|
| bias | cells/bias.spice | cascoded beta multiplier with start-up, power-down, BIAS_OK, RAIL_OK and the VDDD detector LOGIC_OFF |
| bandgap | cells/bandgap.spice | Brokaw core 1:8 with a two-stage op-amp, VREF divider and rhigh/cmim filter with a fast-settle switch |
| sense | cells/sense.spice | rhigh divider from BOT with state-selected hysteresis taps, cut in power-down |
| comparator | cells/comparator.spice | three-stage comparator with 6-bit current trim DAC, half-LSB cell and input shorts (two instances) |
| lvlup, lvldn | cells/lvlup.spice, cells/lvldn.spice | level shifters between VDDD and the rail, up-shifters cleared while VDDD is absent |
| driver | cells/driver.spice | state latch, decode, timers, non-overlap delays and nine gate drivers |
| illas | cells/illas.spice, cells/illas_analog.spice | top level, not a listed cell |
| cal_fsm | rtl/cal_fsm.sv | sequencer and SAR search of both DACs |

## Results

RESULTS_TABLE

## Use

On a fresh machine with the kit in `$PDK_ROOT` (default /opt/pdk):

    make typ     # the whole monitor at 27 C and 2.6 V, through AS, SP, AP, SP and AS
    make test    # unit tests, then signoff run on signoff/illas.toml

`make typ` builds the logic netlist and runs the `system` bench at the typical corner.
`make test` builds everything from source and runs `signoff run` whole on each configuration
in signoff/. The targets `corners`, `mc`, `core`, `model`, `bank`, `cal` and `datasheet` are
not built yet. They stop with a message, and their parts stand in signoff/pending.

## Sign-off

The project needs the `signoff` command (`signoff help`), which judges every bench against the
specification's limits in signoff/illas.limits.toml, a copy of the locked file. Only a run
whose last line is SIGNOFF PASS is signed off. Until then the last line is SIGNOFF OPEN, and
every item that fails is listed with its reason in signoff/pending, which `make test` prints.

Tools used: Yosys (with read_slang), Icarus Verilog, ngspice 45 with the kit's OSDI models,
Python 3 with pytest, and signoff. .ci/run installs make, Python and pytest where missing and
fails when any of the others is absent.

## Bench run times

RUN_TIMES
