# Relock where the state lies at the bottom of the vc window

At slow_cold the states of cells 0 to 3 lock under 0.1 V (cell 2 at about 76 mV in
relock_low), where a down step through R_d is about a fifth of an up step through R_u (charge
bench, slow_cold, schematic: 0.54 mV up and 0.11 mV down at 72 mV), and a fifth of that again
while fine. On the design at 9c4e0c7, relock_low (code 2 to 34) gave 299.97 ns at slow_cold, the
whole window (signoff sim, schematic). Every figure below is from the schematic.

## Cause

Two things together.

1. The detector had not settled when en rose. The quadrant's change swings vdet by tens of mV
   for a few ns; vdet then takes its ladder's time to return, and vref, though its taps stay
   put, follows vdet through the comparator's input pairs (their shared tails move with vdet,
   and the vref devices' gates, 192 um2 each, pull the string's taps along) and returns through
   the string's resistance. The break also opened the cell's sense switch and its string taps
   for a cycle: vc fell 28 mV (mean over 10 ns) under the sense switch's own charge, and the
   floating taps took a kick. With en 27 ns after the code change, vdet - vref was still about
   3 mV off, on the wrong side. The loop took 15 tracking steps up on it.
2. Near the bottom of the window the loop returns from an upward overshoot only at the small
   down step, and one step in four once fine. In relock_low the state rose 3.7 mV and came back
   at about 0.017 mV/ns.

## Attempts (relock_low and relock, slow_cold unless given)

| attempt | what the run showed |
|---|---|
| 1. Keep the cell connected through the break of a change within the cell | vc and vref no longer move at the break; vdet - vref still -5.8 mV over the 10 ns before en and -2.0 over the 10 ns after. The state rose from 76.1 to 79.9 mV and was still walking down 350 ns later (scratch copy of relock_low that also wrote the detector's nodes, code 2 for 650 ns). |
| 2. The same with en 12 blank cycles after the make (scratch, typ and slow_cold) | vdet - vref settled within 0.3 mV about 45 to 55 ns after the code change at both corners, at +1.27 mV at slow_cold and +2.5 mV at typ, the true errors (the state must go down). At en the tracking step took the state down to 0.7 mV under its lock point at slow_cold; the sequencer's synchroniser then saw the turn 13 to 20 ns late, and the tracking step up carried the state from 73.4 to 76.4 mV, over 2 mV above the lock point, to come back at the fine step. |
| 3. The charge path dropping to the fine step by itself at its first pulse unlike the one before (ten MOS), with en six blank cycles after the make | relock (code 18 to 50) 249.97 ns: a wrong first run up at the tracking step overshot 0.9 deg, and at the window's middle the return at the fine step took about 80 ns. Dropped. |
| 4. Keep the cell, en six blank cycles after the make, and start the relock at the fine step | relock 61.67, 38.33 and 38.33 ns and relock_low 71.67, 28.33 and 68.33 ns at typ, slow_cold and fast_hot (signoff sim); the CI run at 57c5bb7 gave the same relock figures and relock_low 28.33 ns at slow_cold. Kept. |

## Fix

For a change within the connected cell (every 90-degree step), the sequencer keeps sel high
through the break, waits six blank cycles instead of three (en about 47 to 53 ns after the code
change), and raises fine with en. The state is already calibrated for the cell, so the loop has
only the quadrant's difference to take up, and it does so at the fine step. At the window's
bottom the largest move in the wrong direction is then a few fine steps up, not tracking steps,
and it stays within the 0.5 deg band (at slow_cold relock_low's phase peaked 0.32 deg over its
settled value and came back in 150 ns). A change to another cell still breaks, waits three
cycles and starts at the tracking step.

## What is left

At the fine step the loop moves about 0.005 deg/ns at typ (relock_low, typ: 0.64 deg over its
settled value 40 ns after the step, 0.04 deg at 160 ns). With en at about 50 ns, a relock stays
within 100 ns only while the quadrants' difference at a code is under about 0.75 deg. The runs
found 0.55 deg (code 18 to 50, typ) and 0.64 deg (code 2 to 34, typ and fast_hot); codes other
than 2, 18, 34 and 50 are not run, and neither is a relock under mismatch.
