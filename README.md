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
host's 1.2 V supply (VDDD). In every bench the mapped gate netlist runs with the kit's Verilog
cell models in Icarus through d_cosim, behind the real level shifters (benches/logic.inc).

The monitor starts only on harvester current. No switch closes before the first decision, so
the harvester must carry the rail on the host's rail capacitor up to RAIL_OK, and a charged bank
with the harvester dark leaves the monitor off with every switch open (system_dark).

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
| bias | cells/bias.spice | cascoded beta multiplier with start-up, power-down, BIAS_OK, RAIL_OK, and LOGIC_OFF from a logic-supply detector that needs no bias |
| bandgap | cells/bandgap.spice | Brokaw core 1:8 with a two-stage op-amp, VREF divider and rhigh/cmim filter with a fast-settle switch |
| sense | cells/sense.spice | rhigh divider from BOT with state-selected hysteresis taps, cut in power-down |
| comparator | cells/comparator.spice | three-stage comparator with 6-bit current trim DAC (one ng device a bit), half-LSB cell and input shorts (two instances) |
| lvlup, lvldn | cells/lvlup.spice, cells/lvldn.spice | level shifters between VDDD and the rail, up-shifters cleared while VDDD is absent |
| driver | cells/driver.spice | state latch, decode, timers, non-overlap delays and nine gate drivers |
| illas_analog | cells/illas_analog.spice | rail-domain top level with its level shifters, not a listed cell; the logic connects at its *_d ports |
| cal_fsm | rtl/cal_fsm.sv | sequencer and SAR search of both DACs |

## Results

Every figure below is from the schematic; no block is drawn yet. Each names the run that made
it, and figures at the typical corner name no corner. Rows not yet met, and rows whose bench
has not completed a run, stand in signoff/pending with the reason for each.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typ (system.errors) | 0 | no figure: the run stops with "timestep too small" at 68.8 us with the signoff options alone, at 87 us with chgtol=1e-16 and a 200 ns step limit, and at 297.7 us in the first move with 100 ns breakpoints through the start (pending) | scratch runs of benches/system.sp at tt |
| function_no_logic_supply (own) | 0 | no figure: stop at 3.978 ms in the last move (pending) | `signoff sim signoff/illas.toml system_novddd --corner tt` |
| no_logic_supply_wake, no_logic_supply_wake_time (own) | 0, 100 us | 0 errors; PD low in the rail domain 13.36 us and ANALOG_OK high 24.32 us after VDDD is lost in power-down | `signoff sim ... system_wake_novddd --corner tt` |
| logic_supply_loss (own) | 50 us | 9.88 us (tt), 29.80 us (slow_cold), 5.59 us (fast_hot) from VDDD lost in power-down to LOGIC_OFF | `signoff sim ... startup --corner C` |
| dark_bank_switches, dark_bank_stress (own) | 0, 3.6 V | 0 switches closed, 1.787 V; rail 1.13 V to 1.30 V, so the monitor stays off | `signoff sim ... system_dark --corner tt` |
| offset_cal, offset_raw (cal_offset) | 2.5 mV, 48 mV | 0.572 mV, 0.261 mV without mismatch (codes 31, 31, steps 1.638 mV and 1.640 mV, READY at 80.5 us); 0.502 mV, 0.387 mV at fast_hot; worst 0.958 mV and 4.99 mV over the 4 of 12 tt samples that gave a figure (pending) | `signoff sim ... cal_offset --corner tt --samples 0`, the same at fast_hot, and 12 of 20 samples at tt |
| trim_span_pos, trim_span_neg (own) | 48 mV | 51.75 mV, 53.57 mV (step 1.672 mV, DNL 0.107 LSB); 53.38 mV, 55.17 mV at fast_hot; 48.85 mV, 50.34 mV at slow_cold with a 4 % weaker DAC mirror than the committed one | `signoff sim ... comparator --corner C` (slow_cold: a scratch run) |
| step_immunity, step_immunity_5mv | 0 | 0 and 0 (READY before the first step) | `signoff sim ... supply_step --corner tt` |
| nonoverlap_min, nonoverlap_max | 200 ns to 1000 ns | 476.2 ns, 482.4 ns at 1.7 V; 388.6 ns, 393.1 ns at fast_hot and 3.6 V | scratch runs of benches/nonoverlap.sp |
| poweron_off, blanking, illegal_decision, pd_in_move (own) | 1, 1, 0, 0 | 1, 1, 0, 0 in both runs above | same runs |
| active_current, pd_current | 20 uA, 50 nA (stretch) | 12.75 uA and 23.9 nA at fast_hot and 3.6 V | `signoff sim ... supply_current --corner fast_hot` |
| cold_start, wake, slow_ramp_wait, slow_ramp_codes and their own rows | see signoff/illas.toml | no figure: cold_start and wake had not finished after 10 minutes, and cold_hold stops at 22.1 us (pending) | `signoff sim ... BENCH --corner tt` |

The figures of the reference rows (ref_drift, ref_stability, ref_psrr, bias_startup,
ref_startup) and of the other corners come from the CI run named under Sign-off.

The system decks' 100 nF rail capacitor is 40 % of the scaled bank's series stack, so each
move shares charge and leaves the bottom cell 55 mV to 141 mV from the threshold that it
crossed. The margin right after a move is therefore shown by supply_step at 5 mV of overdrive,
not by the system run.

## Use

On a fresh machine with the kit in `$PDK_ROOT` (default /opt/pdk):

    make typ     # the whole monitor at 27 C and 2.6 V, through AS, SP, AP, SP and AS
    make test    # unit tests, then signoff run on each configuration in signoff/

`make logic` maps rtl/cal_fsm.sv to sg13g2_stdcell with Yosys and compiles the netlist with the
kit's cell models for d_cosim. `make typ` runs the `system` bench at the typical corner; it does
not reach its end yet (see function_typ above). `make test` builds everything from source and
runs `signoff run` whole on signoff/illas.toml and signoff/comparator.toml. The targets
`corners`, `mc`, `core`, `model`, `bank`, `cal` and `datasheet` are not built yet. They stop
with a message, and their parts stand in signoff/pending.

ngspice reads the d_cosim netlist path in lower case, so the project must be checked out in a
folder whose path has no capitals.

## Sign-off

The project needs the `signoff` command (`signoff help`), which judges every bench against the
specification's limits in the locked copies signoff/illas.limits.toml (the whole monitor) and
signoff/comparator.limits.toml (the drawn comparator, listed with no layout yet). Only a run
whose last line is SIGNOFF PASS is signed off. Until then the last line is SIGNOFF OPEN, and
every item that fails is listed with its reason in signoff/pending, which `make test` prints.

Tools used: Yosys (with read_slang), Icarus Verilog, ngspice 45 with the kit's OSDI models,
Python 3 with pytest, and signoff. .ci/run installs make, Python and pytest where missing and
fails when any of the others is absent.

The options of signoff/illas.toml are `reltol=1e-4 method=gear`. The whole-monitor decks add
`chgtol=1e-16 xtrtol=7`, and the logic-free system decks, the system deck and nonoverlap a
step limit of 200 ns or 40 ns; the reason for each stands beside it in the deck. The kit's MOS
models have no Newton limiting and ngspice retries a failed time point from its last iterate,
so a long step across a fast event ends a run (note on the driver's convergence).

@CI@

## Bench run times

Single-threaded ngspice, CPU seconds of one run, on a machine shared with other runs where so
marked; "points" are accepted time points.

| Bench | Run | CPU | Points | Note |
|---|---|---|---|---|
| cal_offset | tt, no mismatch | about 200 s | 9,082 | target 90 s a sample; slow_cold did not finish in 8 minutes |
| comparator | slow_cold | 166 s | 17,233 | one transient over 12 codes |
| nonoverlap | tt 1.7 V, fast_hot 3.6 V | 691 s, 848 s | 23,280, 28,172 | about 1,700 points a plain move at 27 ms a point |
| nonoverlap | slow_cold 3.6 V | 1,331 s | 24,572 | 1 us step argument |
| system_wake_novddd | tt | 839 s | 15,194 | shared machine; the calibration's clock edges take most points |
| system_dark | tt | 44 s | 632 | |
| supply_current | fast_hot | 1,264 s | | shared machine |
| startup | tt, slow_cold, fast_hot | 137 s, 230 s, 158 s | | shared machine |
| cold_hold | tt | 202 s to its stop | 2,559 | |
| system | tt | 594 s to its stop at 297.9 us | 13,314 | 100 ns breakpoints to 200 us; the start costs 45 ms a point |

The whole CI does not fit 30 minutes on 8 cores: cal_offset alone is 60 runs of 3 to 8
minutes.
