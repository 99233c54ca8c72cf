# Reach of the interpolator within the vc window

The det bench checks that codes 0 and 31 of a quadrant are reachable with vc inside the window
of 0.2 to 0.75 V: the bottom of quadrant 1 at 0.2 V must lie at or below the axis plus 1.4 deg,
and the top of quadrant 0 at 0.75 V at or above the axis less 1.4 deg, both seen by the
detector against -I. The phases are taken from the summing node against the mux output, so the
summing stage's own delay cancels.

| corner | bottom at 0.2 V, deg | top at 0.75 V, deg | k0_reach | k31_reach |
|---|---|---|---|---|
| typ | -5.9 | -0.6 | 1 | 1 |
| fast_hot | -13.6 | -33.5 | 1 | 0 |

(det bench, schematic; slow_cold gives no figure because its conv does not switch.)

At fast_hot the steering window sits at 0.37 to 1.0 V, so 0.75 V is still mid-quadrant and
code 31 needs vc above the window. At typ the top only just reaches (-0.6 deg against -1.4).
Moving the window with the supply and the PMOS threshold, or widening it, is a matter for the
steering pair, which was left as it is here. Status: open.

The det bench no longer has levels at the ends of the vc window: its twelve levels sit inside
the steering window at every corner (doc/notes/det-bench-settling.md), so it prints no reach
figures. The reach stays open and needs a bench of its own.
