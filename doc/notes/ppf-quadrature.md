# Polyphase filter quadrature

The two-stage filter (600 ohm and 128 fF, then 400 ohm and 152 fF) gave a quadrature error of
-1.48 deg at slow_cold, where the PDK's RC sits about 20% high, and -0.52 deg at fast_hot.
These are small-signal figures at 2.4 GHz from a scratch AC testbench of the buffer, the filter,
the interpolator with its limiter and the detector's mux, schematic, with the mux on Q.

A third stage alone did not fix it. With poles at 2.0, 2.9 and 4.0 GHz and impedances falling
from 600 to 330 ohm the error was still -0.73 deg at slow_cold. Part of the error does not come
from the RC spread but from unequal gate loads: the selected mux pair is in inversion and the
others are off, and the interpolator's pairs carry different currents, so I and Q see different
capacitance. That part scales with the last stage's impedance.

| stages (ohm), poles (GHz) | typ | slow_cold | fast_hot | loss at typ |
|---|---|---|---|---|
| 600, 400 (drawn first) | +0.02 | -1.48 | -0.52 | 8.8 dB |
| 600, 450, 330; 2.0, 2.9, 4.0 | -0.16 | -0.73 | -0.14 | 11.5 dB |
| 500, 400, 300; 1.9, 2.4, 3.0 | -0.30 | -0.57 | -0.02 | 12.2 dB |
| 450, 300, 200; 1.9, 2.4, 3.0 (drawn) | -0.23 | -0.26 | -0.02 | 13.3 dB |
| 350, 250, 150; 1.9, 2.4, 3.0 | -0.15 | +0.06 | -0.02 | 14.3 dB |

The drawn filter costs 4.5 dB more than the two-stage one, which the limiter's gain covers.
The det bench prints the large-signal figure (quad_err_deg, the worst over its eleven states
and four references): 0.35 deg at typ and 0.27 deg at fast_hot (schematic). At slow_cold the
bench gives no figure, because the detector's conv fails there; the AC figure above is -0.26 deg.
