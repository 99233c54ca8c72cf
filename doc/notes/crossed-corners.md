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
| cmp_offset, trip point at the tap nearest zero, mV | no figure | -0.16 | +0.08 |
| cmp_offset, trip point spread over vref +/-160 mV, mV (0.3) | no figure | 0.10 | 0.34 |
| charge, steps within 0.1 to 1 mV, of 6 (6) | 6 | 6 | 6 |
| hold, read error, mV (5) | 3.43 | 4.42 | 3.72 |
| pd, power-down current, uA (5) | 0.009 | 2.32 | 2.71 |
| det, least slope, mV/deg (3 at slow_cold) | no figure | no figure | 3.58 |
| det, eta (within 1% of 1) | no figure | no figure | 0.971 |
| det, skew on I, Q, -I, -Q, deg (3) | no figure | no figure | 4.8, 1.9, 5.3, 1.9 |
| det, quadrature error, deg (0.5) | no figure | no figure | 0.50 |
| amp, flatness, dB (stretch, 1.5) | 1.70 | 0.98 | 0.32 |

## What failed

The detector fails at two of the three. At ss_cold_bcs the conv cells do not switch, as at the
locked slow_cold (doc/notes/det-full-swing-drive.md), and det stops because its levels do not
span the detector's range. At ff_hot_low (fast transistors at 1.08 V) the XOR's averaged current
had not settled within the bench's 0.2 uA by the end of a level, so det gives no figure; the run
was not taken further. At ff_hot_wcs eta is 0.971, below the 0.985 that the plan allows, and the
skew on I and -I is over 3 deg as at the locked corners. The amp bench takes its vc levels from a
fixed window that moves 1.9 V per volt of vdd, which does not hold where the supply and the
transistors cross: its quadrant spans of 52 to 85 deg at all three corners say more about
the bench's levels than about the interpolator, and the stretch row's 1.70 dB at ss_cold_bcs comes
from the same levels.

At ss_cold_bcs the comparator's trip point at +160 mV lies outside the bench's +/-5 mV ramp, so
cmp_offset stops with no figure. The input common mode there is 0.78 V (the detector's loads put
vdet and vref about 0.3 V under vdd), where the NMOS preamplifier has little headroom left. The
same comparator gave +2.8 mV at slow_cold with the earlier common mode of vdd - 0.165 V
(doc/notes/cmp-offset-budget.md). It is listed in signoff/pending and not mended yet: the
comparator's input stage has to follow the detector's lower common mode at slow supply.

At ff_hot_wcs the trip point moves 0.34 mV over the vref range, just over the 0.3 mV budget of the
pairs' gain match.
