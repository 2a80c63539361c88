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
| function_typ (system.errors) | 0 | no figure: the run stops at about 0.12 ms with "timestep too small" in the bandgap's npn13G2 while the rail comes up from rest | scratch run of benches/system.sp at tt, options as in signoff/illas.toml (pending) |
| offset_cal, offset_raw (cal_offset) | 2.5 mV, 48 mV | no figure: one run takes more than 10 minutes at tt | scratch run of benches/cal_offset.sp (pending) |
| nonoverlap_min, nonoverlap_max | 200 ns to 1000 ns | 449.9 ns, 456.9 ns at 1.7 V; 445.2 ns, 449.0 ns at 3.6 V | the unfinished CI run of commit a39be8f |
| illegal_moves, pd_moves_lost (own figures, not yet rows) | 0 | 0, 0 at both rails | same run |
| ref_drift (tc_ppm) | 60 ppm/C | 3.95 at 1.7 V, 4.54 at 3.6 V; 1.11 and 0.89 at fast_hot | tt: the unfinished CI run of commit a39be8f; fast_hot: `signoff sim ... ref_drift --corner fast_hot --at vdd=1.7` and `--at vdd=3.6` |
| VBG, VREF (ref_drift) | none | 1.022 V, 0.4007 V | tt, the same CI run |
| ref_stability (pm_deg) | 45 deg | 72.0 deg, slow_cold | `signoff sim ... ref_loop --corner slow_cold` |
| ref_psrr (psrr_10k_db) | 40 dB, stretch | 71.5 dB, fast_hot | `signoff sim ... ref_psrr --corner fast_hot` |
| bias_startup, ref_startup | 1 | 1, 1 | `signoff sim ... startup --corner tt` |
| active_current (i_active_ua) | 20 uA | 8.97 uA at 3.6 V, worst of inputs below, between and above their trip points | the unfinished CI run of commit a39be8f |
| pd_current (i_pd_na) | 50 nA, stretch | 13.3 nA at fast_hot (0.49 nA at tt, 3.6 V) | same run |
| cold_start (t_ready_us), cold_start_outputs (st_wrong) | 200 us, 0 | 68.0 us, 0, in 27 minutes of CPU against the bench's 10 (pending) | the deck written by `signoff sim ... cold_start --corner tt`, run to its end outside signoff |
| step_immunity, wake and the own rows | see signoff/illas.toml | no figure yet | pending |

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

One run at tt, single-threaded ngspice, on this machine:

| Bench | Time | Note |
|---|---|---|
| system | about 10 min to the stop at 0.12 ms | transistor-level logic |
| cal_offset | more than 10 min, stopped | d_cosim logic; 60 runs in CI, so the bench has a 4-minute budget and fails |
| supply_current | 6.0 min | d_cosim logic, at 3.6 V |
| nonoverlap, ref_drift, ref_psrr, ref_loop, startup | see doc/notes | block benches |

The whole of CI has not yet finished within 30 minutes on 8 cores. The cause is the cost of the
transistor-level logic and of `trtol=1`, which the bandgap start-up needs (doc/notes).
