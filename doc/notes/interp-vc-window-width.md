# vc window wider than the planned 0.2 to 0.5 V

The steering must give at least 3 mV per degree at its steepest point. That point is mid
quadrant, where the vector angle moves about 136 deg per unit of current split (with the 8%
counter currents). So the split must be spread over at least 0.45 V, and the tanh ends of a
degenerated pair add more. The phase range -3 to 93 deg then needs about 0.55 V of vc. Headroom
sets the top of the window near vdd less a PMOS threshold less the tail's saturation voltage, so
the window moves with the corner.

DC sweep of the final cell (quadrant 0, phase -3 to 93 deg):

| corner | window (V) | least mV/deg |
|---|---|---|
| typ | 0.16 to 0.73 | 3.71 |
| slow_cold | -0.04 to 0.49 | 3.24 |
| fast_hot | 0.37 to 1.00 | 4.15 |

The amp bench at slow_cold (80 mV levels about the window centre) does not bear out the DC
figure. With the LO signal applied, phase against vc bends. It is flatter in the lower half and
steepest in the last 80 mV (0.485 to 0.565 V), which gives 2.4 to 2.9 mV/deg, below 3. The
likely cause is the pair with the larger tail compressing at slow_cold, so the vector no longer
follows the tail currents. At typ the bench gives 4.6 mV/deg or more over 80 mV steps.

Status: open. At slow_cold the bottom end (about -3 deg) sits just below 0 V, while code 0
(1.4 deg) is still reachable at about 0.02 V. Ways out are a larger counter current (so the ends
are reached before the tanh tails) or less degeneration where the slope allows it. The charge
path must also step evenly over a window this wide.
