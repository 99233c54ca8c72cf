# Early decisions after wake walked the state away

**Seen.** In the first wake run at typ (N_BIAS = 3, en six cycles after the make) the phase came
within 1 deg of its earlier value 55 ns after pd fell, then left again by 3 deg and came back only
after 160 ns in all; state 18 had moved down by 11 mV while en was high.

**Cause.** The detector's averaging and the bias lines take about 50 ns to settle after wake. The
loop ran from 40 ns on, and the comparator's first two dozen decisions, taken on an unsettled vdet,
were all down.

**Fix.** N_BIAS is seven cycles, so en rises ten cycles (67 ns) after the make at wake. The first
run's figure, 148 ns, met the 150 ns limit only narrowly.
