# Acquisition from the presets is too slow for the slots

This note keeps the attempts at the whole-circuit rows (function_typ, function, phase_err,
phase_err_mismatch, relock, wake) with the full-swing detector and the tracking steps. Every
figure is from the schematic.

## What the runs show

With the tracking steps the limit cycle is small: 0.23 deg peak to peak at typ and 0.55 deg at
fast_hot over the last 40 ns of the relock bench (CI run). Acquisition is what fails. The loop
steps on every decision until it turns round, 0.45 mV of vc in 1.67 ns, so it slews about
0.27 mV/ns, or about 0.06 deg/ns at the steering slope near mid window. The presets from the
steering equation (doc/notes/presets-steering.md) sit 20 to 90 mV from where the loop settles,
so a code can need 100 to 300 ns before it turns round, and then a lock window of 107 ns.

At typ in the cal bench, code 82's vc rose at 0.27 mV/ns from 0.48 V for the whole slot and met
vref only 240 ns after en (vdet -195 mV at en, -150 mV at 1000 ns against a vref of -150.5 mV),
too late for the lock window. In the relock bench code 18, whose preset is the same as code 82's,
was still rising at 0.57 V when the code stepped at 450 ns, while code 50 settled at 0.541 V,
so the two references of that step (-I and -Q) put their lock points more than 30 mV apart. In
the wake bench the same unfinished acquisition made the phase before power-down a moving one,
and the phase after wake settled 4 deg from it (typ).

## Attempts

| # | change | cal at typ: codes locked, phase error | relock, wake at typ |
|---|---|---|---|
| 1 | full-swing detector and tracking steps, presets from the steering equation, 230 ns slots, 250 and 300 ns before the step and the power-down | 2 of 4, 2.39 deg | 350 ns (whole window), 400 ns (whole window) |
| 2 | slots of 320 ns, 450 ns before the step and the power-down (the CI run) | 2 of 4, 5.81 deg | 350 ns (whole window; within 0.5 deg from about 150 ns), 400 ns (whole window) |
| 3 | as 2, with R_u and R_d at a fifth of their lengths (a scratch copy, not kept): steps of 0.55 and 0.80 mV at mid window instead of 0.47 and 0.48 (charge bench), because the short pulse, not the resistor, sets most of the charge | 3 of 4 (code 126 locks, code 82 still slewing 84 mV from its preset), 7.68 deg | not run |
| 4 | as 2, presets from the LO pairs' gm (presets-steering.md) | 3 of 4 (code 82 still slewing 71 mV from its preset), 7.18 deg | not run |
| 5 | as 4, with the comparator's pairs crossed on separate tails (cmp-common-mode.md) | 2 of 4 (codes 46 and 82 still slewing about 50 mV from their presets), 2.34 deg | relock: 350 ns (whole window; the phase came within 0.5 deg of its final value about 130 ns after the step, but the tracking limit cycle, 0.69 deg peak to peak, left it at 275 ns), wake: 355 ns |

Attempt 2 moved code 82's window onto a phase that was still moving, so its error grew. Attempt 4
locked code 126 but code 82 kept slewing for another reason: the comparator was tripping about
18 mV off at its reference (cmp-common-mode.md), so the loop ran past the lock point. With that
mended (attempt 5) every code's preset sat 28 to 51 mV below its lock point, because the
detector's zero and its skew on I and -I, which the steering equation does not know, move every
lock point up. The cal slots are now 400 ns, and the detector's zero at typ is -0.3 deg with the
CML conv (det-full-swing-drive.md). Longer
slots only move the problem: each 100 ns of slot costs about 2.3 CPU-minutes a run at 1.38 us for
32 CPU-minutes.

## A larger step while acquiring

A scratch copy of the charge path with a longer pulse while fine is low (the delay chain's
pull-down weakened when fine is low) gave 0.98 and 0.85 mV up and down at mid window, twice the
tracking step, but 1.23 mV up at the window's bottom and 1.19 mV down at its top (charge, typ,
schematic). The charge path's row allows 0.1 to 1 mV a decision, and at fast_hot the down step
at the top is already 0.81 mV, so no acquisition step much larger than the tracking step fits.
It was not kept. The acquisition slew stays at about 0.27 mV/ns, and the presets and the
detector's zero set how long a code takes to lock.
