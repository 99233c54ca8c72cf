# duiker

duiker is a self-calibrating clock phase interpolator for a serial-link transmitter, a hard macro on
IHP SG13G2 (sg13_lv MOS, rppd, rsil, cap_cmim) at 1.2 V. It takes a 2.4 GHz differential clock and
puts out any of 128 phases per cycle. Each phase is held by a calibration loop: the output's phase,
detected as a voltage by an XOR against the quadrant axis, is compared with a reference voltage for
the demanded code, and the comparator's decisions charge or discharge the selected cell of a
32-cell capacitor memory, whose voltage steers a vector-sum interpolator. A cell serves the same
in-quadrant code in all four quadrants, so a new code starts from its stored state. A 150 MHz
SystemVerilog sequencer makes and breaks the cells, sequences power-down and wake-up, flags lock and
refreshes the states on request.

```
clk_in± ─► buf ─► ppf ─┬─ I±,Q± ─► interp ─► lim ─┬────────────────► out± (40 fF a side)
 2.4 GHz  CML   3-stage │  fold mirrors ◄─ PMOS    └─► conv ─► XOR level a
                RC      │  steering pair ◄─ vc (sense bus)
                        └─ I±,Q± ─► det: 4:1 ref mux ─► lim ─► 40 fF dummy ─► conv ─► XOR level b
                   det: XOR with bleeds (levels a, b, full swing) ─► 2-pole RC ─► vdet±
 ibias ─► bias (pda gates every mirror)    det replica (load, tail) ─► vref: centred 32-tap string ─► vref±
 clk_cmp 600 MHz ──────────────────────► cmp: preamplifier, StrongARM, NAND latch ─► up/dn
 clk_seq 150 MHz ─► seq ─en, fine─► charge: pulsed R_u from VDD, R_d to VSS ─► vq (charge bus)
   code[6:0] pd refresh rst_n ─► seq ─► sel/selb, signs, swap, ref, pda, lock   state: 32 x 8.2 pF
```

The loop takes a step on every comparator decision until it has seen both decisions after en
rises (acquisition), then one step in eight (tracking, while the sequencer holds `fine` high). A
code change, a refresh step or a wake starts again at the full rate.

## Results

Every figure is from the schematic (no block is drawn yet), simulated with ngspice by `signoff`.
Unless a row says otherwise, all come from one `.ci/run` on a clean clone of the design as it
stands (the commits after it change only documents and the pending list).
Rows not met are listed, with their reasons, in `signoff/pending`.

| figure (specification's limit) | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|
| test codes locked, of 4 (4) | 4 | 4 | 3 | cal |
| calibrated phase error, deg (1.5) | 2.31 | 6.17 | 12.19 | cal |
| the same, two fixed-seed mismatch samples, deg (1.5) | 5.36, 20.41 (a) | | | cal |
| active power, mW (11, typ) | 9.47 | 6.64 | 12.41 | cal |
| comparator offset sigma, 30 samples, mV (1.5) | 1.16 | | | cmp_offset |
| relock after a 90-degree step, ns (100) | 88.33 | 71.67 | 91.67 | relock |
| wake after 10 us of power-down, ns (150) | 78.33 | 155 | 81.67 | wake |
| power-down current, uA (5) | | | 2.75 | pd |
| detector slope, least, mV/deg (3 at slow_cold) | 3.67 (b) | 3.26 | 2.45 (b) | det |
| state array read error, mV (5) | 3.11 | 3.09 | 4.53 | hold |
| output amplitude flatness, dB (stretch, 1.5) | 0.45 | | | amp |
| sequencer bench failures (0) | 0 | | | logic |

(a) Sample 1 locked all four codes; sample 2 locked one, because its presets sat 52 to 123 mV
from where the loop settled. The presets now read each copy pair of the steering equation at both
probe signs, which removes the pairs' own offsets (doc/notes/presets-steering.md). (b) From `signoff sim signoff/duiker.toml det --corner C` on
the same detector; CI runs det at slow_cold only, the row's corner. Active power at slow_cold and
fast_hot is printed for reading; the row is judged at typ. cal and relock step at most 7 ps:
halving that at typ moved each code's error after the mean by 0.043 deg or less, while halving
10 ps had moved code 46 by 0.059 deg (doc/notes/time-step.md).

The detector bench (det, schematic):

| figure | typ (b) | slow_cold | fast_hot (b) |
|---|---|---|---|
| eta, the slope against the replica string's span | 1.011 | 1.121 | 0.842 |
| zero, deg | -0.27 | -2.47 | 1.56 |
| skew between the XOR's levels, references I, Q, -I, -Q, deg | 2.17, -0.56, 2.20, -0.56 | -2.16, -3.76, -1.75, -3.76 | 1.96, -0.30, 1.95, -0.29 |
| the filter's quadrature error, deg (0.5) | 0.32 | 0.59 | 0.27 |

The whole circuit now locks every test code at typ and slow_cold, and relocks after a 90-degree
step within 100 ns at every corner. Three changes made the difference. The comparator's pairs
compare vdetp with vrefp and vrefn with vdetn on separate tails, because the string's centre sits
up to 45 mV under the detector's common mode and two pairs on one tail had moved the trip point by
about 0.15 vref, 7 deg at the large references (doc/notes/cmp-common-mode.md). The conv cells are
two CML stages from the bias line, so the detector works at slow_cold. The presets weight the LO
pairs by their gm, which the PPF's 70 mV drive sets, not by their tail currents
(doc/notes/presets-steering.md). The charge path tracks with one step in eight decisions, and the
limit cycle is 0.10 to 0.33 deg peak to peak (relock, last 40 ns).

What keeps the main rows open:

- The detector's slope against the replica (eta) follows the corner: 1.011 at typ, 1.121 at
  slow_cold and 0.842 at fast_hot. Codes 46 and 82 sit 40 deg from their axes, so they land
  (1/eta - 1) x 40 deg off, which sets most of the phase error at slow_cold and fast_hot
  (doc/notes/det-replica-span.md). At typ what is left is the skew between the references (I and
  -I about 2.2 deg, Q and -Q -0.6 deg) and the comparator's residual sensitivity to the common-mode
  difference (about 0.35 deg at the large references). The skew comes from the filter's third
  harmonic, which moves the crossings of I and Q by +5 and -6 deg. A 60 fF pole at the limiter's
  inputs took its spread under 0.6 deg at every corner and eta to 1.005 and 0.966 at typ and
  slow_cold (0.825 at fast_hot), but relock then took the whole window at slow_cold, so it was not
  taken (doc/notes/det-reference-skew.md).
- The presets sit up to 84 mV from the lock points (preset less the settled vc, cal, mV, codes 2,
  46, 82, 126: +9.8, -27.3, -21.0, +0.1 at typ, +5.0, +2.4, -32.4, -10.3 at slow_cold and -3.4,
  -83.9, +37.5, +7.3 at fast_hot), because the steering equation knows nothing of the detector's
  zero, eta and skew. The loop acquires at about 0.27 mV/ns, and a larger acquisition step does not
  fit the charge path's 1 mV a decision (doc/notes/loop-acquisition.md), so code 46 at fast_hot did
  not lock within its 400 ns slot.
- At a wake the phase is back within 1 deg after about 75 ns, before en. en now waits thirteen
  bias cycles, which took wake from 131.67 to 78.33 ns at typ. At slow_cold the replica's string
  settles only about 150 ns after the wake, the first decisions after en go up, and the
  acquisition overshoot takes the phase to 1.05 deg, so wake is 155 ns there
  (doc/notes/wake-bias-wait.md).
- In the mismatch samples the presets sit up to 123 mV from the lock points, more than a 400 ns
  slot acquires at 0.27 mV/ns.

Each of these rows has three recorded attempts (doc/notes/open-rows-attempts.md). Three cuts of
the next design were made at block level and are not in the tree yet:

- Square XOR levels: no conv tried gave edges under 41 ps at typ or switched at slow_cold within
  its current, and rail-to-rail levels with slow edges starve the XOR's tails
  (doc/notes/det-square-levels.md). A twelve-level version of the det bench made for that work
  reads the least slope at slow_cold as 2.979 mV/deg on the present cells, against 3.263 from the
  eight-level bench that judges det_slope, because the curve is flattest where the eight levels
  do not fall. The gap is listed in `signoff/pending`.
- A linear clock buffer behind a low-pass with a pole at the limiters' inputs cut the filter's
  third harmonic 4 to 6 times and the skew's spread by reference from 2.0 to 2.8 deg to 0.39 to
  0.48 deg (det, schematic), but it moves the detector's common skew and zero, and the
  whole-circuit benches were not run with it (doc/notes/clock-drive-third-harmonic.md).
- A coarse gear for a state not yet calibrated locked all four codes at every corner, code 46 at
  fast_hot included, but the loop's delay (about 17 ns) made it overshoot by 21 to 27 mV, and
  relock then missed at typ and slow_cold (doc/notes/charge-coarse-gear.md,
  loop-coarse-overshoot.md). Joined with the linear drive it met the phase error at typ
  (0.75 deg), but relock at slow_cold still follows the comparator's hysteresis, so neither is in
  the tree (doc/notes/loop-delay.md).
- The det bench prints the XOR levels' edges, the transition share, the tail voltages and the
  curve's departure from a line on its eight levels (139 ps, 0.72 and 1.36 deg at slow_cold, det
  bench, schematic), all outside the regime the square levels must reach.

Each design failure met so far has a note in `doc/notes/`. The circuit holds 365 MOS, counted as
instanced, against the 320 the plan allows; the test that checks it stands as a listed miss
(doc/notes/mos-count.md). The model rows, the reset test, the OpenROAD flow, the layout, the
datasheet and the planted faults are not built yet.

## Running it

The tools the project needs are ngspice (45, with XSPICE and the Icarus d_cosim shim), Icarus
Verilog, GNU make, Python 3 with numpy, scipy, pytest and matplotlib, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` ends in one line, and only
SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which is not a sign-off.

The main job, calibrating the four test codes with the whole circuit at the typical corner and
printing the phase of each (about 55 CPU-minutes):

    make cal

The tests (the measurement code's pytest cases and the sequencer's self-checking bench):

    make test

Both make a Python virtual environment in `build/venv` with numpy, scipy, pytest and matplotlib on
first use, so a fresh clone needs nothing installed by hand beyond the tools above.

CI (`.ci/run`) makes the same environment, builds the sequencer, runs `make test` and then
`signoff run signoff/duiker.toml`. The run that made the figures above took 84 minutes on 8 cores
(5066 s, with two other simulations beside it for its first 40 minutes), against the 45 minutes
aimed at. A later run on the same circuits and benches (commit c5e3fed, fresh clone, empty HOME)
gave the same figures and took 93 minutes (5583 s), with three other simulations beside it for
its first 20 minutes. The five cal runs, about 55 CPU-minutes each for 1.7 us of the whole circuit at the
7 ps step, dominate, against the 15 CPU-minutes a corner aimed at.

The crossed corners (each block's shortest bench where the process, supply, temperature and
passive corners cross, outside CI) run with `make crossed`; their table is in
`doc/notes/crossed-corners.md`.

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one subcircuit a block; `duiker_analog.spice` joins them |
| benches/ | ngspice decks and their post scripts; `harness.inc` holds the whole-circuit bench's sources, `steering.inc` the steering copy for the presets, `crossed.toml` the crossed-corner configuration |
| rtl/ | the sequencer and its d_cosim wrapper (generated by `rtl/make_cosim.py`) |
| tb/ | the sequencer's self-checking bench |
| python/duiker/ | phase, amplitude, settling and step measurement |
| tests/ | pytest cases; `tests/cases/` holds the inputs they write |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the review table (`design_review.rst`) and design notes (`notes/`) |
