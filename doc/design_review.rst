Design review of the plan
=========================

The plan was reviewed before any design work by reading and arithmetic, with no circuit simulation
(cases 1 to 10). After the first cut the plan was revised (full-swing drive of the detector, one
limiter cell in both paths, a loop budget with acquisition and tracking steps, power, power-down
and comparator budgets), and the revision was read the same way (cases 11 to 15); case 16 was found
in the first cut's cal waveforms. A second reading of the plan and the specification added cases 17
to 20. Each row gives the failing case, how serious it is, what the design does about it and the test or run that covers it. The rows
named in the last column are the specification's rows in ``signoff/duiker.limits.toml`` and the
project's own benches; where such a row is still listed in ``signoff/pending``, the case is covered
by a check that exists but does not pass yet, and the row says so.

Revision 3 of the plan followed the corners work. Cases 21 to 23 and 28 were found in the
detector's waveforms and a scratch run of the XOR core, and cases 24 to 27 in a reading of the
revision by a reviewer who had no part in it.

Revision 4 followed the second corners work. Cases 29 to 33 were found in the circuit's and the
benches' runs, and cases 34 to 37 in a reading of the revision by a reviewer who had no part in
it.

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
     - Full swing alone leaves the XOR's main loss. After a lower device turns off, its upper
       quad's source node floats and the upper device keeps charging it in weak inversion, about
       6 uA of 100 uA a hundred picoseconds later, into the wrong load. eta is then about 0.94 and
       codes 46 and 82 err by 2 to 3 deg.
     - breaks phase_err
     - Both XOR levels are driven by ``duiker_conv`` (one cell a path, gated by pda), each upper
       quad's source node carries a bleed of three long-L units, and the replica copies their
       common mode. conv is two CML stages from the bias line, which switch at slow_cold too. eta is
       1.011 at typ, 1.121 at slow_cold and 0.842 at fast_hot (det bench), so the case is not closed.
     - det bench (eta); phase_err
   * - 12
     - Up and down steps cannot stay within 30% over the window with R_u to VDD and R_d to VSS,
       because their ratio follows (VDD - vc)/vc. The limit cycle's mean then sits
       D (s_up - s_dn) / (2 N T_cmp S) off the lock point, +0.11 deg at code 2 and -0.29 deg at
       code 126 at typ with one step a decision.
     - breaks the phase_err budget
     - The 30% rule is dropped. While tracking the charge path steps on one decision in four
       (``fine``), which divides the offset by four, the steps are equal near the window's centre,
       and the charge bench takes the window's ends from the steering equation at each corner
       (6 of 6 steps within 0.1 to 1 mV at every corner).
     - charge bench (steps at the window's bottom, middle and top); phase_err
   * - 13
     - The loop delay, the step floor of the rppd's own capacitance and the steering slope give a
       limit cycle of up to 1.6 deg peak to peak at slow_cold with one step a decision, and halving
       the step rate everywhere would stretch wake to about 216 ns.
     - breaks relock and wake
     - A step on every decision until both decisions are seen after en rises (acquisition), then
       one every fourth decision (tracking, ``fine`` from the sequencer), and back to every decision
       at a code change, a refresh step or a wake.
     - relock and wake at every corner; logic bench cases for fine (low at every make and wake,
       never before both decisions, high within two cycles after them)
   * - 14
     - Each conv drives two outputs of about 45 fF of XOR gates and needs about 0.45 mA with its
       predriver, which would take the first cut's 10.25 mW over the 11 mW limit.
     - breaks active_power
     - conv is fed from VDD through a pda header, and the limiters shed current: 9.47 mW at typ with
       the CML conv (cal, CI run).
     - active_power (cal at typ)
   * - 15
     - The polyphase filter's quadrature error with its real loads reached 0.88 deg at slow_cold
       (RC 20% high), 0.44 deg after the mean against 0.25 budgeted, because codes 2 and 126 lock
       to Q and codes 46 and 82 to I.
     - breaks the phase_err budget at slow_cold
     - A third RC stage: 0.32 deg at typ, 0.59 deg at slow_cold and 0.27 deg at fast_hot (det
       bench, with the CML conv), so slow_cold is still over the 0.5 deg aimed at.
     - det bench (quadrature error); phase_err at slow_cold
   * - 16
     - In the first cut's cal waveforms at typ the lock point's vdet - vref was -0.33, -1.67, +1.05
       and -0.15 mV at codes 2, 46, 82 and 126, about 1.1% of vref with the sign reversed, because
       the comparator's vdet and vref pairs differed in gain at large vref.
     - breaks the phase_err budget
     - PMOS bleeds carry most of the preamplifier's current, so its rppd loads can be larger for
       more gain, and the trip point is printed at three vref levels. In the whole circuit the
       string's centre sat 19 to 45 mV under the detector's common mode, and with both pairs on one
       tail the trip point moved by about 0.15 vref. Each pair now compares vdetp with vrefp or vrefn
       with vdetn on its own tail, so it works at its centre whatever vref: the trip point moves
       0.01 mV over vref with equal common modes and 2.6 mV with the string 45 mV lower (cmp_offset,
       typ), so the case is not closed (doc/notes/cmp-common-mode.md).
     - cmp_offset bench (trip points at vref 0 and +/-160 mV); phase_err
   * - 17
     - Skew and comparator offset put the end codes of each quadrant out of reach: with +3 deg of
       skew code 0 must lock at -1.6 deg, but a and b non-negative limit quadrant 0 to 0..90 deg, so
       vc runs to a rail and lock never rises at codes 0, 32, 64 and 96 (the other sign fails k = 31).
     - wrong output at four codes, no row sees it
     - The opposite-sign LO pair of each axis keeps a fixed current of about 8% of I_T, so each
       quadrant spans about -5 to 95 deg.
     - amp bench (phase span of each quadrant)
   * - 18
     - The charge current crossed the state switch through which the steering gate sensed vc, and
       shook the steering gate by about 0.4 deg per kilohm of switch.
     - breaks relock
     - Each state cell has a second, separate switch to a sense bus that drives only the steering
       gate, so no charge current crosses the sensing switch.
     - relock; hold bench (read back through the sense bus)
   * - 19
     - Alternating codes 0 and 31 every four clk_seq cycles moved each stored state towards the other
       by sharing on every make, and the loop never ran long enough to undo it.
     - erases calibration, no row sees it
     - A further code change waits until en has been high for eight clk_seq cycles, long enough to
       undo the worst sharing at the slowest step; the datasheet gives the minimum code interval.
     - logic bench (fast code toggling case)
   * - 20
     - The lock flag stayed high through power-down and wake-up.
     - wrong output, no row sees it
     - pd and reset clear lock asynchronously, and its window count restarts when en rises after
       wake.
     - logic bench (wake with the code unchanged)
   * - 21
     - The conv outputs are near-sinusoids (10-90% edges of 108 to 116 ps in a 208 ps half period),
       so the XOR multiplies instead of switching. Its averaged curve is a rounded triangle whose
       slope falls 20 to 35% from the centre to +/-45 deg and changes shape with the corner, and
       no replica fits it: eta 1.011, 1.121 and 0.842 at typ, slow_cold and fast_hot.
     - breaks phase_err at every corner
     - Square levels (edges of 30 ps or less, the XOR's current in transition a quarter of the
       period or less). Not done yet: a CML stage into inverters has no gain at slow_cold, and
       push-pull stages gave rail-to-rail levels with 41 to 97 ps edges that starve the XOR's
       tails (doc/notes/det-square-levels.md).
     - det bench (eta, least slope, edges, transition share, tail voltages and curvature on its
       eight levels); phase_err. A twelve-level version of det is described in the same note and
       is not in the tree yet.
   * - 22
     - A switching detector compares zero crossings. The buffer's third harmonic moves I's
       crossings +5 deg and Q's -6 deg off their fundamentals at typ, and one RC pole cuts it only
       two times.
     - breaks phase_err once the levels are square
     - Several poles before the limiters switch. A linear buffer behind a two-section low-pass
       with a pole at the limiter's inputs cut the harmonic 4 to 6 times and the skew's spread to
       0.39 to 0.48 deg. It is in the tree. The mux node's crossings still spread 0.97 to 3.69 deg
       (doc/notes/clock-drive-third-harmonic.md).
     - det bench (mux_edge and skew by reference); phase_err
   * - 23
     - The loop slewed 0.27 mV/ns from presets 20 to 90 mV off (123 mV with mismatch), so cal
       needed 400 ns slots and 55 CPU-minutes a corner, and a mismatch sample locked one code of
       four.
     - breaks function and phase_err_mismatch, costs CI time
     - A coarse gear, in which the charge path's pulse lasts the whole low half of the
       comparator's clock (1.6 to 8.9 tracking steps over the window), and shorter cal slots. In
       the tree, with 270 ns slots: its overshoot of 18 to 25 mV needs them, against the 200 ns
       aimed at (doc/notes/charge-coarse-gear.md, loop-coarse-overshoot.md).
     - cal at every corner and in both mismatch samples; charge bench (coarse steps); CI time in
       the README
   * - 24
     - The output path's amplitude moves over the codes while the reference path always carries
       one axis. The IP output is taken after the output limiter, so that limiter's delay is
       inside the loop, but conv's delay against out+-'s amplitude is not.
     - about 0.1 to 0.5 deg at the test codes
     - conv's delay must move 0.1 deg or less over out+-'s amplitude range. Not done: on the
       twelve-level bench the conv's delay spread over the sweep is 0.30 to 1.29 deg, an upper
       bound, because the other level's phase moves with it (doc/notes/det-square-levels.md).
     - det bench (twelve-level version); phase_err
   * - 25
     - Square levels cost the conv's whole chain, about 1.0 to 1.4 mA a conv, which would take typ
       to 11.3 to 12.2 mW against 11.
     - breaks active_power
     - The limiters, which then only have to give clean edges, pay for the convs. A five-stage
       limiter with an input pole draws 1.14 mA against 1.30 mA at typ
       (doc/notes/clock-drive-third-harmonic.md, in the tree). The conv is unchanged.
     - active_power (cal at typ)
   * - 26
     - Coarse at 1.5 mV/ns overshoots by the slew times the loop delay, and ending it through the
       150 MHz synchroniser adds 13 to 27 ns more. Used at a same-state relock or a wake it would
       take relock to 110 to 135 ns and wake to about 150 ns.
     - breaks relock and wake
     - Coarse only for a state not calibrated since reset (a 32-bit mask in the sequencer, kept
       through pd), and the charge path drops to the tracking step by itself at the first decision
       unlike the one before. The overshoot measured 18 to 25 mV, about twice the reviewer's
       estimate, because the loop's delay is about 11 ns, most of it in the comparator's input
       capacitance, so ``fine`` waits for both decisions after the first turn. ``fine`` rises on
       the synchronised decision that completes the pair, and the fine gear steps on one decision
       in four (doc/notes/loop-coarse-overshoot.md, loop-delay.md). The fine gear held only once
       the comparator's latch resolved within its half period: over a 410 uA tail source it had
       left +/-0.78 mV of hysteresis at slow_cold, and relock there took 349.97 ns
       (doc/notes/cmp-latch-resolution.md).
     - logic bench (coarse for new states only, kept through pd, cleared by reset, none in a
       later refresh; fine after the first turn); relock and wake at every corner; charge bench
       (the drop at a turn)
   * - 27
     - 15 CPU-minutes a corner is out of reach for cal: the whole circuit costs about
       32 CPU-minutes a simulated microsecond.
     - costs CI time
     - cal at most 25 CPU-minutes a corner (0.8 us or less), CI at most 60 minutes with every
       configuration, 45 aimed at. cal simulates 1.21 us (270 ns slots) with the coarse gear,
       above the 0.8 us aimed at, and the README gives the measured minutes.
     - CI time and CPU-minutes in the README
   * - 28
     - On ideal square levels the XOR's switched tail current is 0.85, 1.06 and 0.82 of four times
       the replica's, because the replica's narrowed, drain-joined upper devices hold its tail 44
       to 72 mV under the XOR's, and its drain hangs at the string's bottom.
     - breaks phase_err at every corner
     - The replica must copy the XOR's tail node: equal current density, the bleeds copied, its
       drain at the XOR's drain voltage. A replica with a quarter of a bleed and every device at
       the cells' density brought its tail 8 mV closer but made eta at slow_cold worse on the
       sinusoidal levels, so it waits for square levels (doc/notes/det-square-levels.md).
     - det bench (eta at every corner); phase_err
   * - 29
     - Under mismatch the output's 2.4 GHz amplitude stayed under 0.1 V for most of cal (sample 1
       near 6 mV for 350 ns). The summing node carried +/-28 to +/-36 mV of clock and a DC offset
       of -16 to +36 mV that moved with vc and the quadrant, and the limiter's five DC-coupled
       stages, whose cross pairs raised their DC gain most, sat at +/-0.3 to +/-0.58 V from stage
       three on. The reference path was exposed alike. AC coupling into stage one alone left stage
       one's output at -46 to +166 mV.
     - breaks function under mismatch, the IP puts out no clock
     - An offset-cancelling loop around each limiter. The predriver's outputs are low-passed
       (100 kohm a side, 0.5 pF across) and drive a correction pair on the limiter's input loads,
       so the driving node's offset and every stage's own offset leave together. The cross pairs
       are out and a sixth stage makes up their gain. Both CI samples now lock four of four codes
       at typ. The offset left at stage one's input is not shown within a fifth of its signal, and
       phase_err_mismatch is still missed (signoff/pending, doc/notes/clock-path-offsets.md).
     - amp (each path's and conv's least amplitude; ``make mismatch`` at fixed seeds, recorded);
       lim_loop at every corner; cal's two samples (phase_err_mismatch)
   * - 30
     - Revision 3 pointed the conv at CMOS inverters for its gain at 2.4 GHz. At ss, -40 C and
       1.08 V a self-biased inverter sits at its trip point in weak inversion and gains nothing.
     - blocks phase_err at slow_cold and fast_hot
     - Gain from CML stages with their gain-bandwidth raised (negative-resistance loads held below
       latching with mismatch, or active feedback) and a narrow XOR switching window, judged by
       eta within 1.5% and curvature of 0.3 deg or less. Not built yet: the detector's regime
       follows the drawn core and the model, and phase_err at slow_cold and fast_hot waits in
       signoff/pending.
     - det at every corner (edges, transition share, departure from a line printed); phase_err
   * - 31
     - CI took 87 minutes, before the drawn comparator's samples, the charge and state rows, the
       model, agree and the flow. At that cost CI passes its 120-minute limit once they come in.
     - nothing lands once the drawn core and the model add their benches
     - Each run has a budget (cal and agree 20 minutes in CI, relock 15, wake 10, det 10, model 5,
       cmp_offset 1 a sample, others 3) and CI is held within 35 minutes before the drawn core
       and the model, 60 with everything. Not met yet: see the README's CI minutes and
       doc/notes/cost.md.
     - README (CI's wall minutes and each bench's); doc/notes/cost.md (run-minutes)
   * - 32
     - det_slope at slow_cold was judged on eight levels that missed the curve's flattest part. A
       met row rested on sampling.
     - det_slope unmet in truth
     - det sweeps twelve levels over the whole 90-degree range and judges det_slope there. It reads
       2.579 mV/deg at slow_cold, so the row stands in signoff/pending with that figure until the
       detector is straight (doc/notes/det-square-levels.md, det-bench-settling.md).
     - det
   * - 33
     - wake read 168.33 ns at slow_cold from two single 3.3 ns windows that jumped 1.15 to 1.5 deg
       and came straight back, in a bench with no maximum step (steps of up to 43 ps, one degree
       being 1.16 ps).
     - wake's figure untrue either way
     - Pulse sources put a breakpoint every 18 ps from the first en to the clock stop and from the
       wake to the end, so the step stays near 2 ps where phase is read (99th percentile
       9.2 ps), and the 10 us hold still steps coarsely. The halving check moved the phase before
       pd by 0.08 deg, recorded as a caveat (doc/notes/time-step.md).
     - wake at every corner
   * - 34
     - The per-run guide was priced at five runs at once, but CI runs eight, where the whole
       circuit costs about 40 run-minutes a simulated microsecond. cal's 20 minutes then buys
       0.5 us, under four slots of blank and lock window, and agree and the faults' reruns add
       more.
     - CI past 60 minutes
     - CI is budgeted in run-minutes with eight runs at once, 240 before the drawn core and the
       model, 440 with everything. Each fault is aimed at the cheapest check that catches it.
       cal's slots have not come down, because the loop returns from the coarse overshoot in
       the fine gear (doc/notes/cost.md).
     - README (CI's wall minutes and each bench's); doc/notes/cost.md
   * - 35
     - The blocks table's currents summed to 9.4 to 10.2 mA, against the 8.75 mA that 10.5 mW
       allows.
     - active_power, once a stronger conv comes in
     - Currents per instance are held within 8.75 mA at typ. Each limiter now draws 1.43 mA (1.21
       before) for its sixth stage and its correction pair, and cal at typ reads 9.71 mW.
     - active_power
   * - 36
     - The model was to read only eta and z from the detector, while the local slope falls 20 to
       35% toward +/-45 deg, so agree would fail for the model's own reason. wake, pending after
       three attempts, was not placed in the order of the work.
     - model_agreement; wake left open
     - The model will read the detector's measured curve (twelve or more settled levels,
       interpolated), as det now sweeps. The limiter's offset fix is kept inside the limiter so
       that the later conv work builds on it. wake is taken up again with the phase rows if it
       still misses.
     - agree at every corner (not built yet); wake
   * - 37
     - Cross pairs biased from a fixed current cannot hold their loop gain over corners, since gm
       rises 1.3 to 1.6 times from fast_hot to slow_cold. amp at typ and slow_cold alone covered
       neither fast_hot, nor the reference path, nor the convs.
     - the offset rule at slow_cold; phase_err at fast_hot through eta
     - The limiter has no cross pairs. The amp bench carries the output path, the reference path
       and both convs and prints each one's least amplitude, and ``make mismatch`` runs it at 30
       fixed-seed samples at every corner (doc/notes/clock-path-offsets.md).
     - amp; ``make mismatch``
   * - 38
     - At ss, 1.08 V, 105 C the limiter stopped limiting and the replica ignored the XOR's
       steering: no test code locked.
     - breaks function
     - Replica driven in phase, string across it; more limiter gain.
     - reach, cal at ss_low_hot
   * - 39
     - States at 0 V after power-up pulled the floating buses down in pd; a calibrated state
       leaked, and wake missed 150 ns at fast_hot.
     - breaks wake
     - Stacks hold the buses mid-window while pda is high.
     - wake; hold
   * - 40
     - Relock at the vc window's bottom: en rose before the detector settled, and a tracking-step
       overshoot returned at tiny down steps (299.97 ns).
     - breaks relock at slow_cold
     - Same-cell relock keeps its cell, waits six cycles, starts fine.
     - relock_low
