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

## Twelve levels

The bench now sweeps twelve levels, six a quadrant 11 deg apart, from about -62 to +60 deg
about the Q axis (quadrant 0 from -6.5 to -61.5 deg, then quadrant 1 from 28.5 down to 6.5 and
from 61.5 down to 39.5 deg). The vc of each level follows vdd through two fitted lines, one for
the vc at 45 deg into a quadrant and one for the vc a step of 11 deg takes. They were fitted to
the phases of a first run at slow_cold and fast_hot, where the old window centre put 45 deg
14 deg off at slow_cold and the steering gain differs by 1.6 times between the two corners. The
reach levels at the ends of the vc window (0.2 and 0.75 V) are gone, so k0_reach, k31_reach,
top_deg and bottom_deg are no longer printed.

The levels are as short as the settling check allows. Every vdet still comes from a settled
mean (0.2 uA between the last two windows of four periods). At slow_cold the averaged XOR
current's slow tail halves about every four periods after an 11-degree step, and each level
took the following (det bench, slow_cold, schematic):

| level length | what missed the 0.2 uA check |
|---|---|
| 24 periods, 0.06 V steps | most levels, by up to 9.3 uA |
| 36 periods | the first level of quadrant 1 (0.35 uA), where the sign switches change, and the jump of five steps back up in quadrant 1 (0.25 uA) |
| 40 periods | the first level of quadrant 1 (0.25 uA); the jump now settles to 0.12 uA |

The sign switches settle with a time constant of about 5 ns at slow_cold, so the first level
of quadrant 1 gets 16 periods more (nswitch). Each reference level lasts 36 periods (window
check below). With 16, the mux node still crossed zero once too often in the first eight periods after a switch
(8 rising and 9 falling crossings), and the skew moved by up to 10 deg between the two halves
of the level.

The maximum step went from 2 ps to 4 ps. On the same 40-period schedule at slow_cold the
phase of every level moved by 0.006 deg or less and the averaged XOR currents by 0.15 uA or less
(0.12%), and the run took 255 s instead of 508 s on a loaded machine.

The schedule (in periods) and the maximum step are parameters of the deck, and the post script
reads the schedule from the run, so the window check below is a run with `--at`.

Window check: the bench as committed (16, 40, 16 and 36 periods) against the same deck with
every window doubled (`--at nstart=32 --at nlevel=80 --at nswitch=32 --at nref=48`), at
slow_cold, schematic:

| figure | as committed | windows doubled | moved |
|---|---|---|---|
| slope_mv_deg (least) | 2.5792 | 2.5754 | -0.004 (0.15%) |
| eta | 1.1358 | 1.1338 | -0.2% |
| zero_deg | -4.046 | -3.911 | +0.14 |
| skew I, Q, -I, -Q, deg | -2.900, -3.098, -2.781, -3.103 | -2.828, -3.019, -2.781, -3.023 | up to 0.08 |
| mux node crossings I, Q, deg | -0.066, 0.849 | -0.070, 0.853 | 0.004 |
| quad_err_deg | 0.5366 | 0.5371 | 0.0005 |
| dv_replica_mv | 276.21 | 276.78 | +0.2% |
| phase of the sweep levels, deg | | | up to 0.34 (the level at +60 deg) |

With reference levels of 24 periods the skews at I, Q and -Q moved by 0.29 to 0.33 deg in the
same check, so the reference levels are 36 periods. The span still settles by 0.2% from 190 to
420 ns, which is where eta's 0.2% comes from. The run takes 620 periods (258 ns) and took 337 s
on a machine running seven other simulations, against 508 s there for the 40-period schedule at
2 ps. The eight-level bench (882 periods at 2 ps) took 27 minutes in CI.
