# Clock drive and the third harmonic

The XOR detector compares zero crossings, so every harmonic that reaches a limiter's input moves
its switching instant away from the fundamental. The buffer used to switch fully, and its square
wave left a third harmonic of 0.21 of the fundamental at bp, bn and 0.23 at the filter's outputs.
The filter passes that harmonic mostly in the positive sequence, so it moves the crossings of I
and Q in opposite directions (+5.1 and -5.9 deg at the mux node at typ). A common offset leaves
with the mean, but the spread over the four references does not.

We tried a linear buffer behind a two-section RC low-pass, with a pole at the limiter's inputs,
which lie in both paths, and a limiter rebuilt to recover the amplitude lost in the filtering
with less current. The cut below is in the tree, joined with the coarse gear
(loop-coarse-overshoot.md). It moves the detector's common skew and zero (Status), which the
conv's trims must follow.

## Design

| cell | change | reason |
|---|---|---|
| duiker_buf | 150 ohm and 100 fF (differential), then 300 ohm and 40 fF ahead of the gates | two poles near 4 GHz round the clock before the pair |
| duiker_buf | pair 24u to 12u, tail 160 to 168 units | the pair stays out of full steering on the rounded clock, and 168 units bring the current back to 2 mA |
| duiker_lim | 60 fF of cap_cmim on each input | the pole sits on the summing node and on the detector's mux node alike |
| duiker_lim | five stages: 2u, 2u, 4u, 4u and 6u pairs at 6, 8, 14, 20 and 40 units, loads 6, 4.5, 3, 1.8 and 0.65 kohm, cross-coupled pairs in the first three | gain at 2.4 GHz 9.2 from an 800 ohm source through the new pole, against 5.7 from the input before (AC, typ), at 1.14 mA against 1.30 mA |

A narrow pair and high loads give more gain at 2.4 GHz for a given current, because each node is
loaded mostly by the next stage's gate. The cross-coupled pairs keep gm R at 0.65 to 0.72 at typ
and at most about 0.75 at the other corners (operating point, with rppd's 10% corner spread), so
no stage latches.

The buffer's output common mode is unchanged (the same loads and current), so the bench copy in
`benches/steering.inc` follows it as before. The LO drive at the filter's outputs falls from about
65 to 35 mV of differential fundamental, which only makes the LO pairs more linear, and the probe
itself needs no change.

## Figures

Before is the design without the cut, after is the cut above. The
crossing figures come from a scratch copy of the det bench that holds the det bench's eighth level
(quadrant 1, vc = vcmid - 0.09 V) and switches the reference through -I, I, Q and -Q every 24
periods, taking each figure over the last eight periods. It reproduces det's mux_edge within
0.01 deg. The limiter's crossing is taken at the reference path's limiter output (refp - refn)
against the fundamental of the mux node, so that it contains the limiter's own filtering.
Every figure is schematic.

The det bench (before: the design without the cut, run at typ, and the README's table at the other corners; after:
the cut above):

| figure | typ before | typ after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| mux_edge I / Q / -I / -Q, deg | 5.11 / -5.92 / 5.11 / -5.91 | 1.07 / -0.14 / 1.07 / -0.14 | 6.41 / -12.32 (I, Q) | -0.09 / 0.88 / -0.10 / 0.88 | 3.11 / -0.78 (I, Q) | 1.93 / -1.76 / 1.93 / -1.76 |
| spread of mux_edge, deg | 11.03 | 1.22 | 18.7 | 0.97 | 3.9 | 3.69 |
| skew I / Q / -I / -Q, deg | 2.17 / -0.56 / 2.20 / -0.56 | -1.56 / -1.93 / -1.54 / -1.94 | -2.16 / -3.76 / -1.75 / -3.76 | -4.29 / -4.55 / -4.07 / -4.56 | 1.96 / -0.30 / 1.95 / -0.29 | -0.28 / 0.12 / -0.28 / 0.12 |
| spread of the skew, deg | 2.76 | 0.39 | 2.01 | 0.48 | 2.26 | 0.40 |
| quad_err_deg | 0.319 | 0.314 | 0.59 | 0.582 | 0.27 | 0.269 |
| out_amp_mv | 253.5 | 266.5 | | 200.1 | | 256.5 |
| eta | 1.011 | 1.047 | 1.121 | 1.134 | 0.842 | 0.832 |
| slope_mv_deg | 3.67 | 3.23 | 3.26 | 3.12 | 2.45 | 2.79 |
| zero_deg | -0.27 | -2.82 | -2.47 | -4.59 | 1.56 | -0.93 |

After the change det reports k0_reach 0 at slow_cold (bottom_deg 26.0) and k31_reach 0 at
fast_hot (top_deg -26.8). Those levels sit at fixed vc (0.2 and 0.75 V), far from the window's
centre at those corners, and the det runs before the change at those corners were not repeated
here, so whether the reach changed is open.

The scratch copy of det (level eight, quadrant 1):

| figure | typ before | typ after | slow_cold before | slow_cold after | fast_hot before | fast_hot after |
|---|---|---|---|---|---|---|
| crossing at the mux node, spread over I, Q, -I, -Q, deg | 11.03 | 1.22 | 18.73 | 0.97 | 3.89 | 3.69 |
| crossing at the reference limiter's output against the mux node's fundamental, spread, deg | 3.54 | 0.18 | 2.23 | 0.45 | 4.64 | 0.15 |
| H3/H1 at bp - bn | 0.212 | 0.064 | 0.212 | 0.053 | 0.219 | 0.079 |
| H3/H1 at ip - in (qp - qn within 0.001) | 0.232 | 0.071 | 0.245 | 0.061 | 0.227 | 0.082 |
| H3/H1 at the limiter inputs, summing node / mux node | 0.159 / 0.155 | 0.035 / 0.031 | 0.147 / 0.154 | 0.027 / 0.026 | 0.165 / 0.160 | 0.044 / 0.039 |
| LO at ip - in, mV | 64.6 | 35.3 | 57.9 | 30.1 | 66.5 | 38.0 |
| buffer current, mA | 2.005 | 1.987 | 1.593 | 1.504 | 2.385 | 2.399 |
| limiter current, output / reference path, mA | 1.297 / 1.310 | 1.141 / 1.146 | 0.971 / 0.979 | 0.875 / 0.878 | 1.579 / 1.590 | 1.379 / 1.383 |
| limiter output swing a side, peak to peak, V | 0.243 | 0.260 | 0.200 | 0.210 | 0.233 | 0.249 |

The amp bench (typ): flatness 0.450 dB before and 0.426 dB after, mean amplitude 256.4 and
258.7 mV, least swing a side 0.232 and 0.239 V, slowest edge 119 and 121 ps, quadrant spans
87.4 to 93.4 deg before and 90.0 to 94.2 deg after, monotonic in every quadrant. The bench's
supply current (bias, buffer, filter, interpolator and its limiter) fell from 4.314 to 4.139 mA,
so the two limiters save about 0.33 mA, 0.4 mW at typ.

The pd bench (fast_hot, whole analog): 2.75 uA after, as in the README's table before.

## Attempts

Each attempt was run in the scratch copy of det at typ unless the row says otherwise
(schematic). The limiter's gain is the small-signal gain at 2.4 GHz from an 800 ohm source with
25 fF, into 40 fF and a conv, in a scratch AC deck.

| attempt | H3/H1 mux node | mux spread, deg | limiter output spread, deg | out amp, mV | kept |
|---|---|---|---|---|---|
| none (switching buffer) | 0.155 | 11.03 | 3.54 | 259 | |
| 250 fF across bp, bn (two 125 fF cap_cmim, antiparallel) | 0.110 | 13.76 | 0.12 | 223 | no |
| the same and 60 fF at the limiter's inputs | 0.070 | 5.36 | 1.43 | 188 | no |
| two-section input low-pass near 2.4 GHz, split tails with 100 ohm between the sources, limiter cut to 1.13 mA | 0.022 | 1.59 | 0.19 | 96 | no |
| the same without degeneration | 0.019 | 1.37 | 0.20 | 129 | no |
| input low-pass near 4 GHz, 12u pair, no degeneration | 0.032 | 0.94 | 0.29 | 154 | buffer kept |
| the same with the five-stage limiter | 0.031 | 1.25 | 0.18 | 268 | kept |
| and tail 168 units, 120 fF at the limiter's inputs | 0.027 | 0.57 | 0.20 | 237 | no |
| the same at slow_cold | 0.023 | 2.12 | 0.15 | 177 | no |
| 168 units, 60 fF (the cut above) at slow_cold | 0.026 | 0.97 | 0.45 | 215 | yes |
| a third input section | 0.017 | 1.65 | 0.09 | 171 | no |

A capacitor across the buffer's outputs does little, because the filter's input is already
capacitive at 7.2 GHz and the buffer's square current sees it at both frequencies. It cut the
harmonic only 1.4 times for 3 dB of LO. Poles ahead of a linear pair work as expected, 2 to 2.2
times each, but every pole and the pair's own linearity cost LO amplitude: a pair with 2 mA cannot
give more than about 80% of the fundamental current of a switching one without clipping, and
clipping makes the harmonic again. The old limiter then gave only 96 to 185 mV at the output.

The limiter's gain set how far the filtering could go. Its four stages gained 1.6, 3.0, 1.6 and
0.8 at 2.4 GHz (5.7 in all, typ) with 4u and 5u pairs. Smaller pairs, higher loads and
cross-coupled pairs in the first three stages gave 9.2 at 1.14 mA, with a fifth stage (the same
sizes at four stages and 1.10 mA gave 6.3). The output stage runs at 40 units into 650 ohm, for
the old swing at less current.

The crossing at the mux node depends on the phase of the harmonic against the fundamental as well
as on its size, and that phase moves with the corner and with every change. The same 0.027 to
0.031 of harmonic gave spreads from 0.57 to 2.12 deg, so a spread under 0.5 deg at every corner
needs the harmonic at about 0.004, against 0.026 to 0.039 here. The limiter's output, which is
what the XOR sees, follows the crossing only in part, because the limiter's first stages are
themselves linear poles: its spread is 0.45 deg or less at every corner.

## Status

Open. The limiter's output crossing spread is 0.45 deg or less at every corner, the skew's spread
in the det bench fell from 2.0 to 2.8 deg to 0.39 and 0.48 deg (typ, slow_cold), the output
amplitude is above its old value at typ (266.5 against 253.5 mV, det), the flatness is 0.43 dB and
each limiter draws 1.14 mA at typ. Four things are not met:

- The crossing at the mux node spreads by 1.22, 0.97 and 3.69 deg (typ, slow_cold, fast_hot)
  against 0.5. The harmonic at the limiters' inputs was cut 4 to 6 times, not 20. At fast_hot the
  kit's RC sits 10% low, so every pole lies higher and cuts less. A further cut needs about 8 dB
  more filtering before the mux, which the limiter's gain does not cover yet.
- The filter's quadrature error at slow_cold is still 0.58 deg against 0.5 (det, unchanged by the
  drive). The linear drive did not help it, so it is set by the loads, as in ppf-quadrature.md.
- The common skew moved, to -1.6 to -1.9 deg at typ and -4.1 to -4.6 deg at slow_cold (det), and
  eta to 1.047 at typ and 1.134 at slow_cold. The least slope fell to 3.23 mV/deg at typ and 3.12 at
  slow_cold (3 at least) and rose to 2.79 at fast_hot (2.45 before). The five-stage limiter has more delay (about 80 deg more than the old
  one, from its input to its output, at typ), so the difference between the mux node's and the
  summing node's amplitudes costs more. The dummy load and the detector's conv are trimmed
  against this delay.
- Each limiter holds 25 MOS against 16, 18 more in the circuit, against the MOS budget.
