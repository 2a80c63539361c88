nonoverlap: driver dead times on the bench bank, with the real bias and bandgap
.include benches/bank.inc
.param rail = {vdd}
.csparam rail = {vdd}

* rail ramp from zero, cells empty at the start
* the held rail recharges the cells to their new share at every move, so it feeds the bank
* through 20 ohm to keep that current to tens of milliamperes
vrail vdd 0 pwl(0 0 20u {vdd})
rbank vdd bank_top 20
xbank bank_top 0 bot g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b bank
+ ccell=10n esr=0.5 rleak=2meg vc0=0

* the small stack nodes of the gates drift under the default charge tolerance and stop the run
.option chgtol=1e-16
* the step argument of tran (40 ns) also limits the step, because the bias and bandgap start-ups
* and wakes stop the run without it

* bias and reference
xbias vdd 0 pd_a vbg vbp vbpc vbn vbnc bias_ok rail_ok vddd logic_off bias
xbandgap vdd 0 pd_a ref_fast vbp vbpc vbn vbnc vbg vref vref_ok bandgap
vddd vddd_s 0 1.2
rddd vddd_s vddd 1k

* comparator decisions and logic controls through 1k, 10 ns edges
* one plain move at 68 us, then moves with pd raised 210 ns after the decision at 92, 124.5,
* 150.5 and 176.5 us; each pd is held past the making edge, and the next move waits out the wake
va a_s 0 pwl(0 0
+ 68u 0 68.01u {vdd} 71u {vdd} 71.01u 0 73u 0 73.01u {vdd}
+ 85u {vdd} 85.01u 0 92u 0 92.01u {vdd}
+ 118u {vdd} 118.01u 0 124u 0 124.01u {vdd}
+ 150.5u {vdd} 150.51u 0
+ 176.5u 0 176.51u {vdd})
vb b_s 0 pwl(0 0
+ 85.5u 0 85.51u {vdd}
+ 124.5u {vdd} 124.51u 0)
vhold hold_s 0 pwl(0 0 84u 0 84.01u {vdd} 87u {vdd} 87.01u 0)
vpd pd_s 0 pwl(0 0
+ 92.21u 0 92.22u {vdd} 94u {vdd} 94.01u 0
+ 124.71u 0 124.72u {vdd} 126.5u {vdd} 126.51u 0
+ 150.71u 0 150.72u {vdd} 152.5u {vdd} 152.51u 0
+ 176.71u 0 176.72u {vdd} 178.5u {vdd} 178.51u 0)
vfast fast_s 0 0
ra a_s a 1k
rb b_s b 1k
rhold hold_s hold 1k
rpd pd_s pd 1k
rfast fast_s fast 1k

xdrv a b hold pd fast bias_ok rail_ok vref_ok vdd 0 vbp vbpc vbn vbnc
+ g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b sl sh pd_a ref_fast analog_ok driver

* next stages and estimated wires
xdn_ok analog_ok analog_ok_d vddd vdd 0 lvldn
cw_s1 g_s1 0 200f
cw_s2 g_s2 0 200f
cw_s3 g_s3 0 200f
cw_p1t g_p1t 0 200f
cw_p1b g_p1b 0 200f
cw_p2t g_p2t 0 200f
cw_p2b g_p2b 0 200f
cw_p3t g_p3t 0 200f
cw_p3b g_p3b 0 200f
cw_sl sl 0 50f
cw_sh sh 0 50f
cw_pd_a pd_a 0 60f
cw_ref_fast ref_fast 0 40f
cw_analog_ok analog_ok 0 30f

.control
save xbank.n_a xbank.n_b xbank.n_c xbank.n_d xbank.n_e bot bank_top
save vdd g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b sl sh pd pd_a analog_ok ref_fast xdrv.run
tran 40n 182u
rusage all

let failed = 0
let last = length(time) - 1
if time[last] lt 181.9e-6
  let failed = failed + 1
end

let half = rail/2
let tenth = rail/10
let nearly = rail*0.9
let overlaps = 0

* drive of each switch, high when the switch is on
let d_s1 = v(vdd) - v(g_s1)
let d_s2 = v(g_s2)
let d_s3 = v(g_s3)
let d_p1t = v(vdd) - v(g_p1t)
let d_p1b = v(g_p1b)
let d_p2t = v(vdd) - v(g_p2t)
let d_p2b = v(g_p2b)
let d_p3t = v(vdd) - v(g_p3t)
let d_p3b = v(g_p3b)
set drives = ( d_s1 d_s2 d_s3 d_p1t d_p1b d_p2t d_p2b d_p3t d_p3b )

* every switch off from a 1 V rail to the first decision, then all-series to the first move
let rail_up = -1
meas tran rail_up when v(vdd)=1 rise=1
if rail_up lt 0
  let failed = failed + 1
end
let decided = -1
meas tran decided when v(xdrv.run)=$&half rise=1
if decided lt 0 or decided gt 66.9e-6
  let failed = failed + 1
  let decided = 66.9e-6
end
let series_from = decided + 1e-6
let share_s1 = d_s1 / (v(vdd) + 1e-3)
let share_s2 = d_s2 / (v(vdd) + 1e-3)
let share_s3 = d_s3 / (v(vdd) + 1e-3)
let share_p1t = d_p1t / (v(vdd) + 1e-3)
let share_p1b = d_p1b / (v(vdd) + 1e-3)
let share_p2t = d_p2t / (v(vdd) + 1e-3)
let share_p2b = d_p2b / (v(vdd) + 1e-3)
let share_p3t = d_p3t / (v(vdd) + 1e-3)
let share_p3b = d_p3b / (v(vdd) + 1e-3)
let poweron_as = 1
foreach g share_s1 share_s2 share_s3
  meas tran highest max $g from=$&rail_up to=$&decided
  if highest gt 0.2
    let poweron_as = 0
  end
  meas tran lowest min $g from=$&series_from to=67.9u
  if lowest lt 0.8
    let poweron_as = 0
  end
end
* the first making edge kicks the parallel gates through the switches' overlap capacitance,
* so within 1 us of it they are only held below half the rail
foreach g share_p1t share_p1b share_p2t share_p2b share_p3t share_p3b
  meas tran highest max $g from=$&rail_up to=$&decided
  if highest gt 0.2
    let poweron_as = 0
  end
  meas tran highest max $g from=$&decided to=$&series_from
  if highest gt 0.5
    let poweron_as = 0
  end
  meas tran highest max $g from=$&series_from to=67.9u
  if highest gt 0.2
    let poweron_as = 0
  end
end

* analog_ok before each move, and the reference bypass until it first rises
foreach start 67.9e-6 91.9e-6 117.9e-6 150.4e-6 176.4e-6
  meas tran ok_now find v(analog_ok) at=$start
  if ok_now lt half
    let failed = failed + 1
  end
end
let ok_at = -1
meas tran ok_at when v(analog_ok)=$&half rise=1
if ok_at lt 0 or ok_at gt 67.9e-6
  let failed = failed + 1
else
  let before = ok_at - 0.2e-6
  let after = ok_at + 0.2e-6
  meas tran fast_before find v(ref_fast) at=$&before
  meas tran fast_after find v(ref_fast) at=$&after
  if fast_before lt half or fast_after gt half
    let failed = failed + 1
  end
end

* every move, the last four with pd raised inside the dead time
let dead_lo = 1
let dead_hi = 0
let pd_moves_lost = 0
foreach move 68e-6 92e-6 124.5e-6 150.5e-6 176.5e-6
  if $move = 68e-6 or $move = 176.5e-6
    set breaking = ( d_s1 d_s2 )
    set making = ( d_p1t d_p1b d_p2t d_p2b )
  end
  if $move = 92e-6
    set breaking = ( d_s3 )
    set making = ( d_p3t d_p3b )
  end
  if $move = 124.5e-6
    set breaking = ( d_p3t d_p3b )
    set making = ( d_s3 )
  end
  if $move = 150.5e-6
    set breaking = ( d_p1t d_p1b d_p2t d_p2b )
    set making = ( d_s1 d_s2 )
  end
  let window = $move + 4e-6

  let brk_first = 1
  let brk_last = 0
  let brk_gone = 0
  foreach g $breaking
    meas tran floor min $g from=$move to=$&window
    if floor gt tenth
      let failed = failed + 1
    else
      meas tran edge when $g=$&half fall=1 td=$move
      meas tran gone when $g=$&tenth fall=1 td=$move
      let brk_first = min(brk_first, edge)
      let brk_last = max(brk_last, edge)
      let brk_gone = max(brk_gone, gone)
    end
  end

  let made = 1
  foreach g $making
    meas tran peak max $g from=$move to=$&window
    if peak lt nearly
      let made = 0
    end
  end
  if made = 0
    if $move lt 92e-6
      let failed = failed + 1
    else
      let pd_moves_lost = pd_moves_lost + 1
    end
  else
    let mak_first = 1
    let mak_last = 0
    let mak_start = 1
    foreach g $making
      meas tran edge when $g=$&half rise=1 td=$move
      meas tran start when $g=$&tenth rise=1 td=$move
      let mak_first = min(mak_first, edge)
      let mak_last = max(mak_last, edge)
      let mak_start = min(mak_start, start)
    end
    let dead_lo = min(dead_lo, mak_first - brk_last)
    let dead_hi = max(dead_hi, mak_last - brk_first)
    if mak_start lt brk_gone
      let overlaps = overlaps + 1
    end
  end

  if $move ge 92e-6
    meas tran pd_top max v(pd) from=$move to=$&window
    if pd_top lt half
      let failed = failed + 1
    else
      meas tran pd_edge when v(pd)=$&half rise=1 td=$move
      if pd_edge lt brk_last + 100e-9 or pd_edge gt brk_last + 300e-9
        let failed = failed + 1
      end
      if made = 1
        if pd_edge gt mak_first
          let failed = failed + 1
        end
        meas tran pd_a_top max v(pd_a) from=$move to=$&window
        if pd_a_top lt half
          let pd_moves_lost = pd_moves_lost + 1
        else
          meas tran pd_a_edge when v(pd_a)=$&half rise=1 td=$move
          if pd_a_edge lt mak_last
            let pd_moves_lost = pd_moves_lost + 1
          end
        end
      end
    end
  end
end
let dead_min_ns = dead_lo * 1e9
let dead_max_ns = dead_hi * 1e9

* decisions that must leave the bank where it is: a glitch on a while blanked, then a low
* with b high in series-parallel (applied under hold) and in all-parallel
let illegal_moves = 0
let blank_ignored = 1
foreach span 1 2 3
  if $span = 1
    let from = 70e-6
    let to = 84e-6
  end
  if $span = 2
    let from = 84e-6
    let to = 91.9e-6
  end
  if $span = 3
    let from = 117.9e-6
    let to = 123.9e-6
  end
  let moved = 0
  foreach g $drives
    meas tran top max $g from=$&from to=$&to
    meas tran bottom min $g from=$&from to=$&to
    if top - bottom gt half
      let moved = 1
    end
  end
  if $span = 1
    let blank_ignored = 1 - moved
  else
    let illegal_moves = illegal_moves + moved
  end
end

* state before each move and at the end, as inner + 2 outer from sl and sh
foreach at 67.9e-6 83.9e-6 91.9e-6 117.9e-6 123.9e-6 150.4e-6 176.4e-6 181.9e-6
  meas tran sl_now find v(sl) at=$at
  meas tran sh_now find v(sh) at=$at
  let state = (sl_now gt half) + 2 * (sh_now gt half)
  let expected = 1
  if $at = 67.9e-6 or $at = 176.4e-6
    let expected = 0
  end
  if $at = 117.9e-6 or $at = 123.9e-6
    let expected = 3
  end
  if state ne expected
    let failed = failed + 1
  end
end

* largest gate-source and gate-drain voltage of the nine switches
let gate_stress_v = 0
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_s1) - v(xbank.n_a))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_s1) - v(xbank.n_b))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_s2) - v(xbank.n_e))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_s2) - v(bot))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_s3) - v(xbank.n_d))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_s3) - v(xbank.n_c))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p1t) - v(bank_top))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p1t) - v(xbank.n_b))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p1b) - v(xbank.n_a))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p1b) - v(xbank.n_c))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p2t) - v(bot))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p2t) - v(xbank.n_d))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p2b) - v(xbank.n_e))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p2b))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p3t) - v(bank_top))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p3t) - v(xbank.n_d))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p3b) - v(xbank.n_c))))
let gate_stress_v = max(gate_stress_v, vecmax(abs(v(g_p3b))))

echo "nonoverlap: $&failed failed checks, $&overlaps overlaps"
if failed gt 0 or overlaps gt 0
  let dead_min_ns = 0
  let dead_max_ns = 1e6
  let illegal_moves = 99
  let pd_moves_lost = 99
  let blank_ignored = 0
  let poweron_as = 0
  let gate_stress_v = 99
end
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "illegal_moves = $&illegal_moves"
echo "pd_moves_lost = $&pd_moves_lost"
echo "blank_ignored = $&blank_ignored"
echo "poweron_as = $&poweron_as"
echo "gate_stress_v = $&gate_stress_v"
.endc
.end
