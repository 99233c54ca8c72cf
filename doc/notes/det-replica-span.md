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

## Replica width and conv swing over the corners

We traded the two faults above against each other in a scratch testbench of the detector alone:
bias, reference mux, both limiters, both convs, XOR, replica and string, with sine sources on the
quadrature inputs and a limiter on the output path fed 60 deg and then 120 deg from the reference
(schematic). It averages the XOR's upper-device currents and the replica's current over the last
5 ns of each 12 ns phase, and gives p, the cells' slope over 90 deg divided by the replica's
current. p is not eta, but its ratio between corners follows eta's: with the cells as they were
p gave slow_cold/typ = 1.115 against 1.109 from the det bench. At fast_hot it reads the fault
short (0.911 against 0.833), because the det bench's fit spans the whole detector range.

| replica upper devices | conv loads (gain, output) | p typ | p slow_cold | p fast_hot | slow_cold/typ | fast_hot/typ |
|---|---|---|---|---|---|---|
| 0.547u (drawn) | 3.3k, 1.6k | 0.895 | 0.998 | 0.816 | 1.115 | 0.911 |
| 0.75u | 3.3k, 1.6k | 0.862 | 0.905 | 0.809 | 1.050 | 0.939 |
| 1.5u | 3.3k, 1.6k | 0.828 | 0.787 | | 0.951 | |
| 0.75u | 4.4k, 1.6k | | | 0.826 | | |
| 0.75u | 3.3k, 2k | | | 0.855 | | |
| 1.05u | 4.4k, 2k | 0.907 | 0.869 | 0.863 | 0.957 | 0.951 |
| 0.8u | 4.4k, 2k | | 0.925 | | | |
| 0.9u, tails 7.1u (tried) | 4.4k, 2k | 0.885 | 0.879 | 0.828 | 0.994 | 0.935 |

(scratch testbench, replica tails 6.8u unless given, schematic.) Widening the replica's upper
devices removes most of the slow_cold fault. At the lower level's crossings the cells' upper
sources carry half of their tail each and rise, while the replica's joined node carries all of
its tail through one narrow device and stays low, so the replica's tail is squeezed more, and
most at ss, -40 C. The narrowing to the cells' current density matched the steady state only.

At fast_hot a larger conv swing helps more than a larger gain stage swing: 2 kohm output loads
(0.55 V a side) took the low level from 0.71 to 0.61 V (scratch testbench, fast_hot) and gave
p 6% more, against 2% from 4.4 kohm in the gain stage. Both cost no current and no MOS. The
low level falls to 0.52 V at typ and 0.49 V at slow_cold, where the cells' current at 60 deg
moved by less than 1% (scratch testbench).

With both changes (replica upper devices 0.9u, tails 7.1u, conv loads 4.4 and 2 kohm) the det
bench gives (schematic, no mismatch):

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| eta | 1.037 | 0.999 | 0.892 |
| least slope, mV/deg | 3.880 | 3.330 | 2.713 |
| zero, deg | -0.36 | -2.47 | 1.49 |
| skew I / Q / -I / -Q, deg | 2.30/-0.60/2.34/-0.60 | -2.20/-3.79/-1.78/-3.80 | 2.09/-0.16/2.08/-0.15 |
| replica span, mV | 392 | 315 | 360 |

Without them eta was 1.011, 1.121 and 0.842 and the least slope 3.67, 3.26 and 2.45 mV/deg
at typ, slow_cold and fast_hot (det bench, schematic).

The scratch testbench put eta at typ near 1.00, but the det bench read 1.037, worse than the
1.011 before, and the skews at typ moved by 0.04 to 0.14 deg. The cells were therefore left as
they were. The replica's tails set eta at all corners together, and the note above found about
half of a tail change in eta at typ, so tails near 7.6u should bring typ back to about 1.00 and
move slow_cold and fast_hot down by about as much (near 0.96 and 0.86). That has not been run.

eta at fast_hot is still 11% low with both changes. The replica sums both upper devices'
currents, so it cannot
see what the cells lose to incomplete steering and to the leakage of their off devices, which
is largest at ff, 105 C. A larger conv swing would help further, but the low level at slow_cold
(0.49 V) leaves little room for the tails. With 2.3 kohm output loads p rose 4% at fast_hot
(0.864), but at slow_cold the low level fell to 0.43 V, the cells' current at 60 deg dropped by
8% and p rose to 0.925 (scratch testbench, schematic), which would take the least slope at
slow_cold close to its 3 mV/deg and eta there up by 5%, so 2 kohm is the larger swing to try.
Status: open at all three corners, the cells unchanged.

## Replica at 0.9u with the larger conv swing, trimmed

We tried the replica's upper devices at 0.9u and the conv's loads at 4.4 and 2 kohm, as above,
together with the limiter's input pole of det-reference-skew.md. The replica's tails only
scale the span, so eta follows the tails' width at every corner alike (7.35u to 7.42u moved
it by 0.5 to 0.75%). Attempts (det bench, schematic, no mismatch):

| cut | corner | eta | least slope, mV/deg |
|---|---|---|---|
| upper 0.8u, tails 7.6u, 60 fF on the mux node | typ | 0.961 | 3.64 |
| upper 0.9u, tails 7.35u, limiter pole, mux 800 ohm | typ | 1.021 | 3.38 |
| the same | slow_cold | 0.964 | 3.10 |
| upper 0.9u, tails 7.35u, limiter pole, mux 700 ohm | typ | 1.013 | 3.76 |
| the same | slow_cold | 0.970 | 3.30 |

The first three rows moved the sweep against the detector's zero (by 26 and 6.5 deg), so their
eta and least slope come from other parts of the curve and do not compare with the rest.

With tails of 7.42u eta came out at 1.005 at typ, 0.966 at slow_cold and 0.825 at fast_hot
(det bench, schematic; the whole table is in det-reference-skew.md). The ratio of fast_hot to
typ is 0.82, against 0.83 for the cells as drawn and 0.86 for the same replica and conv without
the pole, so no width of the tails brings both typ and fast_hot closer to 1 than the cells as
drawn. With 2.3 kohm output loads in the conv as well (the same cut at fast_hot only, the det
bench's deck run by plain ngspice, schematic) eta rose to 0.878, the least slope to 2.64 mV/deg
and the spread of the skew was 0.67 deg. That was not run at typ or slow_cold, where the note
above found the conv's low level falling to 0.43 V with these loads. Status: open.

## Superseded

The replica is now driven in phase on its own loads, with the string across its outputs
(det-reach-crossing.md).
