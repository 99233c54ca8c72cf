# Settling of the det bench at slow_cold

Once the conv cells switched at slow_cold, the det bench still gave no figure there: the
averaged XOR current had not settled within 0.2 uA by the end of a level. The phase of the
interpolator's output itself was moving. With levels of 40 periods it still moved by about
0.6 deg every four periods at the end of level 1, and with levels of 120 periods by 0.45 deg
every eight periods at the end of level 6 (det bench, slow_cold, schematic). The time constant
was about 15 ns.

## Cause

The fold diodes of the steering stage reach the Gilbert tails through the swap and sign
switches, two NMOS pass devices in series. At ss, -40 C and 1.08 V their gates sit at vdd and
their channels at the diode's gate voltage (about 0.5 V), so they conduct in weak inversion.
At 1u each, they charge the 40-unit tails' gates through some hundreds of kilohms. A scratch
testbench of the bias and the interpolator alone (slow_cold, schematic, vc stepped from 0.75
to 0.17 V through 10 kohm) showed the fold diode settled within 3 ns and the tail gate line
(gip) still 20 mV short 20 ns later.

## Fix

The twelve switches are now 4u. In the same testbench the tail gate lines follow within about
8 ns. The det bench's levels were lengthened from 40 to 96 periods. That also covers the
string of `duiker_vref`, whose taps carry the comparator's 1.2 pF and settle from the
operating point with a time constant of about 29 ns at typ. With 40-period levels the span
still moved by 0.15 mV every four periods at the end of level 1 (det bench, typ, schematic),
against the 0.1 mV that the post script accepts. The bench now takes about 15 minutes a corner
on a loaded machine, and its time-out is 45 minutes.

## The mux's gate switches

The reference levels at the end of the bench showed the same fault in `duiker_det`. Its mux
selects a tail by passing nb to its gate through a 1u NMOS, which at slow_cold also conducts in
weak inversion. Eight periods after a change of reference the mux node carried 33 mV of the
74 mV it reaches, and it crossed zero nine times in eight periods (det bench, slow_cold,
schematic; the post script's crossing count refused it). The switches are now 4u, and each
reference is held for 30 periods instead of 10.

The replica's span is read on the last three levels of the sweep only. At slow_cold the
string settles from the operating point with a time constant of about 60 ns (it still moved
0.21 mV every four periods at the end of level 1, det bench, slow_cold, schematic), because
the replica's current at rest lies 13% above its current while switching. On levels 4 to 7
the span agreed within 0.2%.

## Crossed corner ss_cold_bcs

At ss, 1.08 V, -40 C with bcs passives the conv now switches (XOR level 0.68 to 0.96 V) and the
averaged XOR current settles within 0.02 uA on every level (det bench through
`benches/crossed.toml`, schematic). The post script still gives no figure, because the
bench's vc levels put the sweep's phases at -88, -53, -16, -13, -6 and +26 deg, and none lies
between -50 and -20 deg. The levels' centre follows vdd alone, which does not hold where the
supply and the transistors cross. That is the bench, not the circuit. ff_hot_low and
ff_hot_wcs were not run with the drawn cells.
