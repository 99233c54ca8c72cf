# The comparator's hysteresis: the latch did not resolve within the half period

The comparator held about +/-0.78 mV of hysteresis at slow_cold (loop-delay.md). It came from the latch tail.

The latch was an 8u/0.13u clock switch over a 410 uA source. With a small input the StrongARM had not
resolved by the time clk fell 0.83 ns later. The NAND latch then kept the previous decision, so a
ramp had to pass the trip point by the unresolved band before the decision turned.

## What the waveforms showed

Deck: a scratch copy of the cmp_offset bench's comparator with its sources and loads, at slow_cold
(schematic, nominal devices). vdet was ramped at 0.03 mV/ns, as in loop-delay.md, and the latch's
internal nodes were saved.

At din = +0.57 mV:
- lp and ln fell together from vdd to about 0.5 V during the first 0.5 ns of the evaluation.
- They then split, doubling every 0.1 ns (a time constant of about 0.14 ns).
- When clk fell they stood at 0.355 and 0.559 V. The NAND latch's dn rose only to 0.37 V and fell
  back, so the decision stayed up.

At every input inside the band the latch ended at 0.4 to 0.55 V on both sides. The split was in
proportion to the input, about 180 mV per mV at the preamplifier's output.

Earlier cuts show the same cause. A 4u/0.13u switch over 350 uA left 1 mV undecided at slow_cold
(cmp-slow-corners.md). The changes listed in loop-delay.md could not move it, because none of them
gave the latch more current.

## Variants

Same deck, with an up ramp and then a down ramp. Trip points are in mV of vdet - vref:
- one pair of numbers means one clean flip on the way up and one on the way down;
- "alternating" means the decisions alternated up and down between the two figures, the
  previous decision pushing the next one the other way.

| latch tail | slow_cold | typ | fast_hot |
|---|---|---|---|
| 8u switch over 410 uA (before) | +0.78 / -0.79 | +0.16 / -0.31 | +0.31 / -0.31 |
| 8u switch over 615 uA | +0.44 / -0.44 | | |
| 8u switch over 820 uA | +0.38 / -0.39 | alternating -0.30 to +0.33 | alternating -0.52 to +0.53 |
| 8u switch straight to vss | +0.14 / -0.14 | alternating -0.38 to +0.41 | alternating -0.74 to +0.78 |
| 410 uA, cross pairs at half width | +0.51 / -0.51 | alternating -0.21 to +0.21 | alternating -0.33 to +0.35 |

Reading the table:
- More latch current resolves slow_cold.
- At typ and fast_hot the harder regeneration kicks the inputs by an amount that depends on the
  decision, and the decisions alternate instead of sticking.
- Inside an alternating band the mean decision is near zero, so, like hysteresis, the band gives
  the loop no restoring force.
- Half-width cross pairs resolve faster, but they double the cross pairs' share of the offset,
  which already sets most of the 1.17 mV sigma.

## In the loop

Both stronger tails were tried in the whole circuit, on the tree's loop (coarse gear, linear clock
drive, one fine step in four). These are scratch `signoff sim` runs of relock, schematic:

| latch tail | typ | slow_cold | fast_hot |
|---|---|---|---|
| 410 uA (CI run at bb90a2c) | 75 | 349.97 | no figure (the run was stopped) |
| 820 uA | not run | 349.97 | 349.97 |
| switch straight to vss | 45 | 68.33 | 45 |

With 820 uA the loop still wandered at both corners. With the switch alone the fine gear's cycle
at slow_cold is 0.43 deg peak to peak, with a period of about 60 ns. Over 410 uA it had been 1.06 deg
over about 140 ns, with the decision held for 60 to 80 ns at a time.

The same runs of wake gave 81.67 ns at typ and at fast_hot, and 168.33 at slow_cold. The slow_cold
figure came from single 3.3 ns windows whose phase jumped by 1.1 to 1.5 deg and straight back. The
loop cannot move that fast, so the jumps are most likely the solver's: wake has no maximum step.
A try at step marks, which set no breakpoints, is in time-step.md.

The tree takes the switch alone. The comparator then has 27 MOS.

## In CI

The CI run at a120ea9 (schematic) gave:
- cmp_offset over its 30 fixed-seed samples at typ: an offset sigma of 1.26 mV (1.17 over
  410 uA) with a mean of -0.96 mV. The draws differ from the earlier run's, because the cell
  lost a device.
- relock: 45, 68.33 and 45 ns at typ, slow_cold and fast_hot, as in the scratch runs above.

Not run on this tail:
- the trip points at the crossed corners and at the ends of the common-mode range
  (cmp-slow-corners.md), where a stronger tail had kicked the inputs at ff and 105 C;
- the offset budget by device group (cmp-offset-budget.md).
