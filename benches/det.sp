det: detector slope, slope against the replica, skew by reference, quadrature and XOR levels at fixed phases
* Eight levels of 96 periods, each a fixed interpolator state, then three of 30 periods that
* only switch the reference. The XOR's upper devices' drain currents are saved, and the post
* script averages them over whole periods: that average is what the loads and the averaging
* poles settle to. It follows the interpolator's own settling (about 2 ns), where vdet would
* need about 50 ns a level.

.param tp=416.6667p tl={96*tp} tr={30*tp} ts={24*tp}

* centre of the steering window, which follows vdd and the PMOS threshold
.param vcmid={0.445+1.9*(vdd-1.2)}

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

* levels: reference -I (index 2) over the top of quadrant 0 and the bottom of quadrant 1, both
* about the Q axis; the first and fifth levels sit at the ends of the vc window (0.75 V and
* 0.2 V); the last three hold the eighth level's state and switch the reference to I, Q
* and -Q
Vvc vcs 0 PWL(0 {0.75} {ts+1*tl} {0.75} {ts+1*tl+50p} {vcmid-0.05} {ts+2*tl} {vcmid-0.05}
+ {ts+2*tl+50p} {vcmid+0.09} {ts+3*tl} {vcmid+0.09} {ts+3*tl+50p} {vcmid+0.23} {ts+4*tl}
+ {vcmid+0.23} {ts+4*tl+50p} {0.2} {ts+5*tl} {0.2} {ts+5*tl+50p} {vcmid-0.23} {ts+6*tl}
+ {vcmid-0.23} {ts+6*tl+50p} {vcmid+0.05} {ts+7*tl} {vcmid+0.05} {ts+7*tl+50p} {vcmid-0.09})
VsI sI 0 PWL(0 {vdd} {ts+4*tl} {vdd} {ts+4*tl+50p} {0})
VsIb sIb 0 PWL(0 {0} {ts+4*tl} {0} {ts+4*tl+50p} {vdd})
VsQ sQ 0 PWL(0 {vdd})
VsQb sQb 0 PWL(0 {0})
Vswap swap 0 PWL(0 {0} {ts+4*tl} {0} {ts+4*tl+50p} {vdd})
Vswapb swapb 0 PWL(0 {vdd} {ts+4*tl} {vdd} {ts+4*tl+50p} {0})
Vref0 ref0 0 PWL(0 {0} {ts+8*tl} {0} {ts+8*tl+50p} {vdd} {ts+8*tl+1*tr} {vdd} {ts+8*tl+1*tr+50p}
+ {0})
Vrefb0 refb0 0 PWL(0 {vdd} {ts+8*tl} {vdd} {ts+8*tl+50p} {0} {ts+8*tl+1*tr} {0}
+ {ts+8*tl+1*tr+50p} {vdd})
Vref1 ref1 0 PWL(0 {0} {ts+8*tl+1*tr} {0} {ts+8*tl+1*tr+50p} {vdd} {ts+8*tl+2*tr} {vdd}
+ {ts+8*tl+2*tr+50p} {0})
Vrefb1 refb1 0 PWL(0 {vdd} {ts+8*tl+1*tr} {vdd} {ts+8*tl+1*tr+50p} {0} {ts+8*tl+2*tr} {0}
+ {ts+8*tl+2*tr+50p} {vdd})
Vref2 ref2 0 PWL(0 {vdd} {ts+8*tl} {vdd} {ts+8*tl+50p} {0})
Vrefb2 refb2 0 PWL(0 {0} {ts+8*tl} {0} {ts+8*tl+50p} {vdd})
Vref3 ref3 0 PWL(0 {0} {ts+8*tl+2*tr} {0} {ts+8*tl+2*tr+50p} {vdd})
Vrefb3 refb3 0 PWL(0 {vdd} {ts+8*tl+2*tr} {vdd} {ts+8*tl+2*tr+50p} {0})
Rvc vcs vc 10k

* string taps of code 15: vref = 31/64 of the replica's span
Vsel selb15 0 0
Vdes des 0 {vdd}
Xvref vdd 0 des des des des des des des des des des des des des des des selb15
+ des des des des des des des des des des des des des des des des vrefp vrefn rep duiker_vref

* clock path and detector
Xbias vdd 0 ibias pda nb pb duiker_bias
Xbuf vdd 0 clkp clkn nb pda bp bn duiker_buf
Xppf vdd 0 bp bn ip in qp qn duiker_ppf
Xinterp vdd 0 ip in qp qn vc nb pb pda sI sIb sQ sQb swap swapb outp outn duiker_interp
Xdet vdd 0 outp outn ip in qp qn ref0 ref1 ref2 ref3 refb0 refb1 refb2 refb3 nb pda
+ vdetp vdetn rep duiker_det

* output's next stage and wire (estimate)
Cwoutp outp 0 40f
Cwoutn outn 0 40f
* comparator inputs on vdet and vref, about 1.2 pF a side averaged over its clock (estimate)
Ccdp vdetp 0 1.2p
Ccdn vdetn 0 1.2p
Ccrp vrefp 0 1.2p
Ccrn vrefn 0 1.2p

.save v(ip) v(in) v(qp) v(qn) v(xinterp.cp) v(xinterp.cn) v(xdet.muxp) v(xdet.muxn) v(vdd) v(xdet.xp)
+ v(xdet.oa) v(xdet.oab) v(xdet.ra) v(xdet.rab) v(vrefp) v(vrefn) v(outp) v(outn)
+ v(xdet.xta) v(xdet.xtb) v(xdet.rat) v(xdet.rbt)
+ @n.xdet.xau2.nsg13_lv_nmos[ids] @n.xdet.xau3.nsg13_lv_nmos[ids]
+ @n.xdet.xbu2.nsg13_lv_nmos[ids] @n.xdet.xbu3.nsg13_lv_nmos[ids]
+ @n.xdet.xau1.nsg13_lv_nmos[ids] @n.xdet.xau4.nsg13_lv_nmos[ids]
+ @n.xdet.xbu1.nsg13_lv_nmos[ids] @n.xdet.xbu4.nsg13_lv_nmos[ids]

.control
set num_threads=1
op
let load = (v(vdd) - v(xdet.xp)) / (@n.xdet.xau2.nsg13_lv_nmos[ids] + @n.xdet.xau3.nsg13_lv_nmos[ids] + @n.xdet.xbu2.nsg13_lv_nmos[ids] + @n.xdet.xbu3.nsg13_lv_nmos[ids])
print load > det_load.txt
tran 1p 367.500n 0 2p
let ixp = @n.xdet.xau2.nsg13_lv_nmos[ids] + @n.xdet.xau3.nsg13_lv_nmos[ids] + @n.xdet.xbu2.nsg13_lv_nmos[ids] + @n.xdet.xbu3.nsg13_lv_nmos[ids]
let ixn = @n.xdet.xau1.nsg13_lv_nmos[ids] + @n.xdet.xau4.nsg13_lv_nmos[ids] + @n.xdet.xbu1.nsg13_lv_nmos[ids] + @n.xdet.xbu4.nsg13_lv_nmos[ids]
wrdata det.dat v(ip) v(in) v(qp) v(qn) v(xinterp.cp) v(xinterp.cn) v(xdet.muxp) v(xdet.muxn) v(xdet.oa) v(xdet.oab) v(xdet.ra) v(xdet.rab) v(vrefp) v(vrefn) v(outp) v(outn) ixp ixn v(xdet.xta) v(xdet.xtb) v(xdet.rat) v(xdet.rbt)
.endc
.end
