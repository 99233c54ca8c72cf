duiker wake: lock at code 18, 10 us of power-down with bias and clocks off, wake
.include ../cells/duiker_analog.spice
.include harness.inc

* schedule: reset released at 10 ns; locked at code 18 to 400 ns (en at about 137 ns, coarse gear
* from the preset, then its overshoot back at the tracking step, lock flag at about 241 ns at
* typ); pd from 400 ns, with bias and clocks off from 405 ns to 10.405 us; pd released at
* 10.41 us; 230 ns after wake
* raw clocks in two bursts, around the hold, in the same phase; between them there are no
* breakpoints, so the hold steps coarsely
vclk_a clk_a 0 pulse(0 1 0 30p 30p 178.3p 416.67p 972)
vclk_b clk_b 0 pulse(0 1 10.405u 30p 30p 178.3p 416.67p)
bclk_raw clk_raw 0 v = v(clk_a) + v(clk_b)
vcmp_a cmp_a 0 pulse(0 1 0.1n 50p 50p 783.3p 1.6667n 243)
vcmp_b cmp_b 0 pulse(0 1 10.4051u 50p 50p 783.3p 1.6667n)
bcmp_raw cmp_raw 0 v = v(cmp_a) + v(cmp_b)
vseq_a seq_a 0 pulse(0 1 1n 50p 50p 3.2833n 6.6667n 60)
vseq_b seq_b 0 pulse(0 1 10.4143u 50p 50p 3.2833n 6.6667n)
bseq_raw seq_raw 0 v = v(seq_a) + v(seq_b)
vgate gate 0 pwl(0 1 405n 1 405.05n 0 10.405u 0 10.40505u 1)
vrst rst_n 0 pwl(0 0 10n 0 10.05n {vdd})
vpd pd 0 pwl(0 0 400n 0 400.05n {vdd} 10.41u {vdd} 10.41005u 0)
vrefresh refresh 0 0

* step marks where the loop runs and phase is read: a breakpoint every 18 ps (mark) from just
* after the first en to the clocks' stop, and from the wake to the end. ngspice cuts the step
* after each breakpoint to a tenth of the last one, so the steps between marks grow about 2, 4
* and 8 ps. The loop's lock point moves with the step (doc/notes/time-step.md), so it must
* lock on the bounded step before the phase before pd is read.
.param mark = 18p
vmark_a mark_a 0 pulse(0 1 150n {mark} {mark} {mark} {4*mark} {ceil(255n/(4*mark))})
vmark_b mark_b 0 pulse(0 1 10.405u {mark} {mark} {mark} {4*mark} {ceil(240n/(4*mark))})
vcode0 code0 0 0
vcode1 code1 0 {vdd}
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 {vdd}
vcode5 code5 0 0
vcode6 code6 0 0

* preset: state cell 18, from the steering equation at this corner
.include steering.inc
vpreset18 preset18 0 0.4
spreset18 preset18 xdut.xstate.s18 preset_on 0 preset_switch

* the other 31 states have not been calibrated since power-up, so they start at 0 V and
* pull the floating buses down in pd; the cap_cmim's inner node behind its 55 mohm gets the same
.ic v(xdut.xstate.s0)=0 v(xdut.xstate.xc0.1)=0 v(xdut.xstate.s1)=0 v(xdut.xstate.xc1.1)=0 v(xdut.xstate.s2)=0 v(xdut.xstate.xc2.1)=0 v(xdut.xstate.s3)=0 v(xdut.xstate.xc3.1)=0
.ic v(xdut.xstate.s4)=0 v(xdut.xstate.xc4.1)=0 v(xdut.xstate.s5)=0 v(xdut.xstate.xc5.1)=0 v(xdut.xstate.s6)=0 v(xdut.xstate.xc6.1)=0 v(xdut.xstate.s7)=0 v(xdut.xstate.xc7.1)=0
.ic v(xdut.xstate.s8)=0 v(xdut.xstate.xc8.1)=0 v(xdut.xstate.s9)=0 v(xdut.xstate.xc9.1)=0 v(xdut.xstate.s10)=0 v(xdut.xstate.xc10.1)=0 v(xdut.xstate.s11)=0 v(xdut.xstate.xc11.1)=0
.ic v(xdut.xstate.s12)=0 v(xdut.xstate.xc12.1)=0 v(xdut.xstate.s13)=0 v(xdut.xstate.xc13.1)=0 v(xdut.xstate.s14)=0 v(xdut.xstate.xc14.1)=0 v(xdut.xstate.s15)=0 v(xdut.xstate.xc15.1)=0
.ic v(xdut.xstate.s16)=0 v(xdut.xstate.xc16.1)=0 v(xdut.xstate.s17)=0 v(xdut.xstate.xc17.1)=0 v(xdut.xstate.s19)=0 v(xdut.xstate.xc19.1)=0 v(xdut.xstate.s20)=0 v(xdut.xstate.xc20.1)=0
.ic v(xdut.xstate.s21)=0 v(xdut.xstate.xc21.1)=0 v(xdut.xstate.s22)=0 v(xdut.xstate.xc22.1)=0 v(xdut.xstate.s23)=0 v(xdut.xstate.xc23.1)=0 v(xdut.xstate.s24)=0 v(xdut.xstate.xc24.1)=0
.ic v(xdut.xstate.s25)=0 v(xdut.xstate.xc25.1)=0 v(xdut.xstate.s26)=0 v(xdut.xstate.xc26.1)=0 v(xdut.xstate.s27)=0 v(xdut.xstate.xc27.1)=0 v(xdut.xstate.s28)=0 v(xdut.xstate.xc28.1)=0
.ic v(xdut.xstate.s29)=0 v(xdut.xstate.xc29.1)=0 v(xdut.xstate.s30)=0 v(xdut.xstate.xc30.1)=0 v(xdut.xstate.s31)=0 v(xdut.xstate.xc31.1)=0

* The 10 us hold is stepped coarsely: no maximum step is set, so the step grows while nothing
* moves; the marks above bound it where the phase is read.
* KLU and a relaxed tolerance keep the whole circuit within its CPU budget; the time-step check
* is recorded in doc/notes/time-step.md
* rshunt (1 Tohm a node) gives the held state nodes a path in the operating point; it adds
* 0.5 pA at 0.5 V, a thousandth of the droop budget.
.option klu xtrtol=7 reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save v(steer_vc) i(vsteer_ap) i(vsteer_an) i(vsteer_bp) i(vsteer_bn) i(vsteer_fp) i(vsteer_fn)
save v(outp) v(outn) v(clkp) v(clkn) v(lock) v(pd) v(xdut.vc) v(en) v(xdut.xstate.s18)
* stop before the first en and preset the state cells from the steering equation
stop when time = 66n
tran 1n 10.64u

* presets from the steering equation; a sweep that misses an angle leaves its -1
let vc18_up = -1
let vc18_down = -1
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
meas tran vc18_up find v(steer_vc) when angle = 52.03125 rise = 1 from = 5n to = 35n
meas tran vc18_down find v(steer_vc) when angle = 52.03125 fall = 1 from = 35n to = 65n
let missing = (vc18_up lt 0) + (vc18_down lt 0)
if missing > 0
  echo "preset: the steering sweep missed a code's angle"
  quit 1
end
let vc18 = (vc18_up + vc18_down) / 2
alter vpreset18 dc = $&vc18
resume
wrdata wake.txt v(outp) v(outn) v(clkp) v(clkn) v(lock) v(pd)
wrdata wake_loop.txt v(xdut.vc) v(en) v(lock) v(xdut.xstate.s18)
.endc
.end
