# The coarse gear's overshoot in the whole circuit

The coarse gear (charge-coarse-gear.md) slews a new state at about 1.5 to 1.8 mV/ns in the middle
of the window. In the whole circuit it overshoots the lock point by far more than the plan's
10 mV, and the overshoot sets how long a slot must be. The runs in the first three sections are
scratch runs of the whole-circuit decks with the gear joined (schematic). The gear is now in the
tree together with the changes in the last section.

## What the runs show

With the first cut of the sequencer's gears (`fine` high once both decisions had been seen after
en rose), cal at typ with 200 ns slots locked all four codes but gave 3.48 deg (schematic). In
code 46's slot vc ran from its preset at 1.5 mV/ns, crossed the lock point at about 383 ns, and
peaked at 477 mV at 400 ns. vdet - vref crossed zero only at 389.5 ns and peaked at +11.4 mV at
410 ns, so the detector's averaging lags vc by about 7 to 10 ns, and the loop as a whole by about
17 ns. The state overshot by about 16 mV. In relock and wake (code 18 at typ) the overshoot was
21 to 27 mV (peak 521 to 527 mV against a lock point near 500 mV).

The first decision unlike the one before ends the coarse steps, as intended, but by then both
decisions have been seen, so the sequencer raised `fine` at once and the overshoot came back at one
tracking step in eight, about 0.03 mV/ns. At the end of the slots vdet - vref still sat 7 to 9 mV
off at codes 46 and 82 (cal, typ), and in relock the state was still 20 mV off when the code
stepped, so relock took the whole window (349.97 ns at typ).

## First fix

In the coarse gear the sequencer counts decisions for `fine` only from the first turn on: it
clears its two flags once it has seen both decisions with coarse high, and raises `fine` when it has
seen both again. The overshoot then comes back at the tracking step on every decision, about
0.27 mV/ns (0.24 at slow_cold). The logic bench models the gear and checks that `fine` never rises
before both decisions after the first turn.

A state then takes the blank cycles, the slew, the loop delay and the overshoot's return before it
settles: about 110 ns after en at typ from a preset 14 mV off (wake, typ), and up to about 190 ns
at slow_cold, where code 82's state was still 9 mV from lock over the last 40 ns of a 200 ns slot
(cal, slow_cold, schematic). With code 18 held 300 ns before the step and the power-down, relock
at slow_cold took the whole window (the state was still returning when the code stepped, and the
next decisions walked it 8 mV up) and wake at slow_cold took 188.33 ns. relock gave 88.33 and
81.67 ns and wake 81.67 and 81.67 ns at typ and fast_hot.

## Longer slots, and relock still missed

With 270 ns cal slots every code locked at every corner (cal: 2.22, 6.51 and 13.33 deg at typ,
slow_cold and fast_hot, 9.47 mW at typ). With code 18 held 400 ns, relock took 141.67 ns at typ
and the whole window at slow_cold (85 ns at fast_hot), and wake took 81.67, 165 and 155 ns at typ, slow_cold and
fast_hot. At typ code 18 settled near 507 mV and code 50, the same state against the other
reference, near 497 mV, so the step moved the state 10 mV at the tracking step and it undershot to
495 mV. Each recovery then ran at one step in eight, so the phase took 140 ns to stay within
0.5 deg. At slow_cold the state wandered 3 mV peak to peak with a period near 200 ns after the
step, about 0.7 deg. The same benches without the gear gave relock 88.33, 71.67 and 91.67 ns in
the last CI run, so the gear was not taken, and the tree keeps the charge path and the sequencer
as they were.

Both runs show how much the relock figure depends on where the fine limit cycle stands when the
code steps, and that the two references of the step put their lock points 10 mV apart (the skew
by reference). The loop's delay of about 17 ns against the plan's 6 to 7 ns is the common cause:
it sets the coarse overshoot, and with one step in eight it stretches the fine limit cycle's
period to 100 to 200 ns.

The overshoot is the coarse slew times the loop delay, so a longer coarse pulse buys little: the
return at the tracking step takes about as long as the slew saves for presets under about 30 mV.
The coarse gear pays where the presets sit far off, as code 46 at fast_hot (87 mV), which locked
with it (cal, fast_hot, 200 ns slots: four codes of four, 12.64 deg). Shortening the loop delay
(the detector's averaging poles, the steering stage) would shorten every slot and the fine limit
cycle's period, and is the next step before the gear comes back.

## The gear in the tree

The delay turned out to sit mostly in the comparator's input capacitance, which the averaging
ladder cannot shed, and the fine gear's slow wander at slow_cold comes from the comparator's
hysteresis (loop-delay.md). Each attempt below kept the one before it (relock, wake and cal,
schematic, 270 ns cal slots, code 18 held to 400 ns):

| attempt | relock, ns (typ, slow_cold, fast_hot) | wake, ns | cal: codes locked, phase error, deg |
|---|---|---|---|
| the gear alone | 141.67, 349.97, 85 | 81.67, 165, 155 | 4, 4, 4; 2.22, 6.51, 13.33 |
| the detector's C1 and C2 at half their capacitance | 121.67, 349.97, 85 | 81.67, 81.67, 81.67 | 4, 4, 4; 2.23, 6.58, 13.08 |
| the linear clock drive (clock-drive-third-harmonic.md) | 85, 349.97, not run | not run | 4 at typ; 1.11 at typ |
| fine on the decision that completes the pair (loop-delay.md) | 78.33, 78.33, 105 | 78.33, 81.67, 81.67 | not run to the end |
| one step in four decisions while fine (charge-fine-steps.md), CI run at bb90a2c | 75, 349.97, stopped | 178.33, 341.67, 81.67 | 4, 4, 4; 0.75, 5.73, 10.75 |
| the comparator's latch tail on the clock switch alone (cmp-latch-resolution.md), scratch runs | 45, 68.33, 45 | 81.67, 168.33, 81.67 (no maximum step) | not run |
| CI run at a120ea9 (its wake bench with pulse sources that set no breakpoints, time-step.md) | 45, 68.33, 45 | 81.67, 81.67, 315 | 4, 4, 4; 0.76, 5.43, 10.12 |
| CI run at 19c513c (the same circuit, wake without those sources) | 45, 68.33, 45 | 81.67, 168.33, 81.67 | 4, 4, 4; 0.76, 5.43, 10.12 |

The last row is the CI run in the README. Where a run was stopped, no figure is given. With the half capacitors the string and the detector
settle sooner after a wake, and wake met at every corner. The linear drive took the spread of the skew by
reference from 2.0 to 2.8 deg to 0.4 to 0.5 deg (det), so a 90-degree step moves the state less,
and it brought the phase error at typ under its limit. At fast_hot the fourth attempt's relock ended its
tracking stretch 2.7 mV under the lock point, and one step in eight took 80 ns to bring it back,
so the fine gear now steps on one decision in four.

