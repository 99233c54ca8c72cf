# Comparator offset budget by device group

The comparator is a static preamplifier on both input pairs, a StrongARM latch on its outputs
and a NAND latch that holds the decision through reset. We size it from a table of what each
device group adds to the input-referred offset, and check the sum against the fixed-seed
samples of cmp_offset.

## How the table is made

Each device's threshold is shifted by three times its kit sigma (a voltage source in series
with its gate), the trip point at the tap nearest zero is found again, and the shift of the trip
point is divided by three. The kit's sigma is 3.9 mV um / sqrt(WL) for NMOS and 2.2 mV um /
sqrt(WL) for PMOS. The current factor is shifted the same way, by scaling W by three times the
kit's combined sigma (0.5% um / sqrt(WL) for NMOS, 0.33% for PMOS, with 4 nm of width and 2 nm
of length). Scaling W also moves the device's capacitance, so this column reads high for the
small switches. The runs use a copy of cmp_offset with one +/-5 mV ramp (+/-8 mV for the first
cut) at 0.1 mV a period, at typ, on the schematic. A matched pair adds sqrt(2) times one device,
and the four input devices add twice one device. The load resistors add about 0.07% of their
value (1.5% um / sqrt(WL) in the kit), which is below 0.05 mV at the input in both versions.

## First cut

Preamplifier gain 2.8, input devices 96u/1u, latch inputs 16u/0.5u, latch cross pairs 4u/0.4u,
a plain clock switch as the latch tail. Trip point shift for one device at its kit sigma (mV):

| group | device | sigma Vth | trip, Vth | trip, current factor | group total |
|---|---|---|---|---|---|
| input pairs | 96u/1u | 0.40 mV | 0.40 | 0.13 | 0.84 |
| latch inputs | 16u/0.5u | 1.38 mV | 0.59 | 0.15 | 0.85 |
| latch NMOS cross pair | 4u/0.4u | 3.08 mV | 1.22 | 0.14 | 1.74 |
| latch PMOS cross pair | 4u/0.4u | 1.74 mV | 0.03 | 0.14 | 0.20 |
| latch reset switches | 1u/0.13u | 6.1 mV | 0.00 | 0.10 to 0.24 | 0.37 |
| NAND latch | 0.6u/0.13u | 7.9 to 14 mV | 0.03 | 0.10 to 0.17 | 0.28 |

The sum is 2.2 mV against the 2.34 mV measured over the 30 samples. The latch's NMOS cross
pair sets it: its threshold reaches the input divided only by the preamplifier's gain and the
latch's own gain of about 1.3, because the latch inputs sit at the preamplifier's output
common mode (about 1 V) and integrate in strong inversion.

## This version

| group | device | sigma Vth | trip, Vth | trip, current factor | group total |
|---|---|---|---|---|---|
| input pairs | 64u/3u | 0.28 mV | 0.30 | 0.10 | 0.64 |
| latch inputs | 24u/0.5u | 1.13 mV | 0.35 | 0.15 | 0.54 |
| latch NMOS cross pair | 12u/0.4u | 1.78 mV | 0.35 | 0.04 | 0.49 |
| latch PMOS cross pair | 8u/0.4u | 1.23 mV | 0.04 | 0.07 | 0.11 |
| preamplifier bleeds | 72u/3u | 0.15 mV | 0.06 | 0.10 | 0.17 |

The sum is 1.0 mV. Three changes bring the latch's share down. PMOS bleeds from pb carry about
three quarters of each preamplifier side's current, so the rppd loads are three times larger
for the same drop and the gain rises from 2.8 to 3.6. The latch tail is a clock switch over an
nb source of 350 uA, which holds the latch's common node up while its inputs integrate, so they
run at a higher gm/Id and the cross pairs are divided by more. The latch devices are larger.

## What the input devices cost

Each input device presents about 1.2 pF (Cgg of a 64u/3u device at typ, almost all of it to the
tail node, which stays still for a differential input). The first cut's 96u/1u devices presented
about 0.37 pF. The comparator therefore more than doubles the capacitance of the detector's last
pole (1 pF of cap_cmim a side) and of the string tap, which lengthens the loop's delay unless
those capacitors shrink by as much. The preamplifier's own pole is at 127 MHz (a time constant
of 1.26 ns) with a gain of 3.6 at typ. Halving the input devices' area would save about 0.6 pF a
side and raise the offset sigma from 1.0 to about 1.2 mV by the table above.

## Samples

The 30 fixed-seed samples of cmp_offset at typ (schematic) give an offset sigma of 1.00 mV, with
a mean of +0.10 mV and a range of -2.01 to +2.81 mV. With no mismatch the offset is +0.10 mV at
typ, +2.79 mV at slow_cold and +0.25 mV at fast_hot. At slow_cold the latch resolves a 1 mV input
only late in its half period, so the first dn decision of a rising ramp needs a few millivolts
more; the figure is a one-sided trip point and includes that hysteresis.

The comparator draws 375 uA at typ with no mismatch (354 to 393 uA over the samples), 303 uA at
slow_cold and 450 uA at fast_hot. It has 27 MOS.

## Samples at the detector's common mode

With the inputs at vdd - 0.3 V the preamplifier tail became 20u/0.8u, the loads 8.7 kohm and the
latch tail an 8u/0.13u switch over 410 uA (cmp-slow-corners.md). The input devices, latch inputs
and cross pairs are as in the table above, and the preamplifier's gain at typ is 3.3 at 0.9 V.
The 30 fixed-seed samples of cmp_offset at typ (schematic) give an offset sigma of 0.93 mV, with a
mean of -0.37 mV and a range of -1.89 to +1.41 mV, and draw 385 to 415 uA.

The comparator draws 401 uA at typ with no mismatch, 344 uA at slow_cold and 462 uA at fast_hot
(cmp_offset, schematic). It still has 27 MOS.

## Attempts on the way

Each was run on the schematic at typ unless a corner is named.

| latch tail | latch inputs, cross pairs | result |
|---|---|---|
| clock switch 2u/0.13u | 24u/0.5u, NMOS 12u/1u | lp and ln hung near 0.5 V for most of the half period and the decision came out the wrong way at -5 mV |
| nb source of 100 uA | 16u/0.5u, 4u/0.4u | no decision within the half period |
| nb source of 300 uA | 16u/0.5u, 8u/0.4u | works; 0.38 and 0.48 mV a device, about 1.25 mV in all |
| nb source of 600 uA | 32u/0.5u, 16u/0.4u | 0.31 and 0.41 mV a device, but 449 uA, and a 1 mV input resolved only after 0.65 ns at slow_cold |
| nb source of 350 uA | 24u/0.5u, 12u/0.4u | this version |

The bleeds first had 2 um channels (48u/2u). With 7.5 kohm loads the preamplifier's gain was
3.9 at typ but its outputs fell to 0.93 V at fast_hot, 0.08 V above the tail node, and the gain
there was 0.9. The bleed's current tracks the tail's poorly across corners, so the part left in
the rppd loads grows at fast_hot. The loads were cut to about 9 kohm with 3 um bleeds, which
keeps the gain at 2.1 at fast_hot.

Longer input devices (40u/5u) were tried to make the pairs more linear over +/-80 mV a side
(see cmp-gain-match.md). They raised Vgs by only 60 mV and moved the weight of a device's
threshold at +160 mV from 1.67 to 1.56, for a gain of 2.5 instead of 3.6, so they were not kept.

## Power-down leakage

With nb at 0 V, pb at VDD, clk stopped low and the inputs at VDD - 0.165 V, the comparator alone
draws 0.28 uA at fast_hot (schematic, a 40 us transient from zero, averaged over its last 5 us).
The preamplifier's tail gives 0.25 uA of it, with its drain held near 1.12 V by the input devices.
Note that the tail node charges through leaking devices only, so a window of the first 2 us
still read 0.40 uA.
