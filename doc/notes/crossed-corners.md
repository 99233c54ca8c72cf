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
CROSSED_DET_HERE

## What failed

At ss_cold_bcs the comparator's trip point at +160 mV lies outside the bench's +/-5 mV ramp, so
cmp_offset stops with no figure. The input common mode there is 0.78 V (the detector's loads put
vdet and vref about 0.3 V under vdd), where the NMOS preamplifier has little headroom left. The
same comparator gave +2.8 mV at slow_cold with the earlier common mode of vdd - 0.165 V
(doc/notes/cmp-offset-budget.md). It is listed in signoff/pending and not mended yet: the
comparator's input stage has to follow the detector's lower common mode at slow supply.

At ff_hot_wcs the trip point moves 0.34 mV over the vref range, just over the 0.3 mV budget of the
pairs' gain match.
