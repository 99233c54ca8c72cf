# Square XOR levels and a replica with its bleed: attempts

The detector's regime asks for square XOR levels: each level's 10-90% edge at most 30 ps at
every corner and the XOR's output current in transition at most a quarter of each period. Then
the averaged product is a triangle whose slope is exactly the fully steered tail current times
R_L, and a static copy of that tail and load (the replica) is exact. With the CML conv the
levels are nearly sinusoids (134 to 140 ps for the slower edge, det bench below), and the
curve bends towards the ends of the range. This note records the attempts at square levels, a
replica with a copy of the bleed, and what the det bench gives on the cells as they stand.
None of the attempts was taken, so the cells are unchanged.

## A det bench with twelve levels

To judge square levels the det bench needs more settled levels inside +/-45 deg and a few more
figures. A scratch version of it stepped the interpolator through twelve levels of 56 periods
(five on each side of the Q axis, and the two ends of the vc window for the reach) and then
switched the reference three times, for about the same simulated time as the eight-level bench
(337.5 ns against 367.5 ns). Its post script kept every figure the bench printed and added the
ones below. The det bench in the tree now sweeps twelve levels of its own, six a quadrant 11
deg apart (doc/notes/det-bench-settling.md), and det_slope is judged on them.

| figure | meaning |
|---|---|
| levels_in_range | settled sweep levels within +/-45 deg of the axis |
| eta | slope of the straight line through those levels against the string's span (the fit used to take +/-50 deg) |
| curvature_deg | largest departure of vdet from that line, in degrees |
| edge_out_ps, edge_ref_ps | worst 10-90% edge of the output's and the reference's XOR level over the sweep |
| transition_share | largest share of a period in which the XOR's differential output current lies under 80% of its full value |
| xor_tail_v, replica_tail_v | lowest mean tail voltage of the XOR cells and of the replica over the sweep |
| conv_delay_move_deg | spread of the conv's phase from out+- to its XOR level over the sweep |
| out_amp_range_db | spread of the output's amplitude over the same levels |

Every vdet still comes from a settled mean (0.2 uA between the last two windows of four
periods), so no figure rests on an unsettled level.

The det bench in the tree prints the same figures on its own eight levels, over the six levels
whose vdet is checked as settled, and it keeps eta's fit over +/-50 deg. With four or five levels
inside +/-45 deg its curvature is a rough figure. On the cells with the detector's smaller
averaging capacitors and the switching clock drive it gave (det bench, schematic):

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| edge_out_ps, edge_ref_ps | 138.3, 137.9 | 139.0, 138.9 | 134.9, 135.8 |
| transition_share | 0.734 | 0.724 | 0.699 |
| xor_tail_v, replica_tail_v | 0.219, 0.166 | 0.092, 0.064 | 0.385, 0.322 |
| levels_in_range, curvature_deg | 4, 0.82 | 5, 1.36 | 4, 0.44 |
| conv_delay_move_deg, out_amp_range_db | 0.98, 0.75 | 1.45, 1.10 | 0.33, 0.66 |

With the linear clock drive the figures at slow_cold (det bench, schematic, the row's corner)
are edges of 138.2 and 138.3 ps, a transition share of 0.764, tails at 0.091 and 0.063 V,
curvature 2.00 deg over five levels, conv_delay_move_deg 1.20 and out_amp_range_db 1.30. Every
one of them is outside the regime the detector needs (30 ps, 0.25, 0.3 deg, 0.1 deg), because
the conv still gives near-sinusoids.

## Attempts at a square conv

All were run in a scratch testbench of the detector alone: bias, the reference mux on sine
filter outputs (100 mV a side), `duiker_lim` in both paths (the output's fed a 2.4 GHz sine
through 800 ohm), `duiker_det` with both convs, and the string, with the output 45 deg from the
reference, read over the last eight periods of 14 ns (schematic, about a minute a point).

| conv | slow_cold | typ | why not taken |
|---|---|---|---|
| CML gain stage (0.3 mA, 2.2 kohm), 50 fF onto self-biased inverters, output inverters | levels 0.31 to 0.58 V, the XOR does not switch | rail to rail, edges 85 to 104 ps | no gain at slow_cold |
| the same with an 8u gain pair | levels 0.29 to 0.73 V, does not switch | | as above |
| two CML stages (0.15 and 0.3 mA, the second into 1.8 kohm) ahead of the inverters | levels 0.24 to 0.66 V | | the inverter's input swings 0.34 to 0.71 V and it follows with unity gain |
| two push-pull stages with a set bias, then an output inverter | rail to rail, edges 57 to 97 ps, tails 0.045 to 0.056 V | edges 41 to 59 ps, transition share 0.53 to 0.61 | tails starve at slow_cold |
| as above, output NMOS on a diode-raised source | levels 1.02 to 1.23 V | | the pull-down lost its drive |
| as above, PMOS follower as pull-down | levels 0.61 to 0.97 V, edges 50 and 109 ps, tails 0.064 V | | slow fall, tails starve |
| as above, output inverter skewed (20u PMOS, 3u NMOS) | edges 98 and 100 ps, tails 0.063 V | | no faster |

A self-biased CMOS inverter at ss, -40 C and 1.08 V sits at its trip point with both devices in
weak inversion (1.5 uA through a 1u/2u inverter, DC sweep at slow_cold), so at 2.4 GHz it has
no gain. In a scratch testbench of two inverters alone, fed through 50 fF from a sine into 28 fF
(slow_cold, schematic), the first inverter's input had to swing from 0.20 to 0.88 V before the
second swung rail to rail, and with 0.29 to 0.80 V the first gave 0.32 to 0.77 V. A CML stage
gives about 0.2 V a side from the limiter at that corner.

The push-pull stage works there. Each device's gate has its own coupling capacitor; the PMOS
gate rests on a mirror line and the NMOS gate on the stage's own output through 20 kohm, so both
devices carry a set current and the stage gains about 1.5 to 2 at 2.4 GHz where an inverter
gives 1. Two of them and an output inverter took the levels rail to rail at every corner, but
the edges stayed two to three times too slow: every stage follows the sine it is given, and the
chain as a whole gains too little at 2.4 GHz to clip it hard.

Rail-to-rail levels with slow edges then hurt the XOR. Both levels cross at mid-rail (0.54 V at
slow_cold), where the upper pair cannot carry the tail current, and with 60 to 100 ps edges a
crossing of one level or the other is nearly always under way when the two lie 45 deg apart.
The tails sat at 0.045 to 0.056 V at slow_cold and the XOR carried 398 to 415 uA against 490 uA
with the CML levels, which would have taken the least slope at slow_cold under its 3 mV/deg.
The CML levels cross about 0.2 V under vdd and leave the tails their headroom, so the CML conv
stays until a chain gains enough to make edges of 30 ps, at which point the crossing is short
enough not to matter.

The XOR with 4u upper devices of four fingers and bleeds of four tail units (so that a quarter
replica would hold whole units) left the tails at 0.080 V at slow_cold with the CML conv, against
0.095 V for the cells as drawn in the same scratch testbench, and was not taken either. The
narrow fingers, the larger bleed and the wider devices were not tried apart.

## Replica with a copy of the bleed

This section is about the replica before it was driven in phase (det-reach-crossing.md).
The replica was a quarter of each cell on the same levels, its lower and its upper drains
joined, with its upper devices narrowed to 0.547u for the cells' current density and its tails
widened to 6.8u as a trim for typ. We tried a replica in which every device runs at the cells'
current density without a trim: 0.75u lower and upper devices, two tail units (6u) and a quarter
of one bleed (1.125u by 1u) on its middle node. It then carries the tail and a quarter of the
bleed, 137.5 uA for every 100 uA switched, so the string's units became R_L/22 (a load half
eleven times as wide, 4.875u long, which matches R_L/22 within 0.03% in the kit's rppd at every
corner) instead of R_L/16, with the same 40.5 units on top to centre the taps.

On the det bench at slow_cold (schematic) the copied bleed brought the replica's tail from 27 to
19 mV under the cells' (0.072 against 0.091 V), but eta rose from 1.149 to 1.193 and the
replica's span fell from 275.7 to 264.8 mV. The replica still reads a larger share of its tail
current than the cells deliver as a switched difference, because the cells' levels are sinusoids
and their current spends 76% of each period in transition. With the CML conv no static or
quarter-cell replica can copy that, so this cut was not taken. It belongs with square levels.

The replica's drain is the string's bottom. With the taps centred on the loads' common mode,
the bottom lies a quarter of the span (about 70 mV at typ) under the loads' mean, and holding
the replica's drain at the XOR's drain voltage would need a cascode or a separate string. That
was not tried.

## Figures

The twelve-level bench, on the cells as they stand (CML conv, replica as drawn), schematic:

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| levels within +/-45 deg | 8 | 8 | 9 |
| least slope, mV/deg (eight-level bench) | 3.166 (3.67) | 2.979 (3.263) | 2.530 (2.45) |
| eta (eight-level bench) | 1.003 (1.011) | 1.149 (1.121) | 0.824 (0.842) |
| curvature, deg | 0.86 | 1.22 | 1.68 |
| worst 10-90% edge, output and reference level, ps | 137.7, 137.4 | 139.6, 138.2 | 134.6, 136.0 |
| XOR current in transition, share of a period | 0.749 | 0.762 | 0.737 |
| XOR and replica tails, V | 0.219, 0.166 | 0.092, 0.064 | 0.385, 0.322 |
| zero, deg | -0.07 | -3.00 | 1.57 |
| skew I / Q / -I / -Q, deg | 2.17/-0.56/2.20/-0.56 | -2.16/-3.75/-1.70/-3.76 | 1.96/-0.30/1.95/-0.29 |
| mux_edge I / Q, deg | 5.11/-5.92 | 6.41/-12.32 | 3.11/-0.78 |
| quadrature error, deg | 0.32 | 0.53 | 0.26 |
| conv's delay, spread over the sweep, deg (output amplitude spread, dB) | 0.99 (0.70) | 1.29 (0.98) | 0.30 (0.72) |
| k0_reach, k31_reach | 1, 1 | 0, 1 | 1, 0 |

(det bench, schematic; typ and fast_hot from `signoff sim signoff/duiker.toml det`, slow_cold
from the same deck run by ngspice on the cells as committed; the figures in brackets are the
eight-level bench on the same cells, from the README at typ and fast_hot and from a run at
slow_cold.) Each corner took about 20 minutes of one core on a loaded machine, as the
eight-level bench did. With 56 periods a level every vdet and the span settled within the post
script's tolerances at all three corners.

At slow_cold the least slope now comes out at 2.979 mV/deg against the 3.263 of the eight-level
bench on the same cells. The denser sweep puts a pair of levels at -49.2 and -33.4 deg, whose
midpoint lies inside the range, and the curve is flattest there. The old sweep had no pair
there (its levels lay at -76.2, -41.2 and -13.6 deg), so the old figure was read off a steeper
part of the same curve. The slope at the edge of the range is what the loop sees at codes 46
and 82, so the twelve-level figure is the truer one. Square levels would straighten the curve
and lift the slope at the edges.

The det bench now judges det_slope on its own twelve levels, which reach past both edges of
the range. At slow_cold (det bench, schematic) the least slope is 2.579 mV/deg, between the
levels at +38.4 and +49.5 deg (midpoint +44.0). The pair across the other edge, -51.3 and
-40.1 deg, gives 2.77 mV/deg but its midpoint lies just outside the range. The curve flattens
past about 30 deg on both sides (2.94 mV/deg between +27.8 and +38.4 deg), so the row is
missed at slow_cold by about 0.42 mV/deg.

The conv's delay from out+- to its level moves by more than 1 deg over the sweep, but over the
sweep the output's amplitude moves by about 1 dB and the other level's phase moves with it, so
the figure bounds the conv's delay against amplitude from above and does not isolate it.

## Status

Open. The square regime needs a conv that gains about 15 to 20 at 2.4 GHz at slow_cold from the
limiter's 0.2 V a side, and none of the chains above did it within the conv's current. The
twelve-level bench measures what the regime asks for, so the next cut can be judged on it.
