# Interpolator steering tail left saturation at the top of the vc window

The steering pair's 50 uA tail first came straight from the `pb` line (PMOS units of 2u/0.5u
at 12.5 uA). Those units sit in strong inversion, so the tail needs about 0.2 V across it. At the
top of the vc window the pair's common source rises to vc plus a threshold and the tail entered
triode. The steering current fell by 20% (from 50.9 to 40.8 uA at typ), so a + b was no
longer fixed, and the quadrant's top end lost about 5 deg of reach.

Fix: the tail now mirrors a wide local PMOS diode (32u/0.5u) that an NMOS mirror from `nb` feeds.
Its saturation voltage is about 0.1 V. The steering centre `vcref` is also made from a PMOS
diode and a resistor hung from vdd. It then tracks the supply and the PMOS threshold, which are
what limit the top of the window. In the DC sweep the tail keeps at least 0.135 V at slow_cold
across the phase range, and a + b stays within 10%.
