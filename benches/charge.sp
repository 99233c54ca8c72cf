charge: tracking and coarse steps of the charge path on one selected state cell, at the bottom, middle and top of the vc window
.include ../cells/duiker_charge.spice
.include ../cells/duiker_state.spice
.include ../cells/duiker_interp.spice
.include ../cells/duiker_bias.spice
.include ../cells/duiker_buf.spice

* The window's bottom, middle and top are the vc of codes 0, 16 and 31 from the steering equation
* at this corner, found on the copy of the steering stage in a first transient (its sweep up and
* down, as in the whole-circuit decks).
.include steering.inc
Vbench vbench 0 {vdd}
.param vbot = 0.2 vmid = 0.45 vtop = 0.7
.param level = 0
.param vstart = {level < 0.5 ? vbot : (level < 1.5 ? vmid : vtop)}
.param finelevel = 0

* clk 600 MHz: rising edges at 0.4 ns + k T; every control edge comes T/8 after a rising edge
.param period = {1 / 600e6}
.param rise0 = 0.4n
.param lead = {period / 8}

* supply
Vdd vdd 0 {vdd}
Vss vss 0 0

* clk from 100 ohm with 50 ps edges, as the comparator's clock
Vclk clk_src 0 PULSE(0 {vdd} {rise0} 50p 50p {period / 2 - 50p} {period})
Rclk clk_src clk 100

* Four stretches of en, each eight decisions, with three low cycles between them:
*   cycles 4 to 11, coarse low: eight up decisions (tracking step up)
*   cycles 15 to 22, coarse low: eight down decisions (tracking step down)
*   cycles 26 to 33, coarse high: four up, then four down (coarse step up, then the turn)
*   cycles 37 to 44, coarse high: four down, then four up (coarse step down, then the turn)
* fine and coarse are fixed high or low for a run by finelevel and coarselevel.
.param coarselevel = 1
.func cyc(k) {rise0 + k * period + lead}
Vup up_src 0 PWL(0 {vdd}
+ {cyc(15)} {vdd} {cyc(15) + 100p} 0
+ {cyc(26)} 0 {cyc(26) + 100p} {vdd}
+ {cyc(30)} {vdd} {cyc(30) + 100p} 0
+ {cyc(41)} 0 {cyc(41) + 100p} {vdd})
Vdn dn_src 0 PWL(0 0
+ {cyc(15)} 0 {cyc(15) + 100p} {vdd}
+ {cyc(26)} {vdd} {cyc(26) + 100p} 0
+ {cyc(30)} 0 {cyc(30) + 100p} {vdd}
+ {cyc(41)} {vdd} {cyc(41) + 100p} 0)
Ven en_src 0 PWL(0 0
+ {cyc(4)} 0 {cyc(4) + 100p} {vdd} {cyc(12)} {vdd} {cyc(12) + 100p} 0
+ {cyc(15)} 0 {cyc(15) + 100p} {vdd} {cyc(23)} {vdd} {cyc(23) + 100p} 0
+ {cyc(26)} 0 {cyc(26) + 100p} {vdd} {cyc(34)} {vdd} {cyc(34) + 100p} 0
+ {cyc(37)} 0 {cyc(37) + 100p} {vdd} {cyc(45)} {vdd} {cyc(45) + 100p} 0)
* coarse rises and falls with en, as the sequencer drives it
Vcoarse coarse_src 0 PWL(0 0
+ {cyc(26)} 0 {cyc(26) + 100p} {coarselevel * vdd}
+ {cyc(34)} {coarselevel * vdd} {cyc(34) + 100p} 0
+ {cyc(37)} 0 {cyc(37) + 100p} {coarselevel * vdd}
+ {cyc(45)} {coarselevel * vdd} {cyc(45) + 100p} 0)
* fine starts low, which clears the ring as a code change does, and rises before en
Vfine fine_src 0 PWL(0 0 {cyc(2)} 0 {cyc(2) + 100p} {finelevel * vdd})
Rup up_src up 500
Rdn dn_src dn 500
Ren en_src en 500
Rcoarse coarse_src coarse 500
Rfine fine_src fine 500

* the charge path on the array's charge bus, state 0 selected
Xcharge vdd vss up dn en coarse fine clk vq duiker_charge
Xstate vdd vss vq vc 0
+ vdd 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ duiker_state

* estimated loads: steering gate on vc, short bus wires beside the switches
Cwgate vc vss 20f
Cwvc vc vss 10f
Cwvq vq vss 10f

* The kit's cap_cmim holds its charge on an inner node behind 55 mohm, so that node gets the
* initial state too. The run starts from these states (uic): the TSPC ring has no defined
* operating point, and it settles in the four periods before en rises.
.ic v(xstate.s0)={vstart} v(xstate.xc0.1)={vstart} v(vq)={vstart} v(vc)={vstart}
* the other states hold the window's middle: left at 0 V, their off switches would drain the
* buses by some 0.5 uA at fast_hot, which no state in the window does
.ic v(xstate.s1)={vmid} v(xstate.xc1.1)={vmid} v(xstate.s2)={vmid} v(xstate.xc2.1)={vmid} v(xstate.s3)={vmid} v(xstate.xc3.1)={vmid} v(xstate.s4)={vmid} v(xstate.xc4.1)={vmid}
.ic v(xstate.s5)={vmid} v(xstate.xc5.1)={vmid} v(xstate.s6)={vmid} v(xstate.xc6.1)={vmid} v(xstate.s7)={vmid} v(xstate.xc7.1)={vmid} v(xstate.s8)={vmid} v(xstate.xc8.1)={vmid}
.ic v(xstate.s9)={vmid} v(xstate.xc9.1)={vmid} v(xstate.s10)={vmid} v(xstate.xc10.1)={vmid} v(xstate.s11)={vmid} v(xstate.xc11.1)={vmid} v(xstate.s12)={vmid} v(xstate.xc12.1)={vmid}
.ic v(xstate.s13)={vmid} v(xstate.xc13.1)={vmid} v(xstate.s14)={vmid} v(xstate.xc14.1)={vmid} v(xstate.s15)={vmid} v(xstate.xc15.1)={vmid} v(xstate.s16)={vmid} v(xstate.xc16.1)={vmid}
.ic v(xstate.s17)={vmid} v(xstate.xc17.1)={vmid} v(xstate.s18)={vmid} v(xstate.xc18.1)={vmid} v(xstate.s19)={vmid} v(xstate.xc19.1)={vmid} v(xstate.s20)={vmid} v(xstate.xc20.1)={vmid}
.ic v(xstate.s21)={vmid} v(xstate.xc21.1)={vmid} v(xstate.s22)={vmid} v(xstate.xc22.1)={vmid} v(xstate.s23)={vmid} v(xstate.xc23.1)={vmid} v(xstate.s24)={vmid} v(xstate.xc24.1)={vmid}
.ic v(xstate.s25)={vmid} v(xstate.xc25.1)={vmid} v(xstate.s26)={vmid} v(xstate.xc26.1)={vmid} v(xstate.s27)={vmid} v(xstate.xc27.1)={vmid} v(xstate.s28)={vmid} v(xstate.xc28.1)={vmid}
.ic v(xstate.s29)={vmid} v(xstate.xc29.1)={vmid} v(xstate.s30)={vmid} v(xstate.xc30.1)={vmid} v(xstate.s31)={vmid} v(xstate.xc31.1)={vmid}

.save v(clk) v(xstate.s0) v(vq) v(steer_vc) i(vsteer_ap) i(vsteer_an) i(vsteer_bp) i(vsteer_bn) i(vsteer_fp) i(vsteer_fn)

* A 10 ps step bound keeps each 100 ps pulse resolved.
.control
set num_threads=1

* the corner's window from the steering equation; a sweep that misses an angle leaves its -1
tran 10p 66n
* each copy pair's factor k from the probe's two signs at vc = 0 (steering.inc)
let dsa = i(vsteer_ap) - i(vsteer_an)
let dsb = i(vsteer_bp) - i(vsteer_bn)
let dsf = i(vsteer_fp) - i(vsteer_fn)
meas tran dsa_m avg dsa from = 1n to = 2n
meas tran dsa_p avg dsa from = 3.5n to = 4.5n
meas tran dsb_m avg dsb from = 1n to = 2n
meas tran dsb_p avg dsb from = 3.5n to = 4.5n
meas tran dsf_m avg dsf from = 1n to = 2n
meas tran dsf_p avg dsf from = 3.5n to = 4.5n
let ka = dsa_p / (dsa_p - dsa_m)
let kb = dsb_p / (dsb_p - dsb_m)
let kf = dsf_p / (dsf_p - dsf_m)
echo "preset: copy pair factors ka kb kf" $&ka $&kb $&kf
let kout = (ka lt 0.1) + (ka gt 0.9) + (kb lt 0.1) + (kb gt 0.9) + (kf lt 0.1) + (kf gt 0.9)
if kout > 0
  echo "preset: a copy pair's offset is beyond the probe"
  quit 1
end
let angle = 180 / pi * atan((dsb / kb - dsf / kf) / (dsa / ka - dsf / kf))
let vbot_up = -1
let vbot_down = -1
let vmid_up = -1
let vmid_down = -1
let vtop_up = -1
let vtop_down = -1
meas tran vbot_up find v(steer_vc) when angle = 1.40625 rise = 1 from = 5n to = 35n
meas tran vbot_down find v(steer_vc) when angle = 1.40625 fall = 1 from = 35n to = 65n
meas tran vmid_up find v(steer_vc) when angle = 46.40625 rise = 1 from = 5n to = 35n
meas tran vmid_down find v(steer_vc) when angle = 46.40625 fall = 1 from = 35n to = 65n
meas tran vtop_up find v(steer_vc) when angle = 88.59375 rise = 1 from = 5n to = 35n
meas tran vtop_down find v(steer_vc) when angle = 88.59375 fall = 1 from = 35n to = 65n
let missing = (vbot_up lt 0) + (vbot_down lt 0) + (vmid_up lt 0) + (vmid_down lt 0) + (vtop_up lt 0) + (vtop_down lt 0)
if missing > 0
  echo "charge: the steering sweep missed a window angle"
  quit 1
end
let vbot = (vbot_up + vbot_down) / 2
let vmid = (vmid_up + vmid_down) / 2
let vtop = (vtop_up + vtop_down) / 2
echo "window_bot_v = $&vbot"
echo "window_mid_v = $&vmid"
echo "window_top_v = $&vtop"
alterparam vbot = $&vbot
alterparam vmid = $&vmid
alterparam vtop = $&vtop

* fine low: tracking and coarse steps at the three window levels
alterparam level = 0
reset
tran 2p 80.4n 0 10p uic
wrdata charge_bot.dat v(clk) v(xstate.s0) v(vq)

alterparam level = 1
reset
tran 2p 80.4n 0 10p uic
wrdata charge_mid.dat v(clk) v(xstate.s0) v(vq)

alterparam level = 2
reset
tran 2p 80.4n 0 10p uic
wrdata charge_top.dat v(clk) v(xstate.s0) v(vq)

* fine high at the middle, coarse low: the two tracking stretches only
alterparam level = 1
alterparam finelevel = 1
alterparam coarselevel = 0
reset
tran 2p 43.8n 0 10p uic
wrdata charge_fine.dat v(clk) v(xstate.s0) v(vq)
.endc
.end
