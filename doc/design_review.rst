Design review
=============

The plan was reviewed before any design work by reviewers who worked concrete cases through it
by hand. Their findings and the fix for each are kept below, with the bench or run that covers
it. A second reading of the plan against the specification found six more cases, listed after
the first table. The first circuit was then reviewed from its cells, benches and runs, and the
changes to the plan that followed were reviewed once more; both lists close the document. A
cover names only a run that completed. Where a cover is not yet built or has not completed, the
row says so and the item stands in ``signoff/pending``.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In SP at a 1.73 V rail, S3, P1B and P2T sit at half the rail with 0.87 V of gate drive and
       as much body bias, so at slow_cold they nearly turn off and a 30 mA load collapses the
       rail.
     - serious
     - The bench bank builds these three switches with the body tied to the source. The
       datasheet will state the load current each corner supports. A boosted gate drive is the
       first extension.
     - ``system`` counts a rail outside 1.7 V to 3.6 V. With a 4 mA load ``system_vc18`` took the
       rail to 1.65 V at the bottom of SP, about 30 Ω through the mid-rail switches at tt, so the
       system decks load the scaled bank with 0.75 mA. The switch on-resistance bench and the
       model's 30 mA bank run are not built yet (pending).
   * - R2
     - npn13G2 gives a bandgap near 1.09 V rather than 1.2 V, so VBG/3 would move the rail
       window to 1.6 V to 3.2 V.
     - serious
     - VREF is set near 0.40 V by a divider ratio taken from the simulated VBG.
     - ``ref_drift`` prints ``vbg_v`` and ``vref_v``. ``system_novddd`` and ``system_vc18`` check
       each move against its cell-voltage threshold. ``system`` has not completed a run.
   * - R3
     - After each move the comparator that tripped sees the 1.75 V rail step only 8 mV beyond
       its new threshold, and a flip reverses the move.
     - serious
     - The driver ignores A and B for about 10 us after every making edge.
     - ``supply_step`` at 20 mV (locked row) and at 5 mV (own row ``step_immunity_5mv``).
       ``nonoverlap`` checks that a glitch inside the blanking window is ignored. The ``system``
       runs at an I·ESR of 35 mV belong to the corner work.
   * - R4
     - A trim current from the pair's own bias scales as ΔI/gm ∝ T, so a code found at 27 °C
       leaves 3.9 mV at 85 °C.
     - serious
     - The DAC unit current is VREF across rppd, matched to the bias resistor.
     - The cross-temperature variant of ``cal_offset`` belongs to the corner work (pending).
   * - R5
     - RST_N follows VDDD, so on a slow harvester ramp the search can run at a 1.3 V to 1.5 V
       rail and keep wrong codes.
     - serious
     - RAIL_OK and BIAS_OK form ANALOG_OK, which the logic waits for.
     - ``cold_hold`` holds the rail at 1.5 V for 1 ms, then compares the codes with a second
       search after a host reset (own rows ``slow_ramp_wait`` and ``slow_ramp_codes``), met at
       tt in CI once the DAC cells took the non-quasi-static model (note on the trim DAC cells
       at start-up).
   * - R6
     - A start into a charged bank, or A low with B high, forced AS until READY, so the rail
       could reach 7.2 V. HOLD froze the bank for good without CLK or VDDD.
     - fatal
     - Illegal decisions keep the state. The driver makes no switch group before its first
       decision, which it takes from the untrimmed comparators once BIAS_OK, RAIL_OK, VREF_OK
       and its settle timer hold. The up-shifters give HOLD, SHORT and PD low when VDDD is
       absent.
     - ``nonoverlap`` (own row ``illegal_decision``). ``system_vc18`` and ``system_novddd`` ran
       to their ends with 0 errors before the bench bank and the driver changed; since then
       ``system_novddd`` stops in its last move and ``system_vc18`` has not run. ``system_vc1``
       has not completed a run (pending).
   * - R7
     - PD during the search, or RST_N during PD, then a wake: READY rose after 24 clocks with a
       half-searched code.
     - serious
     - A trim-valid flag is set only by a complete search, and a wake with it clear runs the
       whole start.
     - The Icarus cases that raise PD at each clock of the start belong to the logic bench
       (pending).
   * - R8
     - A sign-only 6-bit search truncates and leaves up to 1.52 mV, which took the budget to
       2.70 mV.
     - serious
     - A half-LSB cell in the DAC turns truncation into rounding, and the budget is 1.94 mV.
     - The injected-offset sweep across code boundaries is in pending until the calibration
       bench is built.
   * - R9
     - A restoring inverter on a clamped node conducts from both sides at a 3.6 V rail, about
       25 uA.
     - serious
     - The restoring stage is a cross-coupled up-shifter with no static current.
     - ``supply_current`` with the inputs below, between and above their trip points.
   * - R10
     - The DAC gate lines slew from a 0.25 uA reference in about 60 us, longer than the wake.
     - serious
     - The DAC reference current rises tenfold while FAST is set.
     - ``cold_start`` met at tt and fast_hot and ``wake`` at fast_hot in CI; the other corners
       did not finish within their budgets (pending). The 10 ms power-down case with a forced offset belongs
       to the corner work.
   * - R11
     - 20 samples at three corners with transistor-level logic would take about 72 minutes on
       8 cores.
     - serious
     - Every bench runs the logic's mapped gate netlist in Icarus through d_cosim (see F9), and
       the logic's cycle counts were cut to 51 clocks.
     - The run time of every bench is recorded in the README.
   * - R12
     - The dead time at fast_hot on a discharge move and at slow_cold on a charge move lies near
       both edges of the window.
     - minor
     - The non-overlap rows run at both ends of the rail at every corner.
     - ``nonoverlap`` at 1.7 V and 3.6 V (locked rows).
   * - R13
     - A bank at rest with the monitor unpowered has every gate at 0 V, so only the bottom cell
       charges and the first move browns the rail out.
     - serious
     - Weak power-on pulls hold every switch off until a rail detector trips, and the line
       drivers make no group before the first decision, so the cells stay balanced. Pulls toward
       AS, as first planned, formed AS at a 1.0 V rail from 1.8 V cells before any decision. The
       harvester must now carry the rail to RAIL_OK on the rail capacitor, so a bank with no
       charging current does not start the monitor.
     - ``system_novddd`` starts from rest with the monitor unpowered (``system`` has not completed
       a run). ``nonoverlap`` checks that every switch stays off from a 1 V rail to the first
       decision and that AS holds after it (own row ``poweron_off``).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Without VDDD the up-shifters give FAST low, so the driver could follow the comparators
       before the filtered VREF has settled, and move the bank to AP.
     - VREF_OK, a check in the bandgap of VREF against 98 % of its divider tap, holds the
       driver's settle timer, and REF_FAST keeps the filter bypassed until the timer has run,
       whatever FAST and VDDD do.
     - ``system_novddd``, ``system_vc18``. The wake with VDDD lost during power-down
       (``system_wake_novddd``) showed that PD then stays high in the rail domain, because the
       LOGIC_OFF detector runs on the bias current, so the monitor does not wake at all. A
       logic-supply detector that works in power-down is not built yet (pending).
   * - 2
     - Cleared trim codes would put each comparator at one end of its ±48 mV span.
     - Each DAC inverts its MSB, so all-low inputs give mid-scale. The up-shifters are cleared
       to low by the bias block's LOGIC_OFF detector when VDDD is absent.
     - ``system_novddd``
   * - 3
     - PD raised during a dead time froze the driver before the making group turned on.
     - PD blocks new moves at once, while PD_A, which turns the bias and delay cells off, waits
       until both groups have made.
     - ``nonoverlap`` (``pd_moves_lost``)
   * - 4
     - A bank frozen in power-down keeps charging past 3.6 V, or discharges below 1.7 V.
     - The datasheet states the longest permitted power-down as a function of rail voltage,
       bank capacitance and net current.
     - The datasheet is not built yet (pending).
   * - 5
     - A supply-step bench that drives the taps hides coupling into the high-impedance divider.
     - ``supply_step`` drives BOT through 0.5 Ω and leaves the divider and the taps undriven.
     - ``supply_step``
   * - 6
     - No bench checks a retained trim at the opposite end of the temperature range.
     - The offset budget gets a temperature term, and ``cal_offset`` reloads each code at the
       other temperature.
     - Corner work (pending).

Findings of the first-circuit review
------------------------------------

In the two tables below, CI is ``.ci/run`` on a clean clone of commit f6d9237 (signoff run on
both configurations), as in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - At the bottom of SP the mid-rail switches get half the rail as gate drive, so 800 um of
       HV NMOS measured about 30 Ω at slow_cold and the rail held 1.7 V only below 1.8 mA.
     - fatal at 30 mA
     - Boosted gate drive of S3, P1B and the NMOS half of P2T from a charge pump (VBST).
     - Not built yet (``boost`` in pending).
   * - F2
     - LOGIC_OFF came from a bias copy that power-down turns off, so VDDD lost in power-down left
       PD latched in the rail domain and the bank frozen.
     - fatal
     - A logic-supply detector that needs no bias.
     - ``startup`` (own row ``logic_supply_loss``) at every corner in CI. ``system_wake_novddd``
       at tt in CI: 0 errors, ANALOG_OK in the rail domain 25.0 us after VDDD was lost.
   * - F3
     - The trim span reached +47.1 mV at tt and +45.9 mV at slow_cold, and the raw offset was
       computed from the design step.
     - serious
     - A larger DAC step, and the raw offset from the step measured in each sample.
     - ``comparator`` (own rows ``trim_span_pos`` and ``trim_span_neg``) at every corner in CI,
       50.78 mV at least (slow_cold). ``cal_offset`` prints the raw offset from the step
       measured in each sample; with mismatch those steps spread from 1.360 mV to 2.160 mV,
       so the span of the smallest is 42.8 mV (own pending row ``trim_step_spread``).
   * - F4
     - At code 8 with 5 mV of overdrive the falling rail step gave a 0.5 us false output, as the
       bias lines dipped while the DAC current held.
     - serious
     - Bias lines that hold through a 2 us edge.
     - Not yet run (supply_step with forced end codes belongs to the corner work).
   * - F5
     - The calibration bench took 8.1 min a sample and could not give its rows in CI.
     - serious
     - A calibration bench without the driver, bank or gate loads.
     - ``cal_offset`` in CI: 20 of 20 samples at tt and fast_hot and 15 of 20 at slow_cold gave
       figures, worst 1.396 mV, 147 s to 174 s a run on average; the five slow_cold samples
       never raised READY, as RAIL_OK stays low at 1.7 V where VBG is highest (pending).
   * - F6
     - nonoverlap printed four flags with no row, and supply_current gave currents without
       checking READY or the end of the run.
     - serious
     - Own rows for the four flags. supply_current prints no figure unless READY rose and held
       and the run completed.
     - The four rows of ``nonoverlap``, met in all six CI runs. ``supply_current`` at tt and
       fast_hot in CI.
   * - F7
     - With no switch closed before the first decision, a charged bank with the harvester dark
       never starts the monitor.
     - serious
     - Accepted. A start needs harvester current, and the documents say so.
     - ``system_dark`` at tt (own rows ``dark_bank_switches`` and ``dark_bank_stress``).
   * - F8
     - The review table named runs that never completed as covers.
     - serious
     - A cover names only a completed run.
     - This table.
   * - F9
     - The logic on the kit's transistor-level cells cost about 12 s a clock cycle and stalled
       Newton at clock edges.
     - serious
     - The mapped gate netlist in Icarus through d_cosim in every bench.
     - Every bench uses benches/logic.inc. ``function_typ`` met in CI with 0 errors (776 s of
       CPU), with the 150 ns step limit, the comparator's latch capacitors and KLU (note on a
       comparator decision inside one long step).
   * - F10
     - The scaled bank's rail capacitor shares charge at every move, which leaves the bottom cell
       55 mV to 141 mV from the threshold that it crossed, so the system run never shows the
       margin right after a move.
     - serious
     - Stated beside the system bench. The post-move margin is judged by supply_step at 5 mV.
     - ``supply_step`` at 5 mV (own row ``step_immunity_5mv``) at tt in CI.
   * - F11
     - Each driver move cost about 1,800 time points, and looser tolerances stopped the runs.
     - serious for CI time
     - Moves that converge at the default truncation tolerance, and fewer devices.
     - Not met. The timers and delays lost their snaps, but a move still costs about 1,700
       points, the whole-monitor decks still need ``chgtol=1e-16``, and a comparator decision
       needs a step limit of 150 ns or 75 ns, and even then the system run at tt reached its
       end only with KLU (notes on the driver's convergence and on a comparator decision
       inside one long step, own pending row ``system_step_limit``, README run times).
   * - F12
     - Cells at 1.2 V: the first decision came from comparators already shorted by the logic,
       making AS; the rail reached 4.4 V before READY.
     - fatal
     - HOLD waits for the synchronised ANALOG_OK; SHORT follows a clock later.
     - ``start_charged``, signoff sim.
   * - F13
     - PD during the blanking froze its ramp between the detector's thresholds: 2.9 uA in
       power-down at fast_hot.
     - minor
     - The detector's foot opens, and det is pulled high, while the bias is off.
     - ``pd_after_move``, CI run of 10b8d0f.

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 26 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - In AP a P1B gate at VBST would put 4.5 V to 4.8 V across its oxide.
     - fatal
     - P1B's line gives VBST in SP and VDD in AP.
     - Not built yet (boost).
   * - A2
     - A pump only adds charge, so after AS to SP the mid-rail gates would see 3.7 V to 4.0 V.
     - serious
     - Reservoir tied to VDD and clamped at VDD + 1.3 V.
     - Not built yet (boost).
   * - A3
     - 30 mA at the bottom of SP at slow_cold leaves 1.697 V before any dead time.
     - serious
     - 30 mA is reported as the rail's minimum, and the datasheet states the load each corner
       supports.
     - Not built yet (heavy_load, datasheet).
   * - A4
     - On a wake the mid-rail gates start at VDD and READY rises before the pump has recovered.
     - serious
     - The reservoir keeps its charge in power-down, and VBST_OK joins ANALOG_OK.
     - Not built yet (boost).
   * - A5
     - The measured run times contradicted the CPU table, and 60 calibration runs alone exceeded
       CI.
     - serious
     - Calibration bench without the driver, bank or pump, and every bench timed at tt and
       slow_cold.
     - The README's run-time table, from the CI run. CI took 51 minutes on 8 cores and does
       not fit 30 minutes yet.
