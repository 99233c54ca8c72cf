reach: the detector's reach against the reference string's largest tap, open loop
* Quadrant 0 with vc ramped across its whole range, first with the reference on Q (states
* 0 to 15), then on -I (states 16 to 31). vdet's largest value on Q and its least on -I must
* pass the string's largest tap, which states 15 and 16 select, or those states cannot lock.

* schedule: settle, ramp up on Q, hold, switch to -I, ramp down
.param tp=416.6667p tset=40n tramp=200n thold=20n
.param tq={tset+tramp+thold} tend={2*tq}

* supplies; the bias source returns to its own supply
Vdd vdd 0 {vdd}
Vbi vbi 0 {vdd}
Ibias vbi ibias 50u
Rbias vbi ibias 1Meg
Vpda pda 0 0

* clk_in: 300 mV a side from 50 ohm, 30 ps edges, common mode vdd - 0.15 V, started halfway
* up an edge so that the limiters' offset loops do not start from their limit
Vcm cm 0 {vdd-0.15}
Vclkp sp cm PWL(0 0 15p 0.15 {tp/2-15p} 0.15 {tp/2+15p} -0.15 {tp-15p} -0.15 {tp+15p} 0.15) r=15p
Vclkn sn cm PWL(0 0 15p -0.15 {tp/2-15p} -0.15 {tp/2+15p} 0.15 {tp-15p} 0.15 {tp+15p} -0.15) r=15p
Rclkp sp clkp 50
Rclkn sn clkn 50

* clk_cmp: 600 MHz, 50 ps edges, from 100 ohm
Vcmp cmps 0 PULSE(0 {vdd} 0.1n 50p 50p 783.3p 1.6667n)
Rcmp cmps clk_cmp 100

* quadrant 0; vc from 10 kohm, the state array's sense switch and bus
Vvc vcs 0 PWL(0 0 {tset} 0 {tset+tramp} {vdd} {tq+tset} {vdd} {tq+tset+tramp} 0)
Rvc vcs vc 10k
VsI sI 0 {vdd}
VsIb sIb 0 0
VsQ sQ 0 {vdd}
VsQb sQb 0 0
Vswap swap 0 0
Vswapb swapb 0 {vdd}
Vref0 ref0 0 0
Vrefb0 refb0 0 {vdd}
Vref1 ref1 0 PWL(0 {vdd} {tq} {vdd} {tq+50p} 0)
Vrefb1 refb1 0 PWL(0 0 {tq} 0 {tq+50p} {vdd})
Vref2 ref2 0 PWL(0 0 {tq} 0 {tq+50p} {vdd})
Vrefb2 refb2 0 PWL(0 {vdd} {tq} {vdd} {tq+50p} 0)
Vref3 ref3 0 0
Vrefb3 refb3 0 {vdd}

* string with state 15 selected: vrefp on its top tap (repp), vrefn on its bottom (repn)
Vsel selb15 0 0
Vdes des 0 {vdd}
Xvref vdd 0 des des des des des des des des des des des des des des des selb15
+ des des des des des des des des des des des des des des des des vrefp vrefn repp repn duiker_vref

* clock path, detector and the comparator that loads vdet and vref
Xbias vdd 0 ibias pda nb pb duiker_bias
Xbuf vdd 0 clkp clkn nb pda bp bn duiker_buf
Xppf vdd 0 bp bn ip in qp qn duiker_ppf
Xinterp vdd 0 ip in qp qn vc nb pb pda sI sIb sQ sQb swap swapb outp outn duiker_interp
Xdet vdd 0 outp outn ip in qp qn ref0 ref1 ref2 ref3 refb0 refb1 refb2 refb3 nb pda
+ vdetp vdetn repp repn duiker_det
Xcmp vdd 0 vdetp vdetn vrefp vrefn clk_cmp up dn nb pb duiker_cmp

* output's next stage and wire (estimate)
Cwoutp outp 0 40f
Cwoutn outn 0 40f

.save v(vdetp) v(vdetn) v(vrefp) v(vrefn) v(outp) v(outn) v(vc)

.option klu xtrtol=7 reltol=1e-3

.control
set num_threads=1
tran 1p 520n 0 10p

* vdet's extremes, each over its ramp, and the largest tap
let vdet = v(vdetp) - v(vdetn)
let vref = v(vrefp) - v(vrefn)
meas tran vdet_max max vdet from = 50n to = 255n
meas tran vdet_min min vdet from = 310n to = 515n
meas tran tap avg vref from = 50n to = 515n
let vdet_max_mv = vdet_max * 1e3
let vdet_min_mv = vdet_min * 1e3
let tap_mv = tap * 1e3
let reach_ratio = vdet_max / tap
let reach_neg = -vdet_min / tap
if reach_neg < reach_ratio
  let reach_ratio = reach_neg
end
print vdet_max_mv vdet_min_mv tap_mv reach_ratio
.endc
.end
