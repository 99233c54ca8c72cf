amp: clock path amplitude and phase over the vc window in four quadrants, both limiters and convs
* The post script takes each level's phase and amplitude from the last 8 periods. The detector
* is the output's real load and carries the reference path; its mux selects reference q in
* quadrant q, so each reference change comes with a quadrant change.

.param tp=416.6667p tpt={14*tp} tqd={8*tpt} tstart={24*tp} tstop={tstart+4*tqd}

* vc levels 80 mV apart about the window centre, which follows vdd and the PMOS threshold
* (0.45 V at typ, 0.23 V at slow_cold, 0.69 V at fast_hot in the DC sweep)
.param vcmid={0.445+1.9*(vdd-1.2)}
.param v0={vcmid-0.28} v1={vcmid-0.20} v2={vcmid-0.12} v3={vcmid-0.04}
.param v4={vcmid+0.04} v5={vcmid+0.12} v6={vcmid+0.20} v7={vcmid+0.28}

* supplies; the bias source returns to its own supply
Vdd vdd 0 {vdd}
Vbi vbi 0 {vdd}
Ibias vbi ibias 50u
Rbias vbi ibias 1Meg
Vpda pda 0 0

* clk_in: 300 mV a side from 50 ohm, 30 ps edges, common mode vdd - 0.15 V
* The clock starts halfway up an edge, so the operating point sees no static input. A clock
* held at one level there would drive the limiters' offset loops to their limit, and they take
* tens of ns to come back once it runs.
Vcm cm 0 {vdd-0.15}
Vclkp sp cm PWL(0 0 15p 0.15 {tp/2-15p} 0.15 {tp/2+15p} -0.15 {tp-15p} -0.15 {tp+15p} 0.15) r=15p
Vclkn sn cm PWL(0 0 15p -0.15 {tp/2-15p} -0.15 {tp/2+15p} 0.15 {tp-15p} 0.15 {tp+15p} -0.15) r=15p
Rclkp sp clkp 50
Rclkn sn clkn 50

* vc from 10 kohm (the state bus): a staircase of eight levels, repeated each quadrant
Vvc vcs 0 PWL(0 {v0} {tpt} {v0} {tpt+50p} {v1} {2*tpt} {v1} {2*tpt+50p} {v2}
+ {3*tpt} {v2} {3*tpt+50p} {v3} {4*tpt} {v3} {4*tpt+50p} {v4} {5*tpt} {v4} {5*tpt+50p} {v5}
+ {6*tpt} {v5} {6*tpt+50p} {v6} {7*tpt} {v6} {7*tpt+50p} {v7} {8*tpt} {v7} {8*tpt+50p} {v0})
+ r=0 td={tstart}
Rvc vcs vc 10k

* quadrant lines, 50 ps edges: (sI, sQ, swap) = (1,1,0) (0,1,1) (0,0,0) (1,0,1)
VsI sI 0 PWL(0 {vdd} {tstart+tqd} {vdd} {tstart+tqd+50p} 0 {tstart+3*tqd} 0 {tstart+3*tqd+50p} {vdd})
VsIb sIb 0 PWL(0 0 {tstart+tqd} 0 {tstart+tqd+50p} {vdd} {tstart+3*tqd} {vdd} {tstart+3*tqd+50p} 0)
VsQ sQ 0 PWL(0 {vdd} {tstart+2*tqd} {vdd} {tstart+2*tqd+50p} 0)
VsQb sQb 0 PWL(0 0 {tstart+2*tqd} 0 {tstart+2*tqd+50p} {vdd})
Vswap swap 0 PWL(0 0 {tstart+tqd} 0 {tstart+tqd+50p} {vdd} {tstart+2*tqd} {vdd}
+ {tstart+2*tqd+50p} 0 {tstart+3*tqd} 0 {tstart+3*tqd+50p} {vdd})
Vswapb swapb 0 PWL(0 {vdd} {tstart+tqd} {vdd} {tstart+tqd+50p} 0 {tstart+2*tqd} 0
+ {tstart+2*tqd+50p} {vdd} {tstart+3*tqd} {vdd} {tstart+3*tqd+50p} 0)

* reference lines: I, Q, -I, -Q in quadrants 0 to 3
Vref0 ref0 0 PWL(0 {vdd} {tstart+tqd} {vdd} {tstart+tqd+50p} 0)
Vrefb0 refb0 0 PWL(0 0 {tstart+tqd} 0 {tstart+tqd+50p} {vdd})
Vref1 ref1 0 PWL(0 0 {tstart+tqd} 0 {tstart+tqd+50p} {vdd} {tstart+2*tqd} {vdd} {tstart+2*tqd+50p} 0)
Vrefb1 refb1 0 PWL(0 {vdd} {tstart+tqd} {vdd} {tstart+tqd+50p} 0 {tstart+2*tqd} 0 {tstart+2*tqd+50p} {vdd})
Vref2 ref2 0 PWL(0 0 {tstart+2*tqd} 0 {tstart+2*tqd+50p} {vdd} {tstart+3*tqd} {vdd} {tstart+3*tqd+50p} 0)
Vrefb2 refb2 0 PWL(0 {vdd} {tstart+2*tqd} {vdd} {tstart+2*tqd+50p} 0 {tstart+3*tqd} 0 {tstart+3*tqd+50p} {vdd})
Vref3 ref3 0 PWL(0 0 {tstart+3*tqd} 0 {tstart+3*tqd+50p} {vdd})
Vrefb3 refb3 0 PWL(0 {vdd} {tstart+3*tqd} {vdd} {tstart+3*tqd+50p} 0)

* The reference string only loads the detector's replica here, so it stands as one rppd of
* its 31 units in series (their contacts left out). Its 64 tap switches would cost more time
* than the rest of the bench.
XRrep repp repn 0 rppd w=2u l=97.0u

* clock path
Xbias vdd 0 ibias pda nb pb duiker_bias
Xbuf vdd 0 clkp clkn nb pda bp bn duiker_buf
Xppf vdd 0 bp bn ip in qp qn duiker_ppf
Xinterp vdd 0 ip in qp qn vc nb pb pda sI sIb sQ sQb swap swapb outp outn duiker_interp

Xdet vdd 0 outp outn ip in qp qn ref0 ref1 ref2 ref3 refb0 refb1 refb2 refb3 nb pda
+ vdetp vdetn repp repn duiker_det

* output's next stage and wire, and the comparator's inputs (estimates, as in the det bench)
Cwoutp outp 0 40f
Cwoutn outn 0 40f
Ccdp vdetp 0 1.2p
Ccdn vdetn 0 1.2p

.save v(clkp) v(clkn) v(outp) v(outn) v(vc) v(ip) v(in) v(qp) v(qn) i(Vdd)
+ v(xinterp.cp) v(xinterp.cn) v(xdet.muxp) v(xdet.muxn) v(xdet.refp) v(xdet.refn)
+ v(xdet.oa) v(xdet.oab) v(xdet.ra) v(xdet.rab)
+ v(xinterp.xlim.a1p) v(xinterp.xlim.a1n) v(xinterp.xlim.a2p) v(xinterp.xlim.a2n)
+ v(xinterp.xlim.a3p) v(xinterp.xlim.a3n) v(xinterp.xlim.a4p) v(xinterp.xlim.a4n)
+ v(xinterp.xlim.a5p) v(xinterp.xlim.a5n)
+ v(xdet.xlim.a1p) v(xdet.xlim.a1n) v(xdet.xlim.a2p) v(xdet.xlim.a2n)
+ v(xdet.xlim.a3p) v(xdet.xlim.a3n) v(xdet.xlim.a4p) v(xdet.xlim.a4n)
+ v(xdet.xlim.a5p) v(xdet.xlim.a5n)
.tran 1p {tstop} 0 2p

.control
set num_threads=1
run
let points = 32
let current_ma = -1e3*mean(i(Vdd))
print points current_ma
wrdata amp.dat v(clkp) v(clkn) v(outp) v(outn) v(vc) v(ip) v(in) v(qp) v(qn)
* differential nodes of both paths, input to conv: summing node or mux, the limiter's five
* inner stages, its output, the conv's level
let osum = v(xinterp.cp) - v(xinterp.cn)
let o1 = v(xinterp.xlim.a1p) - v(xinterp.xlim.a1n)
let o2 = v(xinterp.xlim.a2p) - v(xinterp.xlim.a2n)
let o3 = v(xinterp.xlim.a3p) - v(xinterp.xlim.a3n)
let o4 = v(xinterp.xlim.a4p) - v(xinterp.xlim.a4n)
let o5 = v(xinterp.xlim.a5p) - v(xinterp.xlim.a5n)
let oout = v(outp) - v(outn)
let oconv = v(xdet.oa) - v(xdet.oab)
let rmux = v(xdet.muxp) - v(xdet.muxn)
let r1 = v(xdet.xlim.a1p) - v(xdet.xlim.a1n)
let r2 = v(xdet.xlim.a2p) - v(xdet.xlim.a2n)
let r3 = v(xdet.xlim.a3p) - v(xdet.xlim.a3n)
let r4 = v(xdet.xlim.a4p) - v(xdet.xlim.a4n)
let r5 = v(xdet.xlim.a5p) - v(xdet.xlim.a5n)
let rout = v(xdet.refp) - v(xdet.refn)
let rconv = v(xdet.ra) - v(xdet.rab)
wrdata paths.dat osum o1 o2 o3 o4 o5 oout oconv rmux r1 r2 r3 r4 r5 rout rconv
.endc
.end
