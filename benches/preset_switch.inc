* preset switches: the state cells take their presets through 100 ohm from 68 to 76 ns
vpreset preset_on 0 pwl(0 0 68n 0 68.05n 1 76n 1 76.05n 0)
.model preset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
