# Coarse gear of the charge path

The charge path's coarse gear, with the sequencer's `coarse` and its mask, is in the tree together
with the linear clock drive, the detector's smaller averaging capacitors and one fine step in four
decisions (loop-coarse-overshoot.md, loop-delay.md). Alone, its overshoot made relock miss at typ
and slow_cold.

While `coarse` is high the charge path fires a long pulse on every decision instead of the short
tracking pulse. The long pulse lasts the whole low half of clk (about 0.81 ns at 600 MHz), so its
width does not follow the corner's gate delay. It goes through the same switches and the same R_u
and R_d as the tracking pulse. The gear drops to the tracking step by itself at the first decision
unlike one before it, and stays there until en falls, so the sequencer needs no fast path for it.

| port | direction | meaning |
|---|---|---|
| up, dn | in | the comparator's decision, held through clk low |
| en | in | the loop may step, and low clears the gear's flags |
| coarse | in | from the sequencer, rises and falls with en for a state not calibrated since reset |
| fine | in | one step in four decisions (charge-fine-steps.md) |
| clk | in | the comparator's 600 MHz clock |
| vq | out | the state array's charge bus |

The subcircuit line is `.subckt duiker_charge vdd vss up dn en coarse fine clk vq`.

## How it works

Two flags remember which decisions have fired since en rose. fu_b falls on the first up pulse and
fd_b on the first down pulse, each through a stack of p and the decision, and both are pulled
back up while en is low. A weak keeper holds each flag for as long as en stays high. The gate
s = NAND(en, coarse, fu_b + up, fd_b + dn) is low while the gear runs, and the pulse gate becomes
p = NOR(clk, x s). With s high it is the old NOR, high for three gate delays after clk falls.
With s low, x cannot end the pulse, and p stays high until clk rises.

The flags cannot race the pulse that sets them. An up pulse sets fu_b, but s reads fu_b only
together with dn, which is low during that pulse. So s changes only when the comparator's decision
changes after clk rises, and it has until clk falls to settle. For example, after four up
decisions fu_b is low and fd_b high. The fifth decision is down, s rises through the fu_b and up
devices, and the fifth pulse is a tracking pulse. It sets fd_b, and from then on one of the two
branches holds s high whatever the decision.

en low clears both flags and holds s high, so the cell starts every slot from a defined state and
fires no long pulse without en. The gear adds 28 MOS (64 to 92 in the cell). It draws no static
current and adds no device on vq.

## Sizes

The s gate's series PMOS are 0.8 um and its NMOS 0.5 um, which settle s within 0.3 ns of a
decision at slow_cold (10 to 90% in 0.24 to 0.25 ns, 0.14 ns from the decision's edge to s at
half supply). The flags' set stacks are 0.6 um and their en pull-ups 0.5 um, so a flag changes
in 0.09 ns (set) and 0.19 ns (clear). The keepers are 0.15/0.5 um, which the set stack and the
pull-up overcome. The s device under x in the NOR is 3 um, three times the x device, so x still
ends a tracking pulse nearly as fast as alone. These edges are from a scratch copy of the charge
bench deck at slow_cold that saves the cell's inner nodes (schematic). The nodes measured there
(p, s, the flags, gp and x) switch with an RC under 0.12 ns, and p is above half supply for
0.81 ns while coarse and 0.21 to 0.22 ns while tracking.

The flags' set devices load p, and with the NOR's series pull-up at its old 2 um the tracking
steps fell by up to 18%. At 2.3 um they are back within 6% of the cell without the gear, and up
and down match within 2% at the window's middle at typ (attempts below).

## Results

Steps in mV a decision, down steps as magnitudes, from the charge bench at each corner
(schematic). The window's levels are those of codes 0, 16 and 31 from the steering equation:
0.204, 0.458 and 0.672 V at typ, 0.072, 0.279 and 0.444 V at slow_cold, 0.365, 0.667 and 0.927 V
at fast_hot.

| corner | | up bot | dn bot | up mid | dn mid | up top | dn top |
|---|---|---|---|---|---|---|---|
| typ | tracking | 0.540 | 0.242 | 0.473 | 0.481 | 0.388 | 0.653 |
| typ | coarse | 3.763 | 1.249 | 2.712 | 2.427 | 0.949 | 3.057 |
| slow_cold | tracking | 0.539 | 0.111 | 0.489 | 0.338 | 0.431 | 0.494 |
| slow_cold | coarse | 2.822 | 0.418 | 2.247 | 1.227 | 1.323 | 1.702 |
| fast_hot | tracking | 0.510 | 0.389 | 0.440 | 0.649 | 0.323 | 0.827 |
| fast_hot | coarse | 4.528 | 2.488 | 2.896 | 4.016 | 0.504 | 4.700 |

steps_ok is 6 and fine_n 8.000 at every corner. The coarse step is 1.6 to 8.9 tracking steps,
and 2.5 mV a decision (1.5 mV/ns) is reached in 3 of 6 cases at typ, 1 at slow_cold and 4 at
fast_hot (coarse_ok). Against the cell without the gear on the same bench, the tracking steps at
typ were 0.510, 0.239, 0.450, 0.476, 0.372 and 0.647 mV (a scratch run of the charge bench deck
with the previous cell, schematic).

The drop at the middle of the window, in mV, with four coarse decisions before each turn (charge
bench, schematic). "at" is the first step after the turn and "after" the mean of the next three.

| corner | up, then down: before | at | after | down, then up: before | at | after |
|---|---|---|---|---|---|---|
| typ | +2.712 | -0.418 | -0.486 | -2.448 | +0.429 | +0.475 |
| slow_cold | +2.256 | -0.310 | -0.344 | -1.247 | +0.456 | +0.495 |
| fast_hot | +2.905 | -0.464 | -0.652 | -4.034 | +0.364 | +0.443 |

All six turns at each corner end in tracking steps (drops_ok 6). At the window's top the first
step after a coarse up run goes up (+0.52, +0.28 and +0.37 mV at typ, slow_cold and fast_hot).
That is charge the coarse pulses left on the bus, which reaches the state later. The pulse at
the turn is a tracking pulse.

The charge bus carries 37 to 40 fF with every state switch open (0.1 to 0.8 V, typ), 0.5% of a
state cell, from a scratch AC run of the charge path and the array alone (schematic). The
power-down current at fast_hot is 2.79 uA, from a scratch copy of the pd deck whose duiker_analog
ties coarse to en (schematic). The charge bench takes 184 to 243 s a corner against 126 to 147 s
before (wall time on a shared machine), because its runs hold four en stretches instead of two.

## What is not met, and why

- Up at the window's top: 0.95, 1.32 and 0.50 mV. The state's charge switch (0.7/0.3 um NMOS,
  gate at vdd) has little gate drive with its source at the top of the window, so during a long
  pulse the bus rises 305, 197 and 338 mV above the state at typ, slow_cold and fast_hot (12, 6
  and 34 mV at the middle), and the charge reaches the state slowly. The charge path cannot fix this.
  A stronger charge switch in duiker_state would, at the price of more charge shared on vq.
- Down at the window's bottom: 1.25, 0.42 and 2.49 mV. The down current is vc over R_d, and the
  bottom sits at 0.204, 0.072 and 0.365 V. The half period would have to be about twice as long
  at typ.
- slow_cold at the middle: 2.25 mV up and 1.23 mV down, from the lower supply and window and the
  higher resistance of the wcs resistors. Down at the middle at typ is 2.43 mV, 3% short.
- Up at the bottom at fast_hot is 8.9 tracking steps, above the 8 aimed at, and its overshoot
  (slew times the loop delay) is about 16 to 19 mV there.

No single pulse width meets all of these, because each direction's current follows the rail
difference across its resistor, which changes by up to 3.3 times across the window at typ,
while four to eight tracking steps allow a span of two.

## Attempts

| # | change | result (schematic) | kept |
|---|---|---|---|
| 1 | the NAND's clk pull-up cut by a PMOS network of coarse, the flags and the decision, so `a` stayed low through clk low | the extra drain capacitance on `a` lengthened every tracking pulse: 0.74 and 0.67 mV up and down at the middle (charge, typ), and the slow_cold run stopped in its operating point | no |
| 2 | s gate at the NOR, 0.3 um s devices and set stacks, 2 um pull-up | tracking up 8 to 10% low (0.460 and 0.413 mV at the bottom and middle, charge, typ). s took 0.52 ns (10 to 90%) at slow_cold, and with the s gate at 0.8/0.5 um a flag took 0.75 ns to set (scratch deck) | no |
| 3 | as 2, s gate 0.8/0.5 um, set stacks 0.6 um | edges as above. Tracking up 18% low (0.416 mV at the bottom), 0.379 up and 0.445 mV down at the middle (charge, typ) | no |
| 4 | as 3, pull-up 2.6 um | tracking 0.524 and 0.505 mV at the middle (scratch run of the charge deck, typ), too high | no |
| 5 | as 3, pull-up 2.3 um | the tables above | yes |
| 6 | as 2, p held high through the whole period while s is low | coarse 6.90, 4.50 and 1.03 mV up, 2.11, 4.27 and 5.29 mV down at the bottom, middle and top (scratch run of the charge deck, typ), and up to 1.14 mV at a turn. The weak cases stay short and the strong ones reach 15 tracking steps | no |

The charge bench also changed in one respect besides the coarse runs. It used to start its top
level at twice the middle less the bottom (0.713 V at typ) and now starts it at the window's top.
