* Presets from the steering equation at the run's corner. A bench copy of the interpolator's
* steering stage, with its own bias cell on the bench supply, is swept up and down before the
* first en; the in-quadrant angle is atan(wq/wi), wi = a - f/4 and wq = b - f/4, with a and b the
* fold currents and f the fixed line (each LO tail is ten fold units and two and a half fixed
* units). The deck stops at 66 ns, finds each code's vc (mean of the two sweeps, which cancels
* the copy's lag), and sets the preset sources, which reach their state cells through 100 ohm
* from 68 to 76 ns, before the first en.
isteer vbench steer_ibias 50u
rsteer vbench steer_ibias 1meg
xsteer_bias vbench 0 steer_ibias 0 steer_nb steer_pb duiker_bias
xsteer vbench 0 steer_vc steer_nb steer_pb steer_fa steer_fb steer_nf steer_ra steer_rb steer_rf
+ duiker_steer
vsteer steer_vc 0 pwl(0 0 5n 0 35n {vdd} 65n 0)
vsteer_a steer_ra 0 0
vsteer_b steer_rb 0 0
vsteer_f steer_rf 0 0
vpreset preset_on 0 pwl(0 0 68n 0 68.05n 1 76n 1 76.05n 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
