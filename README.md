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
clean clone of commit e864bd6 with ../shared beside it and an empty HOME (signoff run on both
configurations; 54.1 minutes of wall time and 398 minutes of CPU on 8 cores). It gave the same
figures as the CI run of e928eaf, the last commit that changed a bench or a cell. Figures at the
typical corner name no corner. Rows not yet met, and rows whose bench has not completed a run, stand in
signoff/pending with the reason for each.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typ (system.errors) | 0 | 0: four moves, rail 1.701 V to 3.583 V | CI run |
| function_corners | 0 | 0 at tt; 1 at fast_hot, where the rail reaches 3.632 V before the first move; slow_cold stops at 93.3 us (pending) | CI run |
| function_precharged_1v0 (own) | 0 | 2: the rail reaches 3.779 V before the first move (pending) | CI run |
| function_precharged_1v8, function_no_logic_supply (own) | 0 | 0, 0 | CI run |
| no_logic_supply_wake, no_logic_supply_wake_time (own) | 0, 100 us | 0, 26.9 us | CI run |
| logic_supply_loss (own) | 50 us | 29.8 us at most (slow_cold), 5.6 us at least (fast_hot) | CI run |
| dark_bank_switches, dark_bank_stress (own) | 0, 3.6 V | 0, 1.786 V; the rail stays near 1.3 V and the monitor off | CI run |
| offset_cal (cal_offset) | 2.5 mV | worst 1.297 mV (tt, 16 of 20 samples), 1.062 mV (slow_cold, 11 of 20), 1.309 mV (fast_hot, 16 of 20); the other 17 samples gave no figure (pending) | CI run |
| offset_raw (stretch) | 48 mV | worst 4.38 mV (tt), 2.64 mV (slow_cold), 4.41 mV (fast_hot) over the same samples, each from its own measured step | CI run |
| trim_span_pos, trim_span_neg (own) | 48 mV | 50.65 mV and 52.30 mV at slow_cold, the smallest of the three corners | CI run |
| step_immunity, step_immunity_5mv | 0 | 0 at every corner, 0 at 5 mV at tt | CI run |
| cold_start, cold_start_outputs | 200 us, 0 | 61.0 us (fast_hot) to 93.0 us (slow_cold), 0 | CI run |
| wake, wake_outputs | 30 us, 0 | 24.0 us at tt, 43.0 us at slow_cold; fast_hot voided by a d_cosim time reversal (pending) | CI run |
| slow_ramp_wait, slow_ramp_codes (own) | 0 | no figure: stop at 22.1 us with the rail held at 1.5 V (pending) | CI run |
| nonoverlap_min, nonoverlap_max | 200 ns to 1000 ns | 388.6 ns (fast_hot, 3.6 V) to 582.5 ns (slow_cold, 1.7 V) over the six runs | CI run |
| poweron_off, blanking, illegal_decision, pd_in_move (own) | 1, 1, 0, 0 | 1, 1, 0, 0 in all six nonoverlap runs | CI run |
| ref_drift (tc_ppm) | 60 ppm/C | 4.49 at most (tt, 3.6 V) | CI run |
| ref_stability (pm_deg) | 45 deg | 70.5 at least (tt) | CI run |
| ref_psrr (stretch) | 40 dB | 70.5 (fast_hot) to 74.0 | CI run |
| bias_startup, ref_startup | 1 | 1, 1 at every corner | CI run |
| active_current | 20 uA | 9.44 uA at tt and 3.6 V (12.9 uA at fast_hot) | CI run |
| pd_current (stretch) | 50 nA | 30.6 nA at fast_hot; the previous CI run, before the 1e12 shunt and the bias's new capacitors, gave 23.6 nA, and the difference is not traced | CI run |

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

The CI run named above ended in SIGNOFF OPEN on both configurations, with the lock check
passed (2 of 2 locked files unchanged).

## Bench run times

CPU seconds of one single-threaded ngspice run ("Total analysis time") and accepted time points,
in the CI run of e928eaf, with eight runs at a time on 8 cores. In the run of e864bd6 the same
runs took from 10 % less (system at fast_hot) to 38 % more (nonoverlap at tt, 3.6 V), as the
runs shared the machine differently.

| Bench | Runs | CPU (s) | Points | Note |
|---|---|---|---|---|
| cal_offset | 20 samples at each corner | 190 mean at tt (212 most), 154 at slow_cold, 169 at fast_hot | 17,674 (tt sample 1) | 75 ns step limit; target 90 s a sample |
| system | tt, fast_hot | 873, 850 | 45,118, 44,741 | 150 ns step limit; target 300 s; slow_cold stops at 93.3 us after 107 s |
| system_vc1, system_vc18, system_novddd | tt | 808, 598, 698 | 42,835, 30,480, 38,140 | |
| system_wake_novddd | tt | 425 | 15,568 | |
| system_dark | tt | 18 | 641 | |
| supply_step | tt, slow_cold, fast_hot | 579, 637, 628 | | 75 ns step limit |
| wake | tt, slow_cold, fast_hot | 569, 558, 537 | | 150 ns step limit |
| cold_start | tt, slow_cold, fast_hot | 312, 303, 283 | | |
| supply_current | tt at 3.6 V, fast_hot | 470, 404 | | |
| nonoverlap | six runs | 305 to 385 | | 40 ns step argument |
| comparator | tt, slow_cold, fast_hot | 101, 100, 96 | 21,341, 20,689, 21,035 | one transient over 12 codes |
| startup | tt, slow_cold, fast_hot | 27, 25, 29 | | |
| cold_hold | tt | 106 to its stop at 22.1 us | 2,543 | |

The whole CI took 54.1 minutes of wall time and 398 minutes of CPU, over the 30-minute target
(51.6 and 377 in the CI run of e928eaf).
cal_offset's 60 runs take about 170 CPU-minutes, and each system-level run takes about three
times its 5-minute target, as the 150 ns step limit and the moves' 1,700 points a move set the
count of points. The shunt of signoff/illas.toml cut the slow_cold runs most: nonoverlap took
305 s to 385 s against 559 s to 1,317 s in the CI run before it.
