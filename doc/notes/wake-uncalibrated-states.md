# Wake beside states that are still at 0 V

After power-up every state cell sits at 0 V until it is calibrated. If one state is calibrated
and the macro then goes into power-down, the held state used to lose enough charge in 10 us at
fast_hot that wake missed its 150 ns. The wake bench now starts with the other 31 states at 0 V
(an `.ic` on each state and its capacitor's inner node), and on the earlier array it read at
fast_hot (schematic, `signoff sim signoff/duiker.toml wake --corner fast_hot`):

| | state 18, mV |
|---|---|
| before pd | 689.8 |
| after 10 us of pd | 667.8 |
| at en, 124.6 ns after the wake | 657.3 |
| end of the run, 230 ns after the wake | 675.3 |

The phase was still 2.79 deg from its value before pd at the run's end, so the run gave no wake
time (wake_ns 229.97 is the whole read after the wake, which fails the row).

## Cause

In power-down every switch is open and both buses float. The 31 states at 0 V pull them down
through their own off switches (3.3 mV on vc after the 10 us), and the held state's charge and
sense switches then see zero gate-source voltage with the state's whole voltage across them. A
scratch hold of the array alone (state 2 at 0.41 V, the others at 0 V, the charge path idle on
vq and the bench loads of `benches/hold.sp`, 10 us, every switch open) lost 18.7 mV at fast_hot,
0.13 mV at typ and 0.001 mV at slow_cold. Each switch alone (the other's bus side left open)
lost 9.4 mV. The leak needs a bus below the held state; with all states spread over the window
the floating buses sit among them and the hold bench saw 0.06 mV.

Once the state is selected after the wake, the 31 off switches draw on it through the bus in the
same way until en. That is a normal-operation leak while states are at 0 V, and the loop takes
it out once it runs.

## What was tried

All in the scratch hold of the array (droop of the held state, buses' voltage after 10 us) and
`benches/hold.sp` (read error, whose first read follows the hold), schematic.

| change | droop at fast_hot, mV | buses after pd at fast_hot, V | hold read error at fast_hot, mV |
|---|---|---|---|
| as it was | 18.7 | 0.002, 0.003 | 4.53 |
| each switch split in two with the middle pulled to vdd while unselected (128 MOS more) | 0.002 | vq 1.27, vc 0.39 | 7.18 |
| two NMOS followers from vdd on each bus while pda is high | 0.0015 | 0.59 beside states at 0 V, 1.02 to 1.11 beside calibrated ones | 9.54 |
| the same with a long PMOS from each bus to vss and an NMOS footer gated by pda | 0.0015 | 0.52 to 0.55 either way | 4.32 |
| the pda NMOS between the bus and the PMOS instead (kept) | 0.0015 | 0.53 to 0.55 either way | 4.09 |

Split switches stop the leak, but with nothing selected the buses rise toward vdd and the next
state selected takes the difference times the bus's share of its capacitance (about 1.3%), so
the first read after the hold moved 7 mV. The followers alone only source current, so beside
calibrated states, which draw almost nothing, they let the buses rise by the same mechanism.
With the footer at vss, the PMOS held the footer's drain at the bus's voltage in operation, and
the footer leaked at zero gate-source voltage: a selected state at 0.69 V fell 2.45 mV/us at
fast_hot (0.11 mV/us rise without the clamp; scratch hold with every state at 0.69 V and the
state selected), and cal's error at fast_hot went from 1.93 to 2.11 deg. With the pda NMOS next
to the bus, the PMOS pulls its source down to about a threshold, and the same state rises
0.09 mV/us.

## Fix

While pda is high each bus sits in a stack of two NMOS from vdd (the upper one gated by pda), and
an NMOS gated by pda and a long PMOS to vss. The stack defines the bus near the middle of
the vc window whatever the states draw: 0.53 to 0.55 V at fast_hot, 0.44 V at typ and 0.38 to
0.42 V at slow_cold in the scratch hold. In the whole circuit (wake bench, at the end of pd)
vc sat at 0.53, 0.44 and 0.30 V at fast_hot, typ and slow_cold. A held state then sees a bus above it, or one far enough
above 0 V that its off switches are deep in cut-off. pda falls on the clock edge that selects the
next state, so the stack is off in operation. The array gained eight MOS.

The hold bench now holds pda high over the 10 us, since the specification's hold is with bias
and clocks off. Results, schematic, from `signoff sim signoff/duiker.toml BENCH --corner C`, and
the same figures again in the CI run at 3aa9403:

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| wake with the other states at 0 V, ns | 81.67 | 98.33 | 85 (229.97 and unsettled before) |
| state 18 over the 10 us of pd, mV | -0.22 | -0.17 | -0.36 (-21.9 before) |
| state 18 from the wake to en, mV | +0.65 | +0.79 | -5.06 (-10.5 before) |
| hold read error, mV | 3.03 (3.11 before) | 3.02 (2.98 before) | 4.09 (4.53 before) |
| power-down current, uA | | | 3.39 (2.88 before) |
| cal's phase error, deg | 0.62 (0.63 before) | 3.11 (3.10 before) | 1.90 (1.93 before) |
| relock, ns | 61.67 (58.33 before) | 71.67 (71.67 before) | 31.67 (31.67 before) |
| cal's mismatch samples 1 and 2, deg | 2.48, 1.41 (2.03, 1.43 before) | | |

At fast_hot the state still falls 5.1 mV between the wake and en: the bus brings 0.16 V less
than the state (about 2 mV), and the off switches of the states at 0 V draw the rest. The loop
takes it back at the tracking step, and the phase is within 1 deg 85 ns after the wake. The
power-down current grew by the stacks' own current, about 0.25 uA a bus at fast_hot. The
"before" figures of the hold bench are with pda low over the hold, as the bench was then; cal's
and relock's are from the signoff run of the design before the clamp. The mismatch samples
come from the CI run only. Sample 1's error moved 0.45 deg with a clamp that is off in
operation, and its cause has not been traced.
