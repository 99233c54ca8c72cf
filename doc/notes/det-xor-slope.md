# Detector slope below the replica span

The XOR's averaged output reaches only part of its span I_T R_L, while the string spans all
of it, so the detector slope falls short of dV/90 per degree and the ratio slope_replica sits
well under 1. In a bench of the detector alone, driven by trapezoids of 40 ps edges from
300 ohm into 40 fF, vdet at +/-45 deg reached these fractions of the ideal dV/2 (typ):

| swing a side | vdet(45 deg) | fraction |
|---|---|---|
| 0.20 V | 108 mV | 0.66 |
| 0.30 V | 136 mV | 0.82 |
| 0.45 V | 146 mV | 0.89 |

On the clock path at typ the output carries about 0.2 V differential at the fundamental
(sine-like, not limited), and the det bench gives 2.13 mV/deg against 3.66 mV/deg for the
replica (ratio 0.58). Near the centre the XOR then acts as a multiplier of two sines, and
its curve bends towards the folds well inside +/-45 deg.

Cause: the XOR's pairs at 12.5 uA/um need about 0.2 V of differential input to switch fully,
and slow input edges overlap inside the range. Status: open. The output path's swing is below
the 0.3 V a side the detector was designed for (the clock path's own note), and at that
swing the XOR still loses 18%. Harder limiting in both paths (a further stage of
duiker_lim, which both paths share) or a lower current density in the XOR (wider pairs,
which load the limiters more) are the options; each costs MOS that duiker_det does not
have left (40 of 40).

## Second look: the XOR alone at the port swing

A bench of the XOR, its coupling and averaging alone (inputs 0.3 V a side from 100 ohm
into 40 fF, the string of duiker_vref beside it) reads the XOR's averaged drain currents
through zero-volt sources, so each phase settles in a few nanoseconds; vx = R_L times the
averaged current difference. Fractions of the ideal dV/2 at 45 deg from the axis (typ); the
curve is linear and symmetric between 45 and 135 deg in every case (vx at 67.5 deg is half
of vx at 45 deg within 0.6%), so the fraction is the slope against the replica:

| XOR pairs (lower / upper), coupling | bleed on each upper source | fraction |
|---|---|---|
| 8u / 8u, 100 fF (this cell) | none | 0.85 |
| 8u / 8u, 100 fF | 12.5 uA | 0.89 |
| 8u / 8u, 100 fF | 25 uA | 0.91 |
| 4u / 4u, 100 fF | 12.5 uA | 0.88 |
| 8u / 4u, 100 fF | 25 uA | 0.90 |
| 8u / 8u, twice the current, half R_L | 25 uA | 0.88 |
| 16u / 16u, 216 fF | 25 uA | 0.84 |
| 8u / 24u, 100 fF | 25 uA | 0.81 |
| 24u / 24u, 294 fF | none | 0.53 |

At slow_cold the cell as drawn gives 0.91 and with the 25 uA bleed 0.96 (the string span is
390 mV there). Edges of 10 ps instead of 40 ps change nothing (0.89 either way); 0.45 V a side gives 0.93.
Wider pairs at the same current make it worse, not better. The loss sits on the upper
quad's common source (ap, an): when a lower device turns off, that node rises by about
0.16 V, charged through the upper pair by a falling current, so the upper pair keeps
delivering charge for 100 to 150 ps after the lower edge; on the following plateau the
off side still carries about 10 of 200 uA. Wider upper devices add capacitance to that
node; a bleed current on it (the two bleeds of a cell cancel at the output) shortens the
tail but adds its own common mode to the loads, which the string would have to copy.

Status: open. None of the sizes above reaches 0.985. The remaining levers are a larger
swing at the XOR inputs (0.45 V a side gives 0.93 with a bleed) or an XOR whose lower
level does not switch the upper quad's source node (for example one that steers both
inputs at one level into a resistive sum and limits afterwards).

## Outcome

The CML drive was dropped. Both levels now come from `duiker_conv` at near full swing, and each
upper quad's source node carries a bleed of three long-L units (37.5 uA). The history of that
change and its figures are in det-full-swing-drive.md.
