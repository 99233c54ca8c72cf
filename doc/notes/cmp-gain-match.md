# Comparator trip point across the reference range

The comparator compares vdet with vref by summing two equal pairs on one tail, so with equal
devices and equal input common modes it trips at vdet = vref whatever the pairs' curvature.
cmp_offset finds the trip point (the lock point's vdet - vref) at vref = +160 mV, at the tap
nearest zero (+5.16 mV) and at -160 mV in one transient, and prints the largest difference as
gain_match_mv. The budget is 0.3 mV. Three things move the trip point across the range.

## Kickback into unequal source impedances

With 96u/1.5u input devices, 48u/2u bleeds and a 400 uA latch tail the trip point moved
0.51 mV (typ, schematic, no mismatch), odd in vref: -0.54 mV at +160 mV, -0.28 mV at the tap
nearest zero and -0.03 mV at -160 mV. With the reference path in the bench given the detector's
source impedance (1.35 kohm, no tap switch) it moved 0.09 mV.

Cause: the latch's tail node falls about 0.7 V each clock, and its input devices' gate
capacitance kicks the preamplifier's outputs down by about 150 mV. The input devices have only
about 0.25 V of drain-source voltage, and at +/-160 mV the conducting device of each pair, whose
Vgs is higher, enters triode on every kick. Its gate capacitance grows, so each pair sends a
differential kick of about 9 mV peak to peak into its source. The detector's 1.35 kohm and the
string's 2 kohm with its tap switch turn equal kicks into unequal errors at the sampling edge.

Fix: the input devices are longer (64u/3u), which lifts their Vgs and the drains' margin, and
the latch tail is limited to 350 uA, which makes the kick smaller. The differential kick at +/-160 mV
is now 5.1 mV and the trip point moves 0.17 mV (typ, schematic, no mismatch). The bench takes
the input as its average over the period before each sampling edge, since the loop sees the
average and the ripple differs between the two sources. Matching the string tap's source
impedance to the detector's would remove the rest (0.01 mV in the same test).

| corner (no mismatch) | +160 mV | tap nearest zero | -160 mV | gain_match_mv |
|---|---|---|---|---|
| typ | 0.11 | 0.10 | 0.27 | 0.17 |
| slow_cold | 3.09 | 2.79 | 3.19 | 0.40 |
| fast_hot | 0.01 | 0.25 | 0.94 | 0.92 |

That table is for the input common mode of vdd - 0.165 V. At vdd - 0.3 V, with the corner-flat
preamplifier tail, the 410 uA latch tail and the reference settled for 180 ns before each ramp,
the figures are (cmp_offset, schematic, no mismatch):

| corner (no mismatch) | +160 mV | tap nearest zero | -160 mV | gain_match_mv |
|---|---|---|---|---|
| typ | -0.39 | -0.29 | -0.28 | 0.11 |
| slow_cold | 0.63 | 0.53 | 0.74 | 0.21 |
| fast_hot | -0.46 | -0.36 | -0.28 | 0.19 |

The crossed corners are in crossed-corners.md and the attempts on the way in cmp-slow-corners.md.

## Threshold mismatch of the input devices

Unmet. Over the 30 fixed-seed samples at typ (cmp_offset, schematic) gain_match_mv has a mean of
0.59 mV and a range of 0.11 to 1.35 mV, and only 9 samples are within 0.3 mV. The trip point at
+160 mV differs from the one at the tap nearest zero by 0.31 mV sigma, and at -160 mV by 0.40 mV.

Cause: at +/-160 mV the conducting device of each pair carries most of its side's current, and
a device's threshold error reaches the input weighted by its share of the pair's gm. Shifting
XMdetp by three kit sigmas moved the trip point by 0.91 mV at zero and by 1.40 mV at +160 mV (a
weight of 1.67 against 1.08). The pairs run in moderate inversion (gm/Id about 20), which the
input common mode of VDD - 0.165 V forces: a Vov large enough to keep the weight near 1 would
leave the preamplifier's tail without headroom at slow_cold. Longer devices (40u/5u) gave a
weight of 1.56 for a quarter less gain. Larger input devices cut this in proportion to their
threshold sigma.

With the inputs at vdd - 0.3 V and the corner-flat tail (30 samples at typ, schematic), gain_match_mv has
a mean of 0.87 mV and a range of 0.10 to 2.61 mV, and 3 samples are within 0.3 mV. This is still unmet.

## Common mode of vdet against vref

With the shared tail, a difference between the common modes of vdet and vref makes the pairs'
currents, and so their gains, unequal. Raising the reference's common mode by 1 mV in
cmp_offset (typ, schematic, no mismatch) moved the trip point to +1.51 mV at +160 mV and -1.13 mV
at -160 mV, a gain error of 0.83% for each millivolt. A 5 mV difference put the trip point
outside the bench's +/-5 mV span. The first cut's lock points in cal (about 1.1% of vref, with
the sign reversed) would fit a difference of about 1.3 mV. Keeping the lock point within 0.3 mV over
the reference range needs the two common modes within about 0.1 mV. Separate tails for the two
pairs would remove this term but would leave each pair steered by 160 mV at the ends of the
range, where its gain collapses in moderate inversion.
