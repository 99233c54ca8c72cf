# Where the loop's delay goes, and the comparator's hysteresis

The coarse gear overshoots by its slew times the loop's delay (loop-coarse-overshoot.md), so we
traced the delay from vc to the comparator's decision. Every figure below is from the schematic.

## Delay from vc to the decision

In cal at typ with the gear joined (code 46's slot, vc slewing at 1.6 mV/ns from en and then
returning at the tracking step), vdet - vref follows vc as 0.6 times vc 8.7 ns earlier. We fitted
that lag on the fast slew and on the slow return together, and both give it within 0.3 ns, so it
is a plain delay and not a slewing limit. The decision turned about 2 ns after vdet - vref crossed
zero, one or two comparator periods.

A scratch copy of the det bench at typ (interpolator, detector and string, the comparator's gates
as the bench's 1.2 pF a side, vc ramped at 1.6 mV/ns through 100 ohm) shows where the lag sits.
The output's phase follows vc within about 2 ns. The XOR loads' mean lags by 3.5 ns and vdet by
5.8 ns. The ladder's delay is R_L (C1 + C2) + R2 C2, and C2 is mostly the comparator's input
pairs (64u/3u, four of them), not the 1 pF cap_cmim that the averaging note counted on
(det-averaging-poles.md). Halving C1 and the cap_cmim of C2 (with the string's matching
capacitors and the cmp_offset bench's source) therefore took little off the loop's delay. The
coarse overshoot moved as follows (cal, mV past the settled state, codes 46 and 82):

| corner | full capacitors | half capacitors |
|---|---|---|
| typ | 22.3, 22.4 | 19.2, 20.3 |
| slow_cold | 13.2, 22.2 | 10.2, 17.8 |
| fast_hot | 19.2, 24.0 | 18.5, 25.4 |

The 4.8 GHz ripple at the comparator grows by about three times with the half capacitors, to
roughly 0.3 mV (estimated from the ladder's two time constants, not measured). The comparator's
input capacitance also sets the offset (192 um2 a device), so the delay cannot be taken out of
the ladder without giving up offset.

## The comparator remembers its last decision

At slow_cold the loop wanders in the fine gear by 0.6 to 0.8 deg peak to peak with a period of 160
to 200 ns, much slower than a delay of 10 ns allows (relock at slow_cold, last CI run and the cut
with the gear). In cal at slow_cold the decisions stayed up for 26 ns after vdet - vref had
crossed zero, and down for as long the other way. A scratch deck of the cmp_offset bench's
comparator with its sources and load, nominal devices, ramped vdet through the reference at
0.03 mV/ns up and then down. The trip points were:

| corner or change (slow_cold unless given) | rising, mV | falling, mV |
|---|---|---|
| typ | +0.16 | -0.21 to -0.31 |
| slow_cold | +0.78 | -0.79 |
| 6 fF cap_cmim from each latch input's drain across to the other input | +0.81 | -0.82 |
| reset devices 4u instead of 2u | +0.90 | -1.00 |
| equalising PMOS across xp, xn and across lp, ln | +0.86 | -0.91 |
| input devices 48u instead of 64u | +0.86 | -0.87 |
| input devices 32u | +1.02 | -1.03 |
| vdet and the string tap driven through 10 ohm instead of their 1.35 and 2 kohm | +0.80 | -0.84 |
| latch input devices 8u instead of 24u | +0.85 | -0.95 |
| 100 fF more on each preamplifier output | +0.84 | -0.84 |

So the comparator, over its 410 uA latch source, held about 1.6 mV of hysteresis at slow_cold and 0.4 mV at typ. It grows as
the preamplifier's gain falls (smaller input devices), so it arises after the preamplifier's
inputs, and it does not come from the inputs' source impedance. A third of the latch's input
kick, more capacitance on the preamplifier's outputs, cancelling the latch inputs' drain overlap
and a harder reset each left it within 0.1 mV. In the fine
gear, where the state moves 0.45 mV every 13 ns, the hysteresis rather than the delay sets the
limit cycle. Its source, the latch tail's current, is in cmp-latch-resolution.md.

## fine one cycle earlier

At a relock the state overshoots at the tracking step by that step's slew times the delay, and
fine rises only after the sequencer has seen the turn. With fine registered a cycle after its two
flags, the state came back 5.4 mV at the tracking step and landed 2.7 mV past the lock point
(relock, typ, the gear joined), which the fine steps took 70 ns to undo. fine now rises on the
synchronised decision that completes the pair, a clk_seq cycle earlier. The logic bench checks
that fine is high within two cycles of the model's second decision, and fails with fine a cycle
later.
