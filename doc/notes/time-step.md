# Time step of the whole-circuit benches

The whole circuit (294 MOS with the sequencer under d_cosim) ran at about 3 ps a step with a 4 ps
maximum step, the default tolerances and XSPICE's reduced trtol: 300 ns of cal took 24 CPU-minutes
(108,000 points, about 14 ms a point, most of it in the PSP evaluations). That puts one cal run near
80 CPU-minutes and CI far past its time.

The whole-circuit decks therefore set `.option klu xtrtol=7 reltol=1e-3` and a 10 ps maximum step.
Over the same 60 ns of start-up (scratch runs, typ) the CPU time went from 172 s (10 ps, reltol
1e-4, no KLU) to 136 s with KLU and 95 s with KLU and reltol 1e-3; relock (600 ns) now takes about
21 CPU-minutes and cal (960 ns) about 35.

Halving check, as far as it was run: over a 10 ns window at a fixed vc (the loop's trajectory agreed
to 0.1 mV of vc between the runs), the output phase against clk_in was 45.62 deg with a 10 ps
maximum step and 46.30 deg with 4 ps. The absolute phase therefore moves by about 0.7 deg, far more
than the 0.05 deg wanted. The phase error that cal reports is taken after removing the mean of the
four codes, and relock and wake compare the circuit with its own earlier phase, so a delay error
common to all codes leaves those figures; whether the difference between codes moves by less than
0.05 deg has not been checked yet, because each halved cal run costs about 70 CPU-minutes. Until
it is, the cal, relock and wake figures carry this caveat. The amp bench (2 ps maximum step) moved
by 0.006 deg or less when halved.

## Halving check of cal with the full-swing detector

cal at typ (schematic, 1.38 us, 320 ns slots) was run once with its 10 ps maximum step (the CI
run) and once with 5 ps, on the same design. Phase at each test code against clk_in, deg, and the
error after the mean of the four:

| code | phase, 10 ps | phase, 5 ps | error, 10 ps | error, 5 ps | error moved |
|---|---|---|---|---|---|
| 2 | 19.368 | 20.057 | -1.767 | -1.775 | -0.008 |
| 46 | 141.634 | 142.239 | -3.252 | -3.344 | -0.092 |
| 82 | -108.055 | -107.440 | 5.809 | 5.728 | -0.082 |
| 126 | 9.095 | 9.973 | -0.790 | -0.609 | +0.181 |

The absolute phase moves by 0.6 to 0.9 deg, as in the first cut, and most of that leaves with the
mean. The error after the mean moves by up to 0.18 deg (code 126) and 0.09 deg at code 46, which
locked in both runs, against the 0.05 deg wanted. Codes 82 and 126 did not lock in either run and
their windows fall on a moving phase, so part of their difference is the loop's trajectory. The
10 ps step therefore does not pass the check. A tighter step doubles cal's cost (the 5 ps run
took about 60 CPU-minutes against 32) and was not taken yet; the cal, relock and wake figures carry
this caveat, at about 0.1 deg.

## Halving check with the CML conv and the tracking steps

cal at typ (schematic, 1.7 us, 400 ns slots, every code locked in both runs) with its 10 ps
maximum step and with 5 ps, on the same design. Error after the mean of the four codes, deg:

| code | error, 10 ps | error, 5 ps | moved |
|---|---|---|---|
| 2 | -2.136 | -2.156 | -0.020 |
| 46 | 1.938 | 1.998 | +0.059 |
| 82 | 1.330 | 1.331 | +0.001 |
| 126 | -1.133 | -1.173 | -0.040 |

The absolute phase moved by 0.5 to 0.6 deg again, and the errors after the mean by up to
0.059 deg, just over the 0.05 deg wanted. The difference is not the limit cycle's phase within
the 40 ns window: averaged over the last 80 or 120 ns of each slot instead, the two runs still
differ by 0.06 and 0.05 deg at code 46 and by 0.05 at code 126. The step is therefore tightened.

The same deck at 7 ps gave -2.179, 1.961, 1.344 and -1.126 deg: against 5 ps it moved by 0.023,
0.037, 0.013 and 0.047 deg, and against 10 ps by 0.043, 0.022, 0.014 and 0.007 deg. The errors
do not converge in one direction as the step falls. Each is a mean over 40 ns of a bang-bang
loop's limit cycle, and the loop's decisions follow a slightly different sequence with each
step, so a few hundredths of a degree of the difference is the trajectory, not the integration.
cal and relock now step at most 7 ps (CPU time about 1.3 times that at 10 ps).

Halving 7 ps to 3.5 ps on the same deck gave -2.149, 1.976, 1.302 and -1.128 deg, so the errors
after the mean moved by 0.030, 0.015, 0.043 and 0.002 deg, each under the 0.05 deg wanted. The
7 ps step passes the check (cal, typ, schematic, every code locked in all four runs; these
runs had the sequencer's earlier seven-cycle bias wait, which moves only the first slot's en).

At 7 ps one pair of time points in cal.txt, 5 fs apart, came out alike with wrdata's nine
digits, and the post script rightly refused the record. cal and relock now print thirteen
digits (`set numdgt=12`).

## wake's step

wake ran with no maximum step, so that the 10 us hold steps coarsely. While the circuit ran, its
step was then set only by the clocks' breakpoints. In a scratch run of wake at slow_cold, single
3.3 ns windows of the output's phase jumped 1.1 to 1.5 deg and straight back (at 105 and 165 ns
after the wake). One degree at 2.4 GHz is 1.16 ps. The loop cannot move that fast, and relock,
which steps at most 7 ps, shows no such jumps on the same circuit. The jump at 165 ns alone made
that run's figure 168.33 ns, where the loop had settled by about 82 ns.

A try: two unconnected pulse sources, 7 ps rise, 7 ps fall and no width, meant to put a breakpoint
every 7 ps over the 50 ns before the clocks stop and from the wake to the end. The CI run at
a120ea9 had them. Its wake_loop.txt shows they set no breakpoints: after the wake at fast_hot
the step had a median of 9.4 ps, a 90th percentile of 29.6 ps and a maximum of 43.5 ps, as in the
run without them (9.2, 29.6 and 43.2 ps).

A small RC deck confirmed it:
- with no width, the pulse sets no breakpoints;
- with a 1 ps width (16 ps period), ngspice cuts the step after every breakpoint, to a median
  of 0.32 ps. That is 110,000 points in 80 ns, far beyond the bench's budget.

The marks changed the solver's path a little all the same. The same circuit gave wake 81.67,
81.67 and 315 ns with them, and 81.67, 168.33 and 81.67 without them. In both runs the phase of
single windows jumps at one corner:
- at slow_cold, by 1.1 to 1.5 deg (without the marks);
- at fast_hot, to 1.001 deg at 311.7 ns (with them). There, one output edge came 14 deg late
  and the next five came back over 2 ns, while vc moved by under 1 mV. Whether that edge is the
  solver's or the circuit's has not been run.

The marks were then taken out of the bench, and the CI run at 19c513c gave 81.67, 168.33 and
81.67 ns, as the scratch runs without them.

## wake's step bounded by breakpoints

wake now has two pulse sources whose rise, width, fall and low time are each 18 ps (mark), so
they set a breakpoint every 18 ps: one over the 50 ns before the clocks stop (the 40 ns that
give the phase before pd, and 10 ns more), one from the wake to the end of the run. In the small
RC deck driven by the 2.4 GHz clock the same source gives the steps below:

| RC deck, 2.4 GHz clock | points a ns | median step, ps | 90th percentile, ps | largest, ps |
|---|---|---|---|---|
| no marks | 53 | 9.4 | 38.4 | 76.8 |
| marks every 18 ps | 303 | 2.45 | 7.8 | 9.6 |
| marks every 9 ps | 546 | 1.41 | 4.0 | 4.8 |

In wake itself (slow_cold, schematic) the marked windows step at a median of 2.3 ps, with a
99th percentile of 9.2 ps. Of about 86,000 steps, 41 are longer than 10 ps (up to 19 ps), where a
clock's breakpoint falls next to a mark. Outside the windows nothing changed: the step grows
while the circuit idles and the clocks' edges set it while the circuit runs.

The old figure rested on the step. Where the marks begin (355 ns, slow_cold, schematic) the
output's phase against clk_in moves from -141.0 to -134.3 deg between two 3.3 ns windows,
while vc moves by 0.5 mV. An unbounded step misplaced the output's edges by about 7 deg
against the clock, and by a varying amount, which is what the single windows that jumped
1.15 to 1.5 deg showed. With the marks the phase before pd and the phase after the wake are
read on the same bounded step.

Halving check at slow_cold (wake, schematic, pd at 320 ns, marks every 18 ps and every 9 ps):

| figure | marks 18 ps | marks 9 ps | moved |
|---|---|---|---|
| phase before pd, deg | -133.88 | -133.80 | +0.08 |
| phase at the end, deg | -133.86 | -133.84 | +0.02 |
| wake, ns | 81.67 | 81.67 | 0 |

The wake figure does not move, and the phase at the end moves by 0.02 deg. The phase before pd
moves by 0.08 deg, over the 0.05 deg wanted. Window by window, the track after the wake
(relative to the phase before) differs by up to 0.49 deg while the loop acquires and by up to
0.33 deg from 90 ns after the wake, with a mean of 0.16 deg: the loop's decisions follow a
slightly different sequence with each step, as in cal's check above. From 90 ns after the wake
the track stays within 0.66 deg of the phase before with 18 ps marks and within 0.87 deg with
9 ps marks. The 9 ps run took 1539 s against 899 s. The 18 ps marks are kept; the phase before
pd carries a caveat of about 0.1 deg.

The step also moves the loop's lock point. With the marks over only the last 50 ns before the
clocks stop (pd at 400 ns), wake at typ read 229.97 ns: the phase at the end sat 1.58 deg from
the phase before pd. The loop had locked on the unbounded step. Once the marks began at 355 ns,
vc walked up at the fine gear's pace (464.6 mV at 348 ns, 467.8 mV at 395 ns), and after the
wake it settled near 474 to 475 mV, so the phase before pd was read on a loop still moving to
its new lock point. With pd at 320 ns and the marks from 275 ns the same happened (229.97 ns at
typ). The marks now run from 150 ns, just after the first en, to the clocks' stop, so the loop
acquires and locks on the bounded step. The slow_cold runs above (81.67 ns) had their marks
over the last 45 to 50 ns before the clocks stop only.

With the marks from 150 ns (wake, schematic) the loop at typ shows its lock flag at about
241 ns and holds vc at 475 +/- 1 mV and the phase within 0.15 deg of -103.4 deg from about
260 ns on:

| corner | phase before pd, deg | phase at the end, deg | wake, ns | run, s |
|---|---|---|---|---|
| typ | -103.37 | -103.35 | 81.67 | 1404 |
| slow_cold | -134.07 | -133.82 | 81.67 | 1382 |

The halving check above was run with the marks over the last 50 ns before the clocks stop and
was not repeated on this schedule. fast_hot was not run on it.

The marks cost. Where they run the bench takes about 320 points a ns instead of about 80 to
100. A run with marks over the last 50 ns before pd took 899 to 968 s on a machine running
seven other simulations, and with marks from 150 ns it takes 1382 to 1404 s (178,000 points:
81,000 from 150 to 405 ns, 75,000 after the wake, 10,000 in the hold). Since the loop holds its
lock point from about 260 ns at typ, pd at 320 ns would save about 25,000 points; that has not
been run. The read after the wake is now 230 ns instead of 400, and the post
script refuses a run in which the phase is not seen within 1 deg for at least 80 ns before the
end.

The marks are out of the bench again, and the CI run at 19c513c gave 81.67, 168.33 and 81.67 ns,
as the scratch runs without them. So wake's figure rests on a step that does not place the
output's edges within a degree. A maximum step for part of a run is what it needs, and ngspice's
tran sets one maximum for the whole run. Status: open.

## Raised-cosine clocks: halving check failed

To take the clocks' breakpoints out of cal and relock (cost.md), the raw clocks were made with B
sources from `time` alone, each edge a raised cosine over the pulse's rise or fall time. cal at
typ (schematic, steering copy in a run of its own, code 2 to 340 ns, 1.15 us) was run at 7 ps and
at 3.5 ps. Error after the mean of the four codes, deg:

| code | error, 7 ps | error, 3.5 ps | moved | 19c513c's deck, pulse clocks, 7 ps |
|---|---|---|---|---|
| 2 | -0.662 | -0.689 | -0.027 | -0.709 |
| 46 | 0.572 | 0.558 | -0.014 | 0.600 |
| 82 | 0.702 | 0.772 | +0.070 | 0.760 |
| 126 | -0.612 | -0.641 | -0.029 | -0.651 |

Every code locked in both runs. Code 82 moved by 0.070 deg, against the 0.05 deg wanted, so the
smooth clocks at 7 ps fail the check. The pulse clocks at 7 ps come within 0.042 deg of the 3.5 ps
run at every code, so the short steps after each breakpoint were resolving the clock edges. The
decks use pulse sources again, and the 7 ps step rests on the check above. Note that code 126 was
still slewing over its window in all three runs (its decisions all up), so its error carries the
trajectory as well as the integration.

## How far the solver's path alone moves cal

cal at typ with the bench's steering copy swept in a run of its own (cost.md) simulates the same
circuit with the same stimulus as 19c513c's deck. Only the copy, which sits on its own ideal
supply, has left the matrix, and the time points come to 215,792 against 215,823. The errors
after the mean still moved by +0.065, -0.022, -0.062 and +0.018 deg (codes 2, 46, 82 and 126;
-0.644, 0.579, 0.698 and -0.633 against -0.709, 0.600, 0.760 and -0.651). A slightly different
path through the solver changes when the bang-bang loop decides, and the 40 ns means follow. That
spread is as large as the 0.05 deg the halving check asks for, so one pair of runs cannot resolve
a move of that size either way. The raised-cosine clocks' 0.070 deg above may be partly this
spread, but they were taken out all the same.

## Halving check of relock with its shorter window

relock at typ (schematic, steering copy in a run of its own, step at 350 ns, 250 ns after it)
gave 51.67 ns at 7 ps and 51.67 ns at 3.5 ps. The step measured 90.013 and 89.994 deg (moved by
0.019 deg), and the limit cycle over the last 40 ns 0.16 and 0.34 deg peak to peak.
