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
 ibias ─► bias (pda gates every mirror)    det replica, in phase (loads) ─► vref: 32-tap string across it ─► vref±
 clk_cmp 600 MHz ──────────────────────► cmp: preamplifier, StrongARM, NAND latch ─► up/dn
 clk_seq 150 MHz ─► seq ─en, coarse, fine─► charge: pulsed R_u, R_d ─► vq (charge bus)
   code[6:0] pd refresh rst_n ─► seq ─► sel/selb, signs, swap, ref, pda, lock   state: 32 x 8.2 pF
```

The bias current comes from outside the macro, and every tail current scales with it. The
figures are made with 50 uA into ibias. clk_in swings between vdd and vdd - 0.3 V on each side,
through 50 ohm with 30 ps edges; clk_cmp (600 MHz, through 100 ohm) and the sequencer's clock
(150 MHz) swing 0 V to vdd with 50 ps edges.

The loop has three gears. A state that has not been calibrated since reset starts in the coarse
gear, in which the charge path's pulse lasts the whole low half of the comparator's clock (1.6 to
8.9 tracking steps over the window, about 1.5 mV/ns at mid window). The charge path drops to the
tracking step by itself at the first decision unlike the one before, and the loop then steps on
every decision until the sequencer has seen both decisions after that turn. From then on it takes
one step in four decisions (while the sequencer holds `fine` high). The sequencer keeps a 32-bit
mask of the states calibrated since reset (set at a state's first lock, kept through pd), so a
wake and a later refresh start at the tracking step. A code change within the connected state
cell (a step of a multiple of 90 degrees) keeps the cell connected, waits six blank cycles
instead of three while the detector settles from the quadrant's change, and starts at the fine
step.

## Results

Every figure is from the schematic (no block is drawn yet), simulated with ngspice by `signoff`.
Unless a row says otherwise, all come from one `.ci/run` on a clean clone at commit 57c5bb7. The
commits after it change documents and comments only. Rows not met are listed, with their reasons, in
`signoff/pending`.

| figure (specification's limit) | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|
| test codes locked, of 4 (4) | 4 | 4 | 4 | cal |
| calibrated phase error, deg (1.5) | 0.62 (a) | 3.11 | 1.90 | cal |
| the same, two fixed-seed mismatch samples, deg (1.5) | 2.48, 1.41 (b) | | | cal |
| active power, mW (11, typ) | 10.22 | 7.12 | 13.44 | cal |
| comparator offset sigma, 30 samples, mV (1.5) | 1.27 | | | cmp_offset |
| relock after a 90-degree step, code 18 to 50, ns (100) | 61.67 | 38.33 | 38.33 | relock |
| relock after a 90-degree step, code 2 to 34, ns (100) | 71.67 (e) | 28.33 | 68.33 (e) | relock_low |
| wake after 10 us of power-down, other states at 0 V, ns (150) | 81.67 | 98.33 | 85 | wake |
| power-down current, uA (5) | | | 3.39 | pd |
| detector slope, least of twelve levels, mV/deg (3 at slow_cold) | 3.43 (c) | 2.64 | 2.69 (c) | det |
| state array read error, mV (5) | 3.03 | 3.02 | 4.09 | hold |
| output amplitude flatness, dB (stretch, 1.5) | 0.12 | | | amp |
| sequencer bench failures (0) | 0 | | | logic |
| offset loop phase margin, deg (no row) | 84.3 (d) | 82.2 (d) | 89.4 (d) | lim_loop |

(a) At typ codes 82 and 126 still drift at the end of their 270 ns slots (in this cal run the
mean of vc over a slot's last 10 ns moved 0.7 and 1.8 mV from the 10 ns 30 ns before), because a state returns from
the coarse gear's overshoot in the fine gear, so this figure is not yet a settled one
(doc/notes/cost.md). (b) Both samples lock four of four codes, with the output's swing at 0.44
to 0.46 V. (c) From `signoff sim signoff/duiker.toml det --corner C` on
the tree before the buses' power-down clamp, which the det bench does not hold; CI runs det at
slow_cold only, the row's corner. Active power at slow_cold and
fast_hot is printed for reading; the row is judged at typ. cal and relock step at most 7 ps, and
wake steps at about 2 ps wherever its phase is read (doc/notes/time-step.md). (d) From
`signoff sim signoff/duiker.toml lim_loop --corner C` (an .ac run without clock, where the loop's
gain is highest); no locked row reads it, so CI does not run it. (e) From `signoff sim
signoff/duiker.toml relock_low --corner C` on the tree of 57c5bb7; CI runs relock_low at slow_cold
only, its row's corner, where the states of cells 0 to 3 lie lowest in the vc window (under
0.1 V). Code 18's state lies near the window's middle at every corner, and code 2's near its
bottom, where a down step is about a fifth of an up step at slow_cold. Both relocks start at
the fine step. At that step the loop takes up the quadrants' difference at about 0.005 deg/ns
at typ, so a relock stays within 100 ns only where that difference at a code is under about
0.75 deg; these runs found 0.55 to 0.64 deg, and no other code's relock has been run
(doc/notes/relock-window-bottom.md).

Rows that moved since the CI run at 3aa9403: relock (code 18 to 50) 61.67, 71.67 and 31.67 ns
to 61.67, 38.33 and 38.33, since a change within the connected state cell now keeps the cell,
waits six blank cycles and starts at the fine step; relock_low (code 2 to 34) is new, and on
the design at 9c4e0c7 it read 299.97 ns at slow_cold, the whole window after the step (signoff
sim). Every other figure of the table is as in that run: the calibrated phase error 0.62, 3.11
and 1.90 deg, the mismatch samples 2.48 and 1.41 deg and the detector slope 2.64 mV/deg at
slow_cold, since cal's four codes use four cells and wake makes its cell from power-down, and
neither takes the new path.

The detector bench (det, twelve levels, schematic; typ and fast_hot as in (c)):

| figure | typ | slow_cold | fast_hot |
|---|---|---|---|
| eta, the slope against the replica string's span | 1.017 | 1.072 | 1.004 |
| zero, deg | -3.66 | -5.22 | -1.45 |
| skew between the XOR's levels, references I, Q, -I, -Q, deg | -2.40, -2.56, -2.40, -2.55 | -4.35, -4.54, -4.26, -4.54 | -0.55, -0.01, -0.56, -0.01 |
| mux node crossings, I, Q, -I, -Q, deg | 1.50, -0.62, 1.50, -0.62 | 0.39, 0.63, 0.39, 0.64 | 2.21, -2.34, 2.21, -2.34 |
| the filter's quadrature error, deg (0.5) | 0.28 | 0.53 | 0.32 |
| slowest XOR level edge, 10-90%, ps (30) | | 143.7 | |
| XOR current in transition, share of a period (0.25) | | 0.773 | |
| departure from a line over +/-45 deg, deg (0.3) | | 1.65 | |

The detector's reference follows the detector. The replica is half of each XOR cell driven in
phase by one level, on its own loads of twice the cells' resistance, so its differential output
is the detector's peak for the levels as they are, and the string's 31 units hang across it.
The span then scales with how far the XOR steers, so every state's reference lies inside the
detector's reach at any corner, and eta moves far less with the corner (1.017, 1.072 and 1.004,
against 0.990, 1.138 and 0.795 with a replica that copied the full tail current). Where slow
transistors, the low supply and the hot end meet (ss, 1.08 V, 105 C), the limiter used to stop
limiting: the detector reached only 0.37 of the string's largest tap, and cal locked none of the
test codes, with the output's fundamental at 0.08 V. The limiter's output stage now works into
1 kohm and its predriver into 2.2 kohm, and its stages one to four carry 9, 12, 18 and 18 bias
units. The reach bench (`benches/reach.sp`, in `benches/crossed.toml`, outside CI) now gives
1.46 to 1.56 of the largest tap at all sixteen crossed corners: tt, ss and ff at 1.08 and 1.32 V
and at -40 and 105 C with typical passives, ss at 1.2 V and 105 C, and the three crossings with
bcs and wcs passives. cal at ss, 1.08 V, 105 C locks all four codes, with the output's
fundamental at 0.17 to 0.20 V (doc/notes/det-reach-crossing.md).

Each limiter (the output path's and the reference path's, one cell) is six DC-coupled CML
stages with no cross pairs, inside an offset-cancelling loop: the predriver's outputs are
low-passed (100 kohm a side, 0.5 pF across) and drive a correction pair on the limiter's input
loads. The loop removes the offset of the node that drives the limiter together with every
stage's own. Its loop gain is 44 to 84 without clock, with a unity-gain frequency of 87 to
116 MHz and a phase margin of 82 to 89 deg (lim_loop), and it takes up a reference or quadrant
change within the 20 ns blank before en. Both CI mismatch samples lock every code. Each limiter
draws 129 bias units, 1.61 mA (doc/notes/clock-path-offsets.md).

The amp bench carries the detector as the output's load, so it prints the least fundamental
amplitude of the output limiter, the reference limiter and both convs over all levels and
quadrants. `make mismatch` runs it at 30 fixed-seed samples at each corner, outside CI. Samples
1 to 8 of each corner have been run (24 runs), on the limiter before its present currents and
loads. Once settled (20 ns after a quadrant or reference change), every path was within the aim
of 80% of its corner's nominal at typ and fast_hot. At slow_cold the output limiter missed it in
two samples and the output conv in five, because the bench's 80 mV vc steps move the summing
node's offset faster than the loop follows (doc/notes/clock-path-offsets.md lists each sample).

The state array holds its buses in power-down. After power-up every state sits at 0 V until it
is calibrated, and floating buses would follow those states toward ground, below a calibrated
state, whose off switches would then leak. While pda is high each bus sits in a stack of two NMOS
from vdd and a long PMOS to vss, near the middle of the vc window (0.30 to 0.55 V over the
corners), so in the wake bench state 18 loses 0.36 mV over the 10 us at fast_hot beside 31
states at 0 V. The stacks draw about 0.25 uA a bus there. The wake bench starts with the other
31 states at 0 V, and the hold bench holds pda high over its 10 us
(doc/notes/wake-uncalibrated-states.md).

The det bench sweeps twelve levels over the whole 90-degree range, and det_slope is judged there.
wake's step is bounded by breakpoints every 18 ps from the first en to the clock stop and from
the wake to the end (doc/notes/time-step.md). cmp_offset finds each trip point by a coarse and a
fine ramp from a settled operating point (doc/notes/cmp-offset-bench.md). It stands for the
string's centre tap with about 2 kohm, where the string presents about 4.7 kohm; with 4.7 kohm
two of its 30 samples stop before their trip point, which is listed in `signoff/pending`.

What keeps the main rows open:

- The XOR's levels are still near-sinusoids, so the detector's curve is rounded and eta still
  moves with the corner: 1.017 at typ, 1.072 at slow_cold and 1.004 at fast_hot (det bench,
  schematic). Codes 46 and 82 sit 40 deg from their axes, so they land about (1/eta - 1) x 40 deg
  off, which sets the phase error at slow_cold (doc/notes/det-square-levels.md).
- Sample 1 locks every code but misses the phase error (cal's samples above). What sets its
  error has not been traced.
- The offset left at stage one's input is not shown within a fifth of the signal there
  (3 sigma): stage two's offset over stage one's gain leaves ratios of 0.40 to 0.50 at typ.
- At typ the last two codes have not settled by the end of their slots, as (a) says. A faster
  return from the coarse overshoot would settle them and shorten cal, which is also what cal's
  cost needs (doc/notes/cost.md).

Three recorded attempts of each open row are in doc/notes/open-rows-attempts.md and
loop-coarse-overshoot.md. Each design failure met so far has a note in `doc/notes/`. The circuit
holds 401 MOS, counted as instanced, against the 320 the plan allows; the test that checks it
stands as a listed miss (doc/notes/mos-count.md). The model rows, the reset test, the OpenROAD
flow, the layout, the datasheet and the planted faults are not built yet.

## Running it

The tools the project needs are ngspice (45, with XSPICE and the Icarus d_cosim shim), Icarus
Verilog, GNU make, Python 3 with numpy, scipy, pytest and matplotlib, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` ends in one line, and only
SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which is not a sign-off.

The main job, calibrating the four test codes with the whole circuit at the typical corner and
printing the phase of each (about 25 minutes alone on this design):

    make cal

The tests (the measurement code's pytest cases and the sequencer's self-checking bench):

    make test

Both make a Python virtual environment in `build/venv` with numpy, scipy, pytest and matplotlib on
first use, so a fresh clone needs nothing installed by hand beyond the tools above.

CI (`.ci/run`) makes the same environment, builds the sequencer, runs `make test` and then
`signoff run signoff/duiker.toml`. The run at 57c5bb7 (fresh clone, empty HOME) took 56 minutes
on 8 cores (3378 s), against the 35 minutes aimed at before the drawn core and the model come in
(37 minutes at 3aa9403). Every simulation ran about a fifth slower than in that run (cal 27.1 to
27.8 minutes then), and relock_low, 21.7 minutes, started 34 minutes into the run, after the
other long runs. Each simulation is single-threaded, and up to eight ran at a time with no
other simulation beside them. Their wall minutes in that run, to the nearest 0.1 minute by the
run folders' file times:
- cal: 32.8 to 33.2 at each corner and for each mismatch sample (1.21 us of the whole circuit at
  the 7 ps step, 270 ns slots);
- relock: 14.4 to 15.4 (600 ns);
- relock_low: 21.7 (slow_cold, 950 ns);
- wake: 25.2 to 25.6;
- det: 5.1 (slow_cold);
- amp: 4.9 (typ);
- cmp_offset: 0.3 to 0.4 a sample, 9.7 for the 30;
- hold: 1.2; pd: 0.2.
Summed over its runs, that is 331 run-minutes against the 240 aimed at (doc/notes/cost.md).

The crossed corners (each block's shortest bench where the process, supply, temperature and
passive corners cross, the detector's reach at sixteen crossings and cal at ss, 1.08 V, 105 C,
outside CI) run with `make crossed`; their tables are in `doc/notes/crossed-corners.md`. The clock paths' 30-sample mismatch run (amp at each corner,
outside CI) runs with `make mismatch`; its figures are in `doc/notes/clock-path-offsets.md`.

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one subcircuit a block; `duiker_analog.spice` joins them |
| benches/ | ngspice decks and their post scripts; `harness.inc` holds the whole-circuit bench's sources, `steering.inc` the steering copy for the presets and `preset_switch.inc` their switches, `crossed.toml` the crossed-corner configuration, `mismatch.toml` the clock paths' 30-sample configuration |
| rtl/ | the sequencer and its d_cosim wrapper (generated by `rtl/make_cosim.py`) |
| tb/ | the sequencer's self-checking bench |
| python/duiker/ | phase, amplitude, settling and step measurement |
| tests/ | pytest cases; `tests/cases/` holds the inputs they write |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the review table (`design_review.rst`) and design notes (`notes/`) |
