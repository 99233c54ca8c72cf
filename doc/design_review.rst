Design review of the plan
=========================

The plan was reviewed before any design work by reading and arithmetic, with no circuit simulation.
A second reading of the plan and the specification added cases 11 to 14. Each row gives the failing
case, how serious it is, what the design does about it and the test or run that covers it. The rows
named in the last column are the specification's rows in ``signoff/duiker.limits.toml`` and the
project's own benches; where such a row is still listed in ``signoff/pending``, the case is covered
by a check that exists but does not pass yet, and the row says so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 32 14

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The replica's tail drain sat near VDD - dV while the XOR's sat near 0.25 V. With gds/ID
       about 0.1 /V the XOR carried 5% less current than the replica, so the detector span missed
       the string span by 5% and codes 46 and 82 erred by about 2 deg after the mean.
     - breaks phase_err
     - The replica stacks one upper and one lower XOR device at the XOR's input common modes, so its
       tail sits at the XOR tail's voltage. Long-L tails.
     - det bench (slope_replica), phase_err
   * - 2
     - The dither is set by the loop delay, not by one step. Steps of 0.3 mV with about 7 ns of delay
       gave 0.8 to 1.9 deg peak to peak on the steep part of the steering curve, so the relock
       figure could never stay within 0.5 deg.
     - breaks relock
     - The limit cycle is budgeted: peak to peak = 2 D (phase slew) with D about 5 ns, degenerated
       steering of at least 3 mV per degree and a step of about 0.25 mV.
     - relock at every corner
   * - 3
     - Power-down with the clocks stopped: no clk_seq edge comes, en stays high and sel stays closed,
       and the held decision drives the state to a rail within 10 us.
     - breaks wake
     - pd clears en, sel and lock and sets pda asynchronously; the release goes through a two-flop
       synchroniser; en low opens both charge switches whatever the latch holds.
     - logic bench case "pd with clocks stopped"; wake
   * - 4
     - A code change during power-down: wake reconnected the old state with the old signs, swap and
       reference, locked 90 deg off and raised lock.
     - wrong output, no row sees it
     - The power-down state absorbs code changes; wake makes the current code in full, then blanks,
       then raises en.
     - logic bench cases "code change in pd" and "pd during a make"
   * - 5
     - The pd bench kept the bench's 50 uA bias and its 1 Mohm shunt on the measured supply.
     - breaks pd_current as benched
     - The bias source is off in power-down and its shunt returns to a separate bench supply; the
       figure is the analog vdd current.
     - pd_current at fast_hot
   * - 6
     - vc through NMOS followers to the steering gates needed vc near 1.5 V, and the stacked sign
       switch left about 0.05 V for the tail at 1.08 V.
     - breaks function at slow_cold
     - A degenerated PMOS steering pair outside the 2.4 GHz stack, folded by NMOS mirrors into the
       tails of the LO pairs; signs and swap switch mirror gate lines.
     - function at every corner; amp bench
   * - 7
     - The charge path's long rppd kept charging vc for 61 ns after its switch opened, or, switched
       at the rail, added 3.8% of C_s to the bus.
     - breaks relock and state_pattern
     - A fixed short pulse each decision through a short resistor switched at the rail; every RC of
       the charge path under 0.3 ns; the resistor's capacitance counted in the bus.
     - relock; state_pattern
   * - 8
     - The string's taps were centred dV/128 off the XOR's common mode, so the comparator's two
       pairs differed in gain and codes 46 and 82 erred by 0.2 to 0.35 deg.
     - breaks phase_err
     - Centred string with 33/128 end segments; vref carries the same capacitance and return as
       vdet.
     - phase_err; cmp_offset bench (kickback_mv)
   * - 9
     - Per-line inverters gave 410 to 475 MOS, and the cal run alone overran CI's time.
     - costs CI time
     - The sequencer drives every complement (sel and selb, signs, swap and reference), so the cells
       need no inverters; at most 300 MOS.
     - CI time in the README
   * - 10
     - Code 82 sits -38.0 deg from its axis, not -40.8.
     - cosmetic
     - Corrected in the plan.
     - none needed
   * - 11
     - Skew and comparator offset put the end codes of each quadrant out of reach: with +3 deg of
       skew code 0 must lock at -1.6 deg, but a and b non-negative limit quadrant 0 to 0..90 deg, so
       vc runs to a rail and lock never rises at codes 0, 32, 64 and 96 (the other sign fails k = 31).
     - wrong output at four codes, no row sees it
     - The opposite-sign LO pair of each axis keeps a fixed current of about 8% of I_T, so each
       quadrant spans about -5 to 95 deg.
     - amp bench (phase span of each quadrant)
   * - 12
     - The charge current crossed the state switch through which the steering gate sensed vc, and
       shook the steering gate by about 0.4 deg per kilohm of switch.
     - breaks relock
     - Each state cell has a second, separate switch to a sense bus that drives only the steering
       gate, so no charge current crosses the sensing switch.
     - relock; hold bench (read back through the sense bus)
   * - 13
     - Alternating codes 0 and 31 every four clk_seq cycles moved each stored state towards the other
       by sharing on every make, and the loop never ran long enough to undo it.
     - erases calibration, no row sees it
     - A further code change waits until en has been high for eight clk_seq cycles, long enough to
       undo the worst sharing at the slowest step; the datasheet gives the minimum code interval.
     - logic bench (fast code toggling case)
   * - 14
     - The lock flag stayed high through power-down and wake-up.
     - wrong output, no row sees it
     - pd and reset clear lock asynchronously, and its window count restarts when en rises after
       wake.
     - logic bench (wake with the code unchanged)
