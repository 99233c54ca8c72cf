# Clock path output swing and edges

The first cut (buffer at 1.5 mA, one limiter stage of 1 mA into 300 ohm) gave only 90 mV of
differential fundamental at the output at typ. The polyphase filter's input loads the buffer to
about 100 ohm, and the filter loses 7 dB into the gate loads of its outputs (LO 85 mV
differential). The summing node of the interpolator also carries eight LO drains and the
limiter's gates, which costs bandwidth.

A second step set the buffer to 2 mA into 175 ohm (LO 100 mV differential), the summing loads to
800 ohm, and made `duiker_lim` two stages (0.5 mA into 900 ohm, then 1 mA into 300 ohm). That
gave about 175 mV of differential fundamental and a sine-like output of 0.17 V peak to peak a
side. The detector's XOR then worked as a multiplier, and its slope came out at 0.58 of the
replica string's span.

## Cause

A CML stage here gains about 2 at 2.4 GHz, whatever its size. The lv NMOS at l = 0.13u reaches a
gm/Id of only 8 to 12 where its fT is useful, so a stage with 0.45 V across its load gains 2.2
at DC. Each node then carries 20 to 26 fF (the next gate, its Miller part and the drains), which
puts the pole near 3 GHz for loads of 2 to 3 kohm. The two large stages of the second step
(20u and 40u pairs) were slower still. From 0.1 V of differential fundamental at the summing
node, the output stage needs a small-signal gain of about 17 ahead of it to switch within 20 ps.
A rise is set by R C of each node alone, so every intermediate node needs about
C dV / tau of current (0.5 mA for 20 fF, 0.5 V and 20 ps).

## Change

`duiker_lim` is now five CML stages: 0.15, 0.2 and 0.25 mA with 4u pairs and 3.3, 2.7 and
2 kohm loads, a predriver of 0.35 mA into 1.4 kohm, and an output stage of 1.35 mA with a 5u pair
into 240 ohm. The third stage carries a small cross-coupled pair (6 units) for extra gain. The
small pairs also lighten the summing node, which went from 85 to 100 mV of differential
fundamental. The bench's output load is now 65 fF a side (40 fF of next stage and wire, 25 fF
of XOR inputs). The limiter draws 2.11 mA at typ (was 1.46), so the two copies add 1.3 mA.

| corner | amplitude_mv | swing_v | edge_ps | flatness_db | least mV/deg |
|---|---|---|---|---|---|
| typ | 306 | 0.265 | 79 | 0.11 | 4.5 |
| slow_cold | 263 | 0.230 | 89 | 0.12 | 2.5 |
| fast_hot | 264 | 0.236 | 104 | 0.31 | 5.1 |

The swing a side is measured between the mean rails of each period, and the edge is the slowest
10-90% time of either side over all 32 levels. At a fixed vc in quadrant 0 the differential edge
is 75 ps at typ and 76 ps at slow_cold.

## Status

Open. The output is now a trapezoid near full swing, but its edges are about twice the 40 ps the
detector needs. Even an ideal 10 ps input edge on this output stage gives 28 to 36 ps, so the
output stage is close to its limit at 1.35 mA, and the intermediate nodes (rises of 100 to 120 ps)
are what hold the edge back. Reaching 40 ps in CML would need about 0.5 mA in each of the last two
or three intermediate stages, roughly 1 mA more in each copy of the limiter. A lower-power way is
a CMOS stage between the CML preamplifiers and the output stage: AC-coupled, self-biased inverters
(one per side, supplied from a `pb` mirror so that power-down still works) driving the output
pair's gates rail to rail. A first try of that with 1u/2u inverters gained too little, because the
second inverter's Miller load dominated, and it still needs sizing and a duty-cycle check.
