# Early decisions after wake walked the state away

**Seen.** In the first wake run at typ (N_BIAS = 3, en six cycles after the make) the phase came
within 1 deg of its earlier value 55 ns after pd fell, then left again by 3 deg and came back only
after 160 ns in all; state 18 had moved down by 11 mV while en was high.

**Cause.** The detector's averaging and the bias lines take about 50 ns to settle after wake. The
loop ran from 40 ns on, and the comparator's first two dozen decisions, taken on an unsettled vdet,
were all down.

**Fix.** N_BIAS is seven cycles, so en rises ten cycles (67 ns) after the make at wake. The first
run's figure, 148 ns, met the 150 ns limit only narrowly.

## Seven cycles were still too few

**Seen.** In the CI run with the CML conv and the tracking steps, wake gave 131.67 ns at typ and
fast_hot and 158.33 ns at slow_cold (schematic). At every corner the phase was back within 1 deg
about 75 ns after pd fell, before en rose, and then left again: the first two dozen decisions
after en were all up and stepped vc by 6 to 9 mV (1.1 to 2.1 deg), and the tracking steps brought
it back only after 130 to 160 ns.

**Fix.** N_BIAS is thirteen cycles, so en rises sixteen cycles (107 ns) after the make at wake and
after reset. The 4-bit blank counter holds at most N_BIAS + N_BLANK = 16. With it (wake bench,
schematic) wake took 78.33 ns at typ, 81.67 ns at fast_hot and 155 ns at slow_cold. At typ and
slow_cold the first decisions after en still step vc up, by about 4.6 and 5 mV, so the phase
peaks at 1.00 and 1.05 deg. At slow_cold that leaves the 1 deg band, and the row is missed by
5 ns there.

## Why the first decisions after en go up

A scratch copy of the wake deck at slow_cold with the detector's and the string's nodes saved
(N_BIAS = 13, schematic) shows that vdet settles within about 100 ns of the wake, while the
string's differential vref creeps from -104 mV at 60 ns to -113 mV at 120 ns and -115.7 mV at
175 ns, with its common mode falling from 878 to 840 mV over the same time. The replica's current
rises by some 17% over 100 ns after the wake. At en (120 ns) vdet - vref was -2.7 mV, so the first
nine decisions were up.

Waiting twenty cycles instead (en 165 ns after the wake, vdet - vref about -0.5 mV there) did not
help (wake bench, slow_cold, schematic): the phase before en sat 0.2 deg above its value before
power-down, the loop, stepping on every decision, still overshot by about 3 mV of vc (0.65 deg)
before it turned, and the phase left the 1 deg band later, at 191.67 ns. N_BIAS stays at thirteen.
What is left at slow_cold is the acquisition overshoot at a wake (seven or so decisions of loop
delay at 0.45 mV each) on top of the replica's slow start. The replica's start has not been traced
to a node yet.
