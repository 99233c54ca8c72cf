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
