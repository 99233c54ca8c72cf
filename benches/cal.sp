duiker cal: whole circuit and sequencer, codes 2, 46, 82 and 126 in turn
.include ../cells/duiker_analog.spice
.include harness.inc

* schedule: reset released at 10 ns, code 2 to t1 (en at about 137 ns), then 46, 82 and 126 for
* 270 ns each; each state is new, so the loop slews in the coarse gear from its preset, and the
* overshoot comes back at the tracking step within about 220 ns of the code change
.param t1 = 400n t2 = 670n t3 = 940n
* raw clocks, 0 to 1 V
vclk_raw clk_raw 0 pulse(0 1 0 30p 30p 178.3p 416.67p)
vcmp_raw cmp_raw 0 pulse(0 1 0.1n 50p 50p 783.3p 1.6667n)
vseq_raw seq_raw 0 pulse(0 1 1n 50p 50p 3.2833n 6.6667n)
vgate gate 0 1
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vpd pd 0 0
vrefresh refresh 0 0
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 pwl(0 0 {t1} 0 {t1 + 50p} {vdd} {t2} {vdd} {t2 + 50p} 0 {t3} 0 {t3 + 50p} {vdd})
vcode3 code3 0 pwl(0 0 {t1} 0 {t1 + 50p} {vdd} {t2} {vdd} {t2 + 50p} 0 {t3} 0 {t3 + 50p} {vdd})
vcode4 code4 0 pwl(0 0 {t2} 0 {t2 + 50p} {vdd})
vcode5 code5 0 pwl(0 0 {t1} 0 {t1 + 50p} {vdd} {t2} {vdd} {t2 + 50p} 0 {t3} 0 {t3 + 50p} {vdd})
vcode6 code6 0 pwl(0 0 {t2} 0 {t2 + 50p} {vdd})

* presets: each test code's state cell, from the steering equation at this corner
.include steering.inc
vpreset2 preset2 0 0.4
vpreset14 preset14 0 0.4
vpreset18 preset18 0 0.4
vpreset30 preset30 0 0.4
spreset2 preset2 xdut.xstate.s2 preset_on 0 preset_switch
spreset14 preset14 xdut.xstate.s14 preset_on 0 preset_switch
spreset18 preset18 xdut.xstate.s18 preset_on 0 preset_switch
spreset30 preset30 xdut.xstate.s30 preset_on 0 preset_switch

* KLU and a relaxed tolerance keep the whole circuit within its CPU budget; the time-step check
* is recorded in doc/notes/time-step.md
* rshunt (1 Tohm a node) gives the held state nodes a path in the operating point; it adds
* 0.5 pA at 0.5 V, a thousandth of the droop budget.
.option klu xtrtol=7 reltol=1e-3 rshunt=1e12

.control
set num_threads=1
* 13 digits: at a 7 ps maximum step two time points printed with 9 came out alike
set numdgt=12
save v(outp) v(outn) v(clkp) v(clkn) v(lock) v(code0) v(code1) v(code2) v(code3) v(code4)
save v(code5) v(code6) i(vdd) v(xdut.vc) v(dec) v(en) v(xdut.vdetp) v(xdut.vdetn)
save v(xdut.vrefp) v(xdut.vrefn) v(steer_vc) i(vsteer_ap) i(vsteer_an) i(vsteer_bp) i(vsteer_bn) i(vsteer_fp) i(vsteer_fn)
save v(xdut.xstate.s2) v(xdut.xstate.s14) v(xdut.xstate.s18) v(xdut.xstate.s30)
* stop before the first en and preset the state cells from the steering equation
stop when time = 66n
tran 1p 1210n 0 7p

* presets from the steering equation; a sweep that misses an angle leaves its -1
let vc2_up = -1
let vc2_down = -1
let vc14_up = -1
let vc14_down = -1
let vc18_up = -1
let vc18_down = -1
let vc30_up = -1
let vc30_down = -1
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
meas tran vc2_up find v(steer_vc) when angle = 7.03125 rise = 1 from = 5n to = 35n
meas tran vc2_down find v(steer_vc) when angle = 7.03125 fall = 1 from = 35n to = 65n
meas tran vc14_up find v(steer_vc) when angle = 40.78125 rise = 1 from = 5n to = 35n
meas tran vc14_down find v(steer_vc) when angle = 40.78125 fall = 1 from = 35n to = 65n
meas tran vc18_up find v(steer_vc) when angle = 52.03125 rise = 1 from = 5n to = 35n
meas tran vc18_down find v(steer_vc) when angle = 52.03125 fall = 1 from = 35n to = 65n
meas tran vc30_up find v(steer_vc) when angle = 85.78125 rise = 1 from = 5n to = 35n
meas tran vc30_down find v(steer_vc) when angle = 85.78125 fall = 1 from = 35n to = 65n
let missing = (vc2_up lt 0) + (vc2_down lt 0) + (vc14_up lt 0) + (vc14_down lt 0) + (vc18_up lt 0) + (vc18_down lt 0) + (vc30_up lt 0) + (vc30_down lt 0)
if missing > 0
  echo "preset: the steering sweep missed a code's angle"
  quit 1
end
let vc2 = (vc2_up + vc2_down) / 2
alter vpreset2 dc = $&vc2
let vc14 = (vc14_up + vc14_down) / 2
alter vpreset14 dc = $&vc14
let vc18 = (vc18_up + vc18_down) / 2
alter vpreset18 dc = $&vc18
let vc30 = (vc30_up + vc30_down) / 2
alter vpreset30 dc = $&vc30
resume

wrdata cal.txt v(outp) v(outn) v(clkp) v(clkn) v(lock) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) i(vdd)
wrdata cal_loop.txt v(xdut.vc) v(xdut.vdetp)-v(xdut.vdetn) v(xdut.vrefp)-v(xdut.vrefn) v(en) v(dec) v(lock)
wrdata cal_state.txt v(xdut.xstate.s2) v(xdut.xstate.s14) v(xdut.xstate.s18) v(xdut.xstate.s30)
.endc
.end
