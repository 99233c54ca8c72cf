# State array read error at slow_cold and fast_hot

The hold bench writes 0.20 to 0.51 V into the 32 cells, holds them 10 us with every switch open
and the charge path idle on vq, then reads them through vc, alternately from both ends of the
pattern. The first cut read back 2.98 mV at typ, 26.2 mV at slow_cold and 5.67 mV at fast_hot
(hold, schematic), against 5 mV.

## Causes

**slow_cold: the write never finished.** The cells held 23.9 mV under 0.51 V straight after the
write, before any hold. The bench wrote through its own NMOS switch (2 um, minimum length) and the
cell's NMOS charge switch (0.5 um, l = 0.3 um), and near 0.5 V both are close to cutoff at ss,
-40 C and 1.08 V with the body effect: about 44 kohm and 32 kohm (DC, slow_cold, schematic). That
is a time constant near 0.6 us on 8.2 pF, against a 580 ns write slot.

**fast_hot: the idle charge bus shared its charge.** The hold itself moved the cells by less than
0.1 mV. The error was in the first read. With every switch open, vq floats, and the charge path's
up switch leaked it from 0.51 V to 1.01 V during the hold. Selecting cell 0 (0.20 V) closed its
charge switch onto that bus, and about 35 fF of bus took 5.9 mV from the cell.

**Every corner: sharing with the buses.** Each read shares the cell with the two buses left at the
previous cell's voltage, 0.3 V away in this read order. With about 45 fF on vq and 40 fF on vc
that is about 3 mV, which is the whole error at typ.

Note also that the bench's `.ic` lines never took effect. The kit's cap_cmim holds its charge on
an inner node behind 55 mohm, so the cells started at 0 V, not 0.35 V.

## Fixes

| change | typ | slow_cold | fast_hot |
|---|---|---|---|
| first cut | 2.98 | 26.2 | 5.67 |
| bench writes through a transmission gate, charge switch 1 um | | 35.1 | 7.15 |
| bench writes through a gated 1 kohm bench source | | 3.55 | 6.95 |
| charge path's up switch stacked under a header, R_u and R_d rebalanced | 3.52 | 3.55 | 4.89 |
| charge switch 0.7 um, 1 us write slot | 3.11 | 2.98 | 4.53 |

Read error in mV (hold, schematic). The bench's write driver is now a 1 kohm source gated by a
bench control, so no bench switch loads vq or limits the write, and the `.ic` lines set the inner
nodes too. The cell's charge switch is 0.7 um at l = 0.3 um, which conducts better near cutoff
than minimum length (about 21 kohm at 0.52 V at slow_cold). A wider switch writes faster but loads
vq, whose charge every cell shares when it is selected. At 0.7 um a write settles within 0.5 mV
in about 1 us from 0.16 V away, so the bench's write slot is 1 us. In the loop the state is
written by steps over many periods, so this sets no new requirement there.

## What remains

The largest error is still the first read at fast_hot. The bench now holds pda high over the
10 us, so the buses sit in the array's power-down clamp, at 0.55 V at fast_hot, and the first read
takes 4.32 mV there (3.08 at typ, 3.27 at slow_cold; hold, schematic). Droop over the 10 us is
0.06 mV or less at every corner (wake-uncalibrated-states.md). The NMOS switches are weak at the top of fast_hot's window (0.93 V):
the sense switch is about 97 kohm there, so vc settles with about 4 ns on its 40 fF. A
transmission gate per switch would fix that but needs 64 more MOS.
