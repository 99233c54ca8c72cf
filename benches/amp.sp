amp: clock path amplitude and phase over the vc window in four quadrants
* The post script takes each level's phase and amplitude from the last 8 periods.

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
Vcm cm 0 {vdd-0.15}
Vclkp sp cm PULSE(-0.15 0.15 0 30p 30p {tp/2-30p} {tp})
Vclkn sn cm PULSE(0.15 -0.15 0 30p 30p {tp/2-30p} {tp})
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

* clock path
Xbias vdd 0 ibias pda nb pb duiker_bias
Xbuf vdd 0 clkp clkn nb pda bp bn duiker_buf
Xppf vdd 0 bp bn ip in qp qn duiker_ppf
Xinterp vdd 0 ip in qp qn vc nb pb pda sI sIb sQ sQb swap swapb outp outn duiker_interp

* loads: the detector's four mux pairs on the filter (estimate); on the output 40 fF of
* next stage and wire plus 25 fF of the detector's XOR inputs (estimates)
Cmuxip ip 0 40f
Cmuxin in 0 40f
Cmuxqp qp 0 40f
Cmuxqn qn 0 40f
Cloadp outp 0 65f
Cloadn outn 0 65f

.save v(clkp) v(clkn) v(outp) v(outn) v(vc) v(ip) v(in) v(qp) v(qn) i(Vdd)
.tran 1p {tstop} 0 2p

.control
set num_threads=1
run
let points = 32
let current_ma = -1e3*mean(i(Vdd))
print points current_ma
wrdata amp.dat v(clkp) v(clkn) v(outp) v(outn) v(vc) v(ip) v(in) v(qp) v(qn)
.endc
.end
