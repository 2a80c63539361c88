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

The driver takes its first decision from the comparators on their taps, untrimmed, 450 ns after
ANALOG_OK rises. The logic raises HOLD only once ANALOG_OK has passed its two-flop synchroniser,
at least one clock later, and SHORT a clock after HOLD, so the bank stays in the state that the
bottom cell asked for while the comparators calibrate, and READY releases it to the trimmed
decisions.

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
clean clone of commit f6d9237 with ../shared beside it and an empty HOME (signoff run on both
configurations; 51 minutes of wall time and about 354 minutes of CPU on 8 cores). "CI run of
10b8d0f" is the same on that commit, on a machine that took about 2.3 times as long a time point
(107 minutes of wall time). That run ended in SIGNOFF FAIL: the start_charged rows lacked the
reason that says why the deck does not use the corners' vdd, so start_charged did not run, and 24
cal_offset samples reached the bench's 6-minute limit; both are mended in the configuration
since, which has not had a whole CI run. "signoff sim" names a single bench run of the same
files. Figures at the typical corner name no corner. Rows not yet met, and rows whose bench has not given a figure
for every run, stand in signoff/pending with the reason for each.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typ (system.errors) | 0 | 0: four moves, rail 1.701 V to 3.583 V | CI run |
| function_corners | 0 | 0 at tt; 1 at fast_hot, where the rail reaches 3.620 V for 2.7 us just before the move from AS to SP; 1 at slow_cold, where the rail falls to 1.685 V at the bottom of SP (pending) | CI run of 10b8d0f |
| function_precharged_1v0 (own) | 0 | 0: SP at the first decision, rail 1.700 V to 3.572 V | CI run of 10b8d0f |
| start_charged_states, start_charged_rail (own) | 0, 0 | 0, 0 at every corner: SP at the first decision from 1.2 V cells, rail 1.866 V (fast_hot) to 2.548 V (fast_hot) | signoff sim runs |
| function_precharged_1v8, function_no_logic_supply (own) | 0 | 0, 0 | CI run |
| no_logic_supply_wake, no_logic_supply_wake_time (own) | 0, 100 us | 0, 25.0 us | CI run |
| logic_supply_loss (own) | 50 us | 29.8 us at most (slow_cold), 5.6 us at least (fast_hot) | CI run |
| dark_bank_switches, dark_bank_stress (own) | 0, 3.6 V | 0, 1.786 V; the rail stays near 1.3 V and the monitor off | CI run |
| offset_cal (cal_offset) | 2.5 mV | worst 1.396 mV (tt, 20 of 20 samples), 1.229 mV (slow_cold, 15 of 20), 1.208 mV (fast_hot, 20 of 20); slow_cold samples 2, 5, 9, 10 and 16 never raised READY (pending); in the CI run of 10b8d0f, 31 samples gave figures, worst 1.330 mV (tt), and the same five never raised READY | CI run |
| offset_raw (stretch) | 48 mV | worst 4.32 mV (tt), 4.18 mV (slow_cold), 4.36 mV (fast_hot) over the same samples, each from its own measured step | CI run |
| trim_span_pos, trim_span_neg (own) | 48 mV | 50.78 mV and 52.32 mV at slow_cold, the smallest of the three corners | CI run |
| step_immunity, step_immunity_5mv | 0 | 0 at every corner, 0 at 5 mV at tt | CI run |
| cold_start, cold_start_outputs | 200 us, 0 | 65.5 us (fast_hot) to 84.5 us (slow_cold), 0 | CI run |
| wake, wake_outputs | 30 us, 0 | 19.5 us at tt and fast_hot, 27.5 us at slow_cold, 0 | CI run |
| slow_ramp_wait, slow_ramp_codes (own) | 0 | 0, 0 | CI run |
| nonoverlap_min, nonoverlap_max | 200 ns to 1000 ns | 388.6 ns (fast_hot, 3.6 V) to 582.5 ns (slow_cold, 1.7 V) over the six runs | CI run |
| poweron_off, blanking, illegal_decision, pd_in_move (own) | 1, 1, 0, 0 | 1, 1, 0, 0 in all six nonoverlap runs | CI run |
| ref_drift (tc_ppm) | 60 ppm/C | 4.49 at most (tt, 3.6 V) | CI run |
| ref_stability (pm_deg) | 45 deg | 66.6 at least (slow_cold) | CI run |
| ref_psrr (stretch) | 40 dB | 68.2 (fast_hot) to 71.7 | CI run |
| bias_startup, ref_startup | 1 | 1, 1 at every corner | CI run |
| active_current | 20 uA | 9.46 uA at tt and 3.6 V | CI run |
| pd_current (stretch) | 50 nA | 30.7 nA at fast_hot | CI run |
| pd_after_move (own, stretch) | 50 nA | 30.6 nA at most, with PD raised 2.0, 10.2 and 29.0 us after a move, at fast_hot | CI run of 10b8d0f |

The ref_loop bench at slow_cold finds its operating point only through ngspice's gmin stepping
and transient fallback, and signoff notes that a node may then be unsettled; its phase margin
is taken as printed.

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
to its end in about 13 minutes of CPU (776 s in the CI run), about two and a half times the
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

The options of signoff/illas.toml are `reltol=1e-4 method=gear rshunt=1e12 klu`. The
whole-monitor decks add `chgtol=1e-16 xtrtol=7` and a step limit: 150 ns in the system decks,
the monitor decks and the comparator bench, 75 ns in cal_offset and supply_step, and 40 ns in
nonoverlap; the reason for each stands beside it in the deck. The kit's MOS models have no
Newton limiting and ngspice retries a failed time point from its last iterate, so a long step
across a fast event, such as a comparator's decision, ends a run. The comparator's restoring
latch carries 0.5 pF on each side so that its flip spans several steps, yet the system deck at
tt still stopped at a decision with the sparse solver and ran to its end with KLU, so the
whole-monitor runs still depend on the solver's rounding (notes on the driver's convergence
and on a comparator decision inside one long step, own pending row `system_step_limit`).

The CI run named above ended in SIGNOFF OPEN on both configurations, with the lock check
passed (2 of 2 locked files unchanged).

## Bench run times

CPU seconds of one single-threaded ngspice run ("Total analysis time") and accepted time points,
in the CI run of f6d9237, with eight runs at a time on 8 cores. The same deck's CPU time varies
by up to 40 % with the load that it shares the machine with, so the points are the figure to
compare.

| Bench | Runs | CPU (s) | Points | Note |
|---|---|---|---|---|
| cal_offset | 20 samples at each corner | 164 mean at tt (187 most), 147 at slow_cold, 174 at fast_hot | 9,444 to 16,727 | 75 ns step limit; target 90 s a sample |
| system | tt, slow_cold, fast_hot | 776, 834, 773 | 42,102, 42,958, 41,546 | 150 ns step limit; target 300 s |
| system_vc1, system_vc18, system_novddd | tt | 748, 563, 673 | 39,514, 30,353, 38,288 | |
| system_wake_novddd | tt | 388 | 14,486 | |
| system_dark | tt | 19 | 677 | |
| start_charged | tt, slow_cold, fast_hot | 362, 466, 362 | 8,931, 9,684, 8,014 | signoff sim runs, three or four at a time, on the slower machine |
| pd_after_move | fast_hot | 801 | 19,266 | CI run of 10b8d0f, on the slower machine; each wake costs about 3,300 points |
| supply_step | tt, slow_cold, fast_hot | 486, 489, 449 | 23,162, 23,104, 22,279 | 75 ns step limit |
| wake | tt, slow_cold, fast_hot | 400, 351, 353 | 16,133, 15,347, 14,764 | 150 ns step limit |
| cold_start | tt, slow_cold, fast_hot | 203, 205, 193 | 8,851, 8,777, 8,086 | |
| cold_hold | tt | 411 | 18,778 | |
| supply_current | tt at 3.6 V, fast_hot | 381, 343 | 14,970, 13,571 | |
| nonoverlap | six runs | 305 to 385 | 22,167 to 27,443 | 40 ns step argument |
| comparator | tt, slow_cold, fast_hot | 114, 115, 111 | 23,412, 22,384, 22,853 | one transient over 12 codes |
| startup | tt, slow_cold, fast_hot | 38, 38, 31 | 6,172, 5,857, 6,176 | |

The whole CI took 51 minutes of wall time and about 354 minutes of CPU, over the 30-minute
target (54.1 and 398 in the CI run of e864bd6). The host clock that has no edges while it is
gated, and a clock line without capacitance, took about a third of the points from wake and
cold_start, and KLU took about a fifth of the CPU from each system run. cal_offset's 60 runs
still take about 160 CPU-minutes, and system_vc1 started 34 minutes into the run, so its last
13 minutes ran alone.
