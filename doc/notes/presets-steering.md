# State presets from the steering equation

The whole-circuit decks (cal, relock, wake) start each test code's state cell near its lock point,
so that the run spends its time tracking and not slewing. The preset is the vc at which the
steering equation puts the code's in-quadrant angle, (k + 1/2) x 2.8125 deg, at the run's corner.
The in-quadrant angle is atan(wq/wi). Here wi is the transconductance of the LO pair on the I
line less that of the opposite pair on the fixed line, and wq the same on the Q line. The deck
evaluates it on a bench copy of the interpolator's steering stage (`duiker_steer`, the subcircuit
the interpolator itself instances), on the bench supply with its own bias cell. The copy's fold
lines drive quarter-size copies of the LO tails and pairs, whose gates sit 5 mV apart about the
clock buffer's output common mode, so each pair's differential drain current gives its gm at the
tail current the interpolator would set.

## Tail current or transconductance

The first form of the equation weighted each pair by its tail current (wi = a - f/4, wq = b - f/4,
with a and b the fold currents and f the fixed line's). That holds for pairs that switch fully. At
2.4 GHz the PPF drives the LO pairs with about 67 mV of fundamental, inside their linear range, so
each pair's output follows its gm, which grows about as the tail current to the power 0.62 to 0.67
over the window (kit model, typ). A scratch deck of the buffer, PPF and interpolator at twelve
fixed vc from 0.20 to 0.75 V in each quadrant (typ, schematic) measured the fundamental phase of the
summing node against the I input. After the common offset, the tail-current form missed that phase
by -5.1 to +4.5 deg across the window, and the gm form by -1.8 to +0.8 deg (the worst at
vc = 0.75 V, above code 31). The four quadrants agreed within 0.4 deg of each other.

## How the decks do it

The copy's vc is swept up and down between 5 and 65 ns of the transient. The deck stops at 66 ns,
finds each code's vc on both sweeps with `meas ... when angle = ...` and takes their mean, which
cancels the copy's lag (the two sweeps differ by 30 to 70 mV at 40 mV/ns, most at the window's bottom, where the fold lines carry the least current). It then sets the preset
sources with `alter` and resumes. Each preset source reaches its state cell through a bench switch
of 100 ohm from 68 to 76 ns, before the first en (about 95 ns), and is open (1e15 ohm) otherwise.
A sweep that misses an angle stops the run with an error. The few control lines that do this
stand in each of cal, relock, wake and charge: ngspice runs no `.control` block from an included
file, and `source` of a script file replaces the loaded circuit, so they cannot live in one place.

The first attempt ran a DC sweep before the transient and set `.ic` values with `alterparam` and
`reset`. The d_cosim sequencer does not survive that: after the first analysis Icarus reports that
its simulation "has already run and can not be reused", and the transient then runs with a dead
sequencer (no port counts). Any analysis before the transient has the same effect, so the sweep
now runs inside the one transient. The kit's cap_cmim also keeps its charge on an inner node,
which `.ic` on the outer node does not set; driving the node through a resistor sets both.

The charge bench, which has no sequencer, takes the window's bottom, middle and top (codes 0, 16
and 31) the same way in a first transient. A DC sweep of the copy there did not converge at
slow_cold (the TSPC counter has no defined operating point).

## How far the presets sit from the lock points

The equation knows nothing of the detector's zero, its skew by reference or the filter's errors,
so the presets sit some way from the points where vdet meets vref. cal prints, for each test code,
the preset less the mean vc over the code's settled window (preset_off_codeN_mv). At typ, in a
first cal run with 230 ns slots (schematic), they were +1.8, -19.5, -47.7 and -39.9 mV at codes
2, 46, 82 and 126. At the acquisition slew of about 0.27 mV/ns, 48 mV takes about 180 ns, and
codes 82 and 126 did not lock within their slots. The slots are now 320 ns (cal) and the first
slot of relock and wake 440 ns; the README gives the offsets at every corner from the CI run.

## Presets with mismatch

In the CI run the two fixed-seed mismatch samples of cal stopped at the presets: every `meas`
of the steering sweep was out of interval, so no code's angle was found (cal, typ samples 1 and 2,
schematic). The cause is the gm probe itself: 5 mV across a quarter-size LO pair (4u by 0.13u a
device) is of the order of that pair's own threshold mismatch, which the sample draws for the
bench copy too, so the differences of drain currents no longer follow the pairs' gm. Sample 1's
deck, rerun to 35 ns with the differences measured, gave 0.02 to 0.14 uA on the I line's pair
and 0.86 uA on average on the fixed line's, so wi stayed negative and the angle stayed within
-48 to +45 deg over the whole sweep. A probe that does not depend on the copy's pair offsets (for example the same pair
read at two probe signs, or full-size pairs with a larger probe) is the next step.

### Fix: the probe at both signs

The probe is now 20 mV and is read at both signs at vc = 0 before the sweep (-20 mV from 0 to
2 ns, then +20 mV). Each copy pair's currents at the two signs, d- and d+, give its factor
k = d+ / (d+ - d-), which is (20 mV + offset) / 40 mV for a linear pair, and the deck divides
the pair's current by k before it forms the angle. In a scratch deck of the steering copy alone
(typ, schematic, the kit's mismatch models, seeds 1 to 8) k ranged from 0.20 to 0.85, that is
pair offsets of up to 14 mV, and every sweep found all four angles. The corrected presets agreed
within 1.3 mV with the same decks run with the copy's own pairs and tails free of mismatch (the
kit's `mm_ok=0`, used for this check only). Their spread over the eight seeds, up to 49 mV from
the nominal presets, is the mismatch of the copy's steering stage and bias cell (the fold
diodes and the fixed line), which the deck does not remove: it stands for the same spread in
the interpolator itself, which the loop has to acquire.

Where the presets sat from the lock points in the CI run (preset less the settled vc, cal,
schematic, 7 ps step, mV, codes 2, 46, 82 and 126): +9.8, -27.3, -21.0 and +0.1 at typ, +5.0,
+2.4, -32.4 and -10.3 at slow_cold, -3.4, -83.9, +37.5 and +7.3 at fast_hot. In the two mismatch
samples (typ) they sat +12.8, -58.3, -26.9 and +1.3 (sample 1, all four codes locked) and +51.8,
-54.9, +94.3 and +122.7 (sample 2, one code locked).
