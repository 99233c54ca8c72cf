# Comparator trip point with unequal input common modes

In the whole circuit the loop settled with vdet - vref far from zero at the large references:
-25 mV at code 46 (vref +162 mV) and still rising past +18 mV at code 82 (vref -151 mV), where
the comparator kept deciding up to the end of the slot (cal, typ, schematic). At code 126
(vref -17 mV) it settled within 0.1 mV. The trip point moved by about 0.15 vref, some 7 deg at
the detector's slope, while cmp_offset showed 0.1 mV over the same range.

## Cause

The detector's outputs and the string's taps do not share a common mode. In a det run at typ
(schematic, tap 15) vdetp and vdetn averaged 0.906 V and vrefp and vrefn 0.887 V. The string's
top is a fixed count of units sized for the XOR loads' nominal drop, and the XOR tails carry
about a third more than nominal (doc/notes/det-full-swing-drive.md), so the two drift apart.

The preamplifier summed a vdet pair (vdetp, vdetn) and a vref pair (vrefp, vrefn) on one tail.
With both pairs carrying 160 mV across their gates, a common-mode difference between them shifts
the current between the pairs through the devices' curvature. For square-law devices the shift
is about the common-mode difference times vref over the overdrive, 19 mV x 160 mV / 0.12 V, or
about 25 mV. cmp_offset drives both pairs at one common mode, so it did not see it. With the
reference's common mode moved 19 mV down in a scratch copy of that bench (typ, schematic), the
trip point at +160 mV left the bench's ramp altogether.

## Fix

Each pair now compares one detector output with the string's output of the same sign, vdetp
against vrefp and vrefn against vdetn, and has its own tail of 100 uA. At lock the two gates
of a pair differ only by the common-mode difference and half of vdet - vref, so each pair works
at its centre whatever vref, and the two pairs see the common-mode difference with opposite
signs, which cancels it at the summing loads.

| preamplifier, scratch copy of cmp_offset (typ, schematic) | +160 mV | -160 mV | spread |
|---|---|---|---|
| both pairs on one tail, equal common modes | +0.12 | +0.22 | 0.11 |
| both pairs on one tail, vref 19 mV lower | no trip in the ramp | | |
| vdet and vref pairs on separate tails, vref 19 mV lower | -1.23 | +1.67 | 2.90 |
| crossed pairs on separate tails, vref 19 mV lower | -0.53 | +0.79 | 1.31 |
| crossed pairs on separate tails, vref 19 mV higher | +0.70 | -0.49 | 1.19 |
| crossed pairs on separate tails, equal common modes | +0.09 | +0.10 | 0.01 |

(Trip points in mV, the lock point's vdet - vref.) What remains at 19 mV is the two pairs' gm
differing because they sit about 160 mV apart in common mode, through their tails' output
resistance. The differential kick on the inputs also fell, from 2.1 to 0.67 mV on vdet
(cmp_offset, typ, schematic).

## With the detector's CML conv

The comparator as merged (tails of 10u/0.8u, about 108 uA each, on the corner-flat bias of
cmp-slow-corners.md) trips 0.01 mV apart over vref with equal common modes (cmp_offset, typ,
schematic). The detector with its CML conv moved its outputs' common mode, and the string's
centre now sits under it by about 45 mV at typ and fast_hot and within a few millivolts at
slow_cold (scratch det decks at each corner, schematic, tap 15, 60 ns in; the string at
slow_cold was still settling). With `--at refbelow=0.045` cmp_offset gives -1.64 mV at +160 mV,
-0.42 mV near zero and +0.97 mV at -160 mV (typ, schematic), about 0.35 deg each way at the
detector's slope.

The string's centre cannot be moved to fit all three corners: in string units (dV/64) the
detector's drop is about 49 at typ, 48 at fast_hot and 63 at slow_cold, against 56 for the
string's centre. What is left is the two pairs' gm differing with their common modes, which
sit about vref apart. Open: a string centred on a copy of the XOR loads' actual common mode,
or tails with a higher output resistance.
