# Full-swing drive of the XOR levels

The XOR now takes both levels from `duiker_conv`, one cell a path: the output path's conv sits
on out± and the reference path's conv sits behind the reference limiter and its 40 fF dummy
load. Each conv couples the CML signal through 54 fF onto a self-biased inverter, squares it in
a second inverter and drives the XOR gates from an output stage whose low level sits one PMOS
threshold above ground. The figures below come from a scratch testbench of the detector alone
(conv, XOR, averaging and string, with a stand-in output stage and `duiker_lim` in both
paths), typ, schematic. vdet was read as a 5 ns mean after 55 ns, where it moved less than
0.03 mV from the 5 ns before; the slope is taken between 0 and 45 deg.

## Failures met on the way

| conv and XOR | result |
|---|---|
| weak cross-coupled pair between the two sides | the pair latched, a and ab stood still |
| 50 kohm poly feedback, 0.5u/1u first inverter | transitions of about 200 ps, XOR slope 0.47 of the string's |
| larger inverters, rail-to-rail output, 2u XOR devices | tails fell to 0.17 to 0.20 V, slope 0.54 of the string's |
| NMOS output stage with its source raised by a diode | body effect left the pull-down off, levels stuck high |
| PMOS pull-down to a threshold above ground, 4u XOR devices | tails at 0.30 V, eta 0.971 |
| as above, 50 uA bleeds and a larger conv | eta 0.956, 0.3 mA more |
| as above, 8u XOR devices | eta 0.895 |
| as above, 3u XOR devices | eta about 1.00 at 45 deg (zero point taken from the 4u run) |

The poly feedback resistor failed because a 50 kohm rppd carries tens of femtofarads of its
own, which loads both ends of the first inverter. A long NMOS in triode (0.3u/2u, gate on the
conv's supply) gives about 100 kohm with almost no capacitance, and the first inverter then
swings nearly rail to rail.

The rail-to-rail levels failed for a less obvious reason. Two complementary CMOS signals cross
at VDD/2, and at that moment both gates of a pair sit at 0.6 V. The stacked upper and lower
pairs then cannot carry the tail current, and the tail falls into triode four times a period
(two crossings of each level). With about 60 ps a crossing that is a large part of the period,
and the lost current depends on how the crossings of the two levels line up, so the slope
suffers. Raising the low level moves the crossings up to about 0.85 V. An NMOS output stage
cannot do it with its source lifted, because its body stays at ground. A PMOS pull-down driven
from the other side of the conv stops by itself one threshold above ground (about 0.53 V) and
turns the XOR devices off well enough.

Wider XOR devices made it worse, as the CML first cut had already shown. They load the conv
(slower edges) and put more capacitance on the upper quads' sources. Wider bleeds made it worse
too: 37.5 uA (three long-L units) a source node was kept.

The 50 kohm poly feedback was first replaced by a long NMOS in triode. That left the first
inverter without a defined bias at slow_cold, where the NMOS's gate drive at mid-rail is below
its threshold, so the drawn cell uses a 20 kohm rppd (33u by 0.5u) instead.

## On the clock path

The det bench (schematic) with the conv and 3u XOR devices as drawn:

| figure | typ | fast_hot | slow_cold |
|---|---|---|---|
| eta | 0.981 | 0.994 | no figure |
| least slope, mV/deg | 3.66 | 3.06 | no figure |
| zero, deg | 3.8 | 3.9 | no figure |
| replica span, mV | 357 | 307 | no figure |

Both tails and the replica carry about a third more than the nominal 12.5 uA a unit, because
the long tails (3u/2u) and the bias diode (1u/0.5u) differ in length. The span and the cells
scale together, so eta does not see it.

At slow_cold the conv does not work. Its first inverter is biased at its own trip point, about
VDD/2 = 0.54 V, and at ss, -40 C and 1.08 V that is at or below both devices' thresholds. The
inverters then have almost no gain at 2.4 GHz: in a scratch testbench of `duiker_lim` and
`duiker_conv` alone (slow_cold, schematic) the first inverter swings 0.1 V, the second 0.11 V and
the output 0.94 to 1.02 V, so the XOR does not switch and the det bench's averaged XOR current
stays within a few microamperes of zero. Wider second inverters (6u/12u), a wider first inverter
(3u/6u), a 150 fF coupling capacitor and a limiter output of 0.37 V a side (700 ohm loads) did
not change that: with the larger input the first inverter still swung less than its input
(0.30 V from 0.35 V), and the output only 0.86 to 1.05 V. A self-biased CMOS inverter cannot amplify at this corner,
whatever its size. The way out is a conv whose gain stages stay in strong inversion at 1.08 V
and -40 C, for example a CML stage with a large load swing (about 0.6 V a side, which costs
about 1 mA at 25 fF and 30 ps) driving the PMOS output stage, or a larger swing from the
limiter's output stage.

## CML drive for slow_cold

The conv is now two CML stages from nb with no inverter: a gain stage of 0.15 mA into
3.3 kohm and an output stage of 0.35 mA into 1.6 kohm (6u pair), whose outputs drive the XOR
gates directly. Its levels (scratch testbench of the detector with sine sources, schematic) run
from 0.55 to 1.01 V at slow_cold and from 0.60 to 1.13 V at typ. The high level sits near vdd
and the low level turns the XOR pairs off, as the PMOS output stage's levels did, and both
edges come from the same RC, so rise and fall are equal. The cell has 7 MOS instead of 13 and
needs no start-up, because nothing in it is self-biased. It takes nb as a new port.

Attempts on the way, each in the same scratch testbench at slow_cold:

| conv | XOR level, V | why it failed |
|---|---|---|
| self-biased inverters as drawn | 0.93 to 1.02 | no gain at the inverters' trip point |
| CML gain stage of 0.3 mA into 2.2 kohm ahead of the coupling capacitors | 0.89 to 1.01 | gain stage 0.62 to 0.97 V, inverters still at unity gain |
| the same into 4.3 kohm | 0.86 to 1.03 | first inverter in 0.31 to 0.74 V, out 0.33 to 0.72 V |
| one CML stage of 0.35 mA into 1.6 kohm on the XOR | 0.60 to 0.98 | the limiter's 0.22 V a side does not steer the pair fully |
| two CML stages (drawn) | 0.55 to 1.01 | works |

The inverters' failure holds for any size. At their trip point both devices carry a few
microamperes in weak inversion, so an inverter's gain-bandwidth stays near 2 GHz however wide
it is drawn, and even a 0.43 V input swing came out of the first inverter unamplified.

## Status

The conv switches the XOR at slow_cold. The figures of the det bench are in
det-replica-span.md and det-reference-skew.md.
