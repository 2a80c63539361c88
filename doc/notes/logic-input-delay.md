# Logic input delay in the benches

## Failure

The wake bench at fast_hot was voided at 272 us by d_cosim (CI run of e864bd6), after "XSPICE
time is behind vtime" and "time reversal (0.000272003697->0.0002720036141) in Icarus Shim VPI".
Icarus cannot step back, so the sequence that d_cosim uses when a logic output changes inside an analog step must
never end before the time that Icarus has reached:

1. An input bridge sees the clock cross VDDD/2 at an accepted analog point and schedules the
   input event its delay later, 1 ns by default.
2. The next analog step runs past that event, and only then does Icarus run up to the step's end.
   The logic has no cell delays, so the outputs change at the input event itself.
3. An output more than 1 ns (the d_cosim delay) before the step's end makes d_cosim cut the step
   back to the output time plus a third of its delay, 0.33 ns.
4. If ngspice rejects that shortened step, it retries a shorter one, an eighth of it after a
   failed Newton iteration. That retry ends before the input event whenever the event lies more
   than 47 ps after the last accepted point.

The times in the message fit this sequence: a clock input at 272.003697 us, a step cut to end
0.33 ns later, and a retry of an eighth of that step from an accepted point at 272.003555 us,
which ends at 272.003614 us.

## Fix

The input bridges (logic_in and clock_in in the benches' logic wrapper) now have a 1 ps delay.
An input event then lies 1 ps after the accepted point that produced it, so a retry of the cut
step stays ahead of Icarus unless ngspice shrinks it below 1 ps. The logic's inputs come 1 ns
earlier than before, and the level shifters in front of them are simulated at transistor level,
so no bench loses a delay that the circuit has.

With the change the same fast_hot deck (scratch run, logic and cells of e864bd6) ran to its end
without either message, in 625 s of CPU (23918 points accepted and 5069 rejected, against 23943
and 5110 in the CI run), and gave a wake of 16.0 us with no wrong output. The warning "output scheduled with impossible delay" at 1 ns is
the logic's reset state leaving d_cosim on the first step. It is printed in every corner, before
and after the change, and does not move time.
