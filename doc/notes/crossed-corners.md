# Crossed corners

The locked corners pair slow transistors with the low supply, the cold end and slow passives, and
fast transistors with the high supply, the hot end and fast passives. Each block's shortest bench
was also run once, outside CI, where these cross (`make crossed`, configuration
`benches/crossed.toml`, schematic, no mismatch):

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_hot_low | ff | 1.08 V | 105 C | bcs |
| ff_hot_wcs | ff | 1.32 V | 105 C | wcs |

| bench, figure (limit) | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|
| cmp_offset, trip point at the tap nearest zero, mV | no figure | -1.26 | -0.35 |
| cmp_offset, trip point spread over vref +/-160 mV, mV (0.3) | no figure | 0.01 | 0.06 |
| charge, steps within 0.1 to 1 mV, of 6 (6) | 6 | 6 | 6 |
| hold, read error, mV (5) | 3.43 | 4.42 | 3.72 |
| pd, power-down current, uA (5) | 0.010 | 2.36 | 2.75 |
| det, least slope, mV/deg (3 at slow_cold) | no figure | no figure | 3.86 |
| det, eta (within 1% of 1) | no figure | no figure | 0.920 |
| det, skew on I, Q, -I, -Q, deg (3) | no figure | no figure | 0.96, -0.14, 0.97, -0.14 |
| det, quadrature error, deg (0.5) | no figure | no figure | 0.51 |
| amp, flatness, dB (stretch, 1.5) | 1.00 | 0.98 | 0.32 |

The det rows are from the current detector with its CML conv (`signoff sim benches/crossed.toml
det`, schematic). At ss_cold_bcs det_post stops because the levels do not span the detector's
range, and at ff_hot_low because fewer than four levels fall inside it: the bench's vc levels,
whose centre follows vdd only, miss the range where supply and transistors cross. At ff_hot_wcs
eta is 0.920 and the quadrature error 0.51 deg, both outside their aims.

## What failed

With the earlier conv of self-biased inverters, ss_cold_bcs did not switch, as at the locked
slow_cold, ff_hot_low gave no figure because the XOR's averaged current had not settled within
the bench's 0.2 uA by the end of a level, and ff_hot_wcs gave eta 0.971 with the skew on I and
-I over 3 deg. With the CML conv ss_cold_bcs switches (levels 0.68 to 0.96 V) and every level
settles, but the bench's levels miss the detector's range there and at ff_hot_low, as above
(doc/notes/det-bench-settling.md).

The charge, hold, pd and amp rows were rerun on the design with the eight-state counter, the CML
conv and the presets read at both probe signs (`signoff sim benches/crossed.toml charge hold pd
amp`, schematic). Every step of the charge path lies within 0.1 to 1 mV at all three crossings
(the largest, 0.71 mV down at the window's top at ss_cold_bcs), and the hold and pd figures are
within their limits. Only the pd figures and the amp figure at ss_cold_bcs moved from the
earlier run.

The amp bench takes its vc levels from a fixed window that moves 1.9 V per volt of vdd, which does not hold where the supply and the
transistors cross: its quadrant spans of 52 to 85 deg at all three corners say more about
the bench's levels than about the interpolator, and the stretch row's 1.00 dB at ss_cold_bcs (1.70 in the earlier run) comes
from the same levels.

The comparator's rows are for the version with crossed pairs on separate tails
(doc/notes/cmp-common-mode.md), a corner-flat bias and a 410 uA latch tail, with the reference
given 180 ns to settle (doc/notes/cmp-slow-corners.md). At ss_cold_bcs cmp_offset stops because
the reference moves by more than 0.3 mV during a ramp: with the crossed pairs each vref device
shares its tail with a vdet device, so its gate load changes as vdet ramps through it, and the
string tap behind the PMOS switch at ss and -40 C is slow to follow. The same comparator with
both pairs on one tail gave +0.71 mV there, with a spread of 0.21 mV over vref. Not mended. Its previous
version gave no figure at ss_cold_bcs, where the trip point at +160 mV lay outside the bench's
+/-5 mV ramp: at 0.78 V common mode its preamplifier's gain had fallen to 1.6 and its latch left
inputs of a few millivolts unresolved at the end of the half period. At ff_hot_wcs its trip point
moved 0.34 mV over the vref range. At ff_hot_low the trip point now sits at -1.25 mV, the furthest
from zero of all six corners, because the stronger latch tail kicks the preamplifier harder.

## Detector reach at the process, supply and temperature extremes

The reach bench (`benches/reach.sp`) ramps vc over its whole range in quadrant 0, on the
reference Q and then -I, and takes vdet's extremes against the string's largest tap (states 15
and 16). Under 1, the outer states cannot lock. `make crossed` runs it at every corner of
`benches/crossed.toml` (`signoff sim benches/crossed.toml reach`, schematic, typical passives
unless named):

| corner | process, passives | supply, V | temperature, C | vdet on Q, mV | vdet on -I, mV | largest tap, mV | reach_ratio (1) |
|---|---|---|---|---|---|---|---|
| tt_low_cold | tt | 1.08 | -40 | +240.5 | -242.6 | 157.3 | 1.529 |
| tt_low_hot | tt | 1.08 | 105 | +154.3 | -164.8 | 100.0 | 1.543 |
| tt_high_cold | tt | 1.32 | -40 | +343.1 | -339.9 | 230.4 | 1.475 |
| tt_high_hot | tt | 1.32 | 105 | +253.6 | -258.6 | 166.7 | 1.522 |
| ss_low_cold | ss | 1.08 | -40 | +203.4 | -207.4 | 131.4 | 1.548 |
| ss_low_hot | ss | 1.08 | 105 | +103.8 | -115.3 | 66.6 | 1.559 |
| ss_mid_hot | ss | 1.2 | 105 | +196.6 | -206.3 | 129.3 | 1.520 |
| ss_high_cold | ss | 1.32 | -40 | +340.5 | -342.1 | 233.2 | 1.460 |
| ss_high_hot | ss | 1.32 | 105 | +245.1 | -252.3 | 163.3 | 1.500 |
| ff_low_cold | ff | 1.08 | -40 | +276.9 | -275.2 | 183.1 | 1.503 |
| ff_low_hot | ff | 1.08 | 105 | +200.5 | -206.4 | 129.9 | 1.544 |
| ff_high_cold | ff | 1.32 | -40 | +348.2 | -340.8 | 229.4 | 1.486 |
| ff_high_hot | ff | 1.32 | 105 | +262.9 | -265.4 | 169.3 | 1.553 |
| ss_cold_bcs | ss, bcs | 1.08 | -40 | +176.6 | -181.3 | 114.8 | 1.539 |
| ff_hot_low | ff, bcs | 1.08 | 105 | +168.0 | -176.8 | 109.0 | 1.541 |
| ff_hot_wcs | ff, wcs | 1.32 | 105 | +288.2 | -288.1 | 186.4 | 1.546 |

With the earlier replica, which copied the XOR's whole tail current, the same bench gave 0.37 at
ss_low_hot, 0.63 at tt_low_hot and 0.83 at ss_mid_hot, against 1.45 at typ
(det-reach-crossing.md). cal at ss_low_hot (`signoff sim benches/crossed.toml cal --corner
ss_low_hot`, schematic) locks all four test codes, with the output's fundamental at 0.17 to
0.20 V and a phase error of 3.20 deg (no row judges it there); the earlier design locked none there (its output at 0.078 to 0.083 V against the 0.12 V
that cal asks for).
