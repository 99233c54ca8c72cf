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
rises (acquisition), then one step in four (tracking, while the sequencer holds `fine` high). A
code change, a refresh step or a wake starts again at the full rate.

## Results

Every figure is from the schematic (no block is drawn yet), simulated with ngspice by `signoff`.
Unless a row says otherwise, all come from one `.ci/run` on a clean clone of the design as it
stands (the commits after it change only documents, the pending list and a refactor of the
measurement code that leaves its results as they were). Rows not met are listed, with their
reasons, in `signoff/pending`.

| figure (specification's limit) | typ | slow_cold | fast_hot | run |
|---|---|---|---|---|
| test codes locked, of 4 (4) | 2 | 1 | 2 | cal |
| calibrated phase error, deg (1.5) | 5.81 | 23.2 | 2.08 | cal |
| the same, two fixed-seed mismatch samples, deg (1.5) | 2.14, 3.37 | | | cal |
| active power, mW (11, typ) | 9.21 | 6.10 | 12.80 | cal |
| comparator offset sigma, 30 samples, mV (1.5) | 1.05 | | | cmp_offset |
| relock after a 90-degree step, ns (100) | 350 (whole window) | 350 (whole window) | 115 | relock |
| wake after 10 us of power-down, ns (150) | 400 (whole window) | 400 (whole window) | 75 | wake |
| power-down current, uA (5) | | | 2.71 | pd |
| detector slope, least, mV/deg (3 at slow_cold) | 3.65 (a) | 0.081 | | det |
| state array read error, mV (5) | 3.11 | 2.98 | 4.53 | hold |
| output amplitude flatness, dB (stretch, 1.5) | 0.44 | | | amp |
| sequencer bench failures (0) | 0 | | | logic |

(a) from `signoff sim signoff/duiker.toml det --corner typ` on the same design; CI runs det at
slow_cold only, the row's corner. A relock or wake figure of the whole window means the phase did
not stay within its tolerance to the end of the run. Halving cal's maximum time step at typ moved
the errors after the mean by up to 0.18 deg (0.09 deg at a locked code), more than the 0.05 deg
wanted, so the phase figures carry about 0.1 deg of time-step error (doc/notes/time-step.md).

The detector bench (det, schematic) at typ and slow_cold:

| figure | typ (a) | slow_cold |
|---|---|---|
| eta, the slope against the replica string's span | 0.980 | 0.027 |
| zero, deg | 3.6 | 4.5 |
| skew between the XOR's levels, references I, Q, -I, -Q, deg | 4.4, -0.5, 5.1, 0.1 | -2.4, -6.5, 4.0, -1.1 |
| the filter's quadrature error, deg (0.5) | 0.34 | 0.48 |

The loop now tracks with one step in four decisions, and its limit cycle at typ is about 0.2 deg
peak to peak (relock bench, last 40 ns). The detector's slope is 0.980 of the replica string's
span at typ against 0.805 in the first cut, still short of the 1% aimed at. Where the codes end
their slots near their lock points (fast_hot and the two mismatch samples) the phase error is 2.1
to 3.4 deg against the first cut's 12 to 16 deg; at typ it is 5.8 deg because code 82 was still
slewing. What keeps the main rows open:

- The presets from the steering equation sit 20 to 90 mV of vc from where the loop settles at
  every corner, and the loop acquires at about 0.27 mV/ns, so codes 82 and 126 are still slewing
  when their 320 ns slots end (function_typ: 2 of 4). The offsets, preset less the settled vc in
  each code's window (cal, mV, codes 2, 46, 82, 126), were +2.8, -19.2, -71.1, -43.4 at typ,
  -92.3, -76.9, +16.1, +72.6 at slow_cold and -4.4, -34.7, -65.3, -51.2 at fast_hot. Where a code
  did not lock, the settled vc is where it had got to, not its lock point.
- The skew between the XOR's levels differs by reference: 4 to 5 deg on I and -I against under
  0.5 deg on Q and -Q at typ, so codes 46 and 82 land apart from codes 2 and 126.
- At slow_cold the conv cells' self-biased inverters have no gain (ss, -40 C, 1.08 V), so the
  XOR hardly switches and the loop has no phase information there.

The comparator's input common mode is now about 0.3 V under vdd, set by the detector's loads
and bleeds, and cmp_offset is run there. Each design failure met so far has a note in
`doc/notes/`. The circuit holds 357 MOS, counted as instanced, against the 320 the plan allows;
the test that checks it stands as a listed miss (doc/notes/mos-count.md). The model rows, the
reset test, the OpenROAD flow, the layout and the planted faults are not built yet.

## Running it

The tools the project needs are ngspice (45, with XSPICE and the Icarus d_cosim shim), Icarus
Verilog, GNU make, Python 3 with numpy, scipy, pytest and matplotlib, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff run` ends in one line, and only
SIGNOFF PASS is signed off: SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which is not a sign-off.

The main job, calibrating the four test codes with the whole circuit at the typical corner and
printing the phase of each (about 32 CPU-minutes):

    make cal

The tests (the measurement code's pytest cases and the sequencer's self-checking bench):

    make test

Both make a Python virtual environment in `build/venv` with numpy, scipy, pytest and matplotlib on
first use, so a fresh clone needs nothing installed by hand beyond the tools above.

CI (`.ci/run`) makes the same environment, builds the sequencer, runs `make test` and then
`signoff run signoff/duiker.toml`. The run that made the figures above took 52 minutes on 8 cores
(3124 s, with two low-priority scratch simulations beside it), against the 45 minutes aimed at. The
five cal runs, about 32 CPU-minutes each for 1.38 us of the whole circuit, dominate, against the 15
CPU-minutes a corner aimed at.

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
