# Skew from an unequal limiter load

In the first scratch runs the output's limiter carried the 40 fF next-stage load and the
reference path's limiter did not. The reference then led the output at the XOR by 4 to 6 deg
(more than the 3 deg allowed), because a limiter output moves about 1 ps per femtofarad.

The detector now puts a copy of that load (40 fF of cap_cmim a side) on its limiter's
outputs, and the replica's and the XOR's gates are split so that each XOR input drives the
same devices.

On the clock path (det bench, typ) the reference still leads the output at the XOR by about
7 deg against the axis taken halfway between the top of quadrant 3 and the bottom of
quadrant 0, and the detector's zero lies 5 deg above that axis. Status: open. The mux is a
copy of the interpolator's summing stage, but the interpolator's pairs all carry current
(8% in the opposite pairs) and its summing node is driven from both LO phases; the
difference has not been traced yet.

## Skew by reference with one limiter cell

Both paths now instance the one `duiker_lim` cell, each with 40 fF on its outputs, and each feeds
its own `duiker_conv`. The det bench prints the skew of the reference path's limiter, load and
conv against the output path's, from the mux node and the summing node to the two XOR levels,
for each reference at one interpolator state (mid-quadrant).

The limiter's delay follows its input amplitude. The mux's single pair at 40 units gave 95 mV
of fundamental against 67 to 84 mV at the summing node, which carries a vector sum, and the
skew came out at 5.4 deg on I, 1.1 on Q, 8.3 on -I and 1.8 on -Q (det bench, typ, schematic).
With the mux at 30 units the two amplitudes agree at mid-quadrant:

| reference | typ | fast_hot |
|---|---|---|
| I | 4.5 | 5.3 |
| Q | -0.3 | 3.2 |
| -I | 5.3 | 6.3 |
| -Q | 0.2 | 3.0 |

(deg, det bench, schematic; slow_cold has no figure because its conv does not switch.)
The summing node's amplitude still moves by about 20% over a quadrant, so the skew also moves
with the code. I and -I use the same filter outputs with the pair's inputs exchanged, so their
1 deg difference points at an imbalance between the two sides of a path (filter outputs, mux
pair or the conv's unequal rise and fall), and I sits 4 to 5 deg above Q at typ although the
filter's I and Q amplitudes agree within 1%. Status: open, not traced. A limiter that limits
harder ahead of its output stage would cut the amplitude dependence.

## Skew with the CML conv, and where I and -I differ

With the CML conv (det bench, typ, schematic, replica tails 6u) the skew came out at 4.35 deg
on I, 1.82 on Q, 5.28 on -I and 1.82 on -Q. The det bench now also prints the phase of the mux
node's zero crossings less that of its fundamental (mux_edge). It is +5.0 deg on I and -I and
-5.8 deg on Q and -Q at typ. The filter's outputs already differ the same way: from the same
run, the crossings of ip - in lie 5.8 deg after their fundamental's and those of qp - qn 3.3 deg
before it. Their harmonics (mostly the third of the buffer's square wave) leave the two stages
of the filter with different phases on the I and the Q outputs, and the mux's single pair
passes them on. The limiter switches on the crossings, so its output follows them, while the
skew is taken against the mux node's fundamental. The summing node mixes I and Q, and its
crossings move by -8 to +7 deg against its fundamental over a quadrant, but the output
limiter's output follows the summing node's fundamental within 1.6 deg over the sweep.

So about half of the 2.5 deg between the I and the Q references comes from the filter's
harmonics. A low-pass on the mux node would cut them, but any capacitance there also delays
the reference against the output (5 fF of cap_cmim a side moved the detector's zero by 0.8
deg and the skew by less than 0.4 deg, det bench, typ).

The common part of the skew (the reference leads) was set by the limiter's load. In a scratch
testbench (typ, schematic) 10 fF more on the reference limiter's outputs delayed the
reference path by 3.1 deg, so its dummy load went from 40 to about 48 fF (5.7u square).

With the drawn cells (det bench, schematic):

| corner | I | Q | -I | -Q | mux_edge I | mux_edge Q | quadrature |
|---|---|---|---|---|---|---|---|
| typ | 2.17 | -0.56 | 2.20 | -0.56 | 5.11 | -5.92 | 0.32 |
| slow_cold | -2.16 | -3.76 | -1.75 | -3.76 | 6.41 | -12.32 | 0.59 |
| fast_hot | 1.96 | -0.30 | 1.95 | -0.29 | 3.11 | -0.78 | 0.27 |

(deg.) I and -I now agree within 0.4 deg at every corner. The I to Q difference is 2.7 deg at
typ, 1.6 at slow_cold and 2.3 at fast_hot, while the mux node's crossings on I and Q lie 11, 19
and 3.9 deg apart, so the filter's harmonics explain part of it but not all. Q and -Q miss the
3 deg limit at slow_cold by 0.76 deg, and the filter's quadrature error there is 0.59 deg
against 0.5. Status: open. The next steps are to take the filter's third harmonic out of the mux path (or
out of the filter) and to compare the two paths' delays against each limiter's input amplitude
at slow_cold.

## Skew from the filter's third harmonic

We traced the I to Q difference in a scratch testbench of the clock path: bias, buffer, filter,
interpolator held at the det bench's eighth level (vc = vcmid - 0.09 V, quadrant 1), detector
and string, with the reference switched from -I to I, Q and -Q every 7 ns and the phases taken
over the last eight periods of each (typ, schematic). It reproduces the det bench: 2.09 deg on
I, -0.56 on Q and -0.59 on -Q. The first reference (-I) had not settled after 10 ns from the
operating point, so it is left out of the figures below.

The same detector fed from pure sines, with the output's limiter on a sine at the det bench's
relative phases, gave 1.67, 1.61 and 1.62 deg on I, Q and -Q (-I 1.77). So the XOR's input
capacitance, its kickback onto the conv and the conv's loading move the delay by less than
0.2 deg with the relative phase, and the detector's own curvature is not the cause. A third
harmonic of 10% added to the sines, phased so that the crossings of I come early and those of
Q late (1.2 and -2.2 deg at the mux node), gave 2.39 on I and 1.22 on Q. The limiter switches
on the crossings of its input, and its input is fast enough to carry the filter's third
harmonic, which moves the crossings of I and Q by +5 and -6 deg against their fundamentals at
typ. About a quarter of that reaches the XOR.

A low-pass ahead of the limiter removes it. The table gives the skew for each change and how
far the summing node's phase against the mux node moved (the det bench's axis):

| change | I | Q | -Q | axis moved |
|---|---|---|---|---|
| none | 2.09 | -0.56 | -0.59 | 0 |
| 20 fF more on the mux node | 0.71 | -0.89 | -0.92 | +7.9 |
| 40 fF more on the mux node | -1.11 | -1.69 | -1.72 | +16.6 |
| 60 fF more on the mux node | -2.71 | -2.69 | -2.71 | +23.5 |
| mux tails 22 units instead of 30 | -0.62 | -2.57 | -2.60 | +0.6 |
| mux loads 600 ohm instead of 800 | -0.78 | -3.04 | -3.07 | -4.6 |
| 30 fF at the limiter's inputs | 0.26 | -0.61 | -0.63 | +2.6 |
| 60 fF at the limiter's inputs | -1.16 | -1.08 | -1.08 | +4.3 |
| 60 fF at the limiter's inputs, mux loads 700 ohm, no 5 fF on the mux | -1.31 | -1.50 | -1.50 | -0.7 |

(deg, scratch testbench, typ, schematic.) A smaller mux amplitude alone does little; the pole
does the work. The pole on the mux node alone also delays the reference path by 28 deg against
the output path (60 fF, from ip to the reference level). In the det bench (60 fF on the mux
node, dummy load cut to 38 fF, typ, schematic) the skew came out at 0.37, 0.11, 0.40 and 0.11 deg, but the sweep moved 26 deg off
the axis: the bottom of quadrant 1 no longer reached code 0 (k0_reach 0), and at slow_cold the
post script stopped because no level lay between -20 and -50 deg. That change was dropped.

With the pole at the inputs of `duiker_lim` instead (60 fF a side, cap_cmim 6.3u square), both
paths, the mux node and the interpolator's summing node, are filtered and delayed alike. With the mux loads at
800 ohm and 5 fF the mux node, being lighter, moved 4.3 deg more than the summing node; in the
det bench (typ, schematic) this left the skew at 0.50, 0.37, 0.53 and 0.36 deg but moved the
sweep 6.5 deg and the least slope to 3.38 mV/deg, as the points then fell further out on the
detector's curve. Taking the mux loads to 700 ohm (rppd 2u by 5.2u) and dropping the 5 fF
keeps the axis within 1 deg of where it was, and the dummy then goes from 48 to 36 fF (4.9u
square) for the common skew.

With that, the replica of det-replica-span.md (upper devices 0.9u, tails 7.42u) and the conv's
4.4 and 2 kohm loads, the det bench gives (schematic, no mismatch):

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| skew I / Q / -I / -Q, deg | 2.65/2.33/2.68/2.32 | -0.29/0.05/-0.05/0.05 | 3.46/2.93/3.46/2.93 |
| spread of the skew, deg | 0.36 | 0.35 | 0.54 |
| eta | 1.005 | 0.966 | 0.825 |
| least slope, mV/deg | 3.757 | 3.297 | 2.583 |
| zero, deg | 0.42 | -0.22 | 2.32 |
| output amplitude, mV | 225 | 166 | 214 |

The spread fell from 2.7, 2.0 and 2.3 deg to under 0.6 at every corner, and eta and the least
slope improved at typ and slow_cold. At fast_hot eta fell from 0.842 to 0.825 and the skew on I
and -I rose to 3.46 deg. The pole takes about 10% off the limiter's output (from about 253
to 225 mV at typ), and at fast_hot the conv then steers the XOR less fully, which is the fault of
det-replica-span.md made worse. The cells were therefore left as they were. Status: open. The
pole has to come with a conv that steers fully at fast_hot; a conv with 2.3 kohm output loads
at fast_hot alone is in det-replica-span.md.

### The cut in the whole circuit

The cut above (limiter input pole, mux loads 700 ohm, dummy 36 fF, replica upper devices 0.9u
and tails 7.42u, conv loads 4.4 and 2 kohm) was also run in the whole circuit's relock bench
(schematic, 7 ps maximum step). Relock took 81.67 ns at typ, 101.67 ns at fast_hot and the whole
window (349.97 ns) at slow_cold, against 91.67 ns at fast_hot for the cells as drawn in the same
run. At slow_cold the first decisions after the step went up, as after a wake
(wake-bias-wait.md), and stepped vc about 5 mV past its final value; the tracking steps then
took the phase down at about 0.1 deg in 20 ns, and its slow wander of 0.7 deg peak to peak
never stayed within the 0.5 deg band. The cut would have lost a met row, so it was not taken.
The det bench on the cut at typ repeated the figures above (eta 1.005, skew 2.65, 2.33, 2.68 and
2.32 deg), and the amp bench gave 0.56 dB of flatness at typ against 0.45.
