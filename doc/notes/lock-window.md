# Lock rarely rose with windows of four samples

**Seen.** In the first cal and relock runs at typ the loop was dithering about its lock point, yet
the lock flag stayed low for 300 ns or more (relock: lock at 580 ns for an en at 285 ns; cal: no
code locked within its slot). With windows of eight samples, two in a row, three codes locked at
typ but code 126 did not.

**Cause.** The loop's limit cycle is longer than planned, because the detector's averaging settles
with about 7 ns (doc/notes/det-averaging-poles.md), and its halves are unequal, because the up and
down steps differ away from mid window (doc/notes/charge-step-floor.md). Near mid window it runs at
40 to 50 ns (about 30 ns of up decisions, 10 to 15 ns of down); at code 126, whose state sits at
0.745 V near the top of the vc window, the up step is a quarter of the down step and the cycle
runs at about 90 ns. clk_seq samples the decision every 6.67 ns, so a window of four samples
(26.7 ns) often held only up decisions, and one of eight (53 ns) could still miss the down half.

**Fix.** Lock needs both decisions within one window of sixteen samples (107 ns), which keeps the
planned 107 ns of evidence and covers the longest cycle seen. The logic bench has a case with a
slower limit cycle and unequal steps. The cause itself, the unequal steps, stays open in the charge
path's note.
