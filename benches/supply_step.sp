supply_step: rail steps 1.75 V to 3.5 V and back with each input held beyond its trip point
.param t_reset=5u t_slow=0 t_again=1
.include cells/illas_analog.spice
.include benches/bank.inc
.include benches/host.inc
.include benches/monitor_body.inc

* calibration at the corner's rail, then eight holds of the bottom cell, each with a rail step
* up and back: comparator L below and above its trip point by 20 mV and 5 mV at its input,
* then comparator H the same way. The divider stays connected and the taps are not driven.
* Each level is approached from the side that selects the tap under test.
vbot bot_s 0 pwl(0 {0.95*vdd/4} 210u {0.95*vdd/4} 211u 0.8396 280u 0.8396 281u 0.8727
+ 350u 0.8727 351u 0.9096 420u 0.9096 421u 0.8771 490u 0.8771 491u 1.6791 560u 1.6791
+ 561u 1.7454 630u 1.7454 631u 1.8191 700u 1.8191 701u 1.7542)
vrail rail_s 0 pwl(0 0 10u {vdd} 200u {vdd} 202u 1.75 230u 1.75 232u 3.5 255u 3.5 257u 1.75
+ 300u 1.75 302u 3.5 325u 3.5 327u 1.75 370u 1.75 372u 3.5 395u 3.5 397u 1.75 440u 1.75
+ 442u 3.5 465u 3.5 467u 1.75 510u 1.75 512u 3.5 535u 3.5 537u 1.75 580u 1.75 582u 3.5
+ 605u 3.5 607u 1.75 650u 1.75 652u 3.5 675u 3.5 677u 1.75 720u 1.75 722u 3.5 745u 3.5
+ 747u 1.75)
vpd pd_s 0 0

* 75 ns rather than the 150 ns of the other monitor decks: at slow_cold a 150 ns limit stopped
* at 368.7 us at a comparator decision
.control
save vdd ready vddd xdut.a xdut.b
tran 100n 770u 0 75n
rusage all

* the run must reach its end and the logic must have raised READY, or no figure is printed
let complete = time[length(time)-1] gt 769.9u
let half = 0.5*v(vddd)[length(v(vddd))-1]
let t_ready = -1
meas tran t_ready when v(ready)=$&half rise=1
let cal_late = (t_ready lt 0) + (t_ready gt 200u)

* decisions as 0 or 1 against half the rail, and their changes between samples
let n = length(time)
let a_bit = v(xdut.a) gt 0.5*v(vdd)
let b_bit = v(xdut.b) gt 0.5*v(vdd)
let a_change = abs(a_bit[1,n-1] - a_bit[0,n-2])
let b_change = abs(b_bit[1,n-1] - b_bit[0,n-2])
let t_late = time[1,n-1]

* windows from 1 us before each step up to the next level change
let window_20 = 0*t_late
let window_5 = 0*t_late
foreach start 229u 369u 509u 649u
  let window_20 = window_20 + (t_late gt $start)*(t_late lt $start + 50u)
end
foreach start 299u 439u 579u 719u
  let window_5 = window_5 + (t_late gt $start)*(t_late lt $start + 50u)
end
let m = length(t_late)
let false_transitions = mean((a_change + b_change)*window_20)*m
let false_transitions_5mv = mean((a_change + b_change)*window_5)*m

* each hold must also show the decisions it was set up for, at both ends of its window,
* so that a comparator stuck on one side counts as failed
compose starts values 229e-6 299e-6 369e-6 439e-6 509e-6 579e-6 649e-6 719e-6
compose a_wanted values 0 0 1 1 1 1 1 1
compose b_wanted values 0 0 0 0 0 0 1 1
compose twenty values 1 0 1 0 1 0 1 0
let wrong_20 = 0
let wrong_5 = 0
let k = 0
while k lt 8
  let j = 0
  while j lt 2
    let probe = starts[k] + 49u*j
    let a_now = -1
    let b_now = -1
    let rail_now = -1
    meas tran a_now find v(xdut.a) at=$&probe
    meas tran b_now find v(xdut.b) at=$&probe
    meas tran rail_now find v(vdd) at=$&probe
    let wrong = (rail_now lt 1) + ((a_now gt 0.5*rail_now) ne a_wanted[k]) + ((b_now gt 0.5*rail_now) ne b_wanted[k])
    let wrong_20 = wrong_20 + wrong*twenty[k]
    let wrong_5 = wrong_5 + wrong*(1 - twenty[k])
    let j = j + 1
  end
  let k = k + 1
end
let false_transitions = false_transitions + wrong_20
let false_transitions_5mv = false_transitions_5mv + wrong_5

if complete and (cal_late eq 0)
  print false_transitions false_transitions_5mv wrong_20 wrong_5 t_ready
else
  echo supply_step: run incomplete or READY missing, no figures
  print complete t_ready
end
.endc
.end
