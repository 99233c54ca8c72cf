# Offsets in the clock paths

`duiker_lim` is six DC-coupled CML stages with an offset-cancelling loop around the first five.
The loop low-passes the predriver's differential output and feeds it to a correction pair whose
drains sit on the limiter's inputs, that is on the 800 ohm loads of the summing node (output
path) or of the mux (reference path). The loop removes the offset of the node that drives the
limiter and the offsets of the limiter's own stages together. What it leaves at the output is
the correction pair's own offset. The cross-coupled pairs are gone, and a sixth stage makes up
their gain.

| stage | tail, units of 12.5 uA | pair | load | what sets it |
|---|---|---|---|---|
| 1 | 6 | 4u/0.13u | 6 kohm | gm at its current (its offset is the loop's) |
| 2 | 8 | 4u/0.13u | 4.5 kohm | offset over stage one's gain, 7.6 mV sigma |
| 3, 4 | 14 each | 4u/0.13u | 3 kohm | gain at 2.4 GHz in place of the cross pairs |
| predriver | 20 | 4u/0.13u | 1.8 kohm | 0.45 V a side, the loop's sense point |
| output | 40 | 6u/0.13u | 650 ohm | 0.26 V a side into 40 fF and conv |
| loop filter | | | 100 kohm a side, 0.5 pF across | pole near 1.6 MHz |
| correction pair | 12 | 20u/0.13u | the input loads | about +/-120 mV, gm near 1.2 mS a side |

The limiter draws 114 units (1.43 mA) against 97 (1.21 mA) before, so the two add 0.43 mA.
cal at typ reads 9.71 mW of active power (9.16 before, limit 11). Each limiter holds 22 MOS
against 25 before.

## Why a loop

Under mismatch the summing node carries a DC offset of -16 to +36 mV that moves with vc and the
quadrant, against +/-28 to +/-36 mV of clock. The old limiter's stages, whose cross pairs raised
their DC gain most, carried it into saturation. The amp bench with the old limiter, sample 1 at
typ (schematic), shows it. Each entry is the node's mean differential level over whole periods
and the amplitude of its fundamental, in mV, at the level where that path's output is least:

| sample, path (window) | input | 1 | 2 | 3 | 4 | output |
|---|---|---|---|---|---|---|
| 1, output (quadrant 0, level 4) | -18 / 29.5 | -109 / 62.0 | -286 / 95.2 | -571 / 77.3 | -429 / 11.8 | -314 / 1.7 |
| 1, reference (reference -I, level 2) | 13 / 32.9 | 74 / 69.4 | 210 / 107.5 | 457 / 148.4 | 432 / 35.9 | 307 / 4.5 |
| 2, output (quadrant 3, level 7) | 11 / 33.9 | 24 / 71.7 | 101 / 116.5 | 272 / 226.8 | 288 / 167.5 | 238 / 90.3 |
| 2, reference (reference -Q, level 2) | -20 / 31.9 | -75 / 66.9 | -208 / 108.3 | -475 / 126.5 | -413 / 21.1 | -301 / 1.5 |

In sample 1 the output's fundamental fell to 1.7 mV and the reference's to 4.5 mV, and the
convs' levels to 0.6 and 0.16 mV. In sample 2 they fell to 90.3 and 1.5 mV, and 34.7 and
1.1 mV. The seeds are those of cal's two samples, but the amp bench holds fewer devices than the
whole circuit, so its draws are not cal's draws device for device. These two runs used an earlier
version of the amp bench with the detector (clock held at one level in the operating point, the
full reference string), which does not matter for a limiter without a loop.

Coupling between the stages instead of a loop would need a corner near 10 to 50 MHz at every
stage, with its own capacitors and resistors, and AC coupling into stage one alone was not
enough (the limiter's own offset is about 11 mV sigma for a 2u/0.13u pair).

## The loop

We sense the predriver rather than the output because its swing is about 1.7 times larger, which
raises the loop's gain in clock. A high a5p pulls inp down, so the loop is negative through the
five non-inverting stages. The filter's capacitor sits across the pair's gates only. The gates'
common mode then follows the predriver within a nanosecond, so a wake does not wait on it, and
the differential state holds through a power-down.

Without clock the chain is linear and the loop's gain is at its highest. The lim_loop bench
opens the loop there by a series source between the mux's loads and the limiter (voltage
injection), with the loop closed at DC so the operating point is the real one. Because the
correction pair and stage one share the input node, the ratio it reads is Z_load Y_cell, which
equals the loop gain to within Z_load/Z_cell (800 ohm against about 60 fF, under 5% below
100 MHz). The load is the reference path's, with a copy of the selected mux pair and its loads.

| figure (lim_loop, schematic) | typ | slow_cold | fast_hot |
|---|---|---|---|
| loop gain at 1 kHz | 30.0 | 40.4 | 18.0 |
| unity-gain frequency, MHz | 49.8 | 55.8 | 36.4 |
| phase margin, deg | 92.3 | 89.6 | 96.1 |

The chain's own poles sit above 1 GHz, so the loop is close to a single pole. In clock the
limiter switches, and its gain from an input offset to the predriver's mean is about
2 V_swing / (pi A), near 10 for 28 mV of clock, so the loop's high-pass corner then falls to
roughly 15 MHz (about 10 ns). We estimate the ripple the filter passes back to the input at
about 0.2 mV at 2.4 GHz, against 28 mV of clock.

A reference change swaps the mux pair, and with it the mux node's offset. In the amp bench
(slow_cold, sample 1) the reference predriver's mean read -203 mV in the window 2.5 to 5.8 ns
after the change from Q to -I, -70 mV at 8 to 12 ns, -29 mV at 14 to 18 ns and its settled
-13 mV from 20 ns on. The sequencer holds en low for 20 ns after a change, so the loop has taken
up the step by the time the detector is used. A quadrant change moves the summing node's offset
in the same way.

The loop stores a large state when the limiter sees a static input. In an operating point with
the clock held at one level (the whole-circuit harness does this at t = 0), the correction pair
is driven to its limit and the filter's capacitor charges to the predriver's full swing. With a
1 pF capacitor the output then came back about 130 ns after the clock started (probe bench with
the reference path's load, typ). With 0.25 pF it came back in about 40 ns, and with the 0.5 pF
chosen in about 65 ns. The 0.5 pF keeps the loop's unity gain near the 10 to 50 MHz aimed at (36 to 56 MHz over the corners). In cal the first code's
en follows at about 137 ns, and all four codes locked (below). The amp bench starts its clock
halfway up an edge, so its operating point sees no static input.

## Results

The amp bench now carries the detector as the output's load, with the reference path (mux,
limiter and its dummy load) and both convs. The detector's mux selects reference q in quadrant
q. It prints each path's least fundamental amplitude over all levels and quadrants, and each
stage's level where its path is least. Nominal, schematic:

| figure (amp) | typ | slow_cold | fast_hot |
|---|---|---|---|
| least amplitude, output limiter, mV | 242.75 | 199.15 | 214.41 |
| least amplitude, reference limiter, mV | 241.61 | 189.68 | 216.62 |
| least amplitude, output conv, mV | 500.58 | 419.31 | 462.03 |
| least amplitude, reference conv, mV | 492.67 | 402.52 | 460.19 |
| flatness, dB (1.5 at typ) | 0.477 | 0.683 | 0.438 |
| least swing a side, V | 0.235 | 0.195 | 0.209 |
| slowest 10-90% edge, ps | 124.4 | 128.1 | 124.1 |

At typ the old limiter gave 0.426 dB, 0.239 V and 121 ps on the bench before the detector was
added (clock-drive-third-harmonic.md). At slow_cold the phase of quadrant 1 steps back 1.56 deg
from level 0 to level 1, at the low end of the vc window, so the bench's monotonic figure reads 0
there. The limiter's levels at that point are within 1 mV of zero, and the old limiter was not
run at slow_cold on this bench, so this is not traced to the loop.

### Mismatch

`make mismatch` runs amp at 30 fixed-seed samples at each corner. Only samples 1 to 8 of each
corner were run for this note (24 runs, schematic). The aim is 80% of the same corner's nominal
in every sample. The bench prints each least amplitude twice: over all 32 windows, and over the
settled windows only, which start 20 ns or more after a quadrant (and reference) change. Figures
in mV, samples 1 to 8:

| corner | path | nominal | least | mean | sigma | settled nominal | settled least | settled mean | settled sigma |
|---|---|---|---|---|---|---|---|---|---|
| typ | output limiter | 242.8 | 211.7 | 237.5 | 16.4 | 242.8 | 211.7 | 237.5 | 16.4 |
| typ | reference limiter | 241.6 | 145.3 | 193.6 | 35.3 | 251.2 | 234.4 | 254.6 | 16.7 |
| typ | output conv | 500.6 | 419.1 | 470.3 | 31.7 | 500.6 | 419.1 | 470.3 | 31.7 |
| typ | reference conv | 492.7 | 150.1 | 322.6 | 104.7 | 509.0 | 480.4 | 513.0 | 23.3 |
| slow_cold | output limiter | 199.2 | 143.2 | 177.2 | 22.3 | 199.2 | 143.2 | 177.2 | 22.3 |
| slow_cold | reference limiter | 189.7 | 45.1 | 112.7 | 43.7 | 211.8 | 194.0 | 213.2 | 15.6 |
| slow_cold | output conv | 419.3 | 213.4 | 314.0 | 73.9 | 419.3 | 213.4 | 314.0 | 73.9 |
| slow_cold | reference conv | 402.5 | 11.0 | 130.7 | 103.6 | 429.8 | 393.8 | 430.4 | 23.4 |
| fast_hot | output limiter | 214.4 | 196.8 | 214.8 | 13.1 | 214.4 | 196.8 | 214.8 | 13.1 |
| fast_hot | reference limiter | 216.6 | 182.0 | 200.2 | 18.0 | 226.7 | 211.9 | 230.4 | 14.8 |
| fast_hot | output conv | 462.0 | 419.6 | 454.1 | 21.9 | 462.0 | 419.6 | 454.1 | 21.9 |
| fast_hot | reference conv | 460.2 | 315.8 | 386.0 | 51.6 | 479.3 | 451.7 | 485.2 | 25.7 |

Samples under the aim, with the window (quadrant and level) where the figure is least:

| corner | sample | figure, mV (aim) | window | cause |
|---|---|---|---|---|
| typ | 1, 3, 4, 5, 6 | reference limiter 175.6, 192.5, 145.3, 176.9, 162.8 (193.3) | q2 l0 for 1 and 3, q1 l0 for 4 to 6 | first window after a reference change, loop still taking up the mux's offset step |
| typ | 1, 3, 4, 5, 6 | reference conv 273.7, 339.9, 150.1, 294.4, 236.6 (394.1) | as above | as above |
| slow_cold | 1, 3, 4, 5, 6, 7 | reference limiter 87.0, 105.6, 45.1, 103.5, 89.6, 130.4 (151.7) | q2 l0 or q1 l0 | as above |
| slow_cold | 1, 3 to 8 | reference conv 61.8, 86.7, 11.0, 100.7, 65.5, 182.2, 204.9 (322.0) | q2 l0 or q1 l0 | as above |
| slow_cold | 3, 8 | output limiter 143.2, 157.0 (159.3) | q3 l5, q1 l5 | the summing node's offset moves 1 to 2 mV with each 80 mV vc step and the loop is behind it (below) |
| slow_cold | 3, 5, 6, 7, 8 | output conv 230.4, 289.4, 319.7, 297.1, 213.4 (335.4) | q3 l5, q3 l6, q3 l5, q1 l5, q1 l5 | as above |
| fast_hot | 1, 4, 5, 6 | reference conv 356.8, 315.8, 364.6, 330.4 (368.2) | q2 l0, q1 l0 | first window after a reference change |

Every settled figure of the reference path is within the aim in all 24 samples. The output path
at slow_cold is not, in two samples for the limiter and five for the conv. In sample 3 the
summing node sits at -7 to -14 mV (the loop holds it near minus the limiter's own offset) and
moves by 1 to 2 mV with each vc level of the bench. The chain's gain takes each move to 20 to
55 mV at the predriver, and the loop takes it back over about 10 ns (read from these runs),
longer than a level (5.8 ns). In sample 3 the predriver's mean stepped down to -130 mV over
quadrant 3, against 185 mV of signal. A calibrated state moves vc in steps well under a millivolt, so the bench's
staircase is far harsher than the loop's use. We have not run a bench with longer levels to show
the settled output path at slow_cold.

The cal seeds' draws on this bench (typ, samples 1 and 2; mean level / fundamental in mV at the
window where the path is least):

| sample, path | input | 1 | 2 | 3 | 4 | 5 | output |
|---|---|---|---|---|---|---|---|
| 1, output (q2 l4) | 0 / 27.8 | 4 / 42.5 | -8 / 67.9 | -6 / 120.4 | -11 / 210.8 | -15 / 261.9 | -7 / 234.3 |
| 1, reference (q2 l0) | -10 / 32.2 | -9 / 49.9 | -30 / 79.5 | -69 / 136.5 | -126 / 223.5 | -154 / 246.3 | -133 / 175.6 |
| 2, output (q1 l4) | -10 / 31.9 | 7 / 50.2 | 22 / 82.2 | 23 / 148.0 | 52 / 260.5 | 61 / 323.0 | 56 / 267.2 |
| 2, reference (q1 l0) | -4 / 33.8 | -6 / 54.5 | -21 / 89.2 | -41 / 158.3 | -93 / 269.2 | -92 / 315.8 | -76 / 246.6 |

Against the old limiter's runs above, no stage sits at its rail. The least amplitudes are
234 and 176 mV in sample 1 (output, and reference in the window after a reference change)
instead of 1.7 and 4.5 mV, and 267 and 247 mV in sample 2 instead of 90.3 and 1.5 mV.

The rule asks that the offset left at each stage's input be at most a fifth of the signal there
(3 sigma). The bench prints, for each node, the largest ratio of its mean level to its
fundamental over the settled windows. A stage's output ratio bounds the net offset at its input
against its input signal from above, because its gain at DC is higher than at 2.4 GHz. Over the
8 samples the largest ratios at stages one to five of the reference limiter were 0.40, 0.27,
0.27, 0.16 and 0.13 at typ and 0.47, 0.29, 0.30, 0.19 and 0.16 at slow_cold. For the output
limiter they were 0.33 to 0.50 at typ and up to 0.79 at slow_cold, where the vc staircase above
dominates. Stage one's ratio comes from stage two's offset (7.6 mV sigma) over stage one's gain
of about 2, so the rule is not shown met at stage one. A larger stage-two pair, or more gain in
stage one, is what it would take.

cal at typ (schematic, this design): nominal locks 4 of 4 codes with a phase error of 1.03 deg
(0.76 before) and 9.71 mW. Sample 1 and sample 2 each lock 4 of 4 codes (1 and 0 before), with
phase errors of 2.38 and 1.68 deg (72.29 and 86.92 before, limit 1.5). The output swing at the
four codes is 0.246 to 0.275 V in both samples, and the presets sit 26 mV or less from their
lock points (66 to 394 mV before). relock at typ reads 45 ns and wake at typ 81.67 ns, as before
(schematic, nominal), so neither the code step nor the wake waits on the loop. The CI run at
3f65fb1, with relock's shorter deck and wake's bounded step, read relock 75, 71.67 and 55 ns and
wake 81.67, 81.67 and 85 ns at typ, slow_cold and fast_hot, and every code locked at every
corner.

## Attempts

| attempt | change | result (schematic) |
|---|---|---|
| 1 | cross pairs out, loop from the old predriver (1 pF), stage two 4u | amp at typ, nominal: output 137 to 160 mV, so the chain lacked gain; the loop came back from the static operating point only in the third quadrant |
| 2 | as 1 with a sixth stage and stage one at 4u | probe at typ, nominal: output 267 mV (old limiter 285), slow_cold 226 (224); loop gain 30 at typ, unity gain 26 MHz, 94 deg |
| 3 | filter at 0.25 pF | unity gain 106 MHz at slow_cold, 85 deg; back from the static operating point in about 40 ns |
| 4 | filter at 0.5 pF (kept) | unity gain 36 to 56 MHz, 90 to 96 deg; cal and amp above |

## Open

- phase_err_mismatch: 2.38 and 1.68 deg against 1.5 (cal, typ, schematic), though both
  samples lock four of four codes. The source of the remaining error has not been traced.
- The nominal phase error at typ rose from 0.76 to 1.03 deg (cal, typ, schematic). Not traced.
- The offset left at stage one's input against a fifth of the signal, at 3 sigma, is not shown
  met (above).
- The output path at slow_cold under the amp bench's vc staircase (above).
- Only 8 of the 30 samples at each corner were run. amp now takes 5 to 8 minutes a run (three
  at a time on a shared machine) against the 3 aimed at, because it carries the detector.
- In the whole-circuit benches the operating point is taken with the clock held, so both loops
  start at their limit and the output comes back some tens of ns after the clock starts.
