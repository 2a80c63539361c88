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

Every figure below is from the schematic; no block is drawn yet. "CI run" is `.ci/run` on a
clean clone of commit 1858693 with an empty HOME (signoff run on both configurations), and
figures at the typical corner name no corner. Rows not yet met, and rows whose bench
has not completed a run, stand in signoff/pending with the reason for each.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typ (system.errors) | 0 | no figure: the run stops with "timestep too small" at 3.934 ms, in its last move (pending) | CI run |
| function_corners | 0 | no figure: stops at 1.763 ms (slow_cold) and 72.5 us (fast_hot) (pending) | CI run |
| function_precharged_1v0, function_precharged_1v8, function_no_logic_supply (own) | 0 | no figure: stops at 3.744 ms, 36.0 us and 3.978 ms (pending) | CI run |
| no_logic_supply_wake, no_logic_supply_wake_time (own) | 0, 100 us | no figure: stop at 162.8 us (pending); before the driver's timers changed, 0 errors and PD low in the rail domain 13.4 us after VDDD was lost | CI run; `signoff sim ... system_wake_novddd --corner tt` on the earlier driver |
| logic_supply_loss (own) | 50 us | 9.88 us (tt), 29.80 us (slow_cold), 5.59 us (fast_hot) | CI run |
| dark_bank_switches, dark_bank_stress (own) | 0, 3.6 V | 0, 1.786 V; the rail stays near 1.3 V and the monitor off | CI run |
| offset_cal (cal_offset) | 2.5 mV | worst 1.037 mV over 18 of 20 samples at tt and 1.127 mV over 14 of 20 at fast_hot; no figure at slow_cold, where no sample finished in 8 minutes (pending) | CI run |
| offset_raw (stretch) | 48 mV | worst 3.47 mV (tt) and 3.63 mV (fast_hot) over the same samples, each from its own measured step | CI run |
| trim_span_pos, trim_span_neg (own) | 48 mV | 51.76 mV, 53.57 mV (tt); 53.37 mV and more (fast_hot); slow_cold stops at 392.6 us (pending) | CI run |
| step_immunity, step_immunity_5mv | 0 | 0 at tt and fast_hot, 0 at 5 mV at tt; slow_cold not finished in 20 minutes (pending) | CI run |
| cold_start, cold_start_outputs | 200 us, 0 | 68.0 us and 0 (tt), 61.0 us and 0 (fast_hot); slow_cold not finished in 15 minutes (pending) | CI run |
| wake, wake_outputs | 30 us, 0 | 16.0 us and 0 (fast_hot); tt and slow_cold not finished in 15 minutes (pending) | CI run |
| slow_ramp_wait, slow_ramp_codes (own) | 0 | no figure: stop at 22.1 us with the rail held at 1.5 V (pending) | CI run |
| nonoverlap_min, nonoverlap_max | 200 ns to 1000 ns | 388.6 ns (fast_hot, 3.6 V) to 582.5 ns (slow_cold, 1.7 V) over the six runs | CI run |
| poweron_off, blanking, illegal_decision, pd_in_move (own) | 1, 1, 0, 0 | 1, 1, 0, 0 in all six nonoverlap runs | CI run |
| ref_drift (tc_ppm) | 60 ppm/C | 4.49 at most (tt, 3.6 V); 0.91 to 3.26 at the other corners | CI run |
| ref_stability (pm_deg) | 45 deg | 66.6 (slow_cold) to 70.8 | CI run |
| ref_psrr (stretch) | 40 dB | 70.5 (fast_hot) to 74.0 | CI run |
| bias_startup, ref_startup | 1 | 1, 1 at every corner | CI run |
| active_current | 20 uA | 9.43 uA at tt and 3.6 V (12.9 uA at fast_hot) | CI run |
| pd_current (stretch) | 50 nA | 23.6 nA at fast_hot | CI run |

The system decks' 100 nF rail capacitor is 40 % of the scaled bank's series stack, so each
move shares charge and leaves the bottom cell 55 mV to 141 mV from the threshold that it
crossed. The margin right after a move is therefore shown by supply_step at 5 mV of overdrive,
not by the system run.

## Use

On a fresh machine with the kit in `$PDK_ROOT` (default /opt/pdk):

    make typ     # the whole monitor at 27 C and 2.6 V, through AS, SP, AP, SP and AS
    make test    # unit tests, then signoff run on each configuration in signoff/

`make logic` maps rtl/cal_fsm.sv to sg13g2_stdcell with Yosys and compiles the netlist with the
kit's cell models for d_cosim. `make typ` runs the `system` bench at the typical corner; it runs
to its end in about 15 minutes of CPU (877 s and 957 s in two scratch runs), three times the
5-minute aim. `make test` builds everything from source and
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

The options of signoff/illas.toml are `reltol=1e-4 method=gear rshunt=1e12`. The whole-monitor
decks add `chgtol=1e-16 xtrtol=7` and a step limit: 150 ns in the system decks, the monitor
decks and the comparator bench, 75 ns in cal_offset and supply_step, and 40 ns in nonoverlap;
the reason for each stands beside it in the deck. The kit's MOS models have no Newton limiting
and ngspice retries a failed time point from its last iterate, so a long step across a fast
event, such as a comparator's decision, ends a run (notes on the driver's convergence and on a
comparator decision inside one long step).

That CI run took 88.7 minutes of wall time and 640 minutes of CPU on 8 cores, far over the
30-minute target, and ended in SIGNOFF FAIL for signoff/illas.toml only because the rows
no_logic_supply_wake, no_logic_supply_wake_time, trim_span_pos and trim_span_neg were not yet
in the pending list; they are now. signoff/comparator.toml ended in SIGNOFF OPEN.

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

CPU seconds in the CI run, with eight runs at a time: cal_offset 225 s on average at tt and
fast_hot (282 s at most), slow_cold past 8 minutes; supply_step 780 s (tt) and 895 s
(fast_hot); cold_start 455 s (tt) and 413 s (fast_hot); wake 796 s (fast_hot); supply_current
703 s (tt) and 654 s (fast_hot); nonoverlap 559 s to 1,317 s; system 1,209 s (tt) to its stop;
comparator 186 s (tt) and 204 s (fast_hot); startup 57 s to 75 s. The whole CI does not fit 30
minutes on 8 cores, and cal_offset's 60 runs are the largest share.
