# Comparator at the slow corners and the low common mode

With the detector's loads the comparator's inputs sit about 0.3 V under vdd, which is 0.78 V at
slow_cold and at ss_cold_bcs. There the comparator of the previous version (a 16u/0.5u
preamplifier tail, 9 kohm loads, a latch tail of 4u/0.13u over a 350 uA source) gave these
figures (cmp_offset, schematic, no mismatch, reference stepped 50 ns before each ramp):

| corner | trip at +160 mV | tap nearest zero | -160 mV | gain_match_mv |
|---|---|---|---|---|
| typ | 0.12 | 0.11 | 0.22 | 0.11 |
| slow_cold | 4.07 | 3.66 | 4.15 | 0.48 |
| fast_hot | 0.12 | 0.11 | 0.29 | 0.18 |
| ss_cold_bcs | no dn decision within the ramp | | | no figure |

## The latch did not resolve within the half period

The trip point at slow_cold is a hysteresis, not an offset. With a steady 1 mV input at slow_cold
and 0.78 V common mode the StrongARM had not decided when the clock fell 0.83 ns later, and the
NAND latch kept the previous decision; 3 mV did not decide either. At typ 1 mV took 0.79 ns. A
rising ramp therefore needs a few millivolts before the first dn.

Cause: the latch is a stack of four devices on 1.08 V, and at ss and -40 C the PMOS cross pair
turns on only once lp and ln are below about 0.55 V. The 350 uA source takes about 0.45 ns to
bring them there, and until then the NMOS cross pair regenerates only against the capacitance of
xp and xn, because its sources sit on the current-limited latch inputs. With a 1.4 mA source and a
16u switch lp and ln reached 0.45 V within 0.2 ns, and 1 mV resolved in 0.75 ns.

## The preamplifier lost its gain at the low common mode

The preamplifier's DC gain at 0.78 V was 1.9 at slow_cold and 1.6 at ss_cold_bcs, against 2.9 at
typ and 0.9 V. Its loads carry the difference between the tail and the PMOS bleeds. The bleeds
(72u/3u from pb) give 76 to 77 uA at every corner, but the 16u/0.5u tail gave 175 uA at slow_cold,
202 uA at typ and 228 uA at fast_hot (at 0.4 V), so the rppd loads dropped 0.16 V at slow_cold,
where the bleeds sat in triode and shunted the loads, and 0.31 V at fast_hot, where the input
devices entered triode under the latch's kick.

Fix: the tail is 20u/0.8u, which gives 214 to 218 uA at all three corners. The loads (8.7 kohm)
then drop 0.25 to 0.27 V everywhere, and the gain is 3.3 at typ (0.9 V), 4.1 at slow_cold
(0.78 V) and 2.5 at fast_hot (1.02 V). The latch tail is an 8u/0.13u switch over a 410 uA source.

## A stronger latch tail kicks the fast corners

A larger latch source resolves slow_cold but kicks the preamplifier's outputs harder at fast_hot,
where the input devices enter triode and send a differential kick into the inputs that depends on
the decision. The trip point then moves negative and differs between +160 and -160 mV. Each row
is cmp_offset (schematic, no mismatch, vcm = vdd - 0.3) with trip at the tap nearest zero /
gain_match_mv in mV, reference stepped 50 ns before each ramp:

| preamplifier | latch switch, source | typ | slow_cold | fast_hot | crossed corners |
|---|---|---|---|---|---|
| previous | 16u, 1.4 mA | -2.24 / 0.32 | 0.28 / 0.10 | dn before the ramp (kick 11.8 mV) | ss_cold_bcs 0.36 / 0.12, ff_hot_low and ff_hot_wcs dn before the ramp |
| previous | 8u, 700 uA | -0.69 / 0.20 | 0.51 / 0.05 | -1.20 / 0.39 | ss_cold_bcs 0.47 / 0.18 |
| previous | 12u, 350 uA | | 2.74 / 0.38 | 0.00 / 0.28 | |
| previous | 8u, 510 uA | | 0.84 / 0.22 | -0.70 / 0.29 | |
| previous, 6.7 kohm loads | 8u, 510 uA | | | -0.95 / 0.19 (kick 3.8 mV, from 9.4) | |
| 20u/0.8u tail, 8 kohm | 8u, 350 uA | -0.10 / 0.11 | 0.87 / 0.17 | 0.15 / 0.20 | ss_cold_bcs 1.27 / 0.28, ff_hot_low -0.45 / 0.10, ff_hot_wcs 0.06 / 0.19 |
| 20u/0.8u tail, 8 kohm | 8u, 510 uA | -0.49 / 0.10 | 0.41 / 0.14 | -0.85 / 0.10 | ss_cold_bcs 0.53 / 0.18, ff_hot_low -2.39 / 0.24, ff_hot_wcs -0.74 / 0.10 |
| 20u/0.8u tail, 8 kohm | 8u, 2 um source | | | | ss_cold_bcs 0.42 / 0.36 (kick 5.5 mV) |

The 2 um source was meant to give more current cold than hot, but its 1.3 pF drain pulls the
latch's common node down at once at each clock edge. The previous preamplifier with 6.7 kohm loads
showed that the fast-corner error comes from the input devices' triode: the kick fell from 9.4 to
3.8 mV with 0.06 V less drop.

## The reference had not settled in the bench

With the new version the bench's reference at the tap nearest zero was still 2.7 mV from its
final value when its ramp began at typ, and 15.5 mV at slow_cold. The tap's PMOS switch and the
comparator's input capacitance settle with a time constant of about 12 ns at typ and 22 ns at
slow_cold, not 8 ns. The trip point is taken against the measured inputs, so the earlier figures
hold roughly, but they rest on a moving reference. cmp_offset now gives each step, and the start,
180 ns, and stops when the reference moves more than 0.3 mV during a ramp. Settled, it still moves
by up to 0.13 mV at slow_cold as the decisions change. The same settling applies in the loop after
each code change.

Settled (cmp_offset, schematic, no mismatch, vcm = vdd - 0.3), trip at the tap nearest zero /
gain_match_mv in mV:

| preamplifier | latch switch, source | typ | slow_cold | fast_hot | ss_cold_bcs | ff_hot_low | ff_hot_wcs |
|---|---|---|---|---|---|---|---|
| 20u/0.8u tail, 8 kohm | 8u, 410 uA | -0.39 / 0.11 | 0.54 / 0.31 | -0.36 / 0.19 | 0.82 / 0.21 | -1.35 / 0.19 | -0.35 / 0.18 |
| 20u/0.8u tail, 8 kohm | 8u, 460 uA | | 0.44 / 0.31 | | | -1.85 / 0.19 | |
| 20u/0.8u tail, 8 kohm | 12u, 410 uA | | 0.54 / 0.31 | | | | |
| 20u/0.8u tail, 8.7 kohm | 8u, 410 uA | -0.29 / 0.11 | 0.53 / 0.21 | -0.36 / 0.19 | 0.71 / 0.21 | -1.25 / 0.19 | -0.36 / 0.08 |

The last row is this version.

## Ends of the common-mode range

The range runs from 0.70 V to vdd - 0.15 V (cmp_offset with --at vcmdrop, schematic, no mismatch):

| corner, common mode | +160 mV | tap nearest zero | -160 mV | gain_match_mv |
|---|---|---|---|---|
| slow_cold, 0.93 V | 0.65 | 0.55 | 0.83 | 0.27 |
| fast_hot, 1.17 V | -0.67 | -0.34 | 0.05 | 0.72 |

At fast_hot and 1.17 V the input devices keep only 0.20 V of drain-source voltage (DC) and the
latch's kick puts them in triode, with 15 mV of differential kick on the inputs, so the gain match
is 0.72 mV there. The trip point stays within 0.7 mV.
