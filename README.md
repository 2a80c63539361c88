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

The figures below are at the typical corner unless a corner is named. Each names the run
that made it. Rows not yet met, and rows whose bench has not completed a run, stand in
signoff/pending, where the reason for each is given.

| Row | Limit | Figure | Run |
|---|---|---|---|
| function_typ (system.errors) | 0 | no figure: with the transistor-level logic the 4.3 ms run is well over its 25-minute budget, judged from cold_start's 27 minutes for one calibration (pending) | scratch runs of benches/system.sp at tt, stopped early |
| function_precharged_1v8 (own) | 0 | 0 errors: SP, AP, SP, AS, rail 1.702 V to 3.591 V | `signoff sim signoff/illas.toml system_vc18 --corner tt` |
| function_no_logic_supply (own) | 0 | 0 errors: AS, SP, AP, SP, AS, rail 1.702 V to 3.597 V | `signoff sim ... system_novddd --corner tt` |
| no_logic_supply_wake (own) | 0 | no figure: stop at 59.5 us (pending) | `signoff sim ... system_wake_novddd --corner tt` |
| offset_cal, offset_raw (cal_offset) | 2.5 mV, 48 mV | 0.550 mV, 0.262 mV without mismatch (codes 31, 31); the mismatch samples are in the calibrated-offset bench note | `signoff sim signoff/illas.toml cal_offset --corner tt --samples 0`; in CI the bench has a 1-minute budget and gives no figure (pending) |
| nonoverlap_min, nonoverlap_max | 200 ns to 1000 ns | 450.3 ns, 457.4 ns at 1.7 V and 445.4 ns, 449.3 ns at 3.6 V (tt); 535.7 ns, 543.9 ns (slow_cold) and 380.8 ns, 387.3 ns (fast_hot) at 1.7 V; no figure at 3.6 V at slow_cold and fast_hot (pending) | `signoff sim ... nonoverlap --corner C` |
| illegal_moves, pd_moves_lost (own figures, not yet rows) | 0 | 0, 0 in every nonoverlap run that completed | same runs |
| ref_drift (tc_ppm) | 60 ppm/C | 3.91 at 1.7 V and 4.49 at 3.6 V (tt); 2.59 to 3.26 (slow_cold); 0.91 to 1.13 (fast_hot) | `signoff sim ... ref_drift --corner C` |
| VBG, VREF (ref_drift) | none | 1.0221 V, 0.40087 V | tt, 1.7 V, same run |
| ref_stability (pm_deg) | 45 deg | 70.5 (tt), 67.7 (slow_cold), 70.8 (fast_hot) | `signoff sim ... ref_loop --corner C` |
| ref_psrr (psrr_10k_db) | 40 dB, stretch | 74.0 (tt), 73.9 (slow_cold), 70.5 (fast_hot) | `signoff sim ... ref_psrr --corner C` |
| bias_startup, ref_startup | 1 | 1, 1 at every corner | `signoff sim ... startup --corner C` |
| active_current (i_active_ua) | 20 uA | 9.00 uA at tt and 3.6 V, worst of inputs below, between and above their trip points (12.8 uA at fast_hot) | `signoff sim ... supply_current --corner tt` and `--corner fast_hot` |
| pd_current (i_pd_na) | 50 nA, stretch | 13.8 nA at fast_hot (0.26 nA at tt) | same runs |
| step_immunity, step_immunity_5mv | 0 | 0 and 0 at tt (READY at 68 us) and at fast_hot; no figure at slow_cold, where the run outlasts its 20-minute budget (pending) | `signoff sim ... supply_step --corner C` |
| cold_start (t_ready_us), cold_start_outputs (st_wrong) | 200 us, 0 | 68.0 us, 0, in 27 minutes of CPU against the bench's 10 (pending) | the deck written by `signoff sim ... cold_start --corner tt`, run to its end outside signoff |
| wake, slow_ramp_wait, slow_ramp_codes and their own rows | see signoff/illas.toml | no figure: the transistor-level logic runs past the benches' budgets | pending |

The comparator's own bench (benches/comparator.sp, not yet a row) gave at tt and 2.6 V a trim
step of 1.515 mV, a DNL of 0.043 LSB, a span of -48.4 mV to +47.1 mV, a half-LSB shift of
0.72 mV and 1.91 uA for one comparator (scratch run of that bench).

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

One run, single-threaded ngspice, on this machine:

| Bench | Time | Note |
|---|---|---|
| cold_start | 27 min of CPU to its end (tt) | transistor-level logic, each clock edge split into ten ramps |
| system, system_vc1, cold_hold, wake | past their budgets | transistor-level logic |
| system_vc18, system_novddd | 10.8 min, 12.7 min (tt) | logic supply absent |
| system_wake_novddd | 1.9 min to its stop (tt) | d_cosim logic |
| cal_offset | 8.1 min (tt) | d_cosim logic; 60 runs in CI would take about 8 hours of CPU, so CI gives it 1 minute a run |
| supply_step | 12.2 min (tt), 12.3 min (fast_hot), over 20 min (slow_cold) | d_cosim logic |
| supply_current | 8.4 min (tt), 10.7 min (fast_hot) | d_cosim logic, at 3.6 V |
| nonoverlap | 10.1 min (tt, both rails at once), 17.4 min (slow_cold) | block bench |
| startup | 1.1 min | block bench |
| ref_drift, ref_psrr, ref_loop | under 15 s | block benches |

The whole of CI does not finish within 30 minutes on 8 cores. `.ci/run` on a clean clone of
commit ab83933 took 56 minutes (the spec check 3,339 s) and ended in SIGNOFF OPEN, with
ref_drift, ref_stability, bias_startup, ref_startup, active_current, step_immunity_5mv,
function_precharged_1v8 and function_no_logic_supply met, and every other row pending. The transistor-level logic costs
100 to 200 time points of about 80 ms at every clock edge, and every move of the driver about
1,700 time points.
