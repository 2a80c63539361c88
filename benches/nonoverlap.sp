nonoverlap: driver dead times on the bench bank, with the real bias and bandgap
.include benches/bank.inc
.param rail = {vdd}
.csparam rail = {vdd}

* rail ramp from zero, cells empty at the start
vrail vdd 0 pwl(0 0 20u {vdd})
xbank vdd 0 bot g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b bank
+ ccell=10n esr=0.5 rleak=2meg vc0=0

* bias and reference
xbias vdd 0 pd_a vbg vbp vbpc vbn vbnc bias_ok rail_ok vddd logic_off bias
xbandgap vdd 0 pd_a ref_fast vbp vbpc vbn vbnc vbg vref bandgap
vddd vddd_s 0 1.2
rddd vddd_s vddd 1k

* comparator decisions and logic controls through 1k, 10 ns edges
va a_s 0 pwl(0 0
+ 60u 0 60.01u {vdd} 63u {vdd} 63.01u 0 65u 0 65.01u {vdd}
+ 81u {vdd} 81.01u 0 90u 0 90.01u {vdd}
+ 105u {vdd} 105.01u 0 112u 0 112.01u {vdd}
+ 130u {vdd} 130.01u 0
+ 150u 0 150.01u {vdd}
+ 240u {vdd} 240.01u 0)
vb b_s 0 pwl(0 0
+ 81.5u 0 81.51u {vdd}
+ 112.5u {vdd} 112.51u 0
+ 180u 0 180.01u {vdd}
+ 210u {vdd} 210.01u 0)
vhold hold_s 0 pwl(0 0 80u 0 80.01u {vdd} 83u {vdd} 83.01u 0)
vpd pd_s 0 pwl(0 0
+ 150.25u 0 150.26u {vdd} 155u {vdd} 155.01u 0
+ 180.25u 0 180.26u {vdd} 185u {vdd} 185.01u 0
+ 210.25u 0 210.26u {vdd} 215u {vdd} 215.01u 0
+ 240.25u 0 240.26u {vdd} 245u {vdd} 245.01u 0)
vfast fast_s 0 0
ra a_s a 1k
rb b_s b 1k
rhold hold_s hold 1k
rpd pd_s pd 1k
rfast fast_s fast 1k

xdrv a b hold pd fast bias_ok rail_ok vdd 0 vbp vbpc vbn vbnc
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
save vdd g_s1 g_s2 g_s3 g_p1t g_p1b g_p2t g_p2b g_p3t g_p3b sl sh pd pd_a analog_ok ref_fast
tran 20n 250u

let half = rail/2
let tenth = rail/10
let nearly = rail*0.9
let failed = 0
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

* as formed during the ramp, from a 1 V rail to the first move
let rail_up = -1
meas tran rail_up when v(vdd)=1 rise=1
if rail_up < 0
  let failed = failed + 1
end
let ratio_s1 = d_s1 / (v(vdd) + 1e-3)
let ratio_s2 = d_s2 / (v(vdd) + 1e-3)
let ratio_s3 = d_s3 / (v(vdd) + 1e-3)
let ratio_p1t = d_p1t / (v(vdd) + 1e-3)
let ratio_p1b = d_p1b / (v(vdd) + 1e-3)
let ratio_p2t = d_p2t / (v(vdd) + 1e-3)
let ratio_p2b = d_p2b / (v(vdd) + 1e-3)
let ratio_p3t = d_p3t / (v(vdd) + 1e-3)
let ratio_p3b = d_p3b / (v(vdd) + 1e-3)
let poweron_as = 1
foreach g ratio_s1 ratio_s2 ratio_s3
  meas tran lowest min $g from=$&rail_up to=59.9u
  if lowest < 0.8
    let poweron_as = 0
  end
end
foreach g ratio_p1t ratio_p1b ratio_p2t ratio_p2b ratio_p3t ratio_p3b
  meas tran highest max $g from=$&rail_up to=59.9u
  if highest > 0.2
    let poweron_as = 0
  end
end

* analog_ok before each move, ref_fast bypass until it
foreach start 59.9e-6 179.9e-6 209.9e-6 239.9e-6
  meas tran ok_now find v(analog_ok) at=$start
  if ok_now < half
    let failed = failed + 1
  end
end
meas tran ok_at when v(analog_ok)=$&half rise=1
let before = ok_at - 0.2e-6
let after = ok_at + 0.2e-6
meas tran fast_before find v(ref_fast) at=$&before
meas tran fast_after find v(ref_fast) at=$&after
if fast_before < half or fast_after > half
  let failed = failed + 1
end

* every move, four with pd raised 250 ns after the decision
let dead_lo = 1
let dead_hi = 0
let pd_moves_lost = 0
foreach move 60e-6 90e-6 112.5e-6 130e-6 150e-6 180e-6 210e-6 240e-6
  if $move = 60e-6 or $move = 150e-6
    set breaking = ( d_s1 d_s2 )
    set making = ( d_p1t d_p1b d_p2t d_p2b )
  end
  if $move = 90e-6 or $move = 180e-6
    set breaking = ( d_s3 )
    set making = ( d_p3t d_p3b )
  end
  if $move = 112.5e-6 or $move = 210e-6
    set breaking = ( d_p3t d_p3b )
    set making = ( d_s3 )
  end
  if $move = 130e-6 or $move = 240e-6
    set breaking = ( d_p1t d_p1b d_p2t d_p2b )
    set making = ( d_s1 d_s2 )
  end
  let window = $move + 5e-6

  let brk_first = 1
  let brk_last = 0
  let brk_gone = 0
  foreach g $breaking
    let edge = -1
    meas tran edge when $g=$&half fall=1 td=$move
    let gone = -1
    meas tran gone when $g=$&tenth fall=1 td=$move
    if edge < 0 or gone < 0 or edge > window
      let failed = failed + 1
    end
    let brk_first = min(brk_first, edge)
    let brk_last = max(brk_last, edge)
    let brk_gone = max(brk_gone, gone)
  end

  let made = 1
  foreach g $making
    meas tran peak max $g from=$move to=$&window
    if peak < nearly
      let made = 0
    end
  end
  if made = 0
    if $move < 150e-6
      let failed = failed + 1
    else
      let pd_moves_lost = pd_moves_lost + 1
    end
  else
    let mak_first = 1
    let mak_last = 0
    let mak_start = 1
    foreach g $making
      let edge = -1
      meas tran edge when $g=$&half rise=1 td=$move
      let start = -1
      meas tran start when $g=$&tenth rise=1 td=$move
      let mak_first = min(mak_first, edge)
      let mak_last = max(mak_last, edge)
      let mak_start = min(mak_start, start)
    end
    let dead_lo = min(dead_lo, mak_first - brk_last)
    let dead_hi = max(dead_hi, mak_last - brk_first)
    if mak_start < brk_gone
      let overlaps = overlaps + 1
    end
    print mak_first-brk_last mak_last-brk_first
  end

  if $move >= 150e-6
    let pd_edge = -1
    meas tran pd_edge when v(pd)=$&half rise=1 td=$move
    if pd_edge < brk_last + 100e-9 or pd_edge > brk_last + 300e-9
      let failed = failed + 1
    end
    if made = 1
      let pd_a_edge = -1
      meas tran pd_a_edge when v(pd_a)=$&half rise=1 td=$move
      if pd_a_edge < mak_last
        let pd_moves_lost = pd_moves_lost + 1
      end
    end
  end
end
let dead_min_ns = dead_lo * 1e9
let dead_max_ns = dead_hi * 1e9

* decisions that must leave the bank where it is
let illegal_moves = 0
let blank_ignored = 1
foreach span 1 2 3
  if $span = 1
    let from = 62e-6
    let to = 78e-6
  end
  if $span = 2
    let from = 80e-6
    let to = 88e-6
  end
  if $span = 3
    let from = 104.9e-6
    let to = 112e-6
  end
  let moved = 0
  foreach g $drives
    meas tran top max $g from=$&from to=$&to
    meas tran bottom min $g from=$&from to=$&to
    if top - bottom > half
      let moved = 1
    end
  end
  if $span = 1
    let blank_ignored = 1 - moved
  else
    let illegal_moves = illegal_moves + moved
  end
end

* state after each move, sl and sh
foreach at 78e-6 104e-6 128e-6 148e-6 178e-6 208e-6 238e-6 249e-6
  meas tran sl_now find v(sl) at=$at
  meas tran sh_now find v(sh) at=$at
  let inner = sl_now > half
  let outer = sh_now > half
  if $at = 78e-6 or $at = 128e-6 or $at = 178e-6 or $at = 238e-6
    let expected = 1
  end
  if $at = 104e-6 or $at = 208e-6
    let expected = 3
  end
  if $at = 148e-6 or $at = 249e-6
    let expected = 0
  end
  if inner + outer * 2 <> expected
    let failed = failed + 1
  end
end

echo "nonoverlap: $&failed failed checks, $&overlaps overlaps"
if failed > 0 or overlaps > 0
  let dead_min_ns = 0
  let dead_max_ns = 1e6
  let illegal_moves = 99
  let pd_moves_lost = 99
  let blank_ignored = 0
  let poweron_as = 0
end
echo "dead_min_ns = $&dead_min_ns"
echo "dead_max_ns = $&dead_max_ns"
echo "illegal_moves = $&illegal_moves"
echo "pd_moves_lost = $&pd_moves_lost"
echo "blank_ignored = $&blank_ignored"
echo "poweron_as = $&poweron_as"
.endc
.end
