# Cost of the whole-circuit benches

CI is budgeted in run-minutes, the sum of every run's wall minutes with eight runs at once. At
19c513c cal took 5 x 48.5 of them and relock 3 x 37.5, which is 355 of the 630 in all. On this
machine, with at most two of our runs at once and other work beside them, the same decks took
24.9 minutes (cal, typ) and 16.4 minutes (relock, typ). So a CI run costs about twice the time
of a run here. Every figure below is from the schematic, at typ unless a row says otherwise.

## Where the time goes

We ran the deck that `signoff sim` writes for cal at typ, with `tran` stopped at 240 ns and
`rusage all` at the end (scratch run):

| item | value |
|---|---|
| time points accepted, rejected | 42,568, 1 |
| mean step | 5.64 ps (maximum 7 ps) |
| Newton iterations | 133,822 (3.14 a point) |
| load (device evaluation) | 249 s of 284 s of transient (88%), 1.86 ms an iteration |
| factor, solve, truncation | 13.6 s, 4.8 s, 6.1 s |
| writing the three waveform files | under 0.5 s (39 MB) |

The cost is points times iterations times the evaluation of 425 MOS (391 in the circuit and 34
in the bench's steering copy). Writing costs little: a whole cal run wrote 200 MB in a few
seconds, and the post script read it in 6.7 s.

The mean step sits under the 7 ps maximum because of breakpoints. Each corner of a pulse source
is a breakpoint. On the first point after one, ngspice cuts the step to a tenth of the one before
and the integration order to one, and the step then doubles back to 7 ps over about four points.
The 2.4 GHz clock alone has four corners every 417 ps, and the comparator's and the sequencer's
clocks add theirs.

## Changes kept

### The steering copy in a run of its own

The steering copy only sets the presets from its sweep over the first 65 ns, yet its 34 MOS were
evaluated over the whole run, 8% of the device evaluation. relock now sweeps the copy alone
in a first `tran` (`.param sweep = 1`), computes the preset as before, passes it on with
`alterparam`, and `reset`s into the whole circuit without the copy (`sweep = 0`). The copy sits on
its own bench supply, so the circuit's stimulus is unchanged, and the preset switches still close
from 68 to 76 ns (`preset_switch.inc`, which `steering.inc` includes, so wake is unchanged). The
presets moved by under 10 uV (vc2_up 0.2694708 V against 0.2694768 V at typ).

This takes 34 of 425 MOS out of every Newton iteration, about 8% of the evaluation, while the time
points stay as they were (215,792 against 215,823 in cal at typ). Under this machine's varying
load the single runs did not show it (below). It also moved cal's errors after the mean by up to
0.065 deg, which is the spread of the solver's path (time-step.md).

cal went back to one run with the copy in it. With the copy alone in the first run, its devices
take other mismatch draws than in the whole circuit, and in the CI run at 3f65fb1 both fixed-seed
samples stopped in the first run: sample 1's copy pair factor kb read 0.97, outside the probe's
0.1 to 0.9. The same seeds with the copy in the whole circuit's run set their presets and locked
every code. cal's writing went back with it, and cal_post no longer prints up_share_codeN.
relock has no mismatch samples and keeps the two runs.

### relock's lead-in and window

Code 50 now follows at 350 ns instead of 400, and the run ends 250 ns after the step instead of
350, so relock simulates 600 ns instead of 750. Code 18 settles by about 275 ns at typ and
slow_cold and by about 300 ns at fast_hot, where it returns from the coarse overshoot at the fine
gear for about 120 ns. So the step at 350 ns leaves at least 45 ns of settled limit cycle before
it (a first try at 320 ns left only 30 ns at fast_hot). relock_post.py now asks the phase
to stay within 0.5 deg over the last 150 ns instead of 200 (about two periods of the fine limit
cycle), so the 250 ns still report any relock time up to the 100 ns limit.

### What is written

The post reads cal.txt, vc and dec from cal_loop.txt, and the state cells at 80 ns only. cal now
writes vc and dec to cal_loop.txt (not vdet, vref, en and lock), and the state cells up to 81 ns
(at a `stop`). relock no longer writes relock_loop.txt, which nothing read, nor the lock flag. cal
wrote 94 MB instead of 200 MB. The saving in time was small, since writing was cheap, and cal
writes as before since it went back to one run (above).

## Tried and taken out

### Raised-cosine clocks

We made the raw clocks with B sources from `time` alone, each edge a raised cosine over the pulse
source's rise or fall time, so that they set no breakpoints. The 50% crossings, duty cycle and
mean were the pulse's (checked to the femtosecond in a small deck). Over the first 240 ns of cal
the points fell from 42,568 to 34,344 (mean step 6.99 ps) and the iterations from 133,822 to
110,455, 14% less wall time. The halving check failed, though: at 7 ps against 3.5 ps, code 82's
error after the mean moved by 0.070 deg (time-step.md). The breakpoints' short steps had resolved
the clock edges, and without them 7 ps does not. The decks use pulse sources again. A smooth clock
would need a smaller maximum step, which gives back what it saves.

### cal's code 2 to 340 ns

At typ code 2's phase stays within 0.1 deg of its final mean from about 280 ns. At slow_cold,
though, its state sits near 77 mV, where the coarse gear slews at about 0.25 mV/ns. It turned at
about 255 ns, was still walking down at 340 ns (every decision down over the last 40 ns) and did
not lock, so that run locked three codes of four. Code 2 ends at 400 ns again.

## What was not cut, and why

The cal slots stay at 270 ns, because the loop has not settled sooner. At typ (19c513c's deck),
code 46 reaches its lock point about 215 ns after its code change, returning from the coarse
overshoot at the fine gear's one step in four decisions. Code 126 has not settled at all by the
end of its slot. Over its last 40 ns every decision is up, vdet - vref is still -4 mV, and the
phase moves by about 0.4 deg in 40 ns. Its lock flag rose 135 ns after the code change all the
same, because the coarse gear's turn-round gives both decisions in the first lock window. The
post now prints each code's share of up decisions over its window (up_share_codeN), which reads
1 or 0 for a slot that is still slewing (that print left again with cal's one-run deck). Shorter cal slots need a faster return from the coarse
overshoot (the charge path and the sequencer), not a bench change, and code 126 needs a longer
slot or that faster return before its figure rests on a settled waveform.

The step stays at 7 ps. The MOS count stays at 391, because every saving listed in mos-count.md
changes the charge path, the string or the sequencer, and each would need cal and relock rerun at
every corner. The iterations (3.1 a point against a floor of two) were not worked on.

## Runs

Wall minutes of one run on this machine, with at most two of our runs at once beside other work
(load average 5 to 7 on eight cores), so single wall times scatter by 10% or so:

| run | corner | simulated | wall, min | figures |
|---|---|---|---|---|
| cal, 19c513c's deck | typ | 1.21 us | 24.9 | 4 codes, 0.760 deg, 9.162 mW |
| cal, raised-cosine clocks, code 2 to 340 ns | typ | 1.15 us | 20.8 | 4 codes, 0.702 deg, 9.161 mW |
| the same at 3.5 ps | typ | 1.15 us | 39.5 | 4 codes, 0.772 deg, 9.163 mW |
| the same at 7 ps | slow_cold | 1.15 us | 21.8 | 3 codes (code 2 not locked), 5.375 deg, 6.371 mW |
| cal, final deck | typ | 1.21 us | 26.0 | 4 codes, 0.698 deg, 9.160 mW |
| relock, 19c513c's deck | typ | 750 ns | 16.4 | 45.00 ns |
| relock, raised-cosine clocks, step at 320 ns | typ | 570 ns | 10.1 | 48.33 ns |
| the same | slow_cold | 570 ns | 9.7 | 71.67 ns |
| the same | fast_hot | 570 ns | 9.8 | 21.67 ns |
| relock, final deck | typ | 600 ns | 12.3 | 51.67 ns |
| the same at 3.5 ps | typ | 600 ns | 22.4 | 51.67 ns |
| relock, final deck | slow_cold | 600 ns | 12.9 | 71.67 ns |
| relock, final deck | fast_hot | 600 ns | 13.4 | 25.00 ns |

The CI run at 19c513c gave relock 45, 68.33 and 45 ns (typ, slow_cold, fast_hot). relock's
figure depends on where the fine limit cycle stands when the code steps, so it moves by 5 to 20 ns
with any change of the path.

## Run-minutes

At about twice the time of a run here, the final relock costs about 28 CI minutes a run against
37.5, so its three runs take about 84 run-minutes instead of 112. cal keeps its 1.21 us and its
time points and, with the copy back in its run, its five runs stay near 242 run-minutes. The
two benches together come to about 325 of the 355, against a guide of 5 x 20 + 3 x 12 = 136.
Reaching that needs the cost of a simulated microsecond to fall by half or more, and the cal
slots to shorten. Both depend on the circuit: the 320-MOS budget (71 MOS over it now), and a
faster return from the coarse overshoot, which would also let code 126 settle.

## The CI run at 3f65fb1

A fresh-clone `.ci/run` at 3f65fb1 (eight runs at once, no other simulation beside them) took
2345 s. Its wall minutes a run, summed over each bench's runs:

| bench | runs | wall minutes a run | run-minutes |
|---|---|---|---|
| cal | 3 (the two samples stopped at their presets) | 27.6 to 29.0 | 85.5 |
| relock | 3 | 13.5 to 13.9 | 41.1 |
| wake | 3 | 22.8 to 24.1 | 70.8 |
| det | 1 | 5.3 | 5.3 |
| amp | 1 | 5.6 | 5.6 |
| cmp_offset | 30 | 0.3 to 0.5 | 12.1 |
| hold | 3 | 1.2 to 1.3 | 3.8 |
| pd | 1 | 0.2 | 0.2 |
| all | | | 224 |

With the two cal samples, at a nominal cal's time each, the sum comes to about 280 run-minutes
against the 240 aimed at. cal and relock took about half the minutes of the 19c513c run (48.5 and
37.5), on a machine of whose speed against that run's we have no other measure, so the
run-minutes above are what the budget is held against from now on. wake costs more than before
(21.5), because its step is now bounded wherever phase is read (time-step.md). The marks run
from the first en (150 ns) to the clock stop (405 ns), though at typ the loop holds its lock
point from about 260 ns, so an earlier pd would save about 25,000 of its 178,000 points. That
has not been run.

## The CI run at 85e5f60

The tree with cal back in one run took 2276 s in a fresh-clone `.ci/run`. Its run-minutes: cal
5 x 27.2 to 27.4 (136.4), relock 3 x 12.0 to 12.1 (36.2), wake 3 x 21.6 to 22.0 (65.2), det 4.6,
amp 4.5, cmp_offset 10.2 for 30 samples, hold 3.4, pd 0.2: 261 in all, against the 240 aimed at.

## The CI run at 57c5bb7

relock_low (code 2 to 34, slow_cold only, 950 ns) joined the run. The fresh-clone `.ci/run` took
3378 s. Its run-minutes: cal 5 x 32.8 to 33.2 (165.0), relock 3 x 14.4 to 15.4 (44.3),
relock_low 21.7, wake 3 x 25.2 to 25.6 (76.2), det 5.1, amp 4.9, cmp_offset 9.7 for 30 samples,
hold 3.6, pd 0.2: 331 in all, against the 240 aimed at.
Every run took about a fifth longer than the same deck at 3aa9403 (cal 27.1 to 27.8 then), which
the runs do not explain. relock_low started 34 minutes into the run, after the other long runs,
and ended last; it sets the run's 56 minutes. Its code 2 slot (650 ns) is what costs: at
slow_cold code 2's state dithers about its lock point only from about 450 ns.
