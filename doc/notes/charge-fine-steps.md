# Fine steps and steps over each corner's window

## One step in eight decisions while fine (first cut)

The step cannot go much below about 0.45 mV (charge-step-floor.md), so the loop takes fewer steps
instead of smaller ones once it tracks. With `fine` high the charge path fires on one decision in
eight. A twisted ring of four TSPC flip-flops counts clk. Each flip-flop stores the complement of
its input on the rising edge, and an inverter closes the ring, so the ring runs an eight-state
Johnson count. The pulse chain's first gate is a NAND of clk, en, the first flip-flop's complement
and the last flip-flop's output, so `a` falls and the pulse fires only in the count's all-zero
state. While fine is low, an NMOS in the second stage of the first and third flip-flops keeps that
stage high, the ring settles to the all-zero state within two periods, and the path fires on every
decision. The first flip-flop's complement is taken from its second-stage node, which holds it
while clk is high, the only time `a` looks at it. A four-flip-flop Johnson ring also has an
invalid eight-state cycle; fine falls at every code change, refresh step and wake, which clears it.

The first version counted to four with two flip-flops. The loop's limit cycle while tracking was
then 0.69 deg peak to peak at typ, with a period of about 66 ns (relock, schematic, last 220 ns),
over the 0.5 deg aimed at, and the relock figure's settled value, a 40 ns mean, could sit 0.3 deg
off the cycle's centre. One step in eight halves the cycle's amplitude.

fine only changes while en is low or at a clk_seq edge, so the ring is settled before en rises
again. A fine edge that lands exactly on a clk edge can cost or add one step, which the loop
absorbs. The cell has 64 MOS (the ring, its inverter and the wider NAND take 44).

## Steps across the window

The window's bottom, middle and top follow the corner's supply. We take 0.2, 0.45 and 0.7 V at
1.2 V and move them by 1.9 V per volt of vdd, so slow_cold gets -0.028, 0.222 and 0.472 V and
fast_hot 0.428, 0.678 and 0.928 V. The charge bench puts the path on the real state array with
cell 0 selected, the other cells at the window's middle, and counts eight decisions each way at
each level. Steps in mV a decision (charge bench, schematic), down steps as magnitudes:

| corner | up bot | dn bot | up mid | dn mid | up top | dn top | steps_ok | fine_n |
|---|---|---|---|---|---|---|---|---|
| typ | 0.536 | 0.239 | 0.468 | 0.475 | 0.361 | 0.673 | 6 | 4 |
| slow_cold | 0.549 | -0.009 (up) | 0.494 | 0.284 | 0.405 | 0.527 | 5 | 4 |
| fast_hot | 0.487 | 0.439 | 0.424 | 0.648 | 0.314 | 0.819 | 6 | 4 |

Up and down are equal within 2% at the window's centre at typ. The down side went to 0.5 um
devices, which halves the junction charge they dump into vq, and R_d to 13.5 kohm. The first
sizing, with the old 1 um devices and R_d at 11.5 kohm, gave 1.11 mV down at the top of fast_hot's
window (charge bench, fast_hot, schematic).

## Down step at the bottom of slow_cold's window

At slow_cold the window's bottom is 28 mV below vss. R_d returns to vss, so a down decision there
moves the state up, towards vss, and that case fails: 5 of 6 at slow_cold. It cannot be met by
sizing. The down step is proportional to vc, so it falls below 0.1 mV for vc under about 80 mV at
slow_cold. The steering window must sit at least that far above vss at slow_cold
(interp-vc-window-width.md gives -0.04 to 0.49 V there), or the down path needs a return below
vss, which the macro does not have.

| attempt | down step at the bottom, slow_cold (mV) | steps_ok |
|---|---|---|
| 1 um down devices, R_d 15.6 kohm | 0.015 down, too small | 5 |
| 0.5 um down devices, R_d 13.5 kohm | 0.006 up, the wrong way | 5 |
| the same with the stacked up switch below | 0.009 up, the wrong way | 5 |

All three are charge bench, slow_cold, schematic.

## Idle charge bus crept up to vdd

With en low the up switch, a minimum-length PMOS with its gate at vdd, leaks about 3 nA at
fast_hot into the floating charge bus through R_u, against far less on the stacked down side. In
the hold bench the bus rose from 0.51 V to 1.01 V over the 10 us hold (hold, fast_hot,
schematic), and the first state read after the hold shared that charge. The up switch now sits
under a header driven by the same gate, 1.5 um at l = 0.3 um. The bus rose only to 0.65 V over the
same hold. To keep the up step, R_u went to 18.7 kohm and the up switch to 1 um. A header of
2 um at l = 0.5 um gained 0.2 mV more in the hold bench but halved the up steps (0.23 mV at the
middle, charge bench, typ, schematic), so it was not kept.

## In the whole circuit

duiker_analog ties fine low until the sequencer's fine reaches the analog ports, so the loop
still steps on every decision there. With that, relock at typ gave 121.67 ns and 0.857 deg of
dither peak to peak (relock, typ, schematic), against 105 ns in the first cut. The limit cycle
is what fine is for, so the figure should be taken again once fine is wired.

## One step in four again

With the coarse gear, the linear clock drive and the detector's smaller averaging capacitors, one
step in eight left relock at fast_hot at 105 ns (relock, schematic). A code step ends its tracking
stretch 2.7 mV past the lock point, and one step in eight decisions (0.034 mV/ns) took 80 ns to
bring it back (loop-delay.md). The ring is two TSPC flip-flops again, one step in four
decisions, so the fine gear returns twice as fast. The loop's delay is about 11 ns (8.7 ns from vc
to vdet - vref and about 2 ns to the decision, loop-delay.md). The plan's estimate of the limit
cycle, 2 D s / (N T S), then gives 2 x 11 x 0.45 / (4 x 1.67 x S) = 1.5 mV divided by the steering
slope S, 0.32 to 0.62 deg peak to peak over S = 4.6 to 2.4 mV/deg, against 0.5 deg aimed at. At
slow_cold the comparator's hysteresis (loop-delay.md) set the cycle more than the step did, until the
latch tail changed (cmp-latch-resolution.md). The
cell has 73 MOS.

