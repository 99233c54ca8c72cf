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
