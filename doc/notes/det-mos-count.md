# MOS count of the clock path's cells

Counted as instanced, the interpolator and detector side holds 207 MOS against the 180 it may
take:

| cell | MOS | instances |
|---|---|---|
| duiker_interp | 36 | 1 |
| duiker_lim | 16 | 2 |
| duiker_conv | 13 | 2 |
| duiker_det (mux 20, XOR cells and bleeds 18, replica 10, header 1) | 49 | 1 |
| duiker_vref (tap switches) | 64 | 1 |

The tap switches alone take 64, because each of the 32 taps of a side is selected by two codes
(k and k + 16 or k - 16) and each code has its own switch. Switches a tap, driven by per-tap
lines from the sequencer, would save 32 but change the sequencer's outputs. Within these cells,
the replica can drop to one half-size cell (5 MOS saved, the two levels stay equally loaded
because it puts one lower and one upper device on each), and the limiter's cross-coupled pair
can go (6 saved) if the conv's gain allows. Status: open.

## After the CML conv

`duiker_conv` has 7 MOS (two CML stages and the header) instead of 13, so the two instances
save 12 and the whole circuit holds 345 MOS, counted as instanced. Still open against 320.
