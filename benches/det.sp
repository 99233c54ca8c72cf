det: detector slope, fold and replica span on the clock path
* vc steps through 14 levels from quadrant 2 to quadrant 1 with the reference on Q,
* so the output phase passes the axis at 0 deg and both folds at -90 and +90 deg.
* Each level holds 24 periods; the post script takes the phase from the last 8 and
* the settled vdet from an exponential fit to the comparator-period means.

.param tp=416.6667p tl={24*tp} ts={16*tp} tstop={ts+14*tl}
.param vshift={1.9*(vdd-1.2)}

* supplies; the bias source returns to its own supply
Vdd vdd 0 {vdd}
Vbi vbi 0 {vdd}
Ibias vbi ibias 50u
Rbias vbi ibias 1Meg
Vpda pda 0 0

* clk_in: 300 mV a side from 50 ohm, 30 ps edges, common mode vdd - 0.15 V
Vcm cm 0 {vdd-0.15}
Vclkp sp cm PULSE(-0.15 0.15 0 30p 30p {tp/2-30p} {tp})
Vclkn sn cm PULSE(0.15 -0.15 0 30p 30p {tp/2-30p} {tp})
Rclkp sp clkp 50
Rclkn sn clkn 50

* comparator clock, 600 MHz, 50 ps edges from 50 ohm
Vclk clks 0 PULSE(0 {vdd} {tp/4} 50p 50p {2*tp-50p} {4*tp})
Rclk clks clk 50

* vc from 10 kohm (the state bus); the levels move with the window, 1.9 V/V of vdd
Vvc vcs 0 PWL(0 {0.68+vshift} {ts+1*tl} {0.68+vshift} {ts+1*tl+50p} {0.28+vshift} {ts+2*tl} {0.28+vshift} {ts+2*tl+50p} {0.40+vshift}
+ {ts+3*tl} {0.40+vshift} {ts+3*tl+50p} {0.48+vshift} {ts+4*tl} {0.48+vshift} {ts+4*tl+50p} {0.56+vshift}
+ {ts+5*tl} {0.56+vshift} {ts+5*tl+50p} {0.64+vshift} {ts+6*tl} {0.64+vshift} {ts+6*tl+50p} {0.72+vshift}
+ {ts+7*tl} {0.72+vshift} {ts+7*tl+50p} {0.16+vshift} {ts+8*tl} {0.16+vshift} {ts+8*tl+50p} {0.32+vshift}
+ {ts+9*tl} {0.32+vshift} {ts+9*tl+50p} {0.40+vshift} {ts+10*tl} {0.40+vshift} {ts+10*tl+50p} {0.48+vshift}
+ {ts+11*tl} {0.48+vshift} {ts+11*tl+50p} {0.56+vshift} {ts+12*tl} {0.56+vshift} {ts+12*tl+50p} {0.72+vshift}
+ {ts+13*tl} {0.72+vshift} {ts+13*tl+50p} {0.28+vshift})
Rvc vcs vc 10k

* quadrant lines, 50 ps edges: quadrant 2 for one level, 3 for six, 0 for six, 1 for one
VsI sI 0 PWL(0 0 {ts+1*tl} 0 {ts+1*tl+50p} {vdd} {ts+13*tl} {vdd} {ts+13*tl+50p} 0)
VsIb sIb 0 PWL(0 {vdd} {ts+1*tl} {vdd} {ts+1*tl+50p} 0 {ts+13*tl} 0 {ts+13*tl+50p} {vdd})
VsQ sQ 0 PWL(0 0 {ts+7*tl} 0 {ts+7*tl+50p} {vdd})
VsQb sQb 0 PWL(0 {vdd} {ts+7*tl} {vdd} {ts+7*tl+50p} 0)
Vswap swap 0 PWL(0 0 {ts+1*tl} 0 {ts+1*tl+50p} {vdd} {ts+7*tl} {vdd} {ts+7*tl+50p} 0
+ {ts+13*tl} 0 {ts+13*tl+50p} {vdd})
Vswapb swapb 0 PWL(0 {vdd} {ts+1*tl} {vdd} {ts+1*tl+50p} 0 {ts+7*tl} 0 {ts+7*tl+50p} {vdd}
+ {ts+13*tl} {vdd} {ts+13*tl+50p} 0)

* reference Q (index 1)
Vref0 ref0 0 0
Vref1 ref1 0 {vdd}
Vref2 ref2 0 0
Vref3 ref3 0 0
Vrefb0 refb0 0 {vdd}
Vrefb1 refb1 0 0
Vrefb2 refb2 0 {vdd}
Vrefb3 refb3 0 {vdd}

* string taps of code 15: vref = 31/64 of the replica's span
Vselb0 selb0 0 {vdd}
Vselb1 selb1 0 {vdd}
Vselb2 selb2 0 {vdd}
Vselb3 selb3 0 {vdd}
Vselb4 selb4 0 {vdd}
Vselb5 selb5 0 {vdd}
Vselb6 selb6 0 {vdd}
Vselb7 selb7 0 {vdd}
Vselb8 selb8 0 {vdd}
Vselb9 selb9 0 {vdd}
Vselb10 selb10 0 {vdd}
Vselb11 selb11 0 {vdd}
Vselb12 selb12 0 {vdd}
Vselb13 selb13 0 {vdd}
Vselb14 selb14 0 {vdd}
Vselb15 selb15 0 0
Vselb16 selb16 0 {vdd}
Vselb17 selb17 0 {vdd}
Vselb18 selb18 0 {vdd}
Vselb19 selb19 0 {vdd}
Vselb20 selb20 0 {vdd}
Vselb21 selb21 0 {vdd}
Vselb22 selb22 0 {vdd}
Vselb23 selb23 0 {vdd}
Vselb24 selb24 0 {vdd}
Vselb25 selb25 0 {vdd}
Vselb26 selb26 0 {vdd}
Vselb27 selb27 0 {vdd}
Vselb28 selb28 0 {vdd}
Vselb29 selb29 0 {vdd}
Vselb30 selb30 0 {vdd}
Vselb31 selb31 0 {vdd}

* clock path, detector, string and comparator
Xbias vdd 0 ibias pda nb pb duiker_bias
Xbuf vdd 0 clkp clkn nb bp bn duiker_buf
Xppf vdd 0 bp bn ip in qp qn duiker_ppf
Xinterp vdd 0 ip in qp qn vc nb pb sI sIb sQ sQb swap swapb outp outn duiker_interp
Xdet vdd 0 outp outn ip in qp qn ref0 ref1 ref2 ref3 refb0 refb1 refb2 refb3 nb
+ vdetp vdetn lop lon vcml duiker_det
Xvref vdd 0 nb
+ selb0 selb1 selb2 selb3 selb4 selb5 selb6 selb7 selb8 selb9 selb10 selb11 selb12 selb13 selb14 selb15 selb16 selb17 selb18 selb19 selb20 selb21 selb22 selb23 selb24 selb25 selb26 selb27 selb28 selb29 selb30 selb31
+ vrefp vrefn lop lon pb vcml duiker_vref
Xcmp vdd 0 vdetp vdetn vrefp vrefn clk up dn nb duiker_cmp

* output's next stage and wire (estimate)
Cwoutp outp 0 40f
Cwoutn outn 0 40f

.save v(clkp) v(clkn) v(outp) v(outn) v(vdetp) v(vdetn) v(vrefp) v(vrefn) v(xdet.refp) v(xdet.refn)
.tran 1p {tstop} 0 2p

.control
set num_threads=1
run
let levels = 14
print levels
wrdata det.dat v(clkp) v(clkn) v(outp) v(outn) v(vdetp) v(vdetn) v(vrefp) v(vrefn) v(xdet.refp) v(xdet.refn)
.endc
.end
