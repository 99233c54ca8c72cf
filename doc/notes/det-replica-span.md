# Detector span against the replica string

The first replica was a single lower XOR device at 1/m size with its gate on the lower
inputs' DC common mode, under a single upper device. In the XOR the conducting lower device
sees the top of its input swing, so its source (the XOR tail) sat about 70 mV above the
replica's tail. The tails ran at 0.15 V, where the long-L tail's current still moves by
about 9% per 50 mV, and the detector span came out 11% above the string span at typ
(0.371 V against 0.333 V).

The replica is now a half-width copy of the XOR's lower pair on the same coupled inputs
(lop, lon), its drains joined under one upper device whose gate sits at vdd, the top of the
upper inputs' swing, over four of the XOR's tail units. Its tail sees the same gate
waveforms as the XOR tails, so it sits within a few millivolts of them at every corner. A
version with a replica upper pair on the reference agreed within 0.5% in the scratch bench;
one device less kept duiker_vref within its 70 MOS. A small capacitor on the other coupled
pair (lrp, lrn) stands for the replica's gates, so both XOR inputs see the same load.

## Replica of the full-swing XOR

With both levels at full swing the cells' tails dip at every crossing of either level, and a
replica with its gates at vdd no longer sees the same tail voltage. The replica now sits in
`duiker_det` beside the cells: a quarter of each cell (lower pair, upper pair with its drains
joined, two tail units) on the same conv outputs, whose joined drains (rep) carry the string
of `duiker_vref`. Its upper devices are narrowed to the cells' current density with the bleeds
included. The string's top now holds 40.5 units so that the taps centre on the loads' common
mode with the bleeds' 75 uA a side. The 16u string units measure 0.5% above an eighth of the
2u load halves in the PDK's rppd at all three corners (operating point, schematic), so the
string unit is drawn 0.5% shorter (4.875u).

## Replica under the CML levels

With the CML conv the replica read the span short: eta rose from 0.980 to 1.085 at typ (det
bench, schematic, replica tails 6u), with the span at 335 mV against 357 mV before. In a
scratch testbench of the detector (typ, schematic) the cells' tails carried 4.19 times the
replica's current against 4.09 with the inverter conv, and the replica's tail node sat 40 mV
under the cells' (0.19 against 0.23 V). The CML levels cross at about vdd less 0.22 V, lower
than the PMOS output stage's crossings, and the replica's narrowed upper devices leave its
tail less room there.

| replica tails | corner | eta | span, mV | least slope, mV/deg |
|---|---|---|---|---|
| 6u | typ | 1.085 | 335 | 3.92 |
| 6.5u, 5 fF on the mux node | typ | 1.042 | 358 | 3.79 |
| 6.8u (drawn) | typ | 1.011 | 371 | 3.67 |
| 6.8u (drawn) | slow_cold | 1.121 | 276 | 3.26 |
| 6.8u (drawn) | fast_hot | 0.842 | 344 | 2.45 |

(det bench, schematic.) At slow_cold the replica's current while switching lies 13% under its
operating point (the string's span fell from 148 to 131 mV over the first 250 ns), so its
tail loses much more at the crossings than the cells' tails do, and eta is 12% high. Widening
the replica's tails only scales it, so the drawn width is a trim for typ. The replica has to
see the cells' tail voltage at every crossing, for example by carrying the cells' bleeds in
its upper quad, so that its upper devices need no narrowing. That is not done yet.

At fast_hot eta fell to 0.842 (it was 0.994 with the inverter conv). The conv's output there
runs from 0.72 to 1.21 V at vdd = 1.32 V (det bench, fast_hot, schematic, level 3), against
0.61 to 1.12 V at typ and 0.57 to 1.00 V at slow_cold. Its high level stays 0.11 V under vdd,
so the output stage does not steer fully, and with the low thresholds of the hot fast corner
the XOR's off devices still conduct. The conv's swing and its steering at fast_hot have to be
set together with the replica before eta can hold within 1% over the corners. Status: open.
