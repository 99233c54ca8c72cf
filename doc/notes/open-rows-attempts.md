# Attempts at the rows still open on the schematic

Four whole-circuit rows stay open with the detector of revision 2: function at fast_hot,
phase_err, phase_err_mismatch and wake at slow_cold. Each has been attempted three times with a
changed design, and every attempt was judged by a whole CI run on a clean clone (cal, relock and
wake, schematic). The table keeps those runs side by side. The notes named in the last column
hold the detail. After run 6 three stay open: phase_err at slow_cold and fast_hot, phase_err_mismatch,
and wake at slow_cold.

| run | design change | function (typ, slow_cold, fast_hot) | phase_err, deg (typ, slow_cold, fast_hot) | phase_err_mismatch, deg (samples 1, 2) | wake, ns (typ, slow_cold, fast_hot) |
|---|---|---|---|---|---|
| 1, CI at 1e791b7 | full-swing detector with inverter conv, tracking steps, presets from the tail currents, 320 ns slots | 2, 1, 2 | 5.81, 23.2, 2.08 | 2.14, 3.37 (2 of 4 codes locked in each) | 400 (window), 400 (window), 75 |
| 2, CI at bc761a1 | CML conv, comparator pairs crossed on separate tails, presets from the LO pairs' gm, one step in eight while fine, 400 ns slots | 4, 4, 3 | 2.13, 6.23, 12.32 | no figure (the presets' probe was swamped by the copy's offsets) | 131.67, 158.33, 131.67 |
| 3, CI at c50d3c1 | presets read at both probe signs, en thirteen bias cycles after a wake, 7 ps step | 4, 4, 3 | 2.31, 6.17, 12.19 | 5.36, 20.41 | 78.33, 155, 81.67 |
| 4, CI at bb90a2c | coarse gear with 270 ns slots, the detector's averaging capacitors halved, linear clock drive, fine on the completing decision, one step in four while fine | 4, 4, 4 | 0.75, 5.73, 10.75 | no figure (the copy's offset beyond the probe), 84.51 (no code locked) | 178.33, 341.67, 81.67 |
| 5, CI at a120ea9 | the comparator's latch tail on its clock switch alone (wake with pulse sources that set no breakpoints, time-step.md) | 4, 4, 4 | 0.76, 5.43, 10.12 | 72.29 (1 code locked), 86.92 (none) | 81.67, 81.67, 315 |
| 6, CI at 19c513c | the same circuit, wake without those sources | 4, 4, 4 | 0.76, 5.43, 10.12 | 72.29, 86.92 | 81.67, 168.33, 81.67 |
| 7, CI at 85e5f60 | an offset-cancelling loop in each limiter (no cross pairs, a sixth stage), wake's step bounded by breakpoints where phase is read | 4, 4, 4 | 1.03, 5.50, 15.58 | 2.38, 1.68 (four codes locked in each) | 81.67, 81.67, 85 |
| 8, signoff run before CI | the replica driven in phase on its own loads with the string across it, the limiter's stages one to four at 9, 12, 18 and 18 units, its output stage on 1 kohm (det-reach-crossing.md) | 4, 4, 4 | 0.63, 3.10, 1.93 | 2.03, 1.43 | 81.67, 85, 85 |
| 9, CI at 3aa9403 | the buses' power-down clamp; wake with the other 31 states at 0 V (wake-uncalibrated-states.md) | 4, 4, 4 | 0.62, 3.11, 1.90 | 2.48, 1.41 | 81.67, 98.33, 85 |
| 10, CI at 57c5bb7 | a change within the connected cell keeps it, waits six blank cycles and starts at the fine step (relock-window-bottom.md) | 4, 4, 4 | 0.62, 3.11, 1.90 | 2.48, 1.41 | 81.67, 98.33, 85 |

Run 4 is the first with the coarse gear (loop-coarse-overshoot.md keeps the attempts that led to
it). function is met at every corner from it on, and phase_err at typ. Run 4's relock missed at
slow_cold (349.97 ns), so it was not taken into the tree. Its wake missed at typ and slow_cold,
from the comparator's hysteresis. Run 5's wake missed at fast_hot because one 3.3 ns window read
1.001 deg off, and run 6's at slow_cold because two single windows read 1.15 and 1.50 deg off;
wake has no maximum step (cmp-latch-resolution.md, time-step.md). Run 7 is the first in which
both mismatch samples lock every code: the old limiters had carried the clock path's offsets into
saturation (clock-path-offsets.md). With wake's step bounded it meets its limit at every corner,
so wake has left the pending list. Run 8 came from the detector's reach at ss, 1.08 V, 105 C:
with the span following the XOR's steering, eta moves less with the corner, and the error at
fast_hot fell from 15.58 to 1.93 deg. Run 9 holds the buses in power-down and starts the wake
bench with the other states at 0 V. wake meets its limit at every corner there, and mismatch
sample 1 moved from 2.03 to 2.48 deg.

Side runs on the same designs, not taken into the tree:

- wake with twenty bias cycles before en gave 191.67 ns at slow_cold (wake bench, schematic),
  against 155 with thirteen (wake-bias-wait.md).
- A replica with wider upper devices and larger conv loads gave eta 1.037, 0.999 and 0.892 at
  typ, slow_cold and fast_hot (det bench, schematic), against 1.011, 1.121 and 0.842 as drawn,
  so it was not taken (det-replica-span.md).
- A 60 fF pole at the limiter's inputs evened the skew by reference (spread 0.36, 0.35 and
  0.54 deg, det bench) but relock took 349.97 ns at slow_cold, so it was not taken
  (det-reference-skew.md).
- A charge path with twice the step while acquiring broke the charge row's 1 mV a decision at
  the window's ends (charge bench, typ), so it was not taken (loop-acquisition.md).
- A coarse gear for a state not yet calibrated (charge-coarse-gear.md) locked all four codes at
  every corner, code 46 at fast_hot included, with 270 ns slots (cal: 2.22, 6.51 and 13.33 deg at
  typ, slow_cold and fast_hot), but its overshoot left relock at 141.67 ns at typ and the whole
  window at slow_cold, and wake at 81.67, 165 and 155 ns, so it was not taken
  (loop-coarse-overshoot.md).

## Why the three attempts could not close the rows

The runs above all used the detector of revision 2, whose XOR levels are near-sinusoids (10-90%
edges of 108 to 116 ps). Its averaged curve is a rounded triangle that changes shape with the
corner, so a static replica cannot give eta within 1% at every corner, and codes 46 and 82,
40 deg from their axes, land (1/eta - 1) x 40 deg off. That sets phase_err at slow_cold and
fast_hot, and it moves code 46's lock point at fast_hot about 84 mV from its preset, more than
the 0.27 mV/ns acquisition slew reaches in a 400 ns slot (function). In the mismatch samples the
presets sit up to 123 mV from the lock points for the same reason. At a wake at slow_cold the
replica's string settles after en, and the acquisition overshoot on top of it leaves the 1 deg
band (wake). Square XOR levels, a replica that copies the XOR's tail node and a coarse gear for
a state not yet calibrated are the next design, and these rows are attempted again with it.
