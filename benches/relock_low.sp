duiker relock_low: lock at code 2, then a 90-degree step to code 34 (same state cell, at the bottom of the vc window)
.include ../cells/duiker_analog.spice

* The steering copy is swept in a run of its own (sweep = 1), which sets the preset; the whole
* circuit then runs without the copy (sweep = 0).
.param sweep = 1
.param vc_preset2 = 0.4
.if (sweep == 1)

vbench vbench 0 {vdd}
.include steering.inc

.else

.include harness.inc

* schedule: reset released at 10 ns, code 2 to 650 ns, then code 34 for 300 ns (same state,
* tracking step). Code 2 starts in the coarse gear from the steering equation's preset (en at
* about 135 ns). At slow_cold its state returns from the gear's overshoot at the smallest down
* step there is, and was still walking down at 350 ns; by 450 ns it dithers about its lock
* point. The 300 ns after the step hold the 100 ns limit and the 150 ns for which the phase
* must then stay put (relock_post.py).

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
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0
vcode5 code5 0 pwl(0 0 650n 0 650.05n {vdd})
vcode6 code6 0 0

* preset: state cell 2, from the steering equation at this corner
.include preset_switch.inc
vpreset2 preset2 0 {vc_preset2}
spreset2 preset2 xdut.xstate.s2 preset_on 0 preset_switch

.endif

* KLU and a relaxed tolerance keep the whole circuit within its CPU budget; the time-step check
* is recorded in doc/notes/time-step.md
* rshunt (1 Tohm a node) gives the held state nodes a path in the operating point; it adds
* 0.5 pA at 0.5 V, a thousandth of the droop budget.
.option klu xtrtol=7 reltol=1e-3 rshunt=1e12

.control
set num_threads=1
* 13 digits: at a 7 ps maximum step two time points printed with 9 came out alike
set numdgt=12

* steering sweep
save v(steer_vc) i(vsteer_ap) i(vsteer_an) i(vsteer_bp) i(vsteer_bn) i(vsteer_fp) i(vsteer_fn)
tran 1p 66n 0 7p

* preset from the steering equation; a sweep that misses the angle leaves its -1
let vc2_up = -1
let vc2_down = -1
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
let missing = (vc2_up lt 0) + (vc2_down lt 0)
if missing > 0
  echo "preset: the steering sweep missed a code's angle"
  quit 1
end
let vc2 = (vc2_up + vc2_down) / 2
echo "preset: vc2" $&vc2
alterparam vc_preset2 = $&vc2

* the whole circuit, without the copy
alterparam sweep = 0
reset
delete all
save v(outp) v(outn) v(clkp) v(clkn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
save v(code6) v(dec)
tran 1p 950n 0 7p
wrdata relock_low.txt v(outp) v(outn) v(clkp) v(clkn) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(dec)
.endc
.end
