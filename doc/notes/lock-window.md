# Lock rarely rose with windows of four samples

**Seen.** In the first cal and relock runs at typ the loop was dithering about its lock point, yet
the lock flag stayed low for 300 ns or more (relock: lock at 580 ns for an en at 285 ns; cal: no
code locked within its slot).

**Cause.** The loop's limit cycle runs at about 40 to 50 ns, longer than planned because the
detector's averaging settles with about 7 ns (doc/notes/det-averaging-poles.md), and its halves are
unequal because the up and down steps differ away from mid window (doc/notes/charge-step-floor.md):
about 30 ns of up decisions and 10 to 15 ns of down. clk_seq samples the decision every 6.67 ns, so a
window of four samples (26.7 ns) often held only up decisions, and four such windows in a row were
rare.

**Fix.** The sequencer's windows are eight samples (53 ns), longer than the whole limit cycle, and
lock needs two of them in a row, which keeps the planned 107 ns of evidence. The logic bench has a
case with a slower limit cycle and unequal steps.
