# Detector reach where slow transistors, the low supply and the hot end meet

At ss, 1.08 V and 105 C (typical passives) the detector could not reach the string's outer
taps, so most states could not lock, and the output's swing fell below what cal counts as a
clock. The reach bench (`benches/reach.sp`, schematic: quadrant 0 with vc ramped over its whole
range on the references Q and -I, the comparator on vdet and vref) gave on the earlier design:

| corner | vdet on Q, mV | vdet on -I, mV | largest tap, mV | reach_ratio |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | +258.9 | -263.9 | 178.2 | 1.45 |
| ss, 1.08 V, 105 C | +36.4 | -41.9 | 98.6 | 0.37 |
| tt, 1.08 V, 105 C | +72.8 | -84.7 | 115.4 | 0.63 |
| ss, 1.2 V, 105 C | +113.1 | -130.6 | 136.3 | 0.83 |

reach_ratio is the lesser extreme over the largest tap (states 15 and 16). State k needs
(2k + 1)/31 of it (k < 16), so at 0.37 states 6 to 25 could not lock. cal at ss_low_hot
(`benches/crossed.toml`, schematic) locked none of the four test codes: the lock flag rose for
codes 2 and 126, but the output's fundamental was 0.078 to 0.083 V against the 0.12 V that cal
asks for, and codes 46 and 82 never locked.

## Cause

Every gain stage of the clock chain runs from a fixed current, and at 105 C with slow
transistors and 1.08 V each one gives less at 2.4 GHz: gm falls with mobility, and the tails sit
in triode (stage one's at 0.16 V against a saturation voltage of 0.24 V). Stage by stage the
limiter gave 1.29, 1.43, 1.52, 1.52, 1.13 and 0.80 there against 1.53, 1.61, 1.77, 1.73, 1.23
and 0.85 at typ, and the conv reached 79 mV a side against 254 mV (scratch testbench of the clock
path and detector at vc = 0.3 V, schematic). The XOR then steered only part of its tail current.
The replica had its upper drains joined, so it copied the whole tail current however far the
XOR steered, and the string's span stayed where it was while the detector's output shrank.

## What was tried

Each in a scratch testbench, schematic. The chain figures come from the limiter and conv alone,
fed 8.7 mV a side through 400 ohm at the summing node's common mode, with 40 fF on the output.
The reach figures come from the reach bench on the changed cells, or where marked (s) from a
short copy of it that holds vc at each end of its range for 60 ns (0.35 on the drawn design,
where the ramp reads 0.37).

| change | output, mV a side, ss 1.08 V 105 C | conv, mV a side, same | reach_ratio, same | lim and conv at typ, mA a path |
|---|---|---|---|---|
| as drawn | 34 | 72 | 0.35 (s) | 1.96 |
| XOR devices 6u instead of 3u | | | 0.35 (s) | 1.96 |
| limiter stages one to four and the conv's gain stage at 1.5 times the current | 55 | 123 | | 2.21 |
| the same with lower loads on stages three and four and wider headers | 56 | 132 | 0.88 | 2.33 |
| the same, tails on a line of lower saturation voltage, conv output stage 1.25 times | 67 | 157 | 1.06 | 2.67 |
| output stage on 1 kohm instead of 650 ohm, predriver on 2.2 kohm, no more current | 50 | 102 | | 1.95 |
| those loads, limiter stages one to four at 9, 12, 18 and 18 units (drawn) | 78 | 147 | | 2.10 |

More current buys reach, but the fourth row's 0.7 mA more a path (with its bias line) would
have taken active power at typ past the specification's 11 mW for a ratio of 1.06. Wider XOR
devices raised the detector's output and the replica's current alike: both follow the XOR's
headroom, so only the steering moves their ratio. The output stage had been losing gain into
its 40 fF at every corner, and its load was the cheapest gain in the chain.

## Fix

Two changes, one for each link of the fault:

- The replica is now half of each XOR cell driven in phase by one level (the reference level in
  one half, the output level in the other), on its own loads of twice the cells' resistance. In
  phase its differential output is the detector's peak for the levels as they are. The string's
  31 units hang across its two outputs, so the span follows how far the XOR steers. The string
  loads the replica so that vref(15) is about 0.72 of its open output, which puts the detector's
  slope against the span near 1 at typ. The outputs sit at the cells' common mode. The replica
  holds 18 MOS instead of 10. With the replica alone, active power at typ was 9.88 mW (cal,
  schematic), 0.17 mW over the earlier design.
- The limiter's output stage works into 1 kohm and its predriver into 2.2 kohm, and stages one
  to four carry 9, 12, 18 and 18 units instead of 6, 8, 14 and 14 (0.16 mA more a limiter).

With both, the reach bench gives 1.46 to 1.56 at every crossed corner (crossed-corners.md) and
1.56 at ss, 1.08 V, 105 C, where vdet reaches +103.8 and -115.3 mV against a tap of 66.6 mV.
cal at ss_low_hot locks all four codes with the output's fundamental at 0.17 to 0.20 V. On the
locked corners (one `signoff run signoff/duiker.toml`, schematic):

| figure | before (CI at 85e5f60) | after |
|---|---|---|
| phase_err, typ, slow_cold, fast_hot, deg | 1.03, 5.50, 15.58 | 0.63, 3.10, 1.93 |
| phase_err_mismatch, samples 1 and 2, deg | 2.38, 1.68 | 2.03, 1.43 |
| det_slope at slow_cold, mV/deg | 2.59 | 2.64 |
| eta, typ, slow_cold, fast_hot (det) | 0.990, 1.138, 0.795 | 1.017, 1.072, 1.004 |
| active power at typ, mW | 9.71 | 10.22 |
| relock, typ, slow_cold, fast_hot, ns | 75, 71.67, 55 | 58.33, 71.67, 31.67 |
| wake, typ, slow_cold, fast_hot, ns | 81.67, 81.67, 85 | 81.67, 85, 85 |
| limiter's offset loop gain without clock, typ, slow_cold, fast_hot | 30, 40, 18 | 72, 84, 44 |
| its phase margin, deg | 92.3, 89.6, 96.1 | 84.3, 82.2, 89.4 |

(eta at typ and fast_hot from `signoff sim signoff/duiker.toml det --corner typ,fast_hot`, the
loop's figures from lim_loop at each corner.) Since the span now follows the
steering, eta moves less with the corner, which took most of the phase error at fast_hot away.

The replica half-size sets the string's impedance: its centre tap sees about 4.7 kohm (the old
string's centre, with 55.5 units to vdd above a current sink, saw about 4.6 kohm). The
cmp_offset bench stands for it with about 2 kohm. A copy of the bench with 4.7 kohm gave the same
trip points within 0.07 mV in 28 of the 30 samples, but in samples 4 and 29 the comparator made
no dn decision during the coarse ramp, so the source impedance of the bench is left open
(signoff/pending).

The limiter still does not square the XOR's levels at any corner (the slowest level edge is
143 ps at slow_cold against 30), so the detector's curve is rounded and its slope is low at the
crossing. That is the detector regime that the later work on square levels takes up
(det-square-levels.md).
