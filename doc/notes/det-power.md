# Supply and power-down current of the clock path's cells

## Active

Supply current at typ, from a scratch testbench of the bias, buffer, filter, interpolator,
detector and string with each cell on its own supply (clocks running, vc = 0.45 V in quadrant 0,
reference Q, mean over the last 5 ns of a 20 ns transient, schematic):

| cell | mA |
|---|---|
| duiker_interp with its duiker_lim | 2.06 |
| duiker_det with its duiker_lim and two duiker_conv | 2.90 |
| duiker_vref (the replica's current through the string) | 0.07 |
| all three | 5.03 |

The amp bench at typ gives 4.33 mA for the bias, buffer, interpolator and limiter together. The
limiter lost its third stage and its output stage dropped from 1.35 to 0.7 mA into 400 ohm, which
still gives 256 mV of differential fundamental at the output (amp bench, typ) against the
0.12 V that the whole-circuit bench asks for.

## Power-down

With pda high, the bias lines off (nb at 0 V, pb at vdd) and the clocks stopped, the same cells
drew at fast_hot (scratch testbench, mean over the last 100 ns of a 300 ns transient,
schematic):

| cell | uA |
|---|---|
| duiker_interp with its duiker_lim | 8.9 |
| duiker_det with its duiker_lim and two duiker_conv | 6.7 |
| duiker_vref | 0.01 |

That was ten times the 1.5 uA these cells may take. The conv cells are off behind their pda
headers; what remains is subthreshold leakage of the CML tails and mux tails, whose gates sit at
0 V on nb. The fix is an off device in series with each group of tails (an NMOS footer gated by
the inverse of pda, or a PMOS header on the loads gated by pda), which needs a pda port on
`duiker_interp` and `duiker_lim`.

One attempt, in a scratch copy of `duiker_det` only: the sources of the mux tails, the XOR
tails, the bleeds and the replica's tails went to a shared node over one 40u NMOS footer whose
gate is pda inverted inside the cell (three MOS). The detector's share fell from 6.7 to 2.9 uA
at fast_hot (same scratch testbench). The rest is its `duiker_lim`, which needs the same footer
behind a pda port, and the interpolator with its own limiter (8.9 uA) is untouched. The footer
was not taken into the drawn cell: a footer under mirror devices lowers their gate drive by
its own drop, so it would also move the tail currents.

## Load headers

The drawn cells put a PMOS header, gated by pda itself, between vdd and the loads instead:
the limiter's four stages (48u), the interpolator's summing loads (16u) and the detector's mux
loads (24u). In power-down each leaking tail then sits in series with an off header.
`duiker_interp` and `duiker_lim` gained a pda port for it. The headers drop a few tens of
millivolts of common mode at the loads and leave the mirrors alone.

A header on the XOR loads too brought the detector down to 0.74 uA, but it lowered eta at typ
from 0.981 to 0.976 and at fast_hot from 0.996 to 0.988 (det bench, schematic, eta corrected
for the header's drop in the operating-point load), because the XOR's upper drains sit lower
while the string still hangs from vdd. The XOR loads therefore stay on vdd. The same scratch
testbench at fast_hot then gives:

| cell | uA |
|---|---|
| duiker_interp with its duiker_lim | 0.64 |
| duiker_det with its duiker_lim and two duiker_conv | 0.95 |
| duiker_vref | 0.01 |
| all three | 1.60 |

Status: about 0.1 uA over the 1.5 uA these cells may take. The XOR tails, bleeds and replica
tails are what the detector leaves without a header.

## CML conv

The CML conv draws from nb (0.15 and 0.35 mA of tail), behind the same pda header. A scratch
testbench of the bias, buffer, filter, interpolator, detector and string, with the
interpolator and the detector each on its own supply (det bench's first levels, mean over
15 to 20 ns, typ, schematic) gives:

| cell | mA, inverter conv | mA, CML conv |
|---|---|---|
| duiker_interp with its duiker_lim | 2.007 | 2.007 |
| duiker_det with its duiker_lim and two duiker_conv | 2.904 | 3.081 |
| bias, buffer and string | 2.341 | 2.345 |

Each conv draws about 0.48 mA at typ against 0.39 mA before, so the analog power rises by about
0.2 mW. In power-down the conv's tails have nb at 0 V and their loads sit behind the off
header. The pd bench gives 2.61 uA for the whole analog part at fast_hot (schematic).
