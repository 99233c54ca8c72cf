# Comparator offset set by the latch stage

With 48 um2 input devices the input pairs alone give about 1.1 mV of offset sigma, yet fixed-seed
samples of cmp_offset gave -6.2, +5.3 and +9.1 mV, and two more fell outside the first +/-3.5 mV
span of the bench.

Cause, confirmed at typ with no mismatch: each device's threshold was shifted by its kit sigma (a
small source in series with its gate) and the trip point rerun.

| device                  | shift   | offset shift |
|-------------------------|---------|--------------|
| input XMdetp, 24u/2u    | 0.56 mV | -0.50 mV     |
| latch input XMidn       | 3.1 mV  | 2.17 mV      |
| latch PMOS XMldp        | 2.5 mV  | 2.17 mV      |
| latch NMOS XMldn        | 5.0 mV  | 0.11 mV      |
| input reset XMrdp, Vth  | 2.5 mV  | -0.03 mV     |
| input reset XMrdp, +2 nm length | - | 0.06 mV   |

The four latch-stage devices in the decision path give 4.3 mV together, before their length spread
(2 nm on 0.2 um is 1 % of current), so the latch stage sets the offset. The first stage gives them a
gain of only 1.4, not the 4 assumed. The waveforms show why: the first-stage difference peaks at
about 3.5 times the input when dip and din have fallen to 0.6 V, then decays as the two drains
approach the tail node (0.3 V) and the input devices enter triode. The latch stage fires late, at
dip = din = 0.39 V, when 1 mV of input leaves 0.3 mV between dip and din.

Limits found while sizing the fix:
- The first stage's gain is at most (gm/Id)/2 x (fall of dip before firing), since the vdet and vref
  devices share each side's current: 3 to 4 in practice. The latch stage must therefore fire by
  dip = 0.6 to 0.7 V and have about 2 mV of its own offset or less.
- The gate capacitance of the input devices sits on the tail node (about 2.5 pF at 4 x 64 um2). Its
  swing of 0.3 to 0.8 V each cycle is most of the comparator's current (0.68 mA with 4 x 48 um2)
  and slows the precharge of dip and din.
- A NOR latch stage driven by dip and din (no latch clock) did not regenerate within the half
  period. A latch stage of PMOS inputs on dip and din over an NMOS cross pair fired at dip = 0.5 V
  and drew 0.9 to 1.1 mA through its losing side.

Third attempt: a static preamplifier ahead of a StrongARM latch. Both input pairs (96 um2 a
device) share one 200 uA tail from nb (the cell gains an nb port) into rppd loads of about 3.1 kohm;
the StrongARM on the preamplifier's outputs feeds a NAND latch. 24 MOS, 0.34 mA at typ.

- The gain is 2.8 at typ, not the 8 to 10 aimed for. Headroom sets it: the tail node sits at about
  0.69 V (input common mode 1.035 V less a Vgs of about 0.35 V in moderate inversion), the input
  devices need about 0.2 V of drain voltage, so the loads may drop only 0.3 V; each load carries the
  current of two devices, so the gain is (gm/Id) x drop / 2, about 18 x 0.15. PMOS current sources
  under the loads would raise it but their mismatch (about 0.7 mV a side with pb units) cancels the
  gain; a cross-coupled load would need more devices than the budget has.
- The gain falls at large vref: at 160 mV of vref it is 0.75 to 0.9 times its value at 5 mV
  (96 um2 devices at 1 um), so the latch's offset is divided less at the ends of each segment.
- A NAND latch whose lp and ln inputs sat in the middle of the NMOS stacks loaded the two latch
  outputs by the held state and gave 3.4 mV of hysteresis with no mismatch; with lp and ln on the
  rail-side devices it is -0.5 mV.
- Kickback falls from 184 mV to 14 mV on each input and from 2.7 mV to 1.1 to 1.4 mV differential.
- Fixed-seed samples at typ: with 0.4 um2 latch cross pairs, -1.5, +0.2, +2.1 and +2.5 mV (about
  1.8 mV sigma); with 1.6 um2 cross pairs, seeds 1 and 3 gave -2.4 and -0.1 mV.
  The remaining terms: both input pairs about 0.8 mV, the StrongARM input pair about 2 mV / 2.8,
  its cross pairs, the loads. The configured draws of signoff, first five of 30 (the run was
  stopped there), gave +0.3, +2.0, +0.5, -1.3 and +1.7 mV: 1.3 mV sigma. With the two above, seven
  samples give 1.6 mV. With no mismatch the offset is -1.4 mV (-0.5 mV with the smaller cross pairs).
- At fast_hot the input devices reach triode (tail node 0.88 V, outputs 0.99 V, gain 1.5), dn
  reaches 0.6 V before the ramp and the trip point lands at the span's edge (-16 mV). slow_cold
  gives -0.01 mV and 0.28 mA. The loads' drop must follow the input devices' Vgs across corners.

Meeting 1.5 mV with margin needs more gain ahead of the latch: a second resistor-loaded stage, whose
single pair can drop 0.5 V and give about 8, or larger latch inputs.

Fix: the preamplifier cut replaced the first cut, with an offset about 4 times lower. Its latch
stage was then resized from a table of each device group's contribution (cmp-offset-budget.md).
