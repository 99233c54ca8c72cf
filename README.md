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
 clk_seq 150 MHz ─► seq ─en, coarse, fine─► charge: pulsed R_u, R_d ─► vq (charge bus)
   code[6:0] pd refresh rst_n ─► seq ─► sel/selb, signs, swap, ref, pda, lock   state: 32 x 8.2 pF
```

The loop has three gears. A state that has not been calibrated since reset starts in the coarse
gear, in which the charge path's pulse lasts the whole low half of the comparator's clock (1.6 to
8.9 tracking steps over the window, about 1.5 mV/ns at mid window). The charge path drops to the
tracking step by itself at the first decision unlike the one before, and the loop then steps on
every decision until the sequencer has seen both decisions after that turn. From then on it takes
one step in four decisions (while the sequencer holds `fine` high). The sequencer keeps a 32-bit
mask of the states calibrated since reset (set at a state's first lock, kept through pd), so a
same-state relock, a wake and a later refresh start at the tracking step.

## Results

Every figure is from the schematic (no block is drawn yet), simulated with ngspice by `signoff`.
Unless a row says otherwise, all come from one `.ci/run` on a clean clone of the design at
commit 19c513c. The commits after it change documents and the pending list's reasons.
Rows not met are listed, with their reasons, in `signoff/pending`.

| figure (specification's limit) | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|
| test codes locked, of 4 (4) | 4 | 4 | 4 | cal |
| calibrated phase error, deg (1.5) | 0.76 | 5.43 | 10.12 | cal |
| the same, two fixed-seed mismatch samples, deg (1.5) | 72.29, 86.92 (a) | | | cal |
| active power, mW (11, typ) | 9.16 | 6.37 | 12.07 | cal |
| comparator offset sigma, 30 samples, mV (1.5) | 1.26 | | | cmp_offset |
| relock after a 90-degree step, ns (100) | 45 | 68.33 | 45 | relock |
| wake after 10 us of power-down, ns (150) | 81.67 | 168.33 (c) | 81.67 | wake |
| power-down current, uA (5) | | | 2.77 | pd |
| detector slope, least, mV/deg (3 at slow_cold) | 3.23 (b) | 3.11 | 2.79 (b) | det |
| state array read error, mV (5) | 3.11 | 2.98 | 4.53 | hold |
| output amplitude flatness, dB (stretch, 1.5) | 0.43 | | | amp |
| sequencer bench failures (0) | 0 | | | logic |

(a) Sample 1 locked one of four codes and sample 2 none. Their presets sat 66 to 394 mV from
the lock points. (b) From
`signoff sim signoff/duiker.toml det --corner C` on the same detector and drive
(doc/notes/clock-drive-third-harmonic.md); CI runs det at slow_cold only, the row's corner. Active
power at slow_cold and fast_hot is printed for reading; the row is judged at typ. cal and relock
step at most 7 ps (doc/notes/time-step.md); wake has no maximum step. (c) Two single 3.3 ns windows, at 105 and 165 ns after the
wake, read 1.50 and 1.15 deg off. Between and after them the phase was within 0.85 deg from
about 82 ns on. wake has no maximum step (signoff/pending).

The detector bench (det, schematic; typ and fast_hot as in (b)):

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| eta, the slope against the replica string's span | 1.047 | 1.134 | 0.832 |
| zero, deg | -2.82 | -4.58 | -0.93 |
| skew between the XOR's levels, references I, Q, -I, -Q, deg | -1.56, -1.93, -1.54, -1.94 | -4.29, -4.55, -4.07, -4.56 | -0.28, 0.12, -0.28, 0.12 |
| mux node crossings, I, Q, -I, -Q, deg | 1.07, -0.14, 1.07, -0.14 | -0.09, 0.88, -0.10, 0.88 | 1.93, -1.76, 1.93, -1.76 |
| the filter's quadrature error, deg (0.5) | 0.31 | 0.58 | 0.27 |
| slowest XOR level edge, 10-90%, ps (30) | | 138.3 | |
| XOR current in transition, share of a period (0.25) | | 0.764 | |
| departure from a line over +/-45 deg, deg (0.3), levels | | 2.00, 5 | |

The whole circuit now locks every test code at every corner, relocks within 70 ns at every
corner, wakes within 82 ns at typ and fast_hot, and meets the phase error at typ. Four changes
made the difference since the last CI run in this file's history. A coarse gear acquires a state not yet
calibrated at about 1.5 mV/ns instead of 0.27, so code 46 at fast_hot, whose preset sits 87 mV
from its lock point, locks within a 270 ns slot (doc/notes/charge-coarse-gear.md,
loop-coarse-overshoot.md). A linear clock buffer behind a two-section low-pass, with a pole at the
limiters' inputs, cuts the filter's third harmonic 4 to 6 times, and the detector's skew by
reference now spreads 0.4 to 0.5 deg instead of 2.0 to 2.8 (doc/notes/clock-drive-third-harmonic.md).
The fine gear steps on one decision in four, and `fine` rises on the synchronised decision that
completes the pair, so a relock's overshoot at the tracking step is undone within about 40 ns
(doc/notes/charge-fine-steps.md, loop-delay.md).

The comparator's latch tail is now its clock switch alone. Over a 410 uA source the latch had not
resolved +/-0.78 mV by the end of its half period at slow_cold, and the NAND latch held the last
decision. That hysteresis held the fine gear's decisions for 60 to 80 ns at a time, and the
phase wandered 1.06 deg peak to peak at slow_cold. The wander is now 0.43 deg, and relock there
went from 349.97 to 68.33 ns. The offset sigma rose from 1.17 to 1.26 mV
(doc/notes/cmp-latch-resolution.md).

What keeps the main rows open:

- The detector's slope against the replica (eta) still follows the corner, and the linear drive
  moved it further at slow_cold: 1.047 at typ, 1.134 at slow_cold and about 0.83 at fast_hot (det
  bench, schematic). Codes 46 and 82 sit 40 deg from their axes, so they land (1/eta - 1) x 40 deg
  off, which sets the phase error at slow_cold and fast_hot (doc/notes/det-replica-span.md). The
  XOR's levels are still near-sinusoids: the det bench now prints their edges (134 to 139 ps
  against 30), the XOR's current in transition (0.70 to 0.76 of a period against 0.25) and the
  curve's departure from a line (0.44 to 2.0 deg against 0.3), and no conv tried so far gives
  square levels at slow_cold within its current (doc/notes/det-square-levels.md).
- In the mismatch samples the presets sit far from the lock points: 66 to 304 mV in sample 1
  and 203 to 394 mV in sample 2 (cal's preset_off figures). Sample 1 locked one code and sample 2
  none. Five of the seven unlocked codes ended with the output's swing between 2 and 87 mV.
  Why has not been traced yet.
- wake at slow_cold: the loop settles by about 82 ns. Two single 3.3 ns windows then jump
  1.15 to 1.5 deg and straight back, which the loop cannot do, so the figure is 168.33 ns. wake
  has no maximum step: after the wake its step has a median of 10 ps and reaches 43 ps, and one
  degree is 1.16 ps. Pulse sources meant to hold the step to 7 ps set no breakpoints. Yet they
  moved the solver's path enough that the CI run at a120ea9 gave 81.67, 81.67 and 315 ns, from
  one window at fast_hot. They are out of the bench again (doc/notes/time-step.md).
- The loop's delay is about 11 ns, most of it in the comparator's input capacitance, so the coarse
  gear overshoots by 18 to 25 mV and a cal slot needs 270 ns, against the 200 ns aimed at
  (doc/notes/loop-delay.md).

Three recorded attempts of each open row are in doc/notes/open-rows-attempts.md and
loop-coarse-overshoot.md. A twelve-level version of the det bench, made for square levels, reads
the least slope at slow_cold under 3 mV/deg where the eight-level bench that judges det_slope
does not, because the curve is flattest where the eight levels do not fall. It is not in the
tree, and the gap is listed in `signoff/pending`.

Each design failure met so far has a note in `doc/notes/`. The circuit holds 391 MOS, counted as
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
printing the phase of each (about 50 CPU-minutes):

    make cal

The tests (the measurement code's pytest cases and the sequencer's self-checking bench):

    make test

Both make a Python virtual environment in `build/venv` with numpy, scipy, pytest and matplotlib on
first use, so a fresh clone needs nothing installed by hand beyond the tools above.

CI (`.ci/run`) makes the same environment, builds the sequencer, runs `make test` and then
`signoff run signoff/duiker.toml`. The run that made the figures above (commit 19c513c, fresh
clone, empty HOME) took 87 minutes on 8 cores (5240 s), against the 45 minutes aimed at. An
earlier run of the same circuits (a120ea9) took 85 minutes (5096 s). Each simulation is
single-threaded, and eight ran at a time with no other simulation beside them. Their wall minutes
in the 19c513c run, which stand for their CPU minutes:
- cal: 48 to 49 at each corner and for each mismatch sample (1.21 us of the whole circuit at the
  7 ps step, 270 ns slots);
- relock: 37 to 38;
- wake: 21 to 22;
- det: 27;
- cmp_offset: about 5 a sample.
cal is far over the 15 CPU-minutes a corner aimed at.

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
