# Power-down current of the bias and the buffer

In power-down pda pulls nb to vss and pb to vdd, so every CML tail sits with its gate at 0 V.
That is not off enough at fast_hot. The pd bench drew 25.5 uA there against 5 uA, and the bias and
the buffer together took 6.3 uA of it.

## Causes

**Buffer.** The tail is 160 um wide at l = 0.5 um. With its gate at 0 V and about 1.3 V across
the loads and the pair it leaked 3.55 uA at fast_hot.

**Bias.** The bench's 1 Mohm shunt still feeds ibias from the bench supply in power-down, and the
input diode lifts ibias enough for the PMOS line's NMOS mirror to pass about the same current from
vdd through the pb pull-up: 2.76 uA at fast_hot.

## Fixes

The bias cell pulls ibias to vss with pda. The shunt's current then returns through that device to
the bench supply, and the mirror carries nothing.

The buffer has a PMOS header over its two loads, gated by pda (80 um, minimum length), so the
buffer gains a pda port. An off header in series with the off tail leaks far less than the tail
alone. We tried a footer under the tail first (40 um, gated by pda's complement), and it cut the
leakage as well, but its drop came straight off the tail's gate drive: the buffer's current fell
from 2.25 to 1.80 mA and its swing from 0.31 to 0.25 V at typ (buffer alone with the bias cell,
2.4 GHz, schematic). The header leaves the current at 2.25 mA and the swing at 0.31 V, and lowers
the output common mode by about 50 mV (the same deck, typ and slow_cold).

With the header off, bp and bn are no longer held at vdd in power-down. They sit at 15 mV, and the
polyphase filter carries that to the interpolator's and detector's inputs, whose own leakage about
halves. After wake the output is flat (outp equal to outn) for about 17 ns while the buffer and the
bias lines come up.

## Share of each block

Each block's supply current in power-down at fast_hot, from a copy of the pd deck with one 0 V
source in each block's supply (schematic). The first column has the first cut's bias and buffer,
the second these fixes, with every other cell the same in both. Each total equals the pd bench's
figure for those cells.

| block | before (uA) | after (uA) |
|---|---|---|
| interpolator | 10.58 | 5.12 |
| detector | 8.08 | 4.82 |
| buffer | 3.55 | 0.53 |
| comparator | 0.43 | 0.43 |
| bias | 2.76 | 0.13 |
| vref | 0.06 | 0.06 |
| charge path | 0.05 | 0.05 |
| polyphase filter | 0.00 | 0.00 |
| state array | 0.00 | 0.00 |
| total | 25.51 | 11.14 |

The remaining 11.1 uA is over the specification's 5 uA (pd, fast_hot, schematic). Nearly all of it
is in the interpolator and the detector.

## Wake

The wake bench's post script stops on the flat windows after wake ("no component at the
fundamental"), because a window with outp exactly equal to outn has no phase. Counted as not yet settled, the
same run gives 131.7 ns at typ (wake, typ, schematic, taken before the state array's charge
switches went to 0.7 um).
