# The cmp_offset bench: a search instead of slow ramps

cmp_offset used to run three ramps in one transient (+160 mV, the tap nearest zero and
-160 mV), each +/-5 mV at 0.1 mV a period after 180 ns for the reference to settle through the
tap. That is about 1.04 us at a 20 ps maximum step, and it cost 2.9 minutes a sample on a
loaded machine (about 5 in CI), 30 samples for the offset row.

## How it runs now

Each reference gets its own transient from the operating point, where the string tap and the
comparator's inputs start settled. After 12 still periods a coarse ramp of 1 mV a period runs
over +/-6.5 mV and stops at its first dn decision (`stop when`). The detector's sources are
then altered in the paused run: within 0.5 ns the input drops to 2.1 mV under the coarse trip
point, waits 20 periods and ramps up at 0.1 mV a period, and the run stops again at the fine
ramp's first dn decision. The trip point is read as before, from the two sampling edges that
bracket the decision, with the input averaged over the period before each edge. The
comparator, its sources, the tap switch and the charge path on its 8 pF state are unchanged.

Only the tap nearest zero, which gives offset_mv, runs in CI. The trip points at +/-160 mV and
gain_match_mv triple the cost, and they are printed with `--at gain=1`.

Three things set the schedule:
- The comparator decides about a period late. On the 1 mV ramp it trips about 1 mV above the
  trip point the slow ramp finds (for example +0.63 mV against -0.37 mV at +160 mV, sample 1),
  so the fine ramp starts 2.1 mV under the coarse figure and ends 0.3 mV over it.
- After the coarse ramp's dn decisions the kickback's average holds the detector's node about
  0.7 mV high and moves the reference by about 0.2 mV, and both recover over some 10 ns. With
  4 or 6 still periods the first decisions of the fine ramp were still dn. With 20 they are up.
- The reference must hold within 0.3 mV over the fine ramp, as before. Run on past the
  decision, into 13 periods of dn, the reference moved by 0.37 to 0.40 mV at +160 mV, so the
  fine ramp now stops at its decision and the check runs from the ramp's start to that edge.

With the inputs still at -6.5 mV from the operating point, the reference sits within 0.05 mV of
its final value after ten periods (typ, sample 1, +160 mV).

## Check on the first five samples

The first five of the row's fixed draws (`--samples 5`, typ, schematic), before and after. The
trip points at +/-160 mV come from a run of the new bench with all three references.

| sample | offset_mv, before | after | moved | trip at +160 mV, before / after | trip at -160 mV, before / after |
|---|---|---|---|---|---|
| 1 | -0.354 | -0.335 | +0.020 | -0.374 / -0.342 | -0.350 / -0.401 |
| 2 | -2.056 | -2.065 | -0.009 | -2.078 / -2.078 | -2.055 / -2.044 |
| 3 | -0.058 | +0.022 | +0.081 | +0.021 / -0.006 | -0.060 / +0.022 |
| 4 | 1.152 | 1.139 | -0.014 | 1.136 / 1.140 | 1.155 / 1.159 |
| 5 | 0.548 | 0.522 | -0.026 | 0.531 / 0.518 | 0.549 / 0.536 |

Each figure is the middle of a bracket 0.1 mV wide (resolution_mv 0.095 to 0.100), so two
readings of the same trip point can differ by up to 0.1 mV, and every pair above overlaps. The
sigma of the five moved from 1.211 to 1.209 mV. idd_ua reads 2% higher (441 to 456 uA before,
451 to 466 after), because it is now taken 20 periods after the coarse ramp's decision instead
of 500 ns into the run, and the kickback figures read about 1% lower.

The five samples took 868 s before and 95 s after, on a machine running seven other
simulations, so a sample now costs about a ninth of what it did. With `--at gain=1` it costs
about a third.
