# Single-stage StrongARM lost its decision to kickback

The first comparator was a plain StrongARM with both input pairs on one tail and a NAND latch
after it. With 48 um2 input devices it alternated up and down at a steady +2 mV input at typ.

Cause: the winning side's drain falls to ground and the losing side's stays near mid-rail, so the
channel charge of the input devices moves unequally onto vdetp and vrefn. Through the 1 pF source
poles this left about 1 mV of decision-dependent error at the next sampling edge. The NAND latch
also loaded the two outputs unequally depending on the held state.

Fix: a double-tail comparator. Both first-stage drains fall to ground in every decision, so the
kick onto the inputs no longer depends on the decision (0.3 mV of differential disturbance against
about 190 mV of common-mode ripple). The NOR latch after it takes each output only on devices with
a source on a rail.
