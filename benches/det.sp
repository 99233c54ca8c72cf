det: detector slope, slope against the replica, skew by reference, quadrature and XOR levels at fixed phases
* Twelve levels, each a fixed interpolator state, then three that only switch the reference.
* Six levels a quadrant, 11 deg apart, put the sweep from about -61 to +61 deg about the Q
* axis, so the least slope is read over the whole range. The XOR's upper devices' drain
* currents are saved, and the post script averages them over whole periods: that average is
* what the loads and the averaging poles settle to. It follows the interpolator's own
* settling, where vdet would need about 50 ns a level.

* schedule in periods (start, sweep level, the extra of quadrant 1's first level, reference
* level) and the maximum step; the post script reads the schedule from the run (both checked
* in doc/notes/det-bench-settling.md)
.param tp=416.6667p nstart=16 nlevel=40 nswitch=16 nref=36 tmax=4p
.param ts={nstart*tp} tl={nlevel*tp} tx={nswitch*tp} tr={nref*tp} tb={ts+12*tl+tx}

* vc for 45 deg into a quadrant and for a step of 11 deg, as lines in vdd fitted to this
* bench's phases at slow_cold and fast_hot
.param vc45={0.457+1.55*(vdd-1.2)}
.param vstep={11/(213.5-387.5*(vdd-1.2))}

* supplies; the bias source returns to its own supply
Vdd vdd 0 {vdd}
Vbi vbi 0 {vdd}
Ibias vbi ibias 50u
Rbias vbi ibias 1Meg
Vpda pda 0 0

* clk_in: 300 mV a side from 50 ohm, 30 ps edges, common mode vdd - 0.15 V
* The clock starts halfway up an edge, so that the limiters' offset loops do not start from
* their limit, as they would with a clock held at one level in the operating point.
Vcm cm 0 {vdd-0.15}
Vclkp sp cm PWL(0 0 15p 0.15 {tp/2-15p} 0.15 {tp/2+15p} -0.15 {tp-15p} -0.15 {tp+15p} 0.15) r=15p
Vclkn sn cm PWL(0 0 15p -0.15 {tp/2-15p} -0.15 {tp/2+15p} 0.15 {tp-15p} 0.15 {tp+15p} -0.15) r=15p
Rclkp sp clkp 50
Rclkn sn clkn 50

* levels, reference -I: quadrant 0 from 83.5 down to 28.5 deg (-6.5 to -61.5 deg about the
* Q axis), then quadrant 1 from 28.5 deg (vc unchanged) down to 6.5 and from 61.5 down to
* 39.5 deg; the last level's state is held while the reference switches to I, Q and -Q.
* The first level of quadrant 1 is longer by tx, because the sign switches settle with a
* time constant of about 5 ns at slow_cold.
Vvc vcs 0 PWL(0 {vc45+3.5*vstep} {ts+1*tl} {vc45+3.5*vstep} {ts+1*tl+50p} {vc45+2.5*vstep}
+ {ts+2*tl} {vc45+2.5*vstep} {ts+2*tl+50p} {vc45+1.5*vstep} {ts+3*tl} {vc45+1.5*vstep}
+ {ts+3*tl+50p} {vc45+0.5*vstep} {ts+4*tl} {vc45+0.5*vstep} {ts+4*tl+50p} {vc45-0.5*vstep}
+ {ts+5*tl} {vc45-0.5*vstep} {ts+5*tl+50p} {vc45-1.5*vstep} {ts+7*tl+tx} {vc45-1.5*vstep}
+ {ts+7*tl+tx+50p} {vc45-2.5*vstep} {ts+8*tl+tx} {vc45-2.5*vstep} {ts+8*tl+tx+50p}
+ {vc45-3.5*vstep} {ts+9*tl+tx} {vc45-3.5*vstep} {ts+9*tl+tx+50p} {vc45+1.5*vstep} {ts+10*tl+tx}
+ {vc45+1.5*vstep} {ts+10*tl+tx+50p} {vc45+0.5*vstep} {ts+11*tl+tx} {vc45+0.5*vstep}
+ {ts+11*tl+tx+50p} {vc45-0.5*vstep})
VsI sI 0 PWL(0 {vdd} {ts+6*tl} {vdd} {ts+6*tl+50p} {0})
VsIb sIb 0 PWL(0 {0} {ts+6*tl} {0} {ts+6*tl+50p} {vdd})
VsQ sQ 0 PWL(0 {vdd})
VsQb sQb 0 PWL(0 {0})
Vswap swap 0 PWL(0 {0} {ts+6*tl} {0} {ts+6*tl+50p} {vdd})
Vswapb swapb 0 PWL(0 {vdd} {ts+6*tl} {vdd} {ts+6*tl+50p} {0})
Vref0 ref0 0 PWL(0 {0} {tb} {0} {tb+50p} {vdd} {tb+1*tr} {vdd} {tb+1*tr+50p} {0})
Vrefb0 refb0 0 PWL(0 {vdd} {tb} {vdd} {tb+50p} {0} {tb+1*tr} {0} {tb+1*tr+50p} {vdd})
Vref1 ref1 0 PWL(0 {0} {tb+1*tr} {0} {tb+1*tr+50p} {vdd} {tb+2*tr} {vdd} {tb+2*tr+50p} {0})
Vrefb1 refb1 0 PWL(0 {vdd} {tb+1*tr} {vdd} {tb+1*tr+50p} {0} {tb+2*tr} {0} {tb+2*tr+50p} {vdd})
Vref2 ref2 0 PWL(0 {vdd} {tb} {vdd} {tb+50p} {0})
Vrefb2 refb2 0 PWL(0 {0} {tb} {0} {tb+50p} {vdd})
Vref3 ref3 0 PWL(0 {0} {tb+2*tr} {0} {tb+2*tr+50p} {vdd})
Vrefb3 refb3 0 PWL(0 {vdd} {tb+2*tr} {vdd} {tb+2*tr+50p} {0})
Rvc vcs vc 10k

* string taps of code 15: vref = 31/64 of the replica's span
Vsel selb15 0 0
Vdes des 0 {vdd}
Xvref vdd 0 des des des des des des des des des des des des des des des selb15
+ des des des des des des des des des des des des des des des des vrefp vrefn repp repn duiker_vref

* clock path and detector
Xbias vdd 0 ibias pda nb pb duiker_bias
Xbuf vdd 0 clkp clkn nb pda bp bn duiker_buf
Xppf vdd 0 bp bn ip in qp qn duiker_ppf
Xinterp vdd 0 ip in qp qn vc nb pb pda sI sIb sQ sQb swap swapb outp outn duiker_interp
Xdet vdd 0 outp outn ip in qp qn ref0 ref1 ref2 ref3 refb0 refb1 refb2 refb3 nb pda
+ vdetp vdetn repp repn duiker_det

* output's next stage and wire (estimate)
Cwoutp outp 0 40f
Cwoutn outn 0 40f
* comparator inputs on vdet and vref, about 1.2 pF a side averaged over its clock (estimate)
Ccdp vdetp 0 1.2p
Ccdn vdetn 0 1.2p
Ccrp vrefp 0 1.2p
Ccrn vrefn 0 1.2p

* the schedule as node voltages, so that the run and its post script share it
Vschstart schstart 0 {ts}
Vschlevel schlevel 0 {tl}
Vschref schref 0 {tr}
Vschswitch schswitch 0 {tx}
Vschend schend 0 {tb+3*tr}
Vschstep schstep 0 {tmax}

.save v(ip) v(in) v(qp) v(qn) v(xinterp.cp) v(xinterp.cn) v(xdet.muxp) v(xdet.muxn) v(vdd) v(xdet.xp)
+ v(xdet.oa) v(xdet.oab) v(xdet.ra) v(xdet.rab) v(vrefp) v(vrefn) v(outp) v(outn)
+ v(xdet.xta) v(xdet.xtb) v(xdet.rat) v(xdet.rbt)
+ @n.xdet.xau2.nsg13_lv_nmos[ids] @n.xdet.xau3.nsg13_lv_nmos[ids]
+ @n.xdet.xbu2.nsg13_lv_nmos[ids] @n.xdet.xbu3.nsg13_lv_nmos[ids]
+ @n.xdet.xau1.nsg13_lv_nmos[ids] @n.xdet.xau4.nsg13_lv_nmos[ids]
+ @n.xdet.xbu1.nsg13_lv_nmos[ids] @n.xdet.xbu4.nsg13_lv_nmos[ids]
+ v(schstart) v(schlevel) v(schswitch) v(schref) v(schend) v(schstep)

.control
set num_threads=1
op
let load = (v(vdd) - v(xdet.xp)) / (@n.xdet.xau2.nsg13_lv_nmos[ids] + @n.xdet.xau3.nsg13_lv_nmos[ids] + @n.xdet.xbu2.nsg13_lv_nmos[ids] + @n.xdet.xbu3.nsg13_lv_nmos[ids])
print load > det_load.txt
let tend = v(schend) + 20p
let tmax = v(schstep)
print v(schstart) v(schlevel) v(schswitch) v(schref) v(schend) v(schstep) > det_schedule.txt
tran 1p $&tend 0 $&tmax
let ixp = @n.xdet.xau2.nsg13_lv_nmos[ids] + @n.xdet.xau3.nsg13_lv_nmos[ids] + @n.xdet.xbu2.nsg13_lv_nmos[ids] + @n.xdet.xbu3.nsg13_lv_nmos[ids]
let ixn = @n.xdet.xau1.nsg13_lv_nmos[ids] + @n.xdet.xau4.nsg13_lv_nmos[ids] + @n.xdet.xbu1.nsg13_lv_nmos[ids] + @n.xdet.xbu4.nsg13_lv_nmos[ids]
wrdata det.dat v(ip) v(in) v(qp) v(qn) v(xinterp.cp) v(xinterp.cn) v(xdet.muxp) v(xdet.muxn) v(xdet.oa) v(xdet.oab) v(xdet.ra) v(xdet.rab) v(vrefp) v(vrefn) v(outp) v(outn) ixp ixn v(xdet.xta) v(xdet.xtb) v(xdet.rat) v(xdet.rbt)
.endc
.end
