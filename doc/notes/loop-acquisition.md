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

Attempt 2 moved code 82's window onto a phase that was still moving, so its error grew. Longer
slots only move the problem: each 100 ns of slot costs about 2.3 CPU-minutes a run at 1.38 us for
32 CPU-minutes.

## What comes next

- A faster acquisition: a larger step while fine is low (a second, lower resistor pair in the
  charge path, gated by fine's complement), so that 90 mV takes about 30 ns; the tracking step
  stays as it is.
- Presets nearer the lock points: the steering equation misses the interpolator's behaviour at
  2.4 GHz (the LO pairs are not fully switched) and the detector's skew by reference.
- The skew between the XOR's levels by reference (4 to 5 deg on I and -I at typ,
  doc/notes/det-reference-skew.md), which separates the lock points of the two references of a
  90-degree step and limits relock even from a locked start.
