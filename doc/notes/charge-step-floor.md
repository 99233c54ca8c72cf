# Charge step floor from the resistor's own capacitance

The charge path was meant to give about 0.25 mV a decision on 8.2 pF, matched up and down at
vc = 0.35 V.

Cause: each pulse charges the rail side of R_u to near VDD. The switch junction and the
resistor's own capacitance (a few fF for 52 kohm of rppd at 0.5 um width) then empty into vq
through R_u, which alone is about 0.25 mV. The pulse adds its R_u current on top. A pulse made
short enough to add little becomes a runt that does not fully turn the switches on, and it fails
first on the down side, where the gate passes one more gate delay. A lower R_u gives more current
per picosecond, and a higher R_u gives more capacitance, so the up step does not fall below about
0.5 mV at typ with a pulse that is still full swing.

Fix so far: a 0.15 ns pulse from a slow NAND pull-up, a small up switch, R_u = 52 kohm and
R_d = 3 kohm with a wide down switch. At vc = 0.35 V the steps are 0.50 mV up and 0.33 mV down,
so they are not yet matched. Matching needs either a dump capacitance of the same size on the down
side or a down pulse as wide as the up pulse.

The first try placed a three-device stack (pulse, clock, data) at each rail. It was dropped
because the PMOS data device next to R_u conducts only weakly at vc levels, and the stack's inner
nodes then took about 0.4 ns to empty into vq.

The pulse also fails at the corners. At slow_cold it stays a runt and neither switch closes
(steps under 0.01 mV). At fast_hot the steps are 0.80 mV up and 1.20 mV down at vc = 0.35 V. The
pulse width rests on one slow gate edge racing a NOR, so a generator with a defined width
(a short inverter chain feeding both switch gates through full-swing gates) is the next step.

## Second cut

The pulse now comes from a three-stage chain (NAND with en, two inverters) and a NOR of clk with
the chain's output, so it is high for three gate delays after clk falls. The NOR's series pull-up
is 2 um wide so that p reaches the rail before the chain ends it. The up switch gate is
NAND(p, up) and the down side is a two-device NMOS stack (p at vss, dn next to R_d), which keeps
the count at 19 MOS. Both switch gates swing rail to rail at every corner.

| corner | p width (ps) | p peak (V) | gp low (V) |
|---|---|---|---|
| typ | 91 | 1.17 | -0.06 |
| slow_cold | 155 | 1.10 | -0.10 |
| fast_hot | 62 | 1.25 | -0.03 |

We treat the dumped charge as part of the step. On each side the charge per decision is the rail
difference times an equivalent capacitance, T/R plus the capacitance of the resistor's switched
end and the switch junctions, so the dump has the same voltage dependence as the pulse current.
R_d is then sized to match the down step to the up step at vc = 0.35 V.

The up step cannot reach 0.25 mV with rppd. The kit puts about 48 aF per um of length at each end
of a 0.5 um wide rppd (90 aF/um2 and 25 aF/um), against 520 ohm per um, so the switched end
carries k = 0.09 fF per kohm. The up charge is (VDD - vc)(T/R_u + k R_u + C_j), whose least value
is 2 sqrt(k T) at R_u = sqrt(T/k). With a full-swing pulse of about 60 ps effective width this is
about 4.5 fF, or 0.45 mV on 8.2 pF at vc = 0.35 V. A 0.25 mV step needs T near 12 ps, which is
not a full-swing pulse. The sweep agrees, as R_u of 18, 25 and 34 kohm gave 0.46, 0.44 and
0.49 mV. Switching both ends of each resistor would trap its charge and halve the dump in the
kit's model, but it needs about 25 MOS.

Steps in mV per decision on 8.2 pF, mean of 20 decisions, down steps as magnitudes:

| corner | up 0.2 V | down 0.2 V | up 0.35 V | down 0.35 V | up 0.5 V | down 0.5 V |
|---|---|---|---|---|---|---|
| typ | 0.52 | 0.28 | 0.46 | 0.45 | 0.39 | 0.60 |
| slow_cold | 0.50 | 0.30 | 0.43 | 0.47 | 0.32 | 0.62 |
| fast_hot | 0.59 | 0.30 | 0.52 | 0.46 | 0.45 | 0.62 |

With en = 0 the state moves less than 0.001 mV per cycle at every corner. The step is complete
within 1 ns of the pulse. With vq held, nu settles with a 70 ps time constant and nd with 55 ps.
The corners move the step little because the longer pulse at slow_cold offsets the lower supply.
The step is well above the floor at both window ends, but at fast_hot the down step at 0.5 V is
0.62 mV, above the 0.5 mV cap.

The fine input, the steps over each corner's window and the stacked up switch are in
charge-fine-steps.md.
