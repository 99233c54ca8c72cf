* Presets from the steering equation at the run's corner. The in-quadrant angle is atan(wq/wi),
* where wi and wq are the transconductances of the I and Q LO pairs less that of the opposite
* pairs on the fixed line. At 2.4 GHz the PPF drives the LO pairs with about 35 mV of sinusoid
* (the buffer is linear), well inside their linear range, so each pair's output follows its gm,
* not its tail current.
*
* A bench copy of the interpolator's steering stage, with its own bias cell on the bench supply,
* sets three tails at a quarter of the interpolator's size from its fold lines (2.5 a, 2.5 b and
* 0.625 f), so that the fold diodes see a quarter of the gate load and lag less in the sweep. Each
* tail carries a quarter-size copy of an LO pair (the same fingers, at the same current density)
* whose gates sit 20 mV apart about the clock buffer's output common mode (a copy of the buffer
* with its inputs at the clock's common mode), so the pair's differential drain current over
* 20 mV is its gm at that tail.
*
* A copy pair's own offset (a few mV in a mismatch sample) adds gm times the offset to that
* current. So, at vc = 0, where all three tails conduct, the probe is held at -20 mV (0 to 2 ns)
* and then at +20 mV: each pair's currents at the two signs, d- and d+, give its factor
* k = d+ / (d+ - d-) = (20 mV + offset) / 40 mV, and the deck divides that pair's current by k
* before forming the angle. The 20 mV probe keeps k well inside 0 to 1 for offsets of several
* sigma, and is about the size of the LO swing (35 mV), inside the pairs' linear range.
*
* The copy is then swept up and down (5 to 65 ns). The deck reads the sweep at 66 ns, finds each
* code's vc (mean of the two sweeps, which cancels the copy's lag) and sets the preset sources,
* which reach their state cells through 100 ohm from 68 to 76 ns, before the first en. relock
* sweeps the copy in a run of its own and leaves it out of the whole circuit's run. cal keeps it
* in its run, because alone the copy takes other mismatch draws, and one of cal's fixed-seed
* samples then fell outside the probe.

* steering stage
isteer vbench steer_ibias 50u
rsteer vbench steer_ibias 1meg
xsteer_bias vbench 0 steer_ibias 0 steer_nb steer_pb duiker_bias
xsteer vbench 0 steer_vc steer_nb steer_pb steer_fa steer_fb steer_nf duiker_steer
vsteer steer_vc 0 pwl(0 0 5n 0 35n {vdd} 65n 0)

* LO pairs' common mode
vsteer_cm steer_cm 0 {vdd - 0.15}
xsteer_buf vbench 0 steer_cm steer_cm steer_nb 0 steer_bp steer_bn duiker_buf
vsteer_gp steer_gp steer_bp pwl(0 -10m 2n -10m 2.1n 10m)
vsteer_gn steer_gn steer_bp pwl(0 10m 2n 10m 2.1n -10m)

* tails and pairs, a quarter of the interpolator's
xsteer_ta steer_ta steer_fa 0 0 sg13_lv_nmos w=10u l=0.5u ng=10
xsteer_tb steer_tb steer_fb 0 0 sg13_lv_nmos w=10u l=0.5u ng=10
xsteer_tf steer_tf steer_nf 0 0 sg13_lv_nmos w=10u l=0.5u ng=10
xsteer_ap steer_dap steer_gp steer_ta 0 sg13_lv_nmos w=4u l=0.13u
xsteer_an steer_dan steer_gn steer_ta 0 sg13_lv_nmos w=4u l=0.13u
xsteer_bp steer_dbp steer_gp steer_tb 0 sg13_lv_nmos w=4u l=0.13u
xsteer_bn steer_dbn steer_gn steer_tb 0 sg13_lv_nmos w=4u l=0.13u
xsteer_fp steer_dfp steer_gp steer_tf 0 sg13_lv_nmos w=4u l=0.13u
xsteer_fn steer_dfn steer_gn steer_tf 0 sg13_lv_nmos w=4u l=0.13u
vsteer_ap vbench steer_dap 0
vsteer_an vbench steer_dan 0
vsteer_bp vbench steer_dbp 0
vsteer_bn vbench steer_dbn 0
vsteer_fp vbench steer_dfp 0
vsteer_fn vbench steer_dfn 0

.include preset_switch.inc
